import numpy as np
import pytest

from vibsig import wakeup

VDD = 1.2


def write_run(path, x1_settle, x2_settle, tau=1e-6, release=2e-6, end=80e-6):
    time = np.arange(0, end, 5e-9)
    pd = np.where(time < release, VDD, 0.0)
    after = np.clip(time - release, 0, None)
    ibias = np.where(time < release, 0.0, 1e-6 * (1 - np.exp(-after / tau)))
    ripple = 0.05 * np.sin(2 * np.pi * time / 1e-6)
    x1 = np.where(time < release + x1_settle, 0.9, 0.5 + ripple)
    x2 = np.where(time < release + x2_settle, 0.1, 0.4 - ripple)
    with open(path, "w") as handle:
        handle.write("time v(pd) ibias v(xdut.x1) v(xdut.x2)\n")
        for row in zip(time, pd, ibias, x1, x2):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def read(path):
    return wakeup.read_table(path, ["pd", "ibias", "x1", "x2"])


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
