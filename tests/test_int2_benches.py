import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vibsig import stability

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"


def control_section(bench):
    """The .control to .endc lines of a bench, which hold its measurement."""
    text = (BENCHES / bench).read_text()
    start = text.index("\n.control\n")
    end = text.index("\n.endc\n", start)
    return text[start + 1:end + len("\n.endc\n")]


def run_case(tmp_path, case, bench, params=None, replace=None):
    """Run a known case from tests/cases under the bench's own measurement.

    Returns the exit code and the figures printed as name = number.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / case).read_text()
    for name, value in (params or {}).items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck, count=1)
        assert count == 1, name
    for old, new in (replace or {}).items():
        assert old in deck, old
        deck = deck.replace(old, new)
    path = tmp_path / case
    path.write_text(deck + control_section(bench) + ".end\n")
    env = dict(os.environ, HOME=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def known_margin(gain):
    """Phase margin and crossing of the loop in int2_level_known.sp at a gain factor."""
    freq = np.logspace(2, 9, 70001)
    s = 2j * np.pi * freq
    ratio = 1e-3 * 1e6 * gain / (1 + s * 1e6 * 159.15e-12) / (1 + s * 1e3 * 31.83e-12) / 1.4
    ugf, pm, _ = stability.margin(freq, ratio)
    return pm, ugf / 1e6


def known_level(gain):
    amplifier = 1000.0 * gain
    return amplifier * 0.45 / (1 + amplifier / 1.4)


# int2_level

def test_level_of_known_loop(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp")
    assert code == 0
    assert figures["level_v"] == pytest.approx(known_level(2.5), abs=1e-5)
    assert figures["level_swing_v"] == pytest.approx(known_level(2.5) - 0.45, abs=1e-5)

    # rppd at 1.1 and rhigh at 0.75 of their design values
    assert figures["level_model_swing_v"] == pytest.approx(0.4 * 0.45 * 1.1 / 0.75, rel=1e-4)
    expected_error = 100 * ((known_level(2.5) - 0.45) / (0.4 * 0.45 * 1.1 / 0.75) - 1)
    assert figures["level_swing_error_pct"] == pytest.approx(expected_error, abs=0.01)


def test_margins_of_known_loop(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp")
    assert code == 0
    pm_fast, ugf_fast = known_margin(2.5)
    pm_slow, ugf_slow = known_margin(1.0)
    assert figures["level_pm_high_deg"] == pytest.approx(pm_fast, abs=0.3)
    assert figures["level_ugf_high_mhz"] == pytest.approx(ugf_fast, rel=0.01)
    assert figures["level_pm_low_deg"] == pytest.approx(pm_slow, abs=0.3)
    assert figures["level_ugf_low_mhz"] == pytest.approx(ugf_slow, rel=0.01)
    assert figures["level_pm_deg"] == pytest.approx(pm_fast, abs=0.3)


def test_worst_margin_with_fb_low(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp", params={"swap": 1})
    assert code == 0
    pm_fast, _ = known_margin(2.5)
    pm_slow, _ = known_margin(1.0)
    assert figures["level_pm_high_deg"] == pytest.approx(pm_slow, abs=0.3)
    assert figures["level_pm_low_deg"] == pytest.approx(pm_fast, abs=0.3)
    assert figures["level_pm_deg"] == pytest.approx(pm_fast, abs=0.3)
    assert figures["level_v"] == pytest.approx(known_level(1.0), abs=1e-5)


def test_loop_without_gain_fails(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp", params={"gm": "1n"})
    assert code != 0
    assert "level_pm_deg" not in figures


def test_positive_feedback_fails(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp",
                             replace={"g1 0 n1 ref m": "g1 0 n1 m ref"})
    assert code != 0
    assert "level_pm_deg" not in figures


def test_loop_past_the_sweep_fails(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp",
                             replace={"c1 n1 0 159.15p": "c1 n1 0 1.5915f", "cl l 0 31.83p": "cl l 0 0.01f"})
    assert code != 0
    assert "level_pm_deg" not in figures


def test_missing_replica_copy_fails(tmp_path):
    code, figures = run_case(tmp_path, "int2_level_known.sp", "int2_level.sp",
                             replace={"vrh rhtop 0 0.1\nrrh rhtop 0 337.5k\n": ""})
    assert code != 0 or "level_model_swing_v" not in figures
    assert "level_pm_deg" not in figures


# int2_step

def test_steps_and_ripple_of_known_waveforms(tmp_path):
    code, figures = run_case(tmp_path, "int2_step_known.sp", "int2_step.sp")
    assert code == 0
    assert figures["x2_step_mv"] == pytest.approx(40.0, abs=0.05)
    assert figures["x2_step_model_mv"] == pytest.approx(1000 * 0.18 * 77 / 314, abs=0.01)
    assert figures["level_rest_v"] == pytest.approx(0.63, abs=1e-6)
    assert figures["level_ripple_pct"] == pytest.approx(100 * 0.003 / 0.63, abs=1e-3)


@pytest.mark.parametrize("dip, bump", [(0.001, 0.004), (0.004, 0.001)])
def test_ripple_takes_the_larger_side(tmp_path, dip, bump):
    code, figures = run_case(tmp_path, "int2_step_known.sp", "int2_step.sp",
                             params={"dip": dip, "bump": bump})
    assert code == 0
    assert figures["level_ripple_pct"] == pytest.approx(100 * 0.004 / 0.63, abs=1e-3)


def test_reversed_step_reads_negative(tmp_path):
    code, figures = run_case(tmp_path, "int2_step_known.sp", "int2_step.sp", params={"step": -0.04})
    assert code == 0
    assert figures["x2_step_mv"] == pytest.approx(-40.0, abs=0.05)


def test_doubled_step(tmp_path):
    code, figures = run_case(tmp_path, "int2_step_known.sp", "int2_step.sp", params={"step": 0.08})
    assert code == 0
    assert figures["x2_step_mv"] == pytest.approx(80.0, abs=0.05)


def test_short_run_fails(tmp_path):
    code, figures = run_case(tmp_path, "int2_step_known.sp", "int2_step.sp", params={"stop": "10u"})
    assert code != 0
    assert "x2_step_mv" not in figures
    assert "level_ripple_pct" not in figures


def test_missing_level_fails(tmp_path):
    code, figures = run_case(tmp_path, "int2_step_known.sp", "int2_step.sp",
                             replace={"xdut vcm known\n": ""})
    assert code != 0 or "level_ripple_pct" not in figures
    assert "x2_step_mv" not in figures
