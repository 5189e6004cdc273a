import numpy as np
import pytest

from vibsig import loop


def test_pulse_response_is_n_plus_one():
    ideal = loop.Loop.from_coefficients(0.05, 1.0, 2.0, 0.875)
    response = loop.pulse_response(ideal, 8)
    assert response == pytest.approx([0, 2, 3, 4, 5, 6, 7, 8], abs=1e-9)


def test_coefficients_of_the_mapping():
    ideal = loop.Loop.from_coefficients(0.05, 1.0, 2.4, 1.3)
    gk1, gk2, gk0 = ideal.coefficients()
    assert gk1 == pytest.approx(0.05)
    assert gk2 / gk1 == pytest.approx(2.4)
    assert gk0 / gk1 == pytest.approx(1.3)


def test_density_follows_the_input():
    run = loop.simulate(loop.Loop(), np.full(4096 + 512, 0.3 * loop.FULL_SCALE), settle=512)
    assert run.bits.mean() == pytest.approx(0.3, abs=0.002)


def test_wrong_feedback_polarity_runs_away():
    iin = np.full(3000, 0.5 * loop.FULL_SCALE)
    right = loop.simulate(loop.Loop(), iin)
    wrong = loop.simulate(loop.Loop(fb_sign=-1), iin)
    assert right.x2_range[1] - right.x2_range[0] < 1.0
    assert wrong.x2_range[1] - wrong.x2_range[0] > 10.0


def test_sqnr_of_a_known_signal():
    rng = np.random.default_rng(7)
    n = 1 << 16
    tone = 67
    signal = 0.5 * np.sin(2 * np.pi * tone * np.arange(n) / n)
    noise = rng.normal(0.0, 1e-3, n)

    # white noise spreads evenly, so the band holds 1/OSR of it
    expected = 10 * np.log10((0.5 ** 2 / 2) / (1e-6 / loop.OSR))
    assert loop.sqnr_db(signal + noise, tone) == pytest.approx(expected, abs=0.5)
    assert loop.sqnr_db(signal + 2 * noise, tone) == pytest.approx(expected - 6.02, abs=0.5)


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        loop.sqnr_db(np.zeros(1 << 12), 400)


def test_replica_swing_tracks_the_passives():
    slow = loop.Loop().at(loop.CORNERS[1])
    rhigh = loop.WORST.rhigh * loop.rhigh_tc(-20.0)
    rppd = loop.WORST.rppd * loop.rppd_tc(-20.0)
    vcm = loop.VCM_RATIO * 1.08
    assert slow.fb_low == pytest.approx(vcm)
    assert slow.fb_high - slow.fb_low == pytest.approx(vcm * 0.4 * rppd / rhigh)

    # the second DAC's current times R2 is the same at every corner and supply
    swings = []
    for condition in loop.CORNERS:
        at = loop.Loop().at(condition)
        swings.append((at.fb_high - at.fb_low) / at.rd * at.r2 / at.vdd)
    assert swings == pytest.approx([swings[0]] * 3, rel=1e-9)


def test_typical_sqnr_clears_the_bar():
    result = loop.evaluate(loop.Loop(), loop.CORNERS[0], length=1 << 15, tone_bin=33)
    assert result.sqnr_db > 80.0
