"""Bench `quad`: the output path's calibration on transistors, and the I/Q spacing and duties
after it.

Run by signoff as a command bench at one corner and one output frequency (SIGNOFF_FOUT_MHZ),
once for each mismatch sample where the row asks for samples. Cells: qclk_ring, qclk_bias,
qclk_d2s (with qclk_d2s_i, qclk_d2s_fb and qclk_d2s_dum), qclk_div, qclk_detdec, qclk_ddet,
qclk_qdet, qclk_cmp. One ngspice session (pipe mode) runs one transient from start to end,
stopped and resumed at every step of the search (qclk_meas.pipe), so that every node keeps its
state from one step to the next.

Circuit, wired as in qclk_core: qclk_bias drives qclk_ring; each stage's outputs drive the next
stage and one converter, through decks.converters (I on s1: qclk_d2s_i with the ixt trim; Q on
s3: qclk_d2s with the qxt and qdt trims; feedback on s2: qclk_d2s_fb into qclk_div at the ratio
N = fout / 100 MHz; the dummy qclk_d2s_dum on s4); I and Q each drive the clock-tree root as in
the loop (decks.iq_loads: 100 fF of wire and a clkbuf_16 on its own supply) and the detectors:
qclk_ddet on I and on Q, qclk_qdet on (I, Q), all three enabled and chopped through one
qclk_detdec from det_en and chop, each read by a qclk_cmp. The comparators' clock comes from a
kit inverter driven from a source behind CMPCLK_R; chop, det_en (high: the calibration), the
bias's en and the trims are static CMOS levels from sources. vctrl comes from a source
referenced to vdd through a kit resistor (as in bench ring), so the ring is held at the frequency
that the loop would hold.

1. Frequency, as the loop would hold it: from band START_BAND at the filter's mid-range voltage,
   secant steps on vctrl (at most SECANT_STEPS, inside one transient: alter, SETTLE_S, measure
   the period of I over PERIOD_CYCLES cycles) until I runs within TOLERANCE_HOLD of f_hold, the
   frequency nearest fout whose period is a whole number of maximum time steps (STEP_MAX); a
   band whose control range can't reach it is left for the next one up or down.
2. Before trim (every trim at mid-code 32, det_chop 0): I and Q edges over RAW_CYCLES cycles.
3. Calibration: the search of benches/quad_search.py (the logic's: ixt, then qxt, then qdt, each
   searched at det_chop 0 and 1 and set to the mean), 36 decisions (one more for each search
   that ends at code 0). Waiting for the RC detectors
   (330-370 ns a step) at every step would not fit the bench's time, so for each decision the
   codes are applied and, CODE_SETTLE_S later, the mean of each detector's two driver outputs
   (dp, dn: the voltages that its two-section RC low-pass settles to; corrected for the small
   dependence of a driver's mean on the RC it drives, G_DRIVER) is taken over WINDOW_CYCLES
   whole cycles of I; each capacitor is moved by the difference between that value and its own
   mean over the window, from the value it has at that moment (so that it keeps its ripple),
   through bench switches (1 ohm, PRESET_S). The decision counts once the read detector's
   differential output, sampled at I's rising edges at the start and end of CHECK_CYCLES of free
   running, moved by at most RESOLUTION_V (the comparator's resolution); otherwise the preset is
   made again, at most PRESET_TRIES times, after which the bench fails. Then one rising edge of
   the comparator clock; the decisions are read DECIDE_S later. What the check shows: the
   capacitors stayed within the comparator's resolution of their preset until the decision. What
   it does not show: that the preset equals the settled value to that resolution. A two-cycle
   mean of the drivers carries a few millivolts of numerical noise (edges moved by the time
   steps: docs/failures/quad-preset-ripple.md), so each decision's residual (the drivers' mean
   minus the output's mean over the free cycle) is printed in the trace and as
   settle_resid_max_mv / settle_resid_mean_mv; one code step is about 7.5 mV on a duty detector
   at 700 MHz (4 mV at 400 MHz) and 7 mV on the quadrature detector at 700 MHz.
4. After trim (final codes, det_chop 0): I and Q edges over FINAL_CYCLES cycles.

Figures (name = number), from the edges of I and Q at vdd/2 (qclk_meas.wave, qclk_meas.quad):
qerr_deg = |I-to-Q spacing averaged over rising and falling edges - 90| after trim;
qerr_raw_deg the same before trim; space_rise_deg, space_fall_deg (after trim); duty_i_pct,
duty_q_pct (after trim); and for information: f_mhz, band, vctrl_v, duty_i_raw_pct,
duty_q_raw_pct, the codes found (ixt_code, qxt_code, qdt_code and each search's chop-0 and chop-1
codes), offset_*_codes (half the difference of the chop-1 and chop-0 codes: the detector's and
comparator's offset in code steps, cancelled by the mean), cal_fail (1 when a search ended at 0
or 63 with its decision never flipped), settle_drift_max_mv, settle_resid_max_mv,
settle_resid_mean_mv (of the detector that each decision reads) and preset_rounds_max.
The decision trace goes to quad_trace.csv in SIGNOFF_DIR.
Any failed simulation, failed measure or unmeasurable figure exits non-zero.
"""
import csv
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import quad_search  # noqa: E402
from qclk_meas import pipe, quad, spice, wave  # noqa: E402

F_REF = 100e6
START_BAND = {400: 2, 500: 3, 600: 5, 700: 6}   # first band tried; the search moves from it
VCTRL_MIN = 0.5              # V, fast end of the usable control range
VCTRL_BELOW_VDD_MAX = 0.6    # V, slow end: vctrl = vdd - this
VCTRL_MID_BELOW_VDD = 0.9    # V, the filter's mid-range (hold) voltage: a new band starts here
VCTRL_START_BELOW_VDD = 0.87  # V, the first band starts here (near where tt holds 400 and 700 MHz)
SECANT_STEPS = 12            # frequency measurements at most (band moves included)
START_S = 8e-9               # first run: the ring starts and the bias settles
SETTLE_S = 3e-9              # after each change of vctrl or band
PERIOD_CYCLES = 3            # cycles of I a period is taken over
RAW_CYCLES = 6               # cycles of I and Q before trim
FINAL_CYCLES = 6             # cycles of I and Q after trim
CODE_SETTLE_S = 4.0e-9       # after a code change, before the first window: the converter's
                             # output takes 4-8 ns to settle after a code change (its current
                             # DACs and the ring stage it loads)
WINDOW_CYCLES = 2            # whole cycles of I each preset's mean is taken over
CHECK_CYCLES = 1             # whole cycles of free running before a decision
PRESET_S = 5e-12              # switches closed this long (1 ohm: 0.5 ps into the 0.52 pF)
G_DRIVER = 0.03              # a driver's mean output moves 0.03 V per volt of its RC's (tt,
                             # 700 MHz: 15.7 mV for 519 mV on the first preset of this bench)
PRESET_TRIES = 4             # presets at most before a decision
RESOLUTION_V = 0.2e-3        # comparator resolution (qclk_cmp: right at +/-0.2 mV, tt/ss/ff)
DECIDE_S = 1.2e-9            # comparator clock edge to reading its output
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
RUN_GUARD_S = 3600           # a hung session is stopped after this


def circuit(env, ratio, band, vctrl):
    """The bench deck (codes at mid-code, det_chop 0, comparator clock low)."""
    vdd = env["vdd"]
    text = "qclk output path: calibration and spacing\n"
    text += decks.header(env, [env["dir"] / "sky130_fd_sc_hd__clkbuf_16.spice"])
    text += f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\nVddl vddl 0 {vdd:.5f}\n"
    text += f"Vctl vctls vdd {vctrl - vdd:.6f}\n"
    text += f"Xrctl vctls vctrl vdd sky130_fd_pr__res_high_po w=0.35 l={VCTRL_R_LEN:g}\n"
    text += f"Ven en 0 {vdd:.5f}\n" + decks.code_sources("band", band, 3, vdd)
    text += decks.code_sources("ratio", ratio, 2, vdd)
    for p in ("ixt", "qxt", "qdt"):
        text += decks.code_sources(p, quad_search.MID, quad_search.WIDTH, vdd)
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
    text += ("Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div\n"
             "Xdetdec det_en chop dets0 dets1 chopb vdd vss qclk_detdec\n"
             "Xddi i dets0 dets1 ddip ddin vdd vss qclk_ddet\n"
             "Xddq q dets0 dets1 ddqp ddqn vdd vss qclk_ddet\n"
             "Xqdet i q dets0 dets1 chop chopb qdp qdn vdd vss qclk_qdet\n"
             "Xcmpi cmpclk ddip ddin cmpi vdd vss qclk_cmp\n"
             "Xcmpq cmpclk ddqp ddqn cmpq vdd vss qclk_cmp\n"
             "Xcmpqd cmpclk qdp qdn cmpqd vdd vss qclk_cmp\n")
    # the core's estimated route on the feedback converter's output, the divider's output pin
    text += "Cwfbclk fbclk 0 3f\nCwfb fb 0 15f\n"
    text += "Cwcmp1 cmpi 0 5f\nCwcmp2 cmpq 0 5f\nCwcmp3 cmpqd 0 5f\n"
    text += decks.iq_loads()
    # bench switches that preset the detectors' capacitors (outside the IP)
    text += ".model swpre sw vt=0.9 vh=0.05 ron=1 roff=1e14\nVpc pc 0 0\n"
    # (the first section's node inside the instance, the second's at the output port); OFF: the
    # switches start open
    for tag, inst, outp, outn in DETS:
        for side, out in (("p", outp), ("n", outn)):
            for k, node in ((1, f"{inst}.m{side}"), (2, out)):
                text += f"Vpre{tag}{side}{k} pre{tag}{side}{k} 0 {vdd / 2:.4f}\n"
                text += f"Spre{tag}{side}{k} {node} pre{tag}{side}{k} pc 0 swpre OFF\n"
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    text += ".options method=trap\n"
    saves = ["v(i)", "v(q)", "v(cmpi)", "v(cmpq)", "v(cmpqd)"]
    for _, inst, outp, outn in DETS:
        saves += [f"v({inst}.dp)", f"v({inst}.dn)", f"v({inst}.mp)", f"v({inst}.mn)",
                  f"v({outp})", f"v({outn})"]
    text += ".save " + " ".join(saves) + "\n"
    text += ".end\n"
    return text


class Bench:
    """The running session and the bench's time in it."""

    def __init__(self, env, session, step):
        self.env = env
        self.s = session
        self.step = step
        self.t = 0.0
        self.codes = {"ixt": quad_search.MID, "qxt": quad_search.MID, "qdt": quad_search.MID}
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
        return self.meas(f"avg v({node}) from={t0:.6e} to={t1:.6e}")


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
            v_new = v + (0.08 if f > f_want else -0.08)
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


def decide(b, codes, log):
    """Apply codes; after CODE_SETTLE_S, preset every detector's capacitors to its drivers' mean
    over WINDOW_CYCLES; let them run free for CHECK_CYCLES; the decision counts when the read
    detector's differential output, sampled at the same point of the cycle (I's rising edges)
    at the start and the end of that free run, moved by at most RESOLUTION_V; otherwise the
    preset is made again (at most PRESET_TRIES times). Then one comparator clock; return the
    three decisions.

    A driver's mean output depends a little on the voltage of the RC it drives (its on
    resistance against the 60 kohm), so each window's mean m, taken while the first section's
    mean is u, gives the settled value as (m - g u) / (1 - g), g = G_DRIVER."""
    vdd = b.env["vdd"]
    ixt, qxt, qdt, chop = codes
    b.set_codes(ixt, qxt, qdt, chop)
    read = quad_search.READS[quad_search.TRIMS[log["state"].trim]]
    tag, inst_r, outp_r, outn_r = DETS[read]
    not_before = b.t + CODE_SETTLE_S
    drift = resid = None
    for rounds in range(1, PRESET_TRIES + 1):
        t0, t1 = b.window(WINDOW_CYCLES, not_before)
        not_before = None
        m = {}
        for tg, inst, outp, outn in DETS:
            for n, node in (("dp", f"{inst}.dp"), ("dn", f"{inst}.dn"), ("mp", f"{inst}.mp"),
                            ("mn", f"{inst}.mn"), ("outp", outp), ("outn", outn)):
                m[tg, n] = b.avg(node, t0, t1)
        # each node keeps its ripple: it is moved by the difference between the settled value
        # and its own mean over the window, from where it is now
        for tg, inst, outp, outn in DETS:
            for side, out_node in (("p", outp), ("n", outn)):
                mid, out = f"m{side}", f"out{side}"
                target = (m[tg, f"d{side}"] - G_DRIVER * m[tg, mid]) / (1 - G_DRIVER)
                now1 = b.s.last(f"v({inst}.m{side})")
                now2 = b.s.last(f"v({out_node})")
                b.alter(f"vpre{tg}{side}1", now1 + target - m[tg, mid])
                b.alter(f"vpre{tg}{side}2", now2 + target - m[tg, out])
        b.alter("vpc", vdd)
        b.run(PRESET_S)
        b.alter("vpc", 0.0)
        h0, h1 = b.window(CHECK_CYCLES)
        v0 = b.meas(f"find v({outp_r}) at={h0:.6e}") - b.meas(f"find v({outn_r}) at={h0:.6e}")
        v1 = b.meas(f"find v({outp_r}) at={h1:.6e}") - b.meas(f"find v({outn_r}) at={h1:.6e}")
        drift = v1 - v0
        resid = ((b.avg(f"{inst_r}.dp", h0, h1) - b.avg(f"{inst_r}.dn", h0, h1))
                 - (b.avg(outp_r, h0, h1) - b.avg(outn_r, h0, h1)))
        if abs(drift) <= RESOLUTION_V:
            break
    else:
        raise spice.SimulationError(
            f"detector {tag} moved {drift * 1e3:.3f} mV in a cycle after each of "
            f"{PRESET_TRIES} presets (codes {codes})")
    # one comparator clock: the source falls, the inverter's output (cmpclk) rises
    b.alter("vcg", 0.0)
    b.run(DECIDE_S)
    dec = tuple(int(b.s.last(f"v({n})") > vdd / 2) for n in ("cmpi", "cmpq", "cmpqd"))
    b.alter("vcg", vdd)
    log["drift"].append(abs(drift))
    log["resid"].append(abs(resid))
    log["rounds"].append(rounds)
    log["rows"].append(list(codes) + list(dec) + [f"{drift * 1e3:.4f}", f"{resid * 1e3:.3f}",
                                                  rounds, f"{b.t * 1e9:.3f}"])
    return dec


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


def main():
    t_wall = time.time()
    env = spice.corner_env()
    work = env["dir"]
    vdd = env["vdd"]
    f_mhz = float(os.environ.get("SIGNOFF_FOUT_MHZ", "0"))
    if f_mhz <= 0:
        raise spice.SimulationError("SIGNOFF_FOUT_MHZ is not set")
    n_div = int(round(f_mhz * 1e6 / F_REF))
    if not 4 <= n_div <= 7:
        raise spice.SimulationError(f"fout {f_mhz} MHz needs N = {n_div}, outside 4..7")
    f_want = n_div * F_REF
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", work)
    band = START_BAND.get(int(round(f_mhz / 100.0)) * 100, 4)
    v = vdd - VCTRL_START_BELOW_VDD
    step = STEP_MAX
    n_steps = int(round(1.0 / (f_want * step)))
    f_hold = 1.0 / (n_steps * step)
    deck = circuit(env, n_div - 4, band, v)
    log = {"drift": [], "resid": [], "rounds": [], "rows": []}
    with pipe.Session(deck, work, "quad", timeout_s=RUN_GUARD_S) as s:
        s.cmd(spice.control_header())
        b = Bench(env, s, step)
        b.period = 1.0 / f_want
        b.run(START_S, first=True)
        band, v, f = lock_frequency(b, f_hold, band, v)
        spice.figure("band", band)
        spice.figure("vctrl_v", v)
        spice.figure("f_mhz", f / 1e6)
        print(f"note: frequency held at {b.t * 1e9:.1f} ns simulated, "
              f"{time.time() - t_wall:.0f} s", file=sys.stderr, flush=True)
        # before trim
        raw0, raw1 = b.window(RAW_CYCLES, b.t + b.period)
        # calibration
        state = quad_search.start()
        while not state.done:
            log["state"] = state
            dec = decide(b, state.codes(), log)
            if len(log["rows"]) % 6 == 0:
                print(f"note: {len(log['rows'])} decisions, {b.t * 1e9:.1f} ns simulated, "
                      f"{time.time() - t_wall:.0f} s", file=sys.stderr, flush=True)
            state = quad_search.step(state, *dec)
        b.set_codes(*state.codes())
        fin0, fin1 = b.window(FINAL_CYCLES, b.t + FINAL_SETTLE_S)
        s.cmd("wrdata quad_edges.txt v(i) v(q)")
    data = spice.read_wrdata(work / "quad_edges.txt")
    half = vdd / 2
    try:
        raw = figures_of(data, half, raw0, raw1 + 0.2 * b.period)
        fin = figures_of(data, half, fin0, fin1 + 0.2 * b.period)
    except wave.MeasurementError as exc:
        raise spice.SimulationError(f"edges of I and Q: {exc}") from exc
    with open(work / "quad_trace.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["ixt", "qxt", "qdt", "det_chop", "cmp_duty_i", "cmp_duty_q", "cmp_quad",
                    "drift_mv", "resid_mv", "presets", "t_ns"])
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
    spice.figure("settle_drift_max_mv", 1e3 * max(log["drift"]))
    spice.figure("settle_resid_max_mv", 1e3 * max(log["resid"]))
    spice.figure("settle_resid_mean_mv", 1e3 * float(np.mean(log["resid"])))
    spice.figure("preset_rounds_max", max(log["rounds"]))
    spice.figure("space_rise_deg", fin["rise"])
    spice.figure("space_fall_deg", fin["fall"])
    spice.figure("duty_i_pct", fin["duty_i"])
    spice.figure("duty_q_pct", fin["duty_q"])
    spice.figure("qerr_deg", fin["qerr"])
    spice.figure("sim_time_ns", b.t * 1e9)
    spice.figure("wall_s", time.time() - t_wall)
    return 0


def codes_found(rows):
    """The code each (trim, chop) search found, replayed from the decision trace."""
    state = quad_search.start()
    for r in rows:
        state = quad_search.step(state, r[4], r[5], r[6])
    return {(name, chop): code for name, chop, code in state.results}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"quad bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
