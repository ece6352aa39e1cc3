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


def test_decision_reads_above_at_chop_0_and_below_at_chop_1():
    bal = (50.12, 49.88)
    assert quad_bench.decision(50.20, bal, 0) == 1
    assert quad_bench.decision(50.00, bal, 0) == 0
    # at chop 1 the detector reads its input inverted: a 1 below the chop-1 balance point
    assert quad_bench.decision(49.80, bal, 1) == 1
    assert quad_bench.decision(50.00, bal, 1) == 0
    # the two balance points are not swapped: 50.00 lies between them, 0 in both chop states
    assert quad_bench.decision(50.00, bal[::-1], 0) == 1
    with pytest.raises(ValueError):
        quad_bench.decision(50.0, bal, 2)
    with pytest.raises(ValueError):
        quad_bench.decision(float("nan"), bal, 0)


def test_decisions_take_each_detectors_own_quantity_and_balance():
    fig = {"duty_i": 50.5, "duty_q": 49.5, "space": 91.0}
    bal = {"ddi": (50.0, 50.0), "ddq": (50.0, 50.0), "qd": (90.0, 90.0)}
    assert quad_bench.decisions(fig, bal, 0) == (1, 0, 1)
    assert quad_bench.decisions(fig, bal, 1) == (0, 1, 0)
    # a balance point that puts I's duty below it flips only I's decision
    bal2 = dict(bal, ddi=(50.6, 50.0))
    assert quad_bench.decisions(fig, bal2, 0) == (0, 0, 1)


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
