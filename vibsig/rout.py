"""Small-signal output resistance of the DAC over its output range.

The deck steps the output voltage, and at each point appends one row to
``dac_rout_op.txt`` (``wrdata`` of ``v(out)``, the cascode's source-to-well
voltage and its drain-to-well voltage) and one row to ``dac_rout_ac.txt`` (``wrdata`` of the
sense current into the output and ``v(out)``, from a single low-frequency
AC point).
"""

import argparse
import os
import sys

import numpy as np

OP_FILE = "dac_rout_op.txt"
AC_FILE = "dac_rout_ac.txt"


def read_rows(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns of wrdata output, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values are not finite")
    return data


def resistance(current, voltage):
    """Output resistance from the complex sense current and output voltage.

    The real part of the admittance is taken, so the output capacitance does
    not enter. A point with zero conductance reads as infinite.
    """
    conductance = np.real(current / voltage)
    with np.errstate(divide="ignore"):
        return np.where(conductance == 0.0, np.inf, 1.0 / conductance)


def measure(folder, points=None):
    op = read_rows(os.path.join(folder, OP_FILE), 6)
    ac = read_rows(os.path.join(folder, AC_FILE), 6)
    if op.shape[0] != ac.shape[0]:
        raise ValueError(f"{op.shape[0]} operating points but {ac.shape[0]} AC points")
    if points is not None and op.shape[0] != points:
        raise ValueError(f"expected {points} points, got {op.shape[0]}")

    # wrdata writes each vector as a (scale, value) pair, real and imaginary for AC
    output = op[:, 1]
    well = op[:, 3]
    drain = op[:, 5]
    current = ac[:, 1] + 1j * ac[:, 2]
    voltage = ac[:, 4] + 1j * ac[:, 5]
    if np.any(np.abs(voltage) == 0.0):
        raise ValueError("the AC output voltage is zero, so the source had no AC value")

    rout = resistance(current, voltage)
    return output, rout, well, drain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--points", type=int, default=7)
    args = parser.parse_args(argv)
    try:
        output, rout, well, drain = measure(args.folder, args.points)
    except (OSError, ValueError) as error:
        print(f"rout: {error}", file=sys.stderr)
        return 1

    for vout, value, above in zip(output, rout, drain):
        print(f"rout: {vout:.3f} V  {value / 1e9:.4g} GOhm  drain {above:+.4f} V from the well", file=sys.stderr)
    print(f"rout_min_gohm = {np.min(rout) / 1e9:.4g}")
    print(f"well_forward_v = {np.max(well):.4f}")
    print(f"drain_well_v = {np.max(drain):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
