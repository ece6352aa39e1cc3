"""Benches `trim_sweep` and `trim_settle` (studies, outside CI): the output converters' trims code
by code, and their settling after a code step, on the output path's deck (qclk_decks/outpath.py),
one transient a run, at one corner and output frequency (SIGNOFF_FOUT_MHZ), under a mismatch
sample where signoff sim is given --samples.

    python3 studies/trim_sweep.py sweep     (bench trim_sweep)
    python3 studies/trim_sweep.py settle    (bench trim_settle)

The deck, the lock and det_en are bench conv_spread's (conv_spread.start): the output path as
qclk_core wires it, every pin the logic drives from a kit inverter, the ring held within
outpath.TOLERANCE_HOLD of N x 100 MHz, det_en high and the comparators clocked (the
calibration's condition; SIGNOFF_DET_EN = 0 for det_en low). The codes move through
Bench.set_codes (the logic's drivers), inside the one transient. The maximum time step is
outpath.STEP_TARGET's 20 ps, 10 ps at ff (STEP_BY_CORNER), in both modes.

sweep: for each trim named in SIGNOFF_SWEEP (default "xt,qdt"): "xt" is the crossing trims of I
and Q together (ixt = qxt = the code, qdt at 32), "qdt" Q's delay trim (ixt = qxt = 32). Codes
0 to 63 in turn (from mid-code to 0 first); after each change (from MIN_WAIT_S after it),
whole cycles of I back to back, SWEEP_LAG at a time, until the figure the trim moves (I's duty
for xt, the spacing for qdt) of the last cycle lies within SWEEP_TOL of the cycle SWEEP_LAG
before it; the code's figures are the mean over its last SWEEP_LAG cycles (settled_mean;
outpath.figures_of for each cycle), at most MAX_CYCLES cycles.
Figures: TRIM_FIG_CC for TRIM in xt, qdt, FIG in duty_i, duty_q, space, CC the code (two digits),
e.g. xt_duty_i_07 = 47.1. Where xt is swept, then I's crossing trim alone COUPLE_STEP codes below
mid-code, Q's alone, and both at mid-code (cpl_ixt_FIG, cpl_qxt_FIG, cpl_mid_FIG): one crossing
trim alone moves its clock's rising edge, so the spacing that the delay trim must then take up.

settle: for each trim, the codes STEPS in turn from mid-code (steps of 1, 8 and 16 codes, down
and up), each held HOLD_S; the figures of every whole cycle of I after each change
(cycle_figures: I's and Q's duty each over its own period, the spacing over I's period). The
final value of a figure is its mean over the last FINAL_CYCLES cycles of the hold; the settling
time is from the change to the first rising edge of I from which every cycle of the hold lies
within TOL of the final value (settle_time). Figures: TRIM_A_B_FIG_ns (A, B the codes before and
after, FIG duty_i, duty_q, space), TRIM_A_B_FIG_final, TRIM_A_B_FIG_first (the first cycle's
distance from the final value), and noise_FIG (the largest spread of FIG over the last
FINAL_CYCLES cycles of any hold, the measurement's floor).

Common figures: f_mhz, band, vctrl_v, det_en, step_ps (the time step), sim_time_ns, wall_s. Any failed simulation,
failed measure, unmeasurable figure or a hold that does not settle exits non-zero.
"""
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import conv_spread  # noqa: E402
from qclk_decks import outpath  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

MID = outpath.MID
CODES = 1 << outpath.WIDTH
TRIMS = ("xt", "qdt")
SWEEP_TOL = {"duty_i": 0.01, "space": 0.03}   # % and deg, over SWEEP_LAG cycles
SWEEP_LAG = 2                 # even: a two-cycle pattern of the time steps cancels (ff, 400 MHz)
SWEEP_KEY = {"xt": "duty_i", "qdt": "space"}
MIN_WAIT_S = 2e-9
MAX_CYCLES = 40               # a code that has not settled after this many cycles fails
COUPLE_STEP = 8               # codes: one crossing trim alone, for its effect on the spacing
# the time step's target, sweep and settle alike: the other benches' 20 ps (outpath.STEP_TARGET;
# at ff, 400 MHz a cycle's spacing then moves 0.013 deg peak to peak from one cycle to the next
# with nothing changing, under the 0.02 judged), and 10 ps at ff: at 20 ps the ff runs of the
# settling study failed on the integration's own tail after a crossing step, and the sweep at
# ff, 700 MHz stopped on the same kind of tail (docs/failures/trim-settle-step-ff.md)
STEP_BY_CORNER = {"ff": 10e-12}
# the settling study: from mid-code, steps of 1, 8 and 16 codes down and back up
STEPS = (31, 32, 24, 32, 16, 32)
HOLD_S = 24e-9                # each code held this long (17 cycles at 700 MHz, 10 at 400)
FINAL_CYCLES = 4
TOL = {"duty_i": 0.01, "duty_q": 0.01, "space": 0.02}   # % and deg
FIGS = ("duty_i", "duty_q", "space")


def trims_from_env(environ=os.environ):
    """The trims SIGNOFF_SWEEP names (comma-separated, of TRIMS), default all; an unknown name or
    an empty list fails."""
    raw = environ.get("SIGNOFF_SWEEP", "").strip()
    if raw == "":
        return TRIMS
    names = tuple(x.strip() for x in raw.split(",") if x.strip())
    bad = [x for x in names if x not in TRIMS]
    if bad or not names:
        raise spice.SimulationError(f"SIGNOFF_SWEEP = {raw!r}: trims are {', '.join(TRIMS)}")
    return names


def codes_for(trim, code):
    """(ixt, qxt, qdt) with `trim` at `code` and the others at mid-code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    if trim == "xt":
        return code, code, MID
    if trim == "qdt":
        return MID, MID, code
    raise ValueError(f"no trim {trim!r}")


def cycle_figures(ir, i_f, qr, qf):
    """Per whole cycle of I (ir: n + 1 rising edges), the figures that settle_time follows: I's
    duty over its own cycle, Q's duty over Q's own cycle (Q's rising edge in the cycle of I to
    the next one), and the spacing (the mean of Q's rising edge after I's and Q's falling edge
    after I's, in degrees of I's cycle). Returns a list of dicts with t (the cycle's first
    rising edge of I) and those figures; the last cycle of I, whose Q cycle has no next rising
    edge, is left out. Raises wave.MeasurementError where a cycle lacks one edge of each kind."""
    ir, i_f, qr, qf = (np.asarray(e, dtype=float) for e in (ir, i_f, qr, qf))
    if ir.size < 3:
        raise wave.MeasurementError(f"{ir.size} rising edges of I, at least 3 needed")
    if np.any(np.diff(ir) <= 0) or np.any(np.diff(qr) <= 0):
        raise wave.MeasurementError("rising edges do not advance")
    out = []
    for k in range(ir.size - 2):
        r0, r1 = ir[k], ir[k + 1]
        per = r1 - r0
        f = i_f[(i_f > r0) & (i_f < r1)]
        q_r = qr[(qr >= r0) & (qr < r1)]
        if f.size != 1 or q_r.size != 1:
            raise wave.MeasurementError(f"the cycle of I at {r0:.6e} s holds {f.size} falling "
                                        f"edges of I and {q_r.size} rising edges of Q")
        q_next = qr[qr > q_r[0]]
        q_f = qf[(qf > q_r[0]) & (qf < q_r[0] + per)]
        if q_next.size < 1 or q_f.size != 1:
            raise wave.MeasurementError(f"Q's cycle from {q_r[0]:.6e} s is not whole")
        rise = 360.0 * (q_r[0] - r0) / per
        fall = 360.0 * (q_f[0] - f[0]) / per
        out.append({"t": r0, "duty_i": 100 * (f[0] - r0) / per,
                    "duty_q": 100 * (q_f[0] - q_r[0]) / (q_next[0] - q_r[0]),
                    "space": 0.5 * (rise + fall)})
    return out


def settle_time(cycles, key, t_change, tol, final_cycles=FINAL_CYCLES):
    """(settling time, final value, first cycle's distance from it) of figure `key` over
    `cycles` (cycle_figures of one hold, in order, each starting after t_change): the final
    value is the mean of the last final_cycles cycles; the settling time runs from t_change to
    the start of the first cycle from which every cycle lies within tol of it. Raises ValueError
    where the hold is too short or the last cycles are not within tol (not settled)."""
    if len(cycles) < final_cycles + 1:
        raise ValueError(f"{len(cycles)} cycles in the hold, at least {final_cycles + 1} needed")
    if any(c["t"] < t_change for c in cycles):
        raise ValueError("a cycle starts before the change")
    x = np.array([c[key] for c in cycles])
    final = float(np.mean(x[-final_cycles:]))
    off = np.abs(x - final)
    if np.any(off[-final_cycles:] > tol):
        raise ValueError(f"{key} not settled within {tol} over the last {final_cycles} cycles "
                         f"(spread {np.ptp(x[-final_cycles:]):.4g})")
    k = len(x)
    while k > 0 and off[k - 1] <= tol:
        k -= 1
    return cycles[k]["t"] - t_change, final, float(x[0] - final)


def settled_mean(seen, key, tol, lag=SWEEP_LAG):
    """The figures' mean over the last `lag` cycles of `seen` (figures_of dicts, one a cycle,
    in order) once its last cycle lies within tol of the cycle `lag` before it, else None (not
    settled yet, or too few cycles)."""
    if len(seen) < lag + 1 or abs(seen[-1][key] - seen[-1 - lag][key]) >= tol:
        return None
    return {k: float(np.mean([c[k] for c in seen[-lag:]])) for k in seen[-1]}


def settle_codes(b, key, what=""):
    """After a change of codes: whole cycles of I, SWEEP_LAG at a time, from MIN_WAIT_S after
    now, until settled_mean gives the figures; fails after MAX_CYCLES cycles."""
    seen, figs = [], None
    while figs is None:
        if len(seen) >= MAX_CYCLES:
            raise spice.SimulationError(
                f"{what}: {key} still moved "
                f"{abs(seen[-1][key] - seen[-1 - SWEEP_LAG][key]):.4g} over "
                f"{SWEEP_LAG} cycles after {len(seen)} cycles")
        seen += b.cycles(SWEEP_LAG, b.t + MIN_WAIT_S if not seen else None,
                         from_last=bool(seen))
        figs = settled_mean(seen, key, SWEEP_TOL[key])
    return figs


def sweep(b, trims):
    for trim in trims:
        key = SWEEP_KEY[trim]
        for code in range(CODES):
            b.set_codes(*codes_for(trim, code), b.chop)
            figs = settle_codes(b, key, f"{trim} code {code}")
            for fig in FIGS:
                spice.figure(f"{trim}_{fig}_{code:02d}", figs[fig])
        b.set_codes(MID, MID, MID, b.chop)
    if "xt" in trims:
        # one crossing trim alone moves its clock's rising edge, so the spacing too: I's and
        # Q's crossing trims each COUPLE_STEP codes down from mid-code, the other at mid-code
        for name, codes in (("ixt", (MID - COUPLE_STEP, MID, MID)),
                            ("qxt", (MID, MID - COUPLE_STEP, MID)), ("mid", (MID, MID, MID))):
            b.set_codes(*codes, b.chop)
            figs = settle_codes(b, "space")
            for fig in FIGS:
                spice.figure(f"cpl_{name}_{fig}", figs[fig])


def settle(b, trims):
    noise = {k: 0.0 for k in FIGS}
    n_hold = int(math.ceil(HOLD_S / b.period))
    for trim in trims:
        b.set_codes(MID, MID, MID, b.chop)
        b.cycles(n_hold)
        prev = MID
        for code in STEPS:
            t_change = b.t
            b.set_codes(*codes_for(trim, code), b.chop)
            edges = b.window(n_hold + 1, not_before=t_change)
            try:
                cyc = cycle_figures(*edges)
            except wave.MeasurementError as exc:
                raise spice.SimulationError(f"{trim} {prev} -> {code}: {exc}") from exc
            for fig in FIGS:
                try:
                    ts, final, first = settle_time(cyc, fig, t_change, TOL[fig])
                except ValueError as exc:
                    raise spice.SimulationError(f"{trim} {prev} -> {code}: {exc}") from exc
                name = f"{trim}_{prev:02d}_{code:02d}_{fig}"
                spice.figure(f"{name}_ns", ts * 1e9)
                spice.figure(f"{name}_final", final)
                spice.figure(f"{name}_first", first)
                noise[fig] = max(noise[fig], float(np.ptp([c[fig] for c in
                                                           cyc[-FINAL_CYCLES:]])))
            prev = code
    for fig in FIGS:
        spice.figure(f"noise_{fig}", noise[fig])


def main(argv):
    if len(argv) != 1 or argv[0] not in ("sweep", "settle"):
        raise spice.SimulationError("usage: trim_sweep.py sweep|settle")
    t_wall = time.time()
    env = spice.corner_env()
    trims = trims_from_env()
    det_en = conv_spread.det_en_from_env()
    step = STEP_BY_CORNER.get(env["corner"], outpath.STEP_TARGET)
    s, b, f = conv_spread.start(env, (MID, MID, MID), det_en, f"trim_{argv[0]}", step)
    with s:
        b.settle("duty_i", conv_spread.SETTLE_TOL, min_wait=conv_spread.HOLD_S,
                 lag=conv_spread.SETTLE_LAG)
        spice.figure("step_ps", b.step * 1e12)
        spice.figure("f_mhz", f / 1e6)
        spice.figure("band", b.band)
        spice.figure("vctrl_v", b.vctrl)
        spice.figure("det_en", det_en)
        (sweep if argv[0] == "sweep" else settle)(b, trims)
    spice.figure("sim_time_ns", b.t * 1e9)
    spice.figure("wall_s", time.time() - t_wall)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
