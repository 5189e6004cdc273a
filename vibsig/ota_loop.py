"""Loop gain, gain and output range of an amplifier whose loop is closed inside its cell.

The integrators hold their feedback network and the amplifier's inverting
input inside one cell, so no wire of the loop can be broken from outside.
A source in series with the plus input gives the amplifier the same input
difference as a source in series with the inverting gate, so exciting the
plus input yields the voltage-injection ratio at that gate,
T = v(minus) / (v(plus) - v(minus)).  It equals Tian's return ratio when the
gate's impedance is high against that of the node it sits on, and it
overstates the margin by about the ratio of the two otherwise.

The deck writes ``wrdata ota_loop.txt v(plus) v(minus) v(out)`` from the AC
run and ``wrdata ota_dc.txt`` of the same vectors from a DC sweep that moves
the output across its range.
"""

import argparse
import math
import os
import sys

import numpy as np

from vibsig import stability


def read_columns(path, count, width):
    """The scale and ``count`` vectors of one wrdata file, each ``width`` columns wide."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count * width or data.shape[0] < 3:
        raise ValueError(f"{path}: expected {count * width} columns of wrdata output, got {data.shape}")
    scale = data[:, 0]
    for k in range(1, count):
        if not np.allclose(data[:, k * width], scale):
            raise ValueError(f"{path}: the vectors do not share one scale")
    return scale, [data[:, k * width + 1:(k + 1) * width] for k in range(count)]


def read_ac(path):
    """Frequency and the complex v(plus), v(minus), v(out) of the AC run."""
    freq, vectors = read_columns(path, 3, 3)
    if not np.all(np.diff(freq) > 0):
        raise ValueError(f"{path}: frequencies do not rise")
    plus, minus, out = (v[:, 0] + 1j * v[:, 1] for v in vectors)
    return freq, plus, minus, out


def read_sweep(path):
    """v(plus), v(minus), v(out) at each point of the DC sweep."""
    _, vectors = read_columns(path, 3, 2)
    plus, minus, out = (v[:, 0] for v in vectors)
    return plus, minus, out


def loop_margin(freq, plus, minus, out):
    """Phase margin, loop unity-gain frequency and the amplifier's unity-gain frequency."""
    difference = plus - minus
    if np.any(difference == 0):
        raise ValueError("the inputs do not differ at some frequency")
    loop_ugf, pm, _ = stability.margin(freq, minus / difference)
    amplifier_ugf, _, _ = stability.margin(freq, out / difference)
    return pm, loop_ugf, amplifier_ugf


def output_range(plus, minus, out, min_gain_db):
    """Gain at the plus-input level and the output span over which the gain holds.

    The incremental gain is taken between neighbouring sweep points.  The
    span is the contiguous run of points, around the one whose output lies
    nearest the plus input, where the gain is at least ``min_gain_db``.
    """
    order = np.argsort(out, kind="stable")
    plus, minus, out = plus[order], minus[order], out[order]
    step_in = np.diff(plus - minus)
    step_out = np.diff(out)
    usable = (step_in != 0) & (step_out > 0)
    if np.count_nonzero(usable) < 3:
        raise ValueError("the sweep does not move the output")
    level = (out[1:] + out[:-1])[usable] / 2
    gain = step_out[usable] / step_in[usable]
    low_edge = out[:-1][usable]
    high_edge = out[1:][usable]

    centre = int(np.argmin(np.abs(level - np.mean(plus))))
    if gain[centre] <= 0:
        raise ValueError("the gain at the operating point is not positive")
    gain_db = 20 * math.log10(gain[centre])
    floor = 10 ** (min_gain_db / 20)
    if gain[centre] < floor:
        raise ValueError(f"the gain at the operating point is {gain_db:.1f} dB, below {min_gain_db} dB")

    first = last = centre
    while first > 0 and gain[first - 1] >= floor:
        first -= 1
    while last < gain.size - 1 and gain[last + 1] >= floor:
        last += 1
    if first == 0 or last == gain.size - 1:
        raise ValueError("the sweep ends before the gain falls, so the range is not known")
    return gain_db, low_edge[first], high_edge[last]


def measure(folder, min_gain_db):
    pm, loop_ugf, amplifier_ugf = loop_margin(*read_ac(os.path.join(folder, "ota_loop.txt")))
    gain_db, low, high = output_range(*read_sweep(os.path.join(folder, "ota_dc.txt")), min_gain_db)
    return {
        "pm_deg": f"{pm:.2f}",
        "ugf_mhz": f"{loop_ugf / 1e6:.4g}",
        "ota_ugf_mhz": f"{amplifier_ugf / 1e6:.4g}",
        "dc_gain_db": f"{gain_db:.2f}",
        "out_low_v": f"{low:.4f}",
        "out_high_v": f"{high:.4f}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--min-gain-db", type=float, required=True,
                        help="least incremental gain that bounds the output range")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder, args.min_gain_db)
    except (OSError, ValueError) as error:
        print(f"ota_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
