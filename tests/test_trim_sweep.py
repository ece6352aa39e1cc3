"""Tests of benches/trim_sweep.py's measurement: the per-cycle figures of a code step from edge
times with a known answer, the settling time of a known decay, and the inputs that must fail."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]
import trim_sweep  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402


def edges(per_i, duty_i, per_q, duty_q, delay_q, n, t0=1e-9):
    """Edges of I (n + 1 rising) and Q (n + 1 rising), each a clock of its own period."""
    ir = t0 + per_i * np.arange(n + 1)
    i_f = ir[:-1] + duty_i * per_i
    qr = t0 + delay_q + per_q * np.arange(n + 1)
    qf = qr[:-1] + duty_q * per_q
    return ir, i_f, qr, qf


def test_cycle_figures_known_answer():
    per = 1.4e-9
    ir, i_f, qr, qf = edges(per, 0.52, per, 0.47, per / 4, 5)
    cyc = trim_sweep.cycle_figures(ir, i_f, qr, qf)
    assert len(cyc) == 4                     # the last cycle of I has no next rise of Q
    for k, c in enumerate(cyc):
        assert c["t"] == pytest.approx(ir[k])
        assert c["duty_i"] == pytest.approx(52.0)
        assert c["duty_q"] == pytest.approx(47.0)
        # rise 90 deg; fall: Q falls 0.47 + 0.25 of a period after I rises, I at 0.52
        assert c["space"] == pytest.approx(0.5 * (90.0 + 360 * (0.25 + 0.47 - 0.52)))


def test_cycle_figures_q_duty_over_its_own_period():
    # Q's period 2 % longer than I's (as while I's edges move after a step): Q's duty is over
    # Q's own cycle, so it reads 50 %, not 51 %
    ir, i_f, qr, qf = edges(1.4e-9, 0.5, 1.428e-9, 0.5, 0.35e-9, 3)
    cyc = trim_sweep.cycle_figures(ir, i_f, qr, qf)
    assert [round(c["duty_q"], 9) for c in cyc] == [50.0, 50.0]


def test_cycle_figures_bad_edges_fail():
    ir, i_f, qr, qf = edges(1.4e-9, 0.5, 1.4e-9, 0.5, 0.35e-9, 4)
    with pytest.raises(wave.MeasurementError):
        trim_sweep.cycle_figures(ir[:2], i_f, qr, qf)            # too few
    with pytest.raises(wave.MeasurementError):
        trim_sweep.cycle_figures(ir, i_f[1:], qr, qf)            # a cycle without I's fall
    with pytest.raises(wave.MeasurementError):
        trim_sweep.cycle_figures(ir[::-1], i_f, qr, qf)          # out of order


def decay(n, final, step, tau_cycles, per=1.0e-9, t_change=0.5e-9):
    """Cycles starting at t_change + 0.2 ns + k per whose figure decays from final + step."""
    return [{"t": t_change + 0.2e-9 + k * per,
             "duty_i": final + step * np.exp(-k / tau_cycles)} for k in range(n)], t_change


def test_settle_time_known_decay():
    # 1 % step decaying with one cycle: within 0.01 % from the first k with exp(-k) <= 0.01,
    # k = 5 (exp(-4) = 0.018); the cycle starts 0.2 ns + 5 ns after the change
    cyc, tc = decay(20, 50.0, 1.0, 1.0)
    ts, final, first = trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)
    assert ts == pytest.approx(5.2e-9)
    assert final == pytest.approx(50.0, abs=1e-6) and first == pytest.approx(1.0, abs=1e-6)
    # a step down reads the same time, a negative first distance
    cyc, tc = decay(20, 50.0, -1.0, 1.0)
    ts2, _, first2 = trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)
    assert ts2 == pytest.approx(ts) and first2 == pytest.approx(-1.0, abs=1e-6)
    # twice the time constant: about twice the time (k = 10: exp(-4.5) = 0.011 > 0.01)
    cyc, tc = decay(30, 50.0, 1.0, 2.0)
    assert trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)[0] == pytest.approx(10.2e-9)
    # settled from the first cycle
    cyc, tc = decay(10, 50.0, 0.005, 1.0)
    assert trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)[0] == pytest.approx(0.2e-9)


def test_settle_time_a_late_excursion_counts():
    cyc, tc = decay(20, 50.0, 1.0, 1.0)
    cyc[12]["duty_i"] += 0.05                       # out of tolerance again at cycle 12
    assert trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)[0] == pytest.approx(13.2e-9)


def test_settle_time_fails_when_not_settled_or_too_short():
    cyc, tc = decay(8, 50.0, 1.0, 10.0)             # still 0.5 % away at the end
    with pytest.raises(ValueError):
        trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)
    cyc, tc = decay(4, 50.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        trim_sweep.settle_time(cyc, "duty_i", tc, 0.01)
    cyc, tc = decay(10, 50.0, 0.0, 1.0)
    with pytest.raises(ValueError):                 # a cycle from before the change
        trim_sweep.settle_time(cyc, "duty_i", cyc[1]["t"], 0.01)


def test_codes_and_trims():
    assert trim_sweep.codes_for("xt", 7) == (7, 7, 32)
    assert trim_sweep.codes_for("qdt", 63) == (32, 32, 63)
    for bad in (("xt", 64), ("qdt", -1), ("ixt", 3)):
        with pytest.raises(ValueError):
            trim_sweep.codes_for(*bad)
    assert trim_sweep.trims_from_env({}) == ("xt", "qdt")
    assert trim_sweep.trims_from_env({"SIGNOFF_SWEEP": "qdt"}) == ("qdt",)
    for bad in ("dt", " , ", "xt,foo"):
        with pytest.raises(spice.SimulationError):
            trim_sweep.trims_from_env({"SIGNOFF_SWEEP": bad})
    with pytest.raises(spice.SimulationError):
        trim_sweep.main(["other"])
