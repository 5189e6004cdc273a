"""Files and runs shared by the command benches: the kit's files, bare ngspice runs, and the
co-simulated control logic."""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_RTL = "$ROOT/build/ctrl/vibsig_ctrl.vvp"


def load_bench(name):
    """A command bench's script under benches/, loaded as a module for its functions."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_file(*parts):
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / Path(*parts)


def stdcell_include():
    return f".include {kit_file('libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}\n"


def run_ngspice(folder, text, name):
    """Run a deck in a folder of its own; its output goes to NAME.log and is returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)

    # a bare run needs the kit's start-up file for its compiled models, and one thread, where
    # ngspice would otherwise take two
    startup = kit_file("libs.tech", "ngspice", ".spiceinit")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + startup.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return log


def link_cosim(folder):
    """Give a run folder the co-simulated logic, with its compiled RTL linked beside the deck.

    d_cosim does not load the compiled RTL from a long absolute path, so the folder gets a
    link to it and its own copy of the include that names the link.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "vibsig_ctrl.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "ctrl" / "vibsig_ctrl.vvp")
    text = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    if COSIM_RTL not in text:
        raise ValueError("the co-simulation include no longer names the compiled RTL where the runs link it")
    (folder / "ctrl_cosim.inc").write_text(text.replace(COSIM_RTL, "./vibsig_ctrl.vvp"))


def local_cosim(body):
    """A deck body that includes the run folder's copy of the co-simulation include."""
    return body.replace("$ROOT/benches/ctrl_cosim.inc", "ctrl_cosim.inc").replace("$ROOT", str(ROOT))
