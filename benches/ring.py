"""Bench `ring`: the ring oscillator and its bias, band sweep, supply sensitivity and start-up.

Run by signoff as a command bench (cells qclk_ring, qclk_bias, qclk_d2s, qclk_lpf) at one
corner. The decks include $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the
cells).

Circuit (as in qclk_core; in the sweep and start-up runs the converters' input stages alone):
qclk_bias drives qclk_ring; each ring stage output pair drives the next stage and one converter.
In the supply runs these are the four converters as decks.converters() wires them (qclk_d2s_i on
s1, qclk_d2s_fb on s2, qclk_d2s with both trims on s3, qclk_d2s_dum on s4), every trim at
mid-code 32 (bit 5 high, the rest low) and the outputs i, q and fbclk loaded with 20 fF each. In
the sweep and start-up runs each stage drives qclk_d2s_dum, the input stage that every converter
has (pair, tail, load resistors), its outputs loaded by the gates of the restoring inverters
that the others have, as qclk_core puts it on s4 (ring_loads(): against the four converters the
ring ran 0.11 % faster at band 7's fast end and 0.12 % slower at band 0's slow end at tt, at half
the cost; the supply sensitivity came out up to 0.016 %/% lower, so the supply runs keep the
converters). The converters have their own 0 V supply source (vddc), as have the ring and the
bias, for their currents. In the sweep and supply runs vctrl comes from a source referenced to
vdd (vctrl = vdd - offset, as the loop filter holds it) through a kit resistor (res_high_po
0.35 x 10 um: 10.9 kohm at tt in a DC run of the resistor alone; it was given as about 9.6 kohm
here before); in the start-up runs it comes from qclk_lpf, as in qclk_core.

1. Band sweep: every band 0..7 at SWEEP_POINTS control voltages from VCTRL_MIN up to
   vdd - VCTRL_BELOW_VDD_MAX (the pump's compliance). Each point starts from the operating
   point with s1p - s1n held at 0.6 V (.ic; the simulated devices are silent, so a symmetric
   ring would sit at its balance point) and runs SETTLE_CYCLES + MEASURE_CYCLES cycles of the
   frequency expected for it, at STEPS_PER_CYCLE steps a cycle; the frequency is taken from
   the crossings of s1p - s1n after the settling time. A point counts only if the differential
   swing is at least MIN_SWING and the same (within 5 %) in both halves of the window. A band's
   points run in one ngspice process (batch_deck: `alter` between the runs, each run from its
   own operating point and .ic, the same as a run of its own), their expected frequencies from
   the band below (band 0's from its fast end, run first alone; sweep_guesses); a point that
   holds too few cycles, runs faster than 1.25 times its guess or fails its measurement is run
   again alone, longer or finer (run_point). Every sweep run also saves the drain currents of
   the bias's start-up devices that draw from vdd (STARTUP_DEVS); their sum over the
   measurement window is the start-up's current with the bias up (startup_current), which must
   be at most STARTUP_OFF_MAX at every point (check_startup_off): the start-up has turned
   itself off in every band and over the whole control range.
2. Supply sensitivity: every sweep point whose frequency lies in 400-700 MHz is run again at
   vdd - 1 % and vdd + 1 %, vctrl at the same offset below vdd, each settled VSUP_SETTLE and
   measured over MEASURE_CYCLES cycles at the sweep point's step (all the -1 % runs in one
   process, all the +1 % runs in another);
   sensitivity = (f(+1 %) - f(-1 %)) / f(nominal) / 2 %, in %/%.
3. Start-up from the power-up state: the filter's capacitors, returned to vdd, leave vctrl at
   vdd, and the logic raises en with hold high, so the filter's preset pulls vctrl down to its
   mid-rail tap while the bias and ring start. The run: qclk_lpf with hold high, vctrl and its
   C1 plate at vdd by .ic; from the power-down state (en low: vbn at vss, vbp at vdd, checked)
   en rises at EN_RISE; start time = time from en rising until every half-cycle peak of
   |s1p - s1n| stays at or above 90 % of the settled peak (the mean of the last 10 half-cycle
   peaks of a START_STOP run, checked to have moved by at most SWING_SETTLE_MAX over the last
   SWING_SETTLE_WINDOW). Run in START_BANDS, the band(s) that the start study (below) shows
   slowest. A seeded Gaussian current (trrandom, 0.2 uA rms) into s1p stands in for device
   noise. The start-up's current over the run's last SWING_SETTLE_WINDOW (startup_off_b{k}_ua)
   must be at most STARTUP_OFF_MAX, and its peak after en rises (startup_peak_b{k}_ua) shows
   that it fired.
4. Bias loop AC: from the operating point of each band's 700 MHz point (vctrl interpolated
   linearly between the two sweep points around 700 MHz, ac_vctrl) or, where the band does not
   reach 700 MHz, of the middle of the control range, an AC run (AC_START to AC_STOP,
   AC_PER_DECADE points a decade; ac_deck, all bands in one process, the ring at its balance
   point as the silent devices leave it) of vctrl's small signal to vbn, |v(vbn) / v(vctrl)|
   (the resistor in front of vctrl divides out). Its peaking (peaking(): the largest value over
   the value at AC_START, in dB) shows the bias loop's phase margin, and its -3 dB bandwidth
   the bias's speed against the phase-locked loop's bandwidth of 1-5 MHz. The project's own
   target for the peaking is BIAS_PEAK_TARGET_DB = 1 dB; no locked row reads it, and the bench
   prints a comment line where it is exceeded.

Start study (not the sign-off; make ring-start): with the parameter start_study = 1 (signoff sim
... ring --at start_study=1) the bench runs the start-up of 3. alone, in every band, and prints
each band's figures (start_b{k}_us, start_vctrl_full_b{k}_v: vctrl when full swing is reached,
start_vctrl_end_b{k}_v, start_swing_change_b{k}_pct, start_f_end_b{k}_mhz, parked_b{k}_ua: the
mean ring and bias supply current while en is low, which takes in the charge that the falling
vctrl draws through the bias's input, a fraction of a uA either way, startup_off_b{k}_ua,
startup_peak_b{k}_ua), start_run_us, start_step_ps, start_us (the slowest) and startup_off_ua
(the largest); a band that fails is printed as a comment
line '# start_b{k} failed: ...' and the bench then exits non-zero. It prints none of the other
rows' figures. `python3 benches/ring.py --start-table RUNS_DIR OUT.md ["what was run"]` writes the
study's table from signoff sim's run folders (one a corner, CORNER_start_study_1.0, each with its
command.log), naming the run: the text given, the commit of the checkout that holds RUNS_DIR and
the times at which the runs' command.logs were last written.

Figures (name = number): fmin_mhz (band 0 at the slow end), fmax_mhz (band 7 at the fast end),
overlap_min_pct (smallest overlap of adjacent bands: band k's highest frequency minus band
k+1's lowest, as a share of the middle of that overlap), vsup_pct_per_pct (largest magnitude over
bands and 400-700 MHz points), start_us (the slowest of START_BANDS); and, for information, the
start-up's figures in each of START_BANDS (as in the study) and startup_off_ua (the largest of
them), per band fmin/fmax, KVCO at 700 MHz and 400 MHz (secant over the sweep points around
it), the bias voltages and supply currents at the point nearest 700 MHz; the start-up's current
with the bias up over each band's sweep points (startup_sweep_b{k}_ua, the largest of the band's
points, and startup_sweep_ua, the largest of all); the bias loop's AC figures per band
(ac_b{k}_vctrl_v, the vctrl of its AC run; peak_b{k}_db and peak_b{k}_mhz, the peaking and
its frequency, 0 dB where the response never rises; bias_bw_b{k}_mhz), bias_peak_db (the worst
band's peaking, the project's own target of at most 1 dB), bias_peak_band and
bias_bw_min_mhz. The tuning table (band, vctrl, frequency, peak of
s1p - s1n, ring, bias and converter input stages' supply currents, vbn, vbp) goes to
ring_tuning.csv in SIGNOFF_DIR.
Any failed simulation, missing output or unmeasurable figure exits non-zero.

Cost: with the bias's MIM on vbn, the supply runs settle 60 ns (were 25) and the sweep points at
least 40 ns (were 10; docs/failures/bias-mim-settling.md): at tt 171119 time points and 604242
Newton iterations against 120444 and 415341 before (ss 174689 and 593584 against 119825 and
390397, ff 168889 and 637557 against 112126 and 422887), 4.4 minutes of one core at tt against
2.9 (`signoff sim` one corner at a time, 2026-12-22 18:38-19:51 UTC, beside 2 to 4 other jobs).
Earlier (user CPU of one core, ngspice 45, `signoff sim` at nice 19 on this machine beside 14 to
22 other jobs on its 8 cores, 2026-12-21): at tt 7.5 minutes in 13 ngspice processes (sweep 1.3,
supply runs 4.5, start-up 1.6), against 12.8 minutes in 62 processes of the bench before these
changes (sweep 4.2, supply 4.2, start-up 4.3); at ss 6.9 and at ff 7.5 minutes
(docs/tables/loop_cost.md, section "Ring, div and model benches made cheaper"). Each ngspice
process spends about 3 s loading the kit's models; a time point of the sweep and start-up decks
costs about half of one with the four converters.
"""
import csv
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks import decks  # noqa: E402
from qclk_meas import runinfo, spice, wave  # noqa: E402

VCTRL_MIN = 0.5              # V, fast end of the usable control range
VCTRL_BELOW_VDD_MAX = 0.6    # V, slow end: vctrl = vdd - this (the pump's compliance)
SWEEP_POINTS = 4             # control voltages per band (coarse: the curves are smooth)
SETTLE_CYCLES = 6            # cycles left to settle before the frequency is taken
# Each run starts from the operating point with the ring at its balance point; as the ring
# starts, its tails and loads kick vbn and vbp (vbn about 12 mV down at tt, band 5, vctrl
# vdd - 0.6 V, without vbn's MIM), which the bias loop then takes back at its own speed: with
# the MIM on vbn its closed-loop bandwidth is down to about 16 MHz at the slow end of the
# control range (tt, band 7), so a run there needs about 40 ns to come within 0.05 % of its
# settled frequency and 60 ns to give the supply sensitivity within 0.002 %/% of a 110 ns
# window (scratch runs of the bias on the ring and the four converters at tt, band 6 and at
# ff, band 7, vctrl vdd - 0.6 V, 2026-12-22 19:20-19:35 UTC; with 25 ns the supply
# sensitivity read 0.204 against 0.143 %/% at tt and 0.247 against 0.149 at ff).
SETTLE_MIN = 40e-9           # s, and at least this long (the bias settles too)
VSUP_SETTLE = 60e-9          # s, settling time of the supply runs
MEASURE_CYCLES = 10          # cycles the frequency is taken over
STEPS_PER_CYCLE = 50         # maximum time step: this many per cycle
STEP_MAX = 50e-12            # s, and never more than this
RUN_POINT_TRIES = 5          # runs of one point at most (run_point)
MIN_SWING = 0.3              # V, smallest peak differential swing that counts as running
F_LO, F_HI = 400e6, 700e6    # the output frequencies the supply row is judged over
VSUP_STEP = 0.01             # relative supply step (+1 %)
# Guesses of a batch's frequencies (sweep_guesses; a point far from its guess is run again alone):
BAND0_RATIO = 0.7            # band 0's frequency from one grid point to the next (tt: 0.68-0.72)
BAND1_RATIO = 1.1            # band 1 against band 0 at the same vctrl (tt: 1.08-1.10)
EN_RISE = 5e-9               # s, en rises here in the start-up runs
# Start-up runs: from the filter's power-up state (vctrl and its C1 plate at vdd, hold high), so
# that the run must last until the preset has pulled vctrl to its mid-rail tap and the swing has
# settled there. The stop time is not a whole number of START_STEP: at ss, a run that stopped at
# exactly 6000 steps failed at its last point ('timestep too small', 2.5e-23 s left;
# docs/failures/ring-start-stop-time.md).
# The swing grows slowly with vctrl near full amplitude, so the start time follows the settled
# peak closely: at ss, band 0 (an earlier converter load), runs of 0.6, 0.8 and 1.0 us gave 0.186,
# 0.198 and 0.204 us, their settled peaks still moving 0.52 %, 0.075 % and 0.011 % over their
# last 50 ns (scratch runs ring/explore, 2026-12-20).
START_STOP = 1.00001e-6      # s, run length
START_STEP = 20e-12          # s, its maximum time step (10 ps: 1.7 % earlier, tt, band 0, scratch)
# The bands run in the bench: band 7, the slowest to start at tt and ss in the start study on the
# drawn ring's extraction (make ring-start, 2026-12-22 21:18 UTC, docs/tables/ring_start.md:
# 0.246-0.267 us at tt, 0.347-0.389 us at ss, rising from band 0 to band 7); at ff band 6 came
# out slowest, 0.1573 us against band 7's 0.1571 us (0.1 %), which the bench's start_us does
# not cover.
START_BANDS = (7,)
SWING_SETTLE_WINDOW = 50e-9  # s, the swing counts as settled where its settled peak moved by
SWING_SETTLE_MAX = 0.001     # at most this share over the last SWING_SETTLE_WINDOW of the run
STUDY = "SIGNOFF_START_STUDY"   # parameter (--at start_study=1): the start-up in every band only
VCTRL_R_LEN = 10.0           # um, length of the 0.35 um res_high_po in series with vctrl
D2S_LOAD = 20e-15            # F, load on each converter output (supply runs: ring_loads(full))
D2S_OUTPUTS = ("i", "q", "fbclk")   # the converters with an output (the dummy has none)
NOISE = "Inoise s1p 0 dc 0 trrandom(2 50p 0 0.2u 0)\n"
NODES = ["v(s1p)", "v(s1n)", "i(vring)", "i(vbias)", "i(vd2s)", "v(vbn)", "v(vbp)", "v(vctrl)"]
# The start-up's devices that draw from vdd (qclk_bias): the pull-up Xsul of its node sy, the
# preset Xsup, the inverter Xsyp that drives Xsul's gate and the enable Xsue in series with the
# follower Xsui that lifts vbn. Their drain currents (BSIM4 operating values of the kit's inner
# devices) summed are the start-up's supply current.
STARTUP_DEVS = (("xbias.xsul", "pfet_01v8"), ("xbias.xsup", "pfet_01v8"),
                ("xbias.xsyp", "pfet_01v8"), ("xbias.xsue", "nfet_01v8"))
STARTUP_VECS = [f"@m.{inst}.msky130_fd_pr__{model}[id]" for inst, model in STARTUP_DEVS]
# The start-up's current once the bias is up (in every sweep point and after each start-up run),
# at most this: the latch leaves only leakage (0.05-0.26 nA at tt, ss and ff, bench ring and its
# start study, 2026-12-22 19:38-19:58 UTC); the start-up before it drew 1.4 uA at all times
# (tt).
STARTUP_OFF_MAX = 0.01e-6    # A
# AC run of the bias loop (vctrl's small signal to vbn) in each band, from the operating point of
# the band's 700 MHz point or, where the band does not reach 700 MHz, the control range's middle:
AC_START, AC_STOP, AC_PER_DECADE = 1e4, 1e10, 40
BIAS_PEAK_TARGET_DB = 1.0    # the project's own target for the peaking (no locked row reads it)


def circuit(env, band, preset=False, full=True):
    """The bench circuit; .param vddb (supply), voff (vctrl below vdd), ten (en rise, or 0).

    preset: vctrl comes from qclk_lpf with hold high (the filter's preset pulls it to its
    mid-rail tap; voff is then unused) in place of the source behind a kit resistor. full: the
    ring loaded by the four converters, else by their input stages alone (ring_loads; the
    bench's own sweep and start-up runs, point_deck, take the input stages)."""
    text = decks.header(env)
    text += ".param vddb={:.5f} voff=0.6 ten=0\n".format(env["vdd"])
    text += "Vdd vdd 0 {vddb}\nVss vss 0 0\n"
    text += "Vring vddr vdd 0\nVbias vddi vdd 0\nVd2s vddc vdd 0\n"
    if preset:
        # the loop filter as in qclk_core, returned to vdd, its preset held on (hold high)
        text += "Vhold hold 0 {vddb}\nXlpf vctrl hold vdd vss qclk_lpf\n"
    else:
        # vctrl: a source referenced to vdd, through a kit resistor (body on vdd, as the filter's)
        text += "Vctl vctls vdd {-voff}\n"
        text += (f"Xrctl vctls vctrl vdd sky130_fd_pr__res_high_po w=0.35 l={VCTRL_R_LEN:g}\n")
    text += (f"Ven en 0 pwl(0 {{(1-ten)*vddb}} {EN_RISE:.4e} {{(1-ten)*vddb}} "
             f"{EN_RISE + 50e-12:.4e} {{vddb}})\n")
    text += "".join(f"Vband{k} band{k} 0 {{{(band >> k) & 1}*vddb}}\n" for k in range(3))
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vddi vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vddr vss qclk_ring\n")
    text += ring_loads(full)
    return text


def ring_loads(full=False):
    """The ring stages' loads on their own supply vddc. full: the four converters as qclk_core
    wires them (decks.converters(), trims at mid-code, outputs i, q and fbclk on D2S_LOAD; the
    supply runs). Else on each stage the input stage that every converter has, its outputs
    loaded by the gates of the restoring inverters that the others have (qclk_d2s_dum, the
    converter that qclk_core puts on s4; the sweep and start-up runs): against the four
    converters the ring ran 0.11 % faster at band 7's fast end and 0.12 % slower at band 0's
    slow end (tt, one run each, scratch, 2026-12-21), at half the cost of a run. The converters'
    back ends do move the supply sensitivity: with the input stages alone it came out 0.005 to
    0.016 %/% lower at most points (tt, the worst 0.115 against 0.131), so the supply runs keep
    the four converters."""
    if full:
        return (decks.converters(vdd="vddc")
                + "".join(f"Cl{n} {n} 0 {D2S_LOAD:.3e}\n" for n in D2S_OUTPUTS))
    return "".join(f"Xd2s{k} s{k}p s{k}n vddc vss qclk_d2s_dum\n" for k in range(1, 5))


def point_deck(env, band, vddb, voff, ten, t_stop, step, start, out, preset=False):
    """One run: supply vddb, vctrl = vddb - voff (or from the filter's preset), en rising at
    EN_RISE if ten = 1 else high; the ring loaded by the converters' input stages."""
    text = f"qclk ring bench, band {band}\n" + circuit(env, band, preset, full=False).replace(
        ".param vddb={:.5f} voff=0.6 ten=0".format(env["vdd"]),
        f".param vddb={vddb:.6f} voff={voff:.6f} ten={ten}")
    text += start
    text += ".control\n" + spice.control_header() + "set rndseed=7\n"
    text += save_line()
    text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
    text += f"wrdata {out} " + " ".join(NODES + STARTUP_VECS) + "\n"
    text += ".endc\n.end\n"
    return text


def save_line():
    """The .control line that keeps every node and adds the start-up's device currents."""
    return "save all " + " ".join(STARTUP_VECS) + "\n"


def run_point(env, band, vddb, voff, f_guess, tag):
    """Run one operating point long enough for SETTLE_CYCLES + MEASURE_CYCLES at f_guess
    (again, longer, if the ring turns out slower: from its measured frequency, or at half the
    guess where the run held too few cycles to be measured at all); return (f, swing, means,
    t_stop, step)."""
    work = env["dir"]
    last = None
    for _ in range(RUN_POINT_TRIES):
        period = 1.0 / f_guess
        step = min(STEP_MAX, period / STEPS_PER_CYCLE)
        t_settle = max(SETTLE_MIN, SETTLE_CYCLES * period)
        t_stop = t_settle + (MEASURE_CYCLES + 1) * period
        start = f".ic v(s1p)={vddb:.4f} v(s1n)={vddb - 0.6:.4f}\n"
        spice.run(point_deck(env, band, vddb, voff, 0, t_stop, step, start, tag + ".txt"),
                  work, tag, expect=[tag + ".txt"])
        data = spice.read_wrdata(work / f"{tag}.txt")
        try:
            f, sw, mean, cycles = measure(data, t_settle)
        except wave.MeasurementError as exc:
            last = exc
            f_guess *= 0.5
            continue
        if cycles >= MEASURE_CYCLES - 2 and f <= 1.25 * f_guess:
            return f, sw, mean, t_stop, step, t_settle
        f_guess = f if f > f_guess else 0.9 * f
    raise wave.MeasurementError(f"band {band}: frequency did not settle into the run length"
                                + (f" (last: {last})" if last else ""))


def batch_deck(env, runs, tag, full=False):
    """One ngspice process for several runs (the circuit of circuit(), en high, vctrl from the
    source behind the kit resistor; full: the four converters, ring_loads(full)): runs =
    [(band, vddb, voff, t_stop, step)], all at one supply vddb; run k writes {tag}_{k}.txt.
    Between runs `alter` sets the band bits and vctrl's offset below vdd, and every run starts
    from its own operating point with s1p - s1n held at 0.6 V (.ic), as a run of point_deck
    does. Saves the kit's model load (about 3 s of one core)
    of each run after the first."""
    if not runs or len({r[1] for r in runs}) != 1:
        raise ValueError("a batch needs one or more runs at one supply")
    band0, vddb, voff0 = runs[0][:3]
    text = f"qclk ring bench, batch {tag}\n" + batch_circuit(env, band0, vddb, voff0, full)
    text += f".ic v(s1p)={vddb:.4f} v(s1n)={vddb - 0.6:.4f}\n"
    text += ".control\n" + spice.control_header() + "set rndseed=7\n" + save_line()
    for k, (band, _, voff, t_stop, step) in enumerate(runs):
        if k:
            text += next_point(band, vddb, voff)
        text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
        text += f"wrdata {tag}_{k}.txt " + " ".join(NODES + STARTUP_VECS) + "\n"
    text += ".endc\n.end\n"
    return text


def next_point(band, vddb, voff):
    """The .control lines between two runs of a batch (batch_deck, ac_deck): the last run's
    vectors dropped, the band's bits and vctrl's offset below vdd set for the next."""
    return ("destroy all\n"
            + "".join(f"alter vband{j} dc = {((band >> j) & 1) * vddb:.6f}\n" for j in range(3))
            + f"alter vctl dc = {-voff:.6f}\n")


def batch_circuit(env, band, vddb, voff, full=False, ac=False):
    """The circuit of a batch (batch_deck, ac_deck): supply vddb, en high, the band's bits and
    vctrl = vddb - voff from a source referenced to vdd behind the kit resistor (ac: with a
    unit AC amplitude on that source), the ring loaded as ring_loads(full) has it."""
    text = decks.header(env)
    text += f"Vdd vdd 0 dc {vddb:.6f}\nVss vss 0 0\n"
    text += "Vring vddr vdd 0\nVbias vddi vdd 0\nVd2s vddc vdd 0\n"
    text += f"Vctl vctls vdd dc {-voff:.6f}" + (" ac 1" if ac else "") + "\n"
    text += f"Xrctl vctls vctrl vdd sky130_fd_pr__res_high_po w=0.35 l={VCTRL_R_LEN:g}\n"
    text += f"Ven en 0 dc {vddb:.6f}\n"
    text += "".join(f"Vband{k} band{k} 0 dc {((band >> k) & 1) * vddb:.6f}\n" for k in range(3))
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vddi vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vddr vss qclk_ring\n")
    text += ring_loads(full)
    return text


def ac_deck(env, runs, tag):
    """One ngspice process for the bias loop's AC runs: runs = [(band, voff)] at the corner's
    vdd, each from its own operating point (the ring at its balance point: the devices are
    silent), vctrl's source carrying the small signal; run k writes {tag}_{k}.txt: the
    frequency and |v(vbn) / v(vctrl)| (the resistor in front of vctrl divides out)."""
    if not runs:
        raise ValueError("no AC runs")
    vdd = env["vdd"]
    band0, voff0 = runs[0]
    text = f"qclk ring bench, bias loop AC {tag}\n" + batch_circuit(env, band0, vdd, voff0, ac=True)
    text += ".control\n" + spice.control_header()
    for k, (band, voff) in enumerate(runs):
        if k:
            text += next_point(band, vdd, voff)
        text += f"ac dec {AC_PER_DECADE} {AC_START:.4e} {AC_STOP:.4e}\n"
        text += "let hvbn = mag(v(vbn) / v(vctrl))\n"
        text += f"wrdata {tag}_{k}.txt hvbn\n"
    text += ".endc\n.end\n"
    return text


def peaking(f, mag):
    """Of a closed-loop magnitude response |H(f)| (f rising, from well below the loop's
    bandwidth): (peak_db, f_peak, bw): the largest |H| over its value at the first frequency, in
    dB (0 where it never rises), the frequency of that largest value, and the -3 dB bandwidth
    (the first frequency where |H| falls below 1/sqrt(2) of its first value, log-interpolated).
    Raises MeasurementError on a response that does not start positive, has a non-finite value,
    is not on rising frequencies or does not fall 3 dB within the run."""
    f, mag = np.asarray(f, float), np.asarray(mag, float)
    if f.size < 3 or f.size != mag.size:
        raise wave.MeasurementError("too few points in the AC response")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(mag))):
        raise wave.MeasurementError("non-finite values in the AC response")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise wave.MeasurementError("the AC response is not on rising positive frequencies")
    if mag[0] <= 0:
        raise wave.MeasurementError("the AC response starts at zero")
    k = int(np.argmax(mag))
    peak_db = 20.0 * np.log10(mag[k] / mag[0])
    below = np.nonzero(mag < mag[0] / np.sqrt(2.0))[0]
    if below.size == 0:
        raise wave.MeasurementError("the AC response does not fall 3 dB within the run")
    j = below[0]
    x = np.log([f[j - 1], f[j]])
    y = np.log([mag[j - 1], mag[j]])
    bw = float(np.exp(np.interp(np.log(mag[0] / np.sqrt(2.0)), y[::-1], x[::-1])))
    return float(peak_db), float(f[k]), bw


def ac_vctrl(points, target, v_mid):
    """vctrl of a band's AC run: where its sweep points [(vctrl, f)] (in sweep order) cross
    target, linearly between the two points around it; else v_mid (the band does not reach
    target)."""
    for (v0, f0), (v1, f1) in zip(points[:-1], points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return v_mid


def bias_ac(env, vctrls, tag="ac"):
    """The bias loop's AC runs, one a band at vctrls[band]: {band: (peak_db, f_peak, bw)}."""
    work = env["dir"]
    vdd = env["vdd"]
    bands = sorted(vctrls)
    runs = [(b, vdd - vctrls[b]) for b in bands]
    names = [f"{tag}_{k}.txt" for k in range(len(runs))]
    spice.run(ac_deck(env, runs, tag), work, tag, expect=names)
    out = {}
    for b, name in zip(bands, names):
        data = spice.read_wrdata(work / name)
        try:
            out[b] = peaking(data["time"], data["hvbn"])
        except wave.MeasurementError as exc:
            raise spice.SimulationError(f"bias loop AC, band {b}: {exc}") from exc
    return out


def run_batch(env, runs, tag, full=False):
    """Run batch_deck; the data of each run, in order."""
    work = env["dir"]
    names = [f"{tag}_{k}.txt" for k in range(len(runs))]
    spice.run(batch_deck(env, runs, tag, full), work, tag, expect=names)
    out = []
    for name, r in zip(names, runs):
        data = spice.read_wrdata(work / name)
        if data["time"][-1] < 0.999 * r[3]:
            raise spice.SimulationError(f"{name}: the run stopped at {data['time'][-1]:.3e} s")
        out.append(data)
    return out


def point_length(f_guess):
    """(t_settle, t_stop, step) of a sweep point run for a ring expected at f_guess."""
    period = 1.0 / f_guess
    step = min(STEP_MAX, period / STEPS_PER_CYCLE)
    t_settle = max(SETTLE_MIN, SETTLE_CYCLES * period)
    return t_settle, t_settle + (MEASURE_CYCLES + 1) * period, step


def accepted(res, f_guess):
    """True where a sweep run's (f, swing, means, cycles) holds enough cycles at a frequency
    not far above the guess (as run_point asks)."""
    f, _, _, cycles = res
    return cycles >= MEASURE_CYCLES - 2 and f <= 1.25 * f_guess


def sweep_guesses(pred, first=None):
    """Frequency guesses (Hz) of a band's points from predicted frequencies pred (one per point,
    fast end first), by run_point's sequence: the first point at `first` (or pred[0]), the
    second at 0.95 x 0.8 of the first's, each later one at 0.95 x the previous one's times the
    last ratio, with the predictions standing for the frequencies not yet simulated."""
    g = [pred[0] if first is None else first]
    for k in range(1, len(pred)):
        g.append(0.95 * pred[k - 1] * (pred[k - 1] / pred[k - 2] if k > 1 else 0.8))
    return g


def sweep_band(env, band, vgrid, guesses, tag):
    """The band's points in one batch at the given guesses; a point whose run does not hold
    enough cycles, runs faster than 1.25 x its guess or fails its measurement is run again alone
    by run_point from its measured frequency (or its guess). Returns [(f, swing, means, t_stop,
    step, t_settle)] as run_point does."""
    vdd = env["vdd"]
    runs, lengths = [], []
    for v, g in zip(vgrid, guesses):
        t_settle, t_stop, step = point_length(g)
        runs.append((band, vdd, vdd - v, t_stop, step))
        lengths.append((t_settle, t_stop, step))
    datas = run_batch(env, runs, tag)
    out = []
    for k, (v, g, data, (t_settle, t_stop, step)) in enumerate(zip(vgrid, guesses, datas,
                                                                       lengths)):
        try:
            res = measure(data, t_settle)
        except wave.MeasurementError as exc:
            log_note(f"band {band}, vctrl {v:.3f} V: {exc}; run again alone")
            res = None
        if res is not None and accepted(res, g):
            f, sw, mean, _ = res
            out.append((f, sw, mean, t_stop, step, t_settle))
            continue
        again = res[0] if res is not None and res[0] > g else (0.9 * res[0] if res else g)
        out.append(run_point(env, band, vdd, vdd - v, again, f"{tag}_again{k}"))
    return out


def log_note(msg):
    print(f"# ring: {msg}", flush=True)


def supply_runs(env, points, sign):
    """The supply runs at vdd x (1 + sign x VSUP_STEP) of the sweep points [(band, vctrl, f0,
    step)] in one batch, each VSUP_SETTLE + MEASURE_CYCLES / f0 long at its sweep point's step,
    the ring loaded by the four converters (ring_loads(full)); their frequencies (Hz), in
    order."""
    vdd = env["vdd"]
    vddb = vdd * (1 + sign * VSUP_STEP)
    runs = [(b, vddb, vdd - v, VSUP_SETTLE + MEASURE_CYCLES / f0, step)
            for b, v, f0, step in points]
    tag = "vs_" + ("p" if sign > 0 else "m")
    out = []
    for (b, v, _, _), data in zip(points, run_batch(env, runs, tag, full=True)):
        try:
            out.append(measure(data, VSUP_SETTLE)[0])
        except wave.MeasurementError as exc:
            raise spice.SimulationError(f"supply run, band {b}, vctrl {v:.3f} V: {exc}") from exc
    return out


def measure(data, t_from):
    """Frequency (Hz) of s1p - s1n after t_from, peak swing, mean currents and voltages, and
    the number of whole cycles measured. Raises MeasurementError where the ring does not run at
    a settled full swing."""
    t = data["time"]
    d = data["v(s1p)"] - data["v(s1n)"]
    keep = t >= t_from
    if np.count_nonzero(keep) < 10:
        raise wave.MeasurementError("no samples after the settling time")
    tk, dk = t[keep], d[keep]
    half = tk < 0.5 * (tk[0] + tk[-1])
    a1 = 0.5 * (dk[half].max() - dk[half].min())
    a2 = 0.5 * (dk[~half].max() - dk[~half].min())
    if min(a1, a2) < MIN_SWING or abs(a1 - a2) > 0.05 * max(a1, a2):
        raise wave.MeasurementError(
            f"ring not running at a settled full swing ({a1:.3f}, {a2:.3f} V)")
    edges = wave.window(wave.diff_crossings(t, data["v(s1p)"], data["v(s1n)"], "rise"), t_from)
    f = wave.frequency(edges, min_cycles=4)
    mean = {k: float(np.mean(data[k][keep])) for k in NODES[2:]}
    if all(v in data for v in STARTUP_VECS):
        mean["i_startup"] = startup_current(data, t_from)
    return f, a2, mean, edges.size - 1


def startup_current(data, t_from):
    """Mean supply current (A) of the start-up's devices (STARTUP_VECS, summed by magnitude)
    over t >= t_from. Raises MeasurementError where a vector is missing or no sample is left."""
    missing = [v for v in STARTUP_VECS if v not in data]
    if missing:
        raise wave.MeasurementError("no start-up device current in the run: " + ", ".join(missing))
    keep = data["time"] >= t_from
    if np.count_nonzero(keep) < 2:
        raise wave.MeasurementError("no samples of the start-up's current after " f"{t_from:.3e} s")
    total = sum(np.abs(data[v][keep]) for v in STARTUP_VECS)
    return float(np.mean(total))


def startup_peak(data, t_from):
    """Largest supply current (A) of the start-up's devices at t >= t_from (shows it fired)."""
    keep = data["time"] >= t_from
    return float(np.max(sum(np.abs(data[v][keep]) for v in STARTUP_VECS)))


def check_startup_off(i_a, where):
    """Raise SimulationError where the start-up's current once the bias is up exceeds
    STARTUP_OFF_MAX (the start-up did not turn itself off)."""
    if not np.isfinite(i_a) or i_a > STARTUP_OFF_MAX:
        raise spice.SimulationError(
            f"{where}: the start-up draws {i_a * 1e6:.4f} uA once the bias is up "
            f"(at most {STARTUP_OFF_MAX * 1e6:g} uA): it has not turned itself off")


def half_cycle_peaks(data, t_rise):
    """Zero crossings of s1p - s1n after t_rise and the peak of |s1p - s1n| between each pair."""
    t = data["time"]
    d = data["v(s1p)"] - data["v(s1n)"]
    keep = t >= t_rise
    t, d = t[keep], d[keep]
    zc = wave.crossings(t, d, 0.0, "both")
    if zc.size < 24:
        raise wave.MeasurementError("the ring does not oscillate after en rises")
    peaks = np.array([np.abs(d[(t >= a) & (t < b)]).max(initial=0.0)
                      for a, b in zip(zc[:-1], zc[1:])])
    return zc, peaks


def envelope_start(data, t_rise):
    """Time from t_rise until every half-cycle peak of |s1p - s1n| is at least 90 % of the
    settled peak (the mean half-cycle peak over the last 10 half cycles)."""
    zc, peaks = half_cycle_peaks(data, t_rise)
    settled = float(np.mean(peaks[-10:]))
    if settled < MIN_SWING:
        raise wave.MeasurementError(f"ring not running at full swing ({settled:.3f} V)")
    low = np.nonzero(peaks < 0.9 * settled)[0]
    if low.size == 0:
        raise wave.MeasurementError("no half cycle below full swing: the start is not resolved")
    if low[-1] >= peaks.size - 10:
        raise wave.MeasurementError("the swing is still growing at the end of the start-up run")
    return zc[low[-1] + 1] - t_rise


def swing_settled(data, t_rise, window=SWING_SETTLE_WINDOW, tol=SWING_SETTLE_MAX):
    """Relative change of the settled peak (the mean of the last 10 half-cycle peaks) against the
    same mean over the 10 half cycles that ended one window earlier. Raises MeasurementError
    where it exceeds tol either way: the swing still moving at the end of the run (the filter's
    preset still pulling vctrl), so that the settled peak is not yet the one the ring keeps."""
    zc, peaks = half_cycle_peaks(data, t_rise)
    earlier = np.nonzero(zc[1:] <= zc[-1] - window)[0]
    if earlier.size < 10:
        raise wave.MeasurementError("the run is too short to see whether the swing has settled")
    k = earlier[-1]
    now, before = float(np.mean(peaks[-10:])), float(np.mean(peaks[k - 9:k + 1]))
    change = (now - before) / now
    if abs(change) > tol:
        raise wave.MeasurementError(
            f"the settled peak moved {100 * change:+.2f} % over the run's last "
            f"{window * 1e9:.0f} ns: the swing has not settled")
    return change


def start_deck(env, band, tag):
    """Start-up run: the filter with hold high, vctrl and its C1 plate at vdd by .ic, en rising
    at EN_RISE from the power-down state, the seeded noise current into s1p."""
    vdd = env["vdd"]
    ic = f".ic v(vctrl)={vdd:.4f} v(xlpf.nc1)={vdd:.4f}\n"
    return point_deck(env, band, vdd, 0.0, 1, START_STOP, START_STEP, NOISE + ic, tag + ".txt",
                      preset=True)


def start_result(data, vdd):
    """Figures of one start-up run: start_s (envelope_start from EN_RISE), parked_ua (ring and
    bias supply current while en is low), vctrl_full_v (vctrl when the swing reached full
    amplitude), vctrl_end_v, swing_change_pct (swing_settled), f_end_hz (over the last
    SWING_SETTLE_WINDOW). Raises where the ring was not parked while en was low, vctrl did not
    start at vdd, the start is not resolved or the swing has not settled by the end of the run."""
    t = data["time"]
    parked = t < EN_RISE
    if np.count_nonzero(parked) < 2:
        raise wave.MeasurementError("no samples before en rises")
    if data["v(vbn)"][parked].max() > 0.05 or data["v(vbp)"][parked].min() < vdd - 0.05:
        raise wave.MeasurementError("the ring is not parked while en is low")
    if data["v(vctrl)"][0] < vdd - 0.01:
        raise wave.MeasurementError(
            f"vctrl starts at {data['v(vctrl)'][0]:.3f} V, not at vdd {vdd:.3f} V")
    ts = envelope_start(data, EN_RISE)
    change = swing_settled(data, EN_RISE)
    edges = wave.window(wave.diff_crossings(t, data["v(s1p)"], data["v(s1n)"], "rise"),
                        t[-1] - SWING_SETTLE_WINDOW)
    return {"start_s": ts,
            "parked_ua": -float(np.mean((data["i(vring)"] + data["i(vbias)"])[parked])) * 1e6,
            "vctrl_full_v": float(np.interp(EN_RISE + ts, t, data["v(vctrl)"])),
            "vctrl_end_v": float(data["v(vctrl)"][-1]),
            "swing_change_pct": 100 * change,
            "f_end_hz": wave.frequency(edges, min_cycles=4)}


def run_start(env, band, tag):
    """One start-up run (start_deck) in band; its start_result. Raises SimulationError on a
    failed run or an unmeasurable start."""
    work = env["dir"]
    spice.run(start_deck(env, band, tag), work, tag, expect=[tag + ".txt"])
    try:
        data = spice.read_wrdata(work / f"{tag}.txt")
        res = start_result(data, env["vdd"])
        res["startup_off_a"] = startup_current(data, data["time"][-1] - SWING_SETTLE_WINDOW)
        res["startup_peak_a"] = startup_peak(data, EN_RISE)
    except wave.MeasurementError as exc:
        raise spice.SimulationError(f"start-up, band {band}: {exc}") from exc
    check_startup_off(res["startup_off_a"], f"start-up, band {band}, over the run's last "
                      f"{SWING_SETTLE_WINDOW * 1e9:.0f} ns")
    return res


def start_figures(band, res):
    spice.figure(f"start_b{band}_us", res["start_s"] * 1e6)
    spice.figure(f"parked_b{band}_ua", res["parked_ua"])
    spice.figure(f"start_vctrl_full_b{band}_v", res["vctrl_full_v"])
    spice.figure(f"start_vctrl_end_b{band}_v", res["vctrl_end_v"])
    spice.figure(f"start_swing_change_b{band}_pct", res["swing_change_pct"])
    spice.figure(f"start_f_end_b{band}_mhz", res["f_end_hz"] / 1e6)
    spice.figure(f"startup_off_b{band}_ua", res["startup_off_a"] * 1e6)
    spice.figure(f"startup_peak_b{band}_ua", res["startup_peak_a"] * 1e6)


def study_requested():
    """True where signoff passes the parameter start_study (--at start_study=1) as non-zero;
    a value that is not a number raises ValueError."""
    value = os.environ.get(STUDY)
    return value is not None and float(value) != 0.0


def start_study(env):
    """The start-up in every band (study, not the sign-off): each band's figures, then start_us,
    the slowest. A band whose run fails is printed as a comment line and the study goes on; the
    study then exits non-zero."""
    spice.figure("start_run_us", START_STOP * 1e6)
    spice.figure("start_step_ps", START_STEP * 1e12)
    starts, offs, failed = [], [], []
    for b in range(8):
        try:
            res = run_start(env, b, f"start_b{b}")
        except (spice.SimulationError, wave.MeasurementError) as exc:
            why = " ".join(str(exc).split())
            print(f"# start_b{b} failed: {why[:300]}", flush=True)
            failed.append(b)
            continue
        start_figures(b, res)
        starts.append(res["start_s"])
        offs.append(res["startup_off_a"])
    if starts:
        spice.figure("start_us", max(starts) * 1e6)
        spice.figure("startup_off_ua", max(offs) * 1e6)
    if failed:
        raise spice.SimulationError(f"start-up failed in band(s) {failed}")
    return 0


def kvco_at(v, f, target):
    """Secant slope (Hz/V, negative: f falls as vctrl rises) between the points around target."""
    for k in range(len(v) - 1):
        lo, hi = sorted((f[k], f[k + 1]))
        if lo <= target <= hi:
            return (f[k + 1] - f[k]) / (v[k + 1] - v[k])
    return None


def band_overlaps(fmins, fmaxs):
    """Overlap of each pair of adjacent bands k, k+1, in %: band k's highest frequency minus band
    k+1's lowest, as a share of the middle of that overlap (negative: a gap)."""
    out = []
    for b in range(len(fmins) - 1):
        hi, lo = fmaxs[b], fmins[b + 1]
        out.append(100.0 * (hi - lo) / (0.5 * (hi + lo)))
    return out


def supply_sensitivity(f_minus, f_nom, f_plus, step):
    """Frequency change per relative supply change, in %/%, from runs at -step and +step."""
    return (f_plus - f_minus) / f_nom / (2 * step)


def worst_magnitude(values):
    """The value of largest magnitude (sign kept)."""
    values = list(values)
    if not values:
        raise wave.MeasurementError("no values to pick the worst of")
    return max(values, key=abs)


STUDY_FOLDER = re.compile(r"^(tt|ss|ff)_start_study_1(?:\.0)?$")
CORNERS = ("tt", "ss", "ff")


def study_runs(runs_dir):
    """{corner: (figures, failure lines)} of the start study's run folders in runs_dir (signoff
    sim's folder of bench ring, one folder a corner named CORNER_start_study_1.0, each with its
    command.log). Raises ValueError where the folder, a corner or a command.log is missing, or
    a figure line does not parse."""
    runs_dir = pathlib.Path(runs_dir)
    if not runs_dir.is_dir():
        raise ValueError(f"{runs_dir} is not a folder")
    runs = {}
    for folder in sorted(runs_dir.iterdir()):
        m = STUDY_FOLDER.match(folder.name)
        if not m:
            continue
        log = folder / "command.log"
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        fails = [line.strip()[2:] for line in log.read_text(errors="replace").splitlines()
                 if re.match(r"^# start_b[0-7] failed:", line.strip())]
        runs[m.group(1)] = (spice.read_figures(log), fails)
    missing = [c for c in CORNERS if c not in runs]
    if missing:
        raise ValueError(f"{runs_dir}: no start-study run at {', '.join(missing)}")
    return runs


def study_table(runs, stamp):
    """Markdown table of the start study: start time, vctrl at full swing and settled frequency
    for each band at each corner, then the slowest band of each corner. A band with no figure
    must have a failure line, which the table gives in its place; else ValueError."""
    def cell(figs, fails, b, name, fmt):
        if name.format(b) in figs:
            return fmt.format(figs[name.format(b)])
        why = [f for f in fails if f.startswith(f"start_b{b} failed")]
        if not why:
            raise ValueError(f"band {b}: no {name.format(b)} and no failure line")
        return "failed: " + why[0].split(":", 1)[1].strip()

    def same(name):
        values = {runs[c][0].get(name) for c in CORNERS}
        if len(values) != 1 or None in values:
            raise ValueError(f"{name} is missing or differs between the corners: {values}")
        return values.pop()

    run_us, step_ps = same("start_run_us"), same("start_step_ps")
    lines = ["<!-- generated by benches/ring.py --start-table (make ring-start); do not edit -->",
             "# Bias start-up from the filter's power-up state, every band and corner", "",
             "The ring as extracted from its layout (capacitance only; signoff/qclk.toml's "
             "layout key), the other blocks schematics; bench ring's start-up deck in every "
             "band (signoff sim of "
             "bench ring with start_study = 1 at tt, ss and ff): qclk_lpf with hold high, vctrl "
             "and its C1 plate at vdd by .ic, qclk_bias, qclk_ring and the four converters; en "
             f"rises at {EN_RISE * 1e9:g} ns from the power-down state; run {run_us:.2f} us at a "
             f"{step_ps:g} ps maximum step. Start: from "
             "en rising until every half-cycle peak of s1p - s1n stays at or above 90 % of the "
             "settled peak (the mean of the last 10). " + stamp, "",
             "| band | " + " | ".join(f"{c} start (us) | {c} vctrl at full swing (V) | "
                                      f"{c} settled (MHz)" for c in CORNERS) + " |",
             "|---:|" + "---:|---:|---:|" * len(CORNERS)]
    worst = {}
    for b in range(8):
        row = [str(b)]
        for c in CORNERS:
            figs, fails = runs[c]
            row += [cell(figs, fails, b, "start_b{}_us", "{:.4f}"),
                    cell(figs, fails, b, "start_vctrl_full_b{}_v", "{:.3f}"),
                    cell(figs, fails, b, "start_f_end_b{}_mhz", "{:.1f}")]
            key = f"start_b{b}_us"
            if key in figs and (c not in worst or figs[key] > worst[c][1]):
                worst[c] = (b, figs[key])
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "At the end of each corner's runs (over the bands that ran): vctrl, the filter's "
              "preset; the largest change of the settled peak over the run's last "
              f"{SWING_SETTLE_WINDOW * 1e9:.0f} ns (the bench fails a run above "
              f"{100 * SWING_SETTLE_MAX:g} %); the ring's and bias's supply current while en is "
              "low "
              f"(the mean over the first {EN_RISE * 1e9:g} ns, which takes in the charge that the "
              "falling vctrl draws through the bias's input):",
              "", "| corner | vctrl at the end (V) | settled peak's last change (%) | "
              "parked current (uA) |", "|---|---:|---:|---:|"]
    for c in CORNERS:
        figs = runs[c][0]

        def span(name, fmt):
            vals = [figs[name.format(b)] for b in range(8) if name.format(b) in figs]
            if not vals:
                return "-"
            lo, hi = min(vals), max(vals)
            return fmt.format(lo) if fmt.format(lo) == fmt.format(hi) else \
                f"{fmt.format(lo)}-{fmt.format(hi)}"

        changes = [figs[f"start_swing_change_b{b}_pct"] for b in range(8)
                   if f"start_swing_change_b{b}_pct" in figs]
        lines.append(f"| {c} | {span('start_vctrl_end_b{}_v', '{:.4f}')} | "
                     + (f"{max(changes, key=abs):+.3f}" if changes else "-")
                     + f" | {span('parked_b{}_ua', '{:.3f}')} |")
    lines += ["", "Slowest start at each corner: " + "; ".join(
        f"{c}: band {worst[c][0]}, {worst[c][1]:.4f} us" if c in worst else f"{c}: no band ran"
        for c in CORNERS) + ".", ""]
    return "\n".join(lines)


def study_stamp(runs_dir):
    """'Runs in a checkout of COMMIT, ended A to B UTC.' from the git checkout that holds
    runs_dir and the modification times of the runs' command.logs (qclk_meas.runinfo)."""
    stamp = runinfo.run_stamp(runs_dir)
    return stamp[0].upper() + stamp[1:] + "."


def start_table_main(runs_dir, out, what=""):
    stamp = study_stamp(runs_dir)
    text = study_table(study_runs(runs_dir), f"{what} {stamp}" if what else stamp)
    pathlib.Path(out).write_text(text)
    print(text)
    return 0


def main():
    env = spice.corner_env()
    if study_requested():
        return start_study(env)
    work = env["dir"]
    vdd = env["vdd"]
    vmax = vdd - VCTRL_BELOW_VDD_MAX
    vgrid = np.linspace(VCTRL_MIN, vmax, SWEEP_POINTS)
    bands = range(8)
    table = {}        # band -> list of (vctrl, f, swing, means, t_stop, step, t_settle)

    # 1. band sweep, each band from the fast end to the slow end, a band's points in one batch
    #    (band 0's fast end first, alone: it sets the guesses of the rest)
    for b in bands:
        try:
            if b == 0:
                first = run_point(env, 0, vdd, vdd - vgrid[0], 1.0e9, "sw_b0_0")
                pred = [first[0] * BAND0_RATIO ** k for k in range(len(vgrid))]
                res = [first] + sweep_band(env, 0, vgrid[1:], sweep_guesses(pred)[1:],
                                           "sw_b0")
            else:
                prev = [r[1] for r in table[b - 1]]
                q = prev[0] / table[b - 2][0][1] if b > 1 else BAND1_RATIO
                res = sweep_band(env, b, vgrid, sweep_guesses([x * q for x in prev],
                                                              first=1.3 * prev[0]), f"sw_b{b}")
        except wave.MeasurementError as exc:
            raise spice.SimulationError(f"band {b}: {exc}") from exc
        table[b] = [(float(v),) + r for v, r in zip(vgrid, res)]

    with open(work / "ring_tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "band", "vctrl_v", "f_mhz", "diff_peak_v", "iring_ua", "ibias_ua",
                    "id2s_ua", "vbn_v", "vbp_v"])
        for b in bands:
            for v, f, sw, m, *_ in table[b]:
                w.writerow([env["corner"], b, f"{v:.4f}", f"{f / 1e6:.3f}", f"{sw:.4f}",
                            f"{-m['i(vring)'] * 1e6:.2f}", f"{-m['i(vbias)'] * 1e6:.2f}",
                            f"{-m['i(vd2s)'] * 1e6:.2f}", f"{m['v(vbn)']:.4f}",
                            f"{m['v(vbp)']:.4f}"])

    fmins = {b: min(r[1] for r in table[b]) for b in bands}
    fmaxs = {b: max(r[1] for r in table[b]) for b in bands}
    for b in bands:
        spice.figure(f"band{b}_fmin_mhz", fmins[b] / 1e6)
        spice.figure(f"band{b}_fmax_mhz", fmaxs[b] / 1e6)
    # the ends of the usable control range
    spice.figure("fmin_mhz", table[0][-1][1] / 1e6)
    spice.figure("fmax_mhz", table[7][0][1] / 1e6)
    overlaps = band_overlaps(fmins, fmaxs)
    for b, o in enumerate(overlaps):
        spice.figure(f"overlap_b{b}_b{b + 1}_pct", o)
    spice.figure("overlap_min_pct", min(overlaps))

    # the start-up's current at every sweep point (the bias up, every band and vctrl)
    sweep_off = {}
    for b in bands:
        vals = [r[3].get("i_startup") for r in table[b]]
        if any(v is None for v in vals):
            raise spice.SimulationError(f"band {b}: no start-up current in the sweep's runs")
        sweep_off[b] = max(vals)
        spice.figure(f"startup_sweep_b{b}_ua", sweep_off[b] * 1e6)
        check_startup_off(sweep_off[b], f"band sweep, band {b}")
    spice.figure("startup_sweep_ua", max(sweep_off.values()) * 1e6)

    # the bias loop's peaking: vctrl's small signal to vbn, one AC run a band
    v_mid = 0.5 * (VCTRL_MIN + vmax)
    vac = {b: ac_vctrl([(r[0], r[1]) for r in table[b]], 700e6, v_mid) for b in bands}
    ac = bias_ac(env, vac)
    for b in bands:
        spice.figure(f"ac_b{b}_vctrl_v", vac[b])
        spice.figure(f"peak_b{b}_db", ac[b][0])
        spice.figure(f"peak_b{b}_mhz", ac[b][1] / 1e6)
        spice.figure(f"bias_bw_b{b}_mhz", ac[b][2] / 1e6)
    worst_peak = max(bands, key=lambda b: ac[b][0])
    spice.figure("bias_peak_db", ac[worst_peak][0])
    spice.figure("bias_peak_band", worst_peak)
    spice.figure("bias_bw_min_mhz", min(ac[b][2] for b in bands) / 1e6)
    if ac[worst_peak][0] > BIAS_PEAK_TARGET_DB:
        log_note(f"the bias loop peaks {ac[worst_peak][0]:.2f} dB in band {worst_peak}, above "
                 f"the project's own target of {BIAS_PEAK_TARGET_DB:g} dB")

    for target, name in ((700e6, "700"), (400e6, "400")):
        for b in bands:
            k = kvco_at([r[0] for r in table[b]], [r[1] for r in table[b]], target)
            if k is not None:
                spice.figure(f"kvco_b{b}_at{name}_mhz_per_v", abs(k) / 1e6)

    # the sweep point nearest 700 MHz over all bands
    _, b7, r7 = min(((abs(r[1] - 700e6), b, r) for b in bands for r in table[b]),
                    key=lambda x: x[0])
    spice.figure("op700_band", b7)
    spice.figure("op700_vctrl_v", r7[0])
    spice.figure("op700_f_mhz", r7[1] / 1e6)
    spice.figure("op700_vbn_v", r7[3]["v(vbn)"])
    spice.figure("op700_vbp_v", r7[3]["v(vbp)"])
    spice.figure("op700_iring_ua", -r7[3]["i(vring)"] * 1e6)
    spice.figure("op700_ibias_ua", -r7[3]["i(vbias)"] * 1e6)
    spice.figure("op700_id2s_ua", -r7[3]["i(vd2s)"] * 1e6)

    # 2. supply sensitivity: vdd -1 % and +1 %, vctrl kept at the same offset below vdd, each
    #    run settled VSUP_SETTLE (the bias shifts while the oscillation builds up)
    #    (all the -1 % runs in one batch, all the +1 % runs in another)
    points = [(b, k, v, f0, step) for b in bands
              for k, (v, f0, _, _, _, step, _) in enumerate(table[b]) if F_LO <= f0 <= F_HI]
    if not points:
        raise spice.SimulationError("no sweep point lies in 400-700 MHz: supply row not measurable")
    runs = [(b, v, f0, step) for b, _, v, f0, step in points]
    f_minus, f_plus = supply_runs(env, runs, -1), supply_runs(env, runs, 1)
    worst = None
    for (b, k, _, f0, _), fm, fp in zip(points, f_minus, f_plus):
        sens = supply_sensitivity(fm, f0, fp, VSUP_STEP)
        spice.figure(f"vsup_b{b}_v{k}_pct_per_pct", sens)
        worst = sens if worst is None else worst_magnitude([worst, sens])
    spice.figure("vsup_pct_per_pct", abs(worst))

    # 3. start-up from the power-down state, vctrl from the filter's power-up state
    starts, offs = [], []
    for b in START_BANDS:
        res = run_start(env, b, f"start_b{b}")
        start_figures(b, res)
        starts.append(res["start_s"])
        offs.append(res["startup_off_a"])
    spice.figure("start_us", max(starts) * 1e6)
    spice.figure("startup_off_ua", max(offs) * 1e6)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        if len(sys.argv) not in (4, 5) or sys.argv[1] != "--start-table":
            print('usage: python3 benches/ring.py [--start-table RUNS_DIR OUT.md ["what was run"]]',
                  file=sys.stderr)
            sys.exit(2)
        try:
            sys.exit(start_table_main(*sys.argv[2:]))
        except (ValueError, OSError) as exc:
            print(f"ring start table: {exc}", file=sys.stderr)
            sys.exit(1)
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
