import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("mismatch_bench", ROOT / "benches" / "mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return load()


@pytest.mark.parametrize("code, high", [(5, {0, 2}), (26, {1, 3, 4}), (0, set()), (31, {0, 1, 2, 3, 4})])
def test_trim_pins_follow_the_code(bench, tmp_path, code, high):
    deck = bench.modulator_deck(tmp_path, code, 0.25)
    for bit in range(5):
        source = "high" if bit in high else "0"
        assert f"rt{bit} {source} t{bit} 1k" in deck
    assert ".param level=0.25" in deck
    assert "$ROOT" not in deck


def test_cosim_runs_from_a_link_in_the_run_folder(bench, tmp_path):
    deck = bench.modulator_deck(tmp_path, 16, 0.25)
    assert ".include ctrl_cosim.inc" in deck
    assert (tmp_path / "vibsig_ctrl.vvp").is_symlink()
    assert 'sim_args=["./vibsig_ctrl.vvp"]' in (tmp_path / "ctrl_cosim.inc").read_text()


def test_a_deck_without_the_trim_pins_fails(bench, tmp_path, monkeypatch):
    text = (ROOT / "benches" / "modulator.sp").read_text().replace("rt3 0 t3 1k", "rt3 high t3 1k")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "modulator.sp").write_text(text)
    (tmp_path / "benches" / "ctrl_cosim.inc").write_text((ROOT / "benches" / "ctrl_cosim.inc").read_text())
    with pytest.raises(ValueError):
        bench.modulator_deck(tmp_path, 16, 0.25)


def test_a_run_outside_signoff_fails_with_a_message(bench, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
