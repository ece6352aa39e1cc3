#!/usr/bin/env python3
"""Behavioural loop scaffold of qclk (not part of the IP): chooses the loop filter and the pump codes.

Run from the repository root:   python3 benches/scaffold/scaffold.py [--no-sim] [--curve FILE]

1. Continuous-time type-II third-order charge-pump loop (s domain): pump Icp into a filter returned
   to vdd (R in series with C1, C2 in parallel), VCO gain Kvco (Hz/V), divider N:
       Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
       G(s) = Icp Kvco Z(s) / (N s)            (phase in cycles or radians alike)
   The phase margin peaks at wc = sqrt(wz wp), wz = 1/(R C1), wp = wz (1 + b), b = C1/C2:
       PMmax = atan(sqrt(1 + b)) - atan(1/sqrt(1 + b))
       |G(j wc)| = 1  <=>  wc^2 = Icp Kvco sqrt(1 + b) / (N (C1 + C2)),   R = sqrt(1 + b) / (wc C1)
2. Sampled loop (F. M. Gardner, Charge-Pump Phase-Lock Loops, IEEE Transactions on Communications,
   November 1980): the pump delivers one charge packet Icp T e/(2 pi) per reference period T; with
   the packet as an impulse at the reference edge and the phase sampled just before the next edge,
       L(z) = T C Ad (z I - Ad)^-1 B,   Ad = expm(A T),  (A, B, C) a state-space form of G(s),
   which for C2 = 0 gives Gardner's stability limit wn^2 < wi^2 / (pi (pi + wi R C1)), wi = 2 pi/T.
   Phase margin and -3 dB bandwidth are taken on L(z) and on H = L/(1 + L) too; stability from the
   eigenvalues of Ad (I - T B C).
3. The ngspice bench benches/scaffold/loop_behav.sp (ideal PFD with reset delay, ideal pump,
   the filter, behavioural VCO and divider) takes a 1 ns reference phase step at 700 MHz (N = 7)
   and at 400 MHz (N = 4); the reference-to-feedback offset is measured at every reference edge and
   its settling time (offset moving under 10 ps peak-to-peak until the end of the run) is printed
   and compared with the sampled model's step response.

Oscillator gain: from the ring's first tuning curve (qclk_ring and qclk_bias, first version, tt,
1.8 V, 25 C, schematic with estimated wire loads; band, vctrl, MHz).  Its local slopes at each output
frequency, over the bands that reach it, are typed in KVCO_BANDS below; --curve FILE recomputes them
from a file of the same format.  Until that curve existed the design assumed 1 GHz/V at 700 MHz
and 0.8 GHz/V at 400 MHz (ASSUMED_KVCO).
"""

import argparse
import math
import os

# one thread for the linear algebra too (the machine is shared)
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
import re
import sys
import tempfile

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq
from scipy.signal import tf2ss

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))
from qclk_meas import spice  # noqa: E402

DECK = os.path.join(HERE, "loop_behav.sp")

FREF = 100e6
T = 1.0 / FREF
VDD = 1.8
RATIOS = (4, 5, 6, 7)
ICP_UNIT = 10e-6 / 4          # pump law: Icp = 10 uA * (1 + code) / 4, code 0..15
CODES = range(16)
C_TOTAL_MAX = 60e-12          # MIM area budget for C1 + C2

# design targets
PM_TARGET_S = 62.0            # deg, continuous loop at the phase peak: about 2 deg go to sampling
BW_TARGET = 2.5e6             # Hz, closed-loop -3 dB
C_TOTAL = 55e-12              # F, C1 + C2: 5 pF under the budget for the wiring and the pump's and
                              # the bias input's capacitance on vctrl, which adds to C2

# Kvco (Hz/V) per output frequency: (band, vctrl at that frequency, local slope), from the ring's
# tuning curve at tt (quadratic fit through the three nearest points of each band): the ring and
# bias whose feedback replica carries a resistor beside its load (analog/qclk_bias.spice), each
# ring output loaded by the real qclk_d2s, 0.1 V steps of vctrl.
KVCO_BANDS = {
    400e6: [(0, 0.860, 0.611e9), (1, 0.915, 0.608e9), (2, 0.979, 0.598e9), (3, 1.056, 0.574e9),
            (4, 1.147, 0.568e9)],
    500e6: [(0, 0.707, 0.708e9), (1, 0.766, 0.722e9), (2, 0.830, 0.732e9), (3, 0.901, 0.734e9),
            (4, 0.988, 0.717e9), (5, 1.097, 0.693e9)],
    600e6: [(0, 0.574, 0.789e9), (1, 0.635, 0.810e9), (2, 0.701, 0.833e9), (3, 0.776, 0.853e9),
            (4, 0.863, 0.865e9), (5, 0.967, 0.851e9), (6, 1.103, 0.822e9)],
    700e6: [(1, 0.517, 0.888e9), (2, 0.587, 0.916e9), (3, 0.666, 0.948e9), (4, 0.754, 0.979e9),
            (5, 0.859, 0.999e9), (6, 0.991, 0.975e9), (7, 1.178, 0.967e9)],
}
KVCO_SOURCE = ("the ring's tuning curve (qclk_ring + qclk_bias with the replica resistor, tt 1.8 V "
               "25 C, schematic with estimated wire loads, real converters as loads)")
ASSUMED_KVCO = {700e6: 1.0e9, 400e6: 0.8e9}


def kvco_from_curve(path):
    """Recompute KVCO_BANDS from a curve file: lines 'band vctrl_V f_MHz' (nan: no oscillation)."""
    rows = []
    with open(path) as f:
        for line in f:
            line = line.split("#")[0].split()
            if len(line) == 3:
                rows.append([float(x) for x in line])
    d = np.array(rows)
    if d.ndim != 2 or d.shape[0] < 3:
        raise ValueError("%s: no curve rows" % path)
    out = {}
    for n in RATIOS:
        f = n * FREF
        lst = []
        for band in sorted(set(d[:, 0].astype(int))):
            r = d[(d[:, 0] == band) & np.isfinite(d[:, 2])]
            if len(r) < 3:
                continue
            v, fr = r[:, 1], r[:, 2] * 1e6
            if not fr.min() <= f <= fr.max():
                continue
            order = np.argsort(fr)
            vi = float(np.interp(f, fr[order], v[order]))
            j = np.argsort(np.abs(v - vi))[:3]
            p = np.polyfit(v[j], fr[j], 2)
            lst.append((band, vi, float(-(2 * p[0] * vi + p[1]))))
        if not lst:
            raise ValueError("%s: no band reaches %g MHz" % (path, f / 1e6))
        out[f] = lst
    return out


# ----------------------------------------------------------------------------------------------
# loop functions
# ----------------------------------------------------------------------------------------------
class Loop:
    def __init__(self, icp, kvco, n, r, c1, c2):
        self.icp, self.kvco, self.n, self.r, self.c1, self.c2 = icp, kvco, n, r, c1, c2
        ct = c1 + c2
        self.tz = r * c1
        self.tp = r * c1 * c2 / ct
        k0 = icp * kvco / n / ct
        A, B, C, D = tf2ss([k0 * self.tz, k0], [self.tp, 1.0, 0.0, 0.0])
        self.A, self.B, self.C = A, B.reshape(-1), C.reshape(-1)
        self.Ad = expm(A * T)

    def G(self, w):
        s = 1j * np.asarray(w, dtype=float)
        z = (1 + s * self.tz) / (s * (self.c1 + self.c2) * (1 + s * self.tp))
        return self.icp * self.kvco * z / (self.n * s)

    def L(self, w):
        w = np.atleast_1d(np.asarray(w, dtype=float))
        out = np.empty(len(w), dtype=complex)
        adb = self.Ad @ self.B
        for i, wi in enumerate(w):
            z = np.exp(1j * wi * T)
            out[i] = T * self.C @ np.linalg.solve(z * np.eye(3) - self.Ad, adb)
        return out

    def stable_z(self):
        acl = self.Ad @ (np.eye(3) - T * np.outer(self.B, self.C))
        return float(np.max(np.abs(np.linalg.eigvals(acl))))

    @staticmethod
    def _cross(fun, lo, hi, n=400):
        """First w in [lo, hi] (log grid, then brentq) where fun changes sign from + to -."""
        ws = np.logspace(math.log10(lo), math.log10(hi), n)
        v = np.array([fun(w) for w in ws])
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
        if len(k) == 0:
            return None
        return brentq(fun, ws[k[0]], ws[k[0] + 1], xtol=1e-6 * ws[k[0]])

    def metrics(self):
        """fc, PM and closed-loop -3 dB bandwidth, continuous and sampled (Hz, deg)."""
        wmax_z = 0.999 * math.pi / T
        out = {}
        wc = self._cross(lambda w: abs(self.G(w)) - 1.0, 2 * math.pi * 1e3, 2 * math.pi * 1e9)
        out["fc_s"] = wc / (2 * math.pi)
        out["pm_s"] = 180.0 + math.degrees(np.angle(self.G(wc)))
        hs = lambda w: abs(self.G(w) / (1 + self.G(w))) - 1 / math.sqrt(2)
        out["bw_s"] = self._cross(hs, wc / 10, 2 * math.pi * 1e9) / (2 * math.pi)
        wcz = self._cross(lambda w: abs(self.L(w)[0]) - 1.0, 2 * math.pi * 1e3, wmax_z)
        if wcz is None:
            out["fc_z"] = out["pm_z"] = out["bw_z"] = float("nan")
        else:
            out["fc_z"] = wcz / (2 * math.pi)
            out["pm_z"] = 180.0 + math.degrees(np.angle(self.L(wcz)[0]))
            hz = lambda w: abs(self.L(w)[0] / (1 + self.L(w)[0])) - 1 / math.sqrt(2)
            bz = self._cross(hz, wcz / 10, wmax_z)
            out["bw_z"] = bz / (2 * math.pi) if bz else float("nan")
        out["rho"] = self.stable_z()
        # Gardner's second-order limit (C2 = 0) for this R, C1: wn^2 / limit (< 1 is stable)
        wn2 = self.icp * self.kvco / (self.n * self.c1)
        wi = 2 * math.pi / T
        out["gardner"] = wn2 / (wi ** 2 / (math.pi * (math.pi + wi * self.r * self.c1)))
        return out

    def step_z(self, e0, nedges):
        """Sampled response to a reference phase step of e0 cycles at edge 0: the error e[n]
        (reference phase minus feedback phase, cycles) at each reference edge."""
        x = np.zeros(3)
        e = np.empty(nedges)
        for k in range(nedges):
            e[k] = e0 - self.C @ x
            x = self.Ad @ (x + self.B * T * e[k])
        return e


def icp_of(code):
    return ICP_UNIT * (1 + code)


def b_for_pm(pm_deg):
    """C1/C2 whose phase peak is pm_deg: tan PM = (x - 1)/(2 sqrt x), x = 1 + b."""
    t = math.tan(math.radians(pm_deg))
    sx = t + math.sqrt(t * t + 1)
    return sx * sx - 1


def kvco_nominal(bands):
    """Geometric middle of the band spread at one frequency (min, nominal, max)."""
    ks = [k for _, _, k in bands]
    return min(ks), math.sqrt(min(ks) * max(ks)), max(ks)


# ----------------------------------------------------------------------------------------------
def design(kv_bands):
    b = b_for_pm(PM_TARGET_S)
    c2 = round(C_TOTAL / (1 + b) * 1e13) / 1e13          # 0.1 pF grid
    c1 = round((C_TOTAL - c2) * 1e13) / 1e13
    ct = c1 + c2
    b = c1 / c2
    # closed-loop bandwidth over crossover for this b (a normalised loop at its phase peak)
    probe = Loop(1e-5, 1e9, 7, 1.0, c1, c2)
    wc_probe = math.sqrt(1e-5 * 1e9 * math.sqrt(1 + b) / (7 * ct))
    probe = Loop(1e-5, 1e9, 7, math.sqrt(1 + b) / (wc_probe * c1), c1, c2)
    m = probe.metrics()
    ratio = m["bw_s"] / m["fc_s"]
    # codes: per ratio, the code nearest (in ratio) to the pump current that puts the closed-loop
    # bandwidth at the target with the design Kvco
    wc_t = 2 * math.pi * BW_TARGET / ratio
    codes, wcs = {}, []
    for n in RATIOS:
        kmin, knom, kmax = kvco_nominal(kv_bands[n * FREF])
        icp_exact = n * wc_t ** 2 * ct / (knom * math.sqrt(1 + b))
        code = min(CODES, key=lambda c: abs(math.log(icp_of(c) / icp_exact)))
        codes[n] = code
        wcs.append(math.sqrt(icp_of(code) * knom * math.sqrt(1 + b) / (n * ct)))
    # R puts the phase peak at the geometric mean of the crossovers that the chosen codes give
    wc = math.exp(np.mean(np.log(wcs)))
    r = math.sqrt(1 + b) / (wc * c1)
    r = round(r / 50.0) * 50.0                             # 50 Ohm grid
    return {"b": b, "c1": c1, "c2": c2, "r": r, "wc": wc, "ratio": ratio, "codes": codes}


def evaluate(d, kv_bands):
    rows = []
    for n in RATIOS:
        kmin, knom, kmax = kvco_nominal(kv_bands[n * FREF])
        for label, k in (("min", kmin), ("nominal", knom), ("max", kmax)):
            lp = Loop(icp_of(d["codes"][n]), k, n, d["r"], d["c1"], d["c2"])
            m = lp.metrics()
            m.update({"n": n, "kvco": k, "case": label, "code": d["codes"][n]})
            rows.append(m)
    return rows


def kvco_scale_table(d, kv_bands):
    """Codes that hold the bandwidth if the oscillator gain moves (for instance after extraction):
    for each scale, the code whose continuous bandwidth is nearest the target, and its figures."""
    out = []
    for n in (7, 4):
        knom = kvco_nominal(kv_bands[n * FREF])[1]
        for sc in (0.45, 0.6, 0.8, 1.0, 1.25):
            best = None
            for code in CODES:
                lp = Loop(icp_of(code), sc * knom, n, d["r"], d["c1"], d["c2"])
                m = lp.metrics()
                err = abs(math.log(m["bw_s"] / BW_TARGET))
                if best is None or err < best[0]:
                    best = (err, code, m)
            out.append((n, sc, best[1], best[2]))
    return out


# ----------------------------------------------------------------------------------------------
# behavioural transient
# ----------------------------------------------------------------------------------------------
T_STEP_AT = 2e-6
T_AFTER = 5e-6
PH_STEP = 0.1          # cycles of the reference: 1 ns at 100 MHz


def run_behav(n, icp, kvco, d, workdir, tmax=20e-12):
    with open(DECK) as f:
        txt = f.read()
    vals = {"ndiv": n, "icp": icp, "kvco": kvco, "rf": d["r"], "cf1": d["c1"], "cf2": d["c2"],
            "phstep": PH_STEP, "tstepat": T_STEP_AT, "tstop": T_STEP_AT + T_AFTER, "tmax": tmax,
            "fref": FREF, "vddv": VDD}
    for k, v in vals.items():
        txt, cnt = re.subn(r"(?m)^\.param %s = .*$" % k, ".param %s = %.9g" % (k, v), txt)
        if cnt != 1:
            raise RuntimeError("loop_behav.sp: .param %s not found once" % k)
    name = "loop_behav_n%d" % n
    spice.run(txt, workdir, name, expect=["loop_behav.txt"])
    d = spice.read_wrdata(os.path.join(workdir, "loop_behav.txt"))
    cols = ["time", "v(phx)", "v(vctrl)", "v(up)", "v(dn)"]
    if any(c not in d for c in cols) or len(d["time"]) < 1000:
        raise spice.SimulationError("loop_behav.txt: columns or rows missing (N = %d)" % n)
    data = np.column_stack([d[c] for c in cols])
    vctrl0 = float(re.search(r"(?m)^\.param vctrl0 = (\S+)", txt).group(1))
    return data, vctrl0


def offsets(data, n):
    """Reference-to-feedback offset t_fb - t_ref (s) at each reference rising edge.  Reference
    edges are known exactly; a feedback edge is where the divided phase fref t - 0.25 + phx/N
    crosses an integer (the zero crossing of the sine inside fb's expression)."""
    t, phx = data[:, 0], data[:, 1]
    g = FREF * t - 0.25 + phx / n
    if np.any(np.diff(g) <= 0):
        raise RuntimeError("divided phase not increasing")
    ks = np.arange(int(math.ceil(g[0])) + 1, int(math.floor(g[-1])))
    tfb = np.interp(ks, g, t)
    tref = (ks + 0.25) / FREF
    tref = np.where(tref > T_STEP_AT, tref + PH_STEP / FREF, tref)
    return tref, tfb - tref


def settling(tref, off, band=10e-12):
    """First reference edge after the step from which the offset stays within a band of `band`
    peak-to-peak until the end of the run; returns (settling time after the step, final offset,
    p-p after settling) or None."""
    after = tref > T_STEP_AT
    ta, oa = tref[after], off[after]
    # running max/min from the end
    rmax = np.maximum.accumulate(oa[::-1])[::-1]
    rmin = np.minimum.accumulate(oa[::-1])[::-1]
    ok = np.nonzero(rmax - rmin < band)[0]
    if len(ok) == 0 or ta[-1] - ta[ok[0]] < 1e-6:
        return None
    k = ok[0]
    return ta[k] - T_STEP_AT, float(np.mean(oa[k:])), float(rmax[k] - rmin[k])


def settling_model(e, band=10e-12):
    off = e / FREF
    rmax = np.maximum.accumulate(off[::-1])[::-1]
    rmin = np.minimum.accumulate(off[::-1])[::-1]
    ok = np.nonzero(rmax - rmin < band)[0]
    return None if len(ok) == 0 else ok[0] * T


# ----------------------------------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="qclk behavioural loop scaffold")
    ap.add_argument("--no-sim", action="store_true", help="loop calculation only, no ngspice")
    ap.add_argument("--curve", help="ring tuning curve (band vctrl_V f_MHz) to take Kvco from")
    ap.add_argument("--keep", help="keep the ngspice decks and output in this folder")
    ap.add_argument("--tmax", type=float, default=20e-12, help="ngspice maximum step (s)")
    args = ap.parse_args(argv)

    kv = kvco_from_curve(args.curve) if args.curve else KVCO_BANDS
    src = args.curve if args.curve else KVCO_SOURCE
    print("Kvco source: %s" % src)
    for f in sorted(kv):
        kmin, knom, kmax = kvco_nominal(kv[f])
        print("  %3.0f MHz: bands %s, Kvco %.2f..%.2f GHz/V, design value %.2f GHz/V"
              % (f / 1e6, ",".join(str(b) for b, _, _ in kv[f]), kmin / 1e9, kmax / 1e9, knom / 1e9))
    print("  (assumed before the curve existed: %s)"
          % ", ".join("%.1f GHz/V at %.0f MHz" % (v / 1e9, f / 1e6) for f, v in ASSUMED_KVCO.items()))

    d = design(kv)
    print("\nFilter: R = %.0f Ohm, C1 = %.1f pF, C2 = %.2f pF (C1 + C2 = %.1f pF, budget %.0f pF), "
          "C1/C2 = %.2f" % (d["r"], d["c1"] * 1e12, d["c2"] * 1e12, (d["c1"] + d["c2"]) * 1e12,
                            C_TOTAL_MAX * 1e12, d["b"]))
    print("  zero fz = %.3f MHz, pole fp = %.3f MHz, design crossover %.3f MHz "
          "(bandwidth/crossover %.3f for this C1/C2; target bandwidth %.2f MHz)"
          % (1 / (2 * math.pi * d["r"] * d["c1"]) / 1e6,
             (d["c1"] + d["c2"]) / (2 * math.pi * d["r"] * d["c1"] * d["c2"]) / 1e6,
             d["wc"] / 2 / math.pi / 1e6, d["ratio"], BW_TARGET / 1e6))
    if d["c1"] + d["c2"] > C_TOTAL_MAX:
        print("  WARNING: C1 + C2 over the budget")

    rows = evaluate(d, kv)
    print("\nPer ratio (pump law Icp = 10 uA (1 + code)/4; s: continuous, z: sampled):")
    print("   N  fout  code  Icp(uA)  Kvco case     Kvco(GHz/V)  fc_s(MHz)  PM_s  BW_s(MHz)"
          "  fc_z(MHz)  PM_z  BW_z(MHz)  |eig|max  Gardner")
    for m in rows:
        print("  %2d  %4.0f   %2d   %5.1f   %-8s  %6.2f      %6.3f   %5.1f   %6.3f     %6.3f   "
              "%5.1f   %6.3f    %.4f   %.4f"
              % (m["n"], m["n"] * FREF / 1e6, m["code"], icp_of(m["code"]) * 1e6, m["case"],
                 m["kvco"] / 1e9, m["fc_s"] / 1e6, m["pm_s"], m["bw_s"] / 1e6, m["fc_z"] / 1e6,
                 m["pm_z"], m["bw_z"] / 1e6, m["rho"], m["gardner"]))
    bad = [m for m in rows if not (1e6 <= m["bw_z"] <= 5e6 and m["pm_z"] >= 50 and m["rho"] < 1)]
    print("  every band's Kvco: BW_z in 1..5 MHz, PM_z >= 50 deg, stable: %s"
          % ("yes" if not bad else "NO (%d rows)" % len(bad)))

    print("\nCode that holds the bandwidth nearest %.1f MHz if Kvco moves (design value x scale):"
          % (BW_TARGET / 1e6))
    print("   N  scale  code  Icp(uA)  BW_z(MHz)  PM_z")
    for n, sc, code, m in kvco_scale_table(d, kv):
        print("  %2d  %4.2f   %2d   %5.1f    %6.3f   %5.1f"
              % (n, sc, code, icp_of(code) * 1e6, m["bw_z"] / 1e6, m["pm_z"]))

    if args.no_sim:
        return 0
    print("\nBehavioural transient (benches/scaffold/loop_behav.sp, ngspice, trap, max step %.0f ps,"
          " %.1f us): 1 ns reference phase step at %.1f us" % (args.tmax * 1e12,
                                                                (T_STEP_AT + T_AFTER) * 1e6,
                                                                T_STEP_AT * 1e6))
    tmp = None
    if args.keep:
        os.makedirs(args.keep, exist_ok=True)
        work = args.keep
    else:
        tmp = tempfile.TemporaryDirectory(prefix="qclk_scaffold_")
        work = tmp.name
    status = 0
    for n in (7, 4):
        knom = kvco_nominal(kv[n * FREF])[1]
        code = d["codes"][n]
        data, vctrl0 = run_behav(n, icp_of(code), knom, d, work, args.tmax)
        tref, off = offsets(data, n)
        pre = off[(tref > T_STEP_AT - 0.5e-6) & (tref < T_STEP_AT)]
        st = settling(tref, off)
        lp = Loop(icp_of(code), knom, n, d["r"], d["c1"], d["c2"])
        nedge = int(round(T_AFTER * FREF)) - 2
        e = lp.step_z(-PH_STEP, nedge)
        tm = settling_model(e)
        after = tref > T_STEP_AT
        sim_off = off[after][:nedge]
        mod_off = e[:len(sim_off)] / FREF
        dev = np.max(np.abs(sim_off - mod_off))
        peak_sim = sim_off.max()
        vct = data[:, 2]
        print("  N = %d (%.0f MHz), code %d, Kvco %.2f GHz/V: offset before the step %+.2f ps "
              "(p-p %.2f ps)" % (n, n * FREF / 1e6, code, knom / 1e9, pre.mean() * 1e12,
                                 (pre.max() - pre.min()) * 1e12))
        if st is None:
            print("    did NOT settle to 10 ps p-p within the run")
            status = 1
        else:
            print("    settles to %.2f ps p-p (final offset %+.2f ps) %.3f us after the step; "
                  "sampled model %.3f us" % (st[2] * 1e12, st[1] * 1e12, st[0] * 1e6,
                                             tm * 1e6 if tm else float("nan")))
        print("    first offset %.1f ps, overshoot %+.1f ps; largest difference from the sampled "
              "model %.1f ps; vctrl %.4f -> %.4f V (range %.4f..%.4f)"
              % (sim_off[0] * 1e12, peak_sim * 1e12, dev * 1e12, vctrl0, vct[-1], vct.min(),
                 vct.max()))
    if tmp:
        tmp.cleanup()
    return status


if __name__ == "__main__":
    sys.exit(main())
