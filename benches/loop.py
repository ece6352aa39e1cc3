"""Bench `loop`: the whole transistor core locking at the row's output frequency, and the loop
model's step response against it.

Run by signoff as a command bench (every block a cell) at one corner, with SIGNOFF_FOUT_MHZ set.

1. Open loop, as a band search would (bias, ring, the four converters as qclk_core wires them
   and the divider, vctrl from a source behind 1 kohm, at the closed loop's time step): a
   bisection over the bands at the filter's mid-range voltage finds the band nearest the wanted
   frequency, and secant steps find the control voltage for it within TOLERANCE. The same runs
   give the band's tuning points, the ring's gain at the lock voltage and the divider's delay.
2. Block parameters of the loop model at the corner, only those this band and ratio need, by
   the model bench's own functions (qclk_decks/blockparams.py; this bench runs them itself): the
   filter, the hold preset, the pump's currents, and the PFD and pump's gain and static offset
   at this ratio's pump code. With the tuning points of step 1 they make a LoopParams.
3. Closed loop: analog/qclk_core.spice itself, every block in (the three comparators too),
   from those preset codes, with vctrl (and the filter's series capacitor) preset to that
   voltage by .ic. The logic's levels while it waits for lock: en high, det_en, chop and
   cmpclk low (the detectors off, the comparators idle), the trims at mid-code, and hold high
   at the operating point, falling within HOLD_FALL_S of the transient's start (hold_source()):
   the core drives the PFD's rst from hold, so the PFD starts from its own reset with the pump
   idle, and no .ic touches it. cmpi, cmpq and cmpqd carry the logic's input capacitance.
   A short run of the same deck with the reference held low gives the divider's first edge, and
   the reference's first edge is placed so that the feedback leads it by 1.25 ns (a phase error
   of at least 1 ns). The run's length is the model's settling
   (qclk_model.sampled.settling_cycles: reference cycles until the phase error stays within
   SETTLE_BOUND_S of its final value, from the same preset and start) plus the row's window of
   WINDOW_CYCLES reference cycles and GUARD_CYCLES; without the model the bench fails. The
   maximum step is 25 ps, a whole number (400) of steps in each reference period, and 20 ps at
   ff, 400 MHz (max_step).
4. Figures: locked (the criterion of the row: last 100 reference cycles, mean output frequency
   within 100 ppm of N x 100 MHz, reference-to-feedback offset moving under 10 ps peak to peak),
   power_mw (mean power that the IP's vdd source delivers over those cycles: every block of
   qclk_core, the idle detectors' and comparators' leakage included, with I and Q driving their
   loads; the clock-tree buffers run from their own supply),
   step_err_pct (the model's phase-error response against the transistors', at every reference
   edge of the run, as a share of the step), spur_dbc (the reference spur from the control
   voltage's ripple in the window through the measured ring gain; a noiseless run, so the
   deterministic spur only), and the figures under them.
Every simulation failure, missing file, missing model or unmeasurable figure exits non-zero.
"""
import csv
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from qclk_decks import blockparams, decks, loop_codes  # noqa: E402
from qclk_decks.loop_codes import choose_band, pump_code  # noqa: E402
from qclk_meas import lock, spice, spur, step, wave  # noqa: E402

F_REF = 100e6
PHASE_STEP = 1.25e-9         # feedback leads the reference by this much at the start
# MAX_STEP, 20 ps, 1/500 of the reference period: a step tied to the output cycle left numerical
# jitter that the loop read as phase wander; with a whole number of steps in each reference
# period every feedback edge in lock sees the same pattern of steps
# (docs/failures/loop-step-jitter.md). The step study's reference (make step-study).
MAX_STEP = 1.0 / (500 * F_REF)
# 25 ps, 1/400 of the reference period, at every other corner and ratio, for CI's time: open loop
# at tt it left 0.017 ps of wander peak to peak near 400 MHz and 0.73 ps near 700 MHz
# (docs/tables/step_jitter.md); the history, 28.57 ps among it: docs/failures/loop-step-400.md.
MAX_STEP_CI = 1.0 / (400 * F_REF)
# ff, 400 MHz steps at 20 ps: there 25 ps left 5.93 ps of wander open loop and the closed loop
# missed the row, 20 ps 0.17 ps for 4 % more time (docs/failures/loop-step-400.md).
STEP_BY_CORNER = {("ff", 0): MAX_STEP}


def max_step(ratio, corner):
    """The maximum time step of the closed loop and of its open-loop preset at this ratio
    (ratio = N - 4) and corner: 25 ps, or STEP_BY_CORNER's step."""
    return STEP_BY_CORNER.get((corner, ratio), MAX_STEP_CI)


# Open-loop preset runs: the closed loop's own step, so that the preset's frequency carries the
# same integration error as the closed loop's (tt, 700 MHz, band 6: 699.82 MHz at 0.95054 V at
# the 13.3 ps step the preset used before, 700.00 MHz at 0.95012 V at 20 ps; with the ring's
# 1.0 GHz/V that is 0.04 % faster at 13.3 ps; docs/tables/loop_cost.md). The period settles
# within about 6 ring cycles of the start from .ic; the frequency is taken from OPEN_FROM on.
# OPEN_STOP leaves at least 6 whole cycles after OPEN_FROM in the slowest run the band search
# makes, band 3 at the mid-range voltage (its bisection's first probe): about 304 MHz at tt and
# 277 MHz at ss with the ring's tails of 3.3/0.9 (bench model's tuning runs, 2026-12-23 10:29
# UTC), 7 whole cycles at ss; 30 ns left 5 at tt.
OPEN_STOP = 36e-9
OPEN_FROM = 8e-9
TOLERANCE = 2e-4             # relative frequency error that ends the secant search
SECANT_STEPS = 5             # at most this many secant steps for the control voltage
# The secant's second point: from the first by a typical slope of log f against vctrl (the
# ring's gain over its frequency, about 1.4 /V in the middle bands at tt), at most
# SECANT_START_DV and at least SECANT_MIN_DV away; the secant then uses the measured slope.
LOG_SLOPE_GUESS = 1.4
SECANT_START_DV = 0.15
SECANT_MIN_DV = 0.02
BRACKET_DV = 0.02            # V, the extra point's distance from the secant's last point
# Run length: the model's settling to within SETTLE_BOUND_S of the final offset, then the row's
# window and a guard. The transistors settle more slowly than the model (the pump's charge
# sharing, docs/failures/cp-intermediate-node-charge.md): at tt and ff, 700 MHz they came within
# 1 ps of their final offset about 0.3 us after the model's settling to 2 ps, and their tail
# moved 10.5 and 17.4 ps in the window; the model's settling to 0.5 ps lies past theirs at both
# (docs/failures/loop-window-tail.md). The model predicting no settling within MAX_RUN_CYCLES
# fails the bench.
SETTLE_BOUND_S = 0.5e-12
WINDOW_CYCLES = 100
GUARD_CYCLES = 3             # the last, partial reference cycles of the record (few: CI's time)
MAX_RUN_CYCLES = 600
REFBUF_ALLOW = 0.25e-9       # the reference buffer's delay, added to the step for the run length
LOOP_GUARD_S = 4 * 3600      # a hung ngspice is stopped after this; the run's length is its step count
PRE_RUN_CYCLES = 1.5         # reference periods of the run that finds the first feedback edge
PFD_OFFSETS = (-8e-12, 8e-12)  # s, ref-ahead offsets of the PFD-and-pump gain runs


def stage(name, t0):
    """Print how long a stage of the bench took (wall clock of this process), as a comment."""
    print(f"# loop: {name} took {time.time() - t0:.1f} s", flush=True)


def open_loop_deck(env, band, vctrl, ratio, t_stop, files, step=None, options=""):
    """Bias, ring, the four converters as qclk_core wires them (decks.converters(): I, Q, the
    feedback converter driving the divider, the dummy on s4) and the divider, vctrl from a
    source behind 1 kohm.

    files: output file name -> (band, vctrl), one run each; step: the maximum time step (default:
    max_step at this ratio and env's corner, the closed loop's); options: more ngspice options
    (make step-study tries them). The trims are at mid-code; I and Q carry 100 fF each, fb
    10 fF."""
    vdd = env["vdd"]
    text = "qclk open loop: ring and divider at a forced control voltage\n"
    text += decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVss vss 0 0\n"
    text += f"Vctl vctl 0 {vctrl:.5f}\nRctl vctl vctrl 1k\n"
    text += f"Ven en 0 {vdd:.4f}\n" + decks.code_sources("band", band, 3, vdd)
    text += decks.code_sources("ratio", ratio, 2, vdd)
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n")
    text += decks.converters()
    text += ("Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div\n"
             "Cwi i 0 100f\nCwq q 0 100f\nCwfb fb 0 10f\nCwfbclk fbclk 0 3f\n")
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    step = max_step(ratio, env["corner"]) if step is None else step
    text += f"{decks.TRAN_OPTIONS} {options}".rstrip() + "\n.control\n" + spice.control_header()
    text += "save v(s2p) v(s2n) v(fbclk) v(fb)\n"
    for name, (b, v) in files.items():
        text += decks.alter_codes("band", b, 3, vdd) + f"alter vctl dc = {v:.5f}\n"
        text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
        text += f"wrdata {name} v(s2p) v(s2n) v(fbclk) v(fb)\n"
    text += ".endc\n.end\n"
    return text


def measure_open(folder, name, t_from):
    """Ring frequency (from the feedback converter's rising edges after t_from), the divided
    clock's rising edges, and the divider's delays (stage 2's differential rising crossing to
    the fb edge it causes, as qclk_decks/blockparams.py takes it)."""
    d = spice.read_wrdata(folder / name)
    t = d["time"]
    for key in ("v(fbclk)", "v(fb)", "v(s2p)", "v(s2n)"):
        if key not in d:
            raise spice.SimulationError(f"{name}: no column {key}")
    half = 0.5 * (np.max(d["v(fbclk)"]) + np.min(d["v(fbclk)"]))
    clk = wave.crossings(t, d["v(fbclk)"], half, "rise")
    f = wave.frequency(wave.window(clk, t_from), min_cycles=6)
    fb = wave.crossings(t, d["v(fb)"], half, "rise")
    s2 = wave.diff_crossings(t, d["v(s2p)"], d["v(s2n)"], "rise")
    delays = []
    for x in wave.window(fb, t_from):
        c = clk[clk < x]
        if c.size == 0 or x - c[-1] >= 0.9 / f:
            continue
        r = s2[s2 < c[-1]]
        if r.size:
            delays.append(float(x - r[-1]))
    return f, fb, delays


def run_open(env, runs, tag, ratio):
    """runs: list of (band, vctrl). Returns list of (f_ring, fb_edges, divider delays)."""
    files = {f"{tag}_{k}.txt": r for k, r in enumerate(runs)}
    deck = open_loop_deck(env, runs[0][0], runs[0][1], ratio, OPEN_STOP, files)
    spice.run(deck, env["dir"], tag, expect=list(files))
    return [measure_open(env["dir"], n, OPEN_FROM) for n in files]


def preset(env, f_want, ratio):
    """Band and control voltage for f_want, found open-loop as a band search would, with the
    band's tuning points, the ring's gain there and the divider's delay."""
    vdd = env["vdd"]
    v_mid = vdd - loop_codes.HOLD_BELOW_VDD
    f_mid, delays = {}, []

    def f_band(b):
        if b not in f_mid:
            (f, _, dl), = run_open(env, [(b, v_mid)], f"band{b}", ratio)
            f_mid[b] = f
            delays.extend(dl)
            print(f"band{b}_mid_mhz = {f / 1e6:.6g}")
        return f_mid[b]

    band = choose_band(f_band, f_want)
    for b in range(1, 8):
        if b in f_mid and b - 1 in f_mid and not f_mid[b] > f_mid[b - 1]:
            raise spice.SimulationError(f"band {b} is not faster than band {b - 1}")
    points = [(v_mid, f_mid[band])]
    # secant on log f against vctrl; the frequency falls as vctrl rises
    v0, f0 = v_mid, f_mid[band]
    dv = math.log(f0 / f_want) / LOG_SLOPE_GUESS
    v1 = v_mid + float(np.clip(dv, -SECANT_START_DV, SECANT_START_DV))
    if abs(v1 - v_mid) < SECANT_MIN_DV:
        v1 = v_mid + math.copysign(SECANT_MIN_DV, dv)
    (f1, _, dl), = run_open(env, [(band, v1)], "secant0", ratio)
    delays += dl
    points.append((v1, f1))
    for k in range(SECANT_STEPS):
        if abs(f1 / f_want - 1) < TOLERANCE:
            break
        slope = (np.log(f1) - np.log(f0)) / (v1 - v0)
        if not np.isfinite(slope) or slope >= 0:
            raise spice.SimulationError(f"band {band}: frequency does not fall with vctrl")
        v2 = v1 + (np.log(f_want) - np.log(f1)) / slope
        v2 = float(np.clip(v2, loop_codes.VCTRL_MIN, vdd - loop_codes.VCTRL_BELOW_VDD_MAX))
        v0, f0 = v1, f1
        v1 = v2
        (f1, _, dl), = run_open(env, [(band, v1)], f"secant{k + 1}", ratio)
        delays += dl
        points.append((v1, f1))
    if abs(f1 / f_want - 1) > TOLERANCE:
        raise spice.SimulationError(
            f"band {band}: {f1 / 1e6:.3f} MHz at {v1:.4f} V after {SECANT_STEPS} secant steps, "
            f"{f_want / 1e6:.1f} MHz wanted within {TOLERANCE * 100:g} %")
    # The model finds the lock voltage inside the tuning table only (the points as
    # tuning_points() keeps them, which drops a point within 2 mV of a later one): where f_want
    # lies outside it (at tt, 700 MHz: 752.5 MHz at 0.9 V and 700.006 MHz at 0.9503 V, the
    # secant's point just below 700 MHz dropped as too close), one more point BRACKET_DV beyond
    # the last one puts f_want inside.
    freqs = tuning_points(points)["f"]
    if min(freqs) > f_want or max(freqs) < f_want:
        v3 = v1 + (BRACKET_DV if min(freqs) > f_want else -BRACKET_DV)
        (f3, _, dl), = run_open(env, [(band, v3)], "bracket", ratio)
        delays += dl
        points.append((v3, f3))
        if not min(f1, f3) <= f_want <= max(f1, f3):
            raise spice.SimulationError(
                f"band {band}: {f3 / 1e6:.3f} MHz at {v3:.4f} V does not bracket "
                f"{f_want / 1e6:.1f} MHz with {f1 / 1e6:.3f} MHz at {v1:.4f} V")
    return band, v1, f1, points, delays


def tuning_points(points, min_dv=2e-3):
    """The band's measured (vctrl, f) points as a tuning table (vctrl rising, f falling): of two
    points closer than min_dv the later (nearer the lock voltage) is kept."""
    kept = []
    for v, f in points:
        kept = [(a, b) for a, b in kept if abs(a - v) >= min_dv] + [(v, f)]
    kept.sort()
    v = [a for a, _ in kept]
    f = [b for _, b in kept]
    if len(v) < 2 or np.any(np.diff(f) >= 0):
        raise spice.SimulationError("the preset's tuning points do not fall with vctrl: "
                                    + ", ".join(f"{a:.4f} V {b / 1e6:.3f} MHz" for a, b in kept))
    return {"vctrl": v, "f": f}


def gain_at(table, v):
    """|df/dvctrl| (Hz/V) at v from the tuning points: the slope of a fit of log f (quadratic
    through three or more points, else a line) times f there."""
    x = np.asarray(table["vctrl"])
    y = np.log(np.asarray(table["f"]))
    deg = 2 if x.size >= 3 else 1
    c = np.polyfit(x - v, y, deg)
    return float(-c[-2] * math.exp(c[-1]))


def block_params(env, band, n_div, code, table, kvco, v_lock, div_delays):
    """LoopParams of this band, ratio and pump code at the corner, from this bench's own runs of
    the model bench's block simulations and the preset's points."""
    from qclk_model.params import LoopParams
    t0 = time.time()
    r1, c1, c2, c2l = blockparams.filter_ac(env)
    hv, tau = blockparams.hold_preset(env)
    icp_up, icp_dn, vlo, vhi, _ = blockparams.pump_dc(env)
    stage("block parameters: filter, hold, pump currents", t0)
    t0 = time.time()
    offs = list(PFD_OFFSETS)
    res = blockparams.run_pfd(env, offs, code, "pfd_gain")
    q = np.array([r[0] for r in res])
    slope, icept = np.polyfit(np.array(offs), q, 1)
    if not slope < 0:
        raise spice.SimulationError("PFD and pump: the charge does not fall with the offset")
    icp_mean = 0.5 * (icp_up[code] + icp_dn[code])
    pd_gain = -slope / icp_mean
    off0 = -icept / slope
    widths = [r[2] for r in res if np.isfinite(r[2])]
    if not widths:
        raise spice.SimulationError("PFD and pump: no pulse width measured")
    stage("block parameters: PFD and pump gain", t0)
    if len(div_delays) < 3:
        raise spice.SimulationError("fewer than 3 divider delays in the preset runs")
    p = LoopParams(
        corner=env["corner"], vdd=env["vdd"], temp_c=env["temp"], f_ref=F_REF,
        tuning={band: table}, kvco={n_div: {band: {"vctrl": v_lock, "kvco": kvco}}},
        icp_up=icp_up, icp_dn=icp_dn, pd_gain=pd_gain, pd_gain_code=code,
        static_offset_s=off0, r1=r1, c1=c1, c2=c2l, div_delay_s=float(np.median(div_delays)),
        pfd_delay_s=float(np.mean([r[1] for r in res])), reset_delay_s=float(np.mean(widths)),
        hold_v=hv, hold_tau_s=tau, vctrl_lo=vlo, vctrl_hi=vhi, ring_start_s=0.1e-6,
        source=(f"bench loop, corner {env['corner']} ({env['vdd']} V, {env['temp']:g} C), "
                f"{decks.netlist_source(env)}: band {band} only (the preset's open-loop "
                f"points), N = {n_div}, PFD gain at code {code} from offsets "
                + ", ".join(f"{o * 1e12:+.0f}" for o in offs)
                + " ps; ring_start_s an upper bound, not simulated here"))
    print(f"# loop: model parameters: Kvco {kvco / 1e9:.4f} GHz/V at {v_lock:.4f} V, "
          f"Icp {p.icp(code) * 1e6:.3f} uA, PFD gain {pd_gain:.3f}, static offset "
          f"{off0 * 1e12:+.1f} ps, R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF, "
          f"C2 {c2l * 1e12:.3f} pF, divider delay {p.div_delay_s * 1e12:.0f} ps, "
          f"PFD delay {p.pfd_delay_s * 1e12:.0f} ps", flush=True)
    return p


# qclk_core's pins as the closed loop wires them (the .subckt line of analog/qclk_core.spice;
# core_pins() reads it, and the deck fails where the two differ).
TRIM_PINS = tuple(f"{t}{k}" for t in ("ixt", "qxt", "qdt") for k in range(decks.TRIM_BITS))
CORE_PINS = (("refin", "iref", "ratio0", "ratio1", "band0", "band1", "band2",
              "ic0", "ic1", "ic2", "ic3", "en", "hold", "det_en", "chop") + TRIM_PINS
             + ("cmpclk", "i", "q", "fb", "cmpi", "cmpq", "cmpqd", "vdd", "vss"))
# hold: high at the operating point (the logic holds it high whenever en is low), so the PFD,
# whose rst the core drives from hold, starts from its own reset with the pump idle; it falls
# at the transient's start, within HOLD_FALL_S. While high it also holds the filter's preset on
# C1's plate (vctrl follows through R1); its fall leaves vctrl within 0.06 mV of the .ic preset
# and up and dn low until the first edges (docs/failures/loop-hold-release-kick.md).
HOLD_FALL_S = 20e-12
# The logic's input capacitance and wire on each comparator output (cmpi, cmpq, cmpqd).
CMP_LOAD_C = 5e-15


def core_pins(path=decks.CORE):
    """The pins of the .subckt qclk_core line (with its + continuation lines) in path. A file
    without exactly one qclk_core subcircuit fails."""
    lines = pathlib.Path(path).read_text().splitlines()
    starts = [k for k, ln in enumerate(lines)
              if re.match(r"\.subckt\s+qclk_core\s", ln + " ", re.I)]
    if len(starts) != 1:
        raise spice.SimulationError(f"{path}: {len(starts)} .subckt qclk_core lines, not 1")
    words = lines[starts[0]].split()[2:]
    for ln in lines[starts[0] + 1:]:
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    return tuple(w for w in words if "=" not in w)


def core_line(path=decks.CORE):
    """The deck's instance of qclk_core, every pin on the node of its own name (vss on 0). Fails
    unless the netlist's pin list is CORE_PINS, in order."""
    pins = core_pins(path)
    if pins != CORE_PINS:
        extra = [p for p in pins if p not in CORE_PINS]
        gone = [p for p in CORE_PINS if p not in pins]
        raise spice.SimulationError(
            f"{path}: qclk_core's pins are not those the closed loop wires (not in the bench: "
            f"{extra or 'none'}; not in the netlist: {gone or 'none'}; or in another order)")
    return "Xcore " + " ".join("0" if p == "vss" else p for p in pins) + " qclk_core\n"


def hold_source(vdd):
    """hold: vdd at the operating point, falling to 0 over HOLD_FALL_S from the start."""
    return f"Vhold hold 0 pwl(0 {vdd:.4f} {HOLD_FALL_S:.3e} 0)\n"


def closed_loop_deck(env, band, ratio, icp, vpre, t_ref0, f_out, lpf_nodes, t_stop,
                     record=None):
    """The closed loop: qclk_core with the logic's levels while it waits for lock, from vctrl
    (and lpf_nodes) preset to vpre and the PFD's own reset; the reference's first edge at
    t_ref0. record: (file, vectors) that the run writes (default: the bench's)."""
    vdd = env["vdd"]
    text = "qclk closed loop: the core from preset codes and voltage, the PFD from its reset\n"
    text += decks.header(env, [decks.CORE, env["dir"] / "sky130_fd_sc_hd__clkbuf_16.spice"])
    text += f"Vdd vdd 0 {vdd:.4f}\nVddl vddl 0 {vdd:.4f}\n"
    text += decks.reference("refin", vdd, F_REF, t_ref0)
    text += decks.iref_source("iref")
    text += decks.code_sources("ratio", ratio, 2, vdd)
    text += decks.code_sources("band", band, 3, vdd)
    text += decks.code_sources("ic", icp, 4, vdd)
    text += f"Ven en 0 {vdd:.4f}\n" + hold_source(vdd)
    # the trims at mid-code; the detectors off and the comparators idle: the logic raises
    # det_en and clocks the comparators in calibration only, after lock
    text += decks.code_sources("ixt", 32, 6, vdd)
    text += decks.code_sources("qxt", 32, 6, vdd)
    text += decks.code_sources("qdt", 32, 6, vdd)
    text += "Vdet_en det_en 0 0\nVchop chop 0 0\nVcmpclk cmpclk 0 0\n"
    text += core_line()
    text += decks.iq_loads()
    text += "Cwfbpin fb 0 10f\n" + "".join(f"Cw{n} {n} 0 {CMP_LOAD_C:.3e}\n"
                                          for n in ("cmpi", "cmpq", "cmpqd"))
    ics = [f"v(xcore.{n})={vpre:.5f}" for n in lpf_nodes]
    ics += [f"v(xcore.s1p)={vdd:.4f}", f"v(xcore.s1n)={vdd - 0.6:.4f}"]
    text += ".ic " + " ".join(ics) + "\n"
    step = max_step(ratio, env["corner"])
    text += decks.TRAN_OPTIONS + "\n.control\n" + spice.control_header()
    record = record or ("loop.txt", "v(xcore.ref) v(fb) v(i) v(q) v(xcore.vctrl) i(vdd)")
    # only what the bench reads is kept: a long run that kept every node would hold gigabytes
    text += f"save {record[1]}\n"
    text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
    text += f"wrdata {record[0]} {record[1]}\n"
    text += "rusage all\n"
    text += ".endc\n.end\n"
    return text


def first_edge_deck(env, band, ratio, icp, vpre, f_out):
    """The first-edge run: the closed-loop deck for PRE_RUN_CYCLES reference periods with the
    reference's first edge out of reach (at 1 s), recording fb into first.txt."""
    return closed_loop_deck(env, band, ratio, icp, vpre, 1.0, f_out, loop_codes.LPF_NODES,
                            t_stop=PRE_RUN_CYCLES / F_REF, record=("first.txt", "v(fb)"))


def reference_start(folder, vdd):
    """The reference's first edge for the closed loop: PHASE_STEP after the divider's first
    rising edge (after 0.2 ns) in the first-edge run's first.txt, so that the feedback leads."""
    d0 = spice.read_wrdata(pathlib.Path(folder) / "first.txt")
    fb0 = wave.window(wave.crossings(d0["time"], d0["v(fb)"], vdd / 2, "rise"), 0.2e-9)
    if fb0.size < 1:
        raise spice.SimulationError(f"no feedback edge in the first "
                                    f"{PRE_RUN_CYCLES / F_REF * 1e9:.0f} ns")
    return float(fb0[0]) + PHASE_STEP


def judge_run(d, n_div, vdd):
    """The reference's, feedback's and I's rising edges of a closed-loop run's record d, and
    the lock criterion over its last WINDOW_CYCLES reference cycles: (ref, fb, out, verdict)."""
    t, half = d["time"], vdd / 2
    ref = wave.crossings(t, d["v(xcore.ref)"], half, "rise")
    fb = wave.crossings(t, d["v(fb)"], half, "rise")
    out = wave.crossings(t, d["v(i)"], half, "rise")
    return ref, fb, out, lock.judge(ref, fb, out, n_div, F_REF, cycles=WINDOW_CYCLES)


def run_cycles(params, band, n_div, code, vpre):
    """Reference cycles of the closed-loop run: the model's settling from the preset and the
    start error, then the window and the guard."""
    from qclk_model import sampled
    k = sampled.settling_cycles(params, band, n_div, code, vpre, -(PHASE_STEP + REFBUF_ALLOW),
                                SETTLE_BOUND_S, max_cycles=MAX_RUN_CYCLES)
    if k is None:
        raise spice.SimulationError(
            f"the model predicts no settling within {MAX_RUN_CYCLES} reference cycles")
    return k, k + WINDOW_CYCLES + GUARD_CYCLES


def run(env, f_out, start_offset_v=0.0):
    """The bench at one corner and output frequency. start_offset_v: the closed loop starts with
    vctrl that much above the preset (0 in the bench; the acquisition study sets it), with the
    run's length still the model's for the preset start."""
    n_div = int(round(f_out / F_REF))
    if not 4 <= n_div <= 7 or abs(n_div * F_REF - f_out) > 1:
        raise SystemExit(f"{f_out / 1e6} MHz is not N x 100 MHz with N = 4..7")
    ratio = n_div - 4
    try:
        from qclk_model import sampled
        from qclk_model.params import LoopParams  # noqa: F401
    except ImportError as exc:
        raise spice.SimulationError(
            f"the loop model is missing ({exc}): the run's length comes from its settling") from exc
    icp, icp_from = pump_code(n_div)
    print(f"# loop: pump code {icp} for N = {n_div} from {os.path.relpath(icp_from, ROOT)}",
          flush=True)
    vdd = env["vdd"]

    t0 = time.time()
    band, vpre, f_pre, points, div_delays = preset(env, f_out, ratio)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vpre:.5g}")
    print(f"f_preset_mhz = {f_pre / 1e6:.6g}")
    print(f"icp_code = {icp}")
    stage(f"open-loop preset ({len(points) - 1} secant runs after the band runs)", t0)
    table = tuning_points(points)
    kvco = gain_at(table, vpre)
    spice.figure("kvco_ghz_v", kvco / 1e9)

    params = block_params(env, band, n_div, icp, table, kvco, vpre, div_delays)
    params.to_json(env["dir"] / "params_loop.json")
    k_settle, cycles = run_cycles(params, band, n_div, icp, vpre)
    spice.figure("model_settle_us", k_settle / F_REF * 1e6)
    v_start = vpre + start_offset_v
    if start_offset_v:
        print(f"# loop: the closed loop starts at {v_start:.5f} V, {start_offset_v * 1e3:+.1f} mV "
              f"from the preset", flush=True)

    t0 = time.time()
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", env["dir"])
    # The divider powers up in whatever state the DC solution gives, which differs from one
    # deck to another. A short run of the same closed-loop deck with the reference held low
    # gives the first feedback edge: until that edge the PFD sees nothing and the pump is idle,
    # so the full run follows the same path up to it.
    spice.run(first_edge_deck(env, band, ratio, icp, v_start, f_out), env["dir"], "first",
              expect=["first.txt"])
    t_ref0 = reference_start(env["dir"], vdd)
    stage("first-edge run", t0)

    t0 = time.time()
    t_stop = t_ref0 + cycles / F_REF
    spice.figure("run_us", t_stop * 1e6)
    deck = closed_loop_deck(env, band, ratio, icp, v_start, t_ref0, f_out, loop_codes.LPF_NODES,
                            t_stop=t_stop)
    spice.run(deck, env["dir"], "loop", expect=["loop.txt"], timeout_s=LOOP_GUARD_S)
    stage(f"closed-loop run ({t_stop * 1e6:.3f} us)", t0)
    d = spice.read_wrdata(env["dir"] / "loop.txt")
    t = d["time"]
    ref, fb, out, r = judge_run(d, n_div, vdd)
    t0, t1 = r.window_ns[0] * 1e-9, r.window_ns[1] * 1e-9
    power = wave.mean_power(t, -d["i(vdd)"], vdd, t0, t1)
    vctrl_end = float(np.mean(d["v(xcore.vctrl)"][(t >= t0) & (t <= t1)]))
    first = wave.pair_offsets(ref[:1], fb, 0.5 / F_REF)[0]

    spice.figure("start_error_ns", -first * 1e9)
    # the feedback must lead the reference (at the PFD, after the reference buffer's delay) by
    # at least 1 ns
    if first > -1e-9:
        raise spice.SimulationError(
            f"the start phase error is {first * 1e12:.0f} ps: the feedback must lead by 1 ns")
    for k, v in r.figures().items():
        spice.figure(k, v)
    spice.figure("power_mw", power * 1e3)
    spice.figure("vctrl_final_v", vctrl_end)
    offs = wave.pair_offsets(ref, fb, np.inf)
    rows = {"t_ns": ref * 1e9, "vctrl_v": np.interp(ref, t, d["v(xcore.vctrl)"]),
            "offset_ps": offs * 1e12}

    if not start_offset_v:
        # The model from the same preset and the same step (the transistors' start error
        # measured from where they settle, so that the two static offsets don't enter), at
        # every reference edge of the run.
        meas = step.errors_at_edges(ref, fb, ref.size, F_REF)
        settled = r.static_offset_ps * 1e-12
        model = sampled.step_response(params, band, n_div, icp, vpre,
                                      meas[0] - settled + params.static_offset_s, ref.size)
        spice.figure("step_err_pct", step.step_error_pct(meas, settled, model,
                                                          params.static_offset_s))
        spice.figure("model_static_offset_ps", params.static_offset_s * 1e12)
        rows["model_offset_ps"] = (model - params.static_offset_s + settled) * 1e12

        # Reference spur: a noiseless transistor run holds no device noise, so this is the
        # deterministic spur only (pump mismatch and leakage, the PFD's reset pulse, coupling).
        v1 = spur.tone_amplitude(t, d["v(xcore.vctrl)"], F_REF, t0, t1)
        spice.figure("vctrl_ripple_uv", v1 * 1e6)
        spice.figure("spur_dbc", spur.fm_spur_dbc(v1, kvco, F_REF))
        spice.figure("spur_edges_dbc", spur.edge_spur_dbc(out, F_REF, t0, t1))
        print("# spur_dbc: the 100 MHz tone of vctrl over the lock window through the measured "
              "ring gain (spur_edges_dbc: the same tone in I's edge times); from a noiseless "
              "transistor run, so the deterministic spur only, no device noise", flush=True)

    # A thinned record for the lock-transient plot (the model's response beside it).
    with open(env["dir"] / "lock_transient.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(list(rows))
        for k in range(ref.size):
            w.writerow([f"{rows[c][k]:.6f}" if c == "vctrl_v" else f"{rows[c][k]:.4f}"
                        for c in rows])
    return r, params, band, vpre


def main():
    env = spice.corner_env()
    run(env, float(os.environ["SIGNOFF_FOUT_MHZ"]) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError, KeyError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
