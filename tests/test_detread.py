"""Known-answer tests of the detectors' own reading of their input (qclk_meas.detread): the duty
detectors' clock mean (kind "duty_mean": the reading at either chop state, from a session's
integral and from a saved waveform, garbled inputs), the quadrature detector's drivers' reading
(the share of a window spent high, the reading in degrees, from the crossings that a session's
measures give), and the back ends' nominal gains."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT]
from qclk_meas import detread  # noqa: E402
from qclk_meas.wave import MeasurementError  # noqa: E402


def test_drivers_reading_in_degrees_and_its_sign():
    # quadrature: an XOR of 92 / 180 and its complement read 92 degrees
    assert detread.reading("quad", 92 / 180, 88 / 180) == pytest.approx(92.0)
    assert detread.reading("quad", 88 / 180, 92 / 180) == pytest.approx(88.0)
    with pytest.raises(MeasurementError):
        detread.reading("nodet", 0.5, 0.5)
    # the duty detectors have no drivers: their kind is not read from two shares
    with pytest.raises(MeasurementError):
        detread.reading("duty_mean", 0.52, 0.48)
    with pytest.raises(MeasurementError):
        detread.reading("quad", 1.2, 0.5)
    with pytest.raises(MeasurementError):
        detread.reading("quad", float("nan"), 0.5)


def test_gains_are_vdd_per_100_for_the_duty_mean_and_per_90_for_quad():
    # a duty detector: vdd (m - 1/2) of settled output, 18 mV per % at 1.8 V, 17.1 at 1.71 V
    assert detread.gain_v("duty_mean", 1.8) == pytest.approx(0.018)
    assert detread.gain_v("duty_mean", 1.71) == pytest.approx(0.0171)
    assert detread.gain_v("quad", 1.8) == pytest.approx(0.02)
    with pytest.raises(MeasurementError):
        detread.gain_v("nodet", 1.8)
    with pytest.raises(MeasurementError):
        detread.gain_v("duty", 1.8)             # the drivers' duty kind is no more
    for bad in (0.0, -1.8, float("nan"), None):
        with pytest.raises(MeasurementError):
            detread.gain_v("duty_mean", bad)


def test_mean_reading_known_answer_at_both_chop_states():
    # a clock whose mean is 0.936 V at 1.8 V: 52 % at chop 0, 48 % at chop 1 (the inversion)
    assert detread.mean_reading(0.936, 1.8, 0) == pytest.approx(52.0, abs=1e-9)
    assert detread.mean_reading(0.936, 1.8, 1) == pytest.approx(48.0, abs=1e-9)
    # below the middle the other way round; the supply is the corner's (1.71 V at ss)
    assert detread.mean_reading(0.8208, 1.71, 0) == pytest.approx(48.0, abs=1e-9)
    assert detread.mean_reading(0.8208, 1.71, 1) == pytest.approx(52.0, abs=1e-9)
    # the chop's inversion about 50 %: the two states sum to 100 at any mean
    for m in (0.0, 0.41, 0.9, 1.33, 1.8):
        assert detread.mean_reading(m, 1.8, 0) + detread.mean_reading(m, 1.8, 1) == \
            pytest.approx(100.0)
    # the reading times the back end's gain is the settled outp - outn: vdd (m - 1/2) at chop 0
    # and vdd (1/2 - m) at chop 1, both of the reading's sign about 50
    for chop, want in ((0, 1.8 * (0.52 - 0.5)), (1, 1.8 * (0.5 - 0.52))):
        y = detread.mean_reading(0.936, 1.8, chop)
        assert detread.gain_v("duty_mean", 1.8) * (y - 50.0) == pytest.approx(want)


def test_mean_reading_fails_on_garbled_inputs():
    for mean in (float("nan"), float("inf"), None, -0.01, 1.81):
        with pytest.raises(MeasurementError):
            detread.mean_reading(mean, 1.8, 0)
    for vdd in (0.0, -1.8, float("nan"), None):
        with pytest.raises(MeasurementError):
            detread.mean_reading(0.9, vdd, 0)
    for chop in (2, -1, 0.5, None, "1", True):
        with pytest.raises(MeasurementError):
            detread.mean_reading(0.9, 1.8, chop)


def test_mean_reading_from_a_sessions_integral():
    # integ gives V s over the window: 0.9216 V over 3 periods of 700 MHz reads 51.2 % at 1.8 V
    per = 1 / 700e6
    asked = []

    def integ(node, t0, t1):
        asked.append((node, t0, t1))
        return 0.9216 * (t1 - t0)

    t0 = 10e-9
    assert detread.mean_reading_from(integ, "i", t0, t0 + 3 * per, 1.8, 0) == \
        pytest.approx(51.2)
    assert detread.mean_reading_from(integ, "q", t0, t0 + 3 * per, 1.8, 1) == \
        pytest.approx(48.8)
    assert asked == [("i", t0, t0 + 3 * per), ("q", t0, t0 + 3 * per)]
    # an empty window fails before any measure; a measure that gives a mean beyond vdd fails
    for a, b in ((t0, t0), (t0, t0 - per), (float("nan"), t0), (t0, None)):
        with pytest.raises(MeasurementError):
            detread.mean_reading_from(integ, "i", a, b, 1.8, 0)
    assert len(asked) == 2
    with pytest.raises(MeasurementError):
        detread.mean_reading_from(lambda n, a, b: 2.0 * (b - a), "i", t0, t0 + per, 1.8, 0)
    with pytest.raises(MeasurementError):
        detread.mean_reading_from(lambda n, a, b: float("nan"), "i", t0, t0 + per, 1.8, 0)


def clock_wave(duty, f, t_end, vdd=1.8, edge=60e-12, step=7e-12, phase=0.23):
    """A trapezoidal clock of `duty` at its middle (edges of `edge`, 0 to vdd), its corners among
    the samples of a time axis of unequal steps: its mean over whole periods is vdd * duty
    exactly, and so is the trapezoid rule's."""
    per = 1 / f
    k = np.arange(-1, int(t_end / per) + 2)
    rise = (k + phase) * per
    fall = rise + duty * per
    ct = np.sort(np.concatenate([rise - edge / 2, rise + edge / 2, fall - edge / 2,
                                 fall + edge / 2]))
    cv = np.tile([0.0, vdd, vdd, 0.0], k.size)
    grid = np.cumsum(np.tile([step, 0.6 * step, 1.7 * step], int(t_end / step)))
    t = np.unique(np.concatenate([[0.0], grid[grid < t_end], ct[(ct > 0) & (ct < t_end)]]))
    return t, np.interp(t, ct, cv)


def test_mean_of_a_saved_waveform_and_its_reading():
    f = 700e6
    per = 1 / f
    t, v = clock_wave(0.517, f, 12e-9)
    for t0 in (2e-9, 2e-9 + 0.37 * per, 3.1e-9):        # windows at any phase, ends between samples
        t1 = t0 + 4 * per
        assert detread.mean_of_wave(t, v, t0, t1) == pytest.approx(1.8 * 0.517, abs=1e-9)
        assert detread.mean_reading_wave(t, v, t0, t1, 1.8, 0) == pytest.approx(51.7, abs=1e-6)
        assert detread.mean_reading_wave(t, v, t0, t1, 1.8, 1) == pytest.approx(48.3, abs=1e-6)
    # a lower duty reads lower: the order holds
    t2, v2 = clock_wave(0.483, f, 12e-9)
    assert detread.mean_reading_wave(t2, v2, 2e-9, 2e-9 + 4 * per, 1.8, 0) == \
        pytest.approx(48.3, abs=1e-6)


def test_mean_of_a_waveform_fails_on_garbled_inputs():
    t = np.linspace(0, 10e-9, 501)
    v = np.full_like(t, 0.9)
    with pytest.raises(MeasurementError):
        detread.mean_of_wave(t, v, 5e-9, 5e-9)                  # empty window
    with pytest.raises(MeasurementError):
        detread.mean_of_wave(t, v, 6e-9, 5e-9)                  # reversed
    with pytest.raises(MeasurementError):
        detread.mean_of_wave(t, v, 8e-9, 11e-9)                 # beyond the waveform
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        detread.mean_of_wave(t, bad, 1e-9, 3e-9)                # a sample not finite
    with pytest.raises(MeasurementError):
        detread.mean_of_wave(t[::-1], v, 1e-9, 3e-9)            # time does not advance
    with pytest.raises(MeasurementError):
        detread.mean_of_wave(t, v[:-1], 1e-9, 3e-9)             # unequal lengths
    with pytest.raises(MeasurementError):
        detread.mean_reading_wave(t, v + 1.0, 1e-9, 3e-9, 1.8, 0)   # a mean above vdd
    with pytest.raises(MeasurementError):
        detread.mean_reading_wave(t, v, 1e-9, 3e-9, 1.8, 2)         # no such chop state


T = 1 / 700e6


def edges(duty, phase, periods=3, t0=0.0):
    """Rising and falling times of a square wave of `duty` rising at phase * T, over
    `periods` periods from t0 (with one period either side)."""
    r = [t0 + (k + phase) * T for k in range(-1, periods + 1)]
    f = [x + duty * T for x in r]
    return r, f


def test_high_fraction_of_one_period_at_any_phase():
    for phase in (0.0, 0.13, 0.61, 0.97):
        t0, t1 = 5e-9, 5e-9 + T
        r, f = edges(0.3, phase, t0=t0)
        inside = lambda e: [x for x in e if t0 <= x < t1]  # noqa: E731
        assert detread.high_fraction(inside(r), inside(f), t0, t1) == pytest.approx(0.3)
    # two periods, unequal duties in either order of the crossings
    r = [1e-9, 1e-9 + T]
    f = [1e-9 + 0.6 * T, 1e-9 + 1.2 * T]
    assert detread.high_fraction(r, f, 1e-9, 1e-9 + 2 * T) == pytest.approx(0.4)
    # a window that starts high: the first crossing falls
    assert detread.high_fraction([1e-9 + 0.5 * T], [1e-9 + 0.2 * T], 1e-9, 1e-9 + T) == \
        pytest.approx(0.7)


def test_high_fraction_fails_on_garbled_crossings():
    t0, t1 = 0.0, T
    with pytest.raises(MeasurementError):
        detread.high_fraction([], [], t0, t1)                   # does not switch
    with pytest.raises(MeasurementError):
        detread.high_fraction([0.1 * T, 0.5 * T], [0.3 * T, 0.4 * T], t0, t1)   # not alternating
    with pytest.raises(MeasurementError):
        detread.high_fraction([1.2 * T], [0.5 * T], t0, t1)     # outside the window
    with pytest.raises(MeasurementError):
        detread.high_fraction([0.1 * T], [float("nan")], t0, t1)
    with pytest.raises(MeasurementError):
        detread.high_fraction([0.1 * T], [0.5 * T], t1, t0)     # empty window


def test_reading_from_a_sessions_crossings_inverts_each_driver():
    # the drivers' inputs: dpb low 51 % of the period (dp driven high 51 %), dnb low 49 %
    waves = {"dpb": edges(0.49, 0.2, 6), "dnb": edges(0.51, 0.7, 6)}

    def edge(node, kind, t_from, n):
        r, f = waves[node]
        e = sorted(x for x in (r if kind == "rise" else f) if x > t_from)
        return e[n - 1] if n <= len(e) else None

    t0 = 2 * T + 0.05 * T
    # 90 + 90 (0.51 - 0.49)
    y = detread.reading_from(edge, "quad", ("dpb", "dnb"), t0, t0 + 3 * T, 0.3 * T)
    assert y == pytest.approx(91.8)
    # the drivers named the other way round read the other side of 90 deg
    y2 = detread.reading_from(edge, "quad", ("dnb", "dpb"), t0, t0 + 3 * T, 0.3 * T)
    assert y2 == pytest.approx(88.2)
    # a crossing just after the window's start is found (searched from before it)
    t0b = waves["dpb"][0][2] - 1e-15
    yb = detread.reading_from(edge, "quad", ("dpb", "dnb"), t0b, t0b + 2 * T, 0.3 * T)
    assert yb == pytest.approx(91.8)


def test_crossings_from_stops_where_the_transient_ends():
    e = [1.0, 2.0, 3.0]
    got = detread.crossings_from(lambda t, n: ([x for x in e if x > t] + [None] * 5)[n - 1],
                                 1.5, 10.0, 1.0)
    assert got == [2.0, 3.0]
