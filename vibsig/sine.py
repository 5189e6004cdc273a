"""In-band SNDR of the whole modulator converting a coherent sine.

The deck writes `wrdata sine.txt` with `wr_singlescale` and `wr_vecnames`
set, holding `bs`, `x1` and `x2`. The bits are sampled on the rising clock
edges, as for the ones density, and the spectrum is taken over the counted
cycles with a Blackman-Harris window.
"""

import argparse
import os
import sys

from vibsig import bitstream, loop


def measure(path, vdd, first_edge, cycles, tone_bin):
    table = bitstream.read_table(path, ["bs", "x1", "x2"])
    time = table["time"]
    bits = bitstream.sample_bits(time, table["bs"], vdd, first_edge, cycles)
    start = first_edge - bitstream.PERIOD / 2
    stop = start + cycles * bitstream.PERIOD
    x1 = bitstream.window_range(time, table["x1"], start, stop)
    x2 = bitstream.window_range(time, table["x2"], start, stop)
    return {
        "sndr_db": loop.sqnr_db(bits, tone_bin),
        "x1_min_v": x1[0],
        "x1_max_v": x1[1],
        "x2_min_v": x2[0],
        "x2_max_v": x2[1],
        "counted_cycles": cycles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--first-edge", type=float, default=60.5e-6, help="first counted rising edge, s")
    parser.add_argument("--cycles", type=int, default=8192)
    parser.add_argument("--tone-bin", type=int, default=11)
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("sine: the supply must be given", file=sys.stderr)
        return 1
    try:
        figures = measure(args.file, args.vdd, args.first_edge, args.cycles, args.tone_bin)
    except (OSError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
