"""Phase noise and jitter of the loop from device noise and simulated sensitivities (an estimate).

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter of qclk is estimated, not simulated: the ring's impulse sensitivity function (ISF) comes
from charge kicks in a transient, the device noise from `.noise` at bias points of the cycle, and
the loop's shaping from the model's transfer functions (qclk_model.linear). This module holds the
combination math only; qclk_decks/jitter.py makes the simulations.

References (cited by title):
- A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
  IEEE Journal of Solid-State Circuits, February 1998: the ISF Gamma(x), the excess phase
  phi(t) = (1 / q_max) * integral Gamma(w0 tau) i(tau) dtau, the 1/f^2 region from Gamma_rms and
  the 1/f^3 region from Gamma_dc, cyclostationary noise through Gamma_eff = Gamma * alpha.
- K. Kundert, "Predicting the Phase Noise and Jitter of PLL-Based Frequency Synthesizers", The
  Designer's Guide: each block's noise through its transfer to the output, jitter from the
  integrated phase noise.

Units and conventions:
- x is the oscillator's phase in radians, 0 <= x < 2 pi; functions of x are sampled at points x_k
  and taken as periodic.
- Current noise PSDs S_i are one-sided (A^2/Hz), as `.noise` gives them (squared).
- S_phi(f) is the one-sided phase PSD (rad^2/Hz); L(f) = S_phi(f) / 2 is the single-sideband
  phase noise (1/Hz; 10 log10 of it in dBc/Hz), valid where the phase deviation is small.
- Jitter: the rms of the output's excess phase over the band, in seconds:
  sigma_t = sqrt(integral S_phi df) / (2 pi f0) = sqrt(2 integral L df) / (2 pi f0).
"""
import numpy as np

TWO_PI = 2.0 * np.pi
K_BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Input that the combination can't use (too few samples, non-finite, negative PSD)."""


# ---- periodic functions of the oscillator's phase ---------------------------------------------

def _periodic(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise NoiseError(f"phase and value arrays differ in shape: {x.shape}, {y.shape}")
    if x.size < 3:
        raise NoiseError(f"{x.size} phase samples: at least 3 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise NoiseError("phase samples hold NaN or infinite values")
    x = np.mod(x, TWO_PI)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise NoiseError("two samples at the same phase")
    return x, y


def periodic_interp(x, y, x_new):
    """Linear interpolation of the periodic samples y(x) at x_new (wrapping over 2 pi)."""
    x, y = _periodic(x, y)
    xe = np.concatenate(([x[-1] - TWO_PI], x, [x[0] + TWO_PI]))
    ye = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.mod(np.asarray(x_new, dtype=float), TWO_PI), xe, ye)


def phase_grid(points=512):
    """A uniform grid over one cycle, for means of products of periodic functions."""
    return np.arange(points) * (TWO_PI / points)


def cycle_mean(x, y, points=512):
    """(1 / 2 pi) * integral over one cycle of y(x), y periodic, linearly interpolated."""
    return float(np.mean(periodic_interp(x, y, phase_grid(points))))


def isf_dc(x, gamma):
    """Gamma_dc = c0 / 2: the cycle mean of the ISF."""
    return cycle_mean(x, gamma)


def isf_rms(x, gamma):
    """Gamma_rms = sqrt((1 / 2 pi) * integral of Gamma(x)^2 over a cycle)."""
    g = periodic_interp(x, gamma, phase_grid())
    return float(np.sqrt(np.mean(g ** 2)))


def shifted(x, y, dx):
    """The periodic function y(x + dx), sampled at the same x: the ISF of the other output of a
    differential stage is Gamma(x + pi)."""
    return periodic_interp(x, y, np.asarray(x, dtype=float) + dx)


# ---- device noise: white and flicker parts of a `.noise` spectrum -----------------------------

def white_floor(f, psd, f_from=1e8):
    """The white part of a device's `.noise` spectrum: the least PSD at or above f_from, where
    flicker noise has faded (A^2/Hz)."""
    f, s = _spectrum(f, psd)
    above = s[f >= f_from]
    if above.size == 0:
        raise NoiseError(f"the spectrum stops below {f_from:g} Hz")
    return float(above.min())


def flicker_part(f, psd, white, f_eval):
    """The flicker part of a `.noise` spectrum at the offsets f_eval: the PSD less its white
    floor, interpolated linearly in log f - log PSD (the kit's flicker law need not be 1/f), and
    extended beyond the spectrum's ends by the slope of its last two points."""
    f, s = _spectrum(f, psd)
    excess = np.maximum(s - white, 0.0)
    keep = excess > 1e-6 * s
    f_eval = np.asarray(f_eval, dtype=float)
    if np.count_nonzero(keep) < 2:
        return np.zeros_like(f_eval)
    lf, ls = np.log(f[keep]), np.log(excess[keep])
    x = np.log(f_eval)
    out = np.interp(x, lf, ls)
    lo, hi = x < lf[0], x > lf[-1]
    out[lo] = ls[0] + (x[lo] - lf[0]) * (ls[1] - ls[0]) / (lf[1] - lf[0])
    out[hi] = ls[-1] + (x[hi] - lf[-1]) * (ls[-1] - ls[-2]) / (lf[-1] - lf[-2])
    return np.exp(out)


def _spectrum(f, psd):
    f = np.asarray(f, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise NoiseError("a spectrum needs at least three frequencies, one PSD value each")
    if not (np.all(np.isfinite(s)) and np.all(s > 0) and np.all(f > 0)):
        raise NoiseError("a spectrum must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("a spectrum's frequencies must increase")
    return f, s


# ---- the ring: Hajimiri and Lee ---------------------------------------------------------------

def ssb_white(gamma_rms, s_white, q_max, f):
    """1/f^2 region: L(f) = Gamma_rms^2 * S_i / (2 q_max^2 (2 pi f)^2), one stationary white
    source of one-sided PSD S_i (A^2/Hz) at a node of maximum charge swing q_max (C)."""
    f = np.asarray(f, dtype=float)
    return gamma_rms ** 2 * s_white / (2.0 * q_max ** 2 * (TWO_PI * f) ** 2)


def ssb_flicker(gamma_dc, s_flicker, q_max, f):
    """1/f^3 region: L(f) = Gamma_dc^2 * S_fl(f) / (2 q_max^2 (2 pi f)^2), S_fl(f) the flicker
    PSD at the offset f (K / f for a 1/f law): only the ISF's mean turns noise near DC into phase
    noise."""
    f = np.asarray(f, dtype=float)
    s_fl = np.asarray(s_flicker, dtype=float)
    return gamma_dc ** 2 * s_fl / (2.0 * q_max ** 2 * (TWO_PI * f) ** 2)


def cyclo_white(x_isf, gamma, x_noise, s_white):
    """Cyclostationary white noise, S_i(x) at the phases x_noise: Gamma_eff(x) = Gamma(x) *
    alpha(x) with alpha^2 = S_i(x) / S_ref. Returns (Gamma_eff_rms^2 * S_ref), the product that
    ssb_white needs as gamma_rms^2 * s_white: the cycle mean of Gamma(x)^2 * S_i(x)."""
    grid = phase_grid()
    g = periodic_interp(x_isf, gamma, grid)
    s = periodic_interp(x_noise, s_white, grid)
    if np.any(s < 0):
        raise NoiseError("negative noise PSD")
    return float(np.mean(g ** 2 * s))


def cyclo_flicker(x_isf, gamma, x_noise, s_flicker):
    """Cyclostationary flicker noise, S_fl(x) at one offset frequency, sampled at the phases
    x_noise: a slow noise whose amplitude follows the cycle as sqrt(S_fl(x)) reaches the phase
    through the cycle mean of Gamma(x) * sqrt(S_fl(x)). Returns that mean squared, the product
    that ssb_flicker needs as gamma_dc^2 * s_flicker."""
    grid = phase_grid()
    g = periodic_interp(x_isf, gamma, grid)
    k = periodic_interp(x_noise, s_flicker, grid)
    if np.any(k < 0):
        raise NoiseError("negative flicker PSD")
    return float(np.mean(g * np.sqrt(k))) ** 2


# ---- other sources ------------------------------------------------------------------------------

def resistor_thermal(r_ohm, temp_c):
    """One-sided voltage PSD of a resistor's thermal noise, 4 k T R (V^2/Hz)."""
    return 4.0 * K_BOLTZMANN * (temp_c + 273.15) * r_ohm


def gated(white, s_flicker, duty):
    """A noise current that flows only for the share `duty` of each reference cycle (the pump):
    its white part averages to duty * S_w (every harmonic of the gate folds down), its flicker
    part, slow against the gate, to duty^2 * S_fl. Returns (white, flicker)."""
    if not 0.0 < duty <= 1.0:
        raise NoiseError(f"duty {duty} outside (0, 1]")
    return duty * white, duty ** 2 * np.asarray(s_flicker, dtype=float)


def vctrl_to_phase(s_v, kvco_hz_per_v, f):
    """Free-running phase PSD of a ring whose control voltage carries noise of one-sided PSD s_v
    (V^2/Hz): phi = 2 pi K integral v dt, so S_phi(f) = (K / f)^2 * S_v(f)."""
    f = np.asarray(f, dtype=float)
    return (kvco_hz_per_v / f) ** 2 * np.asarray(s_v, dtype=float)


def edge_jitter_psd(sigma_t, f_edges, s_t_flicker=0.0):
    """One-sided PSD (s^2/Hz) of the timing error of a train of edges at f_edges per second:
    independent errors of rms sigma_t give a white 2 sigma_t^2 / f_edges (the variance spread
    over 0 .. f_edges / 2); a slow part s_t_flicker (s^2/Hz, at each offset) adds on."""
    return 2.0 * sigma_t ** 2 / f_edges + np.asarray(s_t_flicker, dtype=float)


def gate_edge_sigma(s_white, tau_s, i_drive):
    """Timing error of one switching gate: a white noise current of one-sided PSD s_white (A^2/Hz)
    at its switching point, integrated over the edge's duration tau_s, moves the edge by
    (charge) / (drive current): sigma_t^2 = (s_white / 2) * tau_s / i_drive^2."""
    return float(np.sqrt(0.5 * s_white * tau_s) / i_drive)


def gate_edge_flicker(s_flicker, tau_s, i_drive):
    """The slow (flicker) part of a gate's noise current moves each edge by i_fl * tau / I:
    S_t(f) = (tau / I)^2 * S_fl(f) (s^2/Hz)."""
    return (tau_s / i_drive) ** 2 * np.asarray(s_flicker, dtype=float)


def ssb_from_phase(s_phi):
    """L(f) = S_phi(f) / 2."""
    return 0.5 * np.asarray(s_phi, dtype=float)


def phase_from_ssb(l_lin):
    """S_phi(f) = 2 L(f): the inverse of ssb_from_phase."""
    return 2.0 * np.asarray(l_lin, dtype=float)


def time_from_ssb(l_lin, f0):
    """One-sided PSD (s^2/Hz) of the time offset of a clock at f0 whose SSB phase noise is L(f):
    S_t(f) = S_phi(f) / (2 pi f0)^2 = 2 L(f) / (2 pi f0)^2."""
    if not f0 > 0:
        raise NoiseError(f"clock frequency {f0} is not positive")
    return phase_from_ssb(l_lin) / (TWO_PI * f0) ** 2


def phase_from_time(s_t, f0):
    """S_phi(f) (rad^2/Hz) of a clock at f0 from its time offset's PSD S_t (s^2/Hz)."""
    if not f0 > 0:
        raise NoiseError(f"clock frequency {f0} is not positive")
    return np.asarray(s_t, dtype=float) * (TWO_PI * f0) ** 2


def as_vctrl(s_node, k_node_hz_per_v, kvco_hz_per_v):
    """A noise voltage of PSD s_node (V^2/Hz) at a node whose voltage moves the ring's frequency by
    k_node (Hz/V), as the voltage in series with the control input (gain kvco) that moves the
    frequency alike: s_node (k_node / kvco)^2."""
    if not (np.isfinite(k_node_hz_per_v) and np.isfinite(kvco_hz_per_v) and kvco_hz_per_v != 0):
        raise NoiseError(f"gains {k_node_hz_per_v} and {kvco_hz_per_v} Hz/V are not usable")
    return np.asarray(s_node, dtype=float) * (k_node_hz_per_v / kvco_hz_per_v) ** 2


def dbc(l_lin):
    """10 log10 L, in dBc/Hz."""
    return 10.0 * np.log10(np.asarray(l_lin, dtype=float))


# ---- integration -------------------------------------------------------------------------------

def log_grid(f_lo, f_hi, per_decade=50):
    """Offset frequencies from f_lo to f_hi, evenly spaced in log f."""
    if not 0 < f_lo < f_hi:
        raise NoiseError("need 0 < f_lo < f_hi")
    n = int(np.ceil(per_decade * np.log10(f_hi / f_lo))) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def integrate_loglog(f, psd):
    """Integral of psd over f, exact for a power law between neighbouring points (a straight
    line in log-log), as phase noise spectra are."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or f.size < 2:
        raise NoiseError("integration needs at least two points")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise NoiseError("a PSD to integrate must be finite and >= 0")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must increase")
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        k = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(k + 1.0) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (k + 1.0) * ((f1 / f0) ** (k + 1.0) - 1.0)
    return float(total)


def jitter_rms_s(f, l_lin, f0):
    """rms jitter (s) of a clock at f0 from its SSB phase noise L(f) over the band of f:
    sigma_t = sqrt(2 * integral L df) / (2 pi f0)."""
    return float(np.sqrt(2.0 * integrate_loglog(f, l_lin)) / (TWO_PI * f0))
