"""Block simulations that give the loop model its parameters at one corner (qclk_model.params).

Shared code of bench `model` and bench `loop` (each runs its own simulations: no results are
shared and nothing is cached). Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST; every
simulation failure, missing output or unmeasurable figure raises spice.SimulationError.

1. Ring tuning (bias, ring, the feedback converter on s2 and, on s1, s3 and s4, the input stage
   that every converter has, its outputs loaded by the restoring inverters' gates: qclk_d2s_dum,
   as on s4 in qclk_core, in place of I's and Q's converters, whose back ends the ring does not
   see (tuning_loads); against I's and Q's whole converters, outputs on 100 fF, the plateaus'
   frequencies came out within 0.5 % and Kvco within 1.7 %, bench model's bw_min_mhz 2.902
   against 2.945 and pm_min_deg 60.69 against 60.89 at tt, the block simulations 1.7 minutes of
   one core against 5.3 (2026-12-21: signoff sim at nice 19 against the clean-clone CI run of
   20c2b3e); vctrl from a source behind 1 kohm): one transient a band in which vctrl
   steps through GRID_POINTS plateaus from VCTRL_MIN to vdd - VCTRL_BELOW_VDD_MAX; the
   frequency is taken from the rising crossings of s2p - s2n over the last MEASURE_CYCLES
   cycles of each plateau, after SETTLE_CYCLES cycles (a plateau whose periods still spread by
   SETTLED is run again alone, with twice the settling). Kvco at each
   N x 100 MHz that a band reaches is the slope there of PCHIP through log f (as the model
   interpolates the table); in a scratch check at tt (bands 0-2, 11 points) it agreed within 1.1 % with
   secants over +/- 20 mV simulated around each point. A capacitor stands for the divider's
   clock input. One more run, of the band that reaches the most N x 100 MHz, with the divider
   (N = 7) on the feedback converter as in the core and a plateau at the lowest and the highest
   of those frequencies,
   gives the divider's delay: a rising crossing of s2p - s2n to the fb edge that it causes
   (median over the edges).
2. Pump DC (qclk_cp alone, iref 10 uA from outside with its output resistance, out held by a
   source at the operating point vdd - HOLD_BELOW_VDD): the current of up alone and dn alone for
   each code 0..15; a sweep of out for code 3 gives the compliance (the out voltage where the
   up (dn) current has fallen 1 % below its value at the operating point).
3. PFD and pump near zero offset (qclk_pfd driving qclk_cp at code PD_CODE, out held at the
   operating point; ref and fb at 100 MHz from pulse sources behind a resistor, 100 ps edges):
   the net charge per reference cycle into out for ref-ahead offsets OFFSETS_PS; gain = slope of
   charge against offset (a line through both signs), divided by the code's mean current;
   static offset = where the line crosses zero. The same runs give the PFD's delay (ref's 50 %
   crossing at the PFD input to up's) and its minimum pulse (the later pulse's width).
4. Filter (qclk_lpf alone, hold low): .ac of the impedance at vctrl, 10 kHz to 100 MHz, fitted by
   least squares (linear in a = R1 C1, b = C1 + C2, c = R1 C1 C2) to
   Y (1 + s a) = s b + s^2 c,  Y = 1/Z; then C2 = c/a, C1 = b - C2, R1 = a/C1 (the fit must
   match within 2 %). A second copy with the pump's output (switches off) and the bias's input
   on vctrl (both at their operating point) gives the capacitance they add, the mean of
   Im(dY)/w over 1-30 MHz, which is added to C2 for the loop.
5. Hold preset (qclk_lpf, hold high): .op gives hold_v; a transient from vctrl = nc1 = 0.3 V
   (.ic) gives the time to come within 10 mV of it, and the time constant t / ln(dV / 10 mV).
"""
import math
import pathlib
import re
import time

import numpy as np

from qclk_decks import decks
from qclk_meas import spice, wave

F_REF = 100e6
RATIOS = (4, 5, 6, 7)
VCTRL_MIN = 0.5              # V, fast end of the usable control range (as bench ring)
VCTRL_BELOW_VDD_MAX = 0.6    # V, slow end: vdd - this
HOLD_BELOW_VDD = 0.9         # V, the operating point of the pump runs (the hold preset's level)
GRID_POINTS = 5              # plateaus a band
SETTLE_CYCLES = 5            # ring cycles (of the lower bound f_lo) left after each vctrl step:
                             # the frequency rings for about 4-5 cycles and is then within 0.2 %
                             # (tt, bands 0 and 1, every plateau)
SETTLED = 0.015              # largest peak-to-peak spread of the measured periods (relative)
MEASURE_CYCLES = 4           # ring cycles each plateau's frequency is taken over
STEPS_PER_CYCLE = 16         # maximum time step: this many per cycle of the bound f_hi (1.3 times
                             # the band below) at the band's fastest point
START = 4e-9                 # s, the first plateau's extra settling (the ring starts from .ic)
F_BAND0_SLOW = 150e6         # Hz, below band 0's slowest point at every corner (185 MHz at ss)
F_BAND0_FAST = 1.0e9         # Hz, above band 0's fastest point at every corner (950 MHz at ff)
BAND_RATIO = 1.3             # each band runs at most this much faster than the one below
DIV_N = 7                    # the divider's ratio in its delay run
DIV_IN_C = 2e-15             # F, the divider's clock input where it is left out
PD_CODE = 3                  # pump code of the PFD-and-pump runs
OFFSETS_PS = (-10.0, 10.0)
PD_CYCLES = 5                # reference cycles a PFD run lasts; the charge is taken over the
PD_MEASURE = 2               # last PD_MEASURE of them
PD_STEP = 10e-12             # s, maximum time step of the PFD runs. The net charge is a small
                             # difference of two 2 fC pulses: at ff, against 5 ps and 6 cycles,
                             # 10 ps and 5 cycles gave the slope within 2 % and the zero within
                             # 2 ps; 20 ps and 4 cycles was off by up to 0.2 fC (a factor of 2
                             # in the slope)
REF_R = 200.0                # ohm, source resistance of ref and fb in the PFD runs
REF_EDGE = 100e-12           # s, their 0-100 % edges
PD_RST_END = 1e-9            # s, the PFDs' reset (rst) is released here, before the first edge
AC_FREQS = (1e4, 1e8, 10)    # .ac: from, to (Hz), points a decade
HOLD_START_V = 0.3           # V, the hold transient's start
HOLD_STOP = 4e-6             # s, its length
HOLD_RISE_S = 10e-9          # s, hold rises here (low at the transient's operating point)
IREF = 10e-6


def log(msg):
    print(f"# blockparams: {msg}", flush=True)


# ---- netlist ------------------------------------------------------------------------------------
def subckt_ports(env, name):
    """Port list of a subcircuit in the corner's netlist (continuation lines joined)."""
    path = pathlib.Path(env["netlist"])
    if not path.is_file():
        raise spice.SimulationError(f"netlist {path} is missing")
    text = path.read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise spice.SimulationError(f"{name} is not in {env['netlist']}")
    return [p for p in m.group(1).split() if "=" not in p]


# The converters' pins as decks.converters() wires them (analog/qclk_d2s.spice): Q with both
# trims, I with its crossing trim, the feedback converter and the dummy without trims.
def converter_ports(bits=decks.TRIM_BITS):
    """{subcircuit: port list} of the four converters whose trims are `bits` wide."""
    xt = [f"xt{k}" for k in range(bits)]
    dt = [f"dt{k}" for k in range(bits)]
    return {"qclk_d2s": ["inp", "inn", "vbn"] + xt + dt + ["out", "vdd", "vss"],
            "qclk_d2s_i": ["inp", "inn", "vbn"] + xt + ["out", "vdd", "vss"],
            "qclk_d2s_fb": ["inp", "inn", "out", "vdd", "vss"],
            "qclk_d2s_dum": ["inp", "inn", "vdd", "vss"]}


def converters(env, vdd="vdd", vss="vss"):
    """decks.converters() at mid-code (I on s1, Q on s3, feedback on s2 to fbclk, dummy on s4),
    after checking that the netlist's four converters have the ports it wires: a converter
    missing from the netlist, or one with other ports (another trim width), fails."""
    want = converter_ports()
    for name, ports in want.items():
        got = subckt_ports(env, name)
        if got != ports:
            raise spice.SimulationError(f"{name}: ports {' '.join(got)}, not the "
                                        f"{' '.join(ports)} that decks.converters() wires")
    return decks.converters(vdd=vdd, vss=vss)


# ---- 1. ring tuning -------------------------------------------------------------------------------
def tuning_loads(env, vdd="vdd", vss="vss"):
    """The ring's loads in the tuning runs: the feedback converter on s2 (its fbclk drives the
    divider, or the divider's input capacitance), and on s1, s3 and s4 the input stage that
    every converter has, its outputs loaded as the restoring inverters load them (qclk_d2s_dum,
    as on s4 in qclk_core): the ring sees nothing of I's and Q's converters past their input
    stages but through those gate loads, and a run costs about half as much without them. The
    netlist's converters must have the ports that decks.converters() wires (converters())."""
    converters(env, vdd=vdd, vss=vss)
    return (f"Xd2si s1p s1n {vdd} {vss} qclk_d2s_dum\n"
            f"Xd2sq s3p s3n {vdd} {vss} qclk_d2s_dum\n"
            f"Xd2sf s2p s2n fbclk {vdd} {vss} qclk_d2s_fb\n"
            f"Xd2sd s4p s4n {vdd} {vss} qclk_d2s_dum\n")


def ring_deck(env, band, vlist, f_lo, f_hi, out, settle, with_div=False,
              cycles=MEASURE_CYCLES):
    """One transient: vctrl at each of vlist for a plateau of settle x SETTLE_CYCLES +
    MEASURE_CYCLES + 1 cycles of f_lo(v) (a lower bound of the frequency); the maximum step is
    STEPS_PER_CYCLE a cycle of the largest f_hi(v). Returns (deck, measuring windows)."""
    vdd = env["vdd"]
    conv = tuning_loads(env)
    t, pwl, windows = 0.0, [], []
    for k, v in enumerate(vlist):
        t0 = t
        t_settle = settle * SETTLE_CYCLES / f_lo(v) + (START if k == 0 else 0.0)
        t1 = t0 + t_settle + (cycles + 1) / f_lo(v)
        pwl += [(t0 + (0.2e-9 if k else 0.0), v), (t1, v)]
        windows.append((t0 + t_settle, t1))
        t = t1
    pwl_text = " ".join(f"{a:.5e} {b:.5f}" for a, b in pwl)
    text = f"qclk model bench: ring tuning, band {band}\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVss vss 0 0\n"
    text += f"Vctl vctl 0 pwl({pwl_text})\nRctl vctl vctrl 1k\n"
    text += f"Ven en 0 {vdd:.4f}\n" + decks.code_sources("band", band, 3, vdd)
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n")
    text += conv + "Cwfbclk fbclk 0 3f\n"
    if with_div:
        text += decks.code_sources("ratio", DIV_N - 4, 2, vdd)
        text += "Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div\nCwfb fb 0 10f\n"
    else:
        # the divider's input (its clock inverter) as a load in its place
        text += f"Cdivin fbclk 0 {DIV_IN_C:.3e}\n"
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    step = 1.0 / (STEPS_PER_CYCLE * max(f_hi(v) for v in vlist))
    text += ".options method=trap\n.control\n" + spice.control_header()
    cols = "v(s2p) v(s2n) v(fbclk)" + (" v(fb)" if with_div else "")
    text += f"save {cols}\n"
    text += f"tran {step:.4e} {t:.5e} 0 {step:.4e}\n"
    text += f"wrdata {out} {cols}\n.endc\n.end\n"
    return text, windows


def run_ring(env, band, vlist, f_lo, f_hi, tag, settle=1.0, with_div=False,
             cycles=MEASURE_CYCLES):
    """Frequencies (Hz) at each control voltage of vlist in one transient, and the divider's
    delays (s) measured at plateaus of 350-800 MHz. f_lo, f_hi: bounds of the expected
    frequency at v (they set the run's length and step)."""
    deck, windows = ring_deck(env, band, vlist, f_lo, f_hi, tag + ".txt", settle, with_div,
                              cycles)
    spice.run(deck, env["dir"], tag, expect=[tag + ".txt"])
    d = spice.read_wrdata(env["dir"] / f"{tag}.txt")
    t = d["time"]
    if t[-1] < 0.999 * windows[-1][1]:
        raise spice.SimulationError(f"{tag}: the run stopped at {t[-1]:.3e} s")
    vdd = env["vdd"]
    s2 = wave.diff_crossings(t, d["v(s2p)"], d["v(s2n)"], "rise")
    clk = wave.crossings(t, d["v(fbclk)"], vdd / 2, "rise")
    fb = wave.crossings(t, d["v(fb)"], vdd / 2, "rise") if with_div else np.array([])
    freqs, delays = [], []
    for (a, b), v in zip(windows, vlist):
        e = wave.window(s2, a, b)
        if e.size < MEASURE_CYCLES + 1:
            log(f"{tag}: band {band}, vctrl {v:.3f} V: only {e.size} ring edges in the window")
            freqs.append(float("nan"))
            continue
        e = e[-(MEASURE_CYCLES + 1):]
        per = np.diff(e)
        f = 1.0 / np.mean(per)
        if np.ptp(per) > SETTLED * np.mean(per) or f > 1.02 * f_hi(v):
            log(f"{tag}: band {band}, vctrl {v:.3f} V: the period is not settled "
                f"({np.ptp(per) / np.mean(per) * 100:.1f} % p-p) or above the bound")
            freqs.append(float("nan"))
            continue
        freqs.append(f)
        if 350e6 <= f <= 800e6:
            for x in wave.window(fb, a, b):
                c = clk[clk < x]
                if c.size == 0 or x - c[-1] > 0.9 / f:
                    continue        # not the fbclk edge that caused it within one period
                r = s2[s2 < c[-1]]
                if r.size:
                    delays.append(x - r[-1])
    return np.array(freqs), delays


def run_ring_retry(env, band, vlist, f_lo, f_hi, tag, with_div=False, cycles=MEASURE_CYCLES):
    """run_ring; each plateau that did not settle is run again alone, with twice the settling
    and wider bounds. Raises if one still does not (a failed simulation is not retried)."""
    freqs, delays = run_ring(env, band, vlist, f_lo, f_hi, tag, with_div=with_div,
                             cycles=cycles)
    for k, v in enumerate(vlist):
        if np.isfinite(freqs[k]):
            continue
        f2, d2 = run_ring(env, band, [v], lambda x: 0.6 * f_lo(x), lambda x: 1.3 * f_hi(x),
                          f"{tag}_again{k}", settle=2.0, with_div=with_div, cycles=cycles)
        if not np.isfinite(f2[0]):
            raise spice.SimulationError(f"{tag}: band {band}, vctrl {v:.3f} V: the frequency "
                                        "does not settle")
        freqs[k] = f2[0]
        delays += d2
    return freqs, delays


def tuning(env):
    """Tuning table per band, Kvco per (N, band) at the lock voltage, the divider delay (s)."""
    vdd = env["vdd"]
    vmax = vdd - VCTRL_BELOW_VDD_MAX
    grid = np.linspace(VCTRL_MIN, vmax, GRID_POINTS)
    table, kvco = {}, {n: {} for n in RATIOS}
    prev = None
    for b in range(8):
        if prev is None:
            # band 0, the slowest: at least 150 MHz at the slow end, rising 2.7 times to the
            # fast end; at most 1 GHz at the fast end (the step)
            f_lo = (lambda v: F_BAND0_SLOW * math.exp(1.4 * (vmax - v) / 0.7))
            f_hi = (lambda v: F_BAND0_FAST)
        else:
            # band b runs faster than band b - 1 at every vctrl, by at most BAND_RATIO
            f_lo = (lambda v, pv=prev: math.exp(np.interp(v, grid, pv)))
            f_hi = (lambda v, pv=prev: BAND_RATIO * math.exp(np.interp(v, grid, pv)))
        f1, _ = run_ring_retry(env, b, list(grid), f_lo, f_hi, f"tune_b{b}")
        if np.any(np.diff(f1) >= 0):
            raise spice.SimulationError(f"band {b}: frequency does not fall as vctrl rises: "
                                        + ", ".join(f"{x / 1e6:.1f}" for x in f1))
        lf = np.log(f1)
        prev = lf
        table[b] = {"vctrl": [float(x) for x in grid], "f": [float(x) for x in f1]}
        for n, e in kvco_points(grid, f1).items():
            kvco[n][b] = e
        log(f"band {b}: " + ", ".join(f"{x / 1e6:.1f}" for x in f1) + " MHz; kvco "
            + ", ".join(f"N={n} {kvco[n][b]['kvco'] / 1e9:.3f} GHz/V at {kvco[n][b]['vctrl']:.3f} V"
                        for n in RATIOS if b in kvco[n]))
    return table, kvco, divider_delay(env, table, kvco)


def divider_delay(env, table, kvco):
    """The divider's delay (s): one run of the band that reaches the most of the N x 100 MHz,
    with the divider (N = DIV_N) on the feedback converter as in the core, a plateau at the
    lowest and at the highest of those frequencies, 2 N + 2 cycles each; the median over the fb
    edges of s2p - s2n's rising crossing to fb."""
    reach = {b: [n for n in RATIOS if b in kvco[n]] for b in table}
    band = max(table, key=lambda b: (len(reach[b]), -b))
    if not reach[band]:
        raise spice.SimulationError("no band reaches any N x 100 MHz")
    ns = sorted({min(reach[band]), max(reach[band])})
    vlist = [kvco[n][band]["vctrl"] for n in ns]
    grid, lf = np.asarray(table[band]["vctrl"]), np.log(table[band]["f"])
    f_at = (lambda v: math.exp(np.interp(v, grid, lf)))
    _, delays = run_ring_retry(env, band, vlist, lambda v: 0.9 * f_at(v),
                               lambda v: 1.1 * f_at(v), "divider", with_div=True,
                               cycles=2 * DIV_N + 2)
    if len(delays) < 3:
        raise spice.SimulationError(f"divider: only {len(delays)} delays measured")
    log(f"divider delay (stage 2's crossing to fb, band {band}, "
        + ", ".join(f"{n * 100} MHz" for n in ns)
        + f"): median {np.median(delays) * 1e12:.0f} ps, {min(delays) * 1e12:.0f}-"
        f"{max(delays) * 1e12:.0f} ps over {len(delays)} edges")
    return float(np.median(delays))


def kvco_points(grid, f):
    """{N: {"vctrl", "kvco"}} for each N x F_REF within the band's range: the lock voltage and
    the slope |df/dv| there of PCHIP through log f (as the model interpolates the table)."""
    from scipy.interpolate import PchipInterpolator
    grid = np.asarray(grid, dtype=float)
    f = np.asarray(f, dtype=float)
    if grid.size < 3 or grid.size != f.size or np.any(np.diff(grid) <= 0) \
            or np.any(np.diff(f) >= 0) or np.any(f <= 0):
        raise spice.SimulationError("Kvco: the band's points are not a falling curve")
    lf = np.log(f)
    p = PchipInterpolator(grid, lf)
    out = {}
    for n in RATIOS:
        ft = n * F_REF
        if not f[-1] <= ft <= f[0]:
            continue
        v0 = float(np.interp(-math.log(ft), -lf, grid))
        for _ in range(30):                      # Newton on log f(v) = log ft
            v0 -= float((p(v0) - math.log(ft)) / p(v0, 1))
        out[n] = {"vctrl": v0, "kvco": float(-p(v0, 1) * ft)}
    return out


def sys_path_model():
    import sys
    if str(decks.ROOT) not in sys.path:
        sys.path.insert(0, str(decks.ROOT))


# ---- 2. pump DC ------------------------------------------------------------------------------------
def pump_circuit(env, vout):
    vdd = env["vdd"]
    text = decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\n"
    text += decks.iref_source("iref")
    text += f"Vup up 0 0\nVupb upb 0 {vdd:.4f}\nVdn dn 0 0\nVdnb dnb 0 {vdd:.4f}\n"
    text += decks.code_sources("ic", 0, 4, vdd)
    text += f"Vout out 0 {vout:.5f}\n"
    text += "Xcp up upb dn dnb ic0 ic1 ic2 ic3 iref out vdd 0 qclk_cp\n"
    return text


def pump_dc(env):
    vdd = env["vdd"]
    vop = vdd - HOLD_BELOW_VDD
    text = "qclk model bench: pump currents\n" + pump_circuit(env, vop)
    text += ".control\n" + spice.control_header()
    sides = {"up": (f"alter vup dc = {vdd:.4f}\nalter vupb dc = 0\n",
                    "alter vup dc = 0\nalter vupb dc = %.4f\n" % vdd),
             "dn": (f"alter vdn dc = {vdd:.4f}\nalter vdnb dc = 0\n",
                    "alter vdn dc = 0\nalter vdnb dc = %.4f\n" % vdd)}
    for side, (on, off) in sides.items():
        text += on
        for code in range(16):
            text += decks.alter_codes("ic", code, 4, vdd)
            text += "op\n"
            text += f"print i(vout) > {side}_{code}.txt\n"
        text += decks.alter_codes("ic", PD_CODE, 4, vdd)
        text += f"dc vout 0 {vdd:.4f} 0.01\nwrdata {side}_sweep.txt i(vout)\n"
        text += off
    text += ".endc\n.end\n"
    names = [f"{s}_{c}.txt" for s in sides for c in range(16)] + ["up_sweep.txt", "dn_sweep.txt"]
    spice.run(text, env["dir"], "pump_dc", expect=names)
    cur = {}
    for side in sides:
        vals = []
        for code in range(16):
            txt = (env["dir"] / f"{side}_{code}.txt").read_text()
            m = re.search(r"i\(vout\)\s*=\s*(\S+)", txt)
            if not m:
                raise spice.SimulationError(f"pump_dc: no current in {side}_{code}.txt")
            vals.append(float(m.group(1)))
        cur[side] = vals
    # up pulls current out of `out`: i(vout) (into the source's + node, out) is positive when
    # the pump pulls from out into vss... take magnitudes and check the direction
    icp_up = [abs(x) for x in cur["up"]]
    icp_dn = [abs(x) for x in cur["dn"]]
    if not (np.sign(cur["up"][3]) == -np.sign(cur["dn"][3]) != 0):
        raise spice.SimulationError("pump_dc: up and dn currents do not have opposite signs")
    for name, ic in (("up", icp_up), ("dn", icp_dn)):
        if np.any(np.diff(ic) <= 0):
            raise spice.SimulationError(f"pump_dc: {name} current does not rise with the code")
    comp = {}
    for side in sides:
        d = spice.read_wrdata(env["dir"] / f"{side}_sweep.txt")
        v = d["time"]
        i = np.abs(d["i(vout)"])
        i_op = float(np.interp(vop, v, i))
        ok = i >= 0.99 * i_op
        if side == "up":          # pulls toward vss: fails at low out
            bad = np.nonzero(~ok & (v < vop))[0]
            comp["lo"] = float(v[bad[-1] + 1]) if bad.size else float(v[0])
        else:
            bad = np.nonzero(~ok & (v > vop))[0]
            comp["hi"] = float(v[bad[0] - 1]) if bad.size else float(v[-1])
    log(f"pump at {vop:.3f} V: code 3 up {icp_up[3] * 1e6:.3f} uA, dn {icp_dn[3] * 1e6:.3f} uA; "
        f"code 15 up {icp_up[15] * 1e6:.3f} uA; compliance {comp['lo']:.3f}-{comp['hi']:.3f} V")
    return icp_up, icp_dn, comp["lo"], comp["hi"], cur


# ---- 3. PFD and pump near zero offset -----------------------------------------------------------
def pfd_deck(env, offsets_s, code, tag):
    """One netlist per offset (ref ahead of fb by offset), each its own PFD and pump."""
    vdd = env["vdd"]
    vop = vdd - HOLD_BELOW_VDD
    T = 1.0 / F_REF
    text = f"qclk model bench: PFD and pump gain, code {code}\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\n"
    text += decks.code_sources("ic", code, 4, vdd)
    # the PFDs start from their own reset (rst high at the operating point), released with
    # both inputs low, so both sides arm at once
    text += (f"Vprst prst 0 pwl(0 {vdd:.4f} {PD_RST_END:.3e} {vdd:.4f} "
             f"{PD_RST_END + REF_EDGE:.3e} 0)\n")
    hi = T / 2 - REF_EDGE
    for k, off in enumerate(offsets_s):
        t_ref = T / 4
        t_fb = t_ref + off
        text += (f"Vr{k} rg{k} 0 pulse(0 {vdd:.4f} {t_ref:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
                 f"{hi:.6e} {T:.6e})\nRr{k} rg{k} ref{k} {REF_R:g}\n"
                 f"Vf{k} fg{k} 0 pulse(0 {vdd:.4f} {t_fb:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
                 f"{hi:.6e} {T:.6e})\nRf{k} fg{k} fb{k} {REF_R:g}\n")
        text += (f"Iref{k} vdd iref{k} {IREF:.3e}\nRirefout{k} vdd iref{k} {decks.IREF_ROUT:.3e}\n")
        text += f"Vo{k} out{k} 0 {vop:.5f}\n"
        text += (f"Xpfd{k} ref{k} fb{k} prst up{k} upb{k} dn{k} dnb{k} vdd 0 qclk_pfd\n"
                 f"Xcp{k} up{k} upb{k} dn{k} dnb{k} ic0 ic1 ic2 ic3 iref{k} out{k} vdd 0 qclk_cp\n")
    stop = PD_CYCLES * T
    cols = " ".join(f"i(vo{k}) v(ref{k}) v(up{k}) v(dn{k})" for k in range(len(offsets_s)))
    text += ".options method=trap\n.control\n" + spice.control_header()
    text += f"save {cols}\n"
    text += f"tran {PD_STEP:.4e} {stop:.5e} 0 {PD_STEP:.4e}\n"
    text += f"wrdata {tag}.txt {cols}\n.endc\n.end\n"
    return text


def run_pfd(env, offsets_s, code, tag):
    """Net charge per cycle into out (C; > 0: dn wins), PFD delay and minimum pulse, per offset."""
    spice.run(pfd_deck(env, offsets_s, code, tag), env["dir"], tag, expect=[tag + ".txt"])
    d = spice.read_wrdata(env["dir"] / f"{tag}.txt")
    t = d["time"]
    T = 1.0 / F_REF
    stop = PD_CYCLES * T
    if t[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{tag}: the run stopped early")
    vdd = env["vdd"]
    a, b = stop - PD_MEASURE * T, stop
    keep = (t >= a) & (t <= b)
    out = []
    for k, off in enumerate(offsets_s):
        # i(vo) flows from `out` into the source's + terminal: the pump's current into out
        i_in = d[f"i(vo{k})"]
        q = float(np.trapezoid(i_in[keep], t[keep])) / PD_MEASURE
        ref_r = wave.window(wave.crossings(t, d[f"v(ref{k})"], vdd / 2, "rise"), a, b)
        up_r = wave.crossings(t, d[f"v(up{k})"], vdd / 2, "rise")
        up_f = wave.crossings(t, d[f"v(up{k})"], vdd / 2, "fall")
        dn_r = wave.crossings(t, d[f"v(dn{k})"], vdd / 2, "rise")
        dn_f = wave.crossings(t, d[f"v(dn{k})"], vdd / 2, "fall")
        if ref_r.size < 2:
            raise spice.SimulationError(f"{tag}: no reference edges in the window")
        dly = []
        wid = []
        for x in ref_r:
            u = up_r[(up_r > x) & (up_r < x + 2e-9)]
            if u.size == 0:
                raise spice.SimulationError(f"{tag}: no up pulse after a reference edge")
            dly.append(u[0] - x)
            later_r, later_f = (dn_r, dn_f) if off >= 0 else (up_r, up_f)
            r = later_r[(later_r > x - 1e-9) & (later_r < x + 2e-9)]
            if r.size:
                f = later_f[later_f > r[0]]
                if f.size:
                    wid.append(f[0] - r[0])
        out.append((q, float(np.mean(dly)), float(np.mean(wid)) if wid else float("nan")))
    return out


def line_fit(offsets, charges, icp):
    """(gain, static offset) from net charges per cycle (C; > 0: dn wins) at ref-ahead offsets
    (s): the line through them; gain = -slope / icp (1.0: the ideal charge icp x offset), the
    static offset where the line crosses zero."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.size < 2 or x.size != q.size or not np.all(np.isfinite(q)) or np.ptp(x) <= 0:
        raise spice.SimulationError("PFD and pump: too few or bad charge points")
    slope, icept = np.polyfit(x, q, 1)
    # the reference ahead (offset > 0) makes up win: the charge falls with the offset
    if not slope < 0:
        raise spice.SimulationError(f"PFD and pump: charge does not fall with the ref-ahead "
                                    f"offset (slope {slope:.3e} C/s)")
    return float(-slope / icp), float(-icept / slope)


def pfd_gain(env, icp_mean):
    """(gain near zero, static offset, PFD delay, minimum pulse, runs): the line through the net
    charges at OFFSETS_PS; the static offset is where it crosses zero (extrapolated where that
    lies beyond the offsets: at tt and ff the local slope varied by up to 15 % from -30 to
    +44 ps, so an extrapolated zero is good to a few ps)."""
    offs = [x * 1e-12 for x in OFFSETS_PS]
    res = run_pfd(env, offs, PD_CODE, "pfd_gain")
    gain, off0 = line_fit(offs, [r[0] for r in res], icp_mean)
    pfd_delay = float(np.mean([r[1] for r in res]))
    widths = [r[2] for r in res if np.isfinite(r[2])]
    if not widths:
        raise spice.SimulationError("PFD and pump: no pulse width measured")
    log("PFD+pump: charge per cycle " + ", ".join(
        f"{o * 1e12:+.0f} ps: {r[0] * 1e15:+.3f} fC" for o, r in zip(offs, res))
        + f"; gain near zero {gain:.3f} of nominal, static offset {off0 * 1e12:+.1f} ps; "
        f"delay {pfd_delay * 1e12:.0f} ps, minimum pulse {np.mean(widths) * 1e12:.0f} ps")
    return gain, float(off0), pfd_delay, float(np.mean(widths)), res


# ---- 4. filter ---------------------------------------------------------------------------------------
def filter_ac(env):
    vdd = env["vdd"]
    vop = vdd - HOLD_BELOW_VDD
    text = "qclk model bench: filter impedance\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVhold hold 0 0\n"
    # copy a: the filter alone, vctrl at the operating point through 1 Gohm, 1 A of AC in
    text += f"Vb1 b1 0 {vop:.5f}\nRb1 b1 va 1e9\nIa 0 va dc 0 ac 1\n"
    text += "Xlpfa va hold vdd 0 qclk_lpf\n"
    # copy b: the filter with the pump's output (switches off) and the bias's input on vctrl
    text += f"Vb2 b2 0 {vop:.5f}\nRb2 b2 vb 1e9\nIb 0 vb dc 0 ac 1\n"
    text += "Xlpfb vb hold vdd 0 qclk_lpf\n"
    text += decks.iref_source("iref")
    text += decks.code_sources("ic", PD_CODE, 4, vdd)
    text += f"Vup up 0 0\nVupb upb 0 {vdd:.4f}\nVdn dn 0 0\nVdnb dnb 0 {vdd:.4f}\n"
    text += "Xcp up upb dn dnb ic0 ic1 ic2 ic3 iref vb vdd 0 qclk_cp\n"
    text += f"Ven en 0 {vdd:.4f}\n" + decks.code_sources("band", 4, 3, vdd)
    text += ("Xbias vb en band0 band1 band2 vbn vbp vdd 0 qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 qclk_ring\n")
    f0, f1, nd = AC_FREQS
    text += ".control\n" + spice.control_header()
    text += f"ac dec {nd} {f0:.3e} {f1:.3e}\n"
    text += "wrdata filter_ac.txt real(v(va)) imag(v(va)) real(v(vb)) imag(v(vb))\n"
    text += ".endc\n.end\n"
    spice.run(text, env["dir"], "filter_ac", expect=["filter_ac.txt"])
    d = spice.read_wrdata(env["dir"] / "filter_ac.txt")
    f = d["time"]
    za = d["real(v(va))"] + 1j * d["imag(v(va))"]
    zb = d["real(v(vb))"] + 1j * d["imag(v(vb))"]
    r1, c1, c2 = fit_filter(f, za)
    c2l = c2 + extra_capacitance(f, za, zb)
    log(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF "
        f"(with the pump and bias on vctrl {c2l * 1e12:.3f} pF)")
    return r1, c1, c2, c2l


def extra_capacitance(f, z_alone, z_loaded, band=(1e6, 30e6)):
    """Capacitance (F) that the loads add at vctrl: the mean over the loop's band (1-30 MHz,
    up to about f_ref/3) of Im(1/z_loaded - 1/z_alone) / w. The pump's output with its
    switches off is not a plain capacitor (its cascodes' source nodes hang behind the channels),
    so no three-element fit is asked of the loaded impedance."""
    f = np.asarray(f, dtype=float)
    keep = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(keep) < 3:
        raise spice.SimulationError("filter: too few points in the loop's band")
    dy = 1.0 / np.asarray(z_loaded)[keep] - 1.0 / np.asarray(z_alone)[keep]
    c = dy.imag / (2 * math.pi * f[keep])
    if not np.all(np.isfinite(c)) or np.mean(c) < -1e-15:
        raise spice.SimulationError("filter: the loads take capacitance away from vctrl")
    return float(np.mean(c))


def fit_filter(f, z):
    """R1, C1, C2 of Z = 1/(s C2 + s C1/(1 + s R1 C1)) from samples z(f): least squares of
    Y (1 + s a) = s b + s^2 c, linear in (a, b, c); C2 = c/a, C1 = b - C2, R1 = a/C1."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.size < 4 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise spice.SimulationError("filter fit: too few or bad impedance samples")
    s = 2j * math.pi * f
    y = 1.0 / z
    # Y = -a s Y + b s + c s^2, each row scaled by 1/|Y| so every frequency weighs alike
    m = np.column_stack([-s * y, s, s ** 2]) / np.abs(y)[:, None]
    rhs = y / np.abs(y)
    mr = np.vstack([m.real, m.imag])
    rr = np.concatenate([rhs.real, rhs.imag])
    scale = np.array([1e-7, 1e-10, 1e-17])      # a ~ 400 ns, b ~ 55 pF, c ~ 1e-18 s F
    sol, *_ = np.linalg.lstsq(mr * scale, rr, rcond=None)
    a, b, c = sol * scale
    if not (a > 0 and b > 0 and c > 0):
        raise spice.SimulationError(f"filter fit: no positive solution ({a}, {b}, {c})")
    c2 = c / a
    c1 = b - c2
    r1 = a / c1
    if not (c1 > 0 and r1 > 0):
        raise spice.SimulationError("filter fit: C1 or R1 not positive")
    resid = np.max(np.abs(1.0 / (s * c2 + s * c1 / (1 + s * r1 * c1)) / z - 1))
    if resid > 0.02:
        raise spice.SimulationError(f"filter fit: the model misses the impedance by "
                                    f"{resid * 100:.1f} %")
    return float(r1), float(c1), float(c2)


# ---- 5. hold preset ----------------------------------------------------------------------------------
def hold_deck(env):
    """Two qclk_lpf on one hold: an operating point with hold high (the preset's voltage), then
    a transient from each filter's vctrl and C1 plate at one start (HOLD_START_V, inside the
    control range, and vdd, the power-up state: the capacitors return to vdd) with hold low at
    its operating point, hold rising at HOLD_RISE_S (the preset switched on, as the logic's
    PRESET state does)."""
    vdd = env["vdd"]
    text = "qclk model bench: hold preset\n" + decks.header(env)
    text += (f"Vdd vdd 0 {vdd:.4f}\nVhold hold 0 dc {vdd:.4f} pwl(0 0 {HOLD_RISE_S:.3e} 0 "
             f"{HOLD_RISE_S + 50e-12:.3e} {vdd:.4f})\n")
    text += "Xlpf vctrl hold vdd 0 qclk_lpf\nXlpfu vctrlu hold vdd 0 qclk_lpf\n"
    # the operating point takes the sources' dc values (hold high, no .ic); the transient starts
    # from its own operating point at t = 0 (hold low), with vctrl and nc1 held there by .ic
    text += (f".ic v(vctrl)={HOLD_START_V} v(xlpf.nc1)={HOLD_START_V} "
             f"v(vctrlu)={vdd:.4f} v(xlpfu.nc1)={vdd:.4f}\n")
    text += ".options method=trap\n.control\n" + spice.control_header()
    text += "op\nprint v(vctrl) > hold_op.txt\n"
    text += (f"tran 2e-9 {HOLD_STOP:.3e} 0 5e-9\n"
             "wrdata hold_tran.txt v(vctrl) v(xlpf.nc1) v(vctrlu)\n")
    text += ".endc\n.end\n"
    return text


def hold_time_constant(t, v, hv, t_start, v_start, band=0.01):
    """(t10, tau): the time from t_start until v comes within `band` of hv for good, and the
    single-pole time constant that gives it from v_start. Fails when v never stays within the
    band, does not start outside it, or comes within it before t_start."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 3 or t.size != v.size or not np.all(np.isfinite(v)):
        raise spice.SimulationError("hold: no usable transient of vctrl")
    if not abs(v_start - hv) > band:
        raise spice.SimulationError("hold: the start lies within the band of the preset")
    far = np.nonzero(np.abs(v - hv) > band)[0]
    if far.size == 0 or far[-1] >= len(t) - 1:
        raise spice.SimulationError("hold: vctrl does not come within 10 mV of the preset")
    t10 = float(t[far[-1] + 1]) - t_start
    if not t10 > 0:
        raise spice.SimulationError("hold: vctrl came within the band before hold rose")
    return t10, t10 / math.log(abs(hv - v_start) / band)


def hold_preset(env):
    """The preset's voltage and the time constant of its approach: the slower of the starts
    from HOLD_START_V and from vdd."""
    vdd = env["vdd"]
    spice.run(hold_deck(env), env["dir"], "hold", expect=["hold_op.txt", "hold_tran.txt"])
    m = re.search(r"v\(vctrl\)\s*=\s*(\S+)", (env["dir"] / "hold_op.txt").read_text())
    if not m:
        raise spice.SimulationError("hold: no operating point of vctrl")
    hv = float(m.group(1))
    d = spice.read_wrdata(env["dir"] / "hold_tran.txt")
    out = []
    for col, v0 in (("v(vctrl)", HOLD_START_V), ("v(vctrlu)", vdd)):
        if col not in d:
            raise spice.SimulationError(f"hold: no column {col}")
        if abs(d[col][0] - v0) > 0.01:
            raise spice.SimulationError(f"hold: {col} starts at {d[col][0]:.3f} V, not {v0:.3f} V")
        t10, tau = hold_time_constant(d["time"], d[col], hv, HOLD_RISE_S, v0)
        log(f"hold preset {hv:.4f} V, within 10 mV after {t10 * 1e6:.3f} us from {v0:.2f} V "
            f"(time constant {tau * 1e9:.0f} ns)")
        out.append(tau)
    return hv, max(out)


# ---- all ------------------------------------------------------------------------------------------
def measure(env, ring_start_s=0.1e-6):
    """Every block parameter at the corner: a qclk_model.params.LoopParams (and the time each
    part took, in seconds of this process's wall clock)."""
    import sys
    sys.path.insert(0, str(decks.ROOT))
    from qclk_model.params import LoopParams
    times = {}
    t0 = time.time()
    r1, c1, c2, c2l = filter_ac(env)
    times["filter"] = time.time() - t0
    t0 = time.time()
    hv, tau = hold_preset(env)
    times["hold"] = time.time() - t0
    t0 = time.time()
    icp_up, icp_dn, vlo, vhi, _ = pump_dc(env)
    times["pump"] = time.time() - t0
    t0 = time.time()
    gain, off, pfd_delay, reset, _ = pfd_gain(env, 0.5 * (icp_up[PD_CODE] + icp_dn[PD_CODE]))
    times["pfd"] = time.time() - t0
    t0 = time.time()
    table, kvco, div_delay = tuning(env)
    times["tuning"] = time.time() - t0
    log(f"divider delay (stage 2's crossing to fb) {div_delay * 1e12:.0f} ps")
    p = LoopParams(
        corner=env["corner"], vdd=env["vdd"], temp_c=env["temp"], f_ref=F_REF, tuning=table,
        kvco=kvco, icp_up=icp_up, icp_dn=icp_dn, pd_gain=gain, pd_gain_code=PD_CODE,
        static_offset_s=off, r1=r1, c1=c1, c2=c2l, div_delay_s=div_delay,
        pfd_delay_s=pfd_delay, reset_delay_s=reset, hold_v=hv, hold_tau_s=tau,
        vctrl_lo=vlo, vctrl_hi=vhi, ring_start_s=ring_start_s,
        source=(f"bench model, qclk_decks/blockparams.py, corner {env['corner']} "
                f"({env['vdd']} V, {env['temp']:g} C), {decks.netlist_source(env)}; "
                f"C2 includes the pump's and the bias's capacitance on vctrl (filter alone: "
                f"{c2 * 1e12:.3f} pF); ring_start_s is an upper bound, not simulated here"))
    return p, times
