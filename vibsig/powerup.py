"""Start of the macro after its supply is ramped up, with pd high or low.

The deck writes `wrdata powerup.txt` with `wr_singlescale` and `wr_vecnames`,
holding the supply, pd, a bias output's device current, x1, x2, ready, bs
and the integrators' reset. The start is counted from pd's release, or,
where pd stays low, from the supply reaching 95 % of its value. As in
wakeup, the start lasts at least until the integrators' reset is released,
because outputs held in reset sit inside their range already.
"""

import argparse
import os
import sys

import numpy as np

from vibsig import bitstream, wakeup

SUPPLY_IN_RANGE = 0.95
READY_CYCLES = 14


def supply_time(time, supply, vdd):
    above = np.nonzero(supply >= SUPPLY_IN_RANGE * vdd)[0]
    if above.size == 0:
        raise ValueError("the supply never reaches its range")
    return float(time[above[0]])


def start_time(table, vdd):
    """pd's release if pd was ever high with the supply in range, else the supply's arrival."""
    time, supply, pd = table["time"], table["vdd"], table["pd"]
    ready_at = supply_time(time, supply, vdd)
    if np.any((time >= ready_at) & (pd > vdd / 2)):
        return wakeup.release_time(time, pd, vdd), True
    return ready_at, False


def measure(table, vdd, window):
    start, released = start_time(table, vdd)
    _, times = wakeup.settle_times(table, vdd, window, release=start)
    time = table["time"]
    # mid-rail of the supply as it ramps, for a reset that ends before the supply is in range
    times["rst"] = wakeup.rst_release(time, table["rst"], table["vdd"])

    # ready must stay low until the logic has counted its cycles after the start
    early = (time < start + READY_CYCLES * bitstream.PERIOD - 0.5e-6) & (table["ready"] > vdd / 2)
    rising = np.nonzero((table["ready"][:-1] < vdd / 2) & (table["ready"][1:] >= vdd / 2))[0]
    return {
        "t_rst_us": (times["rst"] - start) * 1e6,
        "t_wake_us": (max(times.values()) - start) * 1e6,
        "pd_released": int(released),
        "ready_early": int(np.any(early)),
        "t_ready_us": (float(time[rising[-1] + 1]) - start) * 1e6 if rising.size else float("nan"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--window", type=float, default=40e-6, help="final window, s")
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("powerup: the supply must be given", file=sys.stderr)
        return 1
    try:
        table = bitstream.read_table(args.file, ["vdd", "pd", "ibias", "x1", "x2", "ready", "rst"])
        figures = measure(table, args.vdd, args.window)
    except (OSError, ValueError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
