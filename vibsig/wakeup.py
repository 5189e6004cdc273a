"""Wake-up time from power-down release, from a whole-circuit transient.

The deck writes `wrdata wakeup.txt v(pd) ibias v(x1) v(x2) v(rst) idac` with
`wr_singlescale` and `wr_vecnames`, where ibias is a current that follows a bias
output and idac one in proportion to the DAC's output current.  The final
window at the end of the run gives the bias's final value and the steady-state
range of each integrator output at this input level.  That range spans whole
periods of the idle pattern, which at a density p/q in lowest terms lasts q
clock cycles: as many as cover the last half of the window.  The wake-up ends
no earlier than the release of the integrators' reset.  The DAC's error at that
release is taken against its mean current over the last half of the final
window.
"""

import argparse
import os
import sys
from fractions import Fraction

import numpy as np

from vibsig.bitstream import PERIOD, read_table

BIAS_TOLERANCE = 0.01
# the idle pattern's range still wanders slowly at the corners, so the band is widened by a
# quarter of its span each side
RANGE_PAD = 0.25

def release_time(time, pd, vdd):
    below = np.nonzero((pd[:-1] >= vdd / 2) & (pd[1:] < vdd / 2))[0]
    if below.size == 0:
        raise ValueError("pd never falls through mid-rail")
    k = below[0]
    return float(time[k] + (pd[k] - vdd / 2) / (pd[k] - pd[k + 1]) * (time[k + 1] - time[k]))


def last_exit(time, outside, after):
    """Time at which a signal last leaves its band after `after`, or `after` if it never does."""
    late = (time >= after) & outside
    if not np.any(late):
        return after
    k = np.nonzero(late)[0][-1]
    return float(time[min(k + 1, len(time) - 1)])


def nominal_period(level, longest=64):
    """The idle pattern's period at a constant level: q clock cycles for a density p/q in lowest terms."""
    if not 0 < level < 1:
        raise ValueError(f"level {level} is not inside the input range, so it has no idle pattern")
    fraction = Fraction(level).limit_denominator(longest)
    if abs(float(fraction) - level) > 1e-9:
        raise ValueError(f"level {level} has no idle pattern of {longest} clock cycles or less")
    return fraction.denominator * PERIOD


def band_span(period, window):
    """Whole periods that cover the last half of the window, and must fit in the whole of it."""
    span = int(np.ceil(window / 2 / period * (1 - 1e-9))) * period
    if span > window * (1 + 1e-9):
        raise ValueError(f"the idle pattern's period, {period * 1e6:.4g} us, is longer than the final window, "
                         f"{window * 1e6:.4g} us")
    return span


def settle_times(table, vdd, window, period=None, release=None):
    """Release time and the last exit of the bias, x1 and x2 from their final bands.

    The bands span the whole periods of the idle pattern that cover the last
    half of the final window, or that half where no period is given, and every
    signal must stay inside its band over the whole window, or the run is taken
    as not settled.
    """
    time = table["time"]
    for name in ("ibias", "x1", "x2"):
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"{name} holds values that are not finite")
    if release is None:
        release = release_time(time, table["pd"], vdd)
    end = time[-1]
    final_start = end - window
    if final_start <= release:
        raise ValueError("the final window starts before the release")
    final = time >= end - (window / 2 if period is None else band_span(period, window))

    bias = table["ibias"]
    bias_final = bias[final].mean()
    if bias_final == 0:
        raise ValueError("the bias current is zero at the end of the run")
    times = {"bias": last_exit(time, np.abs(bias - bias_final) > BIAS_TOLERANCE * abs(bias_final), release)}
    for name in ("x1", "x2"):
        wave = table[name]
        low, high = wave[final].min(), wave[final].max()
        pad = RANGE_PAD * (high - low)
        times[name] = last_exit(time, (wave < low - pad) | (wave > high + pad), release)
    if max(times.values()) > final_start:
        raise ValueError("the circuit has not settled before the final window")
    return release, times


def rst_release(time, rst, vdd):
    """Time of rst's last fall through mid-rail, interpolated between samples.

    vdd is the supply, a value or a wave beside rst for a supply that ramps.
    """
    above = rst - np.broadcast_to(np.asarray(vdd, dtype=float), rst.shape) / 2
    falls = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError("rst never falls through mid-rail")
    k = falls[-1]
    return float(time[k] + above[k] / (above[k] - above[k + 1]) * (time[k + 1] - time[k]))


def dac_error(table, vdd, window):
    """Release time of rst and the DAC current's error then, in percent of its final mean."""
    time, idac = table["time"], np.abs(table["idac"])
    release = rst_release(time, table["rst"], vdd)
    final = time >= time[-1] - window / 2
    if release >= time[final][0]:
        raise ValueError("rst falls inside the final window")
    final_mean = float(np.mean(idac[final]))
    if final_mean <= 0:
        raise ValueError("the DAC's current is zero at the end of the run")
    return release, (float(np.interp(release, time, idac)) / final_mean - 1.0) * 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wakeup.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    # the deck's window parameter sets the same length at the end of its run
    parser.add_argument("--window", type=float, default=40e-6, help="final window, s")
    parser.add_argument("--level", type=float, default=os.environ.get("SIGNOFF_LEVEL"),
                        help="input level, a share of full scale")
    args = parser.parse_args(argv)
    if args.vdd is None or args.level is None:
        print("wakeup: the supply and the input level must be given", file=sys.stderr)
        return 1
    try:
        table = read_table(args.file, ["pd", "ibias", "x1", "x2", "rst", "idac"])
        release, times = settle_times(table, args.vdd, args.window, nominal_period(args.level))
        rst_release, dac_error_pct = dac_error(table, args.vdd, args.window)
    except (OSError, ValueError) as problem:
        print(f"wakeup: {problem}", file=sys.stderr)
        return 1
    print(f"dac_error_pct = {dac_error_pct:.4g}")

    # outputs held in reset sit inside their range already, so the wake-up lasts at least
    # until the integrators are released
    times["rst"] = rst_release
    for name, value in times.items():
        print(f"t_{name}_us = {(value - release) * 1e6:.4g}")
    print(f"t_wake_us = {(max(times.values()) - release) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
