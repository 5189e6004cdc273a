import numpy as np
import pytest

from vibsig import steer

PERIOD = 1e-6
FULL = 2e-6


def pattern_current(bits, kick, repeats, start=PERIOD):
    """Time and current of a bit pattern with an extra charge at each rising step."""
    times, values = [0.0], [0.0]
    level = 0
    sequence = list(bits) * repeats
    for index, bit in enumerate(sequence):
        edge = start + index * PERIOD
        if bit != level:
            times += [edge, edge + 1e-9]
            values += [level * FULL, bit * FULL]
            if bit:
                # triangle of 20 ns carrying the extra charge
                times += [edge + 11e-9, edge + 21e-9]
                values += [FULL + kick / 10e-9, FULL]
            level = bit
    end = start + len(sequence) * PERIOD
    times += [end + PERIOD]
    values += [level * FULL]
    order = np.argsort(times, kind="stable")
    return np.array(times)[order], np.array(values)[order]


def write_runs(folder, kick, swap=False):
    repeats = 4
    runs = {"1100": pattern_current([1, 1, 0, 0], kick, repeats), "1010": pattern_current([1, 0], kick, 2 * repeats)}
    names = {"1100": steer.PATTERN_FILES[0], "1010": steer.PATTERN_FILES[1]}
    if swap:
        names = {"1100": steer.PATTERN_FILES[1], "1010": steer.PATTERN_FILES[0]}
    for key, (time, current) in runs.items():
        np.savetxt(folder / names[key], np.column_stack([time, current]))
    # window from the middle of the low cycle before the second period to that of the fourth
    start = PERIOD + 4 * PERIOD - PERIOD / 2
    stop = start + 8 * PERIOD
    (folder / steer.WINDOW_FILE).write_text(f"1 {start} {stop} 2\n")


@pytest.mark.parametrize("kick", [0.5e-15, -0.3e-15, 1.0e-15])
def test_known_charge_per_step(tmp_path, kick):
    write_runs(tmp_path, kick)
    charge, _ = steer.measure(tmp_path)
    assert charge == pytest.approx(kick, rel=0.01)


def test_swapped_patterns_flip_the_sign(tmp_path):
    write_runs(tmp_path, 0.5e-15, swap=True)
    charge, _ = steer.measure(tmp_path)
    assert charge == pytest.approx(-0.5e-15, rel=0.01)


def test_magnitude_and_signed_figures(tmp_path, capsys):
    write_runs(tmp_path, -0.3e-15)
    assert steer.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "charge_per_step_fc = 0.3000" in printed
    assert "charge_per_step_signed_fc = -0.3000" in printed


def test_known_charge_from_ngspice(run_ngspice):
    folder = run_ngspice("dac_steer_known.sp")
    charge, (charge_1100, charge_1010) = steer.measure(folder)
    assert charge == pytest.approx(0.5e-15, rel=0.02)
    # eight cycles at half density carry 8 pC either way
    assert charge_1100 == pytest.approx(8e-12, rel=1e-3)


def test_window_outside_the_run_fails(tmp_path):
    write_runs(tmp_path, 0.5e-15)
    (tmp_path / steer.WINDOW_FILE).write_text("1 1e-6 1e-3 2\n")
    assert steer.main([str(tmp_path)]) == 1


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, 0.5e-15)
    (tmp_path / steer.PATTERN_FILES[1]).unlink()
    assert steer.main([str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, 0.5e-15)
    (tmp_path / steer.PATTERN_FILES[0]).write_text("0 1\n1e-6 nan\n2e-6 1\n")
    assert steer.main([str(tmp_path)]) == 1


def test_bad_step_count_fails(tmp_path):
    write_runs(tmp_path, 0.5e-15)
    (tmp_path / steer.WINDOW_FILE).write_text("1 4.5e-6 1.25e-5 0\n")
    assert steer.main([str(tmp_path)]) == 1


def test_repeated_breakpoint_keeps_the_charge(tmp_path):
    write_runs(tmp_path, 0.5e-15)
    reference, _ = steer.measure(tmp_path)
    path = tmp_path / steer.PATTERN_FILES[1]
    data = np.loadtxt(path)
    row = len(data) // 2
    np.savetxt(path, np.insert(data, row, data[row], axis=0))
    charge, _ = steer.measure(tmp_path)
    assert charge == pytest.approx(reference, rel=1e-9)
    assert charge == pytest.approx(0.5e-15, rel=0.01)


def test_time_running_back_fails(tmp_path):
    write_runs(tmp_path, 0.5e-15)
    path = tmp_path / steer.PATTERN_FILES[1]
    data = np.loadtxt(path)
    data[[3, 4]] = data[[4, 3]]
    np.savetxt(path, data)
    assert steer.main([str(tmp_path)]) == 1
