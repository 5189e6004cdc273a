"""Mean supply current over a window of a transient, for the power-down bench.

The deck writes `wrdata supply.txt i(vdd)` with `wr_singlescale` and
`wr_vecnames` set.
"""

import argparse
import os
import sys

from vibsig.bitstream import read_table, window_mean


def mean_current(path, start, stop):
    """Current drawn from the supply, positive when the macro takes current."""
    table = read_table(path, ["i(vdd)"])
    return -window_mean(table["time"], table["i(vdd)"], start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "supply.txt"))
    parser.add_argument("--start", type=float, default=10e-6, help="window start, s")
    parser.add_argument("--stop", type=float, default=30e-6, help="window end, s")
    args = parser.parse_args(argv)
    try:
        current = mean_current(args.file, args.start, args.stop)
    except (OSError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"ipd_na = {current * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
