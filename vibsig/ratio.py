"""Mirror ratio of the DAC over its trim codes, and the code that trims it.

Code 16 is the nominal 1:1 ratio. The trim search reads the output current
at every one of the 32 codes, in code order, and picks the code whose ratio
lies nearest to one. The steps between neighbouring codes are given in
percent of the reference; a step of zero or less is a code that is not
monotonic.
"""

import re

import numpy as np

CODES = 32
NOMINAL_CODE = 16
REFERENCE_A = 2e-6

_LINE = re.compile(r"^\s*i\(vsense\)\s*=\s*(\S+)\s*$")


def read_currents(path):
    """Output currents in code order from the ``print i(vsense)`` lines of the trim run."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = _LINE.match(line)
            if match is None:
                raise ValueError(f"{path}:{number}: not a current line: {line.strip()!r}")
            values.append(float(match.group(1)))
    currents = np.array(values)
    if currents.size != CODES:
        raise ValueError(f"{path}: expected {CODES} currents, got {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise ValueError(f"{path}: currents are not finite")
    return currents


def ratios(currents, reference=REFERENCE_A):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise ValueError(f"expected {CODES} currents, got shape {currents.shape}")
    if not np.all(currents > 0):
        raise ValueError("an output current is not positive, so the DAC did not source it")
    return currents / reference


def pick_code(ratio):
    """Code with the least ratio error, and that error in percent (signed)."""
    error = (np.asarray(ratio, dtype=float) - 1.0) * 100.0
    code = int(np.argmin(np.abs(error)))
    return code, float(error[code])


def steps(ratio):
    """Step from each code to the next, in percent of the reference."""
    return np.diff(np.asarray(ratio, dtype=float)) * 100.0


def summary(ratio):
    code, trimmed = pick_code(ratio)
    step = steps(ratio)
    return {
        "untrimmed_error_pct": (ratio[NOMINAL_CODE] - 1.0) * 100.0,
        "trimmed_error_pct": abs(trimmed),
        "code": code,
        "ratio_code0": ratio[0],
        "ratio_code16": ratio[NOMINAL_CODE],
        "ratio_code31": ratio[CODES - 1],
        "step_min_pct": float(step.min()),
        "step_max_pct": float(step.max()),
    }
