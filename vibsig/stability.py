"""Loop gain by double injection (Tian's method) and its phase margin.

The deck breaks the loop at a node with a zero-volt source ``vinj b a``
(``a`` drives, ``b`` is driven) and a current source ``iinj 0 b``, runs one
AC analysis with each source excited, and writes ``frequency v(a) v(b)
i(vinj)`` of each run with ``wrdata`` to ``tian_v.txt`` and ``tian_i.txt``.
"""

import argparse
import os
import sys

import numpy as np


def read_run(path):
    """Frequency and the complex v(a), v(b), i(vinj) from one wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 9 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected 9 columns of wrdata output, got {data.shape}")
    freq = data[:, 0]
    if not np.all(np.diff(freq) > 0):
        raise ValueError(f"{path}: frequencies do not rise")
    va = data[:, 1] + 1j * data[:, 2]
    vb = data[:, 4] + 1j * data[:, 5]
    iv = data[:, 7] + 1j * data[:, 8]
    return freq, va, vb, iv


def loop_gain(voltage_run, current_run):
    """Return ratio T, positive at DC for negative feedback.

    Tv comes from the voltage injection and Ti from the current injection;
    they combine as T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    va, vb, _ = voltage_run
    _, _, iv = current_run
    tv = -va / vb

    # ngspice's i(vinj) flows from b to a inside the source
    forward = -iv
    into_b = 1.0 + forward
    ti = -forward / into_b
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(freq, gain):
    """Unity-gain frequency and phase margin at the first falling crossing."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below one at the lowest frequency")
    above = magnitude > 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise ValueError("loop gain does not cross one in the swept range")
    k = crossings[0]
    x0, x1 = np.log10(freq[k]), np.log10(freq[k + 1])
    y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    share = y0 / (y0 - y1)
    ugf = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])

    # a loop with negative feedback starts near 0 degrees, or near -90 with an integrator
    start = phase[0]
    phase_at -= 360.0 * np.round(start / 360.0)
    return ugf, 180.0 + phase_at, 20 * np.log10(magnitude[0])


def measure(folder):
    freq_v, *voltage = read_run(os.path.join(folder, "tian_v.txt"))
    freq_i, *current = read_run(os.path.join(folder, "tian_i.txt"))
    if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
        raise ValueError("the two injection runs have different frequencies")
    gain = loop_gain(voltage, current)
    return margin(freq_v, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        ugf, pm, dc_gain = measure(args.folder)
    except (OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.4g}")
    print(f"dc_gain_db = {dc_gain:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
