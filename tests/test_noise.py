"""Tests of qclk_model.noise: phase noise and jitter arithmetic against closed forms."""
import math

import numpy as np
import pytest

from qclk_model import noise

F0 = 700e6


def test_white_phase_noise_integrates_to_the_closed_form():
    # L(f) = L0 from f1 to f2: sigma_t = sqrt(2 L0 (f2 - f1)) / (2 pi f0)
    l0 = 10 ** (-120 / 10)
    f = noise.log_grid(10e3, 50e6, 20)
    sigma = noise.jitter_rms_s(f, np.full_like(f, l0), F0)
    want = math.sqrt(2 * l0 * (50e6 - 10e3)) / (2 * math.pi * F0)
    assert sigma == pytest.approx(want, rel=1e-9)
    # a factor of 2 in L is a factor sqrt(2) in jitter, and is seen
    assert noise.jitter_rms_s(f, np.full_like(f, 2 * l0), F0) == pytest.approx(
        math.sqrt(2) * want, rel=1e-9)
    assert abs(sigma / want - 2 ** 0.5) > 0.1


def test_one_over_f2_and_f3_integrate_exactly_on_a_coarse_grid():
    f = np.array([1e4, 1e5, 1e6, 1e7])
    a = 1e-4
    assert noise.integrate_loglog(f, a / f ** 2) == pytest.approx(a * (1 / 1e4 - 1 / 1e7), rel=1e-12)
    assert noise.integrate_loglog(f, a / f ** 3) == pytest.approx(
        a / 2 * (1 / 1e4 ** 2 - 1 / 1e7 ** 2), rel=1e-12)
    assert noise.integrate_loglog(f, a / f) == pytest.approx(a * math.log(1e3), rel=1e-12)


def test_integration_refuses_garbled_input():
    with pytest.raises(noise.NoiseError):
        noise.integrate_loglog([1e4, 1e3], [1.0, 1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate_loglog([1e3, 1e4], [1.0, -1.0])
    with pytest.raises(noise.NoiseError):
        noise.integrate_loglog([1e3, 1e4], [1.0, float("nan")])
    with pytest.raises(noise.NoiseError):
        noise.integrate_loglog([1e3], [1.0])


def test_sine_isf_rms_and_dc():
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    assert noise.isf_rms(x, np.sin(x)) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert noise.isf_dc(x, np.sin(x)) == pytest.approx(0.0, abs=1e-9)
    g = 0.3 + np.cos(x)
    assert noise.isf_dc(x, g) == pytest.approx(0.3, rel=1e-6)
    assert noise.isf_rms(x, g) == pytest.approx(math.sqrt(0.09 + 0.5), rel=2e-3)


def test_isf_from_scrambled_irregular_samples():
    rng = np.random.default_rng(3)
    x = np.sort(rng.uniform(0, 2 * np.pi, 40))
    order = rng.permutation(x.size)
    g = np.sin(x) + 0.2
    assert noise.isf_dc(x[order], g[order]) == pytest.approx(0.2, abs=0.01)
    assert noise.isf_rms(x[order], g[order]) == pytest.approx(math.sqrt(0.5 + 0.04), rel=0.02)


def test_shift_by_half_a_cycle():
    x = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    g = np.sin(x)
    assert np.allclose(noise.shifted(x, g, np.pi), -np.sin(x), atol=0.02)


def test_periodic_input_is_checked():
    with pytest.raises(noise.NoiseError):
        noise.isf_rms([0.0, 1.0], [1.0, 2.0])                     # too few
    with pytest.raises(noise.NoiseError):
        noise.isf_rms([0.0, 1.0, 1.0], [1.0, 2.0, 3.0])           # two at one phase
    with pytest.raises(noise.NoiseError):
        noise.isf_rms([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0])
    with pytest.raises(noise.NoiseError):
        noise.isf_rms([0.0, 1.0, 2.0], [1.0, 2.0])


def test_hajimiri_white_and_flicker_levels():
    f = np.array([1e6])
    q, s = 1e-14, 1e-22
    want = 0.5 * s / (2 * q ** 2 * (2 * math.pi * 1e6) ** 2)
    assert noise.ssb_white(1 / math.sqrt(2), s, q, f)[0] == pytest.approx(want, rel=1e-12)
    # flicker: only Gamma_dc counts; 1/f^3 slope
    fl = noise.ssb_flicker(0.1, 1e-16 / np.array([1e5, 1e6]), q, np.array([1e5, 1e6]))
    assert fl[0] / fl[1] == pytest.approx(1000.0, rel=1e-12)
    assert fl[1] == pytest.approx(0.01 * 1e-22 / (2 * q ** 2 * (2 * math.pi * 1e6) ** 2))


def test_cyclostationary_noise_reduces_to_stationary():
    x = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    g = 0.1 + np.sin(x)
    s = np.full_like(x, 4e-22)
    assert noise.cyclo_white(x, g, x, s) == pytest.approx(noise.isf_rms(x, g) ** 2 * 4e-22, rel=1e-3)
    assert noise.cyclo_flicker(x, g, x, s) == pytest.approx(0.1 ** 2 * 4e-22, rel=1e-3)
    # noise only while Gamma > 0 (half the cycle): the white product is half the stationary one
    on = np.where(np.sin(x) > 0, 4e-22, 0.0)
    half = noise.cyclo_white(x, np.sin(x), x, on)
    assert half == pytest.approx(0.25 * 4e-22, rel=0.05)
    with pytest.raises(noise.NoiseError):
        noise.cyclo_white(x, g, x, -s)


def test_white_floor_and_flicker_part_of_a_spectrum():
    f = np.logspace(3, 10, 36)
    white, k = 6.4e-23, 6.4e-17
    s = white + k / f ** 0.9
    w = noise.white_floor(f, s)
    assert w == pytest.approx(white, rel=0.01)
    fl = noise.flicker_part(f, s, white, np.array([1e4, 1e6]))
    assert fl == pytest.approx(k / np.array([1e4, 1e6]) ** 0.9, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.white_floor(f[:10], s[:10])           # stops below 100 MHz
    with pytest.raises(noise.NoiseError):
        noise.white_floor(f, -s)


def test_other_sources():
    assert noise.resistor_thermal(1e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1e3)
    assert noise.vctrl_to_phase(1e-16, 1e9, np.array([1e6]))[0] == pytest.approx(1e-16 * 1e6)
    w, fl = noise.gated(1e-22, np.array([1e-20]), 0.5)
    assert w == pytest.approx(0.5e-22) and fl[0] == pytest.approx(0.25e-20)
    with pytest.raises(noise.NoiseError):
        noise.gated(1e-22, 0.0, 0.0)
    assert noise.edge_jitter_psd(1e-12, 1e8) == pytest.approx(2e-24 / 1e8)
    # a gate: S = 2e-22 A^2/Hz over 40 ps, 100 uA: sigma^2 = 1e-22 * 40e-12 / 1e-8
    assert noise.gate_edge_sigma(2e-22, 40e-12, 100e-6) == pytest.approx(math.sqrt(4e-25), rel=1e-12)
    assert noise.dbc(1e-12) == pytest.approx(-120.0)


def test_time_and_phase_conversions_keep_the_factor_of_two():
    # L = S_phi / 2, S_t = S_phi / (2 pi f0)^2: white L0 over a band B gives
    # sigma_t^2 = integral S_t df = 2 L0 B / (2 pi f0)^2, as jitter_rms_s has it
    l0 = 1e-12
    f = noise.log_grid(10e3, 50e6, 20)
    s_t = noise.time_from_ssb(np.full_like(f, l0), F0)
    assert s_t[0] == pytest.approx(2 * l0 / (2 * math.pi * F0) ** 2, rel=1e-12)
    assert math.sqrt(noise.integrate_loglog(f, s_t)) == pytest.approx(
        noise.jitter_rms_s(f, np.full_like(f, l0), F0), rel=1e-9)
    assert noise.phase_from_ssb(l0) == pytest.approx(2 * l0)
    assert noise.ssb_from_phase(noise.phase_from_time(s_t, F0))[0] == pytest.approx(l0, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.time_from_ssb(l0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.phase_from_time(s_t, -1.0)


def test_a_node_noise_as_vctrl_moves_the_frequency_alike():
    # 1e-15 V^2/Hz at a node of 0.9 GHz/V against a control gain of -1.2 GHz/V
    f = np.array([1e5, 1e6])
    s = noise.as_vctrl(np.full(2, 1e-15), 0.9e9, -1.2e9)
    assert s == pytest.approx(1e-15 * 0.5625, rel=1e-12)
    assert noise.vctrl_to_phase(s, -1.2e9, f) == pytest.approx(
        noise.vctrl_to_phase(np.full(2, 1e-15), 0.9e9, f), rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.as_vctrl(1e-15, 0.9e9, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.as_vctrl(1e-15, float("nan"), 1e9)
