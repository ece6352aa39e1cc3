"""Bench `conv_spread` (a study, outside CI): the output converters' duty of I and Q and the
I-to-Q spacing before trim, one run for each corner, frequency and mismatch sample.

Run by signoff sim as a command bench at one corner and one output frequency
(SIGNOFF_FOUT_MHZ), under a mismatch sample where signoff sim is given --samples. Cells:
qclk_ring, qclk_bias, qclk_d2s (with qclk_d2s_i, qclk_d2s_fb and qclk_d2s_dum), qclk_div.

Circuit, wired as in qclk_core: qclk_bias drives qclk_ring; the four converters on the ring's
stages through decks.converters (I on s1, Q on s3, feedback on s2 into qclk_div at N = fout /
100 MHz, the dummy on s4), every trim at mid-code 32 unless SIGNOFF_IXT, SIGNOFF_QXT or
SIGNOFF_QDT give another code (scratch use); I and Q each loaded as in the loop
(decks.iq_loads: 100 fF of wire and a clkbuf_16 on its own supply). vctrl comes from a source
referenced to vdd through a 0.35 x 10 um res_high_po, as in bench quad. No detector, no
calibration.

1. Frequency: the band of BAND and the first vctrl of VCTRL_START (by corner and frequency:
   where bench loop locks); secant steps on vctrl (SETTLE_S after each,
   the period of I over bench quad's PERIOD_CYCLES cycles, by its Bench.measure_period) until I runs within TOLERANCE_HOLD of f_hold, the
   frequency nearest fout whose period is a whole number of maximum time steps (STEP_MAX), at
   most SECANT_STEPS measurements; otherwise the bench fails.
2. HOLD_S later, I and Q over MEAS_CYCLES whole cycles of I: their edges at vdd/2
   (figures_of).

Figures (name = number): duty_i_pct, duty_q_pct (high time over period, %), space_rise_deg,
space_fall_deg (Q's rising edge after I's rising edge, Q's falling after I's falling, in degrees
of I's period, each the mean over the cycles), space_deg (their mean), qerr_raw_deg
(|space_deg - 90|), f_mhz, band, vctrl_v, the codes (ixt_code, qxt_code, qdt_code),
sim_time_ns, wall_s. Any failed simulation, failed measure or unmeasurable figure exits non-zero.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import quad as quad_bench  # noqa: E402  (bench quad's running session: run, measure_period)
from qclk_meas import pipe, quad, spice, wave  # noqa: E402

WIDTH = 6
MID = 32
# (corner, fout MHz) -> band: the bands bench loop locks in (README's loop table); a frequency
# not listed takes DEFAULT_BAND, and the bench fails where that band can't reach it
BAND = {("tt", 400): 2, ("tt", 700): 6, ("ss", 400): 2, ("ss", 700): 6,
        ("ff", 400): 0, ("ff", 700): 4}
DEFAULT_BAND = 4
# (corner, fout MHz) -> the first vctrl (V): where bench loop holds that frequency (README's loop
# table); a frequency not listed starts at vdd - VCTRL_START_BELOW_VDD
VCTRL_START = {("tt", 400): 0.931, ("tt", 700): 0.950, ("ss", 400): 0.776, ("ss", 700): 0.815,
               ("ff", 400): 1.098, ("ff", 700): 1.022}
FIRST_STEP_V = 0.02           # the first vctrl step, before a secant can be drawn
VCTRL_MIN = 0.5               # V, fast end of the control range
VCTRL_BELOW_VDD_MAX = 0.6     # V, slow end: vctrl = vdd - this
VCTRL_START_BELOW_VDD = 0.87  # V, below vdd: the first vctrl where VCTRL_START has none
SECANT_STEPS = 10             # frequency measurements at most
START_S = 8e-9                # first run: the ring starts and the bias settles
SETTLE_S = 3e-9               # after each change of vctrl
HOLD_S = 3e-9                 # after the last vctrl change, before the measured window
MEAS_CYCLES = 6               # whole cycles of I measured
# maximum time step; the frequency held, 1 / (N x STEP_MAX) with N the nearest whole number to
# 1 / (fout x STEP_MAX), so that every cycle sees the same pattern of time steps
# (docs/failures/loop-step-jitter.md): 125 steps at 400 MHz, 71 at 700 MHz (704.2 MHz), as in
# bench quad
STEP_MAX = 20e-12
TOLERANCE_HOLD = 1e-3
VCTRL_R_LEN = 10.0            # um, the 0.35 um res_high_po in series with vctrl
RUN_GUARD_S = 1800            # a hung session is stopped after this


def codes_from_env(environ=os.environ):
    """(ixt, qxt, qdt): SIGNOFF_IXT, SIGNOFF_QXT, SIGNOFF_QDT where set, else mid-code; a code
    outside 0..63 or not a whole number fails."""
    out = []
    for name in ("IXT", "QXT", "QDT"):
        raw = environ.get(f"SIGNOFF_{name}", "")
        if raw.strip() == "":
            out.append(MID)
            continue
        try:
            val = float(raw)
        except ValueError:
            raise spice.SimulationError(f"SIGNOFF_{name} = {raw!r} is not a number") from None
        if val != int(val) or not 0 <= val < 2 ** WIDTH:
            raise spice.SimulationError(f"SIGNOFF_{name} = {raw!r} is not a code 0..63")
        out.append(int(val))
    return tuple(out)


def circuit(env, ratio, band, vctrl, codes):
    """The bench deck."""
    vdd = env["vdd"]
    text = "qclk converters: duty and spacing before trim\n"
    text += decks.header(env, [env["dir"] / "sky130_fd_sc_hd__clkbuf_16.spice"])
    text += decks.held_ring_sources(vdd, vctrl, VCTRL_R_LEN, ratio, band, codes, WIDTH)
    i6 = lambda p: [f"{p}{k}" for k in range(WIDTH)]  # noqa: E731
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n")
    text += decks.converters(ixt=i6("ixt"), qxt=i6("qxt"), qdt=i6("qdt"))
    text += "Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div\n"
    # the core's estimated route on the feedback converter's output, the divider's output pin
    text += "Cwfbclk fbclk 0 3f\nCwfb fb 0 15f\n"
    text += decks.iq_loads()
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    text += ".options method=trap\n"
    text += ".save v(i) v(q)\n.end\n"
    return text


def figures_of(t, vi, vq, half, t0, t1):
    """Duties of I and Q (%), Q-after-I spacing of rising and falling edges (deg of I's period)
    and their mean, from the edges at `half` in [t0, t1]. Raises wave.MeasurementError where
    the edges can't give them: too few, or a period of I without exactly one edge of Q."""
    t = np.asarray(t, dtype=float)
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 4:
        raise wave.MeasurementError(f"no samples in [{t0:.4e}, {t1:.4e}] s")
    tk = t[keep]
    vi, vq = np.asarray(vi, dtype=float)[keep], np.asarray(vq, dtype=float)[keep]
    ir, i_f = wave.crossings(tk, vi, half, "rise"), wave.crossings(tk, vi, half, "fall")
    qr, qf = wave.crossings(tk, vq, half, "rise"), wave.crossings(tk, vq, half, "fall")
    for name, e in (("I rise", ir), ("I fall", i_f), ("Q rise", qr), ("Q fall", qf)):
        if e.size < 3:
            raise wave.MeasurementError(f"{name}: {e.size} edges in the window, at least 3")
    sr = quad.spacing_deg(ir, qr)
    sf = quad.spacing_deg(i_f, qf)
    space = 0.5 * (sr + sf)
    return {"duty_i_pct": 100 * wave.duty(ir, i_f), "duty_q_pct": 100 * wave.duty(qr, qf),
            "space_rise_deg": sr, "space_fall_deg": sf, "space_deg": space,
            "qerr_raw_deg": abs(space - 90.0)}


def hold_frequency(r, f_want, v, vdd):
    """Secant steps on vctrl until I runs within TOLERANCE_HOLD of f_want: (vctrl, f)."""
    vmax = vdd - VCTRL_BELOW_VDD_MAX
    pts = []
    for _ in range(SECANT_STEPS):
        per = r.measure_period()
        r.period = per
        f = 1.0 / per
        pts.append((v, f))
        if abs(f / f_want - 1) < TOLERANCE_HOLD:
            return v, f
        if len(pts) >= 2 and pts[-1][1] != pts[-2][1]:
            (v0, f0), (v1, f1) = pts[-2], pts[-1]
            v_new = v1 + (f_want - f1) * (v1 - v0) / (f1 - f0)
        else:
            v_new = v + (FIRST_STEP_V if f > f_want else -FIRST_STEP_V)
        v_clip = float(np.clip(v_new, VCTRL_MIN, vmax))
        if v_clip == v and v_new != v:
            raise spice.SimulationError(f"vctrl at its limit {v:.3f} V: {f / 1e6:.2f} MHz, "
                                        f"not {f_want / 1e6:.2f} MHz, in this band")
        v = v_clip
        r.s.cmd(f"alter vctl dc = {v - vdd:.6f}")
        r.run(SETTLE_S)
    raise spice.SimulationError(f"the ring did not reach {f_want / 1e6:.2f} MHz in "
                                f"{SECANT_STEPS} steps (last {pts[-1][1] / 1e6:.2f} MHz)")


def main():
    t_wall = time.time()
    env = spice.corner_env()
    work = env["dir"]
    vdd = env["vdd"]
    _, n_div, f_want, f_hold = quad_bench.output_point(STEP_MAX)
    codes = codes_from_env()
    band = BAND.get((env["corner"], int(round(f_want / 1e6))), DEFAULT_BAND)
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", work)
    v = VCTRL_START.get((env["corner"], int(round(f_want / 1e6))),
                        vdd - VCTRL_START_BELOW_VDD)
    deck = circuit(env, n_div - 4, band, v, codes)
    with pipe.Session(deck, work, "conv_spread", timeout_s=RUN_GUARD_S) as s:
        s.cmd(spice.control_header())
        r = quad_bench.Bench(env, s, STEP_MAX)
        r.period = 1.0 / f_hold
        r.run(START_S, first=True)
        v, f = hold_frequency(r, f_hold, v, vdd)
        t0 = r.t + HOLD_S
        r.run(HOLD_S + (MEAS_CYCLES + 2.0) / f)
        s.cmd("wrdata conv_edges.txt v(i) v(q)")
    data = spice.read_wrdata(work / "conv_edges.txt")
    try:
        figs = figures_of(data["time"], data["v(i)"], data["v(q)"], vdd / 2, t0,
                          t0 + (MEAS_CYCLES + 1.2) / f)
    except wave.MeasurementError as exc:
        raise spice.SimulationError(f"edges of I and Q: {exc}") from exc
    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", band)
    spice.figure("vctrl_v", v)
    for name, c in zip(("ixt", "qxt", "qdt"), codes):
        spice.figure(f"{name}_code", c)
    for name in ("duty_i_pct", "duty_q_pct", "space_rise_deg", "space_fall_deg", "space_deg",
                 "qerr_raw_deg"):
        spice.figure(name, figs[name])
    spice.figure("sim_time_ns", r.t * 1e9)
    spice.figure("wall_s", time.time() - t_wall)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"conv_spread bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
