import numpy as np
import pytest

from vibsig import supply


def write_supply(path, time, current):
    with open(path, "w") as handle:
        handle.write("time i(vdd)\n")
        for t, i in zip(time, current):
            handle.write(f"{t:.9e} {i:.9e}\n")


def test_square_wave_mean(tmp_path):
    # 100 nA drawn with a 1 uA spike of 10% duty each microsecond averages 190 nA
    time = np.arange(0, 40e-6, 1e-9)
    phase = (time % 1e-6) < 0.1e-6
    write_supply(tmp_path / "supply.txt", time, -(100e-9 + 900e-9 * phase))
    assert supply.mean_current(tmp_path / "supply.txt", 10e-6, 30e-6) == pytest.approx(190e-9, rel=1e-3)


def test_window_is_used(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    write_supply(tmp_path / "supply.txt", time, np.where(time < 20e-6, -50e-9, -150e-9))
    assert supply.mean_current(tmp_path / "supply.txt", 5e-6, 15e-6) == pytest.approx(50e-9, rel=1e-6)
    assert supply.mean_current(tmp_path / "supply.txt", 25e-6, 35e-6) == pytest.approx(150e-9, rel=1e-6)


def test_current_returned_to_the_supply_is_negative(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    write_supply(tmp_path / "supply.txt", time, np.full(401, 80e-9))
    assert supply.mean_current(tmp_path / "supply.txt", 10e-6, 30e-6) == pytest.approx(-80e-9)


def test_window_past_the_end_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    write_supply(tmp_path / "supply.txt", time, np.full(201, -80e-9))
    assert supply.main(["--file", str(tmp_path / "supply.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert supply.main(["--file", str(tmp_path / "supply.txt")]) == 1
