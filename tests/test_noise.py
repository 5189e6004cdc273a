import math

import numpy as np
import pytest

from vibsig import noise

BOLTZMANN = 1.380649e-23


def test_white_density():
    freq = np.geomspace(5, 10e3, 60)
    assert noise.band_average(freq, np.full(60, 3e-13)) == pytest.approx(3e-13, rel=1e-6)


def test_flicker_density():
    # density^2 = K/f averages to K ln(f2/f1) / (f2 - f1)
    freq = np.geomspace(1, 1e5, 101)
    k = 1e-24
    expected = math.sqrt(k * math.log(3906.25 / 10) / (3906.25 - 10))
    assert noise.band_average(freq, np.sqrt(k / freq)) == pytest.approx(expected, rel=1e-3)


def test_doubled_density_doubles_the_average():
    freq = np.geomspace(1, 1e5, 101)
    density = 1e-13 * (1 + 100 / freq)
    assert noise.band_average(freq, 2 * density) == pytest.approx(2 * noise.band_average(freq, density))


def test_resistor_from_ngspice(run_ngspice):
    folder = run_ngspice("noise_resistor.sp")
    freq, density = noise.read_spectrum(folder / "noise.txt")
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 1e9)
    assert noise.band_average(freq, density) == pytest.approx(expected, rel=0.01)


def test_spectrum_short_of_the_band_fails():
    freq = np.geomspace(20, 10e3, 30)
    with pytest.raises(ValueError):
        noise.band_average(freq, np.full(30, 1e-13))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("10 1e-13 3\n20 nan 4\n")
    assert noise.main(["--file", str(tmp_path / "noise.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert noise.main(["--file", str(tmp_path / "noise.txt")]) == 1
