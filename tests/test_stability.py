import numpy as np
import pytest

from vibsig import stability


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_two_pole_margin():
    freq = np.logspace(0, 8, 801)
    ugf, pm, dc = stability.margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))

    # |T| = 1 where w^2 (1 + w^2/p2^2) = (A p1)^2, and PM = 90 - atan(f/p2)
    assert ugf == pytest.approx(786.2e3, rel=0.01)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(786.2e3 / 1e6)), abs=0.2)
    assert dc == pytest.approx(60.0, abs=0.01)


def test_halved_gain_moves_margin():
    freq = np.logspace(0, 8, 801)
    _, pm_full, _ = stability.margin(freq, two_pole(freq, 1000.0, 1e3, 1e6))
    _, pm_half, _ = stability.margin(freq, two_pole(freq, 500.0, 1e3, 1e6))
    assert pm_half - pm_full > 10.0


def test_known_loop_from_ngspice(run_ngspice):
    folder = run_ngspice("tian_known_loop.sp")
    ugf, pm, dc = stability.measure(folder)

    # the deck's loop: gain 100 with a pole at 1 kHz, 10 kOhm into 10 kOhm || 636.6 pF
    freq = np.logspace(1, 7, 3001)
    s = 2j * np.pi * freq
    load = 1 / (1 / 10e3 + s * 636.6e-12)
    exact = 100 / (1 + s * 100e3 * 1.5915e-9) * load / (load + 10e3)
    ugf_exact, pm_exact, dc_exact = stability.margin(freq, exact)
    assert ugf == pytest.approx(ugf_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.3)
    assert dc == pytest.approx(dc_exact, abs=0.05)


def test_swapped_runs_do_not_pass(run_ngspice):
    folder = run_ngspice("tian_known_loop.sp")
    _, pm, _ = stability.measure(folder)
    (folder / "tian_v.txt").rename(folder / "swap.txt")
    (folder / "tian_i.txt").rename(folder / "tian_v.txt")
    (folder / "swap.txt").rename(folder / "tian_i.txt")
    try:
        _, pm_swapped, _ = stability.measure(folder)
    except ValueError:
        return
    assert abs(pm_swapped - pm) > 5.0


def test_missing_run_fails(tmp_path):
    assert stability.main([str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    (tmp_path / "tian_v.txt").write_text("1 2 3\nnot numbers\n")
    (tmp_path / "tian_i.txt").write_text("1 2 3\n")
    assert stability.main([str(tmp_path)]) == 1


def test_no_crossing_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        stability.margin(freq, two_pole(freq, 1000.0, 1e6, 1e7))
