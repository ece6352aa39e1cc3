"""Tests of qclk_model.params (JSON round trip, bad input) and qclk_model.sim.LoopSim."""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from qclk_model.params import LoopParams, ParamsError  # noqa: E402
from qclk_model.sim import LoopSim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
T = 1e-8


def load(corner="tt"):
    return LoopParams.from_json(os.path.join(CASES, f"params_{corner}.json"))


# ---- params ------------------------------------------------------------------------------------
def test_json_round_trip(tmp_path):
    p = load("ss")
    p.to_json(tmp_path / "p.json")
    q = LoopParams.from_json(tmp_path / "p.json")
    assert q.to_dict() == p.to_dict()
    assert q.freq(3, 0.8) == pytest.approx(p.freq(3, 0.8), rel=1e-12)


def test_freq_through_table_points_and_sign():
    p = load()
    d = p.tuning[5]
    for v, f in zip(d["vctrl"], d["f"]):
        assert p.freq(5, v) == pytest.approx(f, rel=1e-9)
    assert p.kvco_local(5, 0.8) > 0                  # magnitude; f falls as vctrl rises
    assert p.freq(5, 0.8) > p.freq(5, 0.9)
    v = p.vctrl_for(6, 700e6)
    assert p.freq(6, v) == pytest.approx(700e6, rel=1e-6)
    assert p.vctrl_for(0, 700e6) is None             # band 0 does not reach 700 MHz at tt


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{corner: tt")
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "bad.json")
    d = load().to_dict()
    del d["c1"]
    (tmp_path / "short.json").write_text(json.dumps(d))
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "short.json")
    d = load().to_dict()
    d["tuning"]["2"]["f"] = list(reversed(d["tuning"]["2"]["f"]))   # f rising with vctrl
    (tmp_path / "rev.json").write_text(json.dumps(d))
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "rev.json")


# ---- LoopSim -------------------------------------------------------------------------------------
def run(sim, cycles, t0=0.0):
    offs, freqs = [], []
    for k in range(cycles):
        fb = sim.ref_edge(t0 + k * T)
        offs.append(fb[0] - (t0 + k * T) if fb else np.nan)
        freqs.append(sim.freq)
    return np.array(offs), np.array(freqs)


def test_held_vctrl_gives_fb_period_n_over_f():
    p = load()
    for ratio in (0, 3):
        sim = LoopSim(p)
        sim.set_codes(1, 1, 4, ratio, 3)
        edges = []
        for k in range(60):
            edges += sim.ref_edge(k * T)
        f = p.freq(4, p.hold_v)
        per = np.diff(edges[-20:])
        assert np.allclose(per, (4 + ratio) / f, rtol=1e-6)
        assert sim.vctrl == pytest.approx(p.hold_v, abs=1e-9)


def test_locked_start_holds_static_offset():
    p = load("ss")
    v = p.vctrl_for(6, 700e6)
    sim = LoopSim(p, vctrl0=v)
    sim.set_codes(1, 0, 6, 3, 3)
    offs, freqs = run(sim, 600)
    assert np.nanmean(offs[-50:]) == pytest.approx(p.static_offset_s, abs=0.2e-12)
    assert freqs[-1] == pytest.approx(700e6, rel=1e-5)


@pytest.mark.parametrize("corner,band,ratio", [("tt", 7, 3), ("tt", 0, 0), ("ff", 4, 3),
                                               ("ss", 2, 0)])
def test_acquires_from_hold_start(corner, band, ratio):
    """From the hold preset (a band-search start, up to 30 % off), the loop reaches lock."""
    p = load(corner)
    sim = LoopSim(p)
    sim.set_codes(1, 1, band, ratio, 3)
    run(sim, 50)
    f_start = sim.freq
    sim.set_codes(1, 0, band, ratio, 3)
    offs, freqs = run(sim, 600, t0=50 * T)
    n = 4 + ratio
    assert abs(f_start / (n * 100e6) - 1) > 0.03          # it really started off frequency
    assert np.mean(freqs[-100:]) == pytest.approx(n * 100e6, rel=1e-4)
    assert np.ptp(offs[-100:]) < 5e-12


def test_sign_ring_too_slow_pumps_vctrl_down():
    """A slow ring (vctrl above the lock point): fb falls behind, up wins, vctrl falls further
    than from the lock point (the same start phase); a fast ring: less far."""
    p = load()
    v = p.vctrl_for(5, 600e6)
    moves = {}
    for dv in (+0.05, 0.0, -0.05):
        sim = LoopSim(p, vctrl0=v + dv)
        sim.set_codes(1, 0, 5, 2, 3)
        run(sim, 20)
        moves[dv] = sim.vctrl - (v + dv)
    assert moves[+0.05] < moves[0.0] - 0.02 and moves[0.0] < moves[-0.05] - 0.02


def test_pump_current_scales_first_step():
    """The vctrl change over the first cycles goes as the pump code's current (factor 2)."""
    p = load()
    v = p.vctrl_for(5, 600e6) + 0.05
    moves = []
    for code in (3, 7):
        sim = LoopSim(p, vctrl0=v)
        sim.set_codes(1, 0, 5, 2, code)
        run(sim, 3)
        moves.append(v - sim.vctrl)
    assert moves[1] / moves[0] == pytest.approx(2.0, rel=0.1)


def test_en_low_gives_no_edges_and_bad_codes_fail():
    p = load()
    sim = LoopSim(p)
    sim.set_codes(0, 1, 3, 1, 3)
    assert all(sim.ref_edge(k * T) == [] for k in range(20))
    sim.set_codes(1, 1, 3, 1, 3)
    got = sum(len(sim.ref_edge(k * T)) for k in range(20, 40))
    assert got >= 12            # 450 MHz / 5 after the ring's 50 ns start
    with pytest.raises(ValueError):
        sim.set_codes(1, 0, 8, 1, 3)
    with pytest.raises(ValueError):
        sim.set_codes(1, 0, 3, 4, 3)
    with pytest.raises(ValueError):
        sim.ref_edge(0.0)                                   # time going backwards


def test_hold_keeps_pfd_reset_and_pump_idle():
    """Under hold the PFD is held reset (qclk_core drives its rst from hold): with a ring at
    less than half the wanted rate, every window ends with up and dn low and no reset pending,
    where a free PFD would hold up high; at the release the PFD starts from reset, and the
    first reference edge's up pulls vctrl down."""
    p = load()
    sim = LoopSim(p)
    sim.set_codes(1, 1, 0, 3, 3)         # band 0 at the hold voltage: about 330 MHz, N = 7
    ups = []
    for k in range(40):
        sim.ref_edge(k * T)
        ups.append(sim.up or sim.dn or sim._reset_pending)
        assert not any(e[2] == "reset" for e in sim._events)
    assert not any(ups)
    assert sim.vctrl == pytest.approx(p.hold_v, abs=1e-6)
    # release: nothing pumps until the next reference edge reaches the PFD
    v0 = sim.vctrl
    sim.set_codes(1, 0, 0, 3, 3)
    assert not (sim.up or sim.dn)
    sim.ref_edge(40 * T)
    assert sim.vctrl < v0 - 1e-4           # up first: the slow ring is pumped faster


def test_hold_drops_reset_under_way():
    """A reset of the PFD pending when hold rises is dropped with the rest of its state."""
    p = load()
    sim = LoopSim(p, vctrl0=p.vctrl_for(6, 700e6))
    sim.set_codes(1, 0, 6, 3, 3)
    sim.ref_edge(0.0)
    sim._push(sim.t + 1e-9, "reset")
    sim._reset_pending = True
    sim.up = sim.dn = True
    sim.set_codes(1, 1, 6, 3, 3)
    assert not (sim.up or sim.dn or sim._reset_pending)
    assert not any(e[2] == "reset" for e in sim._events)


def test_run_until_gap_keeps_fb_and_hold_acts():
    """A stopped reference (run_until): under hold the fb edges keep their period N/f; with hold
    low and no reference edge the PFD sees fb alone, dn pushes vctrl up, and setting hold in
    the gap brings vctrl back to the hold voltage. run_until before any edge fails."""
    p = load()
    sim = LoopSim(p)
    with pytest.raises(ValueError):
        sim.run_until(1e-9)
    sim.set_codes(1, 1, 4, 3, 3)
    edges = []
    for k in range(40):
        edges += sim.ref_edge(k * T)
    gap = sim.run_until(40 * T + 500e-9)              # held: the period stays N/f
    assert len(gap) > 20 and all(x < 40 * T + 500e-9 for x in gap)
    assert np.allclose(np.diff(gap), 7 / p.freq(4, p.hold_v), rtol=1e-6)
    assert gap[0] > edges[-1]
    sim.set_codes(1, 0, 4, 3, 3)                     # released, no reference edge
    v0 = sim.vctrl
    sim.run_until(40 * T + 700e-9)
    assert sim.vctrl > v0 + 0.01                     # dn alone: vctrl pushed up
    sim.set_codes(1, 1, 4, 3, 3)                     # held again within the gap
    sim.run_until(40 * T + 700e-9 + 20 * p.hold_tau_s)
    assert sim.vctrl == pytest.approx(p.hold_v, abs=1e-6)
