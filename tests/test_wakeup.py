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
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 0
    release, times = wakeup.settle_times(read(tmp_path / "w.txt"), VDD, 30e-6)
    assert times["x1"] - release == pytest.approx(x1_settle, abs=10e-9)
    assert times["x2"] - release == pytest.approx(x2_settle, abs=10e-9)


def test_not_settled_fails(tmp_path):
    # x1 leaves 0.9 V at 52 us, inside the default 40 us final window that starts at 40 us
    write_run(tmp_path / "w.txt", 50e-6, 1e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 1


def test_missing_vector_fails(tmp_path):
    (tmp_path / "w.txt").write_text("time v(pd) v(x1)\n0 1.2 0.5\n1e-6 0 0.5\n")
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 1


@pytest.mark.parametrize("dac_tau, rst_after", [(2e-6, 8e-6), (1e-6, 5e-6)])
def test_dac_error_at_the_release_of_rst(tmp_path, dac_tau, rst_after):
    write_run(tmp_path / "w.txt", 1e-6, 1e-6, rst_after=rst_after, dac_tau=dac_tau)
    release, error = wakeup.dac_error(read(tmp_path / "w.txt"), VDD, 40e-6)
    assert release == pytest.approx(2e-6 + rst_after, abs=5e-9)
    assert error == pytest.approx(-100 * np.exp(-rst_after / dac_tau), rel=0.01)


def test_dac_figures_printed(tmp_path, capsys):
    write_run(tmp_path / "w.txt", 3e-6, 4e-6, rst_after=8e-6, dac_tau=2e-6)
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 0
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
    assert wakeup.main(["--file", str(tmp_path / "w.txt"), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("t_wake_us = ")[1].split()[0]) == pytest.approx(wake, abs=0.02)
