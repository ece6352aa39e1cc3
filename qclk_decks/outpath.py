"""The output path in transistors, held at one frequency: the deck and its running session,
shared by bench quad (the calibration's decisions and the figures before and after trim) and
bench conv_spread (the converters' duty and spacing at set codes).

Circuit, as qclk_core wires it (its own lines, read by decks.core_lines):
- first the detectors and comparators (decks.DETECTOR_BLOCK, in that order: under a mismatch
  sample they are the same draw as in bench det's deck, which starts with the same block);
- the filter (Xlpf, hold low), the bias (Xbias), the ring (Xring), the four converters (Xd2si on
  s1 with the ixt trim, Xd2sq on s3 with qxt and qdt, Xd2sf on s2, Xd2sd on s4) and the core's
  wire loads on vctrl, vbn, vbp and fbclk;
- the feedback converter drives what qclk_div presents to it (divider_load: the divider's first
  clock pair with its wires and cell 1's clock gates as capacitors; the rest of the divider drives
  only the PFD, which this deck does not hold);
- I and Q each drive the clock-tree root as in the loop (decks.iq_loads);
- every pin that the logic drives (en, hold, band0..2, det_en, chop, ixt0..5, qxt0..5,
  qdt0..5) from a kit inverter whose input comes from a source behind a resistor
  (decks.logic_driver), and the comparators' clock cmpclk the same way from a pulse source at
  the logic's 12.5 MHz while the calibration runs, held low (idle) otherwise;
- vctrl held through the filter's own network: a source referenced to vdd behind a kit resistor
  (VCTRL_R: res_high_po 5.73 x 2 um, about 0.15 kohm) into vctrl, where Xlpf's C2 sits and its
  R1-C1 branch (8 kohm, 24.4 pF) hangs, as in the loop. The transient starts from the DC
  operating point, so C1 starts at the source's value; after a step of the source about 2 % of the
  step (VCTRL_R against R1) reaches vctrl only as C1 follows (about 200 ns).
- supplies: vdd for the IP; vddl for the logic's drivers and the clock-tree roots, so that the
  IP's supply current is what vdd delivers.

The session (Bench) runs one transient in pipe mode (qclk_meas.pipe): stop, alter, resume, with
every node keeping its state. The maximum time step divides the row's period (step_for), so that
every cycle of the ring sees the same pattern of steps (docs/failures/loop-step-jitter.md); the
ring is held within TOLERANCE_HOLD of the row's frequency by secant steps on vctrl
(lock_frequency). Figures are taken from the edges of I and Q at vdd/2 (edges, figures_of):
duty of I and of Q, the spacing of Q's rising edge after I's and of its falling edge after I's,
in degrees of I's period, and their mean. After a change of codes, settle() measures one window
after another until the quantity asked for moves by less than its tolerance from one window to
the next (the converters' trim currents settle in a few nanoseconds), at most MAX_WINDOWS. Each
detector's own reading of its input (qclk_meas.detread) is reading(), over whole cycles of I:
what bench quad decides on; a duty detector's is its clock's mean at its input (INPUTS: the
core's i and q) at the chop state the bench has set, the quadrature detector's its drivers'
reading at their inputs (DRIVERS); both saved in every deck.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks import decks  # noqa: E402
from qclk_meas import detread, quad, spice, wave  # noqa: E402

WIDTH = 6
MID = 1 << (WIDTH - 1)
F_REF = 100e6
STEP_TARGET = 20e-12       # s: the maximum time step is the largest period / k not above this
TOLERANCE_HOLD = 1e-4      # the ring is held this close to the row's frequency (a step-pattern
                           # slip of one step every 140 cycles at 700 MHz, 80 at 400 MHz)
CMP_PERIOD = 80e-9         # the logic's comparator clock (reference / 8)
CMP_EDGE = 100e-12
VCTRL_R_LEN = 2.0          # um, res_high_po 5.73 um wide: about 0.15 kohm before vctrl
VCTRL_MIN = 0.5            # V, fast end of the usable control range
VCTRL_BELOW_VDD_MAX = 0.6  # V, slow end: vctrl = vdd - this
VCTRL_MID_BELOW_VDD = 0.9  # V, where a new band starts
SECANT_STEPS = 14          # a run under the rows' sample 8 at tt, 400 MHz ended 10 steps 0.12 % off
                           # (docs/failures/quad-hold-steps.md)
FIRST_SLOPE = 1.4          # 1/V: -(df/f)/dvctrl for the lock's first step (tt, 700 MHz)
SLOPE_WINDOW = (0.5, 2.0)  # a secant's slope is taken within these times FIRST_SLOPE (ff, 700
                           # MHz: 1.9 from two points 30 mV apart), else a step on FIRST_SLOPE
START_S = 8e-9             # first run: the ring starts and the bias settles
SETTLE_S = 3e-9            # after each change of vctrl or band
PERIOD_CYCLES = 3          # cycles of I a period is taken over
MAX_WINDOWS = 40           # settle(): cycles at most before it fails
DIV_CK_GATES_F = 6e-15     # cell 1's two flops on ck1 (and on ckb1): 3.7 um of 0.15 um gate
# (corner, MHz) -> (band, vctrl): where bench loop's open-loop preset puts that frequency on the
# drawn ring's extraction (its runs at each corner, 400 and 700 MHz, 2026-12-22 20:55 UTC); the
# secant steps of lock_frequency() start there; elsewhere START_BAND by frequency at
# vdd - VCTRL_MID_BELOW_VDD
START = {("tt", 400): (4, 0.881), ("tt", 700): (7, 0.875), ("ss", 400): (5, 0.849),
         ("ss", 700): (7, 0.744), ("ff", 400): (1, 1.003), ("ff", 700): (6, 0.994)}
START_BAND = {400: 4, 500: 5, 600: 6, 700: 7}
# the pins of the core that the logic drives, in the order the deck drives them
LOGIC_PINS = (["en", "hold", "band0", "band1", "band2", "det_en", "chop"]
              + [f"{p}{k}" for p in ("ixt", "qxt", "qdt") for k in range(WIDTH)])
# what each detector's reading is taken from (qclk_meas.detread): a duty detector's input, the
# clock whose mean it reads (the core's nets i and q, qclk_ddet's clk); the quadrature detector's
# two drivers' inputs (qclk_qdet's dpb and dnb, inner nets of the core's instance: dp is driven
# high while the first is low, dn while the second is); each detector's outputs into its
# comparator, and what it reads
INPUTS = {"ddi": "i", "ddq": "q"}
DRIVERS = {"qd": ("xqdet.dpb", "xqdet.dnb")}
DET_OUTS = {"ddi": ("ddip", "ddin", "cmpi"), "ddq": ("ddqp", "ddqn", "cmpq"),
            "qd": ("qdp", "qdn", "cmpqd")}
DET_KIND = {"ddi": "duty_mean", "ddq": "duty_mean", "qd": "quad"}
CORE_PARTS = ("Xlpf", "Xbias", "Xring", "Xd2si", "Xd2sq", "Xd2sf", "Xd2sd",
              "Cwvctrl", "Cwvbn", "Cwvbp", "Cwfbclk")


def step_for(f_hz, target=STEP_TARGET):
    """The maximum time step for a ring held at f_hz: the period divided by the smallest whole
    number that brings it to `target` or below."""
    if not f_hz > 0:
        raise ValueError(f"frequency {f_hz!r} is not positive")
    return (1.0 / f_hz) / np.ceil((1.0 / f_hz) / target - 1e-9)


def output_point():
    """(fout in MHz from SIGNOFF_FOUT_MHZ, N, N x 100 MHz). Raises when it is not set or needs a
    ratio outside 4..7."""
    f_mhz = float(os.environ.get("SIGNOFF_FOUT_MHZ", "0"))
    if f_mhz <= 0:
        raise spice.SimulationError("SIGNOFF_FOUT_MHZ is not set")
    n_div = int(round(f_mhz * 1e6 / F_REF))
    if not 4 <= n_div <= 7:
        raise spice.SimulationError(f"fout {f_mhz} MHz needs N = {n_div}, outside 4..7")
    return f_mhz, n_div, n_div * F_REF


def divider_load():
    """The feedback converter's load: qclk_div's first clock pair (qclk_div_inv 0.84/1.68 twice,
    the cell that qclk_div instantiates) with the pair's wires and cell 1's flop clock gates as
    capacitors (DIV_CK_GATES_F each)."""
    g = f"{DIV_CK_GATES_F * 1e15:g}f"
    return ("Xdivck1 fbclk dvckb1 vdd vss qclk_div_inv wn=0.84 wp=1.68\n"
            "Xdivck2 dvckb1 dvck1 vdd vss qclk_div_inv wn=0.84 wp=1.68\n"
            "Cwdvck1 dvck1 0 2f\nCwdvckb1 dvckb1 0 2f\n"
            f"Cgdvck1 dvck1 0 {g}\nCgdvckb1 dvckb1 0 {g}\n")


def logic_levels(band, codes, det_en, chop):
    """{pin: level} of every pin the logic drives, as LOGIC_PINS orders them."""
    ixt, qxt, qdt = codes
    lv = {"en": 1, "hold": 0, "det_en": int(det_en), "chop": int(chop)}
    lv.update(decks.code_levels("band", band, 3))
    for p, c in zip(("ixt", "qxt", "qdt"), codes):
        lv.update(decks.code_levels(p, c, WIDTH))
    return {p: lv[p] for p in LOGIC_PINS}


def cmp_clock(vdd, running):
    """The comparators' clock: the logic's kit inverter driven from a pulse source behind
    decks.LOGIC_R. The source is the inverter's input, so cmpclk is high while it is low."""
    return (f"V_lg_cmpclk lg_cmpclk 0 {cmp_pulse(vdd, running)}\n"
            f"R_lg_cmpclk lg_cmpclk lgi_cmpclk {decks.LOGIC_R:g}\n"
            f"X_lg_cmpclk lgi_cmpclk 0 0 vddl vddl cmpclk {decks.LOGIC_CELL}\n"
            "Cwcmpclk cmpclk 0 10f\n")


def cmp_pulse(vdd, running, delay=None):
    """The pulse of the comparators' clock source: running (rising edges of cmpclk every
    CMP_PERIOD from `delay`), or held high (cmpclk low: idle)."""
    if not running:
        return f"pulse({vdd:.4f} {vdd:.4f} 0 {CMP_EDGE:.3e} {CMP_EDGE:.3e} 1e-6 2e-6)"
    d = CMP_PERIOD / 2 if delay is None else delay
    low = CMP_PERIOD / 2 - CMP_EDGE
    return (f"pulse({vdd:.4f} 0 {d:.6e} {CMP_EDGE:.3e} {CMP_EDGE:.3e} {low:.6e} "
            f"{CMP_PERIOD:.6e})")


def deck(env, band, vctrl, codes=(MID, MID, MID), det_en=0, chop=0, title="qclk output path",
         saves=()):
    """The output path's deck (module docstring), trims at `codes` (ixt, qxt, qdt), the
    comparators' clock idle. The kit cells (the clock-tree root and the logic's inverter) are
    written into env['dir']. Saved: I and Q (the duty detectors' inputs, INPUTS), vctrl, the
    quadrature detector's drivers' inputs (DRIVERS), and the nodes `saves` besides."""
    vdd = env["vdd"]
    work = env["dir"]
    cells = [decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", work),
             decks.kit_cell(decks.LOGIC_CELL, work)]
    text = f"{title}\n" + decks.header(env, cells)
    text += f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\nVddl vddl 0 {vdd:.5f}\n"
    # the IP: the detectors and comparators first (the same mismatch draw as in bench det)
    text += decks.core_lines(decks.DETECTOR_BLOCK)
    text += "Cwcmpi cmpi 0 5f\nCwcmpq cmpq 0 5f\nCwcmpqd cmpqd 0 5f\n"
    text += decks.core_lines(CORE_PARTS)
    text += divider_load()
    text += decks.iq_loads()
    # vctrl: a source referenced to vdd behind a kit resistor, into the filter's own network
    text += f"Vctl vctls vdd {vctrl - vdd:.6f}\n"
    text += (f"Xrctl vctls vctrl vss sky130_fd_pr__res_high_po_5p73 l={VCTRL_R_LEN:g}\n")
    # the logic's outputs
    text += decks.logic_drivers(logic_levels(band, codes, det_en, chop), vdd)
    text += cmp_clock(vdd, running=False)
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    text += decks.TRAN_OPTIONS + "\n"
    nodes = ["i", "q", "vctrl"] + [n for pair in DRIVERS.values() for n in pair] + list(saves)
    text += ".save " + " ".join(f"v({n})" for n in nodes) + "\n.end\n"
    return text


def figures_of(ir, i_f, qr, qf):
    """Figures of whole cycles of I, each from one rising edge of I to the next (ir: n + 1
    rising edges for n cycles, n >= 1): in each cycle, I's falling edge and Q's rising edge that
    lie inside it, and Q's first falling edge after that rising edge (within a period). Returns
    the means over the cycles of: duty_i and duty_q (% of the cycle's period), rise and fall (the
    spacing of Q's rising edge after I's rising edge, and of Q's falling edge after I's falling
    edge, in degrees of the period), space (their mean) and qerr (|space - 90|). Raises
    wave.MeasurementError where the edges can't give them (too few, not one edge of each kind in
    a cycle, edges out of order)."""
    ir, i_f, qr, qf = (np.asarray(e, dtype=float) for e in (ir, i_f, qr, qf))
    for name, e in (("I rise", ir), ("I fall", i_f), ("Q rise", qr), ("Q fall", qf)):
        if e.ndim != 1 or not np.all(np.isfinite(e)):
            raise wave.MeasurementError(f"{name}: edge times are not a list of finite numbers")
    if ir.size < 2:
        raise wave.MeasurementError(f"I rise: {ir.size} edges, at least 2 needed")
    if np.any(np.diff(ir) <= 0):
        raise wave.MeasurementError("I's rising edges do not advance")
    rows = []
    for r0, r1 in zip(ir[:-1], ir[1:]):
        per = r1 - r0
        f = i_f[(i_f >= r0) & (i_f < r1)]
        q_r = qr[(qr >= r0) & (qr < r1)]
        if f.size != 1 or q_r.size != 1:
            raise wave.MeasurementError(
                f"the cycle of I at {r0:.6e} s holds {f.size} falling edges of I and "
                f"{q_r.size} rising edges of Q, not one of each")
        q_f = qf[(qf > q_r[0]) & (qf < q_r[0] + per)]
        if q_f.size != 1:
            raise wave.MeasurementError(f"{q_f.size} falling edges of Q within a period after "
                                        f"its rising edge at {q_r[0]:.6e} s")
        rows.append(((f[0] - r0) / per, (q_f[0] - q_r[0]) / per,
                     360.0 * (q_r[0] - r0) / per, 360.0 * (q_f[0] - f[0]) / per))
    duty_i, duty_q, rise, fall = np.mean(np.array(rows), axis=0)
    return {"duty_i": 100 * duty_i, "duty_q": 100 * duty_q, "rise": rise, "fall": fall,
            "space": 0.5 * (rise + fall), "qerr": quad.quad_error_deg(rise, fall)}


class Bench:
    """The running session of the output path's deck and the bench's time in it."""

    def __init__(self, env, session, step, band, codes=(MID, MID, MID), det_en=0, chop=0):
        self.env = env
        self.s = session
        self.step = step
        self.t = 0.0
        self.band = band
        self.levels = logic_levels(band, codes, det_en, chop)
        self.codes = tuple(codes)
        self.chop = int(chop)
        self.half = env["vdd"] / 2
        self.period = None
        self.last_rise = None
        self.n_meas = 0
        self.cmp_running = False
        self.windows = []

    def run(self, dt, first=False):
        t_next = self.t + dt
        self.s.run_to(t_next, first=(f"tran {self.step:.6e} 20u 0 {self.step:.6e}"
                                     if first else None))
        self.t = t_next

    def run_until(self, t_next):
        if t_next > self.t:
            self.run(t_next - self.t)

    def set_pins(self, levels):
        """Move the logic's outputs that change (decks.set_logic)."""
        vdd = self.env["vdd"]
        for pin, value in levels.items():
            if pin not in self.levels:
                raise spice.SimulationError(f"the logic drives no pin {pin}")
            if self.levels[pin] != int(value):
                self.s.cmd(decks.set_logic(pin, value, vdd))
                self.levels[pin] = int(value)

    def set_codes(self, ixt, qxt, qdt, chop):
        lv = {}
        for p, c in zip(("ixt", "qxt", "qdt"), (ixt, qxt, qdt)):
            lv.update(decks.code_levels(p, c, WIDTH))
        lv["chop"] = chop
        self.set_pins(lv)
        self.codes = (ixt, qxt, qdt)
        self.chop = int(chop)

    def set_band(self, band):
        self.set_pins(decks.code_levels("band", band, 3))
        self.band = band

    def set_vctrl(self, v):
        self.s.cmd(f"alter vctl dc = {v - self.env['vdd']:.6f}")

    def comparators(self, running, first=None):
        """Start the comparators' clock (its first rising edge half a period from now, or at
        about `first`) or hold it idle (low)."""
        if running == self.cmp_running:
            return
        delay = self.t + CMP_PERIOD / 2 if first is None else first - CMP_EDGE / 2
        if delay <= self.t:
            raise spice.SimulationError(f"the comparators' first edge {delay:.6e} s is past")
        pulse = cmp_pulse(self.env["vdd"], running, delay=delay)
        args = pulse[len("pulse("):-1].split()
        self.s.cmd(f"alter @v_lg_cmpclk[pulse] = [ {' '.join(args)} ]")
        self.cmp_running = running

    def meas(self, spec):
        self.n_meas += 1
        return self.s.meas(f"m{self.n_meas}", spec)

    def meas_if(self, spec):
        self.n_meas += 1
        return self.s.meas_if(f"m{self.n_meas}", spec)

    def edge(self, node, kind, t_from, n=1):
        """The n-th `kind` ('rise' or 'fall') crossing of vdd/2 by v(node) after t_from, or None
        when the transient has not reached it yet (qclk_meas.pipe.Session.crossing)."""
        self.n_meas += 1
        return self.s.crossing(f"m{self.n_meas}", node, self.half, kind, t_from, n)

    def integ(self, node, t0, t1):
        """The integral of v(node) over [t0, t1] (V s), ngspice's INTEG measure."""
        return self.meas(f"integ v({node}) from={t0:.9e} to={t1:.9e}")

    def reading(self, tag, t0, t1):
        """Detector `tag`'s own reading of its input over [t0, t1) (a whole number of its
        input's periods; qclk_meas.detread): a duty detector's its clock's mean at the chop
        state the bench has set on the pin, the quadrature detector's its drivers' reading; the
        transient has reached t1."""
        if self.t < t1:
            raise spice.SimulationError(f"a reading up to {t1:.6e} s asked at {self.t:.6e} s")
        try:
            if tag in INPUTS:
                return detread.mean_reading_from(self.integ, INPUTS[tag], t0, t1,
                                                 self.env["vdd"], self.levels["chop"])
            return detread.reading_from(self.edge, DET_KIND[tag], DRIVERS[tag], t0, t1,
                                        0.3 * self.period)
        except wave.MeasurementError as exc:
            raise spice.SimulationError(str(exc)) from exc

    def measure_period(self, cycles=PERIOD_CYCLES):
        """Run until `cycles` whole cycles of I after now have passed; return the period."""
        t_from = self.t
        self.run((cycles + 1.3) * self.period)
        t0 = t1 = None
        for _ in range(8):
            t0 = t0 or self.edge("i", "rise", t_from)
            t1 = self.edge("i", "rise", t_from, cycles + 1)
            if t1 is not None:
                break
            self.run(self.period)
        if t0 is None or t1 is None:
            raise spice.SimulationError(f"I does not run after {t_from:.6e} s")
        self.last_rise = t1
        return (t1 - t0) / cycles

    def window(self, cycles, not_before=None, from_last=False):
        """The edges of `cycles` whole cycles of I from the first rising edge of I after now (or
        after not_before; from_last: from the last rising edge that a window or period
        measurement found, so that windows run back to back), and Q's edges inside them: runs
        just past their end and returns (ir, i_f, qr, qf), numpy arrays of edge times (cycles + 1
        rising edges of I)."""
        if from_last:
            t0 = self.last_rise
        else:
            t_from = max(self.t, not_before or 0.0)
            k = np.ceil((t_from - self.last_rise) / self.period + 0.05)
            self.run_until(self.last_rise + (k + 0.3) * self.period)
            t0 = None
            for _ in range(4):
                t0 = self.edge("i", "rise", t_from)
                if t0 is not None:
                    break
                self.run(0.5 * self.period)
            if t0 is None:
                raise spice.SimulationError(f"no rising edge of I after {t_from:.6e} s")
        self.run_until(t0 + (cycles + 0.3) * self.period)
        # from before t0: a crossing within one time step after td is not found
        t_a = t0 - 0.3 * self.period
        ir = [self.edge("i", "rise", t_a, n) for n in range(1, cycles + 2)]
        if ir[-1] is None:
            self.run(0.5 * self.period)
            ir = [self.edge("i", "rise", t_a, n) for n in range(1, cycles + 2)]
        if any(e is None for e in ir):
            raise spice.SimulationError(f"I's rising edges after {t_a:.6e} s are missing")
        i_f = [self.edge("i", "fall", ir[0], n) for n in range(1, cycles + 1)]
        qr = [self.edge("q", "rise", ir[0], n) for n in range(1, cycles + 1)]
        qf = [self.edge("q", "fall", qr[0] if qr[0] else ir[0], n)
              for n in range(1, cycles + 1)]
        for name, e in (("I fall", i_f), ("Q rise", qr), ("Q fall", qf)):
            if any(x is None for x in e):
                raise spice.SimulationError(f"{name}: an edge after {ir[0]:.6e} s is missing")
        self.last_rise = ir[-1]
        return tuple(np.array(e) for e in (ir, i_f, qr, qf))

    def figures(self, cycles, not_before=None):
        try:
            return figures_of(*self.window(cycles, not_before))
        except wave.MeasurementError as exc:
            raise spice.SimulationError(f"edges of I and Q at {self.t:.6e} s: {exc}") from exc

    def cycles(self, n, not_before=None, from_last=False):
        """Figures of each of n whole cycles of I, back to back from the first rising edge of I
        after now (or after not_before, or from the last one found): a list of figures_of()
        dicts, one a cycle. self.windows holds each cycle's (start, end): I's rising edges."""
        ir, i_f, qr, qf = self.window(n, not_before, from_last)
        self.windows = [(float(ir[k]), float(ir[k + 1])) for k in range(n)]
        out = []
        for k in range(n):
            try:
                out.append(figures_of(ir[k:k + 2], i_f, qr, qf))
            except wave.MeasurementError as exc:
                raise spice.SimulationError(f"cycle of I at {ir[k]:.6e} s: {exc}") from exc
        return out

    def settle(self, key, tol, min_wait=0.0, lag=3, max_cycles=MAX_WINDOWS, batch=2):
        """Cycles of I one after another (the first min_wait after now, then `batch` at a time,
        back to back) until figure `key` ('duty_i', 'duty_q' or 'space') of a cycle lies within
        tol of the same figure `lag` cycles before (a tail that moves a little each cycle is not
        taken for settled, as a one-cycle difference could take it); returns (the figures of that
        cycle, the cycles taken, the move over the lag). Fails after max_cycles."""
        fig, n, moves = self.settle_all({key: tol}, min_wait, lag, max_cycles, batch)
        return fig, n, moves[key]

    def settle_all(self, tols, min_wait=0.0, lag=3, max_cycles=MAX_WINDOWS, batch=2):
        """As settle(), until every figure of tols ({key: tolerance}) lies within its tolerance
        of its value `lag` cycles before in the same cycle; returns (that cycle's figures, the
        cycles taken, {key: move over the lag})."""
        seen = []
        while len(seen) < max_cycles:
            seen += self.cycles(batch, self.t + min_wait if not seen else None,
                                from_last=bool(seen))
            for k in range(lag, len(seen)):
                moves = {key: abs(seen[k][key] - seen[k - lag][key]) for key in tols}
                if all(moves[key] < tol for key, tol in tols.items()):
                    return seen[k], k + 1, moves
        moves = {key: abs(seen[-1][key] - seen[-1 - lag][key]) for key in tols}
        raise spice.SimulationError(
            "still moving over " + f"{lag} cycles after {len(seen)} cycles at {self.t:.6e} s: "
            + ", ".join(f"{key} {moves[key]:.4g} (tolerance {tol})" for key, tol in tols.items()))


def next_vctrl(pts, f_want, slope=FIRST_SLOPE, window=SLOPE_WINDOW):
    """The next vctrl of the frequency hold from its points [(vctrl, f), ...] since the last
    band move: the secant through the last two where their slope -(df / f) / dvctrl lies within
    window times `slope`, else a step from the last point on `slope` (the ring's C1 branch
    follows each step for about 200 ns, so two points a few ns apart can show almost no change
    of f, whose secant would step far: ff, 700 MHz, make quad-beyond's draw 8, where 0.15 mV
    gave 0.001 MHz and the next step went 26 mV and 27 MHz away; docs/failures/quad-hold-steps.md)."""
    if not pts:
        raise ValueError("no point to step from")
    v1, f1 = pts[-1]
    if not (np.isfinite(v1) and np.isfinite(f1) and f1 > 0):
        raise ValueError(f"point {pts[-1]!r}")
    if len(pts) >= 2:
        v0, f0 = pts[-2]
        if v1 != v0:
            s_meas = -(f1 - f0) / (0.5 * (f0 + f1) * (v1 - v0))
            if window[0] * slope < s_meas < window[1] * slope:
                return v1 + (f_want - f1) * (v1 - v0) / (f1 - f0)
    return v1 + (f1 - f_want) / (slope * f1)


def lock_frequency(b, f_want, band, v, accept=None):
    """Secant steps on vctrl (and band moves) until I runs within TOLERANCE_HOLD of f_want;
    returns (band, vctrl, f). accept: where given, once SECANT_STEPS steps have not brought the
    ring within TOLERANCE_HOLD (the filter's C1 still following the steps can keep a secant
    step on either side), the last vctrl set is measured once more and taken if it is within
    accept of f_want (a bench that needs the row's frequency less closely than the time
    steps' pattern does); else, or without accept, it fails."""
    vdd = b.env["vdd"]
    vmax = vdd - VCTRL_BELOW_VDD_MAX
    pts = []
    seen = set()
    for _ in range(SECANT_STEPS):
        per = b.measure_period()
        b.period = per
        f = 1.0 / per
        pts.append((v, f))
        if abs(f / f_want - 1) < TOLERANCE_HOLD:
            return band, v, f
        v_new = next_vctrl(pts, f_want)
        seen.add(band)
        if v_new > vmax + 0.05 or v_new < VCTRL_MIN - 0.05:
            band = band - 1 if v_new > vmax else band + 1
            if not 0 <= band <= 7 or band in seen:
                raise spice.SimulationError(f"no band reaches {f_want / 1e6:.1f} MHz")
            v_new = vdd - VCTRL_MID_BELOW_VDD
            pts = []
            b.set_band(band)
        v = float(np.clip(v_new, VCTRL_MIN, vmax))
        b.set_vctrl(v)
        b.run(SETTLE_S)
    if accept is not None:
        per = b.measure_period()
        b.period = per
        f = 1.0 / per
        if abs(f / f_want - 1) < accept:
            return band, v, f
        pts.append((v, f))
    raise spice.SimulationError(f"the ring did not reach {f_want / 1e6:.1f} MHz in "
                                f"{SECANT_STEPS} steps (last {pts[-1][1] / 1e6:.2f} MHz)")


def start_point(corner, f_hz, vdd):
    """(band, vctrl) to start the lock from (START, else START_BAND at the mid-range)."""
    key = (corner, int(round(f_hz / 1e6)))
    if key in START:
        return START[key]
    return START_BAND.get(int(round(f_hz / 1e8)) * 100, 4), vdd - VCTRL_MID_BELOW_VDD
