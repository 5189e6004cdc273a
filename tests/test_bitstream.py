import numpy as np
import pytest

from vibsig import bitstream

VDD = 1.2


def write_run(path, bits, delay=30e-9, current=-10e-6, header=True, rise=0.1e-9):
    """bs switching after each falling edge at integer microseconds, x1 and x2 as ramps."""
    times = [0.0]
    levels = [0.0]
    for k, bit in enumerate(bits):
        edge = (k + 1) * 1e-6 + delay
        times += [edge, edge + rise]
        levels += [levels[-1], VDD * bit]
    end = (len(bits) + 2) * 1e-6
    times.append(end)
    levels.append(levels[-1])
    time = np.array(times)
    x1 = 0.3 + 0.2 * time / end
    x2 = 0.6 - 0.4 * time / end
    supply = np.full_like(time, current)
    with open(path, "w") as handle:
        if header:
            handle.write("time v(bs) v(xdut.x1) v(xdut.x2) i(vdd)\n")
        for row in zip(time, levels, x1, x2, supply):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_known_density_and_power(tmp_path):
    bits = [1, 0, 0, 0] * 80
    write_run(tmp_path / "run.txt", bits)
    figures = bitstream.measure(tmp_path / "run.txt", 0.3, VDD, 30.5e-6, 256)
    assert figures["density"] == pytest.approx(0.25)
    assert figures["density_error"] == pytest.approx(0.05)
    assert figures["power_uw"] == pytest.approx(12.0, rel=1e-6)


def test_count_and_start_are_used(tmp_path):
    # the sample at 30.5 us reads the bit set after the edge at 30 us, which is bits[29]
    bits = [1] * (29 + 128) + [0] * 163
    write_run(tmp_path / "run.txt", bits)
    full = bitstream.measure(tmp_path / "run.txt", 0.5, VDD, 30.5e-6, 256)["density"]
    half = bitstream.measure(tmp_path / "run.txt", 0.5, VDD, 30.5e-6, 128)["density"]
    assert full == pytest.approx(128 / 256)
    assert half == pytest.approx(1.0)


def test_swings_over_the_window(tmp_path):
    write_run(tmp_path / "run.txt", [0, 1] * 160)
    figures = bitstream.measure(tmp_path / "run.txt", 0.5, VDD, 30.5e-6, 256)
    end = 322e-6
    assert figures["x1_min_v"] == pytest.approx(0.3 + 0.2 * 30e-6 / end, abs=1e-3)
    assert figures["x1_max_v"] == pytest.approx(0.3 + 0.2 * 286e-6 / end, abs=1e-3)
    assert figures["x2_min_v"] == pytest.approx(0.6 - 0.4 * 286e-6 / end, abs=1e-3)
    assert figures["x2_max_v"] == pytest.approx(0.6 - 0.4 * 30e-6 / end, abs=1e-3)


def test_sampling_on_the_switching_edge_fails(tmp_path):
    write_run(tmp_path / "run.txt", [1, 0] * 160, delay=-0.5e-6 - 1e-9, rise=2e-9)
    with pytest.raises(ValueError):
        bitstream.measure(tmp_path / "run.txt", 0.5, VDD, 30.5e-6, 256)


def test_supply_current_sign(tmp_path):
    write_run(tmp_path / "run.txt", [1, 0] * 160, current=+10e-6)
    assert bitstream.measure(tmp_path / "run.txt", 0.5, VDD, 30.5e-6, 256)["power_uw"] == pytest.approx(-12.0)


def test_window_past_the_end_fails(tmp_path):
    write_run(tmp_path / "run.txt", [1, 0] * 100)
    with pytest.raises(ValueError):
        bitstream.measure(tmp_path / "run.txt", 0.5, VDD, 30.5e-6, 256)


def test_missing_header_fails(tmp_path):
    write_run(tmp_path / "run.txt", [1, 0] * 160, header=False)
    assert bitstream.main(["--file", str(tmp_path / "run.txt"), "--level", "0.5", "--vdd", "1.2"]) == 1


def test_missing_file_fails(tmp_path):
    assert bitstream.main(["--file", str(tmp_path / "none.txt"), "--level", "0.5", "--vdd", "1.2"]) == 1
