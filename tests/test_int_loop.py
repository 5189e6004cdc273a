import numpy as np
import pytest

from vibsig import ota_loop, stability


def known_loop(freq):
    """Return ratio of the deck int_known_loop.sp at its inverting gate."""
    s = 2j * np.pi * freq
    gm, r1, c1, rout, cl = 1e-3, 1e6, 15.9e-12, 100.0, 100e-12
    feedback = s * 16e-12 + 1 / 10e6
    shunt = s * 10.2e-12 + 1 / 1e9
    node_share = feedback / (feedback + shunt)
    out_share = (1 / rout) / (1 / rout + s * cl + feedback * (1 - node_share))
    return gm * r1 / (1 + s * r1 * c1) * out_share * node_share


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def closed_loop(freq, amplifier, feedback):
    """Plus, minus and output of an amplifier excited at its plus input."""
    plus = np.ones_like(freq, dtype=complex)
    out = amplifier * plus / (1 + amplifier * feedback)
    return plus, feedback * out, out


def write_ac(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_sweep(path, *vectors):
    scale = np.arange(vectors[0].size, dtype=float)
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def tanh_stage(gain, centre, swing, points=601):
    """DC sweep of a stage out = centre + swing tanh(gain (plus - minus) / swing)."""
    out = np.linspace(centre - 0.999 * swing, centre + 0.999 * swing, points)
    difference = swing / gain * np.arctanh((out - centre) / swing)
    plus = np.full(points, centre)
    return plus, plus - difference, out


def test_known_loop_from_ngspice(run_ngspice):
    folder = run_ngspice("int_known_loop.sp")
    pm, loop_ugf, amplifier_ugf = ota_loop.loop_margin(*ota_loop.read_ac(folder / "ota_loop.txt"))

    freq = np.logspace(3, 9, 6001)
    ugf_exact, pm_exact, _ = stability.margin(freq, known_loop(freq))
    assert loop_ugf == pytest.approx(ugf_exact, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.3)

    # the same loop broken at the gate by tian's method
    tian_ugf, tian_pm, _ = stability.measure(folder)
    assert pm == pytest.approx(tian_pm, abs=0.2)
    assert loop_ugf == pytest.approx(tian_ugf, rel=0.005)
    assert amplifier_ugf > loop_ugf


def test_known_stage_range_from_ngspice(run_ngspice):
    folder = run_ngspice("int_known_loop.sp")
    gain_db, low, high = ota_loop.output_range(*ota_loop.read_sweep(folder / "ota_dc.txt"), 54.0)

    # gain 1000 (1 - ((out - 0.6) / 0.5)^2) falls to 54 dB at 0.6 -+ 0.3531 V
    assert gain_db == pytest.approx(60.0, abs=0.05)
    assert low == pytest.approx(0.2469, abs=0.003)
    assert high == pytest.approx(0.9531, abs=0.003)


def test_margin_of_two_pole_loop():
    freq = np.logspace(2, 9, 1401)
    amplifier = two_pole(freq, 1e4, 1e3, 8e6)
    pm, loop_ugf, amplifier_ugf = ota_loop.loop_margin(freq, *closed_loop(freq, amplifier, 0.6))
    ugf_exact, pm_exact, _ = stability.margin(freq, 0.6 * amplifier)
    assert pm == pytest.approx(pm_exact, abs=0.01)
    assert loop_ugf == pytest.approx(ugf_exact, rel=1e-3)
    amplifier_exact, _, _ = stability.margin(freq, amplifier)
    assert amplifier_ugf == pytest.approx(amplifier_exact, rel=1e-3)


def test_doubled_feedback_moves_margin():
    freq = np.logspace(2, 9, 1401)
    amplifier = two_pole(freq, 1e4, 1e3, 8e6)
    pm_low, ugf_low, _ = ota_loop.loop_margin(freq, *closed_loop(freq, amplifier, 0.4))
    pm_high, ugf_high, _ = ota_loop.loop_margin(freq, *closed_loop(freq, amplifier, 0.8))
    assert pm_low - pm_high > 8.0
    assert ugf_high / ugf_low > 1.5


def test_swapped_inputs_do_not_pass():
    freq = np.logspace(2, 9, 1401)
    plus, minus, out = closed_loop(freq, two_pole(freq, 1e4, 1e3, 8e6), 0.6)
    pm, _, _ = ota_loop.loop_margin(freq, plus, minus, out)
    try:
        pm_swapped, _, _ = ota_loop.loop_margin(freq, minus, plus, out)
    except ValueError:
        return
    assert abs(pm_swapped - pm) > 5.0


def test_range_of_tanh_stage():
    gain_db, low, high = ota_loop.output_range(*tanh_stage(1000.0, 0.6, 0.5), 54.0)
    assert gain_db == pytest.approx(60.0, abs=0.02)
    assert low == pytest.approx(0.2469, abs=0.002)
    assert high == pytest.approx(0.9531, abs=0.002)


def test_range_of_halved_gain():
    _, low, high = ota_loop.output_range(*tanh_stage(500.0, 0.6, 0.5), 48.0)
    assert low == pytest.approx(0.2469, abs=0.002)
    with pytest.raises(ValueError):
        ota_loop.output_range(*tanh_stage(500.0, 0.6, 0.5), 54.0)


def test_range_keeps_each_edge_in_either_order():
    plus, minus, out = tanh_stage(1000.0, 0.6, 0.5)

    # half the gain below 0.5 V narrows only the low side, and above 0.7 V only the high side
    for side in (1, -1):
        weak = side * (out - 0.6) < -0.1
        skewed_minus = minus.copy()
        skewed_minus[weak] = plus[weak] - 2 * (plus[weak] - minus[weak])
        _, low, high = ota_loop.output_range(plus, skewed_minus, out, 54.0)
        if side == 1:
            assert low == pytest.approx(0.5, abs=0.003)
            assert high == pytest.approx(0.9531, abs=0.002)
        else:
            assert high == pytest.approx(0.7, abs=0.003)
            assert low == pytest.approx(0.2469, abs=0.002)

    # the sweep order does not matter
    _, low, high = ota_loop.output_range(plus[::-1], minus[::-1], out[::-1], 54.0)
    assert (low, high) == pytest.approx((0.2469, 0.9531), abs=0.002)


def test_inverted_gain_fails():
    plus, minus, out = tanh_stage(1000.0, 0.6, 0.5)
    with pytest.raises(ValueError):
        ota_loop.output_range(minus, plus, out, 54.0)


def test_sweep_that_never_leaves_the_range_fails():
    plus, minus, out = tanh_stage(1000.0, 0.6, 0.5)
    middle = np.abs(out - 0.6) < 0.2
    with pytest.raises(ValueError):
        ota_loop.output_range(plus[middle], minus[middle], out[middle], 54.0)


def test_flat_sweep_fails():
    level = np.full(50, 0.45)
    with pytest.raises(ValueError):
        ota_loop.output_range(level, level, level, 54.0)


def test_main_prints_figures(tmp_path, capsys):
    freq = np.logspace(2, 9, 701)
    write_ac(tmp_path / "ota_loop.txt", freq, *closed_loop(freq, two_pole(freq, 1e4, 1e3, 8e6), 0.6))
    write_sweep(tmp_path / "ota_dc.txt", *tanh_stage(1000.0, 0.6, 0.5))
    assert ota_loop.main([str(tmp_path), "--min-gain-db", "54"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"pm_deg", "ugf_mhz", "ota_ugf_mhz", "dc_gain_db", "out_low_v", "out_high_v"}
    assert float(figures["out_high_v"]) == pytest.approx(0.9531, abs=0.002)


def test_missing_run_fails(tmp_path):
    assert ota_loop.main([str(tmp_path), "--min-gain-db", "60"]) == 1


def test_missing_sweep_fails(tmp_path):
    freq = np.logspace(2, 9, 701)
    write_ac(tmp_path / "ota_loop.txt", freq, *closed_loop(freq, two_pole(freq, 1e4, 1e3, 8e6), 0.6))
    assert ota_loop.main([str(tmp_path), "--min-gain-db", "60"]) == 1


def test_garbled_run_fails(tmp_path):
    (tmp_path / "ota_loop.txt").write_text("1 2 3\nnot numbers\n")
    write_sweep(tmp_path / "ota_dc.txt", *tanh_stage(1000.0, 0.6, 0.5))
    assert ota_loop.main([str(tmp_path), "--min-gain-db", "54"]) == 1


def test_short_run_fails(tmp_path):
    freq = np.logspace(2, 9, 701)
    plus, minus, out = closed_loop(freq, two_pole(freq, 1e4, 1e3, 8e6), 0.6)
    write_ac(tmp_path / "ota_loop.txt", freq, plus, minus)
    write_sweep(tmp_path / "ota_dc.txt", *tanh_stage(1000.0, 0.6, 0.5))
    assert ota_loop.main([str(tmp_path), "--min-gain-db", "54"]) == 1
