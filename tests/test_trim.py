import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vibsig import trim
from vibsig.loop import CORNERS, FULL_SCALE, Loop, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2

# legs t0..t4, off their binary weights by up to 10 %, so the steps run from 0.19 to 0.30 %
LEGS = np.array([0.00262, 0.00488, 0.01031, 0.01968, 0.04046])


def ratios(error):
    codes = np.arange(trim.CODES)
    bits = (codes[:, None] >> np.arange(5)) & 1
    return (1 + error) * (0.96 + bits @ LEGS) / (0.96 + LEGS[4])


def best_code(error):
    return int(np.argmin(np.abs(ratios(error) - 1)))


def model(error):
    return trim.LoopSource(Loop().at(CORNERS[0]), ratios(error))


# sinc2 window

def test_window_is_triangular_and_sums_to_one():
    weights = trim.window(7)
    assert weights.sum() == pytest.approx(1.0)
    assert weights == pytest.approx(np.array([1, 2, 3, 4, 3, 2, 1]) / 16)


def test_window_takes_the_last_bits():
    assert trim.sinc2_density([1] * 50 + [0] * 100, 100) == 0.0
    assert trim.sinc2_density([0] * 50 + [1] * 100, 100) == 1.0
    assert trim.sinc2_density([0, 0, 1, 0, 0], 5) == pytest.approx(3 / 9)


def test_sinc2_resolves_a_known_density_where_a_count_does_not():
    sinc2 = []
    count = []
    for error in (0.0011, -0.0377, 0.0123, 0.0207, -0.0151):
        loop = replace(Loop().at(CORNERS[0]), ifs=FULL_SCALE * (1 + error))
        for level in (0.25, 0.75):
            bits = simulate(loop, np.full(330, level * FULL_SCALE), 30).bits
            density = level / (1 + error)
            sinc2.append(abs(trim.sinc2_density(bits, 300) - density))
            count.append(abs(bits.mean() - density))
    assert max(sinc2) < 1e-4
    assert max(count) > 1e-3


def test_gain_from_the_difference_cancels_an_offset():
    assert trim.ratio_error((0.25, 0.75), (0.25 / 1.01 + 0.003, 0.75 / 1.01 + 0.003)) == pytest.approx(0.01)
    assert trim.ratio_error((0.25, 0.75), (0.25 / 0.98, 0.75 / 0.98)) == pytest.approx(-0.02)


# search on the model

@pytest.mark.parametrize("error, code", [(-0.0102, 20), (0.0088, 13), (0.0005, 16)])
def test_known_errors_of_both_signs(error, code):
    assert best_code(error) == code
    result = trim.search(model(error))
    assert result.code == code
    assert result.error == pytest.approx(ratios(error)[code] - 1, abs=3e-4)
    assert result.untrimmed == pytest.approx(error, abs=3e-4)


@pytest.mark.parametrize("error, code", [(0.044, 0), (-0.037, 31)])
def test_range_ends(error, code):
    assert best_code(error) == code
    source = model(error)
    result = trim.search(source)
    assert result.code == code
    assert abs(result.error) < 0.002
    assert min(source.asked) >= 0 and max(source.asked) < trim.CODES


@pytest.mark.parametrize("error, code, side", [(0.06, 0, 1), (-0.06, 31, -1)])
def test_beyond_the_range_stays_at_the_end(error, code, side, capsys):
    result = trim.search(model(error))
    assert result.code == code
    assert side * result.error > 0.01
    assert trim.report(result) is False
    assert "beyond the trim range" in capsys.readouterr().err
    assert trim.report(trim.search(model(0.01))) is True


def test_neighbours_correct_a_prediction_off_by_one():
    # the nominal step predicts code 10, where the unequal legs give -0.21 %; code 11 gives +0.05 %
    source = model(0.014)
    result = trim.search(source)
    assert result.predicted == 10
    assert result.code == best_code(0.014) == 11
    assert result.moves == 1
    assert result.error == pytest.approx(0.00054, abs=3e-4)
    assert {9, 10, 11, 12} <= set(source.asked)


def test_moves_are_bounded():
    with pytest.raises(trim.TrimError, match="within 0 moves"):
        trim.search(model(0.014), moves=0)


# tester records

def test_record_of_densities(capsys):
    assert trim.main(["record", str(CASES / "trim_record.txt")]) == 0
    out = capsys.readouterr().out
    assert "code = 17\n" in out
    assert "residual_error_pct = -0.1240\n" in out
    assert "untrimmed_error_pct = -0.3800\n" in out
    assert "predicted_code = 18\n" in out


def test_record_of_bits(tmp_path):
    source = model(-0.0102)
    lines = []
    for code in range(17, 24):
        for level in (0.25, 0.75):
            bits = "".join(str(bit) for bit in source.measure(code, level, 300))
            lines.append(f"{code} {level} {bits}\n")
    lines.append(f"16 0.25 {0.25 / ratios(-0.0102)[16]:.6f}\n16 0.75 {0.75 / ratios(-0.0102)[16]:.6f}\n")
    path = tmp_path / "record.txt"
    path.write_text("".join(lines))
    result = trim.search(trim.RecordSource(path))
    assert result.code == 20
    assert result.predicted == 20


def garbled(tmp_path, old, new):
    text = (CASES / "trim_record.txt").read_text()
    assert old in text
    path = tmp_path / "record.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("17 0.75 0.752131", "17 0.75 nan", "not a number"),
    ("17 0.75 0.752131", "17 0.75 1.25", "outside 0 to 1"),
    ("17 0.75 0.752131", "17 0.75 -0.01", "outside 0 to 1"),
    ("17 0.75 0.752131", "17 0.75 0.75x131", "neither bits"),
    ("17 0.75 0.752131", "17 0.75 0101201", "other than 0 and 1"),
    ("17 0.75 0.752131", "17 0.75 010101", "too few"),
    ("17 0.75 0.752131", "17 0.75", "fields"),
    ("17 0.75 0.752131\n", "", "no reading at code 17, level 0.75"),
    ("17 0.75 0.752131", "17 0.25 0.752131", "second reading"),
    ("17 0.75 0.752131", "17 0.75 0.251", "falls"),
    ("17 0.75", "37 0.75", "code 37"),
])
def test_bad_records_fail_with_a_message(tmp_path, capsys, old, new, message):
    path = garbled(tmp_path, old, new)
    assert trim.main(["record", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert trim.main(["record", str(tmp_path / "absent.txt")]) == 1
    err = capsys.readouterr().err
    assert "absent.txt" in err and "cannot be read" in err


@pytest.mark.parametrize("densities, message", [
    ((0.25, math.nan), "not a number"),
    ((0.25, None), "no density"),
    ((0.25, 1.0001), "outside 0 to 1"),
    ((0.25,), "two densities"),
])
def test_bad_densities_raise(densities, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.ratio_error((0.25, 0.75), densities)


@pytest.mark.parametrize("bits, message", [
    ([0, 1, 2, 1], "holds 2"),
    ([0, 1, math.nan, 1], "holds nan"),
    ([0, 1], "too few"),
    ("0101", "not a sequence of numbers"),
])
def test_bad_bits_raise(bits, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.sinc2_density(bits, 4)


def test_levels_must_rise():
    with pytest.raises(trim.TrimError, match="must rise"):
        trim.search(model(0.0), levels=(0.75, 0.25))


# transistor runs

def write_run(path, bits, delay=30e-9, rise=0.1e-9):
    """bs switching after each falling edge at integer microseconds."""
    times = [0.0]
    levels = [0.0]
    for k, bit in enumerate(bits):
        edge = (k + 1) * 1e-6 + delay
        times += [edge, edge + rise]
        levels += [levels[-1], VDD * bit]
    times.append((len(bits) + 2) * 1e-6)
    levels.append(levels[-1])
    with open(path, "w") as handle:
        handle.write("time v(bs)\n")
        for row in zip(times, levels):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")


@pytest.fixture
def spice(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit start-up\n")
    return trim.SpiceSource(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD,
                            settle=5, first_edge=30.5e-6)


@pytest.mark.parametrize("code", [0, 16, 21, 31])
def test_deck_sets_the_code_and_levels(spice, code):
    deck = spice.deck(code, (0.25, 0.75), 40)
    assert f".param code={code} low=0.25 high=0.75 cycles=40 settle=5 first=3.05e-05\n" in deck
    assert deck.splitlines()[0].endswith(f"at trim code {code}")
    assert ".include ctrl_cosim.inc" in deck
    assert "$ROOT" not in deck
    assert deck.count(".param code=") == 1


@pytest.mark.parametrize("code, high", [(16, {4}), (21, {0, 2, 4}), (10, {1, 3}), (0, set()), (31, {0, 1, 2, 3, 4})])
def test_deck_drives_the_trim_pins_from_the_code(tmp_path, code, high):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = [line for line in (ROOT / "benches" / "trim.sp").read_text().splitlines()
             if re.match(r"^(\.param bit\d=|vt\d |rt\d )", line)]
    assert len(lines) == 15
    deck = "\n".join(["trim pins", ".param vdd=1.2", f".param code={code}", *lines,
                      *(f"rload{bit} t{bit} 0 1g" for bit in range(5)),
                      ".control", "op", "print v(t0) v(t1) v(t2) v(t3) v(t4)", ".endc", ".end", ""])
    (tmp_path / "pins.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    for bit in range(5):
        match = re.search(rf"^v\(t{bit}\) = (\S+)", result.stdout, re.M)
        assert match, result.stdout
        assert float(match.group(1)) == pytest.approx(1.2 if bit in high else 0.0, abs=1e-3)


def test_run_windows_take_the_low_then_the_high_bits(spice, tmp_path):
    # the sample at 30.5 us reads the bit set after the edge at 30 us, which is bits[29]
    low = [1, 0, 0, 0] * 10
    high = [1, 1, 1, 0] * 10
    write_run(tmp_path / "trim.txt", [0] * 29 + low + [1] * 5 + high + [0] * 3)
    bits_low, bits_high = spice.read(tmp_path, 40)
    assert list(bits_low) == low
    assert list(bits_high) == high


def test_run_too_short_fails(spice, tmp_path):
    write_run(tmp_path / "trim.txt", [0] * 29 + [1] * 60)
    with pytest.raises(trim.TrimError, match="past the simulated time"):
        spice.read(tmp_path, 40)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main(["spice"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_ngspice_run_fails(spice, tmp_path, monkeypatch):
    failed = subprocess.CompletedProcess(["ngspice"], 1, "", "Error: no such model\n")
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: failed)
    with pytest.raises(trim.TrimError, match="ngspice exited with 1 at code 16"):
        spice.densities([16], (0.25, 0.75), 40)
    assert (tmp_path / "code16" / ".spiceinit").read_text().startswith("set num_threads=1\n")
    assert "no such model" in (tmp_path / "code16" / "trim.log").read_text()


def test_run_without_output_fails(spice, tmp_path, monkeypatch):
    passed = subprocess.CompletedProcess(["ngspice"], 0, "", "")
    monkeypatch.setattr(trim.subprocess, "run", lambda *args, **kwargs: passed)
    with pytest.raises(trim.TrimError, match="trim.txt"):
        spice.densities([16], (0.25, 0.75), 40)
