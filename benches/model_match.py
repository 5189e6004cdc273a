"""Ones density of the model against the transistor modulator at 25 % of full scale.

Runs the modulator deck at this corner (trim code 16, 256 counted cycles from
the rising edge at 30.5 us) and the model with the parameters of this
corner's block runs over the same cycles, without noise or jitter, because
the transient has neither.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vibsig import bitstream, decks, fit, model  # noqa: E402

LEVEL = 0.25
CODE = 16
FIRST_COUNTED = 30.5e-6
CYCLES = 256

# the co-simulated logic releases rst on the rising edge at 11.5 us in the modulator deck, and
# that edge is the comparator's first
RELEASE = 11.5e-6


def check_release(table, release=RELEASE):
    """x1 must hold its reset value until the release and leave it within 1.5 us after."""
    time, x1 = table["time"], table["x1"]
    held = (time > release - 5e-6) & (time < release)
    after = (time > release) & (time < release + 1.5e-6)
    if not np.any(held) or not np.any(after):
        raise ValueError("the run does not cover the release of rst")
    rest = np.median(x1[held])
    if np.max(np.abs(x1[held] - rest)) > 5e-3:
        raise ValueError(f"x1 moves before {release * 1e6:.1f} us, so rst is released earlier")
    if np.max(np.abs(x1[after] - rest)) < 10e-3:
        raise ValueError(f"x1 does not move within 1.5 us of {release * 1e6:.1f} us, so rst is released later")


def model_density(params, level=LEVEL):
    settle = int(round((FIRST_COUNTED - RELEASE) / model.PERIOD))
    value, _ = model.density(params.quiet(), level, CYCLES, settle)
    return value


def transistor_density(corner, mismatch):
    folder = corner.folder / "modulator"
    folder.mkdir(parents=True, exist_ok=True)
    decks.run_ngspice(folder, mismatch.modulator_deck(folder, CODE, LEVEL), "modulator")
    path = folder / "modulator.txt"
    check_release(bitstream.read_table(path, ["bs", "x1", "x2"]))
    return bitstream.measure(path, LEVEL, corner.vdd, FIRST_COUNTED, CYCLES)["density"]


def main():
    report = lambda text: print(f"model_match: {text}", file=sys.stderr)
    try:
        corner = fit.Corner.from_environment()
        mismatch = decks.load_bench("mismatch")

        # the transient and the block runs share nothing, so they run side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            transient = pool.submit(transistor_density, corner, mismatch)
            blocks = pool.submit(fit.fit, corner, 0.0, report=report)
            transistors = transient.result()
            params = blocks.result()
        modelled = model_density(params)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1
    print(f"density_transistors = {transistors:.6f}")
    print(f"density_model = {modelled:.6f}")
    print(f"density_diff = {abs(modelled - transistors):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
