"""Bench `loop`: the whole transistor core locking at the row's output frequency.

Run by signoff as a command bench (every block a cell) at one corner, with SIGNOFF_FOUT_MHZ set.

1. Open loop, as a band search would: the bias, ring, the four converters and the divider, with
   vctrl driven from a source, give the ring frequency in each band at the filter's mid-range
   voltage; the band nearest the wanted frequency is chosen, and a few secant steps find the
   control voltage for it.
2. Closed loop: qclk_core from those preset codes, with vctrl (and the filter's series capacitor)
   preset to that voltage and the PFD reset; a short run of the same deck with the reference
   held low gives the divider's first edge, and the reference's first edge is placed so that the
   feedback leads it by 1.25 ns (a phase error of at least 1 ns); the loop then runs for a fixed
   time at a fixed maximum step of 20 ps, a whole number (500) of steps in each reference period
   (see MAX_STEP). The
   comparators' clock is idle, as it is while the logic waits for lock (the calibration, which
   clocks them, runs after lock).
3. Figures: locked (the criterion of the row: last 100 reference cycles, mean output frequency
   within 100 ppm of N x 100 MHz, reference-to-feedback offset moving under 10 ps peak to peak),
   power_mw (mean supply power of the IP over those cycles, I and Q driving their loads), and the
   figures under them.
Every simulation failure, missing file or unmeasurable figure exits non-zero.
"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import loop_codes  # noqa: E402
from qclk_meas import lock, spice, wave  # noqa: E402

F_REF = 100e6
PHASE_STEP = 1.25e-9         # feedback leads the reference by this much at the start
OPEN_STOP = 45e-9            # open-loop run length
OPEN_FROM = 12e-9            # frequency measured from here on
SECANT_STEPS = 4             # at most this many secant steps for the control voltage
TOLERANCE = 0.002            # relative frequency error that ends the secant search
LOOP_STOP = 3.0e-6           # closed-loop run length: settling (1.0-1.9 us) and the 1 us window
STEPS_PER_CYCLE = 50         # open-loop runs: maximum time step, this many per 1.5 GHz cycle
# Closed loop: the maximum time step, the same at every output frequency. A step tied to the
# output cycle (50 a cycle: 50 ps at 400 MHz, 28.6 ps at 700 MHz) left numerical jitter in the
# ring's edges that the loop read as phase wander. Open loop at tt (make step-study, table in
# docs/tables/step_jitter.md), the divided clock's period varied by 4.4 ps rms near 400 MHz at a
# 50 ps step and by 1.5 ps near 700 MHz at 28.6 ps; at 20 ps, by 0.004 and 0.94 ps
# (docs/failures/loop-step-jitter.md). 20 ps is 1/500 of the reference period, so in lock every
# feedback edge sees the same pattern of steps.
MAX_STEP = 1.0 / (500 * F_REF)
LOOP_GUARD_S = 4 * 3600      # a hung ngspice is stopped after this; the run's length is its step count
PRE_RUN_CYCLES = 2.5         # reference periods of the run that finds the first feedback edge


def open_loop_deck(env, band, vctrl, ratio, t_stop, files, step=None):
    """Bias, ring, four converters and the divider, vctrl from a source behind 1 kohm.

    files: output file name -> (band, vctrl), one run each; step: the maximum time step (default:
    STEPS_PER_CYCLE steps a cycle of 1.5 GHz)."""
    vdd = env["vdd"]
    mid = "vss vss vss vss vdd"
    text = "qclk open loop: ring and divider at a forced control voltage\n"
    text += decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVss vss 0 0\n"
    text += f"Vctl vctl 0 {vctrl:.5f}\nRctl vctl vctrl 1k\n"
    text += f"Ven en 0 {vdd:.4f}\n" + decks.code_sources("band", band, 3, vdd)
    text += decks.code_sources("ratio", ratio, 2, vdd)
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n"
             f"Xd2si s1p s1n {mid} {mid} i vdd vss qclk_d2s\n"
             f"Xd2sq s3p s3n {mid} {mid} q vdd vss qclk_d2s\n"
             f"Xd2sf s2p s2n {mid} {mid} fbclk vdd vss qclk_d2s\n"
             f"Xd2sd s4p s4n {mid} {mid} dum vdd vss qclk_d2s\n"
             "Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div\n"
             "Cwi i 0 100f\nCwq q 0 100f\nCwfb fb 0 10f\nCwdum dum 0 8f\n")
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    step = 1.0 / (STEPS_PER_CYCLE * 1.5e9) if step is None else step
    text += ".options method=trap\n.control\n" + spice.control_header()
    for name, (b, v) in files.items():
        text += decks.alter_codes("band", b, 3, vdd) + f"alter vctl dc = {v:.5f}\n"
        text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
        text += f"wrdata {name} v(fbclk) v(fb)\n"
    text += ".endc\n.end\n"
    return text


def measure_open(folder, name, t_from):
    d = spice.read_wrdata(folder / name)
    t = d["time"]
    vdd2 = None
    for key in ("v(fbclk)", "v(fb)"):
        if key not in d:
            raise spice.SimulationError(f"{name}: no column {key}")
    vdd2 = 0.5 * (np.max(d["v(fbclk)"]) + np.min(d["v(fbclk)"]))
    ring = wave.window(wave.crossings(t, d["v(fbclk)"], vdd2, "rise"), t_from)
    f = wave.frequency(ring, min_cycles=6)
    fb = wave.crossings(t, d["v(fb)"], vdd2, "rise")
    return f, fb


def run_open(env, runs, tag, ratio):
    """runs: list of (band, vctrl). Returns list of (f_ring, fb_edges)."""
    files = {f"{tag}_{k}.txt": r for k, r in enumerate(runs)}
    deck = open_loop_deck(env, 0, runs[0][1], ratio, OPEN_STOP, files)
    spice.run(deck, env["dir"], tag, expect=list(files))
    return [measure_open(env["dir"], n, OPEN_FROM) for n in files]


def preset(env, f_want, ratio):
    """Band and control voltage for f_want, found open-loop as a band search would."""
    vdd = env["vdd"]
    v_mid = vdd - loop_codes.HOLD_BELOW_VDD
    bands = list(range(8))
    res = run_open(env, [(b, v_mid) for b in bands], "bands", ratio)
    f_mid = [r[0] for r in res]
    for b, f in zip(bands, f_mid):
        print(f"band{b}_mid_mhz = {f / 1e6:.6g}")
    band = int(np.argmin([abs(np.log(f / f_want)) for f in f_mid]))
    # secant on log f against vctrl; the frequency falls as vctrl rises
    v0, f0 = v_mid, f_mid[band]
    v1 = v_mid + (0.08 if f0 > f_want else -0.08)
    (f1, fb1), = run_open(env, [(band, v1)], "secant0", ratio)
    fb_edges = fb1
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
        (f1, fb_edges), = run_open(env, [(band, v1)], f"secant{k + 1}", ratio)
    if abs(f1 / f_want - 1) > 0.02:
        raise spice.SimulationError(
            f"band {band}: {f1 / 1e6:.1f} MHz at {v1:.3f} V, {f_want / 1e6:.1f} MHz wanted")
    return band, v1, f1, fb_edges


def closed_loop_deck(env, band, ratio, icp, vpre, t_ref0, f_out, lpf_nodes, t_stop=None,
                     record=None):
    vdd = env["vdd"]
    text = "qclk closed loop: the whole core from preset codes and control voltage\n"
    text += decks.header(env, [decks.CORE, env["dir"] / "sky130_fd_sc_hd__clkbuf_16.spice"])
    text += f"Vdd vdd 0 {vdd:.4f}\nVddl vddl 0 {vdd:.4f}\n"
    text += decks.reference("refin", vdd, F_REF, t_ref0)
    text += decks.iref_source("iref")
    text += decks.code_sources("ratio", ratio, 2, vdd)
    text += decks.code_sources("band", band, 3, vdd)
    text += decks.code_sources("ic", icp, 4, vdd)
    text += f"Ven en 0 {vdd:.4f}\nVhold hold 0 0\n"
    text += decks.code_sources("ixt", 16, 5, vdd)
    text += decks.code_sources("qxt", 16, 5, vdd)
    text += decks.code_sources("qdt", 16, 5, vdd)
    # the comparators are clocked by the calibration only, which runs after lock: idle here
    text += "Vcmpclk cmpclk 0 0\n"
    text += ("Xcore refin iref ratio0 ratio1 band0 band1 band2 ic0 ic1 ic2 ic3 en hold "
             "ixt0 ixt1 ixt2 ixt3 ixt4 qxt0 qxt1 qxt2 qxt3 qxt4 qdt0 qdt1 qdt2 qdt3 qdt4 "
             "cmpclk i q fb cmpi cmpq cmpqd vdd 0 qclk_core\n")
    text += decks.iq_loads()
    text += "Cwfbpin fb 0 10f\nCwcmp1 cmpi 0 5f\nCwcmp2 cmpq 0 5f\nCwcmp3 cmpqd 0 5f\n"
    ics = [f"v(xcore.{n})={vpre:.5f}" for n in lpf_nodes]
    ics += [f"v(xcore.s1p)={vdd:.4f}", f"v(xcore.s1n)={vdd - 0.6:.4f}"]
    # the PFD starts reset (neither up nor dn), so the first edges see the preset phase error
    ics += ["v(xcore.xpfd.qu)=0", "v(xcore.xpfd.qd)=0",
            f"v(xcore.xpfd.qbu)={vdd:.4f}", f"v(xcore.xpfd.qbd)={vdd:.4f}"]
    text += ".ic " + " ".join(ics) + "\n"
    step = MAX_STEP
    text += ".options method=trap\n.control\n" + spice.control_header()
    t_stop = LOOP_STOP if t_stop is None else t_stop
    record = record or ("loop.txt", "v(xcore.ref) v(fb) v(i) v(q) v(xcore.vctrl) i(vdd)")
    # only what the bench reads is kept: a 3 us run that kept every node would hold gigabytes
    text += f"save {record[1]}\n"
    text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
    text += f"wrdata {record[0]} {record[1]}\n"
    text += ".endc\n.end\n"
    return text


def main():
    env = spice.corner_env()
    f_out = float(os.environ["SIGNOFF_FOUT_MHZ"]) * 1e6
    n_div = int(round(f_out / F_REF))
    if not 4 <= n_div <= 7 or abs(n_div * F_REF - f_out) > 1:
        raise SystemExit(f"{f_out / 1e6} MHz is not N x 100 MHz with N = 4..7")
    ratio = n_div - 4
    icp = loop_codes.PUMP_CODE[n_div]
    vdd = env["vdd"]

    band, vpre, f_pre, _ = preset(env, f_out, ratio)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vpre:.5g}")
    print(f"f_preset_mhz = {f_pre / 1e6:.6g}")
    print(f"icp_code = {icp}")

    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", env["dir"])
    # The divider powers up in whatever state the DC solution gives, which differs from one
    # deck to another. A short run of the same closed-loop deck with the reference held low
    # gives the first feedback edge: until that edge the PFD sees nothing and the pump is idle,
    # so the full run follows the same path up to it.
    t_pre = PRE_RUN_CYCLES / F_REF
    deck = closed_loop_deck(env, band, ratio, icp, vpre, 1.0, f_out, loop_codes.LPF_NODES,
                            t_stop=t_pre, record=("first.txt", "v(fb)"))
    spice.run(deck, env["dir"], "first", expect=["first.txt"])
    d0 = spice.read_wrdata(env["dir"] / "first.txt")
    fb0 = wave.window(wave.crossings(d0["time"], d0["v(fb)"], vdd / 2, "rise"), 0.2e-9)
    if fb0.size < 1:
        raise spice.SimulationError(f"no feedback edge in the first {t_pre * 1e9:.0f} ns")
    t_ref0 = float(fb0[0]) + PHASE_STEP
    deck = closed_loop_deck(env, band, ratio, icp, vpre, t_ref0, f_out, loop_codes.LPF_NODES)
    spice.run(deck, env["dir"], "loop", expect=["loop.txt"], timeout_s=LOOP_GUARD_S)
    d = spice.read_wrdata(env["dir"] / "loop.txt")
    t = d["time"]
    half = vdd / 2
    ref = wave.crossings(t, d["v(xcore.ref)"], half, "rise")
    fb = wave.crossings(t, d["v(fb)"], half, "rise")
    out = wave.crossings(t, d["v(i)"], half, "rise")
    first = wave.pair_offsets(ref[:1], fb, 0.5 / F_REF)[0]
    r = lock.judge(ref, fb, out, n_div, F_REF)
    t0, t1 = r.window_ns[0] * 1e-9, r.window_ns[1] * 1e-9
    power = wave.mean_power(t, -d["i(vdd)"], vdd, t0, t1)
    vctrl_end = float(np.mean(d["v(xcore.vctrl)"][(t >= t0) & (t <= t1)]))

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

    # A thinned record for the lock-transient plot.
    offs = wave.pair_offsets(ref, fb, np.inf)
    with open(env["dir"] / "lock_transient.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["t_ns", "vctrl_v", "offset_ps"])
        for te, oe in zip(ref, offs):
            w.writerow([f"{te * 1e9:.4f}", f"{np.interp(te, t, d['v(xcore.vctrl)']):.6f}",
                        f"{oe * 1e12:.3f}"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError, KeyError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
