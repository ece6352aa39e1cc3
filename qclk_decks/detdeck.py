"""Bench `det`'s deck and measurement: the output path's detectors and comparators on
transistors, and their balance points at chop 0 and chop 1, taken as the detectors' own readings
of their inputs (qclk_meas.detread).

Bench det's entry point, studies/det.py (main()), is run by signoff sim as a command bench at one
corner and one output frequency (SIGNOFF_FOUT_MHZ), once for each mismatch sample where the row
asks for samples (make det-pvt runs it outside the sign-off; no row reads its own runs). Cells:
qclk_detdec, qclk_ddet, qclk_qdet, qclk_cmp (the detector block), and qclk_d2s, qclk_d2s_i,
whose output inverters the stimulus copies. Bench quad calls balance() inside its own run
(benches share no results).

What is measured. Each detector's own reading of its input (qclk_meas.detread), the quantity
that its low-pass and comparator decide on:
- a duty detector (qclk_ddet, kind "duty_mean"): its clock drives an RC low-pass with no DC load
  directly, no gate reading it, so that its settled outp - outn is vdd (m - 1/2) at chop 0 and
  vdd (1/2 - m) at chop 1, m the clock's mean over vdd; the reading is the clock's mean at the
  detector's input (node i or q, INPUTS) over whole periods, 100 m % at chop 0 and 100 - 100 m
  at chop 1, the chop state the one the bench has set;
- the quadrature detector (qclk_qdet, kind "quad"): it ends in two drivers, dp and dn, into an RC
  low-pass with no DC load, so that its settled outp - outn is fixed by the shares of a period
  that dp and dn are driven high, which their inputs dpb and dnb give (DRIVERS: logic-level nodes
  that only the drivers' gates load); the drivers' reading is 90 + 90 (fp - fn) deg, taken after
  everything that reads the input's edges (the input gates' threshold, the chop's paths).
A detector's balance point here is its reading at which its comparator's decision flips once the
low-pass has settled, at chop 0 and at chop 1: a property of what comes after the reading (a
duty detector's low-pass, reference and exchange; the quadrature detector's drivers and
low-pass; the comparator), which does not depend on what edges reach the detector. Bench quad
takes the same readings in the output path, where the IP's detectors read the converters' own
edges, and decides against these points.

Circuit. First in the deck, before any other device, qclk_core's own lines of the detector block
(decks.core_lines(decks.DETECTOR_BLOCK): the shared decode, qclk_ddet on I and on Q, qclk_qdet,
the three comparators, in that order): ngspice draws each device's mismatch in the order of the
instances, and bench quad's deck starts with the same block, so that a mismatch sample is the
same draw in both. The comparators' outputs carry the logic's input (LOGIC_IN_F each). I and Q
come from sine sources (no corners, so no breakpoints for the transient to stop at) behind
STIM_R into copies of the converter's output stage (qclk_d2s_bk's inverters Mi3, Mi4 and their
wire loads, read from the netlist that signoff supplies with qclk_meas.netlist.read_subckts),
which square them, on a supply of their own (vdds), so that the IP's supply source vdd feeds the
detector block alone; each of I and Q is loaded as in the core (decks.iq_loads: 100 fF of wire
and a clkbuf_16 clock-tree root). A sine's offset sets its duty (the high part of a sine stays
centred on its crest, so the mean of I's rising and falling edges does not move with it), its
phase Q's spacing. det_en and chop come from the logic's drivers (decks.logic_driver: a kit
inverter from a source behind a resistor; decks.set_logic moves them); the comparator clock is
a driver of the same kind whose source is a pulse train (logic_clock), 8 N periods of the
stimulus long (N = fout / 100 MHz: the reference divided by 8, as the logic makes it), so that
the comparators sample at one phase of the clocks. No bench element touches a node of the
detector block.

Frequency. The stimulus period is T = 1 / fout exactly, and the transient's maximum step is T
divided by the smallest whole number of steps that keeps it at or under STEP_MAX (72 steps of
19.84 ps at 700 MHz, 125 of 20 ps at 400 MHz): every period sees the same pattern of steps
(docs/failures/loop-step-jitter.md).

Method: one transient in pipe mode (qclk_meas.pipe: stop, read, alter, resume), every node
keeping its state. The three detectors are searched at once, each on its own quantity (I's
duty, Q's duty, Q's phase). Every stimulus change is made where both sines lie 0.7 of their
swing below their offsets (Stimulus.flat_low), far from the output stage's threshold. Per clock k
of the comparators: the detector's differential output v_k = outp - outn SAMPLE_LEAD_S before
the comparator's clock edge crosses vdd/2 at the comparator's pin, and the comparator's latched
decision d_k (DECIDE_S after the edge). A decision d_k = 1 says v_k lies above the comparator's
threshold, d_k = 0 below it: each one brackets the threshold, whatever the detector's state,
settled or not (bracket()). The sequence (CLOCKS_*):
  det_en rises at T_EN_S (chop 0), the stimulus at its nominal point (50 %, 50 %, 90 deg), once
  the duty detectors' signal ladders, on the clocks from the operating point on, have settled at
  the clocks' means, as in the IP, where the clocks run long before a calibration;
  AIM0_S after det_en, before any clock, the settling from det_en rising is fitted by two
  exponentials on the samples of v at the comparator's phase in every period from
  SETTLE_EN_FROM_S after det_en (fit_two_exponentials): det_en rising is a step of a low-pass's
  input (a duty detector's: its reference ladder's, from vss to its divider's tap at about
  vdd/2, while its signal ladder stays on the clock, a step of v of about -vdd/2 at chop 0; the
  quadrature detector's: from the disabled drivers' outputs at the rails to the switching
  drivers' mean), so the fit gives the low-pass's response to a step, its two slower modes'
  time constants and shares of the step (Run.response()), besides settle_en (a duty detector's
  two ladders are the same sections, so the reference's step response is the signal's);
  then, at AIM0_S, at AIM1_S and after every clock but the last, the stimulus is moved so that
  v at the next clock lands in the middle of the threshold's bracket (aim(); +-PRIOR_HALF_MV
  before any decision): the settled value now and the transient that will be left at the next
  clock come from a fit of the two modes since the last move (SETTLE_AIM_FROM_S after it), the
  move's own transient there from the step response (step_target()); the wanted reading from
  the wanted settled value through the back end's gain and offset (back_offset(),
  reading_for(): the settled value less the gain times the reading's distance from its centre),
  the gain the nominal one (qclk_meas.detread.gain_v) until the first move, which is large,
  measures it (gain_update); the move itself through the front end's gain (reading per
  unit of the stimulus), K_NOMINAL until a move measures it (front_gain_update: a gain within
  K_WINDOW only), and SERVO_PERIODS periods after a move the reading is taken and the stimulus
  moved once more by what it still lacks, so that each aim rests on the detector's own reading;
  clock 1 at least FIRST_CLOCK_S after det_en; clocks 1 and 2 at chop 0; after clock 2 chop
  rises (the reading inverts, the back end after the reading does not) and, once
  CHOP_WAIT_PERIODS have passed, the stimulus is moved as above from its reading at chop 1;
  clocks 3 and 4 at chop 1. balance() ends at clock 4; main() (studies/det.py) goes on: one
  step of the converter's trim on each stimulus, held for clocks 5 to 7 (the settling after a
  real code step).
The balance point of a detector at a chop state (balance_point()) is the detector's reading at
which the settled v would sit at the comparator's threshold: y_b = y + (threshold - S) / G,
with y the reading over the whole periods since the last move before that state's last clock
(2 and 4), S the settled value of v there (settled_value(): the samples of v at the comparator's
phase in every period from SETTLE_AIM_FROM_S after the last move and after the comparator
clock's falling edge, whose precharge kicks the outputs, to the sample, fitted by a constant and
the two modes), G the back end's gain (the same sign at both chop states: the reading already
holds the inversion) and the threshold the middle of the bracket that every decision of the run
(both chop states) gives. The aims leave S within a few millivolts of the threshold, so G's
error hardly enters y_b.

Settling. The low-pass is linear: a step of its input of any size settles along the same
normalized response. det_en rising is such a step, measured above; the settling after one trim
code's step (settle_step) scales that response (its fitted slow mode's amplitude per volt of
the step, and its time constant) to one code's step: the converter's step (CODE_STEP) times the
front end's gain K_NOMINAL times the back end's gain. main() (studies/det.py) also takes a real
code step after clock 4 (settle_step_meas), against which make det-pvt's table sets the scaled
figure.

Figures (name = number), for each detector tag (ddi: I's duty detector, ddq: Q's, qd: the
quadrature detector; duty in %, spacing in deg):
  ybal_<tag>_chop0, ybal_<tag>_chop1 (the balance points as the detector's readings),
  yoff_<tag> (half their difference: the back end's part that depends on the chop, nominally
  none); bal_<tag>_chop0, bal_<tag>_chop1, bal_<tag>_mean (the stimulus at node i or q, its duty
  or spacing at vdd/2, at which the reading sits at the balance point, on this deck's own
  stimulus: the front end's measured gain from that state's reading), resid_duty_i_pct
  (bal_ddi_mean - 50), resid_duty_q_pct, resid_quad_deg (bal_qd_mean - 90) and each as _abs,
  offset_<tag> (half the difference of the two: the offset that the chop's mean cancels); these
  are the detector on this deck's stimulus: the output path's own balance points come from bench
  quad, where the detectors read the converters' edges;
  k_<tag> (the front end's gain at chop 0 that the moves measured, reading per unit of the
  stimulus), g_<tag>_mv (the back end's gain, mV of settled output per unit of the reading);
  thr_<tag>_mv and thr_width_<tag>_mv (the comparator's threshold and its bracket);
  thr_below_<tag>_mv, thr_above_<tag>_mv, hyst_<tag>_mv (the threshold from the decisions that
  followed a 0 and a 1);
  kick_<tag>_mv (the largest jump of v within KICK_WINDOW_S after a comparator edge);
  settle_en_tau_<tag>_ns, settle_en_resid_<tag>_mv (the fitted slow exponential at the logic's
  wait, 8 comparator clocks after det_en rose), settle_en_clocks_<tag> (clocks after det_en rose
  until the fit lies within SETTLE_BOUND_V); settle_step_clocks_<tag> (the scaled step, above);
  settle_en_clocks_max and settle_step_clocks_max (the slowest of the three detectors: the rows
  on the logic's wait of WAIT_CLOCKS clocks read these, in bench quad's runs);
  main() only (studies/det.py): settle_step_meas_tau_<tag>_ns, settle_step_meas_clocks_<tag> and
  settle_step_meas_clocks_max (the real code step after clock 4: a fit from 5 ns after it to
  the end), kick_left_<tag>_mv (the change of the sampled v from one clock of that hold to the
  next, less the fitted settling's: what a clock's kicks leave at the next sample),
  ripple_<tag>_mv (peak to peak of v over a period at the end);
  det_supply_ua (the detector block's mean supply current from det_en rising to the end),
  sim_time_ns, tran_points, tran_iterations, tran_s, wall_s.
Any failed simulation, measure or figure exits non-zero (studies/det.py; balance() raises).
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks import decks  # noqa: E402
from qclk_meas import detread, netlist, pipe, quad, spice, wave  # noqa: E402

F_REF = 100e6
CMP_DIV = 8                  # the comparator clock is the reference divided by this
STEP_MAX = 20e-12            # s, the largest maximum time step (a 10 ps step read the duty
                             # detectors within 0.04 mV and the quadrature detector within
                             # 0.8 mV of 20 ps in a scratch deck; 50 or 100 ps 8-17 mV off)
STIM_R = 300.0               # ohm, between each sine source and its output stage's input
STIM_SWING = 0.5             # the sines' amplitude, a share of vdd (a full swing about vdd/2)
LOGIC_IN_F = 5e-15           # the logic's input and its route on each comparator output
T_EN_S = 300e-9              # det_en rises here (at the first instant of Stimulus.flat_low after
                             # it): the duty detectors' signal ladders start from the operating
                             # point's clocks (I low, Q high at t = 0), a step of vdd/2 from the
                             # clocks' means, which their slow mode (35.5 ns at tt) leaves
                             # within 0.3 mV by then (a scratch run of this deck with det_en held
                             # low, tt, 700 MHz: I's and Q's ladders 127 mV apart at 100 ns, 6.8 at
                             # 200, 0.51 at 300, 0.14 at 350), so that det_en rising is a step of
                             # the reference ladders alone, whose fit the settling figures and the
                             # aims rest on (with det_en a few ns in, the two ladders' steps
                             # would cancel in I's detector, which starts low, and add in Q's,
                             # which starts high)
SAMPLE_LEAD_S = 20e-12       # v is read this long before the clock edge crosses vdd/2
DECIDE_S = 3e-9              # the decision is read this long after the clock edge
EDGE_SLACK_S = 0.5e-9        # the edge at the pin lags its source by the logic inverter's delay
                             # (tens of ps); the stop after a clock allows this much
SAMPLE_PHASE = 0.6           # the comparator edge lies this far into I's period (from I's
                             # rising edge), the same at every clock
NOMINAL = {"ddi": 50.0, "ddq": 50.0, "qd": 90.0}
KIND = {"ddi": "duty_mean", "ddq": "duty_mean", "qd": "quad"}
FIRST_CLOCK_S = 115e-9       # the comparators' first clock comes at least this long after det_en
AIM0_S = 55e-9               # the first aim: this long after det_en (before any clock's kick)
AIM1_S = 85e-9               # and the second, before the first clock
CLOCKS_CHOP0 = 2             # the last clock at chop 0
CLOCKS_BALANCE = 4           # the last clock at chop 1, and of balance()
PRIOR_HALF_MV = 20.0         # the threshold's bracket before any decision: +-20 mV (6 times the
                             # comparator's offset sigma, qclk_cmp's header); +-12 mV left a
                             # duty detector's threshold at about +8 mV unbracketed after four
                             # clocks where the first aim at 400 MHz landed 10 mV short
                             # (docs/failures/det-prior-bracket.md)
SETTLE_EN_FROM_S = 20e-9     # the fit of the settling from det_en starts this long after it
SETTLE_FIT_FROM_S = 15e-9    # settled_value() fits the samples from this long after a move
SETTLE_BOUND_V = 0.1e-3      # the settling figures count clocks until within this
KICK_WINDOW_S = 3e-9
SERVO_PERIODS = 3            # after a move, periods run before the reading is taken
CHOP_WAIT_PERIODS = 6        # after the chop's change, before the reading at the new state
READ_PERIODS = 2             # the periods a reading is taken over
# the front end's gain at chop 0, the detector's reading per unit of the input, for the first
# move and the scaled code step: a duty detector's reading is its clock's mean, which moves about
# one for one with the stimulus's duty (bench det at tt, 700 MHz: 1.04); the quadrature
# detector's reading moves about one for one with the spacing (bench det at tt, 700 MHz: 0.93),
# and 1.5 (its version before) is kept: a larger scaled step than the real one, so that the
# scaled settling is not the quicker
K_NOMINAL = {"ddi": 1.0, "ddq": 1.0, "qd": 1.5}
K_MOVE_MIN = 0.05            # a move whose reading changed less than this (% or deg) leaves the
                             # front end's gain as it was
K_WINDOW = (0.5, 2.0)        # nor does a move whose gain's size lies outside this (reading per
                             # unit of the stimulus, the window that gain_update() keeps about the
                             # back end's nominal gain): the readings move about one for one
                             # (above), and a gain far from that is a move confounded by the
                             # others made at the same time (bench quad at ss, 700 MHz, make
                             # quad-beyond's draw 5: the duty detectors' first aim moved both
                             # duties by about 12 %, the quadrature detector's reading moved 0.14
                             # deg for a move of 3.5 deg, and the gain of 0.04 so taken sent the
                             # next move to 126 deg; at ff, 700 MHz without mismatch gains of
                             # 5.4 and 3.0 were taken; docs/failures/det-servo-gain.md)
G_MOVE_MIN = 1.0             # the back end's gain is taken from two clocks' settled states
                             # whose readings lie further apart than this (the first move)
SETTLE_AIM_FROM_S = 8e-9     # the aims' fits start this long after a move (two modes)
AIM_STRIDE = 2               # the aims' fits take every other period's sample
# one step of the converters' trims (analog/qclk_d2s.spice, tt, no mismatch): the crossing trim
# 0.249 % of duty a code at 704 MHz and 0.169 % at 400 MHz, the delay trim 0.391 and 0.260 deg;
# straight lines between, as qclk_model/outpath.py has them
CODE_STEP = {"duty_mean": (0.17, 0.25), "quad": (0.26, 0.39)}
DETS = (("ddi", "ddip", "ddin", "cmpi"), ("ddq", "ddqp", "ddqn", "cmpq"),
        ("qd", "qdp", "qdn", "cmpqd"))
# what each detector's reading is taken from (qclk_meas.detread), as qclk_decks/outpath.py reads
# it: a duty detector's input, whose mean it reads; the quadrature detector's drivers' inputs
INPUTS = {"ddi": "i", "ddq": "q"}
DRIVERS = {"qd": ("xqdet.dpb", "xqdet.dnb")}
RUN_GUARD_S = 3600


def code_step(kind, f_hz):
    """One trim code's step of the stimulus at f_hz: % of duty (kind "duty_mean") or deg
    ("quad")."""
    lo, hi = CODE_STEP[kind]
    return lo + (hi - lo) * (f_hz / 1e6 - 400.0) / 300.0


def step_for(f_hz):
    """The transient's maximum step: the period over the fewest whole steps of at most
    STEP_MAX."""
    period = 1.0 / f_hz
    return period / int(np.ceil(period / STEP_MAX * (1 - 1e-9)))


def n_div(f_hz):
    n = int(round(f_hz / F_REF))
    if not 4 <= n <= 7 or abs(f_hz / (n * F_REF) - 1) > 1e-6:
        raise spice.SimulationError(f"fout {f_hz / 1e6:g} MHz is not N x 100 MHz, N = 4..7")
    return n


# ---- measurement code (pure functions, tests/test_det_meas.py) ---------------------------------

def bracket(samples):
    """The comparator's threshold from decisions: samples are (v, d) pairs, d = 1 when the
    comparator found v above its threshold. Returns (lo, hi, conflict): the threshold lies above
    every v that read 0 and below every v that read 1 (-inf or +inf on a side with no decision).
    conflict is the amount by which the two sides cross (0 when the decisions agree with one
    threshold); where they cross, lo and hi are the crossing pair in order. A decision that is
    not 0 or 1, or a v that is not finite, fails."""
    lo, hi = -np.inf, np.inf
    for v, d in samples:
        if d not in (0, 1) or not np.isfinite(v):
            raise wave.MeasurementError(f"decision ({v!r}, {d!r}) is not a finite v and 0 or 1")
        if d:
            hi = min(hi, v)
        else:
            lo = max(lo, v)
    conflict = 0.0
    if lo > hi:
        conflict = lo - hi
        lo, hi = hi, lo
    return lo, hi, conflict


def threshold(samples):
    """(threshold, lo, hi, conflict): the middle of the bracket (bracket()); a side without a
    decision (the decisions never flipped) fails."""
    lo, hi, conflict = bracket(samples)
    if not (np.isfinite(lo) and np.isfinite(hi)):
        raise wave.MeasurementError(
            f"the decisions never flipped (bracket {lo:.4g} .. {hi:.4g} V over {len(samples)})")
    return 0.5 * (lo + hi), lo, hi, conflict


def aim(lo, hi, center=0.0, prior_half=PRIOR_HALF_MV * 1e-3):
    """Where the next sample should land: the middle of the bracket (lo, hi) within the prior
    center -+ prior_half; where the decisions put the threshold beyond the prior, the middle of
    prior_half beyond the decision nearest it."""
    a, b = max(lo, center - prior_half), min(hi, center + prior_half)
    if a < b:
        return 0.5 * (a + b)
    if lo >= center + prior_half:
        return 0.5 * (lo + min(hi, lo + prior_half))
    return 0.5 * (hi + max(lo, hi - prior_half))


def fit_samples(t, v, least, what):
    """(t, v, t - t[0]) as arrays, for a fit (`what`) of at least `least` samples; fewer samples,
    a non-finite one or time that does not advance fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < least or t.shape != v.shape:
        raise wave.MeasurementError(f"{t.size} samples for {what}, at least {least}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise wave.MeasurementError("fit samples are not finite or do not advance")
    return t, v, t - t[0]


def fit_exponential(t, v, taus=None):
    """Least-squares fit of v = s + a exp(-(t - t[0]) / tau) over a grid of tau (s): returns
    (s, a, tau, rms). A constant fits when a is negligible; fewer than 4 points, a non-finite
    sample or time that does not advance fails."""
    t, v, x = fit_samples(t, v, 4, "an exponential fit")

    def solve(tau):
        e = np.exp(-x / tau)
        m = np.column_stack([np.ones_like(x), e])
        coef, *_ = np.linalg.lstsq(m, v, rcond=None)
        rms = float(np.sqrt(np.mean((m @ coef - v) ** 2)))
        return float(coef[0]), float(coef[1]), float(tau), rms

    if taus is None:
        span = x[-1]
        taus = np.geomspace(span / 40, span * 4, 80)
    fits = [solve(tau) for tau in taus]
    k = int(np.argmin([f[3] for f in fits]))
    best = fits[k]
    if 0 < k < len(taus) - 1:
        # refine between the grid's neighbours (golden-section search on log tau)
        a, b = np.log(taus[k - 1]), np.log(taus[k + 1])
        g = (np.sqrt(5) - 1) / 2
        c, d = b - g * (b - a), a + g * (b - a)
        fc, fd = solve(np.exp(c)), solve(np.exp(d))
        for _ in range(40):
            if fc[3] < fd[3]:
                b, d, fd = d, c, fc
                c = b - g * (b - a)
                fc = solve(np.exp(c))
            else:
                a, c, fc = c, d, fd
                d = a + g * (b - a)
                fd = solve(np.exp(d))
        best = min((best, fc, fd), key=lambda f: f[3])
    return best


def fit_two_exponentials(t, v, modes=None):
    """Least-squares fit of v = s + a1 exp(-x / tau1) + a2 exp(-x / tau2), x = t - t[0]: with
    modes = (tau1, tau2) given, of the amplitudes alone; else over a grid of tau1 (the slow mode,
    s) and tau2 < tau1 / 1.5 (a faster one), refined from the grid's best by Nelder and Mead's
    simplex on (log tau1, log tau2). Returns (s, (a1, tau1), (a2, tau2), rms). For the settling
    from det_en rising, a step of the low-pass from the rails whose faster modes still show after
    20 ns: a single exponential, fitted over a window as short as 60 ns, put the output 4-18 mV
    off its later course in fits of bench det's waveforms in bench quad's runs of d092133 at ss
    and at tt under sample 2 (2026-12-22 14:47-14:53 UTC). Fewer than 6 points, a non-finite
    sample or time that does not advance fails."""
    t, v, x = fit_samples(t, v, 6, "a two-exponential fit")
    span = x[-1]

    def solve(t1, t2):
        m = np.column_stack([np.ones_like(x), np.exp(-x / t1), np.exp(-x / t2)])
        c, *_ = np.linalg.lstsq(m, v, rcond=None)
        rms = float(np.sqrt(np.mean((m @ c - v) ** 2)))
        return (float(c[0]), (float(c[1]), float(t1)), (float(c[2]), float(t2)), rms)

    if modes is not None:
        t1, t2 = modes
        if not 0 < t2 < t1:
            raise wave.MeasurementError(f"modes {modes!r} are not a slow and a faster one")
        return solve(t1, t2)
    best = min((solve(t1, t2) for t1 in np.geomspace(span / 10, span * 8, 60)
                for t2 in np.geomspace(span / 200, t1 / 1.5, 30)), key=lambda f: f[-1])
    fit = nelder_mead(lambda u: solve(*np.exp(u)) if u[1] < u[0] - 0.01 else None,
                      np.log([best[1][1], best[2][1]]))
    return min(best, fit, key=lambda f: f[-1]) if fit else best


def nelder_mead(cost, u0, scale=0.1, iterations=300, tol=1e-7):
    """The minimum of cost(u)[-1] over u by Nelder and Mead's simplex (reflect, expand, contract,
    shrink) from u0; cost returns a tuple whose last item is the value to minimize, or None
    where u lies outside its domain. Returns the best tuple (None if no point was inside)."""
    def val(f):
        return f[-1] if f else np.inf

    pts = [np.asarray(u0, dtype=float)]
    pts += [pts[0] + scale * e for e in np.eye(pts[0].size)]
    fits = [cost(u) for u in pts]
    for _ in range(iterations):
        order = sorted(range(len(pts)), key=lambda k: val(fits[k]))
        pts, fits = [pts[k] for k in order], [fits[k] for k in order]
        if np.max(np.ptp(np.array(pts), axis=0)) < tol:
            break
        centre = np.mean(pts[:-1], axis=0)
        worst = pts[-1]
        r = centre + (centre - worst)
        fr = cost(r)
        if val(fr) < val(fits[0]):
            e = centre + 2.0 * (centre - worst)
            fe = cost(e)
            pts[-1], fits[-1] = (e, fe) if val(fe) < val(fr) else (r, fr)
        elif val(fr) < val(fits[-2]):
            pts[-1], fits[-1] = r, fr
        else:
            c = centre + 0.5 * (worst - centre)
            fc = cost(c)
            if val(fc) < val(fits[-1]):
                pts[-1], fits[-1] = c, fc
            else:
                pts = [pts[0]] + [pts[0] + 0.5 * (u - pts[0]) for u in pts[1:]]
                fits = [fits[0]] + [cost(u) for u in pts[1:]]
    k = min(range(len(fits)), key=lambda k: val(fits[k]))
    return fits[k]


def slow_mode(fit2):
    """The slow mode of a two-exponential fit as a single-exponential fit (s, a1, tau1, rms)
    (for residual_at and clocks_to_bound, at times where the faster mode has gone)."""
    s, (a1, t1), _, rms = fit2
    return s, a1, t1, rms


def predict(fit2, t_from, t_at):
    """The two-exponential fit's value at t_at (fitted from t_from)."""
    s, (a1, t1), (a2, t2), _ = fit2
    x = t_at - t_from
    return s + a1 * np.exp(-x / t1) + a2 * np.exp(-x / t2)


def settled_value(t, v, t_move, t_end, period, phase_t, fit_from=SETTLE_FIT_FROM_S, modes=None):
    """The settled value of v at the sampling phase: v at phase_t + n period for every period in
    [t_move + fit_from, t_end], fitted by a constant and one exponential (fit_exponential), or,
    with modes = (slow, fast) time constants, by a constant and those two
    (fit_two_exponentials); returns (settled, fit). The samples are interpolated from the
    waveform (t, v)."""
    t = np.asarray(t, dtype=float)
    n0 = int(np.ceil((t_move + fit_from - phase_t) / period))
    n1 = int(np.floor((t_end - phase_t) / period + 1e-9))
    ts = phase_t + period * np.arange(n0, n1 + 1)
    if ts.size < 4 or ts[0] < t[0] or ts[-1] > t[-1]:
        raise wave.MeasurementError(
            f"{ts.size} samples between {t_move + fit_from:.4e} and {t_end:.4e} s to settle on")
    vs = np.interp(ts, t, v)
    if modes is not None:
        fit = fit_two_exponentials(ts, vs, modes)
    else:
        fit = fit_exponential(ts, vs)
    return fit[0], fit


def balance_point(x, settled, threshold, gain):
    """The stimulus at which the settled output would sit at the threshold: x + (threshold -
    settled) / gain (gain in V per unit of x, negative at chop 1)."""
    if not gain or not np.isfinite(gain):
        raise wave.MeasurementError(f"gain {gain!r}")
    return x + (threshold - settled) / gain


def residual_at(fit, t_from, t_at):
    """The fitted exponential's part left at t_at (fit from fit_exponential, which starts at
    t_from)."""
    s, a, tau, _ = fit
    return a * np.exp(-(t_at - t_from) / tau)


def clocks_to_bound(fit, t_from, clock_times, bound=SETTLE_BOUND_V):
    """The first clock (1-based, of clock_times) at which the fitted part left lies within
    bound; len(clock_times) + 1 when none does."""
    for k, tk in enumerate(clock_times, 1):
        if abs(residual_at(fit, t_from, tk)) <= bound:
            return k
    return len(clock_times) + 1


def worst_clocks(counts):
    """The worst (largest) of the detectors' settling counts {tag: clocks}: the clock after
    which all three lie within the bound. A count that is not a whole number of at least 1, or
    no count, fails."""
    if not counts:
        raise wave.MeasurementError("no settling counts")
    for tag, n in counts.items():
        if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
            raise wave.MeasurementError(f"settling count {n!r} of {tag} is not a clock count")
    tag = max(counts, key=lambda k: counts[k])
    return int(counts[tag]), tag


def duty_pct(t, v, level, t0, t1):
    """Mean duty (%) of v at level over the whole periods in [t0, t1]."""
    t = np.asarray(t, dtype=float)
    keep = (t >= t0) & (t <= t1)
    r = wave.crossings(t[keep], np.asarray(v)[keep], level, "rise")
    f = wave.crossings(t[keep], np.asarray(v)[keep], level, "fall")
    return 100.0 * wave.duty(r, f)


def spacing_mean_deg(t, vi, vq, level, t0, t1):
    """The mean of the rising-edge and falling-edge I-to-Q spacings (deg) over [t0, t1]."""
    t = np.asarray(t, dtype=float)
    keep = (t >= t0) & (t <= t1)
    ti = t[keep]
    ir = wave.crossings(ti, np.asarray(vi)[keep], level, "rise")
    i_f = wave.crossings(ti, np.asarray(vi)[keep], level, "fall")
    qr = wave.crossings(ti, np.asarray(vq)[keep], level, "rise")
    qf = wave.crossings(ti, np.asarray(vq)[keep], level, "fall")
    return 0.5 * (quad.spacing_deg(ir, qr) + quad.spacing_deg(i_f, qf))


def step_target(target, settled_now, left_next, h_next):
    """The settled output to move to so that v at the next clock lands on `target`: without a
    move v there is settled_now + left_next (left_next: the fitted transient left at the next
    clock); a move of the settled value by dS adds dS (1 - h_next), h_next the share of a step
    that the low-pass has not followed by then (exp(-dt / tau))."""
    if not 0.0 <= h_next < 1.0:
        raise wave.MeasurementError(f"h {h_next!r} is not within [0, 1)")
    return settled_now + (target - settled_now - left_next) / (1.0 - h_next)


def back_offset(settled, reading, centre, gain):
    """The back end's offset (V): the settled outp - outn less the back end's gain (V per unit
    of the reading) times the reading's distance from its centre (qclk_meas.detread)."""
    if not gain or not np.isfinite(gain):
        raise wave.MeasurementError(f"gain {gain!r}")
    return settled - gain * (reading - centre)


def reading_for(settled, offset, centre, gain):
    """The detector's reading at which the low-pass settles at `settled`, given the back end's
    offset (back_offset()) and gain."""
    if not gain or not np.isfinite(gain):
        raise wave.MeasurementError(f"gain {gain!r}")
    return centre + (settled - offset) / gain


def gain_update(gain, nominal, prev, now, min_move):
    """The back end's gain from two settled states (settled output, reading) of one detector:
    their slope where the reading moved by more than min_move and the slope lies within half
    and twice the nominal gain; else the gain as it was."""
    (s0, y0), (s1, y1) = prev, now
    if abs(y1 - y0) <= min_move:
        return gain
    g = (s1 - s0) / (y1 - y0)
    return g if 0.5 < g / nominal < 2.0 else gain


def front_gain_update(k, y_before, y_after, dx, min_move=K_MOVE_MIN, window=K_WINDOW):
    """The front end's gain (reading per unit of the stimulus) after a move of the stimulus by
    dx that took the reading from y_before to y_after: their slope where the reading moved by
    more than min_move, the slope has the sign of k (the chop state's) and its size lies within
    window; else k as it was."""
    if not k or not np.isfinite(k):
        raise wave.MeasurementError(f"gain {k!r}")
    if not all(np.isfinite(v) for v in (y_before, y_after, dx)):
        raise wave.MeasurementError(f"move {dx!r} from {y_before!r} to {y_after!r}")
    if abs(y_after - y_before) <= min_move or not dx:
        return k
    g = (y_after - y_before) / dx
    return g if g * k > 0 and window[0] < abs(g) < window[1] else k


def step_settle_clocks(fit_en, t_from, ds_en, ds_step, p_cmp, clocks=32):
    """The comparator clocks after a step of ds_step (V, of the settled output) until the step's
    transient lies within SETTLE_BOUND_V, from the settling fitted after det_en rose: fit_en =
    (s, a, tau, rms) fitted from t_from after det_en, whose step was ds_en (the settled value
    less v when det_en rose). The low-pass is linear, so the step's slow mode is a * ds_step /
    ds_en at the same time after it. A step of 0 settles at once (1)."""
    if not ds_en or not np.isfinite(ds_en) or not np.isfinite(ds_step):
        raise wave.MeasurementError(f"steps {ds_en!r}, {ds_step!r}")
    s, a, tau, rms = fit_en
    scaled = (0.0, a * ds_step / ds_en, tau, rms)
    return clocks_to_bound(scaled, t_from, [j * p_cmp for j in range(1, clocks + 1)])


def high_fraction_wave(t, v, level, t0, t1):
    """The fraction of [t0, t1) that the waveform (t, v) spends above level, from its crossings
    (qclk_meas.wave.crossings, qclk_meas.detread.high_fraction)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= t0 - 50e-12) & (t <= t1 + 50e-12)
    r = [x for x in wave.crossings(t[keep], v[keep], level, "rise") if t0 <= x < t1]
    f = [x for x in wave.crossings(t[keep], v[keep], level, "fall") if t0 <= x < t1]
    return detread.high_fraction(r, f, t0, t1)


# ---- the deck ---------------------------------------------------------------------------------

def stage_lines(netlist_path):
    """The converter's output stage (qclk_d2s_bk's Mi3 and Mi4, o2 -> o3 -> out, with the wire
    loads of o2, o3 and out) as a subcircuit det_outstage, from the netlist's own lines."""
    try:
        subs = netlist.read_subckts([netlist_path])
    except netlist.NetlistError as exc:
        raise spice.SimulationError(f"{netlist_path}: {exc}") from exc
    if "qclk_d2s_bk" not in subs:
        raise spice.SimulationError(f"no qclk_d2s_bk in {netlist_path}")
    own = {w[0]: " ".join(w) for w in subs["qclk_d2s_bk"]}
    names = ("XMi3n", "XMi3p", "XMi4n", "XMi4p", "Cwo2", "Cwo3", "Cwout")
    missing = [n for n in names if n not in own]
    if missing:
        raise spice.SimulationError(f"qclk_d2s_bk has no {', '.join(missing)}")
    nets = set()
    for n in names:
        w = own[n].split()
        nets.update(w[1:5] if n.startswith("X") else w[1:3])
    if not nets <= {"o2", "o3", "out", "vdd", "vss"}:
        raise spice.SimulationError(f"the output stage's lines reach {sorted(nets)}")
    return (".subckt det_outstage o2 out vdd vss\n" + "".join(own[n] + "\n" for n in names)
            + ".ends det_outstage\n")


def logic_clock(node, vdd, period, first_rise, edge=100e-12, supply="vddl"):
    """The comparator clock as the logic drives it (decks.logic_driver: a kit inverter from a
    source behind decks.LOGIC_R), its source a pulse train: the inverter's output `node` first
    rises at about first_rise and is high for half of each period."""
    text = decks.logic_driver(node, 0, vdd, supply)
    lines = text.splitlines()
    if not lines[0].startswith(f"V_lg_{node} "):
        raise ValueError(f"unexpected logic driver text {lines[0]!r}")
    e = edge / 0.8
    lines[0] = (f"V_lg_{node} lg_{node} 0 pulse({vdd:.4f} 0 {first_rise - e / 2:.6e} {e:.4e} "
                f"{e:.4e} {period / 2 - e:.6e} {period:.6e})")
    return "\n".join(lines) + "\n"


class Stimulus:
    """I's and Q's sine sources: the duties (%) and the spacing (deg) they are set for, and the
    alter commands that set them. A sine of amplitude STIM_SWING vdd about vdd/2 + o is above
    vdd/2 for a share 1/2 + asin(o / amplitude) / pi of its period, centred on its crest; Q's
    sine lags I's by the spacing. The settings are the sources', not the duties at nodes i and q
    (the output stages' threshold is not vdd/2): the bench measures those at the nodes."""

    def __init__(self, f_hz, vdd):
        self.f = f_hz
        self.period = 1.0 / f_hz
        self.vdd = vdd
        self.x = dict(NOMINAL)

    def params(self, src):
        """(offset, amplitude, phase in degrees) of a source ("i" or "q"): at t = 0 I's sine is
        at its trough (phase -90 deg), so that the deck's operating point has I low."""
        amp = STIM_SWING * self.vdd
        duty = (self.x["ddi"] if src == "i" else self.x["ddq"]) / 100.0
        if not 0.02 < duty < 0.98:
            raise ValueError(f"a duty of {100 * duty:g} % is out of the stimulus's reach")
        off = self.vdd / 2 + amp * np.sin(np.pi * (duty - 0.5))
        phase = -90.0 - (self.x["qd"] if src == "q" else 0.0)
        return off, amp, phase

    def source_line(self, src, node):
        off, amp, phase = self.params(src)
        return (f"V_st_{src} st_{src} 0 sin({off:.6f} {amp:.6f} {self.f:.8e} 0 0 {phase:.6f})\n"
                f"R_st_{src} st_{src} {node} {STIM_R:g}\n")

    def alters(self):
        out = []
        for src in ("i", "q"):
            off, amp, phase = self.params(src)
            out.append(f"alter @v_st_{src}[sin] = [ {off:.6f} {amp:.6f} {self.f:.8e} 0 0 "
                       f"{phase:.6f} ]")
        return out

    def flat_low(self, t):
        """The first instant at or after t where both sines lie 0.7 of their amplitude below
        their offsets, for a spacing within a few degrees of 90: 1/8 of a period past I's trough
        (45 deg past it), where Q is 45 deg before its own."""
        p = self.period
        k = np.ceil((t - 0.125 * p) / p - 1e-9)
        return (0.125 + k) * p

    def rise_time(self):
        """Where I's sine crosses its offset rising, within the first period (a quarter period
        after its trough)."""
        return 0.25 * self.period


def circuit(env, f_hz, stim, first_clock):
    """The bench's deck (the detector block first; see the module's docstring)."""
    vdd = env["vdd"]
    work = pathlib.Path(env["dir"])
    p_cmp = CMP_DIV * n_div(f_hz) / f_hz
    text = "qclk output path: detectors and comparators\n"
    text += decks.header(env, [work / "sky130_fd_sc_hd__clkbuf_16.spice",
                               work / "sky130_fd_sc_hd__inv_1.spice"])
    text += decks.core_lines(decks.DETECTOR_BLOCK)
    for _, _, _, out in DETS:
        text += f"Cl_{out} {out} 0 {LOGIC_IN_F:.3e}\n"
    text += f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\nVddl vddl 0 {vdd:.5f}\nVdds vdds 0 {vdd:.5f}\n"
    text += stage_lines(env["netlist"])
    for src in ("i", "q"):
        text += stim.source_line(src, f"st{src}2")
        text += f"X_st_{src} st{src}2 {src} vdds 0 det_outstage\n"
    text += decks.iq_loads()
    text += decks.logic_drivers({"det_en": 0, "chop": 0}, vdd)
    text += logic_clock("cmpclk", vdd, p_cmp, first_clock)
    text += decks.TRAN_OPTIONS + "\n"
    saves = ["v(i)", "v(q)", "v(cmpclk)", "i(vdd)"]
    for tag, p, n, out in DETS:
        saves += [f"v({p})", f"v({n})", f"v({out})"] + [f"v({d})" for d in DRIVERS.get(tag, ())]
    text += ".save " + " ".join(saves) + "\n.end\n"
    return text, saves


def run_stats(text):
    """ngspice's counts of the session's transient from `rusage all`; a count missing fails."""
    return spice.rusage_counts(text, ("tran_points", "tran_rejected", "tran_iterations", "tran_s"))


# ---- the run ----------------------------------------------------------------------------------

class Run:
    """One session of the bench: the sequence of the module's docstring, and what it measured."""

    def __init__(self, env, f_hz, work, name="det"):
        self.env = env
        self.vdd = env["vdd"]
        self.f = f_hz
        self.period = 1.0 / f_hz
        self.step = step_for(f_hz)
        self.p_cmp = CMP_DIV * n_div(f_hz) / f_hz
        self.work = pathlib.Path(work)
        self.name = name
        self.stim = Stimulus(f_hz, self.vdd)
        self.t = 0.0
        self.t_en = None
        self.n_meas = 0
        self.samples = {tag: [] for tag, *_ in DETS}     # (v, d) per clock
        self.clock_t = []                                # the edges' times (vdd/2 at the pin)
        self.moves = []                                  # (t, clock after which, stim copy)
        self.chop = 0
        self.chops = []                                  # the chop state at each clock
        # the front end's gain (reading per unit of stimulus) at each chop state, as measured
        self.k = {(tag, c): K_NOMINAL[tag] * (1 if c == 0 else -1)
                  for tag, *_ in DETS for c in (0, 1)}
        self.resp = {}                                   # the low-pass's step response (response())
        # the back end's gain (V of settled output per unit of the reading), nominal at first,
        # then from the settled states of successive clocks (gain_update), and the last state
        self.g = {tag: detread.gain_v(KIND[tag], self.vdd) for tag, *_ in DETS}
        self.state = {}
        self.s = None

    # -- session helpers
    def run_to(self, t_next):
        if t_next <= self.t:
            return
        first = None
        if self.t == 0.0:
            first = f"tran {self.step:.6e} 20u 0 {self.step:.6e}"
        self.s.run_to(t_next, first=first)
        self.t = t_next

    def meas(self, spec):
        self.n_meas += 1
        return self.s.meas(f"m{self.n_meas}", spec)

    def meas_if(self, spec):
        self.n_meas += 1
        return self.s.meas_if(f"m{self.n_meas}", spec)

    def vdiff(self, tag, t):
        _, p, n, _ = next(d for d in DETS if d[0] == tag)
        return self.meas(f"find v({p}) at={t:.6e}") - self.meas(f"find v({n}) at={t:.6e}")

    def edge(self, node, kind, t_from, n=1):
        """The n-th `kind` crossing of vdd/2 by v(node) after t_from, or None where the
        transient has not reached it (qclk_meas.pipe.Session.crossing)."""
        self.n_meas += 1
        return self.s.crossing(f"m{self.n_meas}", node, self.vdd / 2, kind, t_from, n)

    def integ(self, node, t0, t1):
        """The integral of v(node) over [t0, t1] (V s), ngspice's INTEG measure."""
        return self.meas(f"integ v({node}) from={t0:.9e} to={t1:.9e}")

    def reading(self, tag, t1, periods=READ_PERIODS):
        """Detector `tag`'s own reading (qclk_meas.detread) over the `periods` whole periods
        that end at t1 (the transient has reached it): a duty detector's its input's mean at the
        chop state the bench has set, the quadrature detector's its drivers' reading."""
        t0 = t1 - periods * self.period
        try:
            if tag in INPUTS:
                return detread.mean_reading_from(self.integ, INPUTS[tag], t0, t1, self.vdd,
                                                 self.chop)
            return detread.reading_from(self.edge, KIND[tag], DRIVERS[tag], t0, t1,
                                        0.3 * self.period)
        except wave.MeasurementError as exc:
            raise spice.SimulationError(f"{tag}'s reading before {t1:.6e} s: {exc}") from exc

    def phase_fit(self, tag, t0, t1, modes=None):
        """The samples of v at the comparator's phase in every AIM_STRIDE-th period within [t0,
        t1] (every period where that would leave fewer than 6), read from the running transient
        and fitted by two exponentials: free, or with the time constants modes = (slow, fast);
        returns (fit, first sample's time)."""
        phase_t = self.first_clock - SAMPLE_LEAD_S
        n0 = int(np.ceil((t0 - phase_t) / self.period))
        n1 = int(np.floor((t1 - phase_t) / self.period + 1e-9))
        # every AIM_STRIDE-th period from the last one back (the sample at t1 always in) where
        # that leaves 6 samples at least, else every period
        stride = AIM_STRIDE if (n1 - n0) // AIM_STRIDE + 1 >= 6 else 1
        ts = phase_t + self.period * np.arange(n1, n0 - 1, -stride)[::-1]
        if ts.size < 6:
            raise wave.MeasurementError(f"{ts.size} samples between {t0:.4e} and {t1:.4e} s")
        vs = [self.vdiff(tag, t) for t in ts]
        return fit_two_exponentials(ts, vs, modes), float(ts[0])

    def nominal_edge(self, k):
        """Where the k-th comparator clock edge (1-based) is meant to be."""
        return self.first_clock + (k - 1) * self.p_cmp

    def sequence(self, clocks_total):
        half = self.vdd / 2
        p = self.period
        # the first edge: at the sampling phase of I's period, FIRST_CLOCK_S after det_en
        t_en = self.stim.flat_low(T_EN_S)
        phase0 = self.stim.rise_time() + SAMPLE_PHASE * p
        k = np.ceil((t_en + FIRST_CLOCK_S - phase0) / p)
        self.first_clock = phase0 + k * p
        deck, self.saves = circuit(self.env, self.f, self.stim, self.first_clock)
        decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", self.work)
        decks.kit_cell("sky130_fd_sc_hd__inv_1", self.work)
        with pipe.Session(deck, self.work, self.name, timeout_s=RUN_GUARD_S) as s:
            self.s = s
            s.cmd(spice.control_header())
            self.t_en = t_en
            self.run_to(self.t_en)
            s.cmd(decks.set_logic("det_en", 1, self.vdd))
            self.last_move = self.t_en
            self.first_aim()
            for k in range(1, clocks_total + 1):
                edge_nom = self.nominal_edge(k)
                self.run_to(self.stim.flat_low(edge_nom + DECIDE_S + EDGE_SLACK_S))
                tk = self.meas(f"when v(cmpclk)={half:.4f} rise=1 td={edge_nom - 1e-9:.6e}")
                self.clock_t.append(tk)
                self.chops.append(self.chop)
                for tag, _, _, out in DETS:
                    v = self.vdiff(tag, tk - SAMPLE_LEAD_S)
                    d = int(self.meas(f"find v({out}) at={tk + DECIDE_S:.6e}") > half)
                    self.samples[tag].append((v, d))
                self.after_clock(k, tk, clocks_total)
            self.s.cmd("wrdata det_wave.txt " + " ".join(self.saves))
            self.write_trace()
            self.stats = run_stats(s.cmd("rusage all"))
        self.data = spice.read_wrdata(self.work / "det_wave.txt")

    def write_trace(self):
        """det_trace.csv in the run folder: each clock's edge, chop and the stimulus set before
        it, and each detector's v (mV) and decision."""
        rows = ["clock,t_ns,chop,x_ddi,x_ddq,x_qd,"
                + ",".join(f"v_{t}_mv,d_{t}" for t, *_ in DETS)]
        for k, tk in enumerate(self.clock_t, 1):
            chop = self.chops[k - 1]
            x = [m[2] for m in self.moves if m[0] < tk]
            x = x[-1] if x else NOMINAL
            cols = [f"{k}", f"{tk * 1e9:.4f}", f"{chop}"] + [f"{x[t]:.4f}" for t, *_ in DETS]
            for t, *_ in DETS:
                v, dd = self.samples[t][k - 1]
                cols += [f"{v * 1e3:.4f}", f"{dd}"]
            rows.append(",".join(cols))
        (self.work / "det_trace.csv").write_text("\n".join(rows) + "\n")

    def response(self, tag, dt):
        """The share of a step of the low-pass's input that its output has not followed dt
        after the step: the settling from det_en rising, normalized by its step (two modes,
        self.resp; valid from the fit's start on, about 20 ns)."""
        w1, t1, w2, t2, t0 = self.resp[tag]
        if dt < t0:
            raise wave.MeasurementError(f"a move {dt * 1e9:.1f} ns before a clock: the low-pass's "
                                        f"response is known from {t0 * 1e9:.1f} ns on")
        h = w1 * np.exp(-(dt - t0) / t1) + w2 * np.exp(-(dt - t0) / t2)
        return float(min(max(h, 0.0), 0.9))

    def plan(self, tag, fit, t_from, t_read, t_next, target):
        """What detector `tag`'s reading is now and where it should go, so that v at t_next
        lands on target: the settled value and the transient left from `fit` (two modes, fitted
        from t_from), the move's own transient from the low-pass's response, the back end's
        offset and gain (back_offset, reading_for). Returns ([reading now, reading wanted],
        (settled now, reading now))."""
        c = detread.CENTRE[KIND[tag]]
        s_now = fit[0]
        y_now = self.reading(tag, t_read)
        offset = back_offset(s_now, y_now, c, self.g[tag])
        left = predict(fit, t_from, t_next) - s_now
        s_want = step_target(target, s_now, left, self.response(tag, t_next - t_read))
        return [y_now, reading_for(s_want, offset, c, self.g[tag])], (s_now, y_now)

    def first_aim(self):
        """Before the first clock, two moves: AIM0_S after det_en, the settling from det_en
        rising fitted by two exponentials, which gives the low-pass's response to a step
        (self.resp: its two modes' shares of the step), and the first move, aimed at the middle
        of the threshold's prior for the first clock through the back end's nominal gain; AIM1_S
        after det_en, the second, from a fit of the two modes since the first, with the back
        end's gain that the first move measured (gain_update)."""
        t_read = self.stim.flat_low(self.t_en + AIM0_S)
        self.run_to(t_read)
        t_next = self.nominal_edge(1) - SAMPLE_LEAD_S
        plans = {}
        for tag, *_ in DETS:
            fit, t_from = self.phase_fit(tag, self.t_en + SETTLE_EN_FROM_S, t_read)
            s_en, (a1, t1), (a2, t2), _ = fit
            step = self.vdiff(tag, self.t_en) - s_en
            self.resp[tag] = (a1 / step, t1, a2 / step, t2, t_from - self.t_en)
            plans[tag], self.state[tag] = self.plan(tag, fit, t_from, t_read, t_next,
                                                    aim(-np.inf, np.inf))
        self.servo(plans, 0)
        self.aim_again(self.stim.flat_low(self.t_en + AIM1_S), t_next, None, 0)

    def aim_again(self, t_read, t_next, tk, k):
        """Fit each detector since the last move (its two modes), take the back end's gain from
        the state before where the reading moved enough, and plan the move that puts v at t_next
        in the middle of the threshold's bracket; returns the plans (servo() moves them)."""
        self.run_to(t_read)
        t_end = t_read if tk is None else tk - SAMPLE_LEAD_S
        plans = {}
        for tag, *_ in DETS:
            _, t1, _, t2, _ = self.resp[tag]
            fit, t_from = self.phase_fit(tag, self.last_move + SETTLE_AIM_FROM_S, t_end,
                                         modes=(t1, t2))
            lo, hi, _ = bracket(self.samples[tag])
            plans[tag], now = self.plan(tag, fit, t_from, t_read, t_next, aim(lo, hi))
            g = gain_update(self.g[tag], detread.gain_v(KIND[tag], self.vdd), self.state[tag],
                            now, G_MOVE_MIN)
            if g != self.g[tag]:
                # the aim again with the gain that the larger move measured
                self.g[tag] = g
                plans[tag], now = self.plan(tag, fit, t_from, t_read, t_next, aim(lo, hi))
            self.state[tag] = now
        if tk is None:
            self.servo(plans, k)
        return plans

    def after_clock(self, k, tk, clocks_total):
        """After clock k: plan each detector's next reading (aim, plan) and move the stimulus
        to it (servo); the chop's rise after CLOCKS_CHOP0; main()'s code step after
        CLOCKS_BALANCE."""
        if k >= CLOCKS_BALANCE:
            if k == CLOCKS_BALANCE and clocks_total > k:
                # one code step of each stimulus, held to the end (main() only)
                for tag, *_ in DETS:
                    self.stim.x[tag] += code_step(KIND[tag], self.f)
                self.move(k, self.stim.flat_low(self.t))
            return
        t_next = self.nominal_edge(k + 1) - SAMPLE_LEAD_S
        plans = self.aim_again(self.stim.flat_low(self.t), t_next, tk, k)
        if k == CLOCKS_CHOP0:
            # chop rises: the reading inverts about the detector's own zero, the back end (its
            # offset) stays; the reading at chop 1 is taken before the stimulus moves
            self.s.cmd(decks.set_logic("chop", 1, self.vdd))
            self.chop = 1
            for tag, *_ in DETS:
                self.k[(tag, 1)] = -self.k[(tag, 0)]
            t_read = self.stim.flat_low(self.t + CHOP_WAIT_PERIODS * self.period)
            self.run_to(t_read)
            for tag, *_ in DETS:
                plans[tag][0] = self.reading(tag, t_read)
        self.servo(plans, k)

    def servo(self, plan, k):
        """Move each stimulus so that its reading goes from plan[tag][0] to plan[tag][1] through
        the front end's gain, then, SERVO_PERIODS periods on, once more by what the reading
        still lacks (the gain taken from that move where the reading moved enough)."""
        x0 = dict(self.stim.x)
        for tag, (y_now, y_want) in plan.items():
            self.stim.x[tag] += (y_want - y_now) / self.k[(tag, self.chop)]
        self.move(k, self.t)
        t_read = self.stim.flat_low(self.t + SERVO_PERIODS * self.period)
        self.run_to(t_read)
        for tag, (y_now, y_want) in plan.items():
            y = self.reading(tag, t_read)
            dx = self.stim.x[tag] - x0[tag]
            self.k[(tag, self.chop)] = front_gain_update(self.k[(tag, self.chop)], y_now, y, dx)
            self.stim.x[tag] += (y_want - y) / self.k[(tag, self.chop)]
        self.move(k, self.t)

    def move(self, k, t):
        self.run_to(t)
        for line in self.stim.alters():
            self.s.cmd(line)
        self.moves.append((self.t, k, dict(self.stim.x)))
        self.last_move = self.t

    # -- results
    def wave_of(self, tag):
        _, p, n, _ = next(d for d in DETS if d[0] == tag)
        return self.data[f"v({p})"] - self.data[f"v({n})"]

    def stim_measured(self, t0, t1):
        """The stimulus as measured at nodes i and q over [t0, t1]."""
        d, half = self.data, self.vdd / 2
        return {"ddi": duty_pct(d["time"], d["v(i)"], half, t0, t1),
                "ddq": duty_pct(d["time"], d["v(q)"], half, t0, t1),
                "qd": spacing_mean_deg(d["time"], d["v(i)"], d["v(q)"], half, t0, t1)}

    def reading_wave(self, tag, t0, t1, chop):
        """Detector `tag`'s own reading over [t0, t1) (whole periods) from the saved waveforms,
        a duty detector's at chop state `chop` (the one the bench had set there)."""
        d, half = self.data, self.vdd / 2
        if tag in INPUTS:
            return detread.mean_reading_wave(d["time"], d[f"v({INPUTS[tag]})"], t0, t1,
                                             self.vdd, chop)
        fr = [1.0 - high_fraction_wave(d["time"], d[f"v({n})"], half, t0, t1)
              for n in DRIVERS[tag]]
        return detread.reading(KIND[tag], *fr)

    def last_move_before(self, t):
        return max(m[0] for m in self.moves + [(self.t_en,)] if m[0] < t)

    def balance(self):
        """The balance points and settling of the three detectors (module docstring):
        {"ybal": {tag: (y0, y1)}, "thr": {tag: V}, "settle_en": {tag: clocks},
        "settle_step": {tag: clocks}}; the pieces are kept in self.info."""
        d = self.data
        t = d["time"]
        out = {"ybal": {}, "thr": {}, "settle_en": {}, "settle_step": {}}
        info = {}
        for tag, *_ in DETS:
            kind = KIND[tag]
            g = self.g[tag]
            thr, lo, hi, conflict = threshold(self.samples[tag][:CLOCKS_BALANCE])
            v = self.wave_of(tag)
            res = {}
            for chop, end in ((0, CLOCKS_CHOP0), (1, CLOCKS_BALANCE)):
                if self.chops[end - 1] != chop:
                    raise spice.SimulationError(f"clock {end} was not at chop {chop}")
                t_end = self.clock_t[end - 1]
                t_mv = self.last_move_before(t_end)
                phase_t = t_end - SAMPLE_LEAD_S
                # the fit starts SETTLE_AIM_FROM_S after the move, and after the comparator
                # clock's falling edge (its precharge kicks the outputs), half a clock before
                start = max(t_mv + SETTLE_AIM_FROM_S, t_end - self.p_cmp / 2 + KICK_WINDOW_S)
                _, t1, _, t2, _ = self.resp[tag]
                settled, fit = settled_value(t, v, start, t_end, self.period, phase_t,
                                             fit_from=0.0, modes=(t1, t2))
                n_per = int(np.floor((t_end - t_mv - 2e-9) / self.period))
                y = self.reading_wave(tag, t_end - n_per * self.period, t_end,
                                      self.chops[end - 1])
                yb = balance_point(y, settled, thr, g)
                x = self.stim_measured(t_mv + 2e-9, t_end)[tag]
                xb = x + (yb - y) / self.k[(tag, chop)]
                res[chop] = {"ybal": yb, "y": y, "settled": settled, "fit": fit, "x": x,
                             "bal": xb}
            # det_en's settling: the samples at the sampling phase, the stimulus unmoved until
            # the first aim; its slow mode (the faster one has gone by the first clock)
            phase_t = self.clock_t[0] - SAMPLE_LEAD_S
            t_aim = self.moves[0][0]
            n0 = int(np.ceil((self.t_en + SETTLE_EN_FROM_S - phase_t) / self.period))
            n1 = int(np.floor((t_aim - phase_t) / self.period))
            ts = phase_t + self.period * np.arange(n0, n1 + 1)
            fit2 = fit_two_exponentials(ts, np.interp(ts, t, v))
            fit_en = slow_mode(fit2)
            t_from = float(ts[0])
            ds_en = fit_en[0] - float(np.interp(self.t_en, t, v))
            ds_code = g * K_NOMINAL[tag] * code_step(kind, self.f)
            clocks = [self.t_en + j * self.p_cmp for j in range(1, 33)]
            out["ybal"][tag] = (res[0]["ybal"], res[1]["ybal"])
            out["thr"][tag] = thr
            out["settle_en"][tag] = clocks_to_bound(fit_en, t_from, clocks)
            out["settle_step"][tag] = step_settle_clocks(fit_en, t_from - self.t_en, ds_en,
                                                         ds_code, self.p_cmp)
            info[tag] = {"thr": thr, "lo": lo, "hi": hi, "conflict": conflict, "res": res,
                         "fit_en": fit_en, "t_from_en": t_from, "ds_en": ds_en,
                         "ds_code": ds_code}
        self.info = info
        return out


def balance(env, f_hz, work):
    """The balance points of the three detectors at one corner and mismatch sample, with their
    comparators' thresholds and settling.

    env: the corner's environment as qclk_meas.spice.corner_env() gives it (its "header" and
    "netlist" files, "vdd", "dir"); f_hz: the output frequency (N x 100 MHz, N = 4..7); work: a
    folder for the session's deck, log and waveform (det_balance.sp, .log, det_wave.txt,
    det_trace.csv). Runs bench det's deck (the detector block first, so that a mismatch sample
    draws it as bench quad's deck does) through clock CLOCKS_BALANCE only, and returns
    {"ybal": {"ddi": (y0, y1), "ddq": (y0, y1), "qd": (y0, y1)}, "thr": {tag: volts},
    "settle_en": {tag: clocks}, "settle_step": {tag: clocks}, "stats": ngspice's counts}: for
    each detector its own reading (qclk_meas.detread: the clock's mean in % of duty for the duty
    detectors, the drivers' reading in degrees for the quadrature detector) at which its
    comparator's decision flips once the
    detector has settled, at chop 0 and at chop 1 (the comparator reads 1 above it in both
    states: the reading already holds the chop's inversion); the comparator's threshold (V of
    outp - outn); the settling counts of the module's docstring. Raises
    qclk_meas.spice.SimulationError or qclk_meas.wave.MeasurementError when a simulation or a
    measure fails. Cost: one ngspice session of CLOCKS_BALANCE comparator clocks (about 0.71 us
    of simulated time)."""
    r = Run(env, f_hz, work, name="det_balance")
    r.sequence(CLOCKS_BALANCE)
    out = r.balance()
    out["stats"] = r.stats
    return out
