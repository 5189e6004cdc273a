import numpy as np
import pytest

from vibsig import startup


def exponential(tau, delay=0.0, stop=60e-6):
    time = np.linspace(0.0, stop, 6001)
    value = np.where(time > delay, 1.0 - np.exp(-(time - delay) / tau), 0.0)
    return time, value


def bench_table(taus=(1e-6, 1e-6, 1e-6), vcm_tau=0.5e-6):
    """A table laid out as the bench writes it, with steps 2 us after 95% supply and 1 us after release."""
    time = np.linspace(0.0, 200e-6, 200001)
    vdd = np.clip(time / 100e-6, 0.0, 1.0) * 1.2
    pd = np.where((time >= 160e-6) & (time < 180e-6), 1.2, 0.0)

    def response(tau, first=97e-6, second=181e-6):
        on = (time >= first) & (time < 160.5e-6)
        again = time >= second
        value = np.zeros_like(time)
        value[on] = 1.0 - np.exp(-(time[on] - first) / tau)
        value[again] = 1.0 - np.exp(-(time[again] - second) / tau)
        return value

    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(pd)": pd,
        "v(vcm)": 0.45 * response(vcm_tau),
        "i(vsup)": -5e-6 * (1 - pd / 1.2) - 1e-9,
        "istart": np.full_like(time, 2e-12),
    }
    for name, tau in zip(startup.OUTPUTS, taus):
        table[name] = 1e-6 * response(tau)
    return table


def test_exponential_settles_at_known_time():
    time, value = exponential(2e-6, delay=5e-6)
    t = startup.settling_time(time, value, 5e-6, time[-1])
    assert t == pytest.approx(2e-6 * np.log(100), rel=0.01)


def test_doubled_time_constant_doubles_the_time():
    time, value = exponential(1e-6)
    _, slower = exponential(2e-6)
    fast = startup.settling_time(time, value, 0.0, time[-1])
    slow = startup.settling_time(time, slower, 0.0, time[-1])
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_settled_before_start_gives_zero():
    time, value = exponential(1e-6)
    assert startup.settling_time(time, value, 30e-6, time[-1]) == 0.0


def test_unsettled_value_raises():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(ValueError):
        startup.settling_time(time, time * 1e5, 0.0, time[-1])


def test_falling_edge_is_not_the_rising_one():
    time = np.linspace(0.0, 10e-6, 1001)
    pulse = np.where((time > 2e-6) & (time < 7e-6), 1.0, 0.0)
    assert startup.crossing(time, pulse, 0.5, rising=True) == pytest.approx(2e-6, abs=2e-8)
    assert startup.crossing(time, pulse, 0.5, rising=False) == pytest.approx(7e-6, abs=2e-8)
    with pytest.raises(ValueError):
        startup.crossing(time, pulse, 0.5, rising=True, after=3e-6)


def test_bench_table_known_answer():
    figures = startup.measure(bench_table())
    assert figures["t_start_us"] == pytest.approx(2.0 + np.log(100), rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(1.0 + np.log(100), rel=0.01)
    assert figures["t_vcm_us"] == pytest.approx(1.0 + 0.5 * np.log(100), rel=0.01)
    assert figures["ib_int1_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(5.001, rel=1e-3)
    assert figures["ipd_na"] == pytest.approx(1.0, rel=1e-3)
    assert figures["istart_na"] == pytest.approx(0.002, rel=1e-3)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 0.5e-6), (2e-6, 0.5e-6, 1e-6), (0.5e-6, 1e-6, 2e-6)])
def test_slowest_output_sets_the_time(taus):
    figures = startup.measure(bench_table(taus))
    assert figures["t_start_us"] == pytest.approx(2.0 + 2.0 * np.log(100), rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(1.0 + 2.0 * np.log(100), rel=0.01)


def test_known_table_from_ngspice(run_ngspice):
    folder = run_ngspice("bias_known_settling.sp")
    figures = startup.measure(startup.read_table(folder / "bias_startup.txt"))

    # time constants of 1.998 us for the slowest output and 0.25 us for vcm
    assert figures["t_start_us"] == pytest.approx(2.0 + 1.998 * np.log(100), rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(1.0 + 1.998 * np.log(100), rel=0.01)
    assert figures["t_vcm_us"] == pytest.approx(1.0 + 0.25 * np.log(100), rel=0.02)
    assert figures["idd_ua"] == pytest.approx(1.2, rel=1e-3)


def test_missing_table_fails(tmp_path):
    assert startup.main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    (tmp_path / "bias_startup.txt").write_text("time v(vdd)\n0 0\n1e-6 garbage\n")
    assert startup.main([str(tmp_path)]) == 1


def test_missing_vector_fails():
    table = bench_table()
    del table["i(vmint2)"]
    with pytest.raises(ValueError):
        startup.measure(table)


def test_supply_that_never_ramps_fails():
    table = bench_table()
    table["v(vdd)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        startup.measure(table)
