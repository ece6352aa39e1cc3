"""Bench `ring`: the ring oscillator and its bias, band sweep, supply sensitivity and start-up.

Run by signoff as a command bench (cells qclk_ring, qclk_bias, qclk_d2s) at one corner. The
decks include $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the cells).

Circuit (as in qclk_core): qclk_bias drives qclk_ring; each ring stage output pair drives the next
stage and one qclk_d2s (I on s1, feedback on s2, Q on s3, dummy on s4), every converter's trims at
mid-code (xt4 = dt4 = vdd, the rest vss) and its output loaded with 20 fF. vctrl comes from a
source referenced to vdd (vctrl = vdd - offset, as the loop filter holds it) through a kit
resistor (res_high_po, about 9.6 kohm). The ring and the bias have their own 0 V supply sources
for their currents.

1. Band sweep: every band 0..7 at SWEEP_POINTS control voltages from VCTRL_MIN up to
   vdd - VCTRL_BELOW_VDD_MAX (the pump's compliance), each from the operating point with a
   20 uA, 100 ps current kick into s1p (the simulated devices are silent, so a perfectly
   symmetric ring would sit at its balance point), run SWEEP_STOP at a fixed maximum step; the
   frequency is taken from the crossings of s1p - s1n after SETTLE. A point counts only if the
   differential swing is at least MIN_SWING and the same in both halves of the window.
2. Supply sensitivity: every sweep point whose frequency lies in 400-700 MHz is run again at
   vdd -1 % and +1 % with the same offset of vctrl below vdd;
   sensitivity = (f(+1 %) - f(-1 %)) / f(nominal) / 2 %, in %/%.
3. Start-up: from the power-down state (en low: vbn at vss, vbp at vdd), en rises at EN_RISE;
   start time = time from en rising until the envelope of |s1p - s1n| (its maximum over each
   5 ns window) stays at or above 90 % of the settled swing. Run at the lowest band at the slow
   end (the smallest currents, the slowest start) and at the highest band at the fast end. A
   seeded Gaussian current (trrandom, 0.2 uA rms) into s1p stands in for device noise.

Figures (name = number): fmin_mhz (band 0 at the slow end), fmax_mhz (band 7 at the fast end),
overlap_min_pct (smallest overlap of adjacent bands: band k's highest frequency minus band
k+1's lowest, as a share of the middle of that overlap), vsup_pct_per_pct (largest magnitude over
bands and 400-700 MHz points), start_us; and, for information, per band fmin/fmax, KVCO at
700 MHz and 400 MHz (secant over the sweep points around it), the bias voltages and supply
currents at the point nearest 700 MHz. The tuning table goes to ring_tuning.csv in SIGNOFF_DIR.
Any failed simulation, missing output or unmeasurable figure exits non-zero.
"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

VCTRL_MIN = 0.5              # V, fast end of the usable control range
VCTRL_BELOW_VDD_MAX = 0.6    # V, slow end: vctrl = vdd - this (the pump's compliance)
SWEEP_POINTS = 7             # control voltages per band
SWEEP_STOP = 40e-9           # s, run length of a sweep point
SETTLE = 15e-9               # s, frequency measured after this
STEP = 10e-12                # s, maximum time step (50 a cycle up to 2 GHz)
MIN_SWING = 0.3              # V, smallest peak differential swing that counts as running
F_LO, F_HI = 400e6, 700e6    # the band of output frequencies the supply row is judged over
VSUP_STEP = 0.01             # relative supply step
EN_RISE = 5e-9               # s, en rises here in the start-up runs
START_STOP = 250e-9          # s, start-up run length
START_STEP = 20e-12          # s, its maximum time step
ENV_WINDOW = 5e-9            # s, envelope window of the start-up measurement
VCTRL_R_LEN = 10.0           # um, length of the 0.35 um res_high_po in series with vctrl
D2S_LOAD = 20e-15            # F, load on each converter output
KICK = "Ikick s1p 0 pulse(0 20u 0.2n 20p 20p 100p 1)\n"
NOISE = "Inoise s1p 0 dc 0 trrandom(2 50p 0 0.2u 0)\n"
NODES = ["v(s1p)", "v(s1n)", "i(vring)", "i(vbias)", "i(vd2s)", "v(vbn)", "v(vbp)", "v(vctrl)"]


def circuit(env, band):
    """The bench circuit; .param vddb (supply), voff (vctrl below vdd), ten (en rise, or 0)."""
    mid = "vss vss vss vss vdd"
    text = decks.header(env)
    text += ".param vddb={:.5f} voff=0.6 ten=0\n".format(env["vdd"])
    text += "Vdd vdd 0 {vddb}\nVss vss 0 0\n"
    text += "Vring vddr vdd 0\nVbias vddi vdd 0\nVd2s vddc vdd 0\n"
    # vctrl: a source referenced to vdd, through a kit resistor (body on vdd, as the filter's)
    text += "Vctl vctls vdd {-voff}\n"
    text += (f"Xrctl vctls vctrl vdd sky130_fd_pr__res_high_po w=0.35 l={VCTRL_R_LEN:g}\n")
    text += (f"Ven en 0 pwl(0 {{(1-ten)*vddb}} {EN_RISE:.4e} {{(1-ten)*vddb}} "
             f"{EN_RISE + 50e-12:.4e} {{vddb}})\n")
    text += "".join(f"Vband{k} band{k} 0 {{{(band >> k) & 1}*vddb}}\n" for k in range(3))
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vddi vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vddr vss qclk_ring\n"
             f"Xd2si s1p s1n {mid} {mid} i vddc vss qclk_d2s\n"
             f"Xd2sf s2p s2n {mid} {mid} fbclk vddc vss qclk_d2s\n"
             f"Xd2sq s3p s3n {mid} {mid} q vddc vss qclk_d2s\n"
             f"Xd2sd s4p s4n {mid} {mid} dum vddc vss qclk_d2s\n")
    text += "".join(f"Cl{n} {n} 0 {D2S_LOAD:.3e}\n" for n in ("i", "fbclk", "q", "dum"))
    return text


def sweep_deck(env, band, runs, t_stop, step, extra):
    """One deck for one band; runs: list of (tag, vddb, voff, ten)."""
    text = f"qclk ring bench, band {band}\n" + circuit(env, band) + extra
    text += ".control\n" + spice.control_header() + "set rndseed=7\n"
    for tag, vddb, voff, ten in runs:
        text += f"alterparam vddb={vddb:.6f}\nalterparam voff={voff:.6f}\nalterparam ten={ten}\n"
        text += "reset\n"
        text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
        text += f"wrdata {tag}.txt " + " ".join(NODES) + "\n"
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


def measure(data, t_from):
    """Frequency (Hz) of s1p - s1n after t_from, and the run's mean currents and voltages.

    Raises MeasurementError where the ring does not run at full swing.
    """
    t = data["time"]
    d = data["v(s1p)"] - data["v(s1n)"]
    keep = t >= t_from
    if not np.any(keep):
        raise wave.MeasurementError("no samples after the settling time")
    tk, dk = t[keep], d[keep]
    half = tk < 0.5 * (tk[0] + tk[-1])
    a1 = 0.5 * (dk[half].max() - dk[half].min())
    a2 = 0.5 * (dk[~half].max() - dk[~half].min())
    if min(a1, a2) < MIN_SWING or abs(a1 - a2) > 0.05 * max(a1, a2):
        raise wave.MeasurementError(f"ring not running at a settled full swing ({a1:.3f}, {a2:.3f} V)")
    edges = wave.window(wave.diff_crossings(t, data["v(s1p)"], data["v(s1n)"], "rise"), t_from)
    f = wave.frequency(edges, min_cycles=4)
    mean = {k: float(np.mean(data[k][keep])) for k in NODES[2:]}
    return f, a2, mean


def envelope_start(data, t_rise):
    """Time from t_rise until the envelope of |s1p - s1n| stays at 90 % of its settled value."""
    t = data["time"]
    d = np.abs(data["v(s1p)"] - data["v(s1n)"])
    t_end = t[-1]
    settled = d[t >= t_end - 4 * ENV_WINDOW].max()
    if settled < MIN_SWING:
        raise wave.MeasurementError(f"ring not running at the end of the start-up run ({settled:.3f} V)")
    starts = np.arange(t_rise, t_end - ENV_WINDOW, ENV_WINDOW / 4)
    env = np.array([d[(t >= s) & (t < s + ENV_WINDOW)].max() for s in starts])
    low = np.nonzero(env < 0.9 * settled)[0]
    if low.size and low[-1] >= starts.size - 4:
        raise wave.MeasurementError("the swing is still growing at the end of the start-up run")
    t_full = starts[low[-1] + 1] + ENV_WINDOW if low.size else t_rise
    return t_full - t_rise


def kvco_at(v, f, target):
    """Secant slope (Hz/V, negative: f falls as vctrl rises) between the points around target."""
    for k in range(len(v) - 1):
        lo, hi = sorted((f[k], f[k + 1]))
        if lo <= target <= hi:
            return (f[k + 1] - f[k]) / (v[k + 1] - v[k])
    return None


def main():
    env = spice.corner_env()
    work = env["dir"]
    vdd = env["vdd"]
    vmax = vdd - VCTRL_BELOW_VDD_MAX
    vgrid = np.linspace(VCTRL_MIN, vmax, SWEEP_POINTS)
    bands = range(8)
    table = {}        # band -> list of (vctrl, f, swing, means)

    # 1. band sweep
    for b in bands:
        runs = [(f"sw_b{b}_{k}", vdd, vdd - v, 0) for k, v in enumerate(vgrid)]
        spice.run(sweep_deck(env, b, runs, SWEEP_STOP, STEP, KICK), work, f"sweep_b{b}",
                  expect=[r[0] + ".txt" for r in runs])
        rows = []
        for (tag, _, _, _), v in zip(runs, vgrid):
            data = spice.read_wrdata(work / f"{tag}.txt")
            try:
                f, sw, mean = measure(data, SETTLE)
            except wave.MeasurementError as exc:
                raise spice.SimulationError(f"band {b}, vctrl {v:.3f} V: {exc}") from exc
            rows.append((float(v), f, sw, mean))
        table[b] = rows

    with open(work / "ring_tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "band", "vctrl_v", "f_mhz", "swing_v", "iring_ua", "ibias_ua",
                    "id2s_ua", "vbn_v", "vbp_v"])
        for b in bands:
            for v, f, sw, m in table[b]:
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
    overlaps = []
    for b in range(7):
        hi, lo = fmaxs[b], fmins[b + 1]
        overlaps.append(100.0 * (hi - lo) / (0.5 * (hi + lo)))
        spice.figure(f"overlap_b{b}_b{b + 1}_pct", overlaps[-1])
    spice.figure("overlap_min_pct", min(overlaps))

    for target, name in ((700e6, "700"), (400e6, "400")):
        for b in bands:
            v = [r[0] for r in table[b]]
            f = [r[1] for r in table[b]]
            k = kvco_at(v, f, target)
            if k is not None:
                spice.figure(f"kvco_b{b}_at{name}_mhz_per_v", abs(k) / 1e6)

    # operating point nearest 700 MHz over all bands
    best = min(((abs(r[1] - 700e6), b, r) for b in bands for r in table[b]), key=lambda x: x[0])
    _, b7, r7 = best
    spice.figure("op700_band", b7)
    spice.figure("op700_vctrl_v", r7[0])
    spice.figure("op700_f_mhz", r7[1] / 1e6)
    spice.figure("op700_vbn_v", r7[3]["v(vbn)"])
    spice.figure("op700_vbp_v", r7[3]["v(vbp)"])
    spice.figure("op700_iring_ua", -r7[3]["i(vring)"] * 1e6)
    spice.figure("op700_ibias_ua", -r7[3]["i(vbias)"] * 1e6)

    # 2. supply sensitivity
    worst = None
    for b in bands:
        pts = [r for r in table[b] if F_LO <= r[1] <= F_HI]
        if not pts:
            continue
        runs = []
        for k, r in enumerate(pts):
            off = vdd - r[0]
            for s, sign in (("m", -1), ("p", 1)):
                runs.append((f"vs_b{b}_{k}{s}", vdd * (1 + sign * VSUP_STEP), off, 0))
        spice.run(sweep_deck(env, b, runs, SWEEP_STOP, STEP, KICK), work, f"vsup_b{b}",
                  expect=[r[0] + ".txt" for r in runs])
        for k, r in enumerate(pts):
            fm, _, _ = measure(spice.read_wrdata(work / f"vs_b{b}_{k}m.txt"), SETTLE)
            fp, _, _ = measure(spice.read_wrdata(work / f"vs_b{b}_{k}p.txt"), SETTLE)
            sens = (fp - fm) / r[1] / (2 * VSUP_STEP)
            spice.figure(f"vsup_b{b}_{r[0]:.3f}v_pct_per_pct", sens)
            if worst is None or abs(sens) > abs(worst):
                worst = sens
    if worst is None:
        raise spice.SimulationError("no sweep point lies in 400-700 MHz: supply row not measurable")
    spice.figure("vsup_pct_per_pct", abs(worst))

    # 3. start-up from the power-down state
    starts = []
    for b, v in ((0, vmax), (7, VCTRL_MIN)):
        tag = f"start_b{b}"
        spice.run(sweep_deck(env, b, [(tag, vdd, vdd - v, 1)], START_STOP, START_STEP, NOISE),
                  work, f"start_b{b}", expect=[tag + ".txt"])
        data = spice.read_wrdata(work / f"{tag}.txt")
        if data["v(vbn)"][data["time"] < EN_RISE].max() > 0.05:
            raise spice.SimulationError("vbn is not at vss while en is low")
        try:
            ts = envelope_start(data, EN_RISE)
        except wave.MeasurementError as exc:
            raise spice.SimulationError(f"start-up, band {b}: {exc}") from exc
        spice.figure(f"start_b{b}_us", ts * 1e6)
        starts.append(ts)
    spice.figure("start_us", max(starts) * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
