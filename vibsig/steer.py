"""Charge that the DAC exchanges with the integrator input at each rising step of bit.

The deck runs the same counting window twice, once with bit repeating 1100
and once with 1010. Both carry the same ones density, so the difference of
the two charges, over the number of rising steps by which 1010 exceeds
1100, is the charge of one rising step together with its falling step.
The deck writes ``wrdata`` of the sense current for each pattern
(``dac_steer_1100.txt``, ``dac_steer_1010.txt``) and of ``window_start
window_stop steps`` (``dac_steer_window.txt``).
"""

import argparse
import os
import sys

import numpy as np

PATTERN_FILES = ("dac_steer_1100.txt", "dac_steer_1010.txt")
WINDOW_FILE = "dac_steer_window.txt"


def read_current(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise ValueError(f"{path}: expected time and current columns, got {data.shape}")
    time, current = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values are not finite")
    step = np.diff(time)
    if np.any(step < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not rise")

    # ngspice can write a breakpoint twice when it cuts a step there; the later row holds
    keep = np.append(step > 0, True)
    return time[keep], current[keep]


def read_window(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] != 1 or data.shape[1] < 3:
        raise ValueError(f"{path}: expected one row ending in start, stop and steps, got {data.shape}")
    start, stop, steps = data[0, -3:]
    if not stop > start:
        raise ValueError(f"{path}: the window stops before it starts")
    if steps < 1 or steps != round(steps):
        raise ValueError(f"{path}: the step count {steps} is not a positive whole number")
    return start, stop, int(round(steps))


def window_charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoidal on the simulator's own points."""
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2.0))


def charge_per_step(charge_1100, charge_1010, steps):
    """Signed charge per rising step, positive when each step adds charge to the load."""
    return (charge_1010 - charge_1100) / steps


def measure(folder):
    start, stop, steps = read_window(os.path.join(folder, WINDOW_FILE))
    charges = []
    for name in PATTERN_FILES:
        time, current = read_current(os.path.join(folder, name))
        charges.append(window_charge(time, current, start, stop))
    return charge_per_step(charges[0], charges[1], steps), charges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        charge, (charge_1100, charge_1010) = measure(args.folder)
    except (OSError, ValueError) as error:
        print(f"steer: {error}", file=sys.stderr)
        return 1

    print(f"steer: window charge {charge_1100:.10e} C with 1100, {charge_1010:.10e} C with 1010", file=sys.stderr)
    print(f"charge_per_step_fc = {abs(charge) * 1e15:.4f}")
    print(f"charge_per_step_signed_fc = {charge * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
