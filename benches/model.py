"""SNDR of the model with its parameters taken from the blocks at this corner.

Runs the blocks' decks at the corner (vibsig.fit), then the model over 65536
counted cycles of a -6 dBFS sine with the blocks' noise and the clock's
jitter, the same without noise and jitter, the noiseless model on the
stimulus of the transistor loop's sine bench (power mean, least and greatest
over 24 phases of the sine), and the SNDR at larger jitter.
"""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibsig import fit, loop, model  # noqa: E402

JITTER = 50e-12
JITTER_STEPS = {"200ps": 200e-12, "1ns": 1e-9}

# the stimulus of the transistor loop's sine bench: bin 11 of 8192 cycles counted from the rising
# edge at 60.5 us, 48 cycles after the release of rst
SINE_BENCH = {"length": 8192, "tone_bin": 11, "settle": 48}


def write_spectrum(path, bits):
    """Windowed spectrum of the bitstream in dB of a full-scale sine, for the datasheet's curve."""
    window = loop.blackman_harris(len(bits))
    spectrum = np.abs(np.fft.rfft((bits - np.mean(bits)) * window))
    full_scale = 0.5 * np.sum(window) / 2
    freq = np.fft.rfftfreq(len(bits), model.PERIOD)
    power = 20 * np.log10(np.maximum(spectrum, 1e-300) / full_scale)
    np.savetxt(path, np.column_stack([freq[1:], power[1:]]), fmt="%.9g")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jitter", type=float, default=JITTER, help="rms clock jitter, s")
    parser.add_argument("--cycles", type=int, default=1 << 16, help="counted cycles of the sine")
    args = parser.parse_args(argv)
    report = lambda text: print(f"model: {text}", file=sys.stderr)
    try:
        corner = fit.Corner.from_environment()
        params = fit.fit(corner, args.jitter, report=report)
        sndr, run = model.sine_sndr(params, length=args.cycles)
        quiet, _ = model.sine_sndr(params.quiet(), length=args.cycles)
        transient = model.phase_spread(params.quiet(), **SINE_BENCH)
        sensitivity = {name: model.sine_sndr(replace(params, jitter=value), length=args.cycles)[0]
                       for name, value in JITTER_STEPS.items()}
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    write_spectrum(corner.folder / "model_spectrum.txt", run.bits)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    print(f"sndr_sine_bench_db = {transient[0]:.2f}")
    print(f"sndr_sine_bench_min_db = {transient[1]:.2f}")
    print(f"sndr_sine_bench_max_db = {transient[2]:.2f}")
    for name, value in sensitivity.items():
        print(f"sndr_jitter_{name}_db = {value:.2f}")
    print(f"x1_min_v = {run.x1_range[0]:.4f}")
    print(f"x1_max_v = {run.x1_range[1]:.4f}")
    print(f"x2_min_v = {run.x2_range[0]:.4f}")
    print(f"x2_max_v = {run.x2_range[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
