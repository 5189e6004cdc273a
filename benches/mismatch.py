"""Whole modulator on one mismatch sample, at the trim code that the search picks for it.

Runs the trim search of dac_trim on the sample, then the modulator deck at
25 % of full scale (or the level asked for) with that code, both through
signoff's header and netlist for this corner and seed, and prints the code,
its ratio error and the figures of the modulator run.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibsig import bitstream, decks  # noqa: E402


def modulator_deck(folder, code, level):
    """The modulator bench's deck at a trim code, on signoff's header and netlist."""
    decks.link_cosim(folder)
    title, body = (ROOT / "benches" / "modulator.sp").read_text().split("\n", 1)
    body = decks.local_cosim(body)
    body = body.replace(".param level=0.5", f".param level={level}")
    pins = "".join(f"rt{bit} {'high' if (code >> bit) & 1 else '0'} t{bit} 1k\n" for bit in (4, 3, 2, 1, 0))
    default = "rt4 high t4 1k\nrt3 0 t3 1k\nrt2 0 t2 1k\nrt1 0 t1 1k\nrt0 0 t0 1k\n"
    if default not in body or f".param level={level}" not in body:
        raise ValueError("the modulator deck no longer has the trim pins or the level this script sets")
    body = body.replace(default, pins)
    includes = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                f"{decks.stdcell_include()}")
    return f"{title} at trim code {code}\n{includes}{body}"


def main():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        print("mismatch: run by signoff sim, which sets SIGNOFF_DIR and SIGNOFF_VDD", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    trim = decks.load_bench("dac_trim")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        level = float(os.environ.get("SIGNOFF_LEVEL", "0.25"))
        _, figures = trim.search(folder, supply)
        code = figures["code"]
        decks.run_ngspice(folder, modulator_deck(folder, code, level), "modulator")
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
