import numpy as np
import pytest

from vibsig import powerup

VDD = 1.08


def write_run(path, ramp=100e-6, pd_release=None, ready_after=14e-6, x_settle=8e-6, end=None,
              rst_after=2e-6):
    """Supply ramp, pd following it and released at pd_release (never, if None).

    rst is high until rst_after past the start, or throughout if rst_after is None.
    """
    end = end or ramp + 90e-6
    time = np.arange(0, end, 20e-9)
    vdd = np.clip(time / ramp, 0, 1) * VDD
    start = pd_release if pd_release is not None else 0.95 * ramp
    pd = vdd if pd_release is not None else np.zeros_like(time)
    if pd_release is not None:
        pd = np.where(time < pd_release, vdd, 0.0)
    after = np.clip(time - start, 0, None)
    ibias = np.where(time < start, 0.0, 1e-6 * (1 - np.exp(-after / 0.5e-6)))
    ripple = 0.05 * np.sin(2 * np.pi * time / 1e-6)
    x1 = np.where(time < start + x_settle, 0.1, 0.45 + ripple)
    x2 = np.where(time < start + x_settle, 0.9, 0.45 - ripple)
    ready = np.where(time >= start + ready_after, vdd, 0.0)
    rst = vdd if rst_after is None else np.where(time < start + rst_after, vdd, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(pd) ibias v(xdut.x1) v(xdut.x2) v(ready) v(xdut.rst)\n")
        for row in zip(time, vdd, pd, ibias, x1, x2, ready, rst):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def figures(path):
    table = powerup.bitstream.read_table(path, ["vdd", "pd", "ibias", "x1", "x2", "ready", "rst"])
    return powerup.measure(table, VDD, 40e-6)


def test_counted_from_pd_release(tmp_path):
    write_run(tmp_path / "p.txt", pd_release=110e-6, x_settle=9e-6)
    result = figures(tmp_path / "p.txt")
    assert result["pd_released"] == 1
    assert result["t_wake_us"] == pytest.approx(9.0, abs=0.05)
    assert result["t_ready_us"] == pytest.approx(14.0, abs=0.05)
    assert result["ready_early"] == 0


def test_counted_from_the_supply_with_pd_low(tmp_path):
    write_run(tmp_path / "p.txt", ramp=100e-6, x_settle=6e-6)
    result = figures(tmp_path / "p.txt")
    assert result["pd_released"] == 0
    assert result["t_wake_us"] == pytest.approx(6.0, abs=0.05)


def test_ready_before_its_count_is_flagged(tmp_path):
    write_run(tmp_path / "p.txt", pd_release=110e-6, ready_after=3e-6)
    assert figures(tmp_path / "p.txt")["ready_early"] == 1


def test_missing_file_fails(tmp_path):
    assert powerup.main(["--file", str(tmp_path / "none.txt"), "--vdd", "1.08"]) == 1


def test_supply_that_never_arrives_fails(tmp_path):
    write_run(tmp_path / "p.txt", ramp=1e-3, end=200e-6)
    table = powerup.bitstream.read_table(tmp_path / "p.txt", ["vdd", "pd", "ibias", "x1", "x2", "ready", "rst"])
    with pytest.raises(ValueError, match="never reaches"):
        powerup.measure(table, VDD, 40e-6)


def test_lasts_until_the_reset_is_released(tmp_path):
    # outputs that sit in their range while held in reset have not woken up
    write_run(tmp_path / "p.txt", pd_release=110e-6, x_settle=3e-6, rst_after=10.3e-6)
    result = figures(tmp_path / "p.txt")
    assert result["t_rst_us"] == pytest.approx(10.3, abs=0.05)
    assert result["t_wake_us"] == pytest.approx(10.3, abs=0.05)


def test_settling_after_the_reset_counts(tmp_path):
    write_run(tmp_path / "p.txt", pd_release=110e-6, x_settle=12e-6, rst_after=10.3e-6)
    assert figures(tmp_path / "p.txt")["t_wake_us"] == pytest.approx(12.0, abs=0.05)


def test_reset_never_released_fails(tmp_path):
    write_run(tmp_path / "p.txt", pd_release=110e-6, rst_after=None)
    with pytest.raises(ValueError, match="rst never falls"):
        figures(tmp_path / "p.txt")


def test_reset_released_while_the_supply_ramps(tmp_path):
    # with pd low the logic leaves reset during the ramp, below mid-rail of the final supply
    write_run(tmp_path / "p.txt", ramp=100e-6, x_settle=6e-6, rst_after=-50e-6)
    result = figures(tmp_path / "p.txt")
    assert result["t_rst_us"] == pytest.approx(-50.0, abs=0.05)
    assert result["t_wake_us"] == pytest.approx(6.0, abs=0.05)
