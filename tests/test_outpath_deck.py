"""Tests of qclk_decks/outpath.py: the output path's deck (the core's own lines, no ideal element on
an IP net), the time step, and the cycle figures from edge times."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT]
from qclk_decks import decks, outpath  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402


def deck_text(tmp_path):
    env = {"dir": tmp_path, "header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    return outpath.deck(env, 6, 0.95, codes=(37, 32, 20), det_en=1, chop=0)


def test_step_divides_the_period_and_stays_under_the_target():
    for f in (400e6, 700e6, 704.2e6, 560e6):
        step = outpath.step_for(f)
        n = (1 / f) / step
        assert abs(n - round(n)) < 1e-9 and step <= outpath.STEP_TARGET * (1 + 1e-12)
    assert outpath.step_for(400e6) == pytest.approx(20e-12)
    assert outpath.step_for(700e6) == pytest.approx(1 / 700e6 / 72)
    with pytest.raises(ValueError):
        outpath.step_for(0)


def test_deck_starts_with_the_detector_block_in_order(tmp_path):
    text = deck_text(tmp_path)
    names = [ln.split()[0] for ln in text.splitlines() if ln[:1] == "X"]
    assert names[:len(decks.DETECTOR_BLOCK)] == list(decks.DETECTOR_BLOCK)
    for part in outpath.CORE_PARTS:
        line = decks.core_lines([part])
        assert line in text


def test_deck_has_no_ideal_element_and_the_logic_drives_every_pin(tmp_path):
    text = deck_text(tmp_path)
    for ln in text.splitlines():
        assert not re.match(r"^[SsWwBbEeGgFfHh]", ln), ln
    # sources sit only on supplies, the logic's driver inputs and vctrl's resistor
    nodes = set()
    for ln in text.splitlines():
        if ln[:1] in "VvIi":
            nodes.add(ln.split()[1])
    assert nodes == ({"vdd", "vss", "vddl", "vctls", "lg_cmpclk"}
                     | {f"lg_{p}" for p in outpath.LOGIC_PINS})
    # a code reaches its pins through the driver's inverted source: ixt = 37 = 0b100101
    assert "V_lg_ixt0 lg_ixt0 0 0\n" in text and "V_lg_ixt1 lg_ixt1 0 1.8000\n" in text
    assert "V_lg_det_en lg_det_en 0 0\n" in text


def cycles(per, n, duty_i, duty_q, rise_deg, fall_deg, t0=1e-9):
    ir = t0 + per * np.arange(n + 1)
    i_f = ir[:-1] + duty_i * per
    qr = ir[:-1] + rise_deg / 360 * per
    qf = i_f + fall_deg / 360 * per
    return ir, i_f, qr, qf


def test_figures_of_known_answer():
    f = outpath.figures_of(*cycles(1.4e-9, 3, 0.52, 0.49, 88.0, 93.0))
    assert f["duty_i"] == pytest.approx(52.0)
    assert f["duty_q"] == pytest.approx(52.0 + (93 - 88) / 3.6)
    assert f["rise"] == pytest.approx(88.0) and f["fall"] == pytest.approx(93.0)
    assert f["space"] == pytest.approx(90.5) and f["qerr"] == pytest.approx(0.5)
    # one cycle is enough; Q early (spacing below 90) reads below 90, not above
    g = outpath.figures_of(*cycles(2.5e-9, 1, 0.5, 0.5, 80.0, 80.0))
    assert g["space"] == pytest.approx(80.0) and g["qerr"] == pytest.approx(10.0)


def test_figures_of_bad_edges_fail():
    ir, i_f, qr, qf = cycles(1.4e-9, 3, 0.5, 0.5, 90.0, 90.0)
    with pytest.raises(wave.MeasurementError):
        outpath.figures_of(ir[:1], i_f, qr, qf)          # no whole cycle
    with pytest.raises(wave.MeasurementError):
        outpath.figures_of(ir, i_f[1:], qr, qf)          # a cycle without I's falling edge
    with pytest.raises(wave.MeasurementError):
        outpath.figures_of(ir, i_f, qr, qf[:-1])         # Q's last falling edge missing
    with pytest.raises(wave.MeasurementError):
        outpath.figures_of(ir[::-1], i_f, qr, qf)        # edges out of order
    with pytest.raises(wave.MeasurementError):
        outpath.figures_of(ir, i_f, [np.nan] * 3, qf)    # garbled


def test_logic_levels_cover_every_driven_pin_once():
    lv = outpath.logic_levels(5, (1, 62, 32), det_en=1, chop=1)
    assert list(lv) == outpath.LOGIC_PINS
    assert (lv["band0"], lv["band1"], lv["band2"]) == (1, 0, 1)
    assert lv["ixt0"] == 1 and lv["qxt0"] == 0 and lv["qxt5"] == 1 and lv["qdt5"] == 1
    assert lv["en"] == 1 and lv["hold"] == 0 and lv["det_en"] == 1 and lv["chop"] == 1


class _LockBench:
    """A ring whose frequency is `f(v)` of the last vctrl set (outpath.lock_frequency's view)."""

    def __init__(self, f_of_v):
        self.env = {"vdd": 1.8}
        self.f_of_v = f_of_v
        self.v = None
        self.n = 0

    def measure_period(self):
        self.n += 1
        return 1.0 / self.f_of_v(self.v, self.n)

    def set_vctrl(self, v):
        self.v = v

    def set_band(self, band):
        raise AssertionError("no band move expected")

    def run(self, dt):
        pass


def test_lock_frequency_secant_and_accept():
    # a straight line f = 700 MHz (1 - 1.4 (v - 0.95)): the secant lands on it
    b = _LockBench(lambda v, n: 700e6 * (1 - 1.4 * ((0.96 if v is None else v) - 0.95)))
    band, v, f = outpath.lock_frequency(b, 700e6, 6, 0.96)
    assert band == 6 and abs(f / 700e6 - 1) < outpath.TOLERANCE_HOLD and v == pytest.approx(0.95)
    # a ring that stays 1.2e-4 off whatever vctrl does: it fails without accept, and with an
    # accept of 1e-3 it is taken after the secant steps (one more measurement)
    off = _LockBench(lambda v, n: 700e6 * (1 + (1.2e-4 if n % 2 else -1.2e-4)))
    with pytest.raises(spice.SimulationError):
        outpath.lock_frequency(off, 700e6, 6, 0.95)
    off = _LockBench(lambda v, n: 700e6 * (1 + (1.2e-4 if n % 2 else -1.2e-4)))
    band, v, f = outpath.lock_frequency(off, 700e6, 6, 0.95, accept=1e-3)
    assert off.n == outpath.SECANT_STEPS + 1 and abs(f / 700e6 - 1) < 1e-3
    far = _LockBench(lambda v, n: 700e6 * (1 + (2e-3 if n % 2 else -2e-3)))
    with pytest.raises(spice.SimulationError):
        outpath.lock_frequency(far, 700e6, 6, 0.95, accept=1e-3)


class _MeasSession:
    """Answers `meas tran` as ngspice does for a trig at / targ measure: the value rounded to
    7 digits, the targ and trig times beside it; out of interval past `t_end`. Its crossing() is
    qclk_meas.pipe.Session's own, on these answers."""

    from qclk_meas.pipe import Session as _Session
    crossing = _Session.crossing

    def __init__(self, crossings, t_end):
        self.crossings, self.t_end, self.specs = crossings, t_end, []

    def meas_if(self, name, spec):
        self.specs.append(spec)
        w = dict(x.split("=") for x in spec.split() if "=" in x)
        t_at, td, n = float(w["at"]), float(w["td"]), int(w.get("rise", w.get("fall")))
        later = [c for c in self.crossings if c > td]
        if len(later) < n or later[n - 1] > self.t_end:
            return None
        return float(f"{later[n - 1] - t_at:.6e}")


def test_edge_is_measured_from_its_start_to_better_than_7_digits_of_time():
    b = outpath.Bench({"vdd": 1.8}, None, 1e-11, 6)
    # crossings 1.4 ps apart beyond 7 digits of the absolute time (123.4567 ns)
    xs = [123.4567012e-9 + k * 1.428571e-9 for k in range(5)]
    b.s = _MeasSession(xs, 130e-9)
    e = b.edge("i", "rise", 123.0e-9, 2)
    assert e == pytest.approx(xs[1], abs=1e-15)
    assert abs(float(f"{xs[1]:.6e}") - xs[1]) > 1e-14      # what a `when` measure would give
    assert b.s.specs[-1].startswith("trig at=1.230000000e-07 targ v(i) val=0.9000")
    assert b.edge("q", "fall", 123.0e-9, 6) is None          # past the transient's end


class _Scripted(outpath.Bench):
    """A bench whose cycles come from a list (no ngspice session)."""

    def __init__(self, figs):
        self.figs = list(figs)
        self.t = 0.0

    def cycles(self, n, not_before=None, from_last=False):
        out, self.figs = self.figs[:n], self.figs[n:]
        return out


def test_settle_all_waits_for_every_figure_in_the_same_cycle():
    figs = [{"a": a, "b": b} for a, b in
            ((1.0, 5.0), (1.5, 5.0), (1.5, 5.5), (1.5, 5.5), (1.51, 5.51), (1.51, 5.51))]
    fig, n, moves = _Scripted(figs).settle_all({"a": 0.05, "b": 0.05}, lag=1)
    # a has settled at cycle 3 but b moves there; both lie within their tolerance at cycle 4
    assert n == 4 and fig == figs[3] and moves == {"a": 0.0, "b": 0.0}
    fig1, n1, m1 = _Scripted(figs).settle("a", 0.05, lag=1)
    assert n1 == 3 and m1 == 0.0
    with pytest.raises(outpath.spice.SimulationError):
        _Scripted([{"a": float(k), "b": 0.0} for k in range(8)]).settle_all(
            {"a": 0.5, "b": 0.5}, lag=1, max_cycles=6)


def test_the_read_nodes_are_the_detectors_own_nets_and_are_saved(tmp_path):
    from qclk_meas import netlist
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    subs = netlist.read_subckts([os.path.join(root, "analog", "qclk_qdet.spice")])
    core = {w.split()[0].lower(): w.split() for w in
            decks.core_lines(decks.DETECTOR_BLOCK).splitlines()}
    # the quadrature detector: each node the gate of its driver (dp's, then dn's), inside the
    # detector's own subcircuit
    assert set(outpath.DRIVERS) == {"qd"}
    p, n = outpath.DRIVERS["qd"]
    inst, net_p = p.split(".")
    _, net_n = n.split(".")
    assert inst in core and core[inst][-1] == "qclk_qdet"
    lines = {w[0]: w for w in subs["qclk_qdet"]}
    assert lines["XMdpn"][2] == net_p
    assert lines["XMdnn"][2] == net_n
    # the duty detectors: each read at the net on its clk port (its first), the core's i and q
    assert outpath.INPUTS == {"ddi": "i", "ddq": "q"}
    with open(os.path.join(root, "analog", "qclk_ddet.spice")) as fh:
        head = re.search(r"^\.subckt qclk_ddet (.*)$", fh.read(), re.M).group(1).split()
    assert head[0] == "clk"
    for tag, inst in (("ddi", "xddi"), ("ddq", "xddq")):
        assert core[inst][-1] == "qclk_ddet" and core[inst][1] == outpath.INPUTS[tag]
    text = deck_text(tmp_path)
    save = next(ln for ln in text.splitlines() if ln.startswith(".save "))
    for node in [x for pair in outpath.DRIVERS.values() for x in pair] + \
            list(outpath.INPUTS.values()):
        assert f"v({node})" in save.split()


class _IntegSession:
    """A session whose INTEG measures give a clock of mean `mean` V over any window, and which
    takes the logic's alter commands."""

    def __init__(self, mean):
        self.mean = mean
        self.specs, self.cmds = [], []

    def meas(self, name, spec):
        self.specs.append(spec)
        w = dict(x.split("=") for x in spec.split() if "=" in x)
        assert spec.split()[0] == "integ"
        return self.mean * (float(w["to"]) - float(w["from"]))

    def cmd(self, text):
        self.cmds.append(text)
        return ""


def test_a_duty_detectors_reading_is_its_inputs_mean_at_the_chop_the_bench_set():
    s = _IntegSession(0.9216)                    # 51.2 % of 1.8 V
    b = outpath.Bench({"vdd": 1.8}, s, 1e-11, 6)
    b.period = 1 / 700e6
    b.t = 200e-9
    t0, t1 = 100e-9, 100e-9 + 2 * b.period
    assert b.reading("ddi", t0, t1) == pytest.approx(51.2)
    assert s.specs[-1] == f"integ v(i) from={t0:.9e} to={t1:.9e}"
    assert b.reading("ddq", t0, t1) == pytest.approx(51.2)
    assert s.specs[-1].startswith("integ v(q) ")
    # the chop set on the pin (by the codes or by itself) inverts the reading about 50 %
    b.set_codes(32, 32, 32, 1)
    assert b.reading("ddi", t0, t1) == pytest.approx(48.8)
    b.set_pins({"chop": 0})
    assert b.reading("ddi", t0, t1) == pytest.approx(51.2)
    # a reading past the transient, or a garbled mean, fails
    with pytest.raises(spice.SimulationError):
        b.reading("ddi", t0, 300e-9)
    s.mean = 2.5
    with pytest.raises(spice.SimulationError):
        b.reading("ddi", t0, t1)


def test_next_vctrl_takes_a_secant_within_the_window_only():
    # two points on f = 700 MHz (1 - 1.4 (v - 0.95)): the secant lands on 0.95
    line = lambda v: 700e6 * (1 - 1.4 * (v - 0.95))
    pts = [(0.96, line(0.96)), (0.955, line(0.955))]
    assert outpath.next_vctrl(pts, 700e6) == pytest.approx(0.95)
    assert outpath.next_vctrl(pts[::-1], 700e6) == pytest.approx(0.95)
    # ff, 700 MHz, draw 8: 0.15 mV apart, 0.001 MHz apart (a slope of 0.01 /V); the step is
    # taken on FIRST_SLOPE from the last point: (700.136 - 700) / 700.136 / 1.4 V up
    lag = [(0.85159, 700.135e6), (0.85174, 700.136e6)]
    want = 0.85174 + (700.136 - 700.0) / (700.136 * outpath.FIRST_SLOPE)
    assert outpath.next_vctrl(lag, 700e6) == pytest.approx(want)
    # one point: the same step; a slope of the wrong sign is not taken either
    assert outpath.next_vctrl(lag[1:], 700e6) == pytest.approx(want)
    wrong = [(0.95, 700e6), (0.96, 705e6)]
    assert outpath.next_vctrl(wrong, 700e6) == pytest.approx(0.96 + 5 / (705 * 1.4))


def test_next_vctrl_fails_on_a_garbled_point():
    with pytest.raises(ValueError):
        outpath.next_vctrl([], 700e6)
    with pytest.raises(ValueError):
        outpath.next_vctrl([(0.95, float("nan"))], 700e6)
