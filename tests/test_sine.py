import numpy as np
import pytest

from vibsig import loop, sine

CYCLES = 8192
TONE = 11
FIRST = 60.5e-6


def write_run(path, bits, vdd=1.2):
    """bs set on the falling edge half a period before each counted rising edge, x1 and x2 slow."""
    times, levels = [0.0], [0.0]
    for k, bit in enumerate(bits):
        edge = FIRST - 0.5e-6 + k * 1e-6
        times += [edge - 1e-9, edge + 1e-9]
        levels += [levels[-1], vdd * bit]
    times.append(times[-1] + 2e-6)
    levels.append(levels[-1])
    time = np.array(times)
    x1 = 0.45 + 0.1 * np.sin(time * 1e4)
    x2 = 0.45 - 0.2 * np.cos(time * 1e4)
    with open(path, "w") as handle:
        handle.write("time v(bs) v(xdut.x1) v(xdut.x2)\n")
        for row in zip(time, levels, x1, x2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def ideal_bits():
    ideal = loop.Loop()
    drive = loop.sine_input(CYCLES + 512, TONE, CYCLES)
    return loop.simulate(ideal, drive, settle=512).bits


def test_sndr_of_the_ideal_loop(tmp_path):
    bits = ideal_bits()
    write_run(tmp_path / "sine.txt", bits)
    figures = sine.measure(tmp_path / "sine.txt", 1.2, FIRST, CYCLES, TONE)
    assert figures["sndr_db"] == pytest.approx(loop.sqnr_db(bits, TONE), abs=1e-9)
    assert 70 < figures["sndr_db"] < 95
    assert figures["x1_max_v"] == pytest.approx(0.55, abs=0.01)
    assert figures["x2_min_v"] == pytest.approx(0.25, abs=0.01)


def test_flipped_bits_cost_sndr(tmp_path):
    bits = ideal_bits()
    clean = loop.sqnr_db(bits, TONE)
    rng = np.random.default_rng(3)
    spoiled = bits.copy()
    flips = rng.choice(CYCLES, 40, replace=False)
    spoiled[flips] = 1 - spoiled[flips]
    write_run(tmp_path / "sine.txt", spoiled)
    assert sine.measure(tmp_path / "sine.txt", 1.2, FIRST, CYCLES, TONE)["sndr_db"] < clean - 6


def test_short_run_fails(tmp_path, capsys):
    write_run(tmp_path / "sine.txt", ideal_bits()[:4000])
    assert sine.main(["--file", str(tmp_path / "sine.txt"), "--vdd", "1.2"]) == 1


def test_missing_run_fails(tmp_path):
    assert sine.main(["--file", str(tmp_path / "sine.txt"), "--vdd", "1.2"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_run(tmp_path / "sine.txt", ideal_bits())
    assert sine.main(["--file", str(tmp_path / "sine.txt")]) == 1
