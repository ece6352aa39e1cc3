"""Bench `quad`: the output path's calibration and the I/Q spacing and duties after it.

Run by signoff as a command bench at one corner and one output frequency (SIGNOFF_FOUT_MHZ), once
for each mismatch sample where the row asks for samples. Cells: qclk_ring, qclk_bias, the four
converters (analog/qclk_d2s.spice), qclk_lpf, qclk_div (its clock inverter cell), qclk_detdec,
qclk_ddet, qclk_qdet, qclk_cmp.

What it does, in one run (one mismatch sample, one corner, one frequency):
1. The detectors' balance points: bench det's measurement (benches/det.py, balance()) on its own
   deck, the detectors and comparators in transistors fed with clocks of set duty and spacing:
   for each detector (I's and Q's duty detectors, the quadrature detector) and each chop state,
   the duty (spacing) at which its comparator's decision flips. Both decks start with the same
   detector block (decks.DETECTOR_BLOCK), so under a mismatch sample the detectors and
   comparators are the same draw in both.
2. The output path in transistors (benches/outpath.py: the bias, the ring, the four converters,
   the filter on vctrl, the detectors and comparators, as qclk_core wires them; I and Q loaded as
   in the loop; every pin the logic drives from a kit inverter), held within outpath's
   TOLERANCE_HOLD of N x 100 MHz by secant steps on vctrl.
3. Before trim: every trim at mid-code 32, det_en low, the comparators idle (as in use before a
   calibration): RAW_CYCLES cycles of I and Q.
4. The calibration in the model, deciding from the transistors: the logic's search
   (benches/quad_search.py, held equal to rtl/qclk_cal.sv over every decision sequence of each
   search by tests/test_cal_equivalence.py) proposes codes; det_en is high and the comparators'
   clock runs, as in a calibration. For each decision the codes go to the output path, which
   runs until the quantity of the trim under search (I's duty for ixt, Q's duty for qxt, the
   spacing for qdt) has settled (decide()); each comparator's decision is then that detector's
   reading of the measured duty or spacing against its balance point from step 1 in the chop
   state of the decision: at chop 0 a 1 when the quantity lies above the chop-0 balance point,
   at chop 1 a 1 when it lies below the chop-1 balance point (the detector reads its input
   inverted there). The waits between decisions and the detectors' settling are not simulated
   here: bench det measures the detectors' settling within the logic's wait.
5. After trim: the final codes, det_en low and the comparators idle, as in use: FINAL_CYCLES
   cycles once the spacing and both duties have settled.

Figures (name = number), from the edges of I and Q at vdd/2 (outpath.figures_of): qerr_deg =
|I-to-Q spacing averaged over rising and falling edges - 90| after trim; qerr_raw_deg the same
before trim; space_rise_deg, space_fall_deg, duty_i_pct, duty_q_pct after trim, and
space_rise_raw_deg, space_fall_raw_deg, duty_i_raw_pct, duty_q_raw_pct before; the codes found
(ixt_code, qxt_code, qdt_code and each search's chop-0 and chop-1 codes), offset_*_codes (half the
difference of the chop-1 and chop-0 codes), cal_fail; the balance points used (bal_ddi_chop0_pct
..., bal_qd_chop1_deg) and the detectors' residuals after the chop's mean from them
(det_resid_duty_i_pct, det_resid_duty_q_pct, det_resid_quad_deg and their absolute values, as
bench det prints them); decisions, settle_cycles_max and settle_cycles_mean (cycles of I waited
for a decision), f_mhz, band, vctrl_v, sim_time_ns, wall_s and ngspice's counts of the output
path's session (tran_points, tran_iterations). The decision trace goes to quad_trace.csv in
SIGNOFF_DIR. Any failed simulation, measure or figure exits non-zero. Cost: docs/tables/quad_cost.md.
"""
import csv
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import outpath  # noqa: E402
import quad_search  # noqa: E402
from qclk_meas import pipe, spice, wave  # noqa: E402

RAW_CYCLES = 6             # cycles of I and Q before trim
FINAL_CYCLES = 6           # cycles of I and Q after trim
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
LAG = 1
FINAL_LAG = 2              # the figures after trim: settled over two cycles
FAR_FACTOR = 4.0
FINAL_WAIT_S = 3e-9        # after the final codes and det_en low, before settling is checked
RUN_GUARD_S = 3600         # a hung session is stopped after this
KEYS = ("duty_i", "duty_q", "space")     # the quantity each detector reads, READS order
DETS = ("ddi", "ddq", "qd")              # bench det's names, READS order
CODES_SOURCE = ("codes: the calibration's search in the model (benches/quad_search.py, held "
                "equal to rtl/qclk_cal.sv by tests/test_cal_equivalence.py), each decision "
                "taken from this run's output path in transistors (duty or spacing from I's and "
                "Q's edges) against the balance points that bench det's measurement found in "
                "this run for that detector, chop state and sample")


def decision(value, balance, chop):
    """A comparator's decision on a detector reading `value` (duty in %, spacing in deg) at
    det_chop `chop`, with the detector's balance points (chop 0, chop 1): at chop 0 a 1 when
    the value lies above the chop-0 point; at chop 1, where the detector reads its input
    inverted, a 1 when it lies below the chop-1 point."""
    if chop not in (0, 1):
        raise ValueError(f"chop is 0 or 1, not {chop!r}")
    b0, b1 = balance
    for v in (value, b0, b1):
        if v is None or not np.isfinite(v):
            raise ValueError("a value or balance point is not a finite number")
    return int(value > b0) if chop == 0 else int(value < b1)


def decisions(fig, balances, chop):
    """The three comparators' decisions (READS order: duty_i, duty_q, quad) on one cycle's
    figures."""
    return tuple(decision(fig[k], balances[d], chop) for k, d in zip(KEYS, DETS))


def decide(b, codes, read, balances, log):
    """Apply codes (ixt, qxt, qdt, det_chop) to the output path and run until the quantity of
    detector `read` can be decided: it has settled (outpath's lag test within TOL), or it lies
    further from that detector's balance point than FAR_FACTOR times its move over the lag plus
    TOL. Returns the three decisions on the last cycle's figures."""
    key = KEYS[read]
    ixt, qxt, qdt, chop = codes
    b.set_codes(ixt, qxt, qdt, chop)
    bal = balances[DETS[read]][chop]
    seen = b.cycles(LAG + 1, b.t + CODE_WAIT_S)
    while True:
        move = abs(seen[-1][key] - seen[-1 - LAG][key])
        settled = move < TOL[key]
        far = abs(seen[-1][key] - bal) > FAR_FACTOR * move + TOL[key]
        if settled or far:
            break
        if len(seen) >= outpath.MAX_WINDOWS:
            raise spice.SimulationError(
                f"{key} still moved {move:.4g} over {LAG} cycles after {len(seen)} cycles at "
                f"codes {codes}, {abs(seen[-1][key] - bal):.4g} from the balance point")
        seen += b.cycles(1, from_last=True)
    dec = decisions(seen[-1], balances, chop)
    log.append(list(codes) + list(dec) + [f"{seen[-1][key]:.5f}", f"{bal:.5f}", len(seen),
                                          int(settled), f"{b.t * 1e9:.3f}"])
    return dec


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
    import det      # bench det's measurement (benches/det.py)
    balances = det.balance(env, f_row, work)
    for name in DETS:
        if name not in balances or len(balances[name]) != 2:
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
        while not state.done:
            read = quad_search.READS[quad_search.TRIMS[state.trim]]
            dec = decide(b, state.codes(), read, balances, log)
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
        for key in KEYS:
            b.settle(key, TOL[key], lag=FINAL_LAG)
        fin = mean_figures(b.cycles(FINAL_CYCLES, from_last=True))
        stats = run_stats(s.cmd("rusage all"))
        sim_t = b.t
    with open(work / "quad_trace.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["ixt", "qxt", "qdt", "det_chop", "cmp_duty_i", "cmp_duty_q", "cmp_quad",
                    "value", "balance", "cycles", "settled", "t_ns"])
        w.writerows(log)
    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", band)
    spice.figure("vctrl_v", v)
    for name in DETS:
        unit = "deg" if name == "qd" else "pct"
        for chop in (0, 1):
            spice.figure(f"bal_{name}_chop{chop}_{unit}", balances[name][chop])
    # the detectors' residual after the chop's mean, as bench det prints it, from this run's
    # balance points (the same measurement and mismatch draw)
    for name, fig, unit in RESIDUALS:
        r = residual(balances[name], name)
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
    """The code each (trim, chop) search found, replayed from the decision trace's rows (codes in
    columns 0-3, the three decisions in columns 4-6)."""
    state = quad_search.start()
    for r in rows:
        state = quad_search.step(state, *(int(x) for x in r[4:7]))
    return {(name, chop): code for name, chop, code in state.results}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"quad bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
