"""Known-answer tests of the detectors' own reading at their drivers' inputs (qclk_meas.detread):
the share of a window spent high, the reading in % of duty and in degrees, the back end's
nominal gain, and the reading from crossings that a session's measures give."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT]
from qclk_meas import detread  # noqa: E402
from qclk_meas.wave import MeasurementError  # noqa: E402



def test_reading_in_percent_and_degrees_and_its_sign():
    # duty: dp high 52 % and dn 48 % of the period read 52 %; the other way round 48 %
    assert detread.reading("duty", 0.52, 0.48) == pytest.approx(52.0)
    assert detread.reading("duty", 0.48, 0.52) == pytest.approx(48.0)
    # quadrature: an XOR of 92 / 180 and its complement read 92 degrees
    assert detread.reading("quad", 92 / 180, 88 / 180) == pytest.approx(92.0)
    assert detread.reading("quad", 88 / 180, 92 / 180) == pytest.approx(88.0)
    with pytest.raises(MeasurementError):
        detread.reading("nodet", 0.5, 0.5)
    with pytest.raises(MeasurementError):
        detread.reading("duty", 1.2, 0.5)
    with pytest.raises(MeasurementError):
        detread.reading("duty", float("nan"), 0.5)


def test_gain_is_vdd_per_centre():
    assert detread.gain_v("duty", 1.8) == pytest.approx(0.036)
    assert detread.gain_v("quad", 1.8) == pytest.approx(0.02)
    with pytest.raises(MeasurementError):
        detread.gain_v("nodet", 1.8)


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
    # the drivers' inputs: n1 low 51 % of the period (dp driven high 51 %), n2 low 49 %
    waves = {"n1": edges(0.49, 0.2, 6), "n2": edges(0.51, 0.7, 6)}

    def edge(node, kind, t_from, n):
        r, f = waves[node]
        e = sorted(x for x in (r if kind == "rise" else f) if x > t_from)
        return e[n - 1] if n <= len(e) else None

    t0 = 2 * T + 0.05 * T
    y = detread.reading_from(edge, "duty", ("n1", "n2"), t0, t0 + 3 * T, 0.3 * T)
    assert y == pytest.approx(51.0)
    # the drivers named the other way round read the other side of 50 %
    y2 = detread.reading_from(edge, "duty", ("n2", "n1"), t0, t0 + 3 * T, 0.3 * T)
    assert y2 == pytest.approx(49.0)
    # a crossing just after the window's start is found (searched from before it)
    t0b = waves["n1"][0][2] - 1e-15
    yb = detread.reading_from(edge, "duty", ("n1", "n2"), t0b, t0b + 2 * T, 0.3 * T)
    assert yb == pytest.approx(51.0)


def test_crossings_from_stops_where_the_transient_ends():
    e = [1.0, 2.0, 3.0]
    got = detread.crossings_from(lambda t, n: ([x for x in e if x > t] + [None] * 5)[n - 1],
                                 1.5, 10.0, 1.0)
    assert got == [2.0, 3.0]
