"""Input-referred current noise, rms average over the band, from a .noise run.

The deck writes `wrdata noise.txt inoise_spectrum` from the noise1 plot, in
A/rtHz referred to the sensor's current source.
"""

import argparse
import os
import sys

import numpy as np

BAND = (10.0, 3906.25)


def read_spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise ValueError(f"{path}: expected two columns of frequency and density, got {data.shape}")
    freq, density = data[:, 0], data[:, 1]
    if not np.all(np.diff(freq) > 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError(f"{path}: frequencies must rise and densities be finite and positive")
    return freq, density


def band_average(freq, density, band=BAND):
    """sqrt of the mean of density^2 over the band, integrated piecewise on log axes."""
    low, high = band
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise ValueError(f"the spectrum ({freq[0]:g} to {freq[-1]:g} Hz) does not cover the band")
    grid = np.geomspace(low, high, 4001)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density ** 2)))
    total = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(np.sqrt(total / (high - low)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise.txt"))
    args = parser.parse_args(argv)
    try:
        freq, density = read_spectrum(args.file)
        average = band_average(freq, density)
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"in_avg_pa = {average * 1e12:.4g}")
    print(f"in_10hz_pa = {np.interp(BAND[0], freq, density) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
