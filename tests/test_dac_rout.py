import numpy as np
import pytest

from vibsig import rout


def write_points(folder, resistances, well, drain=None):
    voltage = 1.0
    drain = [0.0] * len(resistances) if drain is None else drain
    with open(folder / rout.OP_FILE, "w") as handle:
        for level, forward, above in zip(np.linspace(0.3, 0.6, len(resistances)), well, drain):
            handle.write(f"1.2 {level} 1.2 {forward} 1.2 {above}\n")
    with open(folder / rout.AC_FILE, "w") as handle:
        for value in resistances:
            # a resistor in parallel with 1 pF at 1 Hz
            current = voltage / value + 2j * np.pi * 1e-12
            handle.write(f"1 {current.real} {current.imag} 1 {voltage} 0\n")


def test_known_resistor_from_ngspice(run_ngspice):
    folder = run_ngspice("dac_rout_known.sp")
    output, resistance, well, drain = rout.measure(folder, points=7)
    assert output == pytest.approx(np.linspace(0.30, 0.60, 7), abs=1e-9)
    assert resistance == pytest.approx(np.full(7, 1e9), rel=1e-3)
    assert well == pytest.approx(np.full(7, 0.15), abs=1e-6)

    # the known cell's well sits at 0.45 V, so the drain crosses it at mid-sweep
    assert drain == pytest.approx(np.linspace(-0.15, 0.15, 7), abs=1e-6)


def test_known_resistor_figures(run_ngspice, capsys):
    folder = run_ngspice("dac_rout_known.sp")
    assert rout.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "rout_min_gohm = 1\n" in printed
    assert "well_forward_v = 0.1500" in printed
    assert "drain_well_v = 0.1500" in printed


def test_capacitance_does_not_enter(tmp_path):
    write_points(tmp_path, [3e9] * 7, [0.2] * 7)
    _, resistance, _, _ = rout.measure(tmp_path)
    assert resistance == pytest.approx(np.full(7, 3e9), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_least_resistance_and_greatest_forward_bias_in_either_order(tmp_path, capsys, order):
    resistances = [5e9, 4e9, 3e9, 2e9, 1.5e9, 1.2e9, 0.9e9][::order]
    well = [0.10, 0.12, 0.14, 0.16, 0.18, 0.20, 0.29][::order]
    drain = [-0.2, -0.1, 0.07, 0.02, -0.05, -0.1, -0.15][::order]
    write_points(tmp_path, resistances, well, drain)
    assert rout.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "rout_min_gohm = 0.9\n" in printed
    assert "well_forward_v = 0.2900" in printed
    assert "drain_well_v = 0.0700" in printed


def test_negative_conductance_reads_negative(tmp_path):
    write_points(tmp_path, [2e9, -5e9, 2e9, 2e9, 2e9, 2e9, 2e9], [0.2] * 7)
    _, resistance, _, _ = rout.measure(tmp_path)
    assert resistance.min() == pytest.approx(-5e9, rel=1e-9)


def test_missing_run_fails(tmp_path):
    assert rout.main([str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    (tmp_path / rout.OP_FILE).write_text("1.2 0.3 1.2\nnot numbers\n")
    (tmp_path / rout.AC_FILE).write_text("1 2 3 4 5 6\n")
    assert rout.main([str(tmp_path)]) == 1


def test_short_sweep_fails(tmp_path):
    write_points(tmp_path, [2e9] * 5, [0.2] * 5)
    assert rout.main([str(tmp_path)]) == 1


def test_source_without_ac_fails(tmp_path):
    write_points(tmp_path, [2e9] * 7, [0.2] * 7)
    rows = np.loadtxt(tmp_path / rout.AC_FILE)
    rows[:, 4] = 0.0
    np.savetxt(tmp_path / rout.AC_FILE, rows)
    assert rout.main([str(tmp_path)]) == 1
