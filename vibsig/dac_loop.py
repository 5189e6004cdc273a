"""Phase margins of the DAC's gain-boost loop and of its dump-node servo.

The deck writes the double-injection runs of the boost loop in the run
folder, and those of the servo loop in ``servo_high`` and ``servo_low``,
one for each level of bit. Each folder is read by ``vibsig.stability``. The
servo's figures are those of the level with the smaller margin. With
``--servo`` only the servo's folders are read, and its figures are printed
under the plain names, for the periphery's own bench.
"""

import argparse
import os
import sys

from vibsig import stability

SERVO_FOLDERS = ("servo_high", "servo_low")


def worst_servo(margins):
    """(ugf, pm, dc_gain) of the run with the least phase margin."""
    if not margins:
        raise ValueError("no servo run")
    return min(margins, key=lambda run: run[1])


def measure(folder):
    boost = stability.measure(folder)
    servo = worst_servo([stability.measure(os.path.join(folder, name)) for name in SERVO_FOLDERS])
    return boost, servo


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--servo", action="store_true", help="read the servo's runs alone")
    args = parser.parse_args(argv)
    if args.servo:
        try:
            ugf, pm, dc_gain = worst_servo([stability.measure(os.path.join(args.folder, name))
                                            for name in SERVO_FOLDERS])
        except (OSError, ValueError) as error:
            print(f"servo_loop: {error}", file=sys.stderr)
            return 1
        print(f"pm_deg = {pm:.2f}")
        print(f"ugf_mhz = {ugf / 1e6:.4g}")
        print(f"dc_gain_db = {dc_gain:.2f}")
        return 0
    try:
        (ugf, pm, dc_gain), (servo_ugf, servo_pm, servo_dc_gain) = measure(args.folder)
    except (OSError, ValueError) as error:
        print(f"dac_loop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.4g}")
    print(f"dc_gain_db = {dc_gain:.2f}")
    print(f"servo_pm_deg = {servo_pm:.2f}")
    print(f"servo_ugf_mhz = {servo_ugf / 1e6:.4g}")
    print(f"servo_dc_gain_db = {servo_dc_gain:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
