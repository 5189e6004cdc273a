import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vibsig import ratio

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac_trim.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("dac_trim_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def linear_ratios(untrimmed):
    """-4 % at code 0 to +3.75 % at code 31 in 0.25 % steps, shifted by the untrimmed error."""
    return 1.0 + untrimmed / 100.0 + (np.arange(ratio.CODES) - ratio.NOMINAL_CODE) * 0.0025


@pytest.mark.parametrize("untrimmed, code", [(-1.0, 20), (1.0, 12), (0.0, 16), (-3.5, 30), (3.9, 0)])
def test_known_code(untrimmed, code):
    picked, error = ratio.pick_code(linear_ratios(untrimmed))
    assert picked == code
    assert abs(error) < 0.13


@pytest.mark.parametrize("order", [1, -1])
def test_least_error_in_either_order(order):
    values = np.full(ratio.CODES, 1.05)
    values[3] = 1.004
    values[28] = 0.998
    values = values[::order]
    code, error = ratio.pick_code(values)
    assert code == (28 if order == 1 else ratio.CODES - 1 - 28)
    assert error == pytest.approx(-0.2)


def test_summary_signs_and_magnitudes():
    values = linear_ratios(-1.1)
    figures = ratio.summary(values)
    assert figures["untrimmed_error_pct"] == pytest.approx(-1.1)
    assert figures["trimmed_error_pct"] == pytest.approx(0.1)
    assert figures["code"] == 20
    assert figures["ratio_code0"] == pytest.approx(0.949)
    assert figures["ratio_code16"] == pytest.approx(0.989)
    assert figures["ratio_code31"] == pytest.approx(1.0265)
    assert figures["step_min_pct"] == pytest.approx(0.25)
    assert figures["step_max_pct"] == pytest.approx(0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_steps_find_the_smallest_and_largest_in_either_order(order):
    values = linear_ratios(0.0)
    values[16:] -= 0.002
    values[8:] += 0.001
    if order == -1:
        values = 2.0 - values[::-1]
    figures = ratio.summary(values)
    assert figures["step_min_pct"] == pytest.approx(0.05)
    assert figures["step_max_pct"] == pytest.approx(0.35)


def test_a_code_that_is_not_monotonic_gives_a_negative_step():
    values = linear_ratios(0.0)
    values[16:] -= 0.004
    assert ratio.summary(values)["step_min_pct"] == pytest.approx(-0.15)


def test_read_currents(tmp_path):
    path = tmp_path / "dac_trim.txt"
    path.write_text("".join(f"i(vsense) = {2e-6 * value:.12e}\n" for value in linear_ratios(0.5)))
    currents = ratio.read_currents(path)
    assert ratio.ratios(currents) == pytest.approx(linear_ratios(0.5))


def test_short_run_fails(tmp_path):
    path = tmp_path / "dac_trim.txt"
    path.write_text("i(vsense) = 2e-6\n" * 31)
    with pytest.raises(ValueError):
        ratio.read_currents(path)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "dac_trim.txt"
    path.write_text("i(vsense) = 2e-6\n" * 16 + "Error: op failed\n" + "i(vsense) = 2e-6\n" * 15)
    with pytest.raises(ValueError):
        ratio.read_currents(path)


def test_current_of_wrong_sign_fails():
    with pytest.raises(ValueError):
        ratio.ratios(-2e-6 * linear_ratios(0.0))


def test_code_steps_drive_the_right_pins():
    steps = load_bench().code_steps(1.2).splitlines()
    assert steps.count("op") == ratio.CODES
    block = 7
    code_one = steps[block:2 * block]
    assert code_one[:5] == ["alter vt0 dc = 1.2", "alter vt1 dc = 0.0", "alter vt2 dc = 0.0",
                            "alter vt3 dc = 0.0", "alter vt4 dc = 0.0"]
    code_sixteen = steps[16 * block:17 * block]
    assert code_sixteen[4] == "alter vt4 dc = 1.2"
    assert code_sixteen[0] == "alter vt0 dc = 0.0"
