"""Known-answer tests of the quadrature measurements (qclk_meas.quad), and of bench quad's
window means, preset targets, decision rules and run counts (benches/quad.py)."""
import numpy as np
import pytest

from qclk_meas import quad, wave
from qclk_meas.wave import MeasurementError


def clock(f, duty, delay, t_stop, step=0.5e-12, edge=40e-12, vdd=1.8):
    t = np.arange(0.0, t_stop, step)
    period = 1.0 / f
    phase = ((t - delay) / period) % 1.0
    tr = edge / period
    v = np.where(phase < tr, phase / tr,
                 np.where(phase < duty, 1.0,
                          np.where(phase < duty + tr, 1.0 - (phase - duty) / tr, 0.0)))
    return t, vdd * v


def edges(t, v, vdd=1.8):
    return wave.crossings(t, v, vdd / 2, "rise"), wave.crossings(t, v, vdd / 2, "fall")


def test_quadrature_spacing_of_rising_and_falling_edges():
    f = 700e6
    t, i = clock(f, 0.50, 0.0, 20e-9)
    # Q 92 deg after I on rising edges; its duty 48 %, so falling edges are 92 - 7.2 deg later
    _, q = clock(f, 0.48, 92 / 360 / f, 20e-9)
    ir, i_f = edges(t, i)
    qr, qf = edges(t, q)
    rise = quad.spacing_deg(ir, qr)
    fall = quad.spacing_deg(i_f, qf)
    assert rise == pytest.approx(92.0, abs=0.05)
    assert fall == pytest.approx(92.0 - 0.02 * 360, abs=0.05)
    assert quad.quad_error_deg(rise, fall) == pytest.approx(abs(0.5 * (92 + 84.8) - 90), abs=0.05)


def test_spacing_order_matters():
    f = 400e6
    t, i = clock(f, 0.5, 0.0, 30e-9)
    _, q = clock(f, 0.5, 0.25 / f + 10e-12, 30e-9)
    ir, _ = edges(t, i)
    qr, _ = edges(t, q)
    assert quad.spacing_deg(ir, qr) == pytest.approx(90 + 360 * 10e-12 * f, abs=0.05)
    assert quad.spacing_deg(qr, ir) == pytest.approx(270 - 360 * 10e-12 * f, abs=0.05)


def test_error_is_a_magnitude_either_way():
    assert quad.quad_error_deg(88.0, 89.0) == pytest.approx(1.5)
    assert quad.quad_error_deg(91.0, 92.0) == pytest.approx(1.5)
    assert quad.quad_error_deg(92.0, 91.0) == pytest.approx(1.5)


def test_missing_or_garbled_edges_fail():
    with pytest.raises(MeasurementError):
        quad.spacing_deg([0.0, 1e-9], [0.3e-9])               # too few periods
    with pytest.raises(MeasurementError):
        quad.spacing_deg([0, 1e-9, 2e-9, 3e-9, 4e-9], [0.2e-9, 2.2e-9, 3.2e-9])  # a gap
    with pytest.raises(MeasurementError):
        quad.spacing_deg([0, 1e-9, 2e-9, 3e-9], [0.2e-9, 0.3e-9, 1.2e-9, 2.2e-9])  # two in one
    with pytest.raises(MeasurementError):
        quad.spacing_deg([0, 2e-9, 1e-9, 3e-9], [0.2e-9, 1.2e-9, 2.2e-9])  # out of order
    with pytest.raises(MeasurementError):
        quad.quad_error_deg(float("nan"), 90.0)


# ---- bench quad's window means and presets (benches/quad.py) on an ngspice session ----------

import os  # noqa: E402
import shutil  # noqa: E402
import sys  # noqa: E402

sys.path[:0] = [os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")]
import quad as quad_bench  # noqa: E402
from qclk_meas import pipe, spice  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice not installed")

# a 700 MHz clock of 40 % duty with 20 ps edges, and the same shape inverted, at a 20 ps step:
# edges fall between time points, as the drivers' do in the bench
PULSE_DECK = """pulse deck
Va a 0 pulse(0 1.8 0.3n 20p 20p 0.5514286n 1.4285714n)
Ra a 0 1k
Vb b 0 pulse(1.8 0 0.3n 20p 20p 0.5514286n 1.4285714n)
Rb b 0 1k
.end
"""


def exact_mean(t0, t1, inverted=False, vdd=1.8, f=700e6, delay=0.3e-9, edge=20e-12,
               width=0.5514286e-9):
    t = np.linspace(t0, t1, 400001)
    period = 1.0 / f
    ph = np.where(t < delay, -1.0, (t - delay) % period)
    v = np.interp(ph, [0, edge, edge + width, 2 * edge + width, period],
                  [0, vdd, vdd, 0, 0])
    v = np.where(ph < 0, 0.0, v)
    if inverted:
        v = vdd - v
    return float(np.trapezoid(v, t) / (t1 - t0))


@needs_ngspice
def test_window_mean_is_the_exact_mean_of_a_clock(tmp_path):
    with pipe.Session(PULSE_DECK, tmp_path, "pulse") as s:
        s.cmd(spice.control_header())
        b = quad_bench.Bench({"vdd": 1.8}, s, 20e-12)
        b.period = 1.0 / 700e6
        b.run(3.1234e-9, first=True)
        t0, t1 = b.span(2)
        assert t1 - t0 == pytest.approx(2 / 700e6, rel=1e-9)
        want_a = exact_mean(t0, t1)
        want_b = exact_mean(t0, t1, inverted=True)
        # the whole periods' means: 40 % of 1.8 V plus the edges' halves
        assert want_a == pytest.approx(1.8 * (0.5514286 + 0.02) / 1.4285714, abs=1e-4)
        got_a, got_b = b.avg("a", t0, t1), b.avg("b", t0, t1)
        assert got_a == pytest.approx(want_a, abs=0.1e-3)
        assert got_b == pytest.approx(want_b, abs=0.1e-3)
        # the differential, as the residual takes it: well inside the comparator's 0.2 mV
        assert (got_a - got_b) == pytest.approx(want_a - want_b, abs=0.2e-3)
        # a window of half a period is not a whole period's mean: caught, not averaged away
        assert abs(b.avg("a", t0, t0 + 0.5 * b.period) - want_a) > 0.1
        with pytest.raises(spice.SimulationError):
            b.avg("a", t1, t0)                    # an empty or reversed window fails
        with pytest.raises(spice.SimulationError):
            b.avg("nosuchnode", t0, t1)


def test_preset_targets_take_out_the_drivers_dependence_on_their_load():
    g = quad_bench.G_DRIVER
    # settled values 0.93 (p) and 0.87 (n); first sections still at 0.60 and 1.20
    m = {"dp": (1 - g) * 0.93 + g * 0.60, "dn": (1 - g) * 0.87 + g * 1.20,
         "mp": 0.60, "mn": 1.20, "outp": 0.55, "outn": 1.25}
    t = quad_bench.preset_targets(m)
    assert t["p"] == pytest.approx(0.93, abs=1e-9)
    assert t["n"] == pytest.approx(0.87, abs=1e-9)
    # sides exchanged: the targets follow
    m2 = {"dp": m["dn"], "dn": m["dp"], "mp": m["mn"], "mn": m["mp"],
          "outp": m["outn"], "outn": m["outp"]}
    t2 = quad_bench.preset_targets(m2)
    assert (t2["p"], t2["n"]) == (pytest.approx(0.87), pytest.approx(0.93))


def test_residual_is_drivers_minus_outputs_with_its_sign():
    m = {"dp": 0.931, "dn": 0.869, "mp": 0.93, "mn": 0.87, "outp": 0.930, "outn": 0.870}
    assert quad_bench.residual(m) == pytest.approx(2e-3, abs=1e-9)
    m["outp"], m["outn"] = 0.870, 0.930                       # outputs the other way round
    assert quad_bench.residual(m) == pytest.approx(0.122, abs=1e-9)
    with pytest.raises(KeyError):
        quad_bench.residual({"dp": 0.9, "dn": 0.9})           # a missing mean fails


RUSAGE = """Total iterations = 735
Transient iterations = 732
Circuit Equations = 5
Transient timepoints = 367
Accepted timepoints = 367
Rejected timepoints = 4
Total analysis time (seconds) = 0.00966165
Transient analysis time = 0.00892285
Transient iterations for the last time point = 0
"""


def test_run_stats_read_ngspices_counts():
    st = quad_bench.run_stats(RUSAGE)
    assert st == {"tran_points": 367, "tran_rejected": 4, "tran_iterations": 732,
                  "tran_s": pytest.approx(0.00892285)}
    # a count missing or garbled fails, never reads as zero
    with pytest.raises(spice.SimulationError):
        quad_bench.run_stats(RUSAGE.replace("Transient timepoints = 367", ""))
    with pytest.raises(spice.SimulationError):
        quad_bench.run_stats(RUSAGE.replace("Transient iterations = 732", "Transient iterations = ?"))


@needs_ngspice
def test_run_stats_from_a_stopped_session(tmp_path):
    with pipe.Session(PULSE_DECK, tmp_path, "pulse") as s:
        b = quad_bench.Bench({"vdd": 1.8}, s, 20e-12)
        b.period = 1.0 / 700e6
        b.run(2e-9, first=True)
        b.run(1e-9)
        st = quad_bench.run_stats(s.cmd("rusage all"))
    # 3 ns at a 20 ps maximum step: at least 150 points
    assert 150 <= st["tran_points"] < 2000
    assert st["tran_iterations"] >= st["tran_points"]


def test_settled_value_is_the_mean_of_two_windows_targets():
    g = quad_bench.G_DRIVER
    # two windows whose drivers alternate by +-5 mV about a settled 0.91 / 0.87 V, RC at target
    w0 = {"dp": 0.915, "dn": 0.865, "mp": 0.915, "mn": 0.865, "outp": 0.9, "outn": 0.88}
    w1 = {"dp": 0.905, "dn": 0.875, "mp": 0.905, "mn": 0.875, "outp": 0.9, "outn": 0.88}
    v = quad_bench.settled_value(w0, w1)
    assert v["p"] == pytest.approx(0.91, abs=1e-9) and v["n"] == pytest.approx(0.87, abs=1e-9)
    assert quad_bench.settled_value(w1, w0) == pytest.approx(v)        # either order
    # the load correction enters each window: a first section 0.3 V low reads g*0.3 low
    w2 = dict(w0, dp=w0["dp"] - g * 0.3, mp=w0["mp"] - 0.3)
    assert quad_bench.settled_value(w2, w2)["p"] == pytest.approx(0.915, abs=1e-6)


def test_far_decisions_need_distance_beyond_the_moves_error():
    step = quad_bench.CODE_STEP_700_V
    near = {"dp": 0.9 + step, "dn": 0.9, "mp": 0.9, "mn": 0.9, "outp": 0.9 + step, "outn": 0.9}
    far = dict(near, dp=0.9 + 5 * step, outp=0.9 + 5 * step, mp=0.9 + 5 * step)
    assert not quad_bench.far_enough(near, 700e6)
    assert quad_bench.far_enough(far, 700e6)
    # the same target after a move of 1.5 V: 0.05 x 1.5 = 75 mV of possible error, not far
    moved = dict(far, outp=far["outp"] - 1.5)
    assert not quad_bench.far_enough(moved, 700e6)
    # sign does not matter; at 400 MHz the code step is smaller, so 5 of 700 MHz's steps is far
    neg = dict(far, dp=0.9, dn=0.9 + 5 * step, outp=0.9, outn=0.9 + 5 * step, mp=0.9,
               mn=0.9 + 5 * step)
    assert quad_bench.far_enough(neg, 700e6)
    assert quad_bench.far_enough(dict(near, dp=0.9 + 3 * step, outp=0.9 + 3 * step,
                                      mp=0.9 + 3 * step), 400e6)
    assert quad_bench.resid_max(700e6) == pytest.approx(0.5 * step)
    assert quad_bench.resid_max(400e6) == pytest.approx(0.5 * step * 4 / 7)
    assert quad_bench.window_periods(1 / 700e6) == 2 and quad_bench.window_periods(1 / 400e6) == 1


def test_same_draw_check_between_the_search_decks():
    """Q's duty on the second deck against the first's, I's on the third against the second's:
    a known answer, each side failing alone in both orders, and a garbled figure failing."""
    raw = {"duty_i": 51.20, "duty_q": 48.70}
    chk1 = {"duty_i": 50.02, "duty_q": 48.72}        # ixt found: I moved, Q did not
    chk2 = {"duty_i": 50.01, "duty_q": 50.03}        # qxt found: Q moved, I did not
    q, i = quad_bench.same_draw(raw, chk1, chk2)
    assert q == pytest.approx(0.02) and i == pytest.approx(-0.01)
    # a second deck whose Q runs 0.3 % off (another draw): fails, either sign
    for dq in (+0.3, -0.3):
        with pytest.raises(quad_bench.spice.SimulationError, match="Q's duty"):
            quad_bench.same_draw(raw, dict(chk1, duty_q=48.70 + dq), chk2)
    # the third deck's I off, either sign, with the second deck's Q fine
    for di in (+0.3, -0.3):
        with pytest.raises(quad_bench.spice.SimulationError, match="I's duty"):
            quad_bench.same_draw(raw, chk1, dict(chk2, duty_i=50.02 + di))
    # the swapped comparison (I's change taken from the wrong decks) would pass 1.18 %: caught
    with pytest.raises(quad_bench.spice.SimulationError, match="I's duty"):
        quad_bench.same_draw(raw, chk1, dict(chk2, duty_i=raw["duty_i"]))
    with pytest.raises(quad_bench.spice.SimulationError):
        quad_bench.same_draw(raw, dict(chk1, duty_q=float("nan")), chk2)
    with pytest.raises(KeyError):
        quad_bench.same_draw(raw, {"duty_i": 50.0}, chk2)
