"""Tests of the supply-step study's measurement and deck edit (studies/supply_step.py)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "studies"), str(ROOT / "benches")]
import loop  # noqa: E402
import supply_step as ss  # noqa: E402
from qclk_meas.spice import SimulationError  # noqa: E402
from qclk_meas.wave import MeasurementError  # noqa: E402

T = 10e-9
PS = 1e-12


def series(pre, post, locked=30 * PS, t0=50e-9):
    """Reference edges every T and offsets: `pre` edges at the locked phase, then the step a
    quarter period after the last of them, then the deviations `post` (s) from the locked
    phase."""
    n = pre + len(post)
    t = t0 + T * np.arange(n)
    e = np.full(n, locked)
    e[pre:] += np.asarray(post, dtype=float)
    return t, e, t[pre - 1] + 0.25 * T


# a bump with a known answer: peak +60 ps at the step's second edge, a final shift of +5 ps;
# from the final phase (35 ps) the deviations are 15, 55, 40, 20, 11, 9, 5, 0...: the last edge
# farther than 10 ps is the fifth
BUMP = np.array([20, 60, 45, 25, 16, 14, 10] + [5] * 60) * PS


def test_response_known_answer():
    t, e, t_step = series(100, BUMP)
    r = ss.response(t, e, t_step)
    assert r.locked_s == pytest.approx(30 * PS, abs=1e-15)
    assert r.peak_s == pytest.approx(60 * PS, abs=1e-15)
    assert r.peak_cycle == 2
    assert r.final_s == pytest.approx(35 * PS, abs=1e-15)
    assert r.shift_s == pytest.approx(5 * PS, abs=1e-15)
    assert r.settle_cycles == 5
    assert r.final_pp_s == pytest.approx(0.0, abs=1e-15)
    assert r.after_edges == len(BUMP)


def test_response_sign_and_scale():
    """The same bump negative and halved: the sign and the factor come through."""
    t, e, t_step = series(100, -0.5 * BUMP)
    r = ss.response(t, e, t_step)
    assert r.peak_s == pytest.approx(-30 * PS, abs=1e-15)
    assert r.shift_s == pytest.approx(-2.5 * PS, abs=1e-15)
    # from the final phase: 7.5, 27.5, 20, 10, 5.5 ps...: the last beyond 10 ps is the third
    assert r.settle_cycles == 3


@pytest.mark.parametrize("post,peak,cycle", [
    ([30, -50], -50, 2), ([-50, 30], -50, 1), ([-30, 50], 50, 2), ([50, -30], 50, 1)])
def test_response_picks_the_worst_in_either_order(post, peak, cycle):
    t, e, t_step = series(100, np.array(post + [0] * 50) * PS)
    r = ss.response(t, e, t_step)
    assert r.peak_s == pytest.approx(peak * PS, abs=1e-15)
    assert r.peak_cycle == cycle


def test_response_final_movement():
    """A tail still moving 4 ps over the final window: its mean and its movement."""
    t, e, t_step = series(100, np.concatenate([[40] * 10, 8 - 4 * np.linspace(0, 1, 40)]) * PS)
    r = ss.response(t, e, t_step, final_cycles=20)
    assert r.final_pp_s == pytest.approx(4 * PS * 19 / 39, rel=1e-9)
    assert r.settle_cycles == 10


def test_response_without_a_disturbance():
    t, e, t_step = series(100, np.zeros(50))
    r = ss.response(t, e, t_step)
    assert r.settle_cycles == 0 and r.peak_s == pytest.approx(0.0, abs=1e-18)


def test_response_takes_the_locked_phase_from_the_edges_before_the_step():
    """Edges before the pre window (an acquisition) do not enter the locked phase."""
    t, e, t_step = series(150, BUMP)
    e[:50] += 500 * PS
    r = ss.response(t, e, t_step)
    assert r.locked_s == pytest.approx(30 * PS, abs=1e-15)
    assert r.peak_s == pytest.approx(60 * PS, abs=1e-15)


def test_response_refuses_garbled_or_short_input():
    t, e, t_step = series(100, BUMP)
    bad_e = e.copy()
    bad_e[120] = np.nan
    back = t.copy()
    back[130] = back[129]
    cases = [(t, bad_e, t_step),                    # NaN
             (t[:-1], e, t_step),                   # lengths differ
             (back, e, t_step),                     # edges that do not advance
             (t[20:], e[20:], t_step),              # too few edges before the step
             (t[:130], e[:130], t_step),            # too few after it
             (t, e, t[-1] + T)]                     # no edge after the step
    for args in cases:
        with pytest.raises(MeasurementError):
            ss.response(*args)


def test_response_refuses_a_record_that_ends_before_settling():
    t, e, t_step = series(100, np.linspace(0, 200, 60) * PS)     # still moving at the end
    with pytest.raises(MeasurementError, match="before it settles"):
        ss.response(t, e, t_step)


def test_edge_offsets_known_answer():
    t_ref = 50e-9 + T * np.arange(10)
    t_out = T / 7
    dev = np.array([0, 0, 0, 40, -70, 20, 0, 0, 0, 0]) * PS
    # seven output edges per reference period, the one after each reference edge 230 ps late
    out = np.concatenate([r + 230 * PS + d + t_out * np.arange(7) for r, d in zip(t_ref, dev)])
    got = ss.edge_offsets(t_ref, np.sort(out), t_out, 230 * PS)
    assert got == pytest.approx(230 * PS + dev, abs=1e-16)
    # the centre picks the output edge near it, not the nearest to the reference edge
    got = ss.edge_offsets(t_ref, np.sort(out), t_out, 230 * PS + t_out)
    assert got == pytest.approx(230 * PS + t_out + dev, abs=1e-15)


def test_edge_offsets_refuses_an_ambiguous_pairing():
    t_ref = 50e-9 + T * np.arange(4)
    t_out = T / 7
    out = np.sort(np.concatenate([r + 0.45 * t_out + t_out * np.arange(7) for r in t_ref]))
    with pytest.raises(MeasurementError):
        ss.edge_offsets(t_ref, out, t_out, 0.0)
    with pytest.raises(MeasurementError):
        ss.edge_offsets(t_ref, np.array([]), t_out, 0.0)
    with pytest.raises(MeasurementError):
        ss.edge_offsets(t_ref, np.array([np.nan, 1e-9]), t_out, 0.0)
    with pytest.raises(ValueError):
        ss.edge_offsets(t_ref, out, 0.0, 0.0)


def test_supply_edges_follow_the_supply():
    t = np.linspace(0, 4e-9, 4001)
    vdd = np.interp(t, [0, 1e-9, 1.1e-9, 4e-9], [1.8, 1.8, 1.75, 1.75])
    # a 1.8 V ramp from 0.5 to 0.7 ns and 3.0 to 3.2 ns
    v = np.interp(t, [0, 0.5e-9, 0.7e-9, 2e-9, 2.2e-9, 3e-9, 3.2e-9, 4e-9],
                  [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    got = ss.supply_edges(t, v, vdd)
    # 0.9 V at 0.6 ns, 0.875 V at 3.0 + 0.2 * 0.875 / 1.8 ns
    assert got == pytest.approx([0.6e-9, 3.0e-9 + 0.2e-9 * 0.875 / 1.8], abs=1e-14)


DECK = "title\nVdd vdd 0 1.8000\nVddl vddl 0 1.8000\nXcore a vdd 0 qclk_core\n.end\n"


def test_step_deck_known_answer():
    out = ss.step_deck(DECK, 1.8, 2e-6)
    assert out.splitlines() == ["title", "Vdd vdd 0 pwl(0 1.8000 2.000000e-06 1.8000 "
                                "2.005000e-06 1.7500)", "Vddl vddl 0 1.8000",
                                "Xcore a vdd 0 qclk_core", ".end"]


def test_step_deck_refuses_a_deck_without_one_supply_line():
    for bad in (DECK.replace("Vdd vdd 0 1.8000\n", ""),
                DECK.replace("Vdd vdd 0 1.8000\n", "Vdd vdd 0 1.8000\nVdd vdd 0 1.8000\n"),
                DECK.replace("Vdd vdd 0 1.8000", "Vdd vdd 0 1.7000")):
        with pytest.raises(SimulationError):
            ss.step_deck(bad, 1.8, 2e-6)


def test_step_deck_on_bench_loops_deck(tmp_path):
    """bench loop's closed-loop deck: only its supply line changes, and no element is added."""
    env = {"header": "/h.spice", "netlist": "/c.spice", "vdd": 1.8, "corner": "tt",
           "dir": tmp_path}
    deck = loop.closed_loop_deck(env, 7, 3, 4, 0.856, 10e-9, 700e6, ["vctrl", "xlpf.nc1"],
                                 t_stop=3e-6)
    out = ss.step_deck(deck, 1.8, 2e-6)
    a, b = deck.splitlines(), out.splitlines()
    assert len(a) == len(b)
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert diff == [("Vdd vdd 0 1.8000", "Vdd vdd 0 pwl(0 1.8000 2.000000e-06 1.8000 "
                     "2.005000e-06 1.7500)")]


# ---- the whole measurement on a synthetic record ------------------------------------------------

def clock(t, rises, period, vdd_t, edge=100e-12):
    """A clock that rises at `rises` (its crossing of half the supply) with linear edges, high
    for half its period, scaled by the supply at each instant."""
    pts_t, pts_h = [0.0], [0.0]
    for r in rises:
        pts_t += [r - edge / 2, r + edge / 2, r + period / 2 - edge / 2, r + period / 2 + edge / 2]
        pts_h += [0.0, 1.0, 1.0, 0.0]
    return vdd_t * np.interp(t, pts_t, pts_h)


def synthetic_record(pre=130, post=150, bump=BUMP, i_gain=1.5):
    """Reference edges every T, the feedback 30 ps late and bumped after the step by `bump`, I
    230 ps late and bumped by i_gain times as much; the supply ramps from 1.8 to 1.75 V over
    5 ns a quarter period after the last edge before the step."""
    t_ref = 20e-9 + T * np.arange(pre + post)
    dev = np.zeros(pre + post)
    dev[pre:pre + len(bump)] = bump - bump[-1]
    dev[pre:] += bump[-1]
    t_step = t_ref[pre - 1] + 0.25 * T
    t = np.arange(0, t_ref[-1] + 0.5 * T, 25e-12)
    vdd = np.interp(t, [0, t_step, t_step + 5e-9, t[-1]], [1.8, 1.8, 1.75, 1.75])
    t_out = T / 7
    fb = t_ref + 30 * PS + dev
    out = np.concatenate([r + 230 * PS + i_gain * d + t_out * np.arange(7)
                          for r, d in zip(t_ref, dev)])
    d = {"time": t, "v(vdd)": vdd, "v(xcore.ref)": clock(t, t_ref, T, vdd),
         "v(fb)": clock(t, fb, T, vdd), "v(i)": clock(t, out, t_out, vdd),
         "v(xcore.vctrl)": np.full(t.shape, 0.856), "i(vdd)": np.zeros(t.shape)}
    return d, t_step


def test_measure_on_a_synthetic_record():
    d, t_step = synthetic_record()
    m = ss.measure(d, t_step, 7, 1.8, 30.0)
    fb, i = m["res"]["fb"], m["res"]["i"]
    assert fb.locked_s == pytest.approx(30 * PS, abs=0.2 * PS)
    assert fb.peak_s == pytest.approx(60 * PS, abs=0.2 * PS) and fb.peak_cycle == 2
    assert fb.shift_s == pytest.approx(5 * PS, abs=0.2 * PS) and fb.settle_cycles == 5
    assert i.locked_s == pytest.approx(230 * PS, abs=0.2 * PS)
    assert i.peak_s == pytest.approx(90 * PS, abs=0.2 * PS) and i.peak_cycle == 2
    assert i.shift_s == pytest.approx(7.5 * PS, abs=0.2 * PS)
    # from I's final phase: 22.5, 82.5, 60, 30, 16.5, 13.5, 7.5 ps: the sixth is the last beyond
    assert i.settle_cycles == 6
    assert m["pre"].locked == 1 and m["post"].locked == 1
    assert m["vdd"] == pytest.approx((1.8, 1.75), abs=1e-9)


def test_measure_refuses_a_record_without_the_step():
    d, t_step = synthetic_record()
    d["v(vdd)"] = np.full(d["time"].shape, 1.8)
    with pytest.raises(MeasurementError, match="recorded supply"):
        ss.measure(d, t_step, 7, 1.8, 30.0)


def test_measure_refuses_a_lock_other_than_bench_loops():
    d, t_step = synthetic_record()
    with pytest.raises(MeasurementError, match="static offset"):
        ss.measure(d, t_step, 7, 1.8, 45.0)


def test_measure_refuses_a_loop_not_locked_before_the_step():
    d, t_step = synthetic_record(pre=130)
    pre_t = 20e-9 + T * np.arange(280)
    fb = pre_t + 30 * PS + np.where(np.arange(280) < 130, 20 * PS * np.sin(np.arange(280)), 0)
    d["v(fb)"] = clock(d["time"], fb, T, d["v(vdd)"])
    with pytest.raises(MeasurementError, match="not locked before the step"):
        ss.measure(d, t_step, 7, 1.8, 30.0)


def table_of(bump, tmp_path):
    d, t_step = synthetic_record(bump=bump)
    m = ss.measure(d, t_step, 7, 1.8, 30.0)
    cells = tmp_path / "cells.spice"
    cells.write_text("* qclk_ring, extracted by Magic\n")
    figs = {"f_out_mhz": 700.0, "band": 7, "icp_code": 4, "model_settle_us": 0.89,
            "static_offset_ps": 30.0}
    env = {"corner": "tt", "netlist": str(cells)}
    return ss.table(m, {"first": (8.0, 600, 3000), "step": (1800.0, 2, 3)}, figs, env,
                    "the bench's run", "this run", 189)


def test_table_judges_the_target_on_the_worst_of_both(tmp_path):
    text, met = table_of(BUMP, tmp_path)           # feedback +60 ps, I +90 ps
    assert not met
    assert "| the project's target: peak within 50 ps | not met | not met |" in text
    assert "| peak excursion after the step (ps) | +60.0 | +90.0 |" in text
    assert "ring as extracted from its layout" in text
    assert "| the phase's movement over the last 20 edges (ps p-p) | 0.00 | 0.00 |" in text
    assert "| stepped closed-loop run: ngspice time points, Newton iterations, wall time | 2, 3, " \
           "30.0 minutes |" in text
    text, met = table_of(0.6 * BUMP, tmp_path)     # feedback +36 ps, I +54 ps
    assert not met and "| the project's target: peak within 50 ps | met | not met |" in text
    text, met = table_of(0.5 * BUMP, tmp_path)     # feedback +30 ps, I +45 ps
    assert met and "| the project's target: peak within 50 ps | met | met |" in text
