"""Known-answer tests of the quadrature measurements (qclk_meas.quad), and of bench quad's
decision rule and run counts (benches/quad.py)."""
import pytest

from qclk_meas import quad, wave
from qclk_meas.wave import MeasurementError

from clocks import trapezoid


def clock(f, duty, delay, t_stop, step=0.5e-12, edge=40e-12, vdd=1.8):
    return trapezoid(f, duty, t_stop, delay=delay, step=step, edge=edge, vdd=vdd)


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


import os  # noqa: E402
import sys  # noqa: E402

sys.path[:0] = [os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")]
import quad as quad_bench  # noqa: E402
from qclk_meas import spice  # noqa: E402


def test_decision_reads_the_drivers_reading_above_its_balance_point():
    # the reading holds the chop's inversion: the same rule at either chop state
    assert quad_bench.decision(50.20, 50.12) == 1
    assert quad_bench.decision(50.00, 50.12) == 0
    assert quad_bench.decision(89.90, 90.05) == 0
    assert quad_bench.decision(90.10, 90.05) == 1
    with pytest.raises(ValueError):
        quad_bench.decision(float("nan"), 50.0)
    with pytest.raises(ValueError):
        quad_bench.decision(50.0, None)


def test_search_balance_between_the_nearest_readings_on_either_side():
    # reading = 50 + 1.3 (duty - 50.2): the balance reading 50.0 lies at duty 50.2 - 1 / 1.3 * 0
    pairs = [(d, 50 + 1.3 * (d - 50.2)) for d in (44.0, 47.1, 48.4, 49.0, 49.3)]
    pairs += [(50.6, 50 + 1.3 * 0.4), (49.6, 50 + 1.3 * -0.6)]
    for ps in (pairs, pairs[::-1]):
        assert quad_bench.search_balance(ps, 50.0) == pytest.approx(50.2)
        assert quad_bench.search_balance(ps, 50.13) == pytest.approx(50.3)
    # at chop 1 the reading falls with the duty: the same point
    inv = [(d, 50 - 1.3 * (d - 51.4)) for d in (54.0, 51.6, 50.6, 51.1, 51.35)]
    assert quad_bench.search_balance(inv, 50.0) == pytest.approx(51.4)
    # every reading on one side: the line through the two nearest
    one = [(48.0, 47.4), (49.0, 48.7), (45.0, 43.5)]
    assert quad_bench.search_balance(one, 50.0) == pytest.approx(50.0)
    with pytest.raises(quad_bench.wave.MeasurementError):
        quad_bench.search_balance([(50.0, 50.1)], 50.0)
    with pytest.raises(quad_bench.wave.MeasurementError):
        quad_bench.search_balance([(50.0, 50.1), (50.2, 50.1)], 50.0)


def test_output_balances_per_search_from_the_trace():
    # a trace whose reading is the duty itself less 0.3 (I, Q) or the spacing (qdt) at chop 0,
    # and 100 less it at chop 1; the decisions follow the reading against a balance of 50 / 90
    rows = []
    state = quad_bench.quad_search.start()
    while not state.done:
        ixt, qxt, qdt, chop = state.codes()
        q = {0: 45 + 0.25 * ixt, 1: 46 + 0.25 * qxt, 2: 82 + 0.4 * qdt}
        y = {k: (v - 0.3 if chop == 0 else 100.3 - v) if k < 2 else
             (v if chop == 0 else 180 - v) for k, v in q.items()}
        bal = {0: 50.0, 1: 50.0, 2: 90.0}
        dec = [int(y[k] > bal[k]) for k in range(3)]
        read = quad_bench.quad_search.READS[quad_bench.quad_search.TRIMS[state.trim]]
        rows.append([ixt, qxt, qdt, chop] + dec + [f"{q[read]}", f"{y[read]}", f"{bal[read]}",
                                                    2, 1, 0.0])
        state = quad_bench.quad_search.step(state, *dec)
    ob = quad_bench.output_balances(rows)
    assert ob["ixt", 0] == pytest.approx(50.3) and ob["ixt", 1] == pytest.approx(50.3)
    assert ob["qdt", 0] == pytest.approx(90.0) and ob["qdt", 1] == pytest.approx(90.0)
    assert quad_bench.residual((ob["qxt", 0], ob["qxt", 1]), "ddq") == pytest.approx(0.3)


RUSAGE = """
Total iterations = 740
Transient iterations = 732
Transient timepoints = 367
Accepted timepoints = 363
Rejected timepoints = 4
Transient analysis time = 0.00892285
"""


def test_run_stats_read_ngspices_counts():
    assert quad_bench.run_stats(RUSAGE) == {"tran_points": 367, "tran_iterations": 732}
    # a count missing or garbled fails, never reads as zero
    with pytest.raises(spice.SimulationError):
        quad_bench.run_stats(RUSAGE.replace("Transient timepoints = 367", ""))
    with pytest.raises(spice.SimulationError):
        quad_bench.run_stats(RUSAGE.replace("Transient iterations = 732",
                                            "Transient iterations = ?"))


def test_mean_figures_over_cycles():
    got = quad_bench.mean_figures([{"a": 1.0, "b": 4.0}, {"a": 3.0, "b": 2.0}])
    assert got == {"a": 2.0, "b": 3.0}


def test_residual_is_the_mean_of_the_balance_points_less_the_target():
    assert quad_bench.residual((49.2, 50.9), "ddi") == pytest.approx(0.05)
    assert quad_bench.residual((50.9, 49.2), "ddq") == pytest.approx(0.05)
    assert quad_bench.residual((89.6, 90.0), "qd") == pytest.approx(-0.2)
    with pytest.raises(KeyError):
        quad_bench.residual((89.6, 90.0), "nodet")


def test_crossed_needs_the_other_side_by_the_margin():
    assert quad_bench.crossed(50.6, 49.8, 50.0, 0.1)
    assert quad_bench.crossed(49.4, 50.2, 50.0, 0.1)
    assert not quad_bench.crossed(50.6, 49.95, 50.0, 0.1)     # within the margin
    assert not quad_bench.crossed(50.6, 50.3, 50.0, 0.1)      # the same side
    assert not quad_bench.crossed(49.4, 49.7, 50.0, 0.1)


def test_settled_mean_takes_the_cycles_within_tolerance_of_the_last():
    figs = [{"duty_i": v} for v in (49.0, 49.6, 49.795, 49.8, 49.801)]
    ys = [48.0, 49.0, 50.1, 50.3, 50.2]
    assert quad_bench.settled_mean(figs, ys, "duty_i", 0.0005) == pytest.approx(50.2)
    assert quad_bench.settled_mean(figs, ys, "duty_i", 0.005) == pytest.approx(50.25)
    assert quad_bench.settled_mean(figs, ys, "duty_i", 0.008) == pytest.approx(50.2)
    assert quad_bench.settled_mean(figs, ys, "duty_i", 0.5) == pytest.approx((49 + 50.1 + 50.3
                                                                             + 50.2) / 4)
    with pytest.raises(ValueError):
        quad_bench.settled_mean(figs, ys[:-1], "duty_i", 0.01)


def test_alternating_finds_a_two_cycle_pattern_in_either_phase():
    # Q's duty at ff, 700 MHz, draw 2: 50.1546, 50.1206, 50.1549, ... in turn
    seq = [50.1671, 50.1249, 50.1546, 50.1206, 50.1549]
    figs = [{"duty_q": v} for v in seq]
    assert not quad_bench.alternating(figs[:4], "duty_q", 0.008)    # 50.1546 vs 50.1671
    assert quad_bench.alternating(figs, "duty_q", 0.008)
    # the pattern starting on its low cycle or on its high one
    for four in ((50.1206, 50.1549, 50.1209, 50.1552), (50.1549, 50.1206, 50.1552, 50.1209)):
        assert quad_bench.alternating([{"duty_q": v} for v in four], "duty_q", 0.008)
    # a tail that moves 0.03 a cycle does not repeat every other cycle; three cycles are too few
    assert not quad_bench.alternating([{"duty_q": 50.0 + 0.03 * k} for k in range(6)],
                                      "duty_q", 0.008)
    assert not quad_bench.alternating(figs[:3], "duty_q", 0.008)


def test_alternating_fails_on_a_garbled_figure():
    figs = [{"space": v} for v in (88.0, 88.02, float("nan"), 88.02)]
    with pytest.raises(ValueError):
        quad_bench.alternating(figs, "space", 0.04)
