import importlib.util
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vibsig import fit, loop, model

ROOT = Path(__file__).resolve().parent.parent
TT = loop.CORNERS[0]
IDEAL = model.Amplifier(200.0, -10.0, 10.0)


def ideal_parameters(**changes):
    return replace(model.Parameters(loop=loop.Loop().at(TT), ota1=IDEAL, ota2=IDEAL), **changes)


def test_ideal_blocks_give_the_ideal_loop_bit_for_bit(monkeypatch):
    monkeypatch.setattr(model, "SENSOR_RESISTANCE", 1e30)
    iin = loop.sine_input(3000, 11, 4096)
    run = model.simulate(ideal_parameters(), iin)
    reference = loop.simulate(loop.Loop().at(TT), iin)
    assert np.array_equal(run.bits, reference.bits)
    assert run.x2_range == pytest.approx(reference.x2_range, abs=1e-6)


def test_second_integrator_leaks_at_its_gain_pole():
    params = ideal_parameters(ota2=model.Amplifier(40.0, -10.0, 10.0))
    stepper = model.Stepper(params)
    lp = params.loop
    gain = 100.0
    rc = stepper.vcm / stepper.centring
    gsum = 1 / lp.r2 + 1 / lp.rd + 1 / rc
    k = 1 / (1 + (1 + lp.rz * gsum) / gain)
    pole = k * gsum / (gain * lp.c2)
    decayed = stepper.phi[0] @ np.array([0.0, 1.0])
    assert decayed[1] == pytest.approx(math.exp(-pole * model.PERIOD / 2), rel=1e-9)
    assert decayed[0] == 0.0


def test_ratio_error_scales_the_density_with_its_sign():
    cycles = 4096
    for error in (0.02, -0.02):
        value, _ = model.density(ideal_parameters(ratio_error=error), 0.5, cycles, settle=64)
        assert value == pytest.approx(0.5 / (1 + error), abs=2 / cycles)


def test_steering_charge_shifts_the_density_by_its_charge_per_step():
    cycles = 4096
    for charge in (20e-15, -20e-15):
        params = ideal_parameters(step_charge=charge)
        value, run = model.density(params, 0.5, cycles, settle=64)
        bits = run.bits.astype(int)
        rises = np.count_nonzero(np.diff(bits) == 1)
        shift = -charge * rises / (cycles * model.FULL_SCALE * model.PERIOD)
        offset = -loop.VCM_RATIO * params.loop.vdd / model.SENSOR_RESISTANCE / model.FULL_SCALE
        assert value - 0.5 == pytest.approx(shift + offset, abs=2 / cycles)
        assert abs(shift) > 10 / cycles


def test_outputs_stay_inside_the_amplifier_ranges_in_overload():
    ota = model.Amplifier(60.0, 0.2, 0.9)
    params = ideal_parameters(ota1=ota, ota2=ota)
    run = model.simulate(params, np.full(400, 1.3 * model.FULL_SCALE), settle=10)
    assert run.x1_range[0] >= 0.2 - 1e-12 and run.x1_range[1] <= 0.9 + 1e-12
    # more current sunk than the DAC returns drives x1 up
    assert run.x1_range[1] == pytest.approx(0.9)
    assert run.x2_range[0] >= 0.2 - 1e-12 and run.x2_range[1] <= 0.9 + 1e-12


def test_comparator_misses_the_window_at_its_metastable_input():
    comparator = model.Comparator(tau=10e-9, intercept=40e-9)
    small = comparator.metastable_input
    assert comparator.resolution_time(small) == pytest.approx(comparator.window, rel=1e-9)
    assert comparator.resolution_time(10 * small) == pytest.approx(comparator.window - 10e-9 * math.log(10))


def test_noise_sequence_has_the_asked_density():
    freq = np.geomspace(1.0, 1e6, 40)
    spectrum = model.NoiseSpectrum(freq, np.full(40, 2e-12), np.full(40, 1e-12))
    rest, dac = model.noise_sequence(spectrum, 1 << 16, model.PERIOD / 2, np.random.default_rng(3))
    step = model.PERIOD / 2
    assert rest.var() == pytest.approx((2e-12 ** 2 - 1e-12 ** 2) / (2 * step), rel=0.05)
    assert dac.var() == pytest.approx(1e-12 ** 2 / (2 * step), rel=0.05)


def test_noise_sets_the_sndr_at_its_band_power():
    freq = np.geomspace(1.0, 1e6, 40)
    loud = model.NoiseSpectrum(freq, np.full(40, 20e-12), np.zeros(40))
    params = ideal_parameters(noise=loud)
    noisy, _ = model.sine_sndr(params, length=1 << 13, tone_bin=11, settle=256)
    quiet, _ = model.sine_sndr(params.quiet(), length=1 << 13, tone_bin=11, settle=256)
    plain, _ = model.sine_sndr(ideal_parameters(), length=1 << 13, tone_bin=11, settle=256)
    assert quiet == plain

    # a 0.5 uA peak against 20 pA/rtHz over 10 Hz to 3.9 kHz
    expected = 10 * math.log10((0.5e-6 ** 2 / 2) / (20e-12 ** 2 * (loop.BAND[1] - loop.BAND[0])))
    assert noisy == pytest.approx(expected, abs=1.5)


def test_jitter_sets_the_sndr_at_its_charge_per_transition():
    params = ideal_parameters(jitter=2e-9)
    length = 1 << 13
    jittered, run = model.sine_sndr(params, length=length, tone_bin=11, settle=256)

    # each transition moves Ifs sigma of charge; at r transitions a cycle the current's one-sided
    # density is 2 r (Ifs sigma)^2 / T
    rate = np.count_nonzero(np.diff(run.bits.astype(int))) / length
    density = 2 * rate * (model.FULL_SCALE * 2e-9) ** 2 / model.PERIOD
    expected = 10 * math.log10((0.5e-6 ** 2 / 2) / (density * (loop.BAND[1] - loop.BAND[0])))
    assert jittered == pytest.approx(expected, abs=2.0)


def test_mismatch_header_switches_the_five_model_sections():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n"
              ".lib /kit/cornerHBT.lib hbt_typ\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n.temp 27\n")
    text = fit.mismatch_header(header, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert text.count(".option seed") == 1 and ".option seed=7" in text
    with pytest.raises(ValueError):
        fit.mismatch_header("* nokit\n.lib /nokit/models.lib typical\n", 1)


def test_corner_needs_the_environment_and_one_passive_corner(monkeypatch, tmp_path):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_CORNER"):
        fit.Corner.from_environment()
    header = tmp_path / "header.spice"
    corner = fit.Corner("x", 1.08, -20.0, header, tmp_path / "cells.spice", tmp_path)
    header.write_text(".lib a res_wcs\n.lib b cap_wcs\n")
    assert corner.passives() == loop.WORST
    header.write_text(".lib a res_wcs\n.lib b cap_bcs\n")
    assert corner.passives() == loop.Passives(loop.WORST.rhigh, loop.WORST.rppd, loop.BEST.cap)
    header.write_text(".lib a cap_wcs\n")
    with pytest.raises(ValueError, match="res"):
        corner.passives()


def test_amplifier_range_from_a_known_sweep(tmp_path):
    # a tanh amplifier of gain 1000 between 0.1 and 1.1 V, written as wrdata writes three vectors
    out = np.linspace(0.1005, 1.0995, 801)
    minus = 0.45 - np.arctanh((out - 0.6) / 0.5) * 0.5 / 1000
    plus = np.full_like(out, 0.45)
    rows = np.column_stack([np.arange(out.size), plus, np.arange(out.size), minus, np.arange(out.size), out])
    np.savetxt(tmp_path / "ota_dc.txt", rows)
    amplifier = fit.amplifier(tmp_path)
    assert amplifier.gain_db == pytest.approx(60.0 - 20 * math.log10(1 / (1 - 0.15 ** 2 / 0.25)), abs=0.3)
    # the gain is 1000 (1 - u^2) with u = (out - 0.6)/0.5, so it is 20 dB down at u = 0.949
    assert amplifier.low == pytest.approx(0.6 - 0.5 * 0.9487, abs=0.01)
    assert amplifier.high == pytest.approx(0.6 + 0.5 * 0.9487, abs=0.01)


def test_amplifier_fails_on_a_missing_or_garbled_sweep(tmp_path):
    with pytest.raises(OSError):
        fit.amplifier(tmp_path)
    (tmp_path / "ota_dc.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(ValueError):
        fit.amplifier(tmp_path)


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_match_checks_the_release_of_rst():
    match = load("model_match")
    release = match.RELEASE
    time = np.arange(0, 40e-6, 10e-9)
    x1 = np.where(time < release, 0.46, 0.46 - 0.05 * np.minimum(time - release, 1e-6) / 1e-6)
    match.check_release({"time": time, "x1": x1})
    early = np.where(time < release - 1e-6, 0.46, 0.40)
    with pytest.raises(ValueError, match="earlier"):
        match.check_release({"time": time, "x1": early})
    late = np.where(time < release + 2e-6, 0.46, 0.40)
    with pytest.raises(ValueError, match="later"):
        match.check_release({"time": time, "x1": late})


def test_benches_fail_plainly_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert load("model").main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert load("model_match").main() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_match_counts_the_cycles_of_the_modulator_window():
    match = load("model_match")
    seen = {}

    def density(params, level, cycles, settle, seed=1):
        seen.update(level=level, cycles=cycles, settle=settle)
        return 0.25, None

    original = model.density
    model.density = density
    try:
        match.model_density(ideal_parameters(noise=None, jitter=1e-9))
    finally:
        model.density = original
    assert seen == {"level": 0.25, "cycles": 256, "settle": 19}


def test_spectrum_reads_a_minus_6_dbfs_tone_at_its_bin(tmp_path):
    bench = load("model")
    length, tone = 1 << 13, 11
    run = loop.simulate(loop.Loop().at(TT), loop.sine_input(length, tone, length))
    path = tmp_path / "spectrum.txt"
    bench.write_spectrum(path, run.bits)
    freq, power = np.loadtxt(path, unpack=True)
    peak = int(np.argmax(power))
    assert freq[peak] == pytest.approx(tone / (length * model.PERIOD))
    assert power[peak] == pytest.approx(-6.0, abs=0.5)


def test_phase_spread_brackets_its_power_mean():
    mean, low, high = model.phase_spread(ideal_parameters(), phases=4, length=1 << 12, tone_bin=11, settle=48)
    single = [model.sine_sndr(ideal_parameters(), length=1 << 12, tone_bin=11, settle=48,
                              phase=2 * math.pi * k / 4)[0] for k in range(4)]
    assert low == pytest.approx(min(single)) and high == pytest.approx(max(single))
    assert mean == pytest.approx(-10 * math.log10(np.mean(10 ** (-np.array(single) / 10))))
    assert low <= mean <= high
