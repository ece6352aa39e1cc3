"""Known-answer tests of the lock criterion (qclk_meas.lock)."""
import numpy as np
import pytest

from qclk_meas import lock
from qclk_meas.wave import MeasurementError

F_REF = 100e6


def edges(n_div=7, ppm=0.0, offset=lambda t: 0.0 * t, cycles=300):
    ref = np.arange(1, cycles + 1) / F_REF
    fb = ref + offset(ref)
    f_out = n_div * F_REF * (1 + ppm * 1e-6)
    out = np.arange(0.0, ref[-1] + 1e-9, 1 / f_out)
    return ref, fb, out


def test_a_settled_loop_is_locked():
    ref, fb, out = edges(offset=lambda t: 1e-9 * np.exp(-t / 0.3e-6) + 3e-12)
    r = lock.judge(ref, fb, out, 7, F_REF)
    assert r.locked == 1
    assert abs(r.freq_err_ppm) < 1
    # the window is 2-3 us: the decaying term falls from 1.27 ps to 0.05 ps there
    tail = 1e3 * np.exp(-np.arange(200, 301) / 30.0)
    assert r.offset_pp_ps == pytest.approx(tail.max() - tail.min(), rel=1e-3)
    assert r.static_offset_ps == pytest.approx(3.0 + tail.mean(), rel=1e-3)
    # the offset stays 5 ps or more from that mean until 1 ns*exp(-t/0.3us) = 5 ps + mean - 3 ps
    t_leave = 0.3e-6 * np.log(1e-9 / (5e-12 + tail.mean() * 1e-12))
    assert r.settle_ns == pytest.approx(np.floor(t_leave / 10e-9) * 10, abs=1e-6)


def test_a_wrong_frequency_is_not_locked():
    ref, fb, out = edges(ppm=200)
    r = lock.judge(ref, fb, out, 7, F_REF)
    assert r.locked == 0 and r.freq_err_ppm == pytest.approx(200, abs=2)
    ref, fb, out = edges(ppm=-200)
    assert lock.judge(ref, fb, out, 7, F_REF).freq_err_ppm == pytest.approx(-200, abs=2)


def test_a_wandering_offset_is_not_locked():
    # 12 ps peak to peak of wander: over the 10 ps bound
    ref, fb, out = edges(offset=lambda t: 6e-12 * np.sin(2 * np.pi * t / 0.37e-6))
    r = lock.judge(ref, fb, out, 7, F_REF)
    assert r.locked == 0 and r.offset_pp_ps == pytest.approx(12, abs=0.6)
    # 8 ps peak to peak: under it
    ref, fb, out = edges(offset=lambda t: 4e-12 * np.sin(2 * np.pi * t / 0.37e-6))
    assert lock.judge(ref, fb, out, 7, F_REF).locked == 1


def test_ratio_matters():
    ref, fb, out = edges(n_div=5)
    assert lock.judge(ref, fb, out, 5, F_REF).locked == 1
    assert lock.judge(ref, fb, out, 7, F_REF).locked == 0


def test_a_short_run_fails():
    ref, fb, out = edges(cycles=50)
    with pytest.raises(MeasurementError):
        lock.judge(ref, fb, out, 7, F_REF)


def test_missing_feedback_edges_fail():
    ref, fb, out = edges()
    with pytest.raises(MeasurementError):
        lock.judge(ref, fb[:-20], out, 7, F_REF)
