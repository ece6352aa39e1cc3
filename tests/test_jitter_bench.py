"""Tests of the measurement code of qclk_decks/jitter.py (the kick shifts, the trim nodes,
edges)."""
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qclk_decks import jitter  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402
from qclk_model import noise  # noqa: E402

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
.subckt qclk_d2s inp inn vbn xt0 xt1 xt2 xt3 xt4 xt5 dt0 dt1 dt2 dt3 dt4 dt5 out vdd vss
.ends
.subckt qclk_d2s_i inp inn vbn xt0 xt1 xt2 xt3 xt4 xt5 out vdd vss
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
    assert f"Xd2si s1p s1n vbn {mid} i vdd vss qclk_d2s_i\n" in text
    assert f"Xd2sq s3p s3n vbn {mid} {mid} q vdd vss qclk_d2s\n" in text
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


def loop_case():
    from qclk_model.params import LoopParams
    params = LoopParams.from_json(str(ROOT / "tests" / "cases" / "params_tt.json"))
    band, _ = jitter.start_point(params)
    return params, band


def test_free_running_noise_as_ring_phase_or_as_vctrl_gives_the_same_output():
    """The same free-running noise L(f), fed once as the ring's own phase noise (the 'vco'
    input, S_t = 2 L / (2 pi f0)^2) and once as vctrl noise through the ring's gain (S_v with
    (K / f)^2 S_v = S_phi = 2 L), gives the same output; the output's L is |E|^2 times L (E the
    loop's error transfer). A factor of 2 between L and S_phi on either path is seen."""
    params, band = loop_case()
    f = noise.log_grid(jitter.F_LO, jitter.F_HI, 20)
    h = jitter.transfers(params, band, 3, f)
    kvco = params.kvco_at(jitter.N_DIV, band)
    l_free = 1e-7 * (1e6 / f) ** 3 + 1e-10 * (1e6 / f) ** 2
    s_v = 2 * l_free * f ** 2 / kvco ** 2
    assert noise.ssb_from_phase(noise.vctrl_to_phase(s_v, kvco, f)) == pytest.approx(l_free,
                                                                                    rel=1e-9)
    out = jitter.output_phase_psd(h, {
        "ring": ("vco", noise.time_from_ssb(l_free, jitter.F_OUT)),
        "vctrl": ("vctrl", s_v)})
    assert out["ring"] == pytest.approx(out["vctrl"], rel=1e-6)
    assert noise.ssb_from_phase(out["ring"]) == pytest.approx(h["vco"] * l_free, rel=1e-9)
    assert np.all(np.abs(out["ring"] / (2 * out["vctrl"]) - 1) > 0.4)      # a factor 2 shows
    # far above the loop's band the loop leaves the ring's own noise nearly as it is
    hi = f > 20e6
    assert np.all(np.abs(h["vco"][hi] - 1) < 0.3)
    with pytest.raises(spice.SimulationError):
        jitter.output_phase_psd(h, {"x": ("nopath", s_v)})


BIAS_NET = """
.subckt qclk_bias vctrl en band0 band1 band2 vbn vbp vdd vss
Xbrp vbp enh brs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
Xbrt brs vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=4 m=4
Xbrl vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2
Xbrx vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xbru vbp enh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_vbp_buffer_noise_is_the_sum_of_its_devices_and_refuses_a_missing_one():
    vec = jitter.buffer_vectors(BIAS_NET)
    assert vec["Xbrt"] == "onoise.m.xbias.xbrt.msky130_fd_pr__nfet_01v8"
    assert vec["Xbrp"] == "onoise.m.xbias.xbrp.msky130_fd_pr__nfet_01v8_lvt"
    assert set(vec) == set(jitter.VBP_BUFFER)
    dens = {"Xbrt": 3e-8, "Xbrp": 1e-9, "Xbrl": 1e-8, "Xbrx": 2e-9, "Xbru": 0.0}
    data = {vec[k]: np.full(3, v) for k, v in dens.items()}       # V/rtHz, as ngspice writes
    total, shares = jitter.buffer_psd(data, vec)
    want = sum(v ** 2 for v in dens.values())
    assert total == pytest.approx(np.full(3, want), rel=1e-12)
    assert shares["Xbrt"][0] == pytest.approx(9e-16 / want, rel=1e-12)
    assert shares["Xbrt"][0] > shares["Xbrl"][0]
    del data[vec["Xbrl"]]
    with pytest.raises(spice.SimulationError):
        jitter.buffer_psd(data, vec)
    with pytest.raises(spice.SimulationError):
        jitter.buffer_vectors(BIAS_NET.replace("Xbrt ", "Xbrq "))


def test_vbp_gain_is_a_central_difference_of_either_sign():
    assert jitter.vbp_gain(690e6, 705e6, 0.890, 0.907) == pytest.approx(15e6 / 0.017, rel=1e-12)
    assert jitter.vbp_gain(705e6, 690e6, 0.890, 0.907) == pytest.approx(-15e6 / 0.017, rel=1e-12)
    # the same figures in the other order give the same gain
    assert jitter.vbp_gain(705e6, 690e6, 0.907, 0.890) == pytest.approx(15e6 / 0.017, rel=1e-12)
    with pytest.raises(wave.MeasurementError):
        jitter.vbp_gain(690e6, 705e6, 0.9, 0.9)
    with pytest.raises(wave.MeasurementError):
        jitter.vbp_gain(float("nan"), 705e6, 0.890, 0.907)


def ring_record(f_ring, t_stop, phase=0.0, vbp=0.85, steps=100):
    """A record as a vbp step run writes it: s1p - s1n a sine of f_ring, vbp its mean plus a
    ripple at twice the ring's frequency (which whole cycles average out)."""
    t = np.arange(0.0, t_stop, 1 / (f_ring * steps))
    x = 2 * np.pi * f_ring * t + phase
    return {"time": t, "v(s1p)": 1.4 + 0.2 * np.sin(x), "v(s1n)": 1.4 - 0.2 * np.sin(x),
            "v(vbp)": vbp + 0.01 * np.sin(2 * x)}


@pytest.mark.parametrize("f_ref", [700e6, 704.756e6, 560e6])
def test_vbp_step_record_gives_its_cycles_at_the_reference_period(f_ref):
    """A step run's record of the length vbp_window gives at least VBP_CYCLES whole cycles at
    any phase of the ring, for a ring at 700 MHz, at the ss reference run's 704.8 MHz with the
    step run at 718.3 MHz (its first edge 0.9 ns in: the record that gave 7 cycles in a fixed
    12 ns window), and for a slower ring (560 MHz, where the fixed window held 6.7 cycles);
    the step moving the ring by -5 to +2 %."""
    t_from, t_stop = jitter.vbp_window(1 / f_ref)
    assert jitter.vbp_window(2 / f_ref) == pytest.approx((2 * t_from, 2 * t_stop), rel=1e-12)
    for shift in (0.95, 1.0, 718.3 / 704.756, 1.02):
        f = f_ref * shift
        for phase in np.linspace(0, 2 * np.pi, 13)[:-1]:
            got, vbp = jitter.vbp_figures(ring_record(f, t_stop, phase, 0.85), t_from, "x")
            assert got == pytest.approx(f, rel=2e-4)
            assert vbp == pytest.approx(0.85, abs=2e-4)


def test_vbp_step_record_with_too_few_cycles_fails():
    t_from, t_stop = jitter.vbp_window(1 / 700e6)
    cut = t_from + (jitter.VBP_CYCLES - 0.5) / 700e6         # 7 whole cycles at most
    for phase in np.linspace(0, 2 * np.pi, 7)[:-1]:
        with pytest.raises(wave.MeasurementError, match="whole cycles"):
            jitter.vbp_figures(ring_record(700e6, cut, phase), t_from, "x")
    # a ring slower than the window allows: 560 MHz in the 700 MHz reference's window
    with pytest.raises(wave.MeasurementError, match="whole cycles"):
        jitter.vbp_figures(ring_record(560e6, t_stop, 0.0), t_from, "x")
    # a ring that stopped (no crossing at all)
    rec = ring_record(700e6, t_stop)
    rec["v(s1n)"] = rec["v(s1p)"] + 0.1
    with pytest.raises(wave.MeasurementError):
        jitter.vbp_figures(rec, t_from, "x")


def test_vbp_step_run_length_follows_the_period(tmp_path, monkeypatch):
    """The deck's stop time is vbp_window's for the period given, and the figures come from the
    record it wrote: a slower ring (560 MHz) is measured, not refused."""
    net = tmp_path / "cells.spice"
    net.write_text(CONVERTERS6)
    env = {"header": "h.spice", "netlist": str(net), "vdd": 1.8}
    period = 1 / 560e6
    t_from, t_stop = jitter.vbp_window(period)
    decks_seen = []

    def fake_run(text, folder, name, expect=()):
        decks_seen.append(text)
        m = re.search(r"^tran \S+ (\S+) 0 ", text, re.M)
        rec = ring_record(570e6, float(m.group(1)), 1.0, 0.8)
        cols = ["v(s1p)", "v(s1n)", "v(vbp)"]
        rows = np.column_stack([rec["time"]] + [rec[c] for c in cols])
        np.savetxt(pathlib.Path(folder) / expect[0], rows, header=" ".join(["time"] + cols),
                   comments="")
        return ""

    monkeypatch.setattr(jitter.spice, "run", fake_run)
    f, v = jitter.vbp_step_run(env, tmp_path, 6, 0.95, period, 3e-6, "vbpstep_hi")
    stop = float(re.search(r"^tran \S+ (\S+) 0 ", decks_seen[0], re.M).group(1))
    assert stop == pytest.approx(t_stop, rel=1e-3)
    assert "Ivbp 0 vbp dc 3.0000e-06" in decks_seen[0]
    assert f == pytest.approx(570e6, rel=2e-4)
    assert v == pytest.approx(0.8, abs=2e-4)


def test_ring_netlist_kind():
    sch = (ROOT / "analog" / "qclk_ring.spice").read_text()
    assert jitter.ring_is_extracted(sch) is False
    flat = (".subckt qclk_ring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss\n"
            "X0 xs1_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3\n"
            "X1 s1n s4n xs1_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3\n"
            "C0 s1p vss 1f\n.ends\n")
    assert jitter.ring_is_extracted(flat) is True
    # neither four stages nor stage 1's tail: fails
    with pytest.raises(spice.SimulationError):
        jitter.ring_is_extracted(flat.replace("xs1_tail", "t1"))
    with pytest.raises(spice.SimulationError):
        jitter.ring_is_extracted("* no ring here\n")
