import numpy as np
import pytest

from vibsig import overload

START = 30e-6
BACK = 110e-6
EDGE = 200e-9
# the 2.2 to 1 uA fall crosses full scale a sixth of the way down its edge
RETURN = BACK + EDGE * 0.2 / 1.2


def write_run(path, x1_back=12e-6, x2_back=9e-6, end=230e-6, high=2.2e-6):
    """Input at 1 uA, above full scale from START to BACK, x1 and x2 railed until their recovery."""
    time = np.arange(0, end, 10e-9)
    isens = np.interp(time, [0, START, START + EDGE, BACK, BACK + EDGE, end],
                      [1e-6, 1e-6, high, high, 1e-6, 1e-6])
    ripple = 0.05 * np.sin(2 * np.pi * time / 1e-6)
    over = (time >= START) & (time < RETURN)
    x1_railed = over | ((time >= RETURN) & (time < RETURN + x1_back))
    x1 = np.where(x1_railed, 1.15, 0.45 + ripple)
    x2 = np.where(over | ((time >= RETURN) & (time < RETURN + x2_back)), 0.05, 0.45 - ripple)

    # the pin falls through the overload and comes back within 2 us
    iin = 0.45 - np.interp(time, [START, BACK, BACK + 2e-6], [0.0, 0.7, 0.0], left=0.0, right=0.0)
    bs = np.where(x1_railed | (ripple > 0), 1.2, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(bs) v(xdut.x1) v(xdut.x2) v(iin) isens\n")
        for row in zip(time, bs, x1, x2, iin, isens):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("x1_back, x2_back", [(12e-6, 9e-6), (9e-6, 12e-6)])
def test_known_recovery(tmp_path, capsys, x1_back, x2_back):
    write_run(tmp_path / "o.txt", x1_back, x2_back)
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 0
    figures = printed(capsys)
    assert figures["t_x1_us"] == pytest.approx(x1_back * 1e6, abs=0.02)
    assert figures["t_x2_us"] == pytest.approx(x2_back * 1e6, abs=0.02)
    assert figures["t_recover_us"] == pytest.approx(12.0, abs=0.02)
    assert figures["overload_us"] == pytest.approx((RETURN - START - EDGE / 1.2) * 1e6, abs=0.02)


def test_extremes_while_above_full_scale(tmp_path, capsys):
    write_run(tmp_path / "o.txt")
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 0
    figures = printed(capsys)
    assert figures["x1_max_v"] == pytest.approx(1.15)
    assert figures["iin_min_v"] == pytest.approx(-0.25, abs=1e-3)
    assert figures["iin_max_v"] == pytest.approx(0.45 - 0.7 * EDGE / 1.2 / (BACK - START), abs=1e-4)
    assert figures["density_final"] == pytest.approx(0.5, abs=0.01)


def test_never_recovers_fails(tmp_path, capsys):
    write_run(tmp_path / "o.txt", x1_back=1e-3)
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 1
    assert capsys.readouterr().out == ""


def test_recovery_inside_the_final_window_fails(tmp_path):
    # back at 110 us plus 50 us, after the 80 us final window has started at 150 us
    write_run(tmp_path / "o.txt", x2_back=50e-6)
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 1


def test_input_within_range_fails(tmp_path):
    write_run(tmp_path / "o.txt", high=1.8e-6)
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 1


def test_loop_that_stays_railed_fails(tmp_path):
    # the outputs settle in the last 60 us, but on the rail with all ones
    write_run(tmp_path / "o.txt", x1_back=1e-3, x2_back=1e-3)
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_run(tmp_path / "o.txt")
    assert overload.main(["--file", str(tmp_path / "o.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert overload.main(["--file", str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path / "o.txt")
    lines = (tmp_path / "o.txt").read_text().splitlines()
    lines[5000] = lines[5000][:20] + " nan?"
    (tmp_path / "o.txt").write_text("\n".join(lines) + "\n")
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 1


def test_missing_vector_fails(tmp_path):
    (tmp_path / "o.txt").write_text("time v(xdut.x1) v(xdut.x2)\n0 0.4 0.4\n1e-6 0.4 0.4\n")
    assert overload.main(["--file", str(tmp_path / "o.txt"), "--vdd", "1.2"]) == 1
