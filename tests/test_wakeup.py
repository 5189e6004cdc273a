import numpy as np
import pytest

from vibsig import wakeup

VDD = 1.2


def write_run(path, x1_settle, x2_settle, tau=1e-6, release=2e-6, end=80e-6, rst_after=8e-6, dac_tau=2e-6):
    time = np.arange(0, end, 5e-9)
    pd = np.where(time < release, VDD, 0.0)
    after = np.clip(time - release, 0, None)
    ibias = np.where(time < release, 0.0, 1e-6 * (1 - np.exp(-after / tau)))
    ripple = 0.05 * np.sin(2 * np.pi * time / 1e-6)
    x1 = np.where(time < release + x1_settle, 0.9, 0.5 + ripple)
    x2 = np.where(time < release + x2_settle, 0.1, 0.4 - ripple)
    rst = np.where(time < release + rst_after, VDD, 0.0)

    # the dac's current rises with its own time constant, the spice sign negative
    idac = np.where(time < release, 0.0, -2e-6 * (1 - np.exp(-after / dac_tau)))
    with open(path, "w") as handle:
        handle.write("time v(pd) ibias v(xdut.x1) v(xdut.x2) v(xdut.rst) idac\n")
        for row in zip(time, pd, ibias, x1, x2, rst, idac):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def read(path):
    return wakeup.read_table(path, ["pd", "ibias", "x1", "x2", "rst", "idac"])


def test_bias_time_constant(tmp_path):
    # 1% of an exponential approach is reached after ln(100) time constants
    write_run(tmp_path / "w.txt", 1e-6, 1e-6, tau=1e-6)
    release, times = wakeup.settle_times(read(tmp_path / "w.txt"), VDD, 30e-6)
    assert release == pytest.approx(2e-6, abs=5e-9)
    assert times["bias"] - release == pytest.approx(np.log(100) * 1e-6, rel=0.01)

    write_run(tmp_path / "w.txt", 1e-6, 1e-6, tau=2e-6)
    _, times = wakeup.settle_times(read(tmp_path / "w.txt"), VDD, 30e-6)
    assert times["bias"] - release == pytest.approx(np.log(100) * 2e-6, rel=0.01)


@pytest.mark.parametrize("x1_settle, x2_settle", [(10e-6, 7e-6), (7e-6, 10e-6)])
def test_latest_output_sets_the_wake_up(tmp_path, x1_settle, x2_settle):
    write_run(tmp_path / "w.txt", x1_settle, x2_settle)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 0
    release, times = wakeup.settle_times(read(tmp_path / "w.txt"), VDD, 30e-6)
    assert times["x1"] - release == pytest.approx(x1_settle, abs=10e-9)
    assert times["x2"] - release == pytest.approx(x2_settle, abs=10e-9)


def test_not_settled_fails(tmp_path):
    # x1 leaves 0.9 V at 52 us, inside the default 40 us final window that starts at 40 us
    write_run(tmp_path / "w.txt", 50e-6, 1e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 1


def test_missing_vector_fails(tmp_path):
    (tmp_path / "w.txt").write_text("time v(pd) v(x1)\n0 1.2 0.5\n1e-6 0 0.5\n")
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 1


@pytest.mark.parametrize("dac_tau, rst_after", [(2e-6, 8e-6), (1e-6, 5e-6)])
def test_dac_error_at_the_release_of_rst(tmp_path, dac_tau, rst_after):
    write_run(tmp_path / "w.txt", 1e-6, 1e-6, rst_after=rst_after, dac_tau=dac_tau)
    release, error = wakeup.dac_error(read(tmp_path / "w.txt"), VDD, 40e-6)
    assert release == pytest.approx(2e-6 + rst_after, abs=5e-9)
    assert error == pytest.approx(-100 * np.exp(-rst_after / dac_tau), rel=0.01)


def test_dac_figures_printed(tmp_path, capsys):
    write_run(tmp_path / "w.txt", 3e-6, 4e-6, rst_after=8e-6, dac_tau=2e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 0
    printed = capsys.readouterr().out
    assert "t_rst_us = 8\n" in printed
    printed_error = float(printed.split("dac_error_pct = ")[1].split()[0])
    assert printed_error == pytest.approx(-100 * np.exp(-4), rel=0.01)


def test_rst_that_never_falls_fails(tmp_path):
    write_run(tmp_path / "w.txt", 1e-6, 1e-6, rst_after=200e-6)
    with pytest.raises(ValueError):
        wakeup.dac_error(read(tmp_path / "w.txt"), VDD, 40e-6)


@pytest.mark.parametrize("x_settle, rst_after, wake", [(12e-6, 8e-6, 12.0), (5e-6, 8e-6, 8.0)])
def test_wake_up_lasts_until_the_integrators_run(tmp_path, capsys, x_settle, rst_after, wake):
    write_run(tmp_path / "w.txt", x_settle, 1e-6, rst_after=rst_after)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("t_wake_us = ")[1].split()[0]) == pytest.approx(wake, abs=0.02)


def bumps(time, period, first, height, width=3e-6):
    """Raised-cosine bumps of the given width, centred on first + k*period."""
    phase = np.mod(time - first + width / 2, period)
    return np.where(phase < width, height * 0.5 * (1 - np.cos(2 * np.pi * phase / width)), 0.0)


def write_pattern(path, x1, x2, release=2e-6, end=112e-6):
    """A run whose outputs are given as functions of time, bias and dac settled early, rst released at 8 us."""
    time = np.arange(0, end, 5e-9)
    pd = np.where(time < release, VDD, 0.0)
    ibias = np.where(time < release, 0.0, 1e-6)
    rst = np.where(time < release + 8e-6, VDD, 0.0)
    idac = np.where(time < release, 0.0, -2e-6)
    with open(path, "w") as handle:
        handle.write("time v(pd) ibias v(xdut.x1) v(xdut.x2) v(xdut.rst) idac\n")
        for row in zip(time, pd, ibias, x1(time), x2(time), rst, idac):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def ripple(time):
    return 0.05 * np.sin(2 * np.pi * time / 1e-6)


@pytest.mark.parametrize("settle", [5e-6, 10e-6])
def test_band_spans_whole_periods(tmp_path, capsys, settle):
    # a 32 us pattern whose bump falls at 85 us, outside the last half of the 40 us window, and an
    # overshoot after the settling that lies above the half window's band but inside the period's
    release, overshoot_end = 2e-6, 22e-6

    def x2(time):
        steady = 0.4 - ripple(time) + bumps(time, 32e-6, 85e-6, 0.02)
        return np.where(time < release + settle, 0.1, np.where(time < overshoot_end, 0.49, steady))

    write_pattern(tmp_path / "w.txt", lambda time: np.where(time < release + settle, 0.9, 0.5 + ripple(time)), x2)
    table = read(tmp_path / "w.txt")
    time = table["time"]
    half = time >= time[-1] - 20e-6
    old_high = table["x2"][half].max() + wakeup.RANGE_PAD * np.ptp(table["x2"][half])
    assert 0.49 > old_high > table["x2"][time >= overshoot_end].max()

    _, old = wakeup.settle_times(table, VDD, 40e-6)
    assert old["x2"] - release == pytest.approx(overshoot_end - release, abs=10e-9)
    _, times = wakeup.settle_times(table, VDD, 40e-6, period=32e-6)
    assert times["x2"] - release == pytest.approx(settle, abs=10e-9)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.03125"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("t_wake_us = ")[1].split()[0]) == pytest.approx(max(settle, 8e-6) * 1e6, abs=0.02)


@pytest.mark.parametrize("level, cycles", [(0.125, 8), (0.875, 8), (0.05, 20), (0.95, 20), (0.25, 4), (0.5, 2)])
def test_period_of_the_idle_pattern(level, cycles):
    assert wakeup.nominal_period(level) == pytest.approx(cycles * 1e-6)


@pytest.mark.parametrize("level", [0.123456, 0.0, 1.0, -0.1])
def test_level_without_a_short_pattern_fails(level):
    with pytest.raises(ValueError):
        wakeup.nominal_period(level)


@pytest.mark.parametrize("period, span", [(8e-6, 24e-6), (4e-6, 20e-6), (13e-6, 26e-6), (20e-6, 20e-6),
                                          (40e-6, 40e-6)])
def test_band_covers_the_last_half_in_whole_periods(period, span):
    assert wakeup.band_span(period, 40e-6) == pytest.approx(span)


def test_period_longer_than_the_window_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        wakeup.band_span(48e-6, 40e-6)
    write_run(tmp_path / "w.txt", 1e-6, 1e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.02"]) == 1
    assert "longer than the final window" in capsys.readouterr().err


def test_missing_level_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_LEVEL", raising=False)
    write_run(tmp_path / "w.txt", 1e-6, 1e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 1
    monkeypatch.setenv("SIGNOFF_LEVEL", "0.125")
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 0


def test_late_bias_fails(tmp_path, capsys):
    # 1% of a 15 us time constant is reached at 71 us, inside the final window
    write_run(tmp_path / "w.txt", 1e-6, 1e-6, tau=15e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_garbled_input_fails(tmp_path):
    write_run(tmp_path / "w.txt", 1e-6, 1e-6)
    lines = (tmp_path / "w.txt").read_text().splitlines()
    lines[-100] = " ".join(lines[-100].split()[:3] + ["nan"] + lines[-100].split()[4:])
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 1

    lines[-100] = lines[-100].replace("nan", "0.4x")
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2", "--level", "0.125"]) == 1
