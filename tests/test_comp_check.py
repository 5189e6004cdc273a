import numpy as np
import pytest

from vibsig import comparator

VDD = 1.2
SIGN_CYCLES = [10e-3, -10e-3, 0.35, -0.45]
STAIRCASE = [-8e-3 + 0.5e-3 * k for k in range(33)]


def comparator_table(deltas, trip=-1.25e-3, tau=0.5e-9, t_1mv=5e-9, swap=False, invert_bit=False,
                     late=None, hold=3e-6):
    """An ideal comparator with an offset: t_res = t_1mv + tau ln(1 mV / |input - trip|)."""
    cycles = len(deltas)
    rises = 0.5e-6 + 1e-6 * np.arange(cycles)
    falls = rises + 0.5e-6
    stop = falls[-1] + hold
    fine = np.concatenate([r + np.linspace(0.0, 60e-9, 6001) for r in rises])
    time = np.unique(np.concatenate([np.linspace(0.0, stop, 20001), fine, falls + 1e-9, falls + 2e-9]))

    clock = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        clock = np.maximum(clock, np.clip((time - rise) / 2e-9, 0, 1) * np.clip((fall + 2e-9 - time) / 2e-9, 0, 1))
    clock *= VDD

    inp = np.full_like(time, 0.45)
    inn = np.full_like(time, 0.45 - deltas[0])
    for k, delta in enumerate(deltas):
        inn[time >= rises[k] - 0.4e-6] = 0.45 - delta
        after = time >= rises[k]
        inp[after] = 0.45 - 0.3e-3 * np.exp(-(time[after] - rises[k]) / 50e-9)

    setb = np.full_like(time, VDD)
    resetb = np.full_like(time, VDD)
    q = np.zeros_like(time)
    bit = np.zeros_like(time)
    for k, delta in enumerate(deltas):
        effective = delta - trip
        t_res = t_1mv + tau * np.log(1e-3 / abs(effective))
        if late is not None and k == late:
            t_res = 0.6e-6
        decided = rises[k] + 1e-9 + t_res
        falling = np.clip((decided + 0.1e-9 - time) / 0.2e-9, 0, 1) * VDD
        window = (time >= rises[k]) & (time <= falls[k] + 1e-9)
        low = falling[window]
        high = effective > 0
        if swap:
            high = not high
        if high:
            setb[window] = low
        else:
            resetb[window] = low
        if decided < falls[k]:
            q[time >= decided + 0.2e-9] = VDD if high else 0.0
            value = (not high) if invert_bit else high
            bit[time >= falls[k] + 2e-9] = VDD if value else 0.0

    supply_current = np.where(time < falls[-1] + 0.5e-6, -20e-9, -0.1e-9)
    return {
        "time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock, "v(inp)": inp, "v(inn)": inn,
        "v(xcomp.setb)": setb, "v(xcomp.resetb)": resetb, "v(q)": q, "v(qb)": VDD - q, "v(bit)": bit,
        "i(vddc)": supply_current,
    }


def test_known_comparator():
    figures = comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE))
    assert figures["wrong_decisions"] == 0
    assert figures["trip_mv"] == pytest.approx(-1.25, abs=0.01)
    assert figures["tau_ns"] == pytest.approx(0.5, rel=0.02)
    assert figures["t_res_ns"] == pytest.approx(5.0 + 0.5 * np.log(4.0), rel=0.01)
    assert figures["t_res_1mv_ns"] == pytest.approx(5.0 + 0.5 * np.log(1.0 / 1.25), rel=0.01)
    assert figures["t_res_100uv_ns"] == pytest.approx(5.0 + 0.5 * np.log(10.0), rel=0.02)
    assert figures["i_idle_na"] == pytest.approx(0.1, rel=0.01)
    assert figures["kick_mv"] == pytest.approx(0.3, rel=0.01)


def test_doubled_time_constant():
    slow = comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE, tau=1e-9))
    assert slow["tau_ns"] == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_resolution_in_either_order(order):
    figures = comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE[::order]))
    assert figures["t_res_ns"] == pytest.approx(5.0 + 0.5 * np.log(4.0), rel=0.01)


def test_swapped_sign_is_counted():
    figures = comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE, swap=True))
    assert figures["wrong_decisions"] >= 4


def test_wrong_retime_is_counted():
    figures = comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE, invert_bit=True))
    assert figures["wrong_decisions"] >= len(SIGN_CYCLES + STAIRCASE) - 1


def test_unresolved_decision_is_counted():
    figures = comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE, late=20))
    assert figures["wrong_decisions"] >= 1
    assert figures["t_res_ns"] == np.inf


def test_trip_outside_the_staircase_fails():
    with pytest.raises(ValueError):
        comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE, trip=-20e-3))


def test_short_hold_fails():
    with pytest.raises(ValueError):
        comparator.measure(comparator_table(SIGN_CYCLES + STAIRCASE, hold=0.5e-6))


def test_missing_vector_fails():
    table = comparator_table(SIGN_CYCLES + STAIRCASE)
    del table["v(bit)"]
    with pytest.raises(ValueError):
        comparator.measure(table)


def test_missing_table_fails(tmp_path):
    assert comparator.main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    (tmp_path / "comp_check.txt").write_text("time v(clk)\n0 0\nnan 1.2\n0.2 x\n")
    assert comparator.main([str(tmp_path)]) == 1
