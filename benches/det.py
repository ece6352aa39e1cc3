"""Bench `det`: the output path's detectors and comparators on transistors, and their balance
points at chop 0 and chop 1.

Run by signoff as a command bench at one corner and one output frequency (SIGNOFF_FOUT_MHZ),
once for each mismatch sample where the row asks for samples. Cells: qclk_detdec, qclk_ddet,
qclk_qdet, qclk_cmp (the detector block), and qclk_d2s, qclk_d2s_i, whose output inverters the
stimulus copies. Bench quad calls balance() inside its own run (benches share no results).

Circuit. First in the deck, before any other device, qclk_core's own lines of the detector block
(decks.core_lines(decks.DETECTOR_BLOCK): the shared decode, qclk_ddet on I and on Q, qclk_qdet,
the three comparators, in that order): ngspice draws each device's mismatch in the order of the
instances, and bench quad's deck starts with the same block, so that a mismatch sample is the
same draw in both. The comparators' outputs carry the logic's input (LOGIC_IN_F each). I and Q
come from pulse sources with linear edges of STIM_EDGE_S behind STIM_R into copies of the
converter's output stage (qclk_d2s_bk's inverters Mi3, Mi4 and their wire loads, read from the
netlist that signoff supplies with qclk_meas.netlist.read_subckts), on a supply of their own
(vdds), so that the IP's supply source vdd feeds the detector block alone; each of I and Q is
loaded as in the core (decks.iq_loads: 100 fF of wire and a clkbuf_16 clock-tree root). det_en
and chop come from the logic's drivers (decks.logic_driver: a kit inverter from a source behind
a resistor; decks.set_logic moves them); the comparator clock is a driver of the same kind whose
source is a pulse train (logic_clock), 8 N periods of the stimulus long (N = fout / 100 MHz: the
reference divided by 8, as the logic makes it), so that the comparators sample at one phase of
the clocks, as in the circuit where the ring is locked to the reference. No bench element
touches a node of the detector block.

Frequency. The stimulus period is T = 1 / fout exactly, and the transient's maximum step is T
divided by the smallest whole number of steps that keeps it at or under STEP_MAX (72 steps of
19.84 ps at 700 MHz, 125 of 20 ps at 400 MHz): every period sees the same pattern of steps
(docs/failures/loop-step-jitter.md, docs/failures/quad-hold-slip.md), and the stimulus is held
at the row's frequency exactly (not at the nearest period of whole 20 ps steps, 704.2 MHz).

Method: one transient in pipe mode (qclk_meas.pipe: stop, read, alter, resume), so that every
node keeps its state. The three detectors are searched at once, each on its own quantity: I's
duty for the I detector, Q's duty for the Q detector (Q's pulse moved so that the mean of its
rising and falling edges stays put: the I-to-Q spacing averaged over both edges does not move),
Q's delay for the quadrature detector. Every stimulus change is made at an instant where I and Q
are both low and flat (so that no edge is cut). Per clock k of the comparators: the detector's
differential output v_k = outp - outn just before the comparator's clock edge crosses vdd/2 at
the comparator's pin (SAMPLE_LEAD_S before it), and the comparator's latched decision d_k
(DECIDE_S after the edge). A decision d_k = 1 says v_k lies above the comparator's threshold,
d_k = 0 below it: each one brackets the threshold, whatever the detector's state (bracket()).
The search is a bisection of that bracket: before the next clock the stimulus is moved so that
the detector's output lands in the middle of it (aim()), from the settled value that the last
samples extrapolate to (settled_estimate()). The sequence (CLOCKS_*):
  det_en rises at T_EN_S (chop 0), the stimulus at its nominal point (50 %, 50 %, 90 deg);
  clocks 1 and 2: the detector settles from its disabled state, stimulus unmoved (the settling
  from det_en rising is fitted on this part); clocks 3 to 5: bisection at chop 0; after clock 5
  chop rises and each stimulus is moved to the mirror of chop 0's estimate; clock 6: chop 1's
  output settles; clocks 7 and 8: bisection at chop 1 (the duty detectors' balance points are
  taken at clocks 5 and 8). After clock 8 I's and Q's duties go to their duty detectors' balance
  means (the duties that the calibration leaves, which it trims before the spacing) and stay
  there: clock 9 takes the quadrature detector at chop 1 with them; after it chop falls and the
  quadrature detector's stimulus goes to chop 0's estimate, clock 10 takes it at chop 0 (its
  balance points are taken at clocks 10 and 9). The quadrature detector's balance point moves
  with I's and Q's duties (0.2 deg in two runs whose duty searches ended 0.33 % apart in Q's
  duty less I's, qclk_qdet's header), which the duty detectors' searches move by up to their
  offsets: hence its last two clocks at the duties that the calibration would hold. balance()
  ends at clock 10. main() goes on: after clock 10 each stimulus takes one step of the
  converter's trim (CODE_STEP) and is held for clocks 11 to 13 (the settling after a code step,
  the detector's gain and ripple are taken there).
The balance point of a detector at a chop state (balance_point()) is the stimulus at which the
settled output v would sit at the comparator's threshold: b = x + (threshold - S) / G, with x the
stimulus measured at the end of that state's search (the duty of I or Q at node i or q from its
own edges at vdd/2, or the mean of the rising-edge and falling-edge I-to-Q spacings), S the
settled value of v there (settled_value(): the samples of v at the comparator's phase in every
period from SETTLE_FIT_FROM_S after the last move and after the comparator clock's falling edge,
whose precharge kicks the outputs, to the sample, fitted by a constant and one exponential), G the
detector's nominal gain (sign by chop) and the threshold the middle of the bracket that every
decision of the run (both chop states) gives. The bisection leaves x within a bracket's width of
b, so G's error hardly enters b (G's error times (threshold - S) / G); the mean of b0 and b1,
whose distance from 50 % or 90 deg is what the calibration's mean of its two searches leaves,
hardly depends on the threshold either (the threshold enters b0 and b1 with opposite signs).
The stimulus's nominal point is the pulse sources' setting; the output stages put I's and Q's
duty at their nodes about 1.3 % higher (tt), which the search and the measure of x take as they
come.

Figures (name = number), for each detector tag (ddi: I's duty detector, ddq: Q's, qd: the
quadrature detector; duty in %, spacing in deg):
  bal_<tag>_chop0, bal_<tag>_chop1, bal_<tag>_mean; resid_duty_i_pct (bal_ddi_mean - 50),
  resid_duty_q_pct, resid_quad_deg (bal_qd_mean - 90) and each as _abs; offset_<tag> (half the
  difference of the two balance points: the offset that the chop's mean cancels);
  thr_<tag>_mv and thr_width_<tag>_mv (the comparator's threshold and its bracket);
  thr_below_<tag>_mv, thr_above_<tag>_mv, hyst_<tag>_mv (the threshold from the decisions that
  followed a 0 and a 1);
  kick_<tag>_mv (the largest jump of v within KICK_WINDOW_S after a comparator edge) and
  kick_left_<tag>_mv (main() only: the change of the sampled v from one clock of the hold after
  the code step to the next, less the fitted settling's: what a clock's kicks, at its rising and
  its falling edge, leave at the next sample);
  settle_en_tau_<tag>_ns, settle_en_resid_<tag>_mv (the fitted slow exponential at the logic's
  wait, 8 comparator clocks after det_en rose), settle_en_clocks_<tag> (clocks after det_en rose
  until the fit lies within SETTLE_BOUND_V);
  main() only: settle_step_tau_<tag>_ns, settle_step_resid_<tag>_mv, settle_step_clocks_<tag>
  (the same after one code step; the step follows the chop's fall after clock 9 by one clock,
  whose transient the fit takes in too: an upper bound), settle_en_clocks_max and
  settle_step_clocks_max (the slowest of the three detectors: the rows on the logic's wait of
  WAIT_CLOCKS clocks read these), ripple_<tag>_mv (peak to peak of v
  over a period at the end). The detector's gain is not taken here: a code step at this point
  starts from the chop's transient, and the detector's block header gives its gain from a run
  held long enough to settle;
  det_supply_ua (the detector block's mean supply current from det_en rising to the end),
  sim_time_ns, tran_points, tran_iterations, tran_s, wall_s.
Any failed simulation, measure or figure exits non-zero.
"""
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
from qclk_meas import netlist, pipe, quad, spice, wave  # noqa: E402

F_REF = 100e6
CMP_DIV = 8                  # the comparator clock is the reference divided by this
STEP_MAX = 20e-12            # s, the largest maximum time step (a 10 ps step read the duty
                             # detectors within 0.04 mV and the quadrature detector within
                             # 0.8 mV of 20 ps in a scratch deck; 50 or 100 ps 8-17 mV off)
STIM_EDGE_S = 120e-12        # the pulse sources' linear edges (0-100 %)
STIM_R = 300.0               # ohm, between each pulse source and its output stage's input
LOGIC_IN_F = 5e-15           # the logic's input and its route on each comparator output
T_EN_S = 2e-9                # det_en rises here (at the first flat-low instant after it)
SAMPLE_LEAD_S = 20e-12       # v is read this long before the clock edge crosses vdd/2
DECIDE_S = 3e-9              # the decision is read this long after the clock edge
EDGE_SLACK_S = 0.5e-9        # the edge at the pin lags its source by the logic inverter's delay
                             # (tens of ps); the stop after a clock allows this much
SAMPLE_PHASE = 0.6           # the comparator edge lies this far into I's period (from I's
                             # rising edge), the same at every clock
I_RISE_PHASE = 0.2           # I's rising ramp starts this far into the first period
NOMINAL = {"ddi": 50.0, "ddq": 50.0, "qd": 90.0}
CLOCKS_SETTLE = 2            # clocks after det_en rises with the stimulus unmoved
CLOCKS_CHOP0 = 5             # the last clock of the searches at chop 0
CLOCKS_CHOP1 = 8             # the last clock of the searches at chop 1 (from clock 6)
CLOCKS_QD1 = 9               # the quadrature detector at chop 1 with I and Q at their duty
CLOCKS_QD0 = 10              # detectors' balance means, then at chop 0
CLOCKS_BALANCE = 10          # the last clock of balance()
CLOCKS_STEP = 3              # main(): clocks held after one code step
PRIOR_HALF_MV = 12.0         # the threshold's bracket before any decision: +-12 mV (3.6 times
                             # the comparator's offset sigma, qclk_cmp's header)
TAU_GUESS_S = 25e-9          # the detectors' slow time constant, for aim() only
SETTLE_FIT_FROM_S = 15e-9    # settled_value() fits the samples from this long after a move
SETTLE_BOUND_V = 0.1e-3      # the settling figures count clocks until within this
KICK_WINDOW_S = 3e-9
WAIT_CLOCKS = 8              # the logic's wait after a change, in comparator clocks
# one step of the converters' trims (analog/qclk_d2s.spice, tt, no mismatch): the crossing trim
# 0.249 % of duty a code at 704 MHz and 0.169 % at 400 MHz, the delay trim 0.391 and 0.260 deg;
# straight lines between, as qclk_model/outpath.py has them
CODE_STEP = {"duty": (0.17, 0.25), "quad": (0.26, 0.39)}
DETS = (("ddi", "ddip", "ddin", "cmpi"), ("ddq", "ddqp", "ddqn", "cmpq"),
        ("qd", "qdp", "qdn", "cmpqd"))
RUN_GUARD_S = 3600


def code_step(kind, f_hz):
    """One trim code's step of the stimulus at f_hz: % of duty (kind "duty") or deg ("quad")."""
    lo, hi = CODE_STEP[kind]
    return lo + (hi - lo) * (f_hz / 1e6 - 400.0) / 300.0


def gain_nominal(tag, vdd):
    """The detector's nominal gain, volts of outp - outn per % of duty (duty detectors:
    2 vdd per unit of duty) or per degree (quadrature detector: 2 vdd per 180 deg), at chop 0."""
    return 2 * vdd / 100.0 if tag in ("ddi", "ddq") else 2 * vdd / 180.0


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


def split_by_previous(samples):
    """(after_0, after_1): the (v, d) samples whose previous decision was 0 (the threshold
    approached from below) and 1 (from above); the first sample has no previous one."""
    after = {0: [], 1: []}
    for prev, cur in zip(samples[:-1], samples[1:]):
        after[prev[1]].append(cur)
    return after[0], after[1]


def clipped_middle(samples, lo, hi):
    """The middle of the bracket that samples give (bracket()), each side clipped to [lo, hi]
    (the bracket of every decision): the threshold seen by a subset of the decisions."""
    a, b, _ = bracket(samples)
    return 0.5 * (min(max(a, lo), hi) + max(min(b, hi), lo))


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


def settled_estimate(v_now, v_before, dt, tau=TAU_GUESS_S):
    """The value a first-order approach reaches from v_before to v_now over dt (for aiming)."""
    r = np.exp(-dt / tau)
    return v_now + (v_now - v_before) * r / (1 - r)


def fit_exponential(t, v, taus=None):
    """Least-squares fit of v = s + a exp(-(t - t[0]) / tau) over a grid of tau (s): returns
    (s, a, tau, rms). A constant fits when a is negligible; fewer than 4 points, a non-finite
    sample or time that does not advance fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or t.shape != v.shape:
        raise wave.MeasurementError(f"{t.size} samples for an exponential fit, at least 4")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise wave.MeasurementError("fit samples are not finite or do not advance")
    x = t - t[0]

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


def settled_value(t, v, t_move, t_end, period, phase_t, fit_from=SETTLE_FIT_FROM_S):
    """The settled value of v at the sampling phase: v at phase_t + n period for every period in
    [t_move + fit_from, t_end], fitted by a constant and one exponential (fit_exponential);
    returns (settled, fit). The samples are interpolated from the waveform (t, v)."""
    t = np.asarray(t, dtype=float)
    n0 = int(np.ceil((t_move + fit_from - phase_t) / period))
    n1 = int(np.floor((t_end - phase_t) / period + 1e-9))
    ts = phase_t + period * np.arange(n0, n1 + 1)
    if ts.size < 4 or ts[0] < t[0] or ts[-1] > t[-1]:
        raise wave.MeasurementError(
            f"{ts.size} samples between {t_move + fit_from:.4e} and {t_end:.4e} s to settle on")
    vs = np.interp(ts, t, v)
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


def kick(t, v, t_edge, lead=SAMPLE_LEAD_S, window=KICK_WINDOW_S, left=KICK_WINDOW_S):
    """A decision's kickback on v: (the largest |v - v_before| within window after t_edge, the
    change v(t_edge + left) - v_before), v_before = v(t_edge - lead)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_edge - lead < t[0] or t_edge + max(window, left) > t[-1]:
        raise wave.MeasurementError(f"no waveform around the clock edge at {t_edge:.4e} s")
    v0 = np.interp(t_edge - lead, t, v)
    keep = (t >= t_edge) & (t <= t_edge + window)
    jump = float(np.max(np.abs(v[keep] - v0))) if np.any(keep) else 0.0
    return jump, float(np.interp(t_edge + left, t, v) - v0)


def ripple_pp(t, v, t0, period):
    """Peak to peak of v over [t0, t0 + period], less the straight line through its ends (the
    slow drift of a detector still settling)."""
    t = np.asarray(t, dtype=float)
    keep = (t >= t0) & (t <= t0 + period)
    if np.count_nonzero(keep) < 8:
        raise wave.MeasurementError(f"too few samples in the period at {t0:.4e} s")
    tk, vk = t[keep], np.asarray(v, dtype=float)[keep]
    line = np.interp(tk, [tk[0], tk[-1]], [vk[0], vk[-1]])
    d = vk - line
    return float(d.max() - d.min())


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
    """I's and Q's pulse sources: duties (%) and the spacing (deg, of the mean of the rising and
    falling edges), and the alter commands that set them."""

    def __init__(self, f_hz, vdd):
        self.period = 1.0 / f_hz
        self.vdd = vdd
        self.x = dict(NOMINAL)

    def params(self, src):
        """(td, pw) of a source ("i" or "q") for the present duties and spacing: the 50 %
        level's duty is (pw + edge) / period; a duty change moves the rising ramp back and the
        falling one on by half of it each, so that the mean of the two edges stays put."""
        p, e = self.period, STIM_EDGE_S
        duty = (self.x["ddi"] if src == "i" else self.x["ddq"]) / 100.0
        td = I_RISE_PHASE * p - (duty - 0.5) * p / 2
        if src == "q":
            td += (self.x["qd"] / 360.0) * p
        return td, duty * p - e

    def source_line(self, src, node):
        td, pw = self.params(src)
        e = STIM_EDGE_S
        return (f"V_st_{src} st_{src} 0 pulse(0 {self.vdd:.4f} {td:.6e} {e:.4e} {e:.4e} "
                f"{pw:.6e} {self.period:.6e})\nR_st_{src} st_{src} {node} {STIM_R:g}\n")

    def alters(self):
        out = []
        for src in ("i", "q"):
            td, pw = self.params(src)
            e = STIM_EDGE_S
            out.append(f"alter @v_st_{src}[pulse] = [ 0 {self.vdd:.4f} {td:.6e} {e:.4e} "
                       f"{e:.4e} {pw:.6e} {self.period:.6e} ]")
        return out

    def flat_low(self, t):
        """The first instant at or after t where I and Q are both low and flat, for any stimulus
        within a few % and degrees of nominal: 7/8 into I's period from its rising ramp."""
        p = self.period
        k = np.ceil((t - (I_RISE_PHASE + 0.875) * p) / p)
        return (I_RISE_PHASE + 0.875 + k) * p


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
    for _, p, n, out in DETS:
        saves += [f"v({p})", f"v({n})", f"v({out})"]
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
        self.s_est = {tag: {} for tag, *_ in DETS}       # clock -> (settled estimate, stim, chop)
        self.s = None

    # -- session helpers
    def run_to(self, t_next):
        first = None
        if self.t == 0.0:
            first = f"tran {self.step:.6e} 20u 0 {self.step:.6e}"
        self.s.run_to(t_next, first=first)
        self.t = t_next

    def meas(self, spec):
        self.n_meas += 1
        return self.s.meas(f"m{self.n_meas}", spec)

    def vdiff(self, tag, t):
        _, p, n, _ = next(d for d in DETS if d[0] == tag)
        return self.meas(f"find v({p}) at={t:.6e}") - self.meas(f"find v({n}) at={t:.6e}")

    def nominal_edge(self, k):
        """Where the k-th comparator clock edge (1-based) is meant to be."""
        return self.first_clock + (k - 1) * self.p_cmp

    def sequence(self, clocks_total):
        half = self.vdd / 2
        self.first_clock = self.stim.flat_low(T_EN_S) + self.p_cmp
        # the edge at the sampling phase of I's period
        p = self.period
        k = np.ceil((self.first_clock - (I_RISE_PHASE + SAMPLE_PHASE) * p) / p)
        self.first_clock = (I_RISE_PHASE + SAMPLE_PHASE + k) * p
        deck, self.saves = circuit(self.env, self.f, self.stim, self.first_clock)
        decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", self.work)
        decks.kit_cell("sky130_fd_sc_hd__inv_1", self.work)
        with pipe.Session(deck, self.work, self.name, timeout_s=RUN_GUARD_S) as s:
            self.s = s
            s.cmd(spice.control_header())
            self.t_en = self.stim.flat_low(T_EN_S)
            self.run_to(self.t_en)
            s.cmd(decks.set_logic("det_en", 1, self.vdd))
            for k in range(1, clocks_total + 1):
                edge_nom = self.nominal_edge(k)
                t_read = self.stim.flat_low(edge_nom + DECIDE_S + EDGE_SLACK_S)
                self.run_to(t_read)
                tk = self.meas(f"when v(cmpclk)={half:.4f} rise=1 td={edge_nom - 1e-9:.6e}")
                self.clock_t.append(tk)
                for tag, _, _, out in DETS:
                    v = self.vdiff(tag, tk - SAMPLE_LEAD_S)
                    d = int(self.meas(f"find v({out}) at={tk + DECIDE_S:.6e}") > half)
                    self.samples[tag].append((v, d))
                self.after_clock(k, tk)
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

    def after_clock(self, k, tk):
        """Decide the stimulus for the next clock (bisection), the chop changes, the duties held
        for the quadrature detector's last two clocks, the code step."""
        self.chops.append(self.chop)
        if k < CLOCKS_SETTLE:
            return
        dt = self.period * max(1, int(round(20e-9 / self.period)))
        est = {}
        for tag, *_ in DETS:
            v_before = self.vdiff(tag, tk - SAMPLE_LEAD_S - dt)
            est[tag] = settled_estimate(self.samples[tag][-1][0], v_before, dt)
            self.s_est[tag][k] = (est[tag], dict(self.stim.x), self.chop)
        if k >= CLOCKS_BALANCE:
            if k == CLOCKS_BALANCE:
                # one code step of each stimulus, held to the end (main() only)
                self.stim.x["ddi"] += code_step("duty", self.f)
                self.stim.x["ddq"] += code_step("duty", self.f)
                self.stim.x["qd"] += code_step("quad", self.f)
                self.move(k, tk)
            return
        chop_next = self.chop
        for tag, *_ in DETS:
            lo, hi, _ = bracket(self.samples[tag])
            target = aim(lo, hi)
            g = gain_nominal(tag, self.vdd)
            gc = g if self.chop == 0 else -g
            if k == CLOCKS_CHOP0:
                # chop rises: the reading turns about the zero that chop 0 found
                z = self.stim.x[tag] - est[tag] / g
                self.stim.x[tag] = z - target / g
                chop_next = 1
            elif k == CLOCKS_CHOP1 and tag != "qd":
                # I and Q to their duty detectors' balance means (the duties the calibration
                # leaves) for the quadrature detector's last two clocks
                self.stim.x[tag] = 0.5 * (self.estimate_b(tag, CLOCKS_CHOP0)
                                          + self.estimate_b(tag, CLOCKS_CHOP1))
            elif k == CLOCKS_QD1 and tag == "qd":
                # chop falls: the quadrature detector to chop 0's estimate
                self.stim.x[tag] = self.estimate_b(tag, CLOCKS_CHOP0)
                chop_next = 0
            elif k < CLOCKS_CHOP1 or tag == "qd" and k == CLOCKS_CHOP1:
                self.stim.x[tag] += (target - est[tag]) / gc
        if chop_next != self.chop:
            self.s.cmd(decks.set_logic("chop", chop_next, self.vdd))
            self.chop = chop_next
        self.move(k, tk)

    def estimate_b(self, tag, k):
        """The balance point (in the sources' setting) that clock k's settled estimate gives."""
        s_now, x, chop = self.s_est[tag][k]
        lo, hi, _ = bracket(self.samples[tag])
        g = gain_nominal(tag, self.vdd) * (1 if chop == 0 else -1)
        return x[tag] + (aim(lo, hi) - s_now) / g

    def move(self, k, tk):
        for line in self.stim.alters():
            self.s.cmd(line)
        self.moves.append((self.t, k, dict(self.stim.x)))

    # -- results
    def stim_measured(self, t0, t1):
        """The stimulus as measured at nodes i and q over [t0, t1]."""
        d, half = self.data, self.vdd / 2
        return {"ddi": duty_pct(d["time"], d["v(i)"], half, t0, t1),
                "ddq": duty_pct(d["time"], d["v(q)"], half, t0, t1),
                "qd": spacing_mean_deg(d["time"], d["v(i)"], d["v(q)"], half, t0, t1)}

    def last_move_before(self, t):
        return max(m[0] for m in self.moves if m[0] < t)

    def balance(self):
        """{tag: (b0, b1)} and the pieces they came from."""
        d = self.data
        out, info = {}, {}
        for tag, p, n, _ in DETS:
            thr, lo, hi, conflict = threshold(self.samples[tag][:CLOCKS_BALANCE])
            v = d[f"v({p})"] - d[f"v({n})"]
            res = {}
            ends = {0: CLOCKS_QD0, 1: CLOCKS_QD1} if tag == "qd" else \
                {0: CLOCKS_CHOP0, 1: CLOCKS_CHOP1}
            for chop in (0, 1):
                if self.chops[ends[chop] - 1] != chop:
                    raise spice.SimulationError(f"clock {ends[chop]} was not at chop {chop}")
                t_end = self.clock_t[ends[chop] - 1]
                t_mv = self.last_move_before(t_end)
                phase_t = t_end - SAMPLE_LEAD_S
                # the fit starts SETTLE_FIT_FROM_S after the move, and after the comparator
                # clock's falling edge (its precharge kicks the outputs), half a clock before
                start = max(t_mv + SETTLE_FIT_FROM_S, t_end - self.p_cmp / 2 + KICK_WINDOW_S)
                settled, fit = settled_value(d["time"], v, start, t_end, self.period, phase_t,
                                             fit_from=0.0)
                x = self.stim_measured(t_mv + 2e-9, t_end)[tag]
                g = gain_nominal(tag, self.vdd) * (1 if chop == 0 else -1)
                res[chop] = (balance_point(x, settled, thr, g), x, settled, fit)
            out[tag] = (res[0][0], res[1][0])
            info[tag] = {"thr": thr, "lo": lo, "hi": hi, "conflict": conflict, "res": res}
        self.info = info
        return out


def balance(env, f_hz, work):
    """The balance points of the three detectors at one corner and mismatch sample.

    env: the corner's environment as qclk_meas.spice.corner_env() gives it (its "header" and
    "netlist" files, "vdd", "dir"); f_hz: the output frequency (N x 100 MHz, N = 4..7); work: a
    folder for the session's deck, log and waveform (det_balance.sp, .log, det_wave.txt,
    det_trace.csv). Runs bench det's deck (the detector block first, so that a mismatch sample
    draws it as bench quad's deck does) through clock CLOCKS_BALANCE only, and returns
    {"ddi": (b0, b1), "ddq": (b0, b1), "qd": (b0, b1)}: for I's and Q's duty detectors the duty
    of I (Q) in % at which the comparator's decision flips once the detector has settled, at
    chop 0 and at chop 1 (the decision before the logic inverts it at chop 1: at chop 0 the
    comparator reads 1 above b0, at chop 1 below b1), measured as I's (Q's) duty at its own node
    from its edges at vdd/2; for the quadrature detector the same in degrees of the mean of the
    rising-edge and falling-edge I-to-Q spacings, taken with I's and Q's duties at their duty
    detectors' balance means (at chop 0 the comparator reads 1 above b0, Q late). Raises
    qclk_meas.spice.SimulationError or qclk_meas.wave.MeasurementError when a simulation or a
    measure fails. Cost: one ngspice session of CLOCKS_BALANCE comparator clocks (about 0.81 us
    of simulated time at 400 and 700 MHz; docs/tables/det.md gives the time points and seconds
    of the runs)."""
    r = Run(env, f_hz, work, name="det_balance")
    r.sequence(CLOCKS_BALANCE)
    return r.balance()


def output_frequency():
    f_mhz = float(os.environ.get("SIGNOFF_FOUT_MHZ", "0"))
    if f_mhz <= 0:
        raise spice.SimulationError("SIGNOFF_FOUT_MHZ is not set")
    return f_mhz * 1e6


def main():
    t_wall = time.time()
    env = spice.corner_env()
    f_hz = output_frequency()
    r = Run(env, f_hz, env["dir"])
    r.sequence(CLOCKS_BALANCE + CLOCKS_STEP)
    bal = r.balance()
    d = r.data
    fig = spice.figure
    target = {"ddi": 50.0, "ddq": 50.0, "qd": 90.0}
    resid_name = {"ddi": "resid_duty_i_pct", "ddq": "resid_duty_q_pct", "qd": "resid_quad_deg"}
    wait_t = WAIT_CLOCKS * r.p_cmp
    settle_en, settle_step = {}, {}
    for tag, p, n, _ in DETS:
        b0, b1 = bal[tag]
        info = r.info[tag]
        fig(f"bal_{tag}_chop0", b0)
        fig(f"bal_{tag}_chop1", b1)
        fig(f"bal_{tag}_mean", 0.5 * (b0 + b1))
        fig(resid_name[tag], 0.5 * (b0 + b1) - target[tag])
        fig(resid_name[tag].replace("_pct", "_abs_pct").replace("_deg", "_abs_deg"),
            abs(0.5 * (b0 + b1) - target[tag]))
        fig(f"offset_{tag}", 0.5 * (b0 - b1))
        fig(f"thr_{tag}_mv", 1e3 * info["thr"])
        fig(f"thr_width_{tag}_mv", 1e3 * (info["hi"] - info["lo"]))
        fig(f"thr_conflict_{tag}_mv", 1e3 * info["conflict"])
        below, above = split_by_previous(r.samples[tag])
        tb = clipped_middle(below, info["lo"], info["hi"])
        ta = clipped_middle(above, info["lo"], info["hi"])
        fig(f"thr_below_{tag}_mv", 1e3 * tb)
        fig(f"thr_above_{tag}_mv", 1e3 * ta)
        fig(f"hyst_{tag}_mv", 1e3 * (ta - tb))
        v = d[f"v({p})"] - d[f"v({n})"]
        t_last = d["time"][-1]
        kicks = [kick(d["time"], v, tk) for tk in r.clock_t if tk + KICK_WINDOW_S <= t_last]
        fig(f"kick_{tag}_mv", 1e3 * max(k[0] for k in kicks))
        # settling from det_en rising: the samples at the sampling phase, unmoved stimulus
        t_mv = r.moves[0][0]
        phase_t = r.clock_t[0] - SAMPLE_LEAD_S
        _, fit = settled_value(d["time"], v, r.t_en, t_mv, r.period, phase_t,
                               fit_from=20e-9)
        t_from = r.t_en + 20e-9
        t_from = phase_t + r.period * np.ceil((t_from - phase_t) / r.period)
        fig(f"settle_en_tau_{tag}_ns", 1e9 * fit[2])
        fig(f"settle_en_resid_{tag}_mv", 1e3 * abs(residual_at(fit, t_from, r.t_en + wait_t)))
        clocks = [r.t_en + j * r.p_cmp for j in range(1, 33)]
        settle_en[tag] = clocks_to_bound(fit, t_from, clocks)
        fig(f"settle_en_clocks_{tag}", settle_en[tag])
        # the code step after clock CLOCKS_BALANCE
        t_step = r.moves[-1][0]
        t_end = r.clock_t[-1]
        phase_t = t_end - SAMPLE_LEAD_S
        s_after, fit = settled_value(d["time"], v, t_step, t_end, r.period, phase_t,
                                     fit_from=5e-9)
        t_from = t_step + 5e-9
        t_from = phase_t - r.period * np.floor((phase_t - t_from) / r.period)
        fig(f"settle_step_tau_{tag}_ns", 1e9 * fit[2])
        fig(f"settle_step_resid_{tag}_mv", 1e3 * abs(residual_at(fit, t_from, t_step + wait_t)))
        clocks = [t_step + j * r.p_cmp for j in range(1, 33)]
        settle_step[tag] = clocks_to_bound(fit, t_from, clocks)
        fig(f"settle_step_clocks_{tag}", settle_step[tag])
        # what a clock's kicks (its rising and falling edges) leave at the next sample: the
        # change of the sampled v from one clock of the hold to the next, less what the fitted
        # settling moved over the same time
        left = []
        for k in range(CLOCKS_BALANCE + 1, len(r.clock_t)):
            t_a, t_b = r.clock_t[k - 1] - SAMPLE_LEAD_S, r.clock_t[k] - SAMPLE_LEAD_S
            change = r.samples[tag][k][0] - r.samples[tag][k - 1][0]
            drift = residual_at(fit, t_from, t_b) - residual_at(fit, t_from, t_a)
            left.append(change - drift)
        if not left:
            raise wave.MeasurementError("no two clocks of the hold to read a kickback's remainder")
        fig(f"kick_left_{tag}_mv", 1e3 * float(np.mean(left)))
        fig(f"ripple_{tag}_mv", 1e3 * ripple_pp(d["time"], v, t_end - 2 * r.period, r.period))
    # the logic's wait (WAIT_CLOCKS) holds if the slowest of the three settles within it
    fig("settle_en_clocks_max", worst_clocks(settle_en)[0])
    fig("settle_step_clocks_max", worst_clocks(settle_step)[0])
    t, i_vdd = d["time"], -d["i(vdd)"]
    fig("det_supply_ua", 1e6 * wave.mean_power(t, i_vdd, 1.0, r.t_en + 1e-9, r.clock_t[-1]))
    fig("sim_time_ns", 1e9 * r.t)
    for name, value in r.stats.items():
        fig(name, value)
    fig("wall_s", time.time() - t_wall)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"det bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
