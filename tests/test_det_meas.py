"""Known-answer tests of bench det's measurement code (qclk_decks/detdeck.py, and the helpers
that only bench det's entry point, studies/det.py, uses): the threshold's bracket from decisions,
the exponential fit and the settled value, the balance point, the settling figures, kickback,
ripple and the stimulus measures."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "studies")]
import det  # noqa: E402  (studies/det.py)
from qclk_decks import detdeck  # noqa: E402
from clocks import trapezoid  # noqa: E402
from qclk_meas.wave import MeasurementError  # noqa: E402


def test_bracket_from_decisions_in_either_order():
    samples = [(-5e-3, 0), (4e-3, 1), (1e-3, 1), (-1e-3, 0), (0.5e-3, 1)]
    for s in (samples, samples[::-1]):
        lo, hi, conflict = detdeck.bracket(s)
        assert (lo, hi, conflict) == (-1e-3, 0.5e-3, 0.0)


def test_threshold_needs_both_sides():
    assert detdeck.threshold([(-1e-3, 0), (3e-3, 1)])[0] == pytest.approx(1e-3)
    with pytest.raises(MeasurementError):
        detdeck.threshold([(3e-3, 0), (4e-3, 0)])
    with pytest.raises(MeasurementError):
        detdeck.threshold([])


def test_aim_within_the_prior_and_beyond_it():
    inf = float("inf")
    assert detdeck.aim(-inf, inf, 0.0, 12e-3) == pytest.approx(0.0)
    assert detdeck.aim(-16e-3, 74e-3, 0.0, 12e-3) == pytest.approx(0.0)
    assert detdeck.aim(-2e-3, 8e-3, 0.0, 12e-3) == pytest.approx(3e-3)
    # every decision read 0 up to 20 mV: the threshold lies above the prior
    assert detdeck.aim(20e-3, inf, 0.0, 12e-3) == pytest.approx(26e-3)
    assert detdeck.aim(-inf, -15e-3, 0.0, 12e-3) == pytest.approx(-21e-3)


def test_clipped_middle_of_a_subset():
    assert det.clipped_middle([(1e-3, 0)], -2e-3, 3e-3) == pytest.approx(2e-3)
    assert det.clipped_middle([], -2e-3, 3e-3) == pytest.approx(0.5e-3)


def test_bracket_reports_decisions_that_cross():
    lo, hi, conflict = detdeck.bracket([(2e-3, 0), (1e-3, 1)])
    assert (lo, hi) == (1e-3, 2e-3) and conflict == pytest.approx(1e-3)


def test_bracket_fails_on_a_garbled_decision():
    with pytest.raises(MeasurementError):
        detdeck.bracket([(1e-3, 2)])
    with pytest.raises(MeasurementError):
        detdeck.bracket([(float("nan"), 1)])


def test_split_by_previous_decision():
    s = [(1, 0), (2, 1), (3, 1), (4, 0), (5, 0)]
    after0, after1 = det.split_by_previous(s)
    assert after0 == [(2, 1), (5, 0)] and after1 == [(3, 1), (4, 0)]


def test_fit_exponential_known_answer():
    t = np.linspace(0, 100e-9, 60)
    v = 0.012 - 0.4 * np.exp(-t / 23e-9)
    s, a, tau, rms = detdeck.fit_exponential(t, v)
    assert s == pytest.approx(0.012, abs=5e-6)
    assert tau == pytest.approx(23e-9, rel=0.02)
    assert a == pytest.approx(-0.4, rel=0.02)
    # a factor of 2 in tau is far off
    assert abs(tau - 46e-9) > 10e-9


def test_fit_exponential_fails_on_too_few_or_garbled_samples():
    with pytest.raises(MeasurementError):
        detdeck.fit_exponential([0, 1e-9, 2e-9], [0, 1, 2])
    with pytest.raises(MeasurementError):
        detdeck.fit_exponential([0, 1e-9, 1e-9, 3e-9], [0, 1, 2, 3])
    with pytest.raises(MeasurementError):
        detdeck.fit_exponential([0, 1e-9, 2e-9, 3e-9], [0, 1, float("nan"), 3])


def test_settled_value_reads_the_sampling_phase_only():
    period = 1 / 700e6
    t = np.arange(0, 120e-9, 5e-12)
    ripple = 2e-3 * np.sin(2 * np.pi * t / period)
    v = 5e-3 + 30e-3 * np.exp(-(t - 10e-9) / 20e-9) + ripple
    phase_t = 100e-9 + 0.3 * period
    settled, fit = detdeck.settled_value(t, v, 10e-9, 115e-9, period, phase_t)
    want = 5e-3 + 2e-3 * np.sin(2 * np.pi * phase_t / period)
    assert settled == pytest.approx(want, abs=2e-5)
    assert fit[2] == pytest.approx(20e-9, rel=0.05)
    with pytest.raises(MeasurementError):
        detdeck.settled_value(t, v, 110e-9, 115e-9, period, phase_t)


def test_balance_point_both_chop_signs():
    g = 0.036                                  # V per %
    # chop 0: settled 9 mV above a threshold of 1 mV at 50.4 %: balance 8 / 36 % lower
    assert detdeck.balance_point(50.4, 9e-3, 1e-3, g) == pytest.approx(50.4 - 8 / 36)
    # chop 1: the gain's sign turns, the same settled value puts it higher
    assert detdeck.balance_point(50.4, 9e-3, 1e-3, -g) == pytest.approx(50.4 + 8 / 36)
    with pytest.raises(MeasurementError):
        detdeck.balance_point(50.0, 0.0, 0.0, 0.0)


def test_settling_clocks_and_residual():
    fit = (0.0, -1.8, 24e-9, 0.0)
    clocks = [k * 80e-9 for k in range(1, 33)]
    # 1.8 V e^(-t / 24 ns) <= 0.1 mV from t = 24 ns ln(18000) = 235 ns: the third clock (240 ns)
    assert detdeck.clocks_to_bound(fit, 0.0, clocks) == 3
    assert detdeck.clocks_to_bound((0.0, -1.8, 48e-9, 0.0), 0.0, clocks) == 6
    assert detdeck.residual_at(fit, 0.0, 610e-9) == pytest.approx(-1.8 * np.exp(-610 / 24))
    assert detdeck.clocks_to_bound((0.0, 1.0, 1e-6, 0.0), 0.0, clocks[:3]) == 4


def test_kick_jump_and_what_is_left():
    t = np.arange(0, 100e-9, 5e-12)
    v = np.where(t < 50e-9, 1e-3, 1e-3 + 3e-3 * np.exp(-(t - 50e-9) / 1e-9) + 0.1e-3)
    jump, left = det.kick(t, v, 50e-9, left=40e-9)
    assert jump == pytest.approx(3.1e-3, rel=0.01)
    assert left == pytest.approx(0.1e-3, rel=0.01)
    with pytest.raises(MeasurementError):
        det.kick(t, v, 99e-9)


def test_ripple_without_the_drift():
    period = 2.5e-9
    t = np.arange(0, 10e-9, 2e-12)
    v = 0.5e-3 * np.sin(2 * np.pi * t / period) + 1e6 * t * 1e-3
    assert det.ripple_pp(t, v, 5e-9, period) == pytest.approx(1e-3, rel=0.02)


def clock(f, duty, delay, t_stop, step=0.5e-12, edge=40e-12, vdd=1.8):
    return trapezoid(f, duty, t_stop, delay=delay, step=step, edge=edge, vdd=vdd)


def test_duty_and_mean_spacing_of_the_stimulus():
    f = 700e6
    t, i = clock(f, 0.52, 0.0, 20e-9)
    _, q = clock(f, 0.47, 91 / 360 / f, 20e-9)
    assert detdeck.duty_pct(t, i, 0.9, 2e-9, 18e-9) == pytest.approx(52.0, abs=0.02)
    # rising 91 deg, falling 91 - 0.05 * 360 deg: the mean is 91 - 9
    assert detdeck.spacing_mean_deg(t, i, q, 0.9, 2e-9, 18e-9) == pytest.approx(82.0, abs=0.05)
    # I and Q the other way round: Q's edges then lead
    assert detdeck.spacing_mean_deg(t, q, i, 0.9, 2e-9, 18e-9) != pytest.approx(82.0, abs=1)


def test_stimulus_sets_the_duty_by_the_offset_and_the_spacing_by_the_phase():
    s = detdeck.Stimulus(700e6, 1.8)
    amp = detdeck.STIM_SWING * 1.8
    off0, a0, ph0 = s.params("q")
    assert off0 == pytest.approx(0.9) and a0 == pytest.approx(amp)
    assert ph0 == pytest.approx(-180.0) and s.params("i")[2] == pytest.approx(-90.0)
    # 60 %: a sine lies above vdd/2 for 1/2 + asin(o / amp) / pi of its period
    s.x["ddq"] = 60.0
    off1, _, ph1 = s.params("q")
    assert 0.5 + np.arcsin((off1 - 0.9) / amp) / np.pi == pytest.approx(0.60)
    assert off1 - 0.9 == pytest.approx(amp * np.sin(0.1 * np.pi))
    # the phase, and so the crest the pulse is centred on, does not move with the duty
    assert ph1 == pytest.approx(ph0)
    s.x["qd"] = 91.0
    assert s.params("q")[2] == pytest.approx(-181.0)
    assert s.params("i")[0] == pytest.approx(0.9)
    s.x["ddi"] = 99.0
    with pytest.raises(ValueError):
        s.params("i")


def test_stimulus_changes_where_both_sines_lie_low():
    f = 700e6
    s = detdeck.Stimulus(f, 1.8)
    for t in (0.0, 3.3e-9, 101.7e-9):
        tl = s.flat_low(t)
        assert t <= tl < t + 1 / f
        for src in ("i", "q"):
            off, amp, ph = s.params(src)
            v = off + amp * np.sin(2 * np.pi * f * tl + np.radians(ph))
            assert v == pytest.approx(off - amp * np.sqrt(0.5), abs=1e-6)


def test_step_divides_the_period_and_frequency_checks():
    for f in (400e6, 700e6):
        st = detdeck.step_for(f)
        assert st <= detdeck.STEP_MAX * (1 + 1e-12)
        assert (1 / f) / st == pytest.approx(round((1 / f) / st))
    assert detdeck.n_div(700e6) == 7
    with pytest.raises(detdeck.spice.SimulationError):
        detdeck.n_div(650e6)
    assert detdeck.code_step("duty_mean", 700e6) == pytest.approx(0.25)
    assert detdeck.code_step("quad", 400e6) == pytest.approx(0.26)


def test_worst_clocks_picks_the_slowest_in_either_order():
    assert detdeck.worst_clocks({"ddi": 2, "ddq": 5, "qd": 3}) == (5, "ddq")
    assert detdeck.worst_clocks({"qd": 3, "ddq": 5, "ddi": 2}) == (5, "ddq")
    assert detdeck.worst_clocks({"ddi": 7, "ddq": 4}) == (7, "ddi")
    assert detdeck.worst_clocks({"ddi": 4, "ddq": 7}) == (7, "ddq")


def test_worst_clocks_fails_on_garbled_counts():
    for bad in ({}, {"ddi": 0}, {"ddi": 2.5}, {"ddi": float("nan")}, {"ddi": "4"},
                {"ddi": True}, {"ddi": -3}):
        with pytest.raises(MeasurementError):
            detdeck.worst_clocks(bad)


def test_two_exponential_fit_known_answer():
    t = np.linspace(20e-9, 80e-9, 43)
    x = t - t[0]
    v = 0.03 - 0.9 * np.exp(-x / 25e-9) + 0.2 * np.exp(-x / 6e-9)
    s, (a1, t1), (a2, t2), rms = detdeck.fit_two_exponentials(t, v)
    assert s == pytest.approx(0.03, abs=0.5e-3)
    assert t1 == pytest.approx(25e-9, rel=0.05) and a1 == pytest.approx(-0.9, rel=0.05)
    assert t2 == pytest.approx(6e-9, rel=0.15)
    # its prediction 80 ns on, and its slow mode as a single-exponential fit
    want = 0.03 - 0.9 * np.exp(-140e-9 / 25e-9) + 0.2 * np.exp(-140e-9 / 6e-9)
    got = detdeck.predict((s, (a1, t1), (a2, t2), rms), t[0], t[0] + 140e-9)
    assert got == pytest.approx(want, abs=0.5e-3)
    assert detdeck.slow_mode((s, (a1, t1), (a2, t2), rms))[1:3] == (a1, t1)
    # with the modes given, only the amplitudes are fitted
    s2, (b1, _), (b2, _), _ = detdeck.fit_two_exponentials(t, v, (25e-9, 6e-9))
    assert (s2, b1, b2) == pytest.approx((0.03, -0.9, 0.2), abs=1e-9)
    with pytest.raises(MeasurementError):
        detdeck.fit_two_exponentials(t, v, (6e-9, 25e-9))
    with pytest.raises(MeasurementError):
        detdeck.fit_two_exponentials(t[:5], v[:5])
    with pytest.raises(MeasurementError):
        detdeck.fit_two_exponentials(t[::-1], v)


def test_step_target_takes_the_transient_left_and_the_move_not_yet_followed():
    # no transient, the low-pass follows all of a move: straight to the target
    assert detdeck.step_target(2e-3, 10e-3, 0.0, 0.0) == pytest.approx(2e-3)
    # 5 mV still to come from the last move, a fifth of the new one not followed by then
    s = detdeck.step_target(0.0, 10e-3, 5e-3, 0.2)
    assert 10e-3 + 5e-3 + (s - 10e-3) * 0.8 == pytest.approx(0.0)
    assert s < 0.0                              # aimed past the target, not short of it
    with pytest.raises(MeasurementError):
        detdeck.step_target(0.0, 0.0, 0.0, 1.0)


def test_back_offset_and_reading_for_are_inverse():
    off = detdeck.back_offset(6e-3, 50.2, 50.0, 0.031)
    assert off == pytest.approx(6e-3 - 0.031 * 0.2)
    assert detdeck.reading_for(6e-3, off, 50.0, 0.031) == pytest.approx(50.2)
    # the balance reading for a threshold of -1 mV lies below 50.2 by 7 mV / 31 mV per %
    assert detdeck.reading_for(-1e-3, off, 50.0, 0.031) == pytest.approx(50.2 - 7 / 31)
    with pytest.raises(MeasurementError):
        detdeck.reading_for(0.0, 0.0, 50.0, 0.0)


def test_gain_update_from_a_large_move_only_in_either_order():
    nom = 0.036
    assert detdeck.gain_update(nom, nom, (-40e-3, 48.9), (2e-3, 50.3), 1.0) == pytest.approx(0.03)
    assert detdeck.gain_update(nom, nom, (2e-3, 50.3), (-40e-3, 48.9), 1.0) == pytest.approx(0.03)
    # a small move leaves the gain; a slope far from the nominal is not taken
    assert detdeck.gain_update(nom, nom, (0.0, 50.0), (3e-3, 50.1), 1.0) == nom
    assert detdeck.gain_update(nom, nom, (0.0, 48.0), (0.3, 50.0), 1.0) == nom
    assert detdeck.gain_update(nom, nom, (0.0, 48.0), (-0.05, 50.0), 1.0) == nom


def test_front_gain_update_takes_a_one_for_one_slope_in_either_direction():
    # a move of -3.46 deg that moved the reading by -3.2 deg: 0.925 deg per deg
    assert detdeck.front_gain_update(1.5, 97.5, 94.3, -3.46) == pytest.approx(3.2 / 3.46)
    # the same move back, and a chop-1 gain (negative) from a move of +2
    assert detdeck.front_gain_update(1.5, 94.3, 97.5, 3.46) == pytest.approx(3.2 / 3.46)
    assert detdeck.front_gain_update(-1.0, 50.0, 47.9, 2.0) == pytest.approx(-1.05)


def test_front_gain_update_keeps_the_gain_for_a_confounded_or_small_move():
    # the move at ss, 700 MHz, draw 5: 0.14 deg of reading for 3.46 deg (0.04) is not taken
    assert detdeck.front_gain_update(1.5, 97.5, 97.36, -3.46) == 1.5
    # nor a slope of 5 or 2.5 (a move at ff confounded the other way), nor one of the wrong
    # sign, nor a reading that moved 0.05 or less
    assert detdeck.front_gain_update(1.0, 50.0, 55.0, 1.0) == 1.0
    assert detdeck.front_gain_update(-1.0, 50.0, 45.0, 2.0) == -1.0
    assert detdeck.front_gain_update(1.0, 50.0, 49.0, 1.0) == 1.0
    assert detdeck.front_gain_update(1.0, 50.0, 50.04, 1.0) == 1.0
    assert detdeck.front_gain_update(1.0, 50.0, 51.0, 0.0) == 1.0


def test_front_gain_update_fails_on_a_garbled_input():
    with pytest.raises(MeasurementError):
        detdeck.front_gain_update(1.0, 50.0, float("nan"), 1.0)
    with pytest.raises(MeasurementError):
        detdeck.front_gain_update(0.0, 50.0, 51.0, 1.0)


def test_step_settle_clocks_scales_the_det_en_step():
    # det_en's step of 1.8 V leaves 1.2 V in its slow mode 20 ns on (tau 25 ns)
    fit = (0.0, 1.2, 25e-9, 0.0)
    # a step of 9 mV then leaves 6 mV at 20 ns: within 0.1 mV once 6 e^(-(t - 20) / 25) <= 0.1,
    # t = 20 + 25 ln 60 = 122 ns: the second clock of 80 ns
    assert detdeck.step_settle_clocks(fit, 20e-9, 1.8, 9e-3, 80e-9) == 2
    # ten times the step: t = 20 + 25 ln 600 = 180 ns, the third clock
    assert detdeck.step_settle_clocks(fit, 20e-9, 1.8, 90e-3, 80e-9) == 3
    # the step's sign does not matter
    assert detdeck.step_settle_clocks(fit, 20e-9, -1.8, 90e-3, 80e-9) == 3
    with pytest.raises(MeasurementError):
        detdeck.step_settle_clocks(fit, 20e-9, 0.0, 9e-3, 80e-9)


def test_high_fraction_of_a_waveform():
    f = 700e6
    t, v = clock(f, 0.37, 0.1 / f, 10e-9)
    assert detdeck.high_fraction_wave(t, v, 0.9, 2 / f, 6 / f) == pytest.approx(0.37, abs=1e-4)
