"""Tests of the ring bench's own measurements (benches/ring.py): measure, envelope_start, kvco_at.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import ring  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402


def wave_data(f, amp, t_stop=40e-9, n=40001, grow=None, offset=1.3):
    t = np.linspace(0, t_stop, n)
    a = amp * (np.ones_like(t) if grow is None else np.clip(t / grow, 0, 1))
    d = a * np.sin(2 * np.pi * f * t)
    data = {"time": t, "v(s1p)": offset + d / 2, "v(s1n)": offset - d / 2}
    for k in ring.NODES[2:]:
        data[k] = np.full_like(t, -1e-4 if k.startswith("i(") else 0.8)
    return data


def test_measure_known_frequency():
    f, sw, mean, cycles = ring.measure(wave_data(700e6, 0.8), 10e-9)
    assert f == pytest.approx(700e6, rel=1e-4)
    assert sw == pytest.approx(0.8, rel=0.02)      # peak of the differential swing
    assert cycles >= 19
    assert mean["i(vring)"] == pytest.approx(-1e-4)


def test_measure_factor_two():
    f1, *_ = ring.measure(wave_data(400e6, 0.8), 10e-9)
    f2, *_ = ring.measure(wave_data(800e6, 0.8), 10e-9)
    assert f2 / f1 == pytest.approx(2.0, rel=1e-4)


def test_measure_rejects_small_or_growing_swing():
    with pytest.raises(wave.MeasurementError):
        ring.measure(wave_data(700e6, 0.2), 10e-9)            # below MIN_SWING
    with pytest.raises(wave.MeasurementError):
        ring.measure(wave_data(700e6, 0.8, grow=40e-9), 10e-9)  # not settled


def test_measure_rejects_missing_samples():
    with pytest.raises(wave.MeasurementError):
        ring.measure(wave_data(700e6, 0.8), 50e-9)


def test_envelope_start_known_time():
    # swing grows linearly from en (5 ns) to full at 35 ns: 90 % is reached near 32 ns
    t = np.linspace(0, 120e-9, 120001)
    a = 0.8 * np.clip((t - 5e-9) / 30e-9, 0, 1)
    d = a * np.sin(2 * np.pi * 500e6 * t)
    data = {"time": t, "v(s1p)": 1.3 + d / 2, "v(s1n)": 1.3 - d / 2}
    ts = ring.envelope_start(data, 5e-9)
    assert ts == pytest.approx(27e-9, abs=1.5e-9)


def test_envelope_start_no_oscillation_fails():
    t = np.linspace(0, 120e-9, 12001)
    data = {"time": t, "v(s1p)": np.full_like(t, 1.7), "v(s1n)": np.full_like(t, 1.7)}
    with pytest.raises(wave.MeasurementError):
        ring.envelope_start(data, 5e-9)


def test_kvco_secant_and_order():
    v = [0.5, 0.7, 0.9, 1.1]
    f = [900e6, 700e6, 500e6, 300e6]
    assert ring.kvco_at(v, f, 600e6) == pytest.approx(-1e9)
    assert ring.kvco_at(v, f, 1000e6) is None
    # a rising curve in the other order gives the opposite sign
    assert ring.kvco_at(v[::-1], f, 600e6) == pytest.approx(1e9)


def test_band_overlaps_known_answer_and_gap_sign():
    fmins = {0: 300e6, 1: 400e6, 2: 520e6}
    fmaxs = {0: 440e6, 1: 500e6, 2: 700e6}
    ov = ring.band_overlaps(fmins, fmaxs)
    assert ov[0] == pytest.approx(100 * 40 / 420)
    assert ov[1] == pytest.approx(100 * (500 - 520) / 510)   # a gap is negative
    assert min(ov) < 0


def test_worst_is_picked_in_either_order_and_keeps_its_sign():
    assert ring.worst_magnitude([0.05, -0.17, 0.12]) == pytest.approx(-0.17)
    assert ring.worst_magnitude([0.12, -0.17, 0.05][::-1]) == pytest.approx(-0.17)
    assert ring.worst_magnitude([0.19, 0.02]) == pytest.approx(0.19)
    assert ring.worst_magnitude([0.02, 0.19]) == pytest.approx(0.19)
    with pytest.raises(wave.MeasurementError):
        ring.worst_magnitude([])


def test_supply_sensitivity_known_answer_and_sign():
    # +1 % supply raises 700 MHz by 0.7 MHz, -1 % lowers it by 0.7 MHz: 0.1 %/%
    assert ring.supply_sensitivity(699.3e6, 700e6, 700.7e6, 0.01) == pytest.approx(0.1)
    assert ring.supply_sensitivity(700.7e6, 700e6, 699.3e6, 0.01) == pytest.approx(-0.1)


# ---- start-up from the filter's power-up state (start_result, preset_settled) and the study ----

VDD = 1.8


def start_data(f=500e6, amp=0.5, t_on=100e-9, grow=20e-9, t_stop=600e-9, n=120001,
               v_end=0.92, tau=60e-9, parked=True, v0=VDD, creep=0.0):
    """en rises at ring.EN_RISE; vctrl falls from v0 to v_end (time constant tau) from t = 0;
    the swing is zero until t_on, then grows linearly to amp over grow, and then by creep (a
    share of amp) for each 100 ns more."""
    t = np.linspace(0, t_stop, n)
    a = amp * np.clip((t - t_on) / grow, 0, 1) * (1 + creep * np.clip(t - t_on, 0, None) / 100e-9)
    d = a * np.sin(2 * np.pi * f * t)
    on = t >= ring.EN_RISE
    data = {"time": t, "v(s1p)": 1.3 + d / 2, "v(s1n)": 1.3 - d / 2,
            "v(vctrl)": v_end + (v0 - v_end) * np.exp(-t / tau),
            "v(vbn)": np.where(on | (not parked), 0.7, 0.0),
            "v(vbp)": np.where(on, 1.0, VDD),
            "i(vring)": np.where(on, -3e-4, -1e-8), "i(vbias)": np.where(on, -1e-4, -2e-8),
            "i(vd2s)": np.full_like(t, -1e-4)}
    return data


def test_start_result_known_answer():
    r = ring.start_result(start_data(), VDD)
    # full swing 90 % reached 0.9 * 20 ns after the swing appears at 100 ns: 113 ns after en
    assert r["start_s"] == pytest.approx(100e-9 + 18e-9 - ring.EN_RISE, abs=2e-9)
    assert r["f_end_hz"] == pytest.approx(500e6, rel=1e-3)
    assert r["parked_ua"] == pytest.approx(0.03, rel=1e-3)
    assert r["vctrl_end_v"] == pytest.approx(0.92, abs=1e-4)
    assert r["vctrl_full_v"] == pytest.approx(0.92 + 0.88 * np.exp(-118e-9 / 60e-9), abs=5e-3)


def test_start_result_later_start_and_factor_two_frequency():
    early = ring.start_result(start_data(t_on=100e-9), VDD)
    late = ring.start_result(start_data(t_on=200e-9, f=1e9), VDD)
    assert late["start_s"] - early["start_s"] == pytest.approx(100e-9, abs=2e-9)
    assert late["f_end_hz"] / early["f_end_hz"] == pytest.approx(2.0, rel=1e-3)


def test_start_result_rejects_bad_starts():
    with pytest.raises(wave.MeasurementError):        # not parked while en is low
        ring.start_result(start_data(parked=False), VDD)
    with pytest.raises(wave.MeasurementError):        # vctrl not at vdd at the start
        ring.start_result(start_data(v0=1.2), VDD)
    with pytest.raises(wave.MeasurementError):        # the swing still growing at the end
        ring.start_result(start_data(creep=0.05), VDD)
    with pytest.raises(wave.MeasurementError):        # the ring never oscillates
        ring.start_result(start_data(amp=0.0), VDD)


def test_swing_settled_limit_and_sign():
    # a creep of c a 100 ns moves the settled peak by about c / 2 over the last 50 ns
    tol = ring.SWING_SETTLE_MAX
    data = start_data(creep=0.8 * tol, t_stop=300e-9, n=60001)
    assert ring.swing_settled(data, ring.EN_RISE) == pytest.approx(0.4 * tol, rel=0.3)
    with pytest.raises(wave.MeasurementError):
        ring.swing_settled(start_data(creep=2.4 * tol, t_stop=300e-9, n=60001), ring.EN_RISE)
    with pytest.raises(wave.MeasurementError):        # a shrinking swing fails too
        ring.swing_settled(start_data(creep=-2.4 * tol, t_stop=300e-9, n=60001), ring.EN_RISE)
    assert ring.swing_settled(start_data(), ring.EN_RISE) == pytest.approx(0.0, abs=tol / 10)
    with pytest.raises(wave.MeasurementError):        # too short to judge
        ring.swing_settled(start_data(t_stop=140e-9, n=28001), ring.EN_RISE)


def test_study_requested(monkeypatch):
    monkeypatch.delenv(ring.STUDY, raising=False)
    assert not ring.study_requested()
    monkeypatch.setenv(ring.STUDY, "1.0")
    assert ring.study_requested()
    monkeypatch.setenv(ring.STUDY, "0")
    assert not ring.study_requested()
    monkeypatch.setenv(ring.STUDY, "yes")
    with pytest.raises(ValueError):
        ring.study_requested()


def test_circuit_preset_and_converters():
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": VDD}
    plain, preset = ring.circuit(env, 5, full=False), ring.circuit(env, 5, preset=True,
                                                                  full=False)
    assert "Vctl " in plain and "Xlpf" not in plain
    assert "Xlpf vctrl hold vdd vss qclk_lpf" in preset and "Vctl " not in preset
    assert "Vhold hold 0 {vddb}" in preset
    for text in (plain, preset):
        # every stage loaded by a converter's input stage (the dummy), on the converters' supply
        for k in range(1, 5):
            assert f"Xd2s{k} s{k}p s{k}n vddc vss qclk_d2s_dum\n" in text
        assert "qclk_d2s_fb" not in text and "qclk_d2s_i" not in text
        assert "Vband0 band0 0 {1*vddb}" in text and "Vband1 band1 0 {0*vddb}" in text
    full = ring.ring_loads(full=True)
    assert full in ring.circuit(env, 5)                         # the default: four converters
    assert "qclk_d2s_dum" in full and "qclk_d2s_fb" in full and "qclk_d2s_i" in full
    assert " vddc vss qclk_d2s\n" in full                      # Q with both trims
    loads = [ln.split()[1] for ln in full.splitlines() if ln.startswith("Cl")]
    assert sorted(loads) == ["fbclk", "i", "q"]                # the dummy has no output
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": VDD}
    batch = ring.batch_deck(env, [(5, 1.8, 1.3, 20e-9, 20e-12)], "b", full=True)
    assert "qclk_d2s_i" in batch and "Clq q 0" in batch
    assert "qclk_d2s_i" not in ring.batch_deck(env, [(5, 1.8, 1.3, 20e-9, 20e-12)], "b")
    deck = ring.point_deck(env, 5, 1.8, 1.3, 0, 20e-9, 20e-12, "", "o.txt")
    assert "qclk_d2s_dum" in deck and "qclk_d2s_i" not in deck   # sweep runs: input stages


def test_batch_deck_alters_each_run_and_starts_each_from_the_kick():
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": VDD}
    runs = [(5, 1.8, 1.3, 20e-9, 20e-12), (6, 1.8, 0.9, 30e-9, 25e-12)]
    text = ring.batch_deck(env, runs, "sw_b5")
    assert "Vband0 band0 0 dc 1.800000" in text and "Vband1 band1 0 dc 0.000000" in text
    assert "Vctl vctls vdd dc -1.300000" in text
    assert ".ic v(s1p)=1.8000 v(s1n)=1.2000" in text
    ctl = text.split(".control")[1]
    # band 6 = 110: bit 0 low, bits 1 and 2 high; vctrl 0.9 V below vdd
    assert "alter vband0 dc = 0.000000" in ctl and "alter vband1 dc = 1.800000" in ctl
    assert "alter vctl dc = -0.900000" in ctl
    assert ctl.index("wrdata sw_b5_0.txt") < ctl.index("alter vctl") < ctl.index(
        "tran 2.5000e-11 3.0000e-08") < ctl.index("wrdata sw_b5_1.txt")
    with pytest.raises(ValueError):
        ring.batch_deck(env, [(5, 1.8, 1.3, 20e-9, 20e-12), (5, 1.782, 1.3, 20e-9, 20e-12)], "x")
    with pytest.raises(ValueError):
        ring.batch_deck(env, [], "x")


def test_sweep_guesses_follow_run_point_sequence():
    pred = [1000e6, 700e6, 490e6, 343e6]
    g = ring.sweep_guesses(pred)
    assert g[0] == pytest.approx(1000e6)
    assert g[1] == pytest.approx(0.95 * 0.8 * 1000e6)           # no ratio known yet
    assert g[2] == pytest.approx(0.95 * 700e6 * 0.7)
    assert g[3] == pytest.approx(0.95 * 490e6 * 0.7)
    assert ring.sweep_guesses(pred, first=1.3e9)[0] == pytest.approx(1.3e9)


def test_accepted_and_point_length():
    assert ring.accepted((700e6, 0.8, {}, 10), 700e6)
    assert not ring.accepted((700e6, 0.8, {}, 7), 700e6)         # too few cycles
    assert not ring.accepted((900e6, 0.8, {}, 12), 700e6)        # far faster than guessed
    t_settle, t_stop, step = ring.point_length(1e9)
    assert t_settle == pytest.approx(ring.SETTLE_MIN)
    assert t_stop == pytest.approx(ring.SETTLE_MIN + (ring.MEASURE_CYCLES + 1) * 1e-9)
    assert step == pytest.approx(1e-9 / ring.STEPS_PER_CYCLE)
    t_settle, _, step = ring.point_length(200e6)                # slow: capped step
    assert step == pytest.approx(ring.STEP_MAX)
    assert t_settle == pytest.approx(max(ring.SETTLE_CYCLES * 5e-9, ring.SETTLE_MIN))
    t_settle, _, _ = ring.point_length(100e6)                   # slower still: the cycles count
    assert t_settle == pytest.approx(max(ring.SETTLE_CYCLES * 10e-9, ring.SETTLE_MIN))
    assert ring.SETTLE_CYCLES * 10e-9 != ring.SETTLE_MIN


def write_study(folder, corner, figs, extra=""):
    d = folder / f"{corner}_start_study_1.0"
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()) + extra)


def study_figs(starts, run_us=0.6, step_ps=50):
    figs = {"start_run_us": run_us, "start_step_ps": step_ps}
    for b, s in enumerate(starts):
        figs.update({f"start_b{b}_us": s, f"start_vctrl_full_b{b}_v": 1.1,
                     f"start_f_end_b{b}_mhz": 300 + 100 * b})
    return figs


def test_study_table_known_answer_and_worst_in_both_orders(tmp_path):
    up = [0.2, 0.18, 0.16, 0.14, 0.12, 0.1, 0.08, 0.06]
    write_study(tmp_path, "tt", study_figs(up))
    write_study(tmp_path, "ss", study_figs(up[::-1]))
    write_study(tmp_path, "ff", study_figs([0.1] * 3 + [0.3] + [0.1] * 4))
    text = ring.study_table(ring.study_runs(tmp_path), "stamp.")
    assert "| 0 | 0.2000 | 1.100 | 300.0 | 0.0600 |" in text
    assert "tt: band 0, 0.2000 us; ss: band 7, 0.2000 us; ff: band 3, 0.3000 us." in text
    assert "run 0.60 us at a 50 ps maximum step" in text


def test_study_table_failed_band_and_missing_inputs(tmp_path):
    starts = [0.2] * 8
    figs = study_figs(starts)
    for k in ("start_b2_us", "start_vctrl_full_b2_v", "start_f_end_b2_mhz"):
        del figs[k]
    write_study(tmp_path / "a", "tt", figs, "# start_b2 failed: start-up, band 2: no swing\n")
    write_study(tmp_path / "a", "ss", study_figs(starts))
    write_study(tmp_path / "a", "ff", study_figs(starts))
    text = ring.study_table(ring.study_runs(tmp_path / "a"), "stamp.")
    assert "failed: start-up, band 2: no swing" in text
    # the same band missing without a failure line
    write_study(tmp_path / "b", "tt", figs)
    write_study(tmp_path / "b", "ss", study_figs(starts))
    write_study(tmp_path / "b", "ff", study_figs(starts))
    with pytest.raises(ValueError):
        ring.study_table(ring.study_runs(tmp_path / "b"), "stamp.")
    # a corner missing
    write_study(tmp_path / "c", "tt", study_figs(starts))
    write_study(tmp_path / "c", "ss", study_figs(starts))
    with pytest.raises(ValueError):
        ring.study_runs(tmp_path / "c")
    # a garbled figure line
    write_study(tmp_path / "d", "tt", study_figs(starts), "start_b0_us = 0.2x\n")
    write_study(tmp_path / "d", "ss", study_figs(starts))
    write_study(tmp_path / "d", "ff", study_figs(starts))
    with pytest.raises(ValueError):
        ring.study_runs(tmp_path / "d")
    # runs of different lengths at the corners
    write_study(tmp_path / "e", "tt", study_figs(starts, run_us=0.5))
    write_study(tmp_path / "e", "ss", study_figs(starts))
    write_study(tmp_path / "e", "ff", study_figs(starts))
    with pytest.raises(ValueError):
        ring.study_table(ring.study_runs(tmp_path / "e"), "stamp.")
    with pytest.raises(ValueError):
        ring.study_runs(tmp_path / "nothing")


def test_sweep_band_runs_a_point_again_alone_where_its_guess_was_off(monkeypatch, tmp_path):
    # the batch's second point runs at 900 MHz against a guess of 600: more than 1.25 times
    # faster, so it is run again alone from its measured frequency; the first is kept
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": VDD, "dir": tmp_path}
    truth = [700e6, 900e6]
    monkeypatch.setattr(ring, "run_batch", lambda e, runs, tag, full=False: [
        wave_data(f, 0.8, t_stop=r[3], n=int(r[3] / 5e-12)) for f, r in zip(truth, runs)])
    again = []

    def run_point(e, band, vddb, voff, f_guess, tag):
        again.append((band, round(voff, 6), f_guess, tag))
        return (f_guess, 0.8, {}, 1e-8, 1e-11, 1e-9)
    monkeypatch.setattr(ring, "run_point", run_point)
    out = ring.sweep_band(env, 3, [0.5, 0.7], [700e6, 600e6], "sw_b3")
    assert out[0][0] == pytest.approx(700e6, rel=1e-3)
    assert len(again) == 1 and again[0][0] == 3 and again[0][1] == pytest.approx(VDD - 0.7)
    assert again[0][2] == pytest.approx(900e6, rel=1e-3) and again[0][3] == "sw_b3_again1"
    assert out[1][0] == pytest.approx(900e6, rel=1e-3)


def test_supply_runs_one_batch_a_sign_at_the_shifted_supply(monkeypatch, tmp_path):
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": VDD, "dir": tmp_path}
    seen = {}

    def run_batch(e, runs, tag, full=False):
        assert full                                        # the four converters load the ring
        seen[tag] = runs
        return [wave_data(500e6 if tag == "vs_m" else 510e6, 0.8, t_stop=r[3], n=40001)
                for r in runs]
    monkeypatch.setattr(ring, "run_batch", run_batch)
    points = [(2, 0.8, 500e6, 20e-12), (5, 1.0, 600e6, 25e-12)]
    fm, fp = ring.supply_runs(env, points, -1), ring.supply_runs(env, points, 1)
    assert fm == pytest.approx([500e6, 500e6], rel=1e-3)
    assert fp == pytest.approx([510e6, 510e6], rel=1e-3)
    for tag, vddb in (("vs_m", 0.99 * VDD), ("vs_p", 1.01 * VDD)):
        (b0, v0, voff0, stop0, step0), (b1, *_rest) = seen[tag]
        assert (b0, b1) == (2, 5) and v0 == pytest.approx(vddb)
        assert voff0 == pytest.approx(VDD - 0.8)          # vctrl's offset below nominal vdd
        assert stop0 == pytest.approx(ring.VSUP_SETTLE + ring.MEASURE_CYCLES / 500e6)
        assert step0 == 20e-12


# ---- the bias's peaking, its AC run's control voltages and the start-up's current ----

def second_order(f, f0, zeta, k=0.2):
    s = 1j * f / f0
    return np.abs(k / (s * s + 2 * zeta * s + 1))


def test_peaking_known_answer():
    f = np.logspace(4, 10, 2401)
    zeta = 0.2
    pk, fpk, bw = ring.peaking(f, second_order(f, 100e6, zeta))
    want = -20 * np.log10(2 * zeta * np.sqrt(1 - zeta ** 2))      # 8.14 dB
    assert pk == pytest.approx(want, abs=0.02)
    assert fpk == pytest.approx(100e6 * np.sqrt(1 - 2 * zeta ** 2), rel=0.01)
    # -3 dB bandwidth of a second-order low-pass
    x = 1 - 2 * zeta ** 2
    assert bw == pytest.approx(100e6 * np.sqrt(x + np.sqrt(x * x + 1)), rel=0.01)


def test_peaking_none_and_factor_two():
    f = np.logspace(4, 10, 2401)
    pk, fpk, bw = ring.peaking(f, second_order(f, 50e6, 1.0))      # two real poles at 50 MHz
    assert pk == pytest.approx(0.0, abs=1e-9) and fpk == f[0]
    assert bw == pytest.approx(50e6 * np.sqrt(np.sqrt(2) - 1), rel=0.01)
    _, _, bw2 = ring.peaking(f, second_order(f, 100e6, 1.0))
    assert bw2 == pytest.approx(2 * bw, rel=0.01)


def test_peaking_rejects_garbled_input():
    f = np.logspace(4, 10, 100)
    with pytest.raises(wave.MeasurementError):
        ring.peaking(f, np.ones_like(f))                     # never falls 3 dB
    with pytest.raises(wave.MeasurementError):
        ring.peaking(f[::-1], second_order(f, 1e8, 0.5))     # frequencies not rising
    bad = second_order(f, 1e8, 0.5); bad[5] = np.nan
    with pytest.raises(wave.MeasurementError):
        ring.peaking(f, bad)
    with pytest.raises(wave.MeasurementError):
        ring.peaking(f[:2], second_order(f[:2], 1e8, 0.5))
    z = second_order(f, 1e8, 0.5); z[0] = 0
    with pytest.raises(wave.MeasurementError):
        ring.peaking(f, z)


def test_ac_vctrl_interpolates_either_order_and_falls_back():
    pts = [(0.5, 900e6), (0.7, 700e6 + 100e6), (0.9, 600e6), (1.1, 400e6)]
    assert ring.ac_vctrl(pts, 700e6, 0.8) == pytest.approx(0.7 + 0.2 * (100 / 200))
    assert ring.ac_vctrl(pts[::-1], 700e6, 0.8) == pytest.approx(0.8)
    assert ring.ac_vctrl([(0.5, 500e6), (1.1, 300e6)], 700e6, 0.85) == pytest.approx(0.85)


def startup_data(i_on=300e-6, i_off=1e-12, t_off=20e-9, n=2001):
    t = np.linspace(0, 100e-9, n)
    i = np.where(t < t_off, i_on, i_off)
    d = {"time": t}
    shares = (0.1, 0.2, 0.3, 0.4)
    for v, sh in zip(ring.STARTUP_VECS, shares):
        d[v] = sh * i * (-1 if "pfet" in v else 1)
    return d


def test_startup_current_known_answer_and_missing():
    d = startup_data()
    assert ring.startup_current(d, 50e-9) == pytest.approx(1e-12, rel=1e-6)
    assert ring.startup_current(d, 0.0) == pytest.approx(0.2 * 300e-6, rel=0.02)
    assert ring.startup_peak(d, 0.0) == pytest.approx(300e-6)
    d.pop(ring.STARTUP_VECS[2])
    with pytest.raises(wave.MeasurementError):
        ring.startup_current(d, 50e-9)
    with pytest.raises(wave.MeasurementError):
        ring.startup_current(startup_data(), 200e-9)         # no samples left


def test_check_startup_off_limit():
    ring.check_startup_off(0.5 * ring.STARTUP_OFF_MAX, "x")
    with pytest.raises(spice.SimulationError):
        ring.check_startup_off(1.4e-6, "x")                  # the earlier start-up's standing current
    with pytest.raises(spice.SimulationError):
        ring.check_startup_off(float("nan"), "x")
