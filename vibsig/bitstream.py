"""Ones density, supply power and integrator swings of a whole-circuit transient.

The deck writes `wrdata modulator.txt` with `wr_singlescale` and `wr_vecnames`
set, holding the vectors `bs`, `x1`, `x2` and `i(vdd)`.  The counted cycles are
sampled on the rising clock edges, half a period away from the falling edges on
which `bs` changes.
"""

import argparse
import os
import sys

import numpy as np

PERIOD = 1e-6


def read_table(path, wanted):
    """Columns of a wrdata file with a header line, by vector name."""
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wr_vecnames header")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    names = [name.lower() for name in header]
    bare = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    columns = {"time": data[:, 0]}
    for name in wanted:
        key = name.lower()
        matches = [k for k, n in enumerate(bare) if n == key or n.endswith("." + key)]
        if len(matches) != 1:
            raise ValueError(f"{path}: vector {name} not found once in {header}")
        columns[name] = data[:, matches[0]]
    if not np.all(np.diff(columns["time"]) >= 0):
        raise ValueError(f"{path}: time does not rise")
    return columns


def sample_bits(time, wave, vdd, first_edge, count, period=PERIOD):
    """Logic levels at first_edge + k*period; a sample within 25% of mid-rail is an error."""
    instants = first_edge + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the counted cycles run past the simulated time")
    levels = np.interp(instants, time, wave)
    unclear = np.abs(levels - vdd / 2) < 0.25 * vdd
    if np.any(unclear):
        k = int(np.argmax(unclear))
        raise ValueError(f"bs is switching at the sampling instant {instants[k]:.4g} s")
    return (levels > vdd / 2).astype(int)


def window_mean(time, wave, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the averaging window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)) / (stop - start))


def window_range(time, wave, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("the window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    values = np.concatenate((np.interp([start, stop], time, wave), wave[inside]))
    return float(values.min()), float(values.max())


def measure(path, level, vdd, first_edge, count):
    table = read_table(path, ["bs", "x1", "x2", "i(vdd)"])
    time = table["time"]
    bits = sample_bits(time, table["bs"], vdd, first_edge, count)
    density = bits.mean()
    start = first_edge - PERIOD / 2
    stop = start + count * PERIOD

    # the supply source's current flows into its + terminal, so the macro draws -i(vdd)
    power = -vdd * window_mean(time, table["i(vdd)"], start, stop)
    x1 = window_range(time, table["x1"], start, stop)
    x2 = window_range(time, table["x2"], start, stop)
    return {
        "density": density,
        "density_error": abs(density - level),
        "power_uw": power * 1e6,
        "x1_min_v": x1[0],
        "x1_max_v": x1[1],
        "x2_min_v": x2[0],
        "x2_max_v": x2[1],
        "counted_cycles": count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modulator.txt"))
    parser.add_argument("--level", type=float, default=os.environ.get("SIGNOFF_LEVEL"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--first-edge", type=float, default=30.5e-6, help="first counted rising edge, s")
    parser.add_argument("--cycles", type=int, default=256)
    args = parser.parse_args(argv)
    if args.level is None or args.vdd is None:
        print("bitstream: the level and the supply must be given", file=sys.stderr)
        return 1
    try:
        figures = measure(args.file, args.level, args.vdd, args.first_edge, args.cycles)
    except (OSError, ValueError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
