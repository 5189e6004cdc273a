"""Whole modulator on one mismatch sample, at the trim code that the search picks for it.

Runs the trim search of dac_trim on the sample, then the modulator deck at
25 % of full scale (or the level asked for) with that code, both through
signoff's header and netlist for this corner and seed, and prints the code,
its ratio error and the figures of the modulator run.
"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibsig import bitstream  # noqa: E402

STDCELL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"


def load_trim():
    spec = importlib.util.spec_from_file_location("dac_trim_bench", ROOT / "benches" / "dac_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cosim_include(folder):
    """The co-simulated logic with its compiled RTL linked into the run folder.

    d_cosim does not load the compiled RTL from a long absolute path, so the
    include points at a link beside the deck.
    """
    link = folder / "vibsig_ctrl.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "ctrl" / "vibsig_ctrl.vvp")
    text = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    if "$ROOT/build/ctrl/vibsig_ctrl.vvp" not in text:
        raise ValueError("the co-simulation include no longer names the compiled RTL where this script expects it")
    (folder / "ctrl_cosim.inc").write_text(text.replace("$ROOT/build/ctrl/vibsig_ctrl.vvp", "./vibsig_ctrl.vvp"))


def modulator_deck(folder, code, level):
    """The modulator bench's deck at a trim code, on signoff's header and netlist."""
    cosim_include(folder)
    title, body = (ROOT / "benches" / "modulator.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT/benches/ctrl_cosim.inc", "ctrl_cosim.inc").replace("$ROOT", str(ROOT))
    body = body.replace(".param level=0.5", f".param level={level}")
    pins = "".join(f"rt{bit} {'high' if (code >> bit) & 1 else '0'} t{bit} 1k\n" for bit in (4, 3, 2, 1, 0))
    default = "rt4 high t4 1k\nrt3 0 t3 1k\nrt2 0 t2 1k\nrt1 0 t1 1k\nrt0 0 t0 1k\n"
    if default not in body or f".param level={level}" not in body:
        raise ValueError("the modulator deck no longer has the trim pins or the level this script sets")
    body = body.replace(default, pins)
    includes = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                f".include {STDCELL / 'sg13g2_stdcell.spice'}\n")
    return f"{title} at trim code {code}\n{includes}{body}"


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        print("mismatch: run by signoff sim, which sets SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    trim = load_trim()
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        level = float(os.environ.get("SIGNOFF_LEVEL", "0.25"))
        _, figures = trim.search(folder, supply)
        code = figures["code"]
        trim.run_ngspice(folder, modulator_deck(folder, code, level), "modulator")
        result = bitstream.measure(folder / "modulator.txt", level, supply, 30.5e-6, 256)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"trimmed_error_pct = {figures['trimmed_error_pct']:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
