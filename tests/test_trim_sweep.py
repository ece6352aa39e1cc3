"""Tests of studies/trim_sweep.py's measurement: the per-cycle figures of a code step from edge
times with a known answer, the settling time of a known decay, and the inputs that must fail."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "studies")]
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


def test_settled_mean_waits_for_the_lag_and_averages_the_last_cycles():
    seen = [{"duty_i": 50.0 + d, "space": 90.0} for d in (0.5, 0.2, 0.03)]
    assert trim_sweep.settled_mean(seen, "duty_i", 0.01) is None      # 0.47 over 2 cycles
    seen += [{"duty_i": 50.006, "space": 90.0}, {"duty_i": 50.032, "space": 90.0}]
    # the last against two before: 50.032 against 50.03, within 0.01: mean of the last two
    m = trim_sweep.settled_mean(seen, "duty_i", 0.01)
    assert m["duty_i"] == pytest.approx(50.019) and m["space"] == pytest.approx(90.0)
    assert trim_sweep.settled_mean(seen[:2], "duty_i", 1.0) is None  # too few cycles
    # a two-cycle alternation of 0.02 settles with a lag of 2 and reads its middle
    alt = [{"duty_i": 50.0 + (0.02 if k % 2 else 0.0)} for k in range(6)]
    assert trim_sweep.settled_mean(alt, "duty_i", 0.01)["duty_i"] == pytest.approx(50.01)


class FakeBench:
    """Stands in for outpath.Bench: a 1 ns cycle, I's duty and the spacing following the
    codes with a one-cycle lag, every cycle's edges made from them."""

    def __init__(self):
        self.t, self.period, self.chop = 0.0, 1e-9, 0
        self.codes = (32, 32, 32)
        self.level = self.target()
        self.last = 0.0

    def target(self):
        ixt, qxt, qdt = self.codes
        return {"duty_i": 50 + 0.3 * (ixt - 32), "duty_q": 50 + 0.3 * (qxt - 32),
                "space": 90 + 0.5 * (qdt - 32) - 0.35 * (ixt - qxt)}

    def set_codes(self, ixt, qxt, qdt, chop):
        self.codes = (ixt, qxt, qdt)

    def _next(self):
        tgt = self.target()
        self.level = {k: tgt[k] + 0.1 * (self.level[k] - tgt[k]) for k in tgt}
        self.last += self.period
        self.t = self.last
        return dict(self.level, rise=0.0, fall=0.0, qerr=0.0)

    def cycles(self, n, not_before=None, from_last=False):
        if not_before is not None:
            while self.last < not_before:
                self._next()
        return [self._next() for _ in range(n)]

    def window(self, cycles, not_before=None):
        t0 = max(self.last, not_before or 0.0) + 0.2e-9
        ir, i_f, qr, qf = [], [], [], []
        for k in range(cycles + 1):
            c = self._next()
            r = t0 + k * self.period
            ir.append(r)
            if k < cycles:
                i_f.append(r + c["duty_i"] / 100 * self.period)
                q = r + (c["space"] - 90 + 90) / 360 * self.period
                qr.append(q)
                qf.append(q + c["duty_q"] / 100 * self.period)
        self.t = self.last = ir[-1]
        return tuple(np.array(e) for e in (ir, i_f, qr, qf))


def test_sweep_prints_every_code_and_the_coupling(capsys):
    trim_sweep.sweep(FakeBench(), ("xt", "qdt"))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert len([k for k in out if k.startswith("xt_duty_i_")]) == 64
    assert float(out["xt_duty_i_00"]) == pytest.approx(40.4, abs=0.01)
    assert float(out["qdt_space_63"]) == pytest.approx(105.5, abs=0.01)
    assert float(out["cpl_ixt_space"]) - float(out["cpl_mid_space"]) == pytest.approx(2.8, abs=0.01)


def test_settle_prints_the_steps(capsys):
    trim_sweep.settle(FakeBench(), ("xt",))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    # the steps of STEPS in turn, each with the three figures
    for a, b in zip((32,) + trim_sweep.STEPS[:-1], trim_sweep.STEPS):
        for fig in trim_sweep.FIGS:
            assert f"xt_{a:02d}_{b:02d}_{fig}_ns" in out
    assert float(out["xt_32_16_duty_i_final"]) == pytest.approx(45.2, abs=0.01)
    # 4.8 % decaying tenfold a cycle: within 0.01 % from the 3rd cycle (0.0048), 2.2 ns
    assert float(out["xt_32_16_duty_i_ns"]) == pytest.approx(2.2, abs=0.05)
    assert "noise_space" in out
