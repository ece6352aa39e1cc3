"""Tests of the measurement code of benches/jitter.py (the kick shifts, the trim nodes, edges)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import jitter  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

T = 1 / 700e6


def clock_edges(n_half=200, drift=0.0):
    """Zero crossings of a clock of half period T/2 from 1 ns, with a slow drift of the period."""
    n = np.arange(n_half)
    return 1e-9 + n * (T / 2) + drift * n ** 2


def kicked_edges(ref, kicks, shifts, wobble=0.0):
    """The reference's crossings, each kick moving all later ones by its shift, with `wobble` ps
    of disturbance inside the skipped cycles after each kick."""
    out = ref.copy()
    for tk, d in zip(kicks, shifts):
        out = out + np.where(ref > tk, d, 0.0)
        near = (ref > tk) & (ref < tk + jitter.KICK_WIDTH + jitter.SKIP * T)
        out = out + np.where(near, wobble * 1e-12, 0.0)
    return out


def test_kick_shifts_found_with_both_signs():
    kicks = 1e-9 + T * np.array([8.1, 11.2, 14.3, 17.4, 20.5])
    shifts = np.array([3e-12, -2e-12, 0.5e-12, -4e-12, 1e-12])
    ref = clock_edges()
    got = jitter.kick_shifts(kicked_edges(ref, kicks, shifts, wobble=5.0), ref, kicks, T)
    assert got == pytest.approx(shifts, abs=1e-16)
    # in the other order of sizes too
    got = jitter.kick_shifts(kicked_edges(ref, kicks, shifts[::-1]), ref, kicks, T)
    assert got == pytest.approx(shifts[::-1], abs=1e-16)


def test_kick_shifts_do_not_see_the_reference_drift():
    kicks = 1e-9 + T * np.array([8.1, 11.2, 14.3])
    shifts = np.array([2e-12, 2e-12, 2e-12])             # all alike: the mean of the ISF
    ref = clock_edges(drift=3e-17)                        # the ring still settling
    got = jitter.kick_shifts(kicked_edges(ref, kicks, shifts), ref, kicks, T)
    assert got == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_refuse_unmatched_runs():
    kicks = 1e-9 + T * np.array([8.1, 9.0, 14.3])         # second kick inside the first's recovery
    ref = clock_edges()
    with pytest.raises(wave.MeasurementError):
        jitter.kick_shifts(kicked_edges(ref, kicks, [1e-12] * 3), ref, kicks, T)
    kicks = kicks[[0, 2]]
    with pytest.raises(wave.MeasurementError):            # a different ring (edges missing)
        jitter.kick_shifts(ref[:150], ref, kicks, T)
    with pytest.raises(wave.MeasurementError):            # a crossing a half cycle off
        jitter.kick_shifts(ref + np.where(ref > kicks[0], T / 2, 0), ref, kicks, T)


def test_kick_schedule_spreads_phases_and_keeps_spacing():
    times, nodes = jitter.kick_schedule(T)
    assert nodes.count("s1p") == jitter.KICKS_OUT
    assert nodes.count(jitter.TAIL_NODE) == jitter.KICKS_TAIL
    assert 20 <= len(times) <= 50
    assert np.all(np.diff(times) >= jitter.SPACING * T)
    fr = np.sort((times / T) % 1.0)
    assert np.unique(np.floor(fr * len(times))).size == len(times)   # one in each slice
    # each node's kicks spread over the cycle, not bunched in one part of it
    for node in ("s1p", jitter.TAIL_NODE):
        f = np.sort((times[[n == node for n in nodes]] / T) % 1.0)
        assert np.max(np.diff(np.concatenate((f, [f[0] + 1])))) < 0.2


CONVERTERS6 = """* the four converters, 6-bit trims
.subckt qclk_d2s inp inn xt0 xt1 xt2 xt3 xt4 xt5 dt0 dt1 dt2 dt3 dt4 dt5 out vdd vss
.ends
.subckt qclk_d2s_i inp inn xt0 xt1 xt2 xt3 xt4 xt5 out vdd vss
.ends
.subckt qclk_d2s_fb inp inn out vdd vss
.ends
.subckt qclk_d2s_dum inp inn vdd vss
.ends
"""


def test_ring_circuit_wires_the_four_converters(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(CONVERTERS6)
    env = {"header": "h.spice", "netlist": str(net), "vdd": 1.8}
    text = jitter.ring_circuit(env, 6, 0.95)
    mid = "vss vss vss vss vss vdd"
    assert f"Xd2si s1p s1n {mid} i vdd vss qclk_d2s_i\n" in text
    assert f"Xd2sq s3p s3n {mid} {mid} q vdd vss qclk_d2s\n" in text
    assert "Xd2sf s2p s2n fbclk vdd vss qclk_d2s_fb\n" in text
    assert "Xd2sd s4p s4n vdd vss qclk_d2s_dum\n" in text
    assert "dum " not in text.replace("qclk_d2s_dum", "")       # no dummy output any more
    # a netlist of the old converters only (or 5-bit trims) fails
    old = tmp_path / "old.spice"
    old.write_text(CONVERTERS6.split(".subckt qclk_d2s_i")[0])
    with pytest.raises(spice.SimulationError):
        jitter.ring_circuit(dict(env, netlist=str(old)), 6, 0.95)
    five = tmp_path / "five.spice"
    five.write_text(CONVERTERS6.replace(" xt5", "").replace(" dt5", ""))
    with pytest.raises(spice.SimulationError):
        jitter.ring_circuit(dict(env, netlist=str(five)), 6, 0.95)


def test_edge_times_of_a_trapezoid():
    vdd = 1.8
    t = np.linspace(0, 10e-9, 20001)
    ph = (t % 2e-9)
    rise, fall = 50e-12, 100e-12            # 0-100 % edges
    v = np.where(ph < rise, ph / rise, np.where(ph < 1e-9, 1.0,
                 np.where(ph < 1e-9 + fall, 1 - (ph - 1e-9) / fall, 0.0))) * vdd
    assert jitter.edge_times(t, v, vdd) == pytest.approx(0.6 * (rise + fall) / 2, rel=1e-3)
    with pytest.raises(wave.MeasurementError):
        jitter.edge_times(t, np.zeros_like(t), vdd)


def test_ring_phase_noise_counts_four_stages_and_each_device_once():
    """One load device (outp to vdd) with white noise S and a sine ISF at outp: four stages give
    L = 4 * Gamma_rms^2 * S / (2 q^2 w^2), Gamma_rms^2 = 1/2; a pair device (outp to tail) sees
    Gamma_outp - Gamma_tail."""
    x = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    isf = {"s1p": (x, np.sin(x) / 1e-14), jitter.TAIL_NODE: (x, np.zeros_like(x))}
    freq = np.logspace(3, 10, 36)
    s = 1e-22
    dev = {"XL": {"nodes": ["outp", "outp", "vdd", "vdd"], "x": x, "white": np.full(48, s),
                  "freq": freq, "psd": np.full((48, 36), s)}}
    f = np.array([1e6])
    lw, lf, per = jitter.ring_phase_noise(f, isf, 1e-14, dev)
    want = 4 * 0.5 * s / (2 * 1e-28 * (2 * np.pi * 1e6) ** 2)
    assert lw[0] == pytest.approx(want, rel=0.01)
    assert lf[0] == pytest.approx(0.0, abs=want * 1e-9)
    # a device between outp and the tail, whose ISF equals outp's, injects nothing
    isf[jitter.TAIL_NODE] = isf["s1p"]
    dev["XL"]["nodes"] = ["outp", "inn", "tail", "vss"]
    lw, _, _ = jitter.ring_phase_noise(f, isf, 1e-14, dev)
    assert lw[0] == pytest.approx(0.0, abs=want * 1e-9)
