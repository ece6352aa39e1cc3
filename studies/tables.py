#!/usr/bin/env python3
"""Sizing tables of qclk, simulated on the SKY130 kit with ngspice.

Writes Markdown tables to docs/tables/ (or --out):

  gmid_<corner>.md      gm/ID tables of sky130_fd_pr__nfet_01v8, _nfet_01v8_lvt and _pfet_01v8 at
                        L = 0.15, 0.3, 0.5, 1.0 um, |VDS| = 0.9 V, VSB = 0, for corners tt (25 C),
                        ss (105 C), ff (-20 C): ID/W, VGS, gm/gds, fT, VDSsat.
  inverter_fo4.md       fan-out-of-4 delay and 20-80 % rise/fall of a static CMOS inverter
                        (Wn = 0.42..2 um, Wp = 2 Wn, L = 0.15 um) at tt, ss and ff.
  ring_stage_tt.md      differential symmetric-load stage (NMOS pair, diode PMOS parallel to a
                        PMOS biased at vbp, NMOS tail; widths in the ratios of J. G. Maneatis,
                        Precise Delay Generation Using Coupled Oscillators, section 3.3.1) in a
                        4-stage ring with one twist, for L = 0.15 and 0.3 um, at tt: frequency,
                        stage delay and swing on the symmetric-load locus (vbn from a half-stage
                        replica, so the low level sits at vbp) versus vbp, and versus a tail
                        current from a plain mirror at fixed vbp.

Every figure is a schematic-level device simulation: junction areas and perimeters from the
project's rule (ad = as = 0.29*W, pd = ps = 2*(W+0.29)), no extracted wiring; the ring stage carries
the estimated wire load named in its table.  The kit is loaded from the .param lines and the
continuous/*.spice includes that the corner's section of the kit's combined sky130.lib.spice lists
(only FETs are simulated here, so the legacy corner cells are left out).

Usage (from the repository root):   python3 studies/tables.py [--out docs/tables] [--only gmid,inv,ring]
One ngspice process at a time; every run is bounded by its sweep points or a fixed .tran stop time.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from qclk_meas import spice, wave  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT")
if not PDK_ROOT:
    sys.exit("tables.py: PDK_ROOT is not set (the folder that holds the SKY130 kit, sky130A)")
KIT_LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

# Corners of the project: (kit section, supply V, temperature C)
CORNERS = {"tt": ("tt", 1.80, 25.0), "ss": ("ss", 1.71, 105.0), "ff": ("ff", 1.89, -20.0)}

DEVICES = [  # (kit subcircuit, short name, polarity, lengths in um)
    ("sky130_fd_pr__nfet_01v8", "nfet_01v8", "n", (0.15, 0.3, 0.5, 1.0)),
    ("sky130_fd_pr__nfet_01v8_lvt", "nfet_01v8_lvt", "n", (0.15, 0.3, 0.5, 1.0)),
    ("sky130_fd_pr__pfet_01v8", "pfet_01v8", "p", (0.15, 0.3, 0.5, 1.0)),
]
GMID_TARGETS = (5, 8, 10, 12, 15, 18)
GMID_W = 5.0          # um, one finger, for the gm/ID sweeps
VDS_GMID = 0.9        # V, |VDS| of the gm/ID sweeps
VGS_STEP = 0.002      # V

INV_WN = (0.42, 0.65, 1.0, 1.5, 2.0)   # um
INV_WP_RATIO = 2.0
INV_L = 0.15

RING_L = (0.15, 0.3)
RING_WTAIL = 4.0                       # um: pair 2 x Wtail/2, loads 4 x Wtail/2 (section 3.3.1)
RING_CW = 5e-15                        # F per stage output in the current sweep (about 50 um of met1)
RING_CW_REPLICA = (5e-15, 20e-15)      # F per stage output in the replica-biased tuning curves
RING_VBP_REPLICA = {0.15: (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9),
                    0.3: (0.2, 0.3, 0.4, 0.5, 0.6, 0.7)}
RING_VBP_MIRROR = {0.15: (0.5, 0.7, 0.9), 0.3: (0.3, 0.5, 0.7)}
RING_ITAIL = (25e-6, 50e-6, 100e-6, 200e-6, 300e-6)
# two transient groups: (step, stop, measure from); the fast rings (L = 0.15 um, Cw = 5 fF) at
# 5 ps (about 60 points in the fastest cycle), the others at 10 ps for twice as long
RING_RUNS = {"fast": (5e-12, 20e-9, 6e-9), "slow": (10e-12, 40e-9, 10e-9)}


def ring_group(L, cw):
    return "fast" if (L == 0.15 and cw <= 5e-15) else "slow"

COMMAND = "python3 studies/tables.py"


# ----------------------------------------------------------------------------------------------
# kit and ngspice
# ----------------------------------------------------------------------------------------------
def kit_lines(section):
    """The .param lines and continuous/*.spice includes of one section of the combined library."""
    base = os.path.dirname(KIT_LIB)
    out, inside = [], False
    with open(KIT_LIB) as f:
        for raw in f:
            line = raw.strip()
            low = line.lower()
            if low.startswith(".lib ") and low.split()[1] == section:
                inside = True
                continue
            if not inside:
                continue
            if low.startswith(".endl"):
                break
            if low.startswith(".param"):
                out.append(line)
            elif low.startswith(".include") and "continuous/" in line:
                path = line.split(None, 1)[1].strip().strip('"').strip("'")
                out.append('.include "%s"' % os.path.join(base, path))
    if not any(l.startswith(".include") for l in out):
        raise RuntimeError("section %s not found in %s" % (section, KIT_LIB))
    return out


def header(corner):
    section, vdd, temp = CORNERS[corner]
    lines = ["* kit section %s, %.2f V, %g C" % (section, vdd, temp)]
    lines += kit_lines(section)
    lines.append(".temp %g" % temp)
    return "\n".join(lines) + "\n"


def run_ngspice(deck, workdir, name, expect):
    """One ngspice run through the project's runner (fails on a bad exit, a fatal log line or a
    missing output file)."""
    return spice.run(deck, workdir, name, expect=expect)


def read_wrdata(path, ncols):
    """A wrdata file (wr_singlescale, wr_vecnames) as (names, array) in the file's column order."""
    d = spice.read_wrdata(path)
    with open(path) as f:
        names = f.readline().split()
    if len(names) != ncols + 1:
        raise spice.SimulationError("%s: expected %d columns, got %d" % (path, ncols + 1,
                                                                          len(names)))
    data = np.column_stack([d[n] for n in names])
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise spice.SimulationError("%s: too few rows or non-finite samples" % path)
    return names, data


def mos(name, d, g, s, b, model, w, l, m=1):
    """A kit FET with the project's junction rule (contacted diffusion 0.29 um long)."""
    txt = ("%s %s %s %s %s %s w=%.4g l=%.4g ad=%.5g as=%.5g pd=%.5g ps=%.5g"
           % (name, d, g, s, b, model, w, l, 0.29 * w, 0.29 * w, 2 * (w + 0.29), 2 * (w + 0.29)))
    if m != 1:
        txt += " m=%d" % m
    return txt


def first_line(what, corner_text):
    return ("Generated by studies/tables.py (command `%s`, from the repository root) at %s; "
            "schematic-level device simulations on the SKY130 kit with ngspice; do not edit.\n"
            % (COMMAND, corner_text)) + "\n# %s\n\n" % what


# ----------------------------------------------------------------------------------------------
# gm/ID
# ----------------------------------------------------------------------------------------------
QTY = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat", "vth")


def gmid_sweeps(corner, workdir):
    """DC sweeps of every device and length; returns {(short, L): dict of arrays}."""
    vdd = 1.8  # only |VDS| = 0.9 and VSB = 0 matter; sources sit at these rails
    lines = ["* gm/ID sweeps, corner %s" % corner, header(corner)]
    lines += ["vdn dn 0 %g" % VDS_GMID, "vgn gn 0 0",
              "vsp sp 0 %g" % vdd, "vdp dp 0 %g" % (vdd - VDS_GMID), "vsgp sp gp 0"]
    inst = {}
    for model, short, pol, lengths in DEVICES:
        for i, L in enumerate(lengths):
            x = "x%s%d" % (short.replace("_", ""), i)
            if pol == "n":
                lines.append(mos(x, "dn", "gn", "0", "0", model, GMID_W, L))
            else:
                lines.append(mos(x, "dp", "gp", "sp", "sp", model, GMID_W, L))
            inst[(short, L)] = ("@m.%s.m%s" % (x, model), pol)
    nvecs = {"n": [], "p": []}
    for key, (dev, pol) in inst.items():
        nvecs[pol] += ["%s[%s]" % (dev, q) for q in QTY]
    lines += [".control", spice.control_header()]
    for pol, src in (("n", "vgn"), ("p", "vsgp")):
        lines.append("save " + " ".join(nvecs[pol]))
        lines.append("dc %s 0 1.8 %g" % (src, VGS_STEP))
        lines.append("wrdata gmid_%s.txt %s" % (pol, " ".join(nvecs[pol])))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir, "gmid_" + corner,
                ["gmid_n.txt", "gmid_p.txt"])
    out = {}
    for pol in ("n", "p"):
        names, data = read_wrdata(os.path.join(workdir, "gmid_%s.txt" % pol), len(nvecs[pol]))
        col = {n.lower(): i for i, n in enumerate(names)}
        for key, (dev, p) in inst.items():
            if p != pol:
                continue
            d = {"vgs": data[:, 0]}
            for q in QTY:
                d[q] = np.abs(data[:, col[("%s[%s]" % (dev, q)).lower()]])
            out[key] = d
    return out


def gmid_rows(d):
    """Interpolate the strong-inversion side of one sweep at the gm/ID targets."""
    vgs, idd = d["vgs"], d["id"]
    gmid = np.where(idd > 1e-15, d["gm"] / np.maximum(idd, 1e-30), 0.0)
    # walk down from the top of the sweep while gm/ID rises: the first maximum met is the peak
    # of the inversion branch (below it, leakage makes gm/ID meaningless)
    k0 = len(gmid) - 1
    while k0 > 0 and gmid[k0 - 1] >= gmid[k0]:
        k0 -= 1
    rows = []
    for t in GMID_TARGETS:
        seg = gmid[k0:]
        # gm/ID falls with VGS above its peak: find the first point at or below t
        idx = np.nonzero(seg <= t)[0]
        if gmid[k0] < t or len(idx) == 0 or idx[0] == 0:
            rows.append(None)
            continue
        j = k0 + idx[0]
        a = (gmid[j - 1] - t) / (gmid[j - 1] - gmid[j])

        def at(v):
            return v[j - 1] + a * (v[j] - v[j - 1])
        cin = at(d["cgg"] + d["cgso"] + d["cgdo"] + d["cgbo"])
        rows.append({
            "gmid": t,
            "idw": at(idd) / GMID_W * 1e6,
            "vgs": at(vgs),
            "gain": at(d["gm"] / np.maximum(d["gds"], 1e-30)),
            "ft": at(d["gm"]) / (2 * math.pi * cin) / 1e9,
            "vdsat": at(d["vdsat"]),
            "vth": at(d["vth"]),
        })
    return rows, float(gmid[k0]), float(vgs[k0])


def write_gmid(corner, sweeps, outdir):
    section, vdd, temp = CORNERS[corner]
    txt = first_line("gm/ID tables, corner %s (%g C)" % (corner, temp),
                     "corner %s (kit section %s, %g C)" % (corner, section, temp))
    txt += ("One finger W = %g um, ad = as = 0.29 W, pd = ps = 2 (W + 0.29), |VDS| = %g V, "
            "VSB = 0, .dc sweep of |VGS| from 0 to 1.8 V in %g mV steps; figures interpolated "
            "on the strong-inversion side of the gm/ID peak.  gm, gds, vdsat and the "
            "capacitances are the inner BSIM4 device's operating-point quantities "
            "(`@m.<x>.m<model>[...]`).  fT = gm / (2 pi (cgg + cgso + cgdo + cgbo)), the gate "
            "capacitance with the drain held (overlap included).  VDSsat is given twice: the "
            "model's vdsat and the estimate 2/(gm/ID).  VGS is the applied gate-source voltage "
            "(VSG for the PMOS); the model's internal source resistance is included.  "
            "Rows marked not reached: that gm/ID lies above the peak of the inversion branch (found by walking down from |VGS| = 1.8 V to the first maximum; below it leakage sets the current).\n\n"
            % (GMID_W, VDS_GMID, VGS_STEP * 1e3))
    for model, short, pol, lengths in DEVICES:
        for L in lengths:
            rows, pk, vpk = gmid_rows(sweeps[(short, L)])
            vname = "VGS" if pol == "n" else "VSG"
            txt += "## %s, L = %g um\n\n" % (model, L)
            txt += ("Peak gm/ID %.1f /V at %s = %.3f V.\n\n" % (pk, vname, vpk))
            txt += ("| gm/ID (1/V) | ID/W (uA/um) | %s (V) | gm/gds | fT (GHz) | vdsat model (V) "
                    "| 2/(gm/ID) (V) | Vth model (V) |\n" % vname)
            txt += "|---:|---:|---:|---:|---:|---:|---:|---:|\n"
            for t, r in zip(GMID_TARGETS, rows):
                if r is None:
                    txt += "| %d | not reached | | | | | | |\n" % t
                else:
                    txt += ("| %d | %.3g | %.3f | %.1f | %.2f | %.3f | %.3f | %.3f |\n"
                            % (t, r["idw"], r["vgs"], r["gain"], r["ft"], r["vdsat"],
                               2.0 / t, r["vth"]))
            txt += "\n"
    path = os.path.join(outdir, "gmid_%s.md" % corner)
    with open(path, "w") as f:
        f.write(txt)
    return path


# ----------------------------------------------------------------------------------------------
# waveforms
# ----------------------------------------------------------------------------------------------
def crossings(t, v, level, direction):
    """Times where v crosses level (direction +1 rising, -1 falling), linear interpolation."""
    return wave.crossings(t, v, level, "rise" if direction > 0 else "fall")


def first_after(times, t0):
    k = np.nonzero(times > t0)[0]
    if len(k) == 0:
        raise RuntimeError("no edge after %g s" % t0)
    return times[k[0]]


# ----------------------------------------------------------------------------------------------
# inverter FO4
# ----------------------------------------------------------------------------------------------
INV_PERIOD = 2e-9


def inverter_fo4(corner, workdir):
    section, vdd, temp = CORNERS[corner]
    lines = ["* inverter FO4 chains, corner %s" % corner, header(corner),
             "vdd vdd 0 %g" % vdd,
             # a source behind 1 kOhm, 50 ps edges, shaped by the first two stages of each chain
             "vin src 0 pulse(0 %g 0.2n 50p 50p %g %g)" % (vdd, INV_PERIOD / 2 - 50e-12, INV_PERIOD),
             "rin src in 1k"]
    nodes = []
    for i, wn in enumerate(INV_WN):
        wp = INV_WP_RATIO * wn
        chain = ["in", "a%d" % i, "b%d" % i, "c%d" % i, "d%d" % i, "e%d" % i]
        mults = (1, 4, 16, 64, 256)
        for k, m in enumerate(mults):
            nin, nout = chain[k], chain[k + 1]
            lines.append(mos("xn%d_%d" % (i, k), nout, nin, "0", "0",
                             "sky130_fd_pr__nfet_01v8", wn, INV_L, m))
            lines.append(mos("xp%d_%d" % (i, k), nout, nin, "vdd", "vdd",
                             "sky130_fd_pr__pfet_01v8", wp, INV_L, m))
        nodes.append(("b%d" % i, "c%d" % i))
    vecs = " ".join("v(%s) v(%s)" % n for n in nodes)
    lines += [".control", spice.control_header(),
              "tran 1p %g 0 1p" % (2.2 * INV_PERIOD + 0.2e-9),
              "wrdata inv.txt %s" % vecs, ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir, "inv_" + corner, ["inv.txt"])
    names, data = read_wrdata(os.path.join(workdir, "inv.txt"), 2 * len(nodes))
    t = data[:, 0]
    res = []
    t0 = 0.2e-9 + INV_PERIOD  # second cycle: the chain has settled from its first edge
    for i, wn in enumerate(INV_WN):
        b, c = data[:, 1 + 2 * i], data[:, 2 + 2 * i]
        # stage c inverts b; b itself is driven by an FO4 stage
        tb_r = first_after(crossings(t, b, vdd / 2, +1), t0 - INV_PERIOD / 2)
        tc_f = first_after(crossings(t, c, vdd / 2, -1), tb_r)
        tb_f = first_after(crossings(t, b, vdd / 2, -1), tc_f)
        tc_r = first_after(crossings(t, c, vdd / 2, +1), tb_f)
        t80f = first_after(crossings(t, c, 0.8 * vdd, -1), tb_r)
        t20f = first_after(crossings(t, c, 0.2 * vdd, -1), t80f)
        t20r = first_after(crossings(t, c, 0.2 * vdd, +1), tb_f)
        t80r = first_after(crossings(t, c, 0.8 * vdd, +1), t20r)
        tphl, tplh = tc_f - tb_r, tc_r - tb_f
        res.append({"wn": wn, "wp": INV_WP_RATIO * wn, "tphl": tphl * 1e12, "tplh": tplh * 1e12,
                    "tp": 0.5 * (tphl + tplh) * 1e12, "tf": (t20f - t80f) * 1e12,
                    "tr": (t80r - t20r) * 1e12})
    return res


def write_inverter(results, outdir):
    txt = first_line("Static CMOS inverter, fan-out-of-4 delay",
                     "corners tt (1.80 V, 25 C), ss (1.71 V, 105 C) and ff (1.89 V, -20 C)")
    txt += ("Each chain: source behind 1 kOhm with 50 ps edges -> inverters of m = 1, 4, 16, 64, "
            "256 copies of (nfet_01v8 Wn, pfet_01v8 Wp = %g Wn, L = %g um, one finger each, "
            "ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).  The stage of m = 16 is measured: driven by "
            "an FO4 stage and loaded by an FO4 stage (whose own load is FO4).  No wire load.  "
            "Delays at vdd/2 on the second cycle of a %g ns period; tphl is the output falling, "
            "rise and fall are 20-80 %%.  Transient: trap, fixed 1 ps step.\n\n"
            % (INV_WP_RATIO, INV_L, INV_PERIOD * 1e9))
    for corner, res in results:
        section, vdd, temp = CORNERS[corner]
        txt += "## Corner %s (kit section %s, %.2f V, %g C)\n\n" % (corner, section, vdd, temp)
        txt += ("| Wn (um) | Wp (um) | tphl (ps) | tplh (ps) | FO4 delay, mean (ps) "
                "| fall 80-20 (ps) | rise 20-80 (ps) |\n|---:|---:|---:|---:|---:|---:|---:|\n")
        for r in res:
            txt += ("| %.2f | %.2f | %.1f | %.1f | %.1f | %.1f | %.1f |\n"
                    % (r["wn"], r["wp"], r["tphl"], r["tplh"], r["tp"], r["tf"], r["tr"]))
        txt += "\n"
    path = os.path.join(outdir, "inverter_fo4.md")
    with open(path, "w") as f:
        f.write(txt)
    return path


# ----------------------------------------------------------------------------------------------
# differential symmetric-load stage in a 4-stage ring
# ----------------------------------------------------------------------------------------------
def stage_subckt(L, wt, cw):
    wp, wn = wt / 2, wt / 2
    n, p = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    name = "tstage_%s_%d" % (str(L).replace(".", "p"), round(cw * 1e15))
    s = [".subckt %s inp inn outp outn vbn vbp vdd vss" % name,
         "* NMOS source-coupled pair (each Wtail/2), NMOS tail (Wtail), symmetric loads: diode",
         "* PMOS parallel to a PMOS biased at vbp (each Wtail/2): J. G. Maneatis, Precise Delay",
         "* Generation Using Coupled Oscillators, section 3.3.1",
         mos("xm1", "outn", "inp", "tail", "vss", n, wn, L),
         mos("xm2", "outp", "inn", "tail", "vss", n, wn, L),
         mos("xmt", "tail", "vbn", "vss", "vss", n, wt, L),
         mos("xd1", "outn", "outn", "vdd", "vdd", p, wp, L),
         mos("xb1", "outn", "vbp", "vdd", "vdd", p, wp, L),
         mos("xd2", "outp", "outp", "vdd", "vdd", p, wp, L),
         mos("xb2", "outp", "vbp", "vdd", "vdd", p, wp, L),
         "* estimated wire load per output (bench estimate, see the table's notes)",
         "Cwp outp vss %g" % cw,
         "Cwn outn vss %g" % cw,
         ".ends"]
    return name, "\n".join(s)


def ring_cases():
    """(mode, L, Cw, vbp, Itail): mode 'mirror' feeds the tail from a bench current through a diode
    NMOS; mode 'replica' holds vbn at the value found by replica_vbn(), where a half-stage
    replica's low level equals vbp (the symmetric-load condition)."""
    cases = []
    for L in RING_L:
        for cw in RING_CW_REPLICA:
            for vbp in RING_VBP_REPLICA[L]:
                cases.append(("replica", L, cw, vbp, None))
    for L in RING_L:
        for vbp in RING_VBP_MIRROR[L]:
            for it in RING_ITAIL:
                cases.append(("mirror", L, RING_CW, vbp, it))
    return cases


def replica_vbn(cases, workdir, tag):
    """For each replica case, the tail gate voltage vbn at which a half-stage replica (pair device
    with its gate at vdd, the stage's load with its biased device at vbp, a tail equal to the
    stage's) has its output at vbp: one .dc sweep of vbn shared by all replicas."""
    corner = tag.split("_")[0]
    section, vdd, temp = CORNERS[corner]
    n, p = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    lines = ["* half-stage replicas, %s" % tag, header(corner),
             "vdd vdd 0 %g" % vdd, "vbn vbn 0 0"]
    idx = [k for k, c in enumerate(cases) if c[0] == "replica"]
    for k in idx:
        mode, L, cw, vbp, it = cases[k]
        sfx = "_%d" % k
        lines += ["vbp%s vbp%s 0 %g" % (sfx, sfx, vbp),
                  mos("xrm%s" % sfx, "rep" + sfx, "vdd", "rtl" + sfx, "0", n, RING_WTAIL / 2, L),
                  mos("xrt%s" % sfx, "rtl" + sfx, "vbn", "0", "0", n, RING_WTAIL, L),
                  mos("xrd%s" % sfx, "rep" + sfx, "rep" + sfx, "vdd", "vdd", p, RING_WTAIL / 2, L),
                  mos("xrb%s" % sfx, "rep" + sfx, "vbp" + sfx, "vdd", "vdd", p, RING_WTAIL / 2, L)]
    vecs = ["v(rep_%d)" % k for k in idx]
    lines += [".control", spice.control_header(), "dc vbn 0 %g 0.001" % vdd,
              "wrdata replica.txt " + " ".join(vecs), ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir, "replica_" + tag, ["replica.txt"])
    names, data = read_wrdata(os.path.join(workdir, "replica.txt"), len(vecs))
    out = {}
    for j, k in enumerate(idx):
        vbp = cases[k][3]
        v = data[:, 1 + j]
        c = crossings(data[:, 0], v, vbp, -1)   # the replica output falls as vbn rises
        if not np.all(np.isfinite(v)):
            raise RuntimeError("replica case %d: sweep garbled" % k)
        # a tuple: the replica cannot pull its output down to vbp (its lowest output is kept)
        out[k] = float(c[0]) if len(c) else ("unreachable", float(np.min(v)))
    return out


def ring_sweep(workdir, corner="tt"):
    allc = ring_cases()
    out = {}
    for g in RING_RUNS:
        idx = [k for k, c in enumerate(allc) if ring_group(c[1], c[2]) == g]
        for k, r in zip(idx, ring_run([allc[k] for k in idx], g, workdir, corner)):
            out[k] = r
    return [out[k] for k in range(len(allc))]


def ring_run(cases, group, workdir, corner):
    section, vdd, temp = CORNERS[corner]
    tstep, tstop, tmeas = RING_RUNS[group]
    n = "sky130_fd_pr__nfet_01v8"
    p = "sky130_fd_pr__pfet_01v8"
    vbns = replica_vbn(cases, workdir, corner + "_" + group)
    lines = ["* symmetric-load rings, corner %s" % corner, header(corner), "vbias vb 0 %g" % vdd]
    subs = {}
    for mode, L, cw, vbp, it in cases:
        if (L, cw) not in subs:
            name, txt = stage_subckt(L, RING_WTAIL, cw)
            subs[(L, cw)] = name
            lines.append(txt)
    vecs, ics, sim = [], [], []
    for k, (mode, L, cw, vbp, it) in enumerate(cases):
        sfx = "_%d" % k
        if mode == "replica" and isinstance(vbns[k], tuple):
            continue
        sim.append(k)
        lines.append("vdd%s vdd%s 0 %g" % (sfx, sfx, vdd))
        lines.append("vbp%s vbp%s 0 %g" % (sfx, sfx, vbp))
        if mode == "mirror":
            # tail bias: a diode NMOS equal to the tail, fed from an ideal bench current
            lines.append("ib%s vb vbn%s dc %g" % (sfx, sfx, it))
            lines.append(mos("xnb%s" % sfx, "vbn" + sfx, "vbn" + sfx, "0", "0", n, RING_WTAIL, L))
        else:
            # vbn found by replica_vbn(): the half replica's output sits at vbp
            lines.append("vbn%s vbn%s 0 %.6g" % (sfx, sfx, vbns[k]))
        nd = lambda j, pn: "s%d%s%s" % (j, pn, sfx)
        for j in range(1, 5):
            if j == 1:   # the twist: stage 4's outputs crossed into stage 1
                inp, inn = nd(4, "n"), nd(4, "p")
            else:
                inp, inn = nd(j - 1, "p"), nd(j - 1, "n")
            lines.append("xs%d%s %s %s %s %s vbn%s vbp%s vdd%s 0 %s"
                         % (j, sfx, inp, inn, nd(j, "p"), nd(j, "n"), sfx, sfx, sfx, subs[(L, cw)]))
        ics.append("v(%s)=%g v(%s)=%g" % (nd(1, "p"), vdd, nd(1, "n"), vbp))
        vecs += ["v(%s)" % nd(1, "p"), "v(%s)" % nd(1, "n"), "i(vdd%s)" % sfx, "v(vbn%s)" % sfx]
    lines.append(".ic " + " ".join(ics))
    lines += [".options method=trap", ".control", spice.control_header(),
              "save " + " ".join(vecs),
              "tran %g %g 0 %g" % (tstep, tstop, tstep),
              "linearize " + " ".join(vecs),
              "wrdata ring.txt " + " ".join(vecs), ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", workdir, "ring_%s_%s" % (corner, group), ["ring.txt"])
    names, data = read_wrdata(os.path.join(workdir, "ring.txt"), len(vecs))
    t = data[:, 0]
    w = t >= tmeas
    tw = t[w]
    res = []
    for k, (mode, L, cw, vbp, it) in enumerate(cases):
        if k not in sim:
            res.append({"mode": mode, "L": L, "cw": cw, "vbp": vbp, "itail": it,
                        "unreachable": vbns[k][1], "f": None})
            continue
        j = sim.index(k)
        vp, vn = data[w, 1 + 4 * j], data[w, 2 + 4 * j]
        idd, vbn = -data[w, 3 + 4 * j], data[w, 4 + 4 * j]
        diff = vp - vn
        r = {"mode": mode, "L": L, "cw": cw, "vbp": vbp, "itail": it,
             "istage": float(np.mean(idd)) / 4, "vbn": float(np.mean(vbn)),
             "vhigh": float(np.max(vp)), "vlow": float(np.min(vp)),
             "vdiff": float(np.max(diff) - np.min(diff)) / 2, "f": None}
        ups = crossings(tw, diff, 0.0, +1)
        if len(ups) >= 3 and r["vdiff"] > 0.05:
            r["f"] = (len(ups) - 1) / (ups[-1] - ups[0])
            r["td"] = 1.0 / (8 * r["f"])
            # settling check: the period of the last cycle against the window's mean
            r["settled"] = abs((ups[-1] - ups[-2]) * r["f"] - 1.0) < 0.02
        res.append(r)
    return res


def _fmt_f(r):
    if r["f"] is None:
        return "no oscillation", ""
    mark = "" if r["settled"] else " (not settled)"
    return "%.0f%s" % (r["f"] / 1e6, mark), "%.1f" % (r["td"] * 1e12)


def write_ring(res, outdir, corner="tt"):
    section, vdd, temp = CORNERS[corner]
    txt = first_line("Differential symmetric-load stage in a 4-stage ring, corner %s" % corner,
                     "corner %s (kit section %s, %.2f V, %g C)" % (corner, section, vdd, temp))
    txt += ("Stage: NMOS source-coupled pair of nfet_01v8 (each W = Wtail/2), NMOS tail nfet_01v8 "
            "(W = Wtail), symmetric loads of pfet_01v8 (diode-connected device parallel to a "
            "device biased at vbp, each W = Wtail/2): the sum of the pair widths equals the tail "
            "width and the sum of all load widths is twice the tail width, as in J. G. Maneatis, "
            "Precise Delay Generation Using Coupled Oscillators, section 3.3.1.  Wtail = %g um, one "
            "finger each, all devices at the listed L, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).  "
            "Each stage output carries the next stage's gates and the listed capacitance Cw to "
            "ground (an estimated wire and converter load; nothing else).  Four stages in a ring "
            "with one twist, each ring with its own supply source.  Transient: trap, fixed step "
            "of %s.  f from the zero crossings of s1p - s1n; stage "
            "delay = 1/(8 f); high and low are the extremes of s1p; amplitude is half the "
            "peak-to-peak of s1p - s1n; stage current is the ring's mean supply current / 4.  "
            "A frequency marked not settled has its last period more than 2 %% from the window's "
            "mean; no oscillation means fewer than three rising zero crossings in the window or "
            "an amplitude under 50 mV.\n\n"
            % (RING_WTAIL, "; ".join("%g ps for %g ns, measured from %g ns (%s)"
                                     % (a * 1e12, b * 1e9, c * 1e9,
                                        "L = 0.15 um with Cw = 5 fF" if g == "fast"
                                        else "the other rings")
                                     for g, (a, b, c) in RING_RUNS.items())))
    txt += ("## Symmetric-load operating points (replica bias), frequency versus vbp\n\n"
            "vbn is a fixed bench voltage, found first by a .dc sweep of a half-stage replica "
            "(pair device with its gate at vdd, the same load, a tail equal to the stage's): the "
            "vbn at which the replica's output sits at vbp, the condition that a replica-feedback "
            "bias holds (here without its amplifier or its offset; a bench estimate, not the "
            "IP's bias), as in "
            "J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 3.3.5.  "
            "This is the tuning curve f(vbp) of the stage with an ideal bias; the gain column is "
            "-df/dvbp between neighbouring rows (a first oscillator-gain figure; the ring's own "
            "bench replaces it).\n\n")
    for L in RING_L:
        for cw in RING_CW_REPLICA:
            rows = [r for r in res if r["mode"] == "replica" and r["L"] == L and r["cw"] == cw]
            txt += "### L = %g um, Cw = %g fF\n\n" % (L, cw * 1e15)
            txt += ("| vbp (V) | vbn (V) | stage current (uA) | f (MHz) | stage delay (ps) "
                    "| high (V) | low (V) | low - vbp (V) | amplitude (V) | gain -df/dvbp (MHz/V) |\n"
                    "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n")
            for i, r in enumerate(rows):
                if "unreachable" in r:
                    txt += ("| %.2f | replica output cannot reach vbp (lowest %.3f V at vbn = "
                            "%g V): not simulated | | | | | | | | |\n"
                            % (r["vbp"], r["unreachable"], vdd))
                    continue
                fs, ds = _fmt_f(r)
                g = ""
                if i > 0 and r["f"] and rows[i - 1]["f"]:
                    g = "%.0f" % (-(r["f"] - rows[i - 1]["f"]) / (r["vbp"] - rows[i - 1]["vbp"])
                                  / 1e6)
                txt += ("| %.2f | %.3f | %.1f | %s | %s | %.3f | %.3f | %+.3f | %.3f | %s |\n"
                        % (r["vbp"], r["vbn"], r["istage"] * 1e6, fs, ds, r["vhigh"], r["vlow"],
                           r["vlow"] - r["vbp"], r["vdiff"], g))
            txt += "\n"
    txt += ("## Delay versus tail current at fixed vbp (current-mirror bias)\n\n"
            "The tail gate comes from a diode nfet_01v8 equal to the tail, fed with the listed "
            "bench current, so the tail current follows the bench current only while the tail "
            "stays saturated (compare the measured stage current).  Cw = %g fF.  Rows far from "
            "low - vbp = 0 are not symmetric-load operating points: there the swing is set by the "
            "pair's incomplete switching or by the tail leaving saturation, not by vbp.\n\n"
            % (RING_CW * 1e15))
    for L in RING_L:
        txt += "### L = %g um\n\n" % L
        txt += ("| vbp (V) | bench current (uA) | stage current (uA) | f (MHz) "
                "| stage delay (ps) | high (V) | low (V) | low - vbp (V) | amplitude (V) |\n"
                "|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n")
        for r in res:
            if r["mode"] != "mirror" or r["L"] != L:
                continue
            fs, ds = _fmt_f(r)
            txt += ("| %.2f | %.0f | %.1f | %s | %s | %.3f | %.3f | %+.3f | %.3f |\n"
                    % (r["vbp"], r["itail"] * 1e6, r["istage"] * 1e6, fs, ds, r["vhigh"],
                       r["vlow"], r["vlow"] - r["vbp"], r["vdiff"]))
        txt += "\n"
    path = os.path.join(outdir, "ring_stage_%s.md" % corner)
    with open(path, "w") as f:
        f.write(txt)
    return path


# ----------------------------------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="docs/tables", help="output folder (default docs/tables)")
    ap.add_argument("--only", default="gmid,inv,ring", help="comma list of gmid, inv, ring")
    ap.add_argument("--keep", default=None, help="keep the ngspice decks and logs in this folder")
    args = ap.parse_args(argv)
    parts = set(args.only.split(","))
    if not parts <= {"gmid", "inv", "ring"}:
        ap.error("unknown part in --only: %s" % args.only)
    os.makedirs(args.out, exist_ok=True)
    tmp = None
    if args.keep:
        os.makedirs(args.keep, exist_ok=True)
        work = args.keep
    else:
        tmp = tempfile.TemporaryDirectory(prefix="qclk_tables_")
        work = tmp.name
    written = []
    if "gmid" in parts:
        for c in ("tt", "ss", "ff"):
            written.append(write_gmid(c, gmid_sweeps(c, work), args.out))
            print("wrote", written[-1], flush=True)
    if "inv" in parts:
        res = [(c, inverter_fo4(c, work)) for c in ("tt", "ss", "ff")]
        written.append(write_inverter(res, args.out))
        print("wrote", written[-1], flush=True)
    if "ring" in parts:
        written.append(write_ring(ring_sweep(work, "tt"), args.out, "tt"))
        print("wrote", written[-1], flush=True)
    if tmp:
        tmp.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
