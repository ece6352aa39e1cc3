"""Known-answer tests of the edge measurements (qclk_meas.wave)."""
import numpy as np
import pytest

from qclk_meas import wave
from qclk_meas.wave import MeasurementError

from clocks import trapezoid


def square(f, duty, t_stop, edge=20e-12, step=1e-12, delay=0.0, vdd=1.8):
    """A trapezoidal clock: rises at delay + k/f, falls duty/f later, with linear edges."""
    return trapezoid(f, duty, t_stop, delay=delay, step=step, edge=edge, vdd=vdd)


def test_frequency_of_a_700_mhz_clock():
    t, v = square(700e6, 0.5, 30e-9)
    f = wave.frequency(wave.crossings(t, v, 0.9, "rise"))
    assert f == pytest.approx(700e6, rel=1e-5)


def test_rising_and_falling_edges_are_not_swapped():
    # one ramp up crossing 0.9 V at 1 ns, down crossing at 3 ns
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4e-9], [0, 0, 1.8, 1.8, 0, 0])
    rise = wave.crossings(t, v, 0.9, "rise")
    fall = wave.crossings(t, v, 0.9, "fall")
    assert rise == pytest.approx([1e-9], abs=1e-13)
    assert fall == pytest.approx([3e-9], abs=1e-13)
    assert len(wave.crossings(t, v, 0.9, "both")) == 2


def test_duty_of_a_30_percent_clock():
    t, v = square(500e6, 0.30, 40e-9)
    d = wave.duty(wave.crossings(t, v, 0.9, "rise"), wave.crossings(t, v, 0.9, "fall"))
    assert d == pytest.approx(0.30, abs=2e-3)  # edges swapped would read 0.70


def test_differential_crossing_sign():
    t, vp = square(700e6, 0.5, 20e-9)
    vn = 1.8 - vp
    rp = wave.diff_crossings(t, vp, vn, "rise")
    rs = wave.crossings(t, vp, 0.9, "rise")
    assert rp == pytest.approx(rs, abs=1e-13)
    rn = wave.diff_crossings(t, vn, vp, "rise")
    assert rn == pytest.approx(wave.crossings(t, vp, 0.9, "fall"), abs=1e-13)


def test_pair_offsets_sign_and_nearest_edge():
    ref = np.array([10e-9, 20e-9, 30e-9])
    late = ref + 20e-12
    assert wave.pair_offsets(ref, late, 1e-9) == pytest.approx([20e-12] * 3, abs=1e-18)
    early = ref - 35e-12
    assert wave.pair_offsets(ref, early, 1e-9) == pytest.approx([-35e-12] * 3, abs=1e-18)
    # unequal neighbours, in both orders: the nearer one wins
    fb = np.sort(np.concatenate([ref - 3e-9, ref + 1e-9]))
    assert wave.pair_offsets(ref, fb, 5e-9) == pytest.approx([1e-9] * 3, abs=1e-18)
    fb = np.sort(np.concatenate([ref - 1e-9, ref + 3e-9]))
    assert wave.pair_offsets(ref, fb, 5e-9) == pytest.approx([-1e-9] * 3, abs=1e-18)


def test_pair_offsets_fails_without_a_partner():
    with pytest.raises(MeasurementError):
        wave.pair_offsets(np.array([10e-9]), np.array([14e-9]), 1e-9)
    with pytest.raises(MeasurementError):
        wave.pair_offsets(np.array([10e-9]), np.array([]), 1e-9)


def test_mean_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t >= 2e-9) & (t < 4e-9), 5e-3, 1e-3)  # 1 mA with a 5 mA pulse 2 ns long
    p = wave.mean_power(t, i, 1.8, 0.0, 10e-9)
    assert p == pytest.approx(1.8 * (1e-3 + 4e-3 * 0.2), rel=2e-3)
    assert wave.mean_power(t, i, 1.8, 5e-9, 10e-9) == pytest.approx(1.8e-3, rel=1e-9)


def test_too_few_edges_fail():
    t, v = square(100e6, 0.5, 25e-9)
    with pytest.raises(MeasurementError):
        wave.frequency(wave.crossings(t, v, 0.9, "rise"), min_cycles=5)
    with pytest.raises(MeasurementError):
        wave.frequency(wave.crossings(t, np.zeros_like(t), 0.9, "rise"))


def test_garbled_waveforms_fail():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        wave.crossings(t, np.full(11, np.nan), 0.9)
    with pytest.raises(MeasurementError):
        wave.crossings(t[::-1], np.zeros(11), 0.9)
    with pytest.raises(MeasurementError):
        wave.crossings(t, np.zeros(5), 0.9)
    with pytest.raises(MeasurementError):
        wave.mean_power(t, np.zeros(11), 1.8, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        wave.duty(np.array([0.0, 1e-9, 2e-9]), np.array([0.2e-9, 0.3e-9, 1.5e-9]))


def jittered_edges(period, amp, cycles_per_wobble, n):
    """Edges k*period + amp*sin(2 pi k / cycles_per_wobble): a known sinusoidal phase wobble."""
    k = np.arange(n)
    return k * period + amp * np.sin(2 * np.pi * k / cycles_per_wobble)


def test_period_jitter_of_a_sinusoidal_wobble():
    # periods are amp*(sin(2pi(k+1)/M) - sin(2pi k/M)): rms = sqrt(2) * amp * sin(pi / M)
    amp, m = 5e-12, 20
    e = jittered_edges(10e-9, amp, m, 400)
    want = np.sqrt(2) * amp * np.sin(np.pi / m)
    # compared in ps: pytest.approx also allows 1e-12 absolute, which would hide a factor of 2 in s
    assert wave.period_jitter_rms(e) * 1e12 == pytest.approx(want * 1e12, rel=0.01)


def test_period_jitter_of_an_ideal_clock_is_zero_and_grows_with_the_wobble():
    ideal = jittered_edges(10e-9, 0.0, 20, 100)
    assert wave.period_jitter_rms(ideal) < 1e-18
    small = wave.period_jitter_rms(jittered_edges(10e-9, 1e-12, 20, 400))
    large = wave.period_jitter_rms(jittered_edges(10e-9, 2e-12, 20, 400))
    assert large / small == pytest.approx(2.0, rel=1e-3)


def test_phase_wander_of_a_sinusoidal_wobble_is_twice_its_amplitude():
    e = jittered_edges(2.5e-9, 5e-12, 25, 2500)       # 100 whole wobbles: the fitted line stays flat
    assert wave.phase_wander_pp(e) * 1e12 == pytest.approx(10.0, rel=0.02)


def test_phase_wander_ignores_a_frequency_offset_but_not_a_drift():
    k = np.arange(200)
    offset = k * 1.001e-9                               # a clean clock at another frequency
    assert wave.phase_wander_pp(offset) < 1e-18
    drift = k * 1e-9 + 1e-16 * k ** 2   # the period grows by 0.0002 ps a cycle: 4 ps of phase by k = 199
    # a parabola a x^2 on [0, L] less its least-squares line is a (x^2 - L x + L^2 / 6): from
    # a L^2 / 6 at the ends to -a L^2 / 12 in the middle, a L^2 / 4 peak to peak
    assert wave.phase_wander_pp(drift) * 1e12 == pytest.approx(1e-4 * 199 ** 2 / 4, rel=0.01)


@pytest.mark.parametrize("bad", [
    [1e-9, 2e-9, 3e-9],                                 # too few edges
    [1e-9, 3e-9, 2e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9],   # out of order
    [1e-9, 2e-9, np.nan, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9],
])
def test_jitter_measurements_refuse_a_bad_edge_list(bad):
    with pytest.raises(MeasurementError):
        wave.period_jitter_rms(bad)
    with pytest.raises(MeasurementError):
        wave.phase_wander_pp(bad)
