"""Bench `quad`: the output path's calibration on transistors, and the I/Q spacing and duties
after it.

Run by signoff as a command bench at one corner and one output frequency (SIGNOFF_FOUT_MHZ),
once for each mismatch sample where the row asks for samples. Cells: qclk_ring, qclk_bias,
qclk_d2s (with qclk_d2s_i, qclk_d2s_fb and qclk_d2s_dum), qclk_div (its clock inverter cell
only, below), qclk_detdec, qclk_ddet, qclk_qdet, qclk_cmp. Each of the calibration's three
searches (ixt, qxt, qdt) runs in a deck of its own, one ngspice session (pipe mode) each: one
transient from start to end, stopped and resumed at every step of the search (qclk_meas.pipe),
so that every node keeps its state from one step to the next. A search reads one detector
through one comparator; the other two detectors and comparators, which run during the
calibration in qclk_core but are not read by it, took about 70 % of a time point of the deck
that held them all (docs/failures/quad-bench-cost.md). Each search's deck has its own detector
and comparator whole, and the other two detectors as stand-ins (below).

Circuit, wired as in qclk_core: qclk_bias drives qclk_ring; each stage's outputs drive the next
stage and one converter, through decks.converters (I on s1: qclk_d2s_i with the ixt trim; Q on
s3: qclk_d2s with the qxt and qdt trims; feedback on s2: qclk_d2s_fb; the dummy qclk_d2s_dum on
s4); I and Q each drive the clock-tree root as in the loop (decks.iq_loads: 100 fF of wire and a
clkbuf_16 on its own supply) and the detectors: qclk_ddet on I and on Q, qclk_qdet on (I, Q),
all three enabled and chopped through one qclk_detdec from det_en and chop. In each search's
deck the read detector is whole, with its qclk_cmp; the two others are stand-ins (qclk_ddet_in,
qclk_qdet_in: the detector's own devices whose gates are on I or Q, its first NAND gates, with
the gates they drive as capacitors), which load I and Q as the detectors do, and the two absent
comparators' clock gates sit on cmpclk as a capacitor. ngspice draws each device's mismatch in
the order the instances come in the deck, so every part that the three decks share (ring, bias,
converters, the divider's clock pair, the clock-tree roots) comes first and in one order: under
a mismatch sample it is the same draw in all three (seen in a scratch deck of three nfets: one
left out, or one added at the end, kept the draws of those before it). The read detector and its
comparator come last, at the same place in the two duty decks, so those two detectors (and their
comparators) draw alike in a sample; the chop cancels each one's offset. Each run checks the
draw: Q's duty at the start of the second deck (qxt still at mid-code) against the first deck's
before trim, and I's at the start of the third against the second's, must agree within
SAME_DRAW_TOL_PCT (figures same_draw_q_pct, same_draw_i_pct). The feedback converter drives what
qclk_div presents to it (divider_load: the divider's own first clock pair, qclk_div_inv
0.84/1.68 twice, with its wires and cell 1's flop clock gates as capacitors); the rest of the
divider drives only the PFD, which is not on this deck, and switched here for nothing (scratch
slices of 30 ns, tt, 700 MHz, /tmp/hquad/prof, 2026-12-21: 7281 Newton iterations with the whole
divider, 7061 with its clock pair). The comparators' clock comes from a kit inverter driven from
a source behind CMPCLK_R; chop, det_en (high: the calibration), the bias's en and the trims are
static CMOS levels from sources. vctrl comes from a source referenced to vdd through a kit
resistor (as in bench ring), so the ring is held at the frequency that the loop would hold.

1. Frequency, as the loop would hold it (the first deck; the second and third start at its band
   and vctrl, START_NEXT_S from the start, and measure again, a secant step where the ring is not
   within TOLERANCE_HOLD): from band START_BAND at the filter's mid-range voltage,
   secant steps on vctrl (at most SECANT_STEPS, inside one transient: alter, SETTLE_S, measure
   the period of I over PERIOD_CYCLES cycles; the first step from the ring's typical slope,
   FIRST_SLOPE) until I runs within TOLERANCE_HOLD of f_hold, the frequency nearest fout whose
   period is a whole number of maximum time steps (STEP_MAX); a band whose control range can't
   reach it is left for the next one up or down.
2. Before trim (every trim at mid-code 32, det_chop 0): I and Q edges over RAW_CYCLES cycles.
3. Calibration: the search of benches/quad_search.py (the logic's: ixt, then qxt, then qdt, each
   searched at det_chop 0 and 1 and set to the mean), 36 decisions (one more for each search
   that ends at code 0). Waiting for the RC detectors (330-370 ns a step) at every step would
   not fit the bench's time, so for each decision (decide) the codes are applied and,
   CODE_SETTLE_S later (the converters' trims take that long: a 16-code step left 4-5 % of
   itself in the drivers' one-cycle means 4.3-5.7 ns after it at 700 MHz and 7 % at 5-7.6 ns at
   400 MHz, scratch runs /tmp/hquad/exp/tt700, tt400 of 2026-12-21), the read detector's two
   driver outputs (dp, dn), first sections and outputs are averaged over the whole ring periods
   nearest WINDOW_S (2 at 700 MHz, 1 at 400 MHz). The drivers' mean is the voltage that the
   two-section RC low-pass settles to, corrected for a driver's small dependence on the RC it
   drives (G_DRIVER); each capacitor is moved by the difference between that value and its own
   mean over the window, from the value it has at that moment (so that it keeps its ripple),
   through bench switches (1 ohm, PRESET_S). Every mean is ngspice's integ over the window
   divided by its length: ngspice's avg read such windows several millivolts off
   (docs/failures/quad-meas-avg.md), which is what had left the presets 10-30 mV from the
   settled value and failed the ff, 400 MHz run (docs/failures/quad-hold-slip.md).
   A preset whose target lies FAR_CODES code steps or more from zero (beyond the error its move
   may leave, PRESET_MOVE_ERR) is decided at once: a preset error of a few millivolts can't turn
   it. Every other is checked: the detector runs free for as many periods, over which the
   residual (the drivers' differential mean minus the output's: zero once the detector has
   settled) must lie within RESID_CODES code steps (resid_max: 3.8 mV at 700 MHz, 2.1 mV at 400
   MHz); otherwise the detector is preset again from the free run's means, at most PRESET_TRIES
   times, after which it runs free for FREE_SETTLE_S (3.3 of the RC's slow time constants) and the
   decision is taken on it as the circuit would take it, once its output moves by no more than a
   quarter of the bound over a window (else the bench fails; decisions_free counts them). A
   residual that stays put through the presets (2.9 and 3.3 mV, against a bound of 2.1 mV, on the
   quadrature detector in two runs at 400 MHz of 2026-12-21, /tmp/lead/runs/qmc4 sample 5 and
   qpvt4 ff) is the drivers' mean standing off the settled output, not a detector still moving:
   after the free settling the same decisions gave 5.3 and 2.7 mV with the output still
   (/tmp/lead/runs/q6mc sample 5, q6ff; free_resid_max_mv). The drivers' mean is thus an estimate
   of the settled output good to a few millivolts, about a code step, near a decision's zero. Then one rising edge of the comparator clock; the
   decisions are read DECIDE_S later. What the check shows: the preset lay within half a code
   step of what the drivers settled the detector to over the next periods. What it does not
   show: a residual down to the comparator's resolution (0.2 mV): after each alter of the
   transient the drivers' one-cycle means move by 1-6 mV from one cycle to the next for several
   cycles (/tmp/hquad/exp), a numerical disturbance of the stopped and changed transient that a
   free run does not show (/tmp/hquad/exp/s700: within 0.34 mV from cycle to cycle over 45
   cycles with stops, no alters), which the 34 ns RC averages out but a window of a cycle or
   two does not. Each checked decision's residual is in the trace and in settle_resid_max_mv /
   settle_resid_mean_mv; one code step is about 7.5 mV on a duty detector at 700 MHz (4 mV at
   400 MHz) and 7 mV on the quadrature detector at 700 MHz.
4. After trim (final codes, det_chop 0): I and Q edges over FINAL_CYCLES cycles.

Figures (name = number), from the edges of I and Q at vdd/2 (qclk_meas.wave, qclk_meas.quad):
qerr_deg = |I-to-Q spacing averaged over rising and falling edges - 90| after trim;
qerr_raw_deg the same before trim; space_rise_deg, space_fall_deg (after trim); duty_i_pct,
duty_q_pct (after trim); and for information: f_mhz, band, vctrl_v, duty_i_raw_pct,
duty_q_raw_pct, the codes found (ixt_code, qxt_code, qdt_code and each search's chop-0 and chop-1
codes), offset_*_codes (half the difference of the chop-1 and chop-0 codes: the detector's and
comparator's offset in code steps, cancelled by the mean), cal_fail (1 when a search ended at 0
or 63 with its decision never flipped), decisions, decisions_far (decided without a check),
decisions_checked, settle_drift_max_mv, settle_resid_max_mv, settle_resid_mean_mv (of the
detector that each checked decision reads), preset_rounds_max, sim_time_ns, wall_s, and
ngspice's counts of the session (run_stats: tran_points, tran_rejected, tran_iterations,
tran_s: the transient's seconds by ngspice's clock, which here counts elapsed time: 988 s
against 703 s of user CPU in run /tmp/hquad/runs/f_tt700, where the figure was named tran_cpu_s).
The decision trace goes to quad_trace.csv in SIGNOFF_DIR.
Any failed simulation, failed measure or unmeasurable figure exits non-zero.

Cost (docs/tables/quad_cost.md): before these changes a run at tt, 700 MHz without mismatch took
628.7 ns simulated, 32 709 time points, 20.2 minutes of wall and 16.6 of user CPU at a load of
about 20 on the 8 cores (signoff sim, /tmp/hquad/runs/base_tt700, 2026-12-21 01:10-01:30 UTC;
12.7 minutes at a load of 7-8 on 2026-12-20, /tmp/det/runs/quad_tt700). This version, the
same circuits (signoff sim from snapshot /tmp/hquad/snap7, 2026-12-21 from 01:50 UTC, three runs
at a time at a load of 10 to 24, nice 19): 36 decisions (12 to 18 of them far) and 463-518 ns a
run, 10.7-14.5 minutes of user CPU (15.6-33.9 of wall): tt, 700 MHz 481.7 ns, 24 918 time
points, 117 078 Newton iterations, 11.7 minutes (run /tmp/hquad/runs/f_tt700); tt, 400 MHz
10.8 (f_tt400); ss 10.7 and 10.9 (f_ss400, f_ss700); ff 14.5 at 700 MHz (f_ff700) and 12.8 at
400 MHz (f_ff400), which gave a figure for the first time. Not the 5-6 minutes a run asked for; where the rest goes:
docs/failures/quad-bench-cost.md.
"""
import csv
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import quad_search  # noqa: E402
from qclk_meas import netlist, pipe, quad, spice, wave  # noqa: E402

F_REF = 100e6
START_BAND = {400: 2, 500: 3, 600: 5, 700: 6}   # first band tried; the search moves from it
VCTRL_MIN = 0.5              # V, fast end of the usable control range
VCTRL_BELOW_VDD_MAX = 0.6    # V, slow end: vctrl = vdd - this
VCTRL_MID_BELOW_VDD = 0.9    # V, the filter's mid-range (hold) voltage: a new band starts here
VCTRL_START_BELOW_VDD = 0.87  # V, the first band starts here (near where tt holds 400 and 700 MHz)
SECANT_STEPS = 12            # frequency measurements at most (band moves included)
START_S = 8e-9               # first run: the ring starts and the bias settles
START_NEXT_S = 20e-9         # the second and third decks' first run, at the first deck's vctrl:
                             # the ring's period still moves by about 3e-4 at 8 ns from the start
                             # (tt, 700 MHz: 1.4204 ns over 8.8-13.0 ns, 1.4196 ns later), so a
                             # measurement there would move vctrl away from the held value
SETTLE_S = 3e-9              # after each change of vctrl or band
PERIOD_CYCLES = 3            # cycles of I a period is taken over
RAW_CYCLES = 6               # cycles of I and Q before trim
FINAL_CYCLES = 6             # cycles of I and Q after trim
CODE_SETTLE_S = 5.0e-9       # after a code change, before the first window: after a 16-code
                             # step of ixt the drivers' one-cycle means lay 4.3 % of the step
                             # from their final value 4.3-5.7 ns after it at 700 MHz, 7 % at
                             # 5-7.6 ns at 400 MHz (tt; /tmp/hquad/exp/tt700, tt400)
WINDOW_S = 2.5e-9            # each window (before a preset and the check after it) spans the
                             # whole ring periods nearest this (2 at 700 MHz, 1 at 400 MHz), at
                             # least one: after a preset the drivers' one-cycle means alternated
                             # by 6 mV from one cycle to the next at 700 MHz (21.0, 27.6, 21.6 mV)
PRESET_S = 5e-12              # switches closed this long (1 ohm: 0.5 ps into the 0.52 pF)
G_DRIVER = 0.03              # a driver's mean output moves 0.03 V per volt of its RC's (tt,
                             # 700 MHz: 15.7 mV for 519 mV on the first preset of this bench)
FREE_SETTLE_S = 250e-9       # after PRESET_TRIES presets without the residual within its bound,
                             # the detector runs free this long before the decision: 3.3 times
                             # the RC's slow time constant, about 75 ns (rtl/qclk_cal.sv)
PRESET_TRIES = 8             # presets at most before a decision (a code change sometimes leaves
                             # a tail of 2-3 mV a cycle for 10 ns at 400 MHz: ixt 32 -> 16 at
                             # det_chop 1, tt, /tmp/hquad/runs/v5_tt400)
CODE_STEP_700_V = 7.5e-3     # a detector's differential output a code near mid-code at 700 MHz
                             # with the converters of 2026-12-20 (duty: 0.21 % a code at 36
                             # mV/%; quadrature: 0.33 deg at 20.6 mV/deg), scaled with the
                             # frequency (400 MHz: 4.3 mV). The present converters' steps are
                             # larger (0.25 % and 0.39 deg a code at 704 MHz: 9.0 and 8.0 mV;
                             # 0.17 % and 0.26 deg at 400 MHz: 6.1 and 5.4 mV); the bounds
                             # set in this unit below are kept in millivolts: the check's
                             # residual bound (RESID_CODES) is now under half a present code
                             # step, and the far threshold (FAR_CODES) 30 mV at 700 MHz, about
                             # nine times the comparator's offset sigma
RESID_CODES = 0.5            # a decision counts when the read detector's residual is within
                             # this many code steps
FAR_CODES = 4.0              # a preset this many code steps or more from zero is decided without
                             # the check, when the detector was near the target before it (the
                             # comparator's offset is 3.3 mV sigma under mismatch: 0.8 code at
                             # 400 MHz)
PRESET_MOVE_ERR = 0.05       # a first preset's error per volt that the output moved (tt, 700 and
                             # 400 MHz: residuals of 27.7 and 26.5 mV after moves of 0.80 and
                             # 0.74 V, 3.5 %)
DECIDE_S = 1.2e-9            # comparator clock edge to reading its output
DIV_CK_GATES_F = 6e-15       # cell 1's two flops on ck1 (and on ckb1): 3.7 um of 0.15 um gate
                             # (an estimate, about 1.7 fF/um)
FIRST_SLOPE = 1.4            # 1/V: -(df/f)/dvctrl for the lock's first step (tt, 700 MHz:
                             # 720.4 MHz at 0.93 V, 704.2 at 0.946 V)
CHECK_CYCLES = 4            # cycles of I and Q at the start of the second and third decks
SAME_DRAW_TOL_PCT = 0.1      # the duty there against the deck before (same trims on that side):
                             # within 0.019 % in the 16 mismatch runs at tt (2026-12-21,
                             # /tmp/lead/runs/qmc), where another draw would move it by about the
                             # converters' sigma, 1.2-1.8 % (docs/tables/conv_spread.md)
FINAL_SETTLE_S = 3e-9        # after the final codes, before the last window
# The maximum time step, 20 ps, and the frequency held, 1 / (N x 20 ps) with N the nearest whole
# number to 1 / (fout x 20 ps) (125 steps at 400 MHz, 71 at 700 MHz: 704.2 MHz): every cycle of
# the ring then sees the same pattern of time steps, so that the cycle-to-cycle numerical jitter
# that a step unrelated to the period leaves (docs/failures/loop-step-jitter.md) does not enter the
# one-cycle means. TOLERANCE_HOLD: how close the secant search holds that frequency. Held
# within e, the pattern slips by N x e steps a cycle: at 1e-3 and 400 MHz a whole step every 8
# cycles, which moved the drivers' one-cycle means by up to 15 mV from cycle to cycle (ff,
# 400 MHz, held 0.99e-3 low; docs/failures/quad-hold-slip.md); at 1e-4, a step every 80 cycles
# at 400 MHz and every 140 at 700 MHz.
STEP_MAX = 20e-12            # s
TOLERANCE_HOLD = 1e-4
VCTRL_R_LEN = 10.0           # um, the 0.35 um res_high_po in series with vctrl
CMPCLK_R = 500.0             # ohm, behind the comparator clock's source
# detectors in the READS order of quad_search: (tag, instance, output nodes p and n)
DETS = (("ddi", "xddi", "ddip", "ddin"), ("ddq", "xddq", "ddqp", "ddqn"),
        ("qd", "xqdet", "qdp", "qdn"))
CMP_OUT = ("cmpi", "cmpq", "cmpqd")   # the comparator that reads each detector
RUN_GUARD_S = 3600           # a hung session is stopped after this


def divider_load():
    """The feedback converter's load: qclk_div's own clock input, its first clock pair (XCK1,
    XCK2: qclk_div_inv 0.84/1.68, the cell that qclk_div instantiates) with the pair's wires
    (qclk_div's Cwck1, Cwckb1) and the clock gates of cell 1's two flops on ck1 and ckb1 as
    capacitors (DIV_CK_GATES_F each). The rest of the divider (its flops and gates, about 60
    MOS switching at the ring's rate or a third of it) drives only the PFD, which this bench does
    not hold, and loads fbclk through nothing but this pair."""
    return ("Xdivck1 fbclk dvckb1 vdd vss qclk_div_inv wn=0.84 wp=1.68\n"
            "Xdivck2 dvckb1 dvck1 vdd vss qclk_div_inv wn=0.84 wp=1.68\n"
            f"Cwdvck1 dvck1 0 2f\nCwdvckb1 dvckb1 0 2f\n"
            f"Cgdvck1 dvck1 0 {DIV_CK_GATES_F * 1e15:g}f\n"
            f"Cgdvckb1 dvckb1 0 {DIV_CK_GATES_F * 1e15:g}f\n")


# Stand-ins for a detector that a search does not read (its own deck has it whole): the devices
# whose gates sit on I or Q, as the detector has them (the first NAND gates, which tests/
# test_quad_deck.py holds equal to the detector's own lines), each NAND's output loaded by the
# gates it drives there as capacitors (STANDIN_GATE_F_PER_UM of 0.15 um gate, an estimate) and by
# the detector's own wire estimate. What they leave out switches only inside the detector.
STANDIN_GATE_F_PER_UM = 1.7e-15
# ddet: ga = NAND(clk, s0) drives Mgx1p/Mgx1n (1 + 1 um), gc = NAND(clk, s1) Mgb1p/Mgb1n (1 + 1)
DDET_INPUT = ("XMga1p", "XMga2p", "XMga1n", "XMga2n", "XMgc1p", "XMgc2p", "XMgc1n", "XMgc2n")
DDET_LOADS = (("ga", 2.0, "Cwga"), ("gc", 2.0, "Cwgc"))
# qdet: ai0o, aq1o drive ip's NAND (Mip1p/n, Mip2p/n: 2 + 1.15 um each); aq0o, ai1o qp's
QDET_INPUT = ("XMai01p", "XMai02p", "XMai01n", "XMai02n", "XMaq11p", "XMaq12p", "XMaq11n",
              "XMaq12n", "XMaq01p", "XMaq02p", "XMaq01n", "XMaq02n", "XMai11p", "XMai12p",
              "XMai11n", "XMai12n")
QDET_LOADS = (("ai0o", 3.15, None), ("aq1o", 3.15, None), ("aq0o", 3.15, None),
              ("ai1o", 3.15, None))
# a comparator's clock gates (Mt 2, Mtp 0.5, M7-M10 0.5 um each), for each one off the deck
CMP_CLK_GATE_UM = 4.5


def subckt_lines(name):
    """{instance or element name: line} of subcircuit `name` in analog/, read by
    qclk_meas.netlist (continuations joined, tokens single-spaced)."""
    folder = pathlib.Path(__file__).resolve().parents[1] / "analog"
    try:
        subs = netlist.read_subckts(sorted(folder.glob("*.spice")))
    except netlist.NetlistError as exc:
        raise spice.SimulationError(f"analog/: {exc}") from exc
    if name not in subs:
        raise spice.SimulationError(f"no subcircuit {name} in analog/")
    return {words[0]: " ".join(words) for words in subs[name]}


def standin(name, ports, devices, loads):
    """A stand-in subcircuit `name` with the given ports: the listed device lines of the
    detector (as it has them) and its NAND outputs' loads."""
    lines = subckt_lines(name.replace("_in", ""))
    text = f".subckt {name} {ports}\n"
    for d in devices:
        text += lines[d] + "\n"
    for node, gate_um, wire in loads:
        text += f"Cg{node} {node} vss {gate_um * STANDIN_GATE_F_PER_UM * 1e15:.4g}f\n"
        if wire:
            text += lines[wire] + "\n"
    return text + f".ends {name}\n"


def circuit(env, ratio, band, vctrl, read=0, codes=(quad_search.MID,) * 3):
    """The deck of one search: the detector DETS[read] and its comparator whole, the other two
    detectors as their input stand-ins (qclk_ddet_in, qclk_qdet_in) and the other comparators'
    clock gates on cmpclk as a capacitor; trims at `codes`, det_chop 0, comparator clock low.
    Every part that all three decks share comes first, in one order, so that under a mismatch
    sample (ngspice draws each device's mismatch in the order the instances come in the deck)
    the ring, bias, converters and clock-tree roots are the same draw in all three; the search's
    own detector and comparator come last."""
    vdd = env["vdd"]
    text = "qclk output path: calibration and spacing\n"
    text += decks.header(env, [env["dir"] / "sky130_fd_sc_hd__clkbuf_16.spice"])
    text += decks.held_ring_sources(vdd, vctrl, VCTRL_R_LEN, ratio, band, codes,
                                    quad_search.WIDTH)
    text += f"Vchop chop 0 0\nVdet_en det_en 0 {vdd:.5f}\n"
    # comparator clock: a kit inverter (nfet 0.5 / pfet 1.3) from a source behind CMPCLK_R;
    # the source is high while the clock is low
    text += (f"Vcg cmpg 0 {vdd:.5f}\nRcg cmpg cmpgr {CMPCLK_R:g}\n"
             "XCGN cmpclk cmpgr 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 "
             "pd=1.58 ps=1.58\n"
             "XCGP cmpclk cmpgr vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 "
             "pd=3.18 ps=3.18\nCwcmpclk cmpclk 0 10f\n")
    i6 = lambda p: [f"{p}{k}" for k in range(quad_search.WIDTH)]  # noqa: E731
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n")
    text += decks.converters(ixt=i6("ixt"), qxt=i6("qxt"), qdt=i6("qdt"))
    text += divider_load()
    # the core's estimated route on the feedback converter's output
    text += "Cwfbclk fbclk 0 3f\n"
    text += decks.iq_loads()
    text += "Xdetdec det_en chop dets0 dets1 chopb vdd vss qclk_detdec\n"
    # the two detectors this search does not read, as stand-ins
    text += standin("qclk_ddet_in", "clk s0 s1 vdd vss", DDET_INPUT, DDET_LOADS)
    text += standin("qclk_qdet_in", "i q s0 s1 vdd vss", QDET_INPUT, QDET_LOADS)
    whole = {0: "Xddi i dets0 dets1 ddip ddin vdd vss qclk_ddet\n",
             1: "Xddq q dets0 dets1 ddqp ddqn vdd vss qclk_ddet\n",
             2: "Xqdet i q dets0 dets1 chop chopb qdp qdn vdd vss qclk_qdet\n"}
    part = {0: "Xddi i dets0 dets1 vdd vss qclk_ddet_in\n",
            1: "Xddq q dets0 dets1 vdd vss qclk_ddet_in\n",
            2: "Xqdet i q dets0 dets1 vdd vss qclk_qdet_in\n"}
    cmp = {0: "Xcmpi cmpclk ddip ddin cmpi vdd vss qclk_cmp\nCwcmp1 cmpi 0 5f\n",
           1: "Xcmpq cmpclk ddqp ddqn cmpq vdd vss qclk_cmp\nCwcmp2 cmpq 0 5f\n",
           2: "Xcmpqd cmpclk qdp qdn cmpqd vdd vss qclk_cmp\nCwcmp3 cmpqd 0 5f\n"}
    for k in range(3):
        if k != read:
            text += part[k]
    off = 2 * CMP_CLK_GATE_UM * STANDIN_GATE_F_PER_UM
    text += f"Ccmpclk_off cmpclk 0 {off * 1e15:.4g}f\n"
    text += whole[read] + cmp[read]
    # bench switches that preset the read detector's capacitors (outside the IP)
    text += ".model swpre sw vt=0.9 vh=0.05 ron=1 roff=1e14\nVpc pc 0 0\n"
    # (the first section's node inside the instance, the second's at the output port); OFF: the
    # switches start open
    tag, inst, outp, outn = DETS[read]
    for side, out in (("p", outp), ("n", outn)):
        for k, node in ((1, f"{inst}.m{side}"), (2, out)):
            text += f"Vpre{tag}{side}{k} pre{tag}{side}{k} 0 {vdd / 2:.4f}\n"
            text += f"Spre{tag}{side}{k} {node} pre{tag}{side}{k} pc 0 swpre OFF\n"
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    text += ".options method=trap\n"
    saves = ["v(i)", "v(q)", f"v({CMP_OUT[read]})", f"v({inst}.dp)", f"v({inst}.dn)",
             f"v({inst}.mp)", f"v({inst}.mn)", f"v({outp})", f"v({outn})"]
    text += ".save " + " ".join(saves) + "\n"
    text += ".end\n"
    return text


class Bench:
    """The running session and the bench's time in it."""

    def __init__(self, env, session, step, codes=(quad_search.MID,) * 3):
        self.env = env
        self.s = session
        self.step = step
        self.t = 0.0
        self.codes = dict(zip(("ixt", "qxt", "qdt"), codes))   # as the deck sets them
        self.chop = 0
        self.half = env["vdd"] / 2
        self.period = None
        self.last_rise = None
        self.n_meas = 0

    def run(self, dt, first=False):
        t_next = self.t + dt
        self.s.run_to(t_next, first=(f"tran {self.step:.4e} 20u 0 {self.step:.4e}"
                                     if first else None))
        self.t = t_next

    def run_until(self, t_next):
        if t_next > self.t:
            self.run(t_next - self.t)

    def alter(self, name, value):
        self.s.cmd(f"alter {name} dc = {value:.6f}")

    def set_codes(self, ixt, qxt, qdt, chop):
        vdd = self.env["vdd"]
        for p, c in (("ixt", ixt), ("qxt", qxt), ("qdt", qdt)):
            old = self.codes[p]
            for k in range(quad_search.WIDTH):
                if ((old ^ c) >> k) & 1:
                    self.alter(f"v{p}{k}", vdd if (c >> k) & 1 else 0.0)
            self.codes[p] = c
        if chop != self.chop:
            self.alter("vchop", vdd if chop else 0.0)
            self.chop = chop

    def meas(self, spec):
        self.n_meas += 1
        return self.s.meas(f"m{self.n_meas}", spec)

    def rise_after(self, t, n=1, node="i"):
        return self.meas(f"when v({node})={self.half:.4f} rise={n} td={t:.6e}")

    def measure_period(self, cycles=PERIOD_CYCLES):
        """Run until `cycles` whole cycles of I after now have passed; return the period."""
        t_from = self.t
        self.run((cycles + 1.3) * self.period)
        t0 = t1 = None
        for _ in range(8):
            self.n_meas += 1
            t0 = t0 or self.s.meas_if(f"m{self.n_meas}",
                                      f"when v(i)={self.half:.4f} rise=1 td={t_from:.6e}")
            self.n_meas += 1
            t1 = self.s.meas_if(f"m{self.n_meas}",
                                f"when v(i)={self.half:.4f} rise={cycles + 1} td={t_from:.6e}")
            if t1 is not None:
                break
            self.run(self.period)
        if t0 is None or t1 is None:
            raise spice.SimulationError(f"I does not run after {t_from:.6e} s")
        self.last_rise = t1
        return (t1 - t0) / cycles

    def window(self, cycles, not_before=None):
        """`cycles` whole cycles of I, from the first rising edge of I after now (or after
        not_before); runs just past their end and returns (first edge, last edge). A code change
        moves I's edges, so each edge is looked for after the time it is expected at."""
        t_from = max(self.t, not_before or 0.0)
        k = np.ceil((t_from - self.last_rise) / self.period + 0.05)
        self.run_until(self.last_rise + k * self.period + 0.3 * self.period)
        t0 = None
        for _ in range(4):
            self.n_meas += 1
            t0 = self.s.meas_if(f"m{self.n_meas}",
                                f"when v(i)={self.half:.4f} rise=1 td={t_from:.6e}")
            if t0 is not None:
                break
            self.run(0.5 * self.period)
        if t0 is None:
            raise spice.SimulationError(f"no rising edge of I after {t_from:.6e} s")
        self.run_until(t0 + (cycles + 0.3) * self.period)
        t1 = self.rise_after(t0 + 0.5 * self.period, cycles)
        self.last_rise = t1
        return t0, t1

    def avg(self, node, t0, t1):
        """The mean of v(node) over [t0, t1]: ngspice's integ / (t1 - t0). (Its `avg` is not
        used: over a window whose ends fall between time points it read 0.2-0.8 % off a known
        answer, tests/test_quad_meas.py.)"""
        if not t1 > t0:
            raise spice.SimulationError(f"mean of {node}: empty window {t0:.6e}..{t1:.6e}")
        return self.meas(f"integ v({node}) from={t0:.6e} to={t1:.6e}") / (t1 - t0)

    def span(self, periods):
        """From now, `periods` ring periods (whole periods of every clock of the ring, so a mean
        over them is that of the periodic signal wherever it starts); runs just past its end."""
        t0 = self.t
        t1 = t0 + periods * self.period
        self.run_until(t1 + 2 * self.step)
        return t0, t1


def lock_frequency(b, f_want, band, v):
    """Secant steps on vctrl (and band moves) until I runs within TOLERANCE_HOLD of f_want."""
    env = b.env
    vdd = env["vdd"]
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
        if len(pts) >= 2 and pts[-1][1] != pts[-2][1]:
            (v0, f0), (v1, f1) = pts[-2], pts[-1]
            v_new = v1 + (f_want - f1) * (v1 - v0) / (f1 - f0)
        else:
            # a first step from the ring's typical slope (the secant takes over from the second)
            v_new = v + (f - f_want) / (FIRST_SLOPE * f)
        seen.add(band)
        if v_new > vmax + 0.05 or v_new < VCTRL_MIN - 0.05:
            # out of this band's reach: the next band down (too fast) or up (too slow)
            band = band - 1 if v_new > vmax else band + 1
            if not 0 <= band <= 7 or band in seen:
                raise spice.SimulationError(f"no band reaches {f_want / 1e6:.1f} MHz")
            v_new = vdd - VCTRL_MID_BELOW_VDD
            pts = []
            for k in range(3):
                b.alter(f"vband{k}", vdd if (band >> k) & 1 else 0.0)
        v = float(np.clip(v_new, VCTRL_MIN, vmax))
        b.alter("vctl", v - vdd)
        b.run(SETTLE_S)
    raise spice.SimulationError(f"the ring did not reach {f_want / 1e6:.1f} MHz in "
                                f"{SECANT_STEPS} steps (last {pts[-1][1] / 1e6:.2f} MHz)")


def detector_means(b, det, t0, t1):
    """Means over [t0, t1] of a detector's drivers (dp, dn), first sections (mp, mn) and
    outputs."""
    _, inst, outp, outn = det
    nodes = (("dp", f"{inst}.dp"), ("dn", f"{inst}.dn"), ("mp", f"{inst}.mp"),
             ("mn", f"{inst}.mn"), ("outp", outp), ("outn", outn))
    return {n: b.avg(node, t0, t1) for n, node in nodes}


def preset_targets(m, g=G_DRIVER):
    """The settled value of each side's capacitors from one window's means: a driver's mean m_d,
    taken while its first section's mean is u, gives (m_d - g u) / (1 - g)."""
    return {side: (m[f"d{side}"] - g * m[f"m{side}"]) / (1 - g) for side in ("p", "n")}


def settled_value(m0, m1):
    """The settled value of each side from two windows: the mean of their preset_targets."""
    t0, t1 = preset_targets(m0), preset_targets(m1)
    return {side: 0.5 * (t0[side] + t1[side]) for side in ("p", "n")}


def residual(m):
    """The drivers' differential mean minus the output's, over one window (V): zero once the
    detector has settled (neither RC section carries a DC current)."""
    return (m["dp"] - m["dn"]) - (m["outp"] - m["outn"])


def preset(b, det, m, target=None):
    """Move each capacitor of det by the difference between the settled value (target, by
    default preset_targets(m)) and its own mean over the window m, from the value it has now (so
    that it keeps its ripple): the switches close for PRESET_S onto sources set so."""
    tag, inst, outp, outn = det
    target = target or preset_targets(m)
    for side, out_node in (("p", outp), ("n", outn)):
        now1 = b.s.last(f"v({inst}.m{side})")
        now2 = b.s.last(f"v({out_node})")
        b.alter(f"vpre{tag}{side}1", now1 + target[side] - m[f"m{side}"])
        b.alter(f"vpre{tag}{side}2", now2 + target[side] - m[f"out{side}"])
    b.alter("vpc", b.env["vdd"])
    b.run(PRESET_S)
    b.alter("vpc", 0.0)


def window_periods(period):
    """Whole ring periods of the first window: those nearest WINDOW_S, at least one."""
    return max(1, int(round(WINDOW_S / period)))


def resid_max(f_hz):
    """The residual within which a decision counts: RESID_CODES code steps at f_hz."""
    return RESID_CODES * CODE_STEP_700_V * f_hz / 700e6


def far_enough(m, f_hz):
    """Whether a preset from the means m decides without a check: its target differential
    lies FAR_CODES code steps or more from zero, beyond the error that the move itself may leave
    (PRESET_MOVE_ERR times the distance between the output and the target)."""
    t = preset_targets(m)
    target = t["p"] - t["n"]
    move = abs(target - (m["outp"] - m["outn"]))
    step = CODE_STEP_700_V * f_hz / 700e6
    return abs(target) >= FAR_CODES * step + PRESET_MOVE_ERR * move


def decide(b, codes, log):
    """Apply codes; CODE_SETTLE_S later, preset the read detector's capacitors to the settled
    value from its drivers' means over window_periods() ring periods (one stop of the transient
    for both). A target FAR_CODES code steps or more from zero (far_enough) is decided at once;
    otherwise the detector runs free for as many periods and the same means are taken again: the
    decision counts when the residual (the settled value from the last two windows, minus the
    output's differential mean over the free run) is within resid_max(); otherwise the detector
    is preset again to that settled value (at most PRESET_TRIES presets, then the bench fails).
    Then one comparator clock; return the three decisions as quad_search.step takes them (the
    read one, and 0 for the two that are not on this search's deck; the trace leaves those
    blank)."""
    vdd = b.env["vdd"]
    ixt, qxt, qdt, chop = codes
    b.set_codes(ixt, qxt, qdt, chop)
    read = quad_search.READS[quad_search.TRIMS[log["state"].trim]]
    det = DETS[read]
    tag, inst_r, outp_r, outn_r = det
    t0 = b.t + CODE_SETTLE_S
    t1 = t0 + window_periods(b.period) * b.period
    b.run_until(t1 + 2 * b.step)
    m = detector_means(b, det, t0, t1)
    bound = resid_max(1.0 / b.period)
    drift = resid = None
    last = [m]
    target = None
    for rounds in range(1, PRESET_TRIES + 1):
        if rounds == 1 and far_enough(m, 1.0 / b.period):
            preset(b, det, m)
            rounds = 0          # decided on the preset alone: no check
            break
        preset(b, det, m, target)
        h0, h1 = b.span(window_periods(b.period))
        m_now = detector_means(b, det, h0, h1)
        v0 = b.meas(f"find v({outp_r}) at={h0:.6e}") - b.meas(f"find v({outn_r}) at={h0:.6e}")
        v1 = b.meas(f"find v({outp_r}) at={h1:.6e}") - b.meas(f"find v({outn_r}) at={h1:.6e}")
        drift = v1 - v0
        # the settled value from the last two windows (the drivers' means alternate from one
        # window to the next after a preset), against the output now
        target = settled_value(last[-1], m_now)
        last.append(m_now)
        m = m_now
        resid = (target["p"] - target["n"]) - (m_now["outp"] - m_now["outn"])
        if abs(resid) <= bound:
            break
    else:
        # the presets did not come within the bound: the detector settles on its own, as it
        # does in the circuit, for FREE_SETTLE_S; the decision is taken on it once its output
        # moves by no more than a quarter of the bound over a window
        b.run(FREE_SETTLE_S)
        h0, h1 = b.span(window_periods(b.period))
        m_now = detector_means(b, det, h0, h1)
        v0 = b.meas(f"find v({outp_r}) at={h0:.6e}") - b.meas(f"find v({outn_r}) at={h0:.6e}")
        v1 = b.meas(f"find v({outp_r}) at={h1:.6e}") - b.meas(f"find v({outn_r}) at={h1:.6e}")
        drift = v1 - v0
        if abs(drift) > 0.25 * bound:
            raise spice.SimulationError(
                f"detector {tag}: residual {resid * 1e3:.3f} mV (bound {bound * 1e3:.2f}) after "
                f"each of {PRESET_TRIES} presets, and its output still moved {drift * 1e3:.3f} mV "
                f"over a window {FREE_SETTLE_S * 1e9:.0f} ns later (codes {codes})")
        target = preset_targets(m_now)
        m = m_now
        resid = residual(m_now)
        log["free"].append(resid)
        rounds = PRESET_TRIES + 1
    # one comparator clock: the source falls, the inverter's output (cmpclk) rises; only the
    # read detector's comparator is on this search's deck (the search reads no other)
    b.alter("vcg", 0.0)
    b.run(DECIDE_S)
    d = int(b.s.last(f"v({CMP_OUT[read]})") > vdd / 2)
    dec = tuple(d if k == read else 0 for k in range(3))
    b.alter("vcg", vdd)
    if rounds:
        log["drift"].append(abs(drift))
        log["resid"].append(abs(resid))
    log["rounds"].append(max(rounds, 1))
    log["far"].append(int(rounds == 0))
    t = target or preset_targets(m)
    log["rows"].append(list(codes) + [d if k == read else "" for k in range(3)] + [
        "" if drift is None or not rounds else f"{drift * 1e3:.4f}",
        "" if not rounds else f"{resid * 1e3:.3f}", rounds,
        f"{(t['p'] - t['n']) * 1e3:.3f}", f"{b.t * 1e9:.3f}"])
    return dec


RUN_STATS = (("tran_points", "Transient timepoints"), ("tran_rejected", "Rejected timepoints"),
             ("tran_iterations", "Transient iterations"), ("tran_s", "Transient analysis time"))


def run_stats(text):
    """ngspice's counts of the session's transient from `rusage all`: time points, rejected
    points, Newton iterations and the transient's seconds by ngspice's clock. A count missing
    fails."""
    out = {}
    for name, label in RUN_STATS:
        m = re.search(rf"^{re.escape(label)}(?: \(seconds\))?\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            raise spice.SimulationError(f"rusage: no '{label}' line")
        out[name] = float(m.group(1))
    return out


def edges_in(data, node, half, t0, t1):
    t = data["time"]
    keep = (t >= t0) & (t <= t1)
    return (wave.crossings(t[keep], data[node][keep], half, "rise"),
            wave.crossings(t[keep], data[node][keep], half, "fall"))


def figures_of(data, half, t0, t1):
    """Spacing of rising and falling edges (deg), error, and both duties (%) in [t0, t1]."""
    ir, i_f = edges_in(data, "v(i)", half, t0, t1)
    qr, qf = edges_in(data, "v(q)", half, t0, t1)
    sr = quad.spacing_deg(ir, qr)
    sf = quad.spacing_deg(i_f, qf)
    return {"rise": sr, "fall": sf, "qerr": quad.quad_error_deg(sr, sf),
            "duty_i": 100 * wave.duty(ir, i_f), "duty_q": 100 * wave.duty(qr, qf)}


def same_draw(raw, chk1, chk2, tol=SAME_DRAW_TOL_PCT):
    """(Q's, I's) duty change (%) from one search's deck to the next: Q's at the start of the
    second deck (qxt still at mid-code) against the first deck's before trim, I's at the start of
    the third (ixt as found) against the second's. The same converters give the same duty;
    either change beyond tol means a deck drew another mismatch sample, and fails."""
    same_q = chk1["duty_q"] - raw["duty_q"]
    same_i = chk2["duty_i"] - chk1["duty_i"]
    for name, diff in (("Q", same_q), ("I", same_i)):
        if not abs(diff) <= tol:
            raise spice.SimulationError(
                f"{name}'s duty moved by {diff:.4f} % from one search's deck to the next "
                f"(bound {tol} %): the decks are not the same circuit")
    return same_q, same_i


def output_point(step=STEP_MAX):
    """The run's output frequency (SIGNOFF_FOUT_MHZ, in MHz), its ratio N (4..7), N x 100 MHz
    and the frequency held: the nearest to it whose period is a whole number of maximum time
    steps `step`. Raises when the frequency is not set or needs a ratio outside 4..7."""
    f_mhz = float(os.environ.get("SIGNOFF_FOUT_MHZ", "0"))
    if f_mhz <= 0:
        raise spice.SimulationError("SIGNOFF_FOUT_MHZ is not set")
    n_div = int(round(f_mhz * 1e6 / F_REF))
    if not 4 <= n_div <= 7:
        raise spice.SimulationError(f"fout {f_mhz} MHz needs N = {n_div}, outside 4..7")
    f_want = n_div * F_REF
    n_steps = int(round(1.0 / (f_want * step)))
    return f_mhz, n_div, f_want, 1.0 / (n_steps * step)


def main():
    t_wall = time.time()
    env = spice.corner_env()
    work = env["dir"]
    vdd = env["vdd"]
    f_mhz, n_div, f_want, f_hold = output_point()
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", work)
    band = START_BAND.get(int(round(f_mhz / 100.0)) * 100, 4)
    v = vdd - VCTRL_START_BELOW_VDD
    step = STEP_MAX
    log = {"drift": [], "resid": [], "rounds": [], "far": [], "free": [], "rows": []}
    state = quad_search.start()
    stats = {name: 0.0 for name, _ in RUN_STATS}
    sim_t = 0.0
    chk, period = {}, {}
    # one session (and deck) for each search's detector: ixt reads ddi, qxt ddq, qdt qdet
    for read in range(3):
        codes = state.trims
        deck = circuit(env, n_div - 4, band, v, read, codes)
        with pipe.Session(deck, work, f"quad_{DETS[read][0]}", timeout_s=RUN_GUARD_S) as s:
            s.cmd(spice.control_header())
            b = Bench(env, s, step, codes)
            b.period = 1.0 / f_want
            b.run(START_S if read == 0 else START_NEXT_S, first=True)
            # the first deck finds the band and vctrl; the next start there, where the same
            # ring (the same draw) runs within TOLERANCE_HOLD at the first measurement
            band, v, f = lock_frequency(b, f_hold, band, v)
            if read == 0:
                spice.figure("band", band)
                spice.figure("vctrl_v", v)
                spice.figure("f_mhz", f / 1e6)
                raw0, raw1 = b.window(RAW_CYCLES, b.t + b.period)
            else:
                # the check that this deck's ring and converters are the first deck's draw
                chk[read] = b.window(CHECK_CYCLES, b.t + b.period)
            print(f"note: deck {DETS[read][0]}: frequency held at {b.t * 1e9:.1f} ns simulated, "
                  f"{time.time() - t_wall:.0f} s", file=sys.stderr, flush=True)
            while not state.done and state.trim == read:
                log["state"] = state
                dec = decide(b, state.codes(), log)
                if len(log["rows"]) % 6 == 0:
                    print(f"note: {len(log['rows'])} decisions, {sim_t + b.t:.3e} s simulated, "
                          f"{time.time() - t_wall:.0f} s", file=sys.stderr, flush=True)
                state = quad_search.step(state, *dec)
            if read == 2:
                if not state.done:
                    raise spice.SimulationError("the search did not end on the last deck")
                b.set_codes(*state.codes())
                fin0, fin1 = b.window(FINAL_CYCLES, b.t + FINAL_SETTLE_S)
            s.cmd(f"wrdata quad_edges_{read}.txt v(i) v(q)")
            for name, value in run_stats(s.cmd("rusage all")).items():
                stats[name] += value
            sim_t += b.t
            period[read] = b.period
    half = vdd / 2
    try:
        data = [spice.read_wrdata(work / f"quad_edges_{k}.txt") for k in range(3)]
        raw = figures_of(data[0], half, raw0, raw1 + 0.2 * period[0])
        fin = figures_of(data[2], half, fin0, fin1 + 0.2 * period[2])
        chk1 = figures_of(data[1], half, chk[1][0], chk[1][1] + 0.2 * period[1])
        chk2 = figures_of(data[2], half, chk[2][0], chk[2][1] + 0.2 * period[2])
    except wave.MeasurementError as exc:
        raise spice.SimulationError(f"edges of I and Q: {exc}") from exc
    same_q, same_i = same_draw(raw, chk1, chk2)
    spice.figure("same_draw_q_pct", same_q)
    spice.figure("same_draw_i_pct", same_i)
    with open(work / "quad_trace.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["ixt", "qxt", "qdt", "det_chop", "cmp_duty_i", "cmp_duty_q", "cmp_quad",
                    "drift_mv", "resid_mv", "checks", "target_mv", "t_ns"])
        w.writerows(log["rows"])
    spice.figure("qerr_raw_deg", raw["qerr"])
    spice.figure("space_rise_raw_deg", raw["rise"])
    spice.figure("space_fall_raw_deg", raw["fall"])
    spice.figure("duty_i_raw_pct", raw["duty_i"])
    spice.figure("duty_q_raw_pct", raw["duty_q"])
    ixt, qxt, qdt, _ = state.codes()
    spice.figure("ixt_code", ixt)
    spice.figure("qxt_code", qxt)
    spice.figure("qdt_code", qdt)
    found = {(name, chop): code for name, chop, code in state.results}
    for (name, chop), c in sorted(found.items()):
        spice.figure(f"{name}_chop{chop}_code", c)
    for name in quad_search.TRIMS:
        spice.figure(f"offset_{name}_codes", 0.5 * (found[name, 1] - found[name, 0]))
    spice.figure("cal_fail", int(state.fail))
    spice.figure("decisions_checked", len(log["resid"]))
    if log["resid"]:
        spice.figure("settle_drift_max_mv", 1e3 * max(log["drift"]))
        spice.figure("settle_resid_max_mv", 1e3 * max(log["resid"]))
        spice.figure("settle_resid_mean_mv", 1e3 * float(np.mean(log["resid"])))
    spice.figure("preset_rounds_max", max(log["rounds"]))
    spice.figure("decisions_far", sum(log["far"]))
    # decisions taken on a detector left to settle on its own (the presets' residual stayed
    # over its bound), and the largest residual there (the drivers' mean against the settled
    # output)
    spice.figure("decisions_free", len(log["free"]))
    if log["free"]:
        spice.figure("free_resid_max_mv", 1e3 * max(abs(r) for r in log["free"]))
    spice.figure("space_rise_deg", fin["rise"])
    spice.figure("space_fall_deg", fin["fall"])
    spice.figure("duty_i_pct", fin["duty_i"])
    spice.figure("duty_q_pct", fin["duty_q"])
    spice.figure("qerr_deg", fin["qerr"])
    spice.figure("sim_time_ns", sim_t * 1e9)
    spice.figure("decisions", len(log["rows"]))
    for name, value in stats.items():
        spice.figure(name, value)
    spice.figure("wall_s", time.time() - t_wall)
    return 0


def codes_found(rows):
    """The code each (trim, chop) search found, replayed from the decision trace."""
    state = quad_search.start()
    for r in rows:
        state = quad_search.step(state, *(int(x) if x != "" else 0 for x in r[4:7]))
    return {(name, chop): code for name, chop, code in state.results}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"quad bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
