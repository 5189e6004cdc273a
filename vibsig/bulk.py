"""Output resistance gained by driving the cascode's well.

The deck writes the output-resistance sweep of the mirror with its well on
the boost amplifier's output into ``driven`` and that of the same mirror
with the well tied to the cascode's source into ``source``, each as
``vibsig.rout`` reads it. The gain is the ratio of the two least values.
"""

import argparse
import os
import sys

import numpy as np

from vibsig import rout

FOLDERS = ("driven", "source")


def gain(folder, points=7):
    least = {}
    for name in FOLDERS:
        _, resistance, _, _ = rout.measure(os.path.join(folder, name), points)
        least[name] = float(np.min(resistance))
    if least["source"] <= 0:
        raise ValueError("the source-tied mirror's output resistance is not positive")
    return least["driven"], least["source"], least["driven"] / least["source"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        driven, source, ratio = gain(args.folder)
    except (OSError, ValueError) as error:
        print(f"bulk: {error}", file=sys.stderr)
        return 1
    print(f"rout_driven_gohm = {driven / 1e9:.4g}")
    print(f"rout_source_gohm = {source / 1e9:.4g}")
    print(f"rout_gain = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
