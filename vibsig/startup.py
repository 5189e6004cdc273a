"""Start-up and wake-up times of the bias from a transient table.

The deck writes ``bias_startup.txt`` with ``set wr_vecnames`` and
``set wr_singlescale``: a header line of vector names, then one row a time
point. The supply ramps with ``pd`` low, ``pd`` is then pulsed high, and the
run ends some time after its release.
"""

import argparse
import os
import sys

import numpy as np

OUTPUTS = ("i(vmdac)", "i(vmint1)", "i(vmint2)")
COLUMNS = ("time", "v(vdd)", "v(pd)", "v(vcm)", "i(vsup)", "istart") + OUTPUTS


def read_table(path):
    """Columns of a wrdata table by vector name."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.shape[1] != len(names) or data.shape[0] < 3:
        raise ValueError(f"{path}: expected a header and rows of {len(names)} numbers, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the table holds a value that is not a number")
    table = dict(zip(names, data.T))
    if np.any(np.diff(table.get("time", np.zeros(1))) < 0):
        raise ValueError(f"{path}: time does not rise")
    return table


def crossing(time, value, level, rising, after=None):
    """Time of the first crossing of level in one direction, after a given time."""
    start = 0 if after is None else np.searchsorted(time, after, side="right")
    above = value[start:] > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g}")
    k = start + edges[0]
    share = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + share * (time[k + 1] - time[k])


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    if not stop > start:
        raise ValueError("empty averaging window")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return np.trapezoid(v, t) / (stop - start)


def settling_time(time, value, start, stop, tolerance=0.01):
    """Time after start at which value enters, and stays in, a band around its final value.

    The final value is the mean over the last tenth of the window. A value
    that is still outside the band at the end of the window raises.
    """
    final = window_mean(time, value, stop - 0.1 * (stop - start), stop)
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no meaning")
    band = tolerance * abs(final)
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    error = np.abs(v - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == len(t) - 1:
        raise ValueError("value is still outside the band at the end of the window")
    share = error[k] / (error[k] - error[k + 1])
    return t[k] + share * (t[k + 1] - t[k]) - start


def measure(table):
    """Figures of the ramp and of the wake-up, as a dict."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"missing vectors: {', '.join(missing)}")
    time = table["time"]
    vdd = table["v(vdd)"]
    pd = table["v(pd)"]
    supply = vdd[-1]

    # supply ramp
    ramp_done = crossing(time, vdd, 0.95 * supply, rising=True)
    # the bias starts to fall before pd reaches mid-supply, so the ramp window ends at 10%
    pd_high = crossing(time, pd, 0.1 * supply, rising=True, after=ramp_done)
    settled = (pd_high - 0.1 * (pd_high - ramp_done), pd_high)
    figures = {
        "t_start_us": max(settling_time(time, table[name], ramp_done, pd_high) for name in OUTPUTS) * 1e6,
    }
    for name in OUTPUTS:
        label = name[4:-1]
        figures[f"ib_{label}_ua"] = window_mean(time, table[name], *settled) * 1e6
    figures["vcm_v"] = window_mean(time, table["v(vcm)"], *settled)
    figures["idd_ua"] = -window_mean(time, table["i(vsup)"], *settled) * 1e6
    figures["istart_na"] = window_mean(time, table["istart"], *settled) * 1e9

    # power-down and release
    release = crossing(time, pd, 0.5 * supply, rising=False, after=pd_high)
    span = release - pd_high
    figures["ipd_na"] = -window_mean(time, table["i(vsup)"], pd_high + 0.5 * span, pd_high + 0.9 * span) * 1e9
    end = time[-1]
    figures["t_wake_us"] = max(settling_time(time, table[name], release, end) for name in OUTPUTS) * 1e6
    figures["t_vcm_us"] = settling_time(time, table["v(vcm)"], release, end) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = measure(read_table(os.path.join(args.folder, "bias_startup.txt")))
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
