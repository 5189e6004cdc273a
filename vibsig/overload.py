"""Recovery of the modulator from an input above full scale.

The deck writes `wrdata overload.txt` with `wr_singlescale` and `wr_vecnames`,
holding `bs`, `x1`, `x2`, the `iin` pin's voltage and `isens`, the current
sunk from the pin. The input returns into range when `isens` last falls
through full scale. By the end of the run the ones density must follow the
input again, and from the return on `x1` and `x2` must come back into their
steady-state bands, taken from the end of the same run as in `wakeup`, and
stay there. The extremes of `x1` and of the pin's voltage are taken while the
input is above full scale.
"""

import argparse
import os
import sys

import numpy as np

from vibsig import wakeup
from vibsig.bitstream import read_table, window_mean

FULL_SCALE = 2e-6
VECTORS = ["bs", "x1", "x2", "iin", "isens"]
# a railed loop puts out all ones, which the bands alone would take as settled
DENSITY_TOLERANCE = 0.05


def crossings(time, wave, level):
    """Rising and falling crossings of a level, each interpolated between samples."""
    above = wave - level
    rises = np.nonzero((above[:-1] <= 0) & (above[1:] > 0))[0]
    falls = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]

    def instant(k):
        return float(time[k] + above[k] / (above[k] - above[k + 1]) * (time[k + 1] - time[k]))

    return [instant(k) for k in rises], [instant(k) for k in falls]


def overload_interval(time, current, full_scale):
    """Start and end of the last stretch of input above full scale."""
    rises, falls = crossings(time, current, full_scale)
    if not falls:
        raise ValueError("the input never returns from above full scale")
    back = falls[-1]
    earlier = [t for t in rises if t < back]
    if not earlier:
        raise ValueError("the input starts above full scale")
    return earlier[-1], back


def recovery(table, vdd, window, full_scale=FULL_SCALE):
    time = table["time"]
    for name in VECTORS:
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"{name} holds values that are not finite")
    start, back = overload_interval(time, table["isens"], full_scale)
    final_start = time[-1] - window
    if final_start <= back:
        raise ValueError("the final window starts before the input returns into range")
    if np.any(table["isens"][time >= back] > full_scale):
        raise ValueError("the input leaves the range again after its return")

    end = time[-1]
    density = window_mean(time, table["bs"], final_start, end) / vdd
    level = window_mean(time, table["isens"], final_start, end) / full_scale
    if abs(density - level) > DENSITY_TOLERANCE:
        raise ValueError(f"the ones density over the final window is {density:.3f} at an input of {level:.3f}")

    # bands as in wakeup, from the last half of the final window
    final = time >= final_start + window / 2
    exits = {}
    for name in ("x1", "x2"):
        wave = table[name]
        low, high = wave[final].min(), wave[final].max()
        pad = wakeup.RANGE_PAD * (high - low)
        exits[name] = wakeup.last_exit(time, (wave < low - pad) | (wave > high + pad), back)
    if max(exits.values()) > final_start:
        raise ValueError("x1 or x2 is not back in its range before the final window")

    during = (time >= start) & (time <= back)
    figures = {f"t_{name}_us": (value - back) * 1e6 for name, value in exits.items()}
    figures["t_recover_us"] = (max(exits.values()) - back) * 1e6
    figures["overload_us"] = (back - start) * 1e6
    figures["density_final"] = density
    for name in ("x1", "iin"):
        figures[f"{name}_min_v"] = float(table[name][during].min())
        figures[f"{name}_max_v"] = float(table[name][during].max())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    # at 50 % of full scale the loop's pattern switches between a narrow and a wide swing every
    # 20 to 40 us, so the band is taken from the last 40 us
    parser.add_argument("--window", type=float, default=80e-6, help="final window, s")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE, help="A")
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("overload: the supply must be given", file=sys.stderr)
        return 1
    try:
        figures = recovery(read_table(args.file, VECTORS), args.vdd, args.window, args.full_scale)
    except (OSError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
