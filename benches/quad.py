"""Bench `quad`: the output path's calibration and the I/Q spacing and duties after it.

Run by signoff as a command bench at one corner and one output frequency (SIGNOFF_FOUT_MHZ), once
for each mismatch sample where the row asks for samples. Cells: qclk_ring, qclk_bias, the four
converters (analog/qclk_d2s.spice), qclk_lpf, qclk_div (its clock inverter cell), qclk_detdec,
qclk_ddet, qclk_qdet, qclk_cmp.

What it does, in one run (one mismatch sample, one corner, one frequency):
1. The detectors' balance points: bench det's measurement (qclk_decks/detdeck.py, balance()) on its
   own deck, the detectors and comparators in transistors fed with clocks of set duty and spacing:
   for each detector (I's and Q's duty detectors, the quadrature detector) and each chop state, the
   detector's own reading of its input (qclk_meas.detread: a duty detector's clock mean at its
   input, 100 mean / vdd % at chop 0 and 100 less that at chop 1; the quadrature detector's
   drivers' reading, taken at its drivers' inputs) at which its comparator's decision flips once
   the detector's low-pass has settled; the comparators' thresholds; the detectors' settling
   after det_en rises and after one code's step. Both decks start with the same detector block
   (decks.DETECTOR_BLOCK), so under a mismatch sample the detectors and comparators are the same
   draw in both. A balance point as a reading is a property of what comes after the reading (a
   duty detector's low-pass, reference and exchange, the quadrature detector's drivers and
   low-pass, the comparator), which does not see what edges reach the detector; how the detector
   reads the converters' own edges is read here, in the output path.
2. The output path in transistors (qclk_decks/outpath.py: the bias, the ring, the four converters,
   the filter on vctrl, the detectors and comparators, as qclk_core wires them; I and Q loaded as
   in the loop; every pin the logic drives from a kit inverter), held within outpath's
   TOLERANCE_HOLD of N x 100 MHz by secant steps on vctrl.
3. Before trim: every trim at mid-code 32, det_en low, the comparators idle (as in use before a
   calibration): RAW_CYCLES cycles of I and Q.
4. The calibration in the model, deciding from the transistors: the logic's search
   (qclk_model/quad_search.py, held equal to rtl/qclk_cal.sv over every decision sequence of each
   search by tests/test_cal_equivalence.py) proposes codes; det_en is high and the comparators'
   clock runs, as in a calibration. For each decision the codes go to the output path, which
   runs until the quantity of the trim under search (I's duty for ixt, Q's duty for qxt, the
   spacing for qdt) has settled, or the detector's reading lies far from its balance point, or
   has crossed it on the first cycle (decide()); the decision of the comparator that the search
   reads is then its detector's own reading (over the cycles of I that settled, else the
   last one) against that detector's balance point from step 1 in the chop state of the
   decision: a 1 where it lies above (the reading holds the chop's inversion). The two other
   comparators, whose decisions the search does not use, are not read (the trace marks them
   UNREAD). The waits between decisions are not simulated here: bench det's measurement gives
   the detectors' settling within the logic's wait.
5. After trim: the final codes, det_en low and the comparators idle, as in use: FINAL_CYCLES
   cycles once the spacing and both duties have settled.

Figures (name = number), from the edges of I and Q at vdd/2 (outpath.figures_of): qerr_deg =
|I-to-Q spacing averaged over rising and falling edges - 90| after trim; qerr_raw_deg the same
before trim; space_rise_deg, space_fall_deg, duty_i_pct, duty_q_pct after trim, and
space_rise_raw_deg, space_fall_raw_deg, duty_i_raw_pct, duty_q_raw_pct before; the codes found
(ixt_code, qxt_code, qdt_code and each search's chop-0 and chop-1 codes), offset_*_codes (half the
difference of the chop-1 and chop-0 codes), cal_fail; the balance points used (ybal_ddi_chop0_pct
..., ybal_qd_chop1_deg: the detectors' readings) and the comparators' thresholds (thr_ddi_mv,
...);
bench det's settling figures (settle_en_clocks_max, settle_step_clocks_max) and its session's
counts (det_tran_points, det_tran_iterations); the output path's own balance points
(obal_ddi_chop0_pct ... obal_qd_chop1_deg: the duty or spacing at which each search's detector
reads its balance point, output_balances()) and the detectors' residuals after the chop's mean
from them (det_resid_duty_i_pct, det_resid_duty_q_pct, det_resid_quad_deg and their absolute
values); decisions, settle_cycles_max and settle_cycles_mean (cycles of I waited for a
decision), f_mhz, band, vctrl_v, sim_time_ns, wall_s and ngspice's counts of the output path's
session (tran_points, tran_iterations). The decision trace goes to quad_trace.csv in SIGNOFF_DIR.
Any failed simulation, measure or figure exits non-zero. Cost: docs/tables/quad_cost.md.
"""
import csv
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks import outpath  # noqa: E402
from qclk_model import quad_search  # noqa: E402
from qclk_meas import pipe, spice, wave  # noqa: E402

RAW_CYCLES = 4             # cycles of I and Q before trim
FINAL_CYCLES = 4           # cycles of I and Q after trim
ACCEPT_HOLD = 1e-3         # the ring taken within 0.1 % of the row's frequency (the bench holds
                           # it within 0.2 %) where the secant steps leave it outside 1e-4
HOLD_SETTLE_S = 2e-9       # after the lock, before the figures before trim
CODE_WAIT_S = 0.3e-9       # after a code change, before the first cycle that counts
# a decision's quantity has settled once a cycle lies within TOL of the same figure LAG cycles
# before (outpath.Bench.settle); it is taken earlier where it lies further from the balance point
# than FAR_FACTOR times its last move over the lag plus TOL (the tail left is below that move).
# TOL stands above the figures' numerical scatter from one cycle to the next (tt, 700 MHz, trims
# settled: about 0.003 % of duty and 0.03 deg of spacing), so that a settled quantity is seen as
# settled; a decision within TOL of its balance point is one that the detector could take either
# way (a 24th of a delay-trim step, a 30th of a crossing-trim step at 700 MHz)
TOL = {"duty_i": 0.008, "duty_q": 0.008, "space": 0.04}     # % of duty, degrees
# the same for the detector's own reading, which moves about 1.0 (a duty detector's clock mean)
# and 1.5 (the quadrature detector's drivers' reading) times the quantity (qclk_decks/detdeck.py's
# K_NOMINAL)
TOL_READ = {"duty_i": 0.008, "duty_q": 0.008, "space": 0.06}
LAG = 1
FINAL_LAG = 2              # the figures after trim: settled over two cycles
FAR_FACTOR = 4.0
FINAL_WAIT_S = 1e-9        # after the final codes and det_en low, before settling is checked
# a decision is taken on the first cycle after a code change where the detector's reading has
# crossed its balance point from the previous decision's reading (in the same search) by more
# than CROSS_MARGIN (above a cycle's scatter of the reading: the duty detectors' clock mean
# 0.003 % rms, 0.010 % peak to peak over 150 cycles of a held stimulus in bench det's run at tt,
# 700 MHz; the quadrature detector's drivers' reading about 0.04 deg in bench det's runs at tt,
# 700 MHz, three times which its margin is): the trims settle without overshoot, their first
# cycle lagging the settled value (make trim-settle, docs/tables/trim_settle.md), so the settled
# reading lies further on that side
CROSS_MARGIN = {"duty_i": 0.1, "duty_q": 0.1, "space": 0.12}
RUN_GUARD_S = 3600         # a hung session is stopped after this
KEYS = ("duty_i", "duty_q", "space")     # the quantity each detector reads, READS order
DETS = ("ddi", "ddq", "qd")              # bench det's names, READS order
CODES_SOURCE = ("codes: the calibration's search in the model (qclk_model/quad_search.py, held "
                "equal to rtl/qclk_cal.sv by tests/test_cal_equivalence.py), each decision "
                "taken from this run's output path in transistors (each detector's own reading "
                "of the converters' edges: a duty detector's clock mean, the quadrature "
                "detector's drivers' reading) against the balance points "
                "that bench det's measurement found in this run for that detector, chop state "
                "and sample")


def decision(reading, balance):
    """A comparator's decision on its detector's own reading (qclk_meas.detread: % of duty,
    degrees of spacing) against the detector's balance point at that chop state, as bench det
    measured it: 1 when the reading lies above it. The reading holds the chop's inversion, so
    the rule is the same at chop 0 and chop 1: the comparator reads 1 when the settled outp -
    outn, which the reading sets, lies above its threshold."""
    for v in (reading, balance):
        if v is None or not np.isfinite(v):
            raise ValueError("a reading or balance point is not a finite number")
    return int(reading > balance)


def crossed(y_prev, y, balance, margin):
    """Whether reading y lies on the other side of the balance point from y_prev, by more than
    margin."""
    return (y_prev - balance) * (y - balance) < 0 and abs(y - balance) > margin


UNREAD = "-"        # the trace's mark for a comparator whose detector a decision did not read


def decide(b, codes, read, ybal, log, prev=None):
    """Apply codes (ixt, qxt, qdt, det_chop) to the output path and run until the quantity of
    detector `read` (I's duty, Q's duty or the spacing) can be decided: it has settled
    (outpath's lag test within TOL), or that detector's own reading lies further from its
    balance point than FAR_FACTOR times its move over the lag plus TOL_READ, or it repeats
    every other cycle within TOL (alternating(): the reading then the mean of the last two
    cycles'), or, on the first cycle, the reading has crossed the balance point from `prev` (the
    previous decision's reading in the same search) by more than CROSS_MARGIN. Returns (the
    decisions in READS order: the read detector's from its own reading against its balance
    point at this chop state, 1 where the reading lies above, the two other detectors' 0, which
    the search does not use, and which the trace marks UNREAD; the read detector's reading)."""
    key = KEYS[read]
    tag = DETS[read]
    ixt, qxt, qdt, chop = codes
    b.set_codes(ixt, qxt, qdt, chop)
    bal = ybal[tag][chop]
    seen = b.cycles(1, b.t + CODE_WAIT_S)
    ys = [b.reading(tag, *b.windows[0])]
    rule = None
    if prev is not None and crossed(prev, ys[0], bal, CROSS_MARGIN[key]):
        rule = "crossed"
    else:
        seen += b.cycles(LAG, from_last=True)
        ys += [b.reading(tag, *w) for w in b.windows]
    while rule is None:
        move = abs(seen[-1][key] - seen[-1 - LAG][key])
        y_move = abs(ys[-1] - ys[-1 - LAG])
        if move < TOL[key]:
            rule = "settled"
        elif abs(ys[-1] - bal) > FAR_FACTOR * y_move + TOL_READ[key]:
            rule = "far"
        elif alternating(seen, key, TOL[key]):
            rule = "alternating"
        if rule:
            break
        if len(seen) >= outpath.MAX_WINDOWS:
            raise spice.SimulationError(
                f"{key} still moved {move:.4g} over {LAG} cycles after {len(seen)} cycles at "
                f"codes {codes}, its detector's reading {abs(ys[-1] - bal):.4g} from its "
                f"balance point")
        seen += b.cycles(1, from_last=True)
        ys.append(b.reading(tag, *b.windows[-1]))
    # the read detector's reading: over the settled cycles (those within TOL of the last one's
    # quantity, which the detector's low-pass would average) where the quantity settled, over
    # the last two cycles where it alternates, else the last cycle's
    if rule == "settled":
        y = settled_mean(seen, ys, key, TOL[key])
    elif rule == "alternating":
        y = float(np.mean(ys[-2:]))
    else:
        y = ys[-1]
    d = decision(y, bal)
    log.append(list(codes) + [d if k == read else UNREAD for k in range(3)]
               + [f"{seen[-1][key]:.5f}", f"{y:.5f}", f"{bal:.5f}", len(seen), rule,
                  f"{b.t * 1e9:.3f}"])
    return tuple(d if k == read else 0 for k in range(3)), y


def trace_decisions(row):
    """The three decisions of a decision trace's row (columns 4-6) as the search takes them: a
    detector not read in that decision (UNREAD) as 0, which the search does not use."""
    out = []
    for x in row[4:7]:
        if x == UNREAD:
            out.append(0)
        elif str(x) in ("0", "1"):
            out.append(int(x))
        else:
            raise ValueError(f"a decision is 0, 1 or {UNREAD}, not {x!r}")
    return tuple(out)


def alternating(figs, key, tol):
    """Whether figure `key` of the last four cycles (figs, one a cycle, in order) repeats every
    other cycle: each of the last two lies within tol of its value two cycles before. A cycle-to-
    cycle alternation larger than TOL stood for 40 cycles at ff, 700 MHz under make
    quad-beyond's draws 2 and 5 (Q's duty 50.122 and 50.157 % in turn, the spacing and I's duty
    alike; with the maximum time step halved Q's alternation fell to 0.002 %, so most of it is
    the transient's step pattern against the edges; docs/failures/quad-two-cycle-pattern.md):
    a settled quantity that the lag of one cycle never finds settled."""
    if len(figs) < 4:
        return False
    v = [float(f[key]) for f in figs[-4:]]
    if not all(np.isfinite(v)):
        raise ValueError(f"figure {key} is not a finite number in the last four cycles")
    return abs(v[3] - v[1]) < tol and abs(v[2] - v[0]) < tol


def settled_mean(figs, readings, key, tol):
    """The mean of the readings of the last cycles whose figure `key` lies within tol of the
    last cycle's (at least the last one; figs and readings one a cycle, in order)."""
    if not figs or len(figs) != len(readings):
        raise ValueError("a reading for each cycle's figures is needed")
    last = figs[-1][key]
    n = 1
    while n < len(figs) and abs(figs[-1 - n][key] - last) < tol:
        n += 1
    return float(np.mean(readings[-n:]))


def search_balance(pairs, balance):
    """The quantity (duty or spacing) at which a search's detector's reading crosses its balance
    point, from the search's decisions' (quantity, reading) pairs: straight between the pair
    nearest it on either side, or, where every reading lies on one side, the straight line
    through the two nearest. Fewer than two pairs, or two with the same reading, fail."""
    pts = [(float(q), float(y)) for q, y in pairs]
    if len(pts) < 2:
        raise wave.MeasurementError(f"{len(pts)} decisions to place a balance point between")
    below = [p for p in pts if p[1] <= balance]
    above = [p for p in pts if p[1] > balance]
    if below and above:
        a = max(below, key=lambda p: p[1])
        c = min(above, key=lambda p: p[1])
    else:
        a, c = sorted(pts, key=lambda p: abs(p[1] - balance))[:2]
    if a[1] == c[1]:
        raise wave.MeasurementError("two decisions of the same reading")
    return a[0] + (balance - a[1]) * (c[0] - a[0]) / (c[1] - a[1])


SEARCHES = [f"{t}{c}" for t in quad_search.TRIMS for c in (0, 1)]


def trace_searches(rows):
    """The calibration's searches in a decision trace (quad_trace.csv's rows: codes in columns
    0-3, the three decisions in 4-6, trace_decisions), replayed through qclk_model/quad_search.py:
    {"ixt0": {"trim", "chop", "codes" (ixt, qxt, qdt at its first decision), "end" (the code
    it found), "rows"}, ...}. A trace that does not make a whole calibration fails."""
    state = quad_search.start()
    out = {}
    for r in rows:
        if state.done:
            raise wave.MeasurementError("the trace goes on after the calibration's end")
        name = quad_search.TRIMS[state.trim]
        key = f"{name}{state.chop}"
        codes = tuple(int(x) for x in r[0:3])
        if (codes + (int(r[3]),)) != state.codes():
            raise wave.MeasurementError(f"trace row {r[:4]} is not the search's codes "
                                        f"{state.codes()}")
        s = out.setdefault(key, {"trim": name, "chop": state.chop, "codes": codes, "rows": []})
        s["rows"].append(r)
        state = quad_search.step(state, *trace_decisions(r))
    if not state.done:
        raise wave.MeasurementError("the trace ends before the calibration does")
    for name, chop, code in state.results:
        out[f"{name}{chop}"]["end"] = code
    if sorted(out) != sorted(SEARCHES):
        raise wave.MeasurementError(f"the trace holds searches {sorted(out)}")
    return out


def output_balances(rows):
    """{(trim, chop): quantity} of each search in the decision trace (quad_trace.csv's rows:
    codes in columns 0-3, decisions 4-6, quantity 7, reading 8, balance 9; trace_searches): the
    output path's own balance point of the detector that search read (search_balance)."""
    return {(s["trim"], s["chop"]): search_balance([(float(r[7]), float(r[8])) for r in s["rows"]],
                                                   float(s["rows"][0][9]))
            for s in trace_searches(rows).values()}


RESIDUALS = (("ddi", "duty_i", "pct"), ("ddq", "duty_q", "pct"), ("qd", "quad", "deg"))
CENTRES = {"ddi": 50.0, "ddq": 50.0, "qd": 90.0}


def residual(balance, name):
    """A detector's residual after the chop's mean: the mean of its two balance points less its
    target (50 % of duty, 90 deg of spacing)."""
    b0, b1 = balance
    return 0.5 * (b0 + b1) - CENTRES[name]


def mean_figures(cycles):
    """The mean of each figure over a list of cycles' figures."""
    return {k: float(np.mean([c[k] for c in cycles])) for k in cycles[0]}


def run_stats(text):
    """ngspice's time points and Newton iterations of a session (`rusage all`); a count
    missing fails."""
    return spice.rusage_counts(text, ("tran_points", "tran_iterations"))


def main():
    t_wall = time.time()
    env = spice.corner_env()
    work = env["dir"]
    vdd = env["vdd"]
    f_mhz, n_div, f_row = outpath.output_point()
    # 1. the detectors' balance points, from bench det's measurement on its own deck
    from qclk_decks import detdeck      # bench det's measurement
    dm = detdeck.balance(env, f_row, work)
    ybal = dm["ybal"]
    for name in DETS:
        if name not in ybal or len(ybal[name]) != 2:
            raise spice.SimulationError(f"bench det gave no balance points for {name}")
    print(f"note: balance points from bench det's deck, {time.time() - t_wall:.0f} s",
          file=sys.stderr, flush=True)
    print(f"note: {CODES_SOURCE}", file=sys.stderr, flush=True)
    step = outpath.step_for(f_row)
    band, v = outpath.start_point(env["corner"], f_row, vdd)
    deck = outpath.deck(env, band, v, title="qclk output path: calibration and spacing")
    log = []
    state = quad_search.start()
    with pipe.Session(deck, work, "quad", timeout_s=RUN_GUARD_S) as s:
        s.cmd(spice.control_header())
        b = outpath.Bench(env, s, step, band)
        b.period = 1.0 / f_row
        b.run(outpath.START_S, first=True)
        # 2. the ring held at the row's frequency
        band, v, f = outpath.lock_frequency(b, f_row, band, v, accept=ACCEPT_HOLD)
        # 3. before trim: mid-code, det_en low, comparators idle
        b.run(HOLD_SETTLE_S)
        raw = mean_figures(b.cycles(RAW_CYCLES))
        print(f"note: frequency held at {b.t * 1e9:.1f} ns, {time.time() - t_wall:.0f} s",
              file=sys.stderr, flush=True)
        # 4. the calibration: det_en high, the comparators' clock running
        b.set_pins({"det_en": 1})
        b.comparators(True)
        prev = None
        while not state.done:
            read = quad_search.READS[quad_search.TRIMS[state.trim]]
            here = (state.trim, state.chop)
            dec, y = decide(b, state.codes(), read, ybal, log,
                            prev[1] if prev and prev[0] == here else None)
            prev = (here, y)
            state = quad_search.step(state, *dec)
            if len(log) % 6 == 0:
                print(f"note: {len(log)} decisions, {b.t * 1e9:.1f} ns simulated, "
                      f"{time.time() - t_wall:.0f} s", file=sys.stderr, flush=True)
        # 5. after trim: final codes, det_en low, comparators idle
        ixt, qxt, qdt, _ = state.codes()
        b.set_codes(ixt, qxt, qdt, 0)
        b.set_pins({"det_en": 0})
        b.comparators(False)
        b.run(FINAL_WAIT_S)
        b.settle_all({key: TOL[key] for key in KEYS}, lag=FINAL_LAG)
        fin = mean_figures(b.cycles(FINAL_CYCLES, from_last=True))
        stats = run_stats(s.cmd("rusage all"))
        sim_t = b.t
    with open(work / "quad_trace.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["ixt", "qxt", "qdt", "det_chop", "cmp_duty_i", "cmp_duty_q", "cmp_quad",
                    "value", "reading", "balance", "cycles", "rule", "t_ns"])
        w.writerows(log)
    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", band)
    spice.figure("vctrl_v", v)
    # bench det's measurement: the balance points as the detectors' readings, the comparators'
    # thresholds, the settling within the logic's wait, and that session's counts
    for name in DETS:
        unit = "deg" if name == "qd" else "pct"
        for chop in (0, 1):
            spice.figure(f"ybal_{name}_chop{chop}_{unit}", ybal[name][chop])
        spice.figure(f"thr_{name}_mv", 1e3 * dm["thr"][name])
    spice.figure("settle_en_clocks_max", detdeck.worst_clocks(dm["settle_en"])[0])
    spice.figure("settle_step_clocks_max", detdeck.worst_clocks(dm["settle_step"])[0])
    spice.figure("det_tran_points", dm["stats"]["tran_points"])
    spice.figure("det_tran_iterations", dm["stats"]["tran_iterations"])
    # the output path's own balance points (the quantity at which each search's detector's
    # reading crosses its balance point) and the detectors' residuals after the chop's mean
    obal = output_balances(log)
    for (trim, chop), q in sorted(obal.items()):
        name = DETS[quad_search.READS[trim]]
        unit = "deg" if name == "qd" else "pct"
        spice.figure(f"obal_{name}_chop{chop}_{unit}", q)
    for name, fig, unit in RESIDUALS:
        trim = quad_search.TRIMS[DETS.index(name)]
        r = residual((obal[trim, 0], obal[trim, 1]), name)
        spice.figure(f"det_resid_{fig}_{unit}", r)
        spice.figure(f"det_resid_{fig}_abs_{unit}", abs(r))
    spice.figure("qerr_raw_deg", raw["qerr"])
    spice.figure("space_rise_raw_deg", raw["rise"])
    spice.figure("space_fall_raw_deg", raw["fall"])
    spice.figure("duty_i_raw_pct", raw["duty_i"])
    spice.figure("duty_q_raw_pct", raw["duty_q"])
    spice.figure("ixt_code", ixt)
    spice.figure("qxt_code", qxt)
    spice.figure("qdt_code", qdt)
    found = {(name, chop): code for name, chop, code in state.results}
    for (name, chop), c in sorted(found.items()):
        spice.figure(f"{name}_chop{chop}_code", c)
    for name in quad_search.TRIMS:
        spice.figure(f"offset_{name}_codes", 0.5 * (found[name, 1] - found[name, 0]))
    spice.figure("cal_fail", int(state.fail))
    spice.figure("decisions", len(log))
    waits = [row[-3] for row in log]
    spice.figure("settle_cycles_max", max(waits))
    spice.figure("settle_cycles_mean", float(np.mean(waits)))
    spice.figure("space_rise_deg", fin["rise"])
    spice.figure("space_fall_deg", fin["fall"])
    spice.figure("duty_i_pct", fin["duty_i"])
    spice.figure("duty_q_pct", fin["duty_q"])
    spice.figure("qerr_deg", fin["qerr"])
    spice.figure("sim_time_ns", sim_t * 1e9)
    for name, value in stats.items():
        spice.figure(name, value)
    spice.figure("wall_s", time.time() - t_wall)
    return 0


def codes_found(rows):
    """The code each (trim, chop) search found, replayed from the decision trace's rows
    (trace_searches)."""
    return {(s["trim"], s["chop"]): s["end"] for s in trace_searches(rows).values()}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"quad bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
