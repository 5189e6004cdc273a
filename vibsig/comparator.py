"""Decisions, resolution time and idle current of the comparator from a transient table.

The deck writes ``comp_check.txt`` with ``set wr_vecnames`` and
``set wr_singlescale``. Each rising clock edge is one decision on
``v(inp) - v(inn)``. The latch inputs ``setb`` (falls when inp is above
inn) and ``resetb`` resolve while the clock is high, ``q`` holds through the
low phase, and ``bit`` is ``q`` retimed on the falling edge. After the last
decision the clock is held low.
"""

import argparse
import os
import sys

import numpy as np

from vibsig.startup import crossing, read_table, window_mean

COLUMNS = ("time", "v(vdd)", "v(clk)", "v(inp)", "v(inn)", "v(xcomp.setb)", "v(xcomp.resetb)",
           "v(q)", "v(qb)", "v(bit)", "i(vddc)")

# a decision must be right at this input, whatever the offset
SIGN_INPUT = 5e-3
SETTLE = 5e-9
FIT_RANGE = (0.5e-3, 10e-3)


def edges(time, value, level, rising):
    """Every crossing of level in one direction."""
    found = []
    after = None
    while True:
        try:
            t = crossing(time, value, level, rising, after)
        except ValueError:
            return np.array(found)
        found.append(t)
        after = t


def at(time, value, t):
    return float(np.interp(t, time, value))


def decisions(table):
    """One record a rising clock edge: input, decision, resolution time and the checks on q and bit."""
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    half = 0.5 * supply
    clock = table["v(clk)"]
    rises = edges(time, clock, half, rising=True)
    falls = edges(time, clock, half, rising=False)
    if rises.size < 2:
        raise ValueError("fewer than two rising clock edges")

    setb = table["v(xcomp.setb)"]
    resetb = table["v(xcomp.resetb)"]
    split = np.abs(setb - resetb)
    records = []
    for k, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"no falling edge after the rising edge at {rise:.4g} s")
        fall = later[0]
        before = rise - SETTLE
        delta = at(time, table["v(inp)"], before) - at(time, table["v(inn)"], before)

        # resolved once the latch inputs are half a supply apart
        try:
            resolved = crossing(time, split, half, rising=True, after=rise)
        except ValueError:
            resolved = np.inf
        if resolved > fall:
            resolved = np.inf

        check = fall - SETTLE
        low_set = at(time, setb, check) < half
        low_reset = at(time, resetb, check) < half
        decision = 1 if low_set and not low_reset else -1 if low_reset and not low_set else 0
        q_high = at(time, table["v(q)"], check) > half
        qb_high = at(time, table["v(qb)"], check) > half

        # bit is sampled by the next rising edge, or at the end of the run
        retimed = rises[k + 1] - SETTLE if k + 1 < rises.size else time[-1]
        bit_high = at(time, table["v(bit)"], retimed) > half
        records.append({
            "rise": rise, "fall": fall, "delta": delta, "decision": decision,
            "t_res": resolved - rise, "q": q_high, "qb": qb_high, "bit": bit_high,
        })
    return records


def trip_point(records):
    """Input at which the decision changes, midway between the nearest decisions of each sign."""
    small = [r for r in records if abs(r["delta"]) < SIGN_INPUT and r["decision"] != 0]
    highs = [r["delta"] for r in small if r["decision"] > 0]
    lows = [r["delta"] for r in small if r["decision"] < 0]
    if not highs or not lows:
        raise ValueError("the small inputs do not bracket the trip point")
    return 0.5 * (min(highs) + max(lows))


def measure(table):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"missing vectors: {', '.join(missing)}")
    records = decisions(table)
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))

    wrong = 0
    for r in records:
        expected = r["decision"] if abs(r["delta"]) < SIGN_INPUT else (1 if r["delta"] > 0 else -1)
        wrong += r["decision"] != expected or r["decision"] == 0
        wrong += r["q"] != (r["decision"] > 0) or r["qb"] == r["q"] or r["bit"] != r["q"]

    trip = trip_point(records)
    effective = np.array([abs(r["delta"] - trip) for r in records])
    times = np.array([r["t_res"] for r in records])
    above_1mv = times[effective >= 1e-3]
    if above_1mv.size == 0:
        raise ValueError("no decision at 1 mV or more from the trip point")

    # t = a - tau ln|input|, fitted away from the trip point, where its own error would tilt the slope
    fitted = (effective >= FIT_RANGE[0]) & (effective <= FIT_RANGE[1]) & np.isfinite(times)
    if np.count_nonzero(fitted) < 3:
        raise ValueError("too few resolved decisions to fit a time constant")
    slope, intercept = np.polyfit(np.log(effective[fitted]), times[fitted], 1)

    # idle current once the clock has been held low for a microsecond
    last_fall = records[-1]["fall"]
    if time[-1] - last_fall < 2e-6:
        raise ValueError("the clock is held low for less than 2 us at the end")
    idle = -window_mean(time, table["i(vddc)"], last_fall + 1e-6, time[-1])
    clocked = -window_mean(time, table["i(vddc)"], records[0]["rise"], last_fall)
    held = at(time, table["v(q)"], time[-1]) > 0.5 * supply
    wrong += held != records[-1]["q"]

    start = table["v(inp)"][0]
    return {
        "wrong_decisions": wrong,
        "trip_mv": trip * 1e3,
        "t_res_ns": float(np.max(times)) * 1e9,
        "t_res_1mv_ns": float(np.max(above_1mv)) * 1e9,
        "t_res_100uv_ns": (intercept + slope * np.log(100e-6)) * 1e9,
        "tau_ns": -slope * 1e9,
        "i_idle_na": idle * 1e9,
        "i_clocked_ua": clocked * 1e6,
        "kick_mv": float(np.max(np.abs(table["v(inp)"] - start))) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = measure(read_table(os.path.join(args.folder, "comp_check.txt")))
    except (OSError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
