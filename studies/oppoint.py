#!/usr/bin/env python3
"""Operating points of the key devices of qclk_stage (in qclk_ring), qclk_bias, qclk_div and
qclk_lpf at tt (1.80 V, 25 C), simulated on the SKY130 kit with ngspice, set against the gm/ID
tables in docs/tables/gmid_tt.md (made by studies/tables.py).

For each device it prints a Markdown row: W (times m) and L as simulated, id, gm/ID, ID/W,
|VGS|, |VDS|, the model's vdsat, the region (off: id < 1 nA with |VGS| < Vth; sat: |VDS| > vdsat;
else triode, where W/gds, the on resistance times W, is added), gm/gds, Vth, and for a saturated
device, from the gm/ID table of its model and L: the nearest gm/ID row, and the table's ID/W and
fT at the measured gm/ID (log-interpolated between rows; the table is at |VDS| = 0.9 V, VSB = 0,
so body effect and other drain voltages show as a difference in ID/W).  Quantities are the inner
BSIM4 devices' operating-point values (`@m.<instance path>.m<model>[gm]`, as studies/tables.py
reads them); id, gm and gds include the instance's m.  Operating points:

  ring and bias  the ring bench's circuit (benches/ring.py circuit(): qclk_bias drives
                 qclk_ring, whose stage outputs load the four converters as qclk_core wires
                 them, I, Q, feedback and dummy, trims at mid-code, with the outputs' loads of
                 that circuit; vctrl behind a kit resistor) in band --band at --vctrl
                 (default band 5 at 0.819 V: 700 MHz at tt with the present blocks).  .op holds
                 the ring at its balance point (a symmetric ring of silent devices); the stage
                 figures are stage 1's there.  The bias has no DC path from the ring, so its
                 devices sit where they do while the ring runs.  A transient from a kick
                 (TRAN_CYCLES cycles of F_EXPECT at 50 steps a cycle; the last MEAN_CYCLES whole
                 cycles) gives the frequency, the swing, the time-averaged stage current and the
                 tail's |VDS| - vdsat over a cycle, for comparison with the balance point.
  divider        qclk_div (N = 7) with clk held at the switching point of its first clock
                 inverter (clk driven by a self-biased copy of qclk_div_inv 0.84/1.68, input tied
                 to output): both clock inverters sit at their switching point.  Self-biased
                 copies of the flops' and cell 2's inverter sizes give their switching points.
                 Four more copies with clk and Q1 held low or high (a static state set by
                 .nodeset and checked at the rails) give the Q1 flop's clocked-on devices
                 (switches in triode).
  filter         qclk_lpf with hold high: .op (nothing loads vctrl at DC, so the preset is
                 settled and the pass devices carry no current), and the start of the preset
                 from vctrl = nc1 held at each end of the control range (the t = 0 point of a
                 transient whose .ic holds them there).

Usage (from the repository root):  python3 studies/oppoint.py [--band B] [--vctrl V] [--keep DIR]
It writes nothing into the repository (decks and logs go to a temporary folder, or DIR).
Three ngspice runs, one at a time, each bounded by its .op or a fixed .tran stop time and step.
"""
import argparse
import os
import re
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
if not os.environ.get("PDK_ROOT"):
    sys.exit("oppoint.py: PDK_ROOT is not set (the folder that holds the SKY130 kit, sky130A)")
import ring  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

KIT_LIB = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                       "sky130.lib.spice")
VDD, TEMP = 1.80, 25.0
BAND, VCTRL = 5, 0.819        # 700 MHz in band 5 at tt on the ring bench's circuit
F_EXPECT = 700e6
TRAN_CYCLES, MEAN_CYCLES = 30, 10
VCTRL_ENDS = (0.5, VDD - 0.6)  # ends of the control range (benches/ring.py)
TABLE = os.path.join(ROOT, "docs", "tables", "gmid_tt.md")
QTY = ("id", "gm", "gds", "vgs", "vds", "vdsat", "vth", "w", "l", "m")
N, P, NL = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"

# (label, instance path, model); W (times m) and L are read from the simulation
RING_DEVS = [
    ("pair Xm1", "xring.xs1.xm1", NL),
    ("tail Xmt", "xring.xs1.xmt", N),
    ("load diode Xml1", "xring.xs1.xml1", P),
    ("load biased Xml2", "xring.xs1.xml2", P),
]
BIAS_DEVS = [
    ("amp pair Xaa (vctrl)", "xbias.xaa", P),
    ("amp pair Xab (rep)", "xbias.xab", P),
    ("amp supply switch Xasw", "xbias.xasw", P),
    ("amp mirror diode Xand", "xbias.xand", N),
    ("amp mirror out Xano", "xbias.xano", N),
    ("replica pair Xfrp", "xbias.xfrp", NL),
    ("replica tail Xfrt", "xbias.xfrt", N),
    ("replica leg-1 pair Xfrq1", "xbias.xfrq1", NL),
    ("replica leg-1 tail Xfrl1", "xbias.xfrl1", N),
    ("replica load diode Xfrld", "xbias.xfrld", P),
    ("replica load biased Xfrlb", "xbias.xfrlb", P),
    ("vbp buffer pair Xbrp", "xbias.xbrp", NL),
    ("vbp buffer tail Xbrt", "xbias.xbrt", N),
    ("vbp buffer diode Xbrl", "xbias.xbrl", P),
    ("vbp buffer diode Xbrx", "xbias.xbrx", P),
    ("start-up detector Xsud", "xbias.xsud", NL),
    ("start-up follower Xsui", "xbias.xsui", N),
    ("start-up pull-up Xsul", "xbias.xsul", P),
]
DIV_DEVS = [
    ("clk inverter XCK1 n", "xdivm.xck1.xn", NL),
    ("clk inverter XCK1 p", "xdivm.xck1.xp", P),
    ("clk inverter XCK2 n", "xdivm.xck2.xn", NL),
    ("clk inverter XCK2 p", "xdivm.xck2.xp", P),
]
# self-biased inverter copies: (label, subckt, wn, wp)
DIV_SB = [
    ("flop inverter XI1 / Q1 qb (lvt 0.51/1.02)", "qclk_div_inv", 0.51, 1.02),
    ("flop output inverter XI2 (lvt 0.6/1.2)", "qclk_div_inv", 0.6, 1.2),
    ("flop qb inverter XI3 (lvt 0.42/0.84)", "qclk_div_inv", 0.42, 0.84),
    ("ck2 inverter XCK4 (std 0.51/1.02)", "qclk_div_inv_s", 0.51, 1.02),
    ("out inverter XO (std 0.84/1.68)", "qclk_div_inv_s", 0.84, 1.68),
]
# Q1 flop (XF1) devices that are on in each static copy: (label, device, model); the copies
# are named xdiv<clk><Q1>, clk and Q1 held low (0) or high (1)
LATCH_ON = {0: [("master TG n XTN1", "xtn1", NL), ("master TG p XTP1", "xtp1", P),
                ("slave keeper n XF2N2", "xf2n2", NL),
                ("slave keeper p XF2P2", "xf2p2", P)],
            1: [("slave TG n XTN2", "xtn2", NL), ("slave TG p XTP2", "xtp2", P),
                ("master keeper n XF1N2", "xf1n2", NL),
                ("master keeper p XF1P2", "xf1p2", P)]}
LPF_DEVS = [
    ("pass to nc1 XMNP2", "xlpf.xmnp2", NL),
    ("dummy on nc1 XMDP2", "xlpf.xmdp2", NL),
    ("divider footer XMNF", "xlpf.xmnf", N),
    ("tap park XMPK", "xlpf.xmpk", P),
]


def kit_header():
    """The tt section of the kit's combined library: its .param and .include lines."""
    base, out, inside = os.path.dirname(KIT_LIB), [], False
    with open(KIT_LIB) as f:
        for raw in f:
            line = raw.strip()
            low = line.lower()
            if low.startswith(".lib ") and low.split()[1] == "tt":
                inside = True
            elif inside and low.startswith(".endl"):
                break
            elif inside and low.startswith(".param"):
                out.append(line)
            elif inside and low.startswith(".include"):
                path = line.split(None, 1)[1].strip().strip("\"'")
                out.append('.include "%s"' % os.path.join(base, path))
    if not out:
        raise spice.SimulationError("section tt not found in " + KIT_LIB)
    return "\n".join(out) + "\n.temp %g\n" % TEMP


def vec(path, model, q):
    return "@m.%s.m%s[%s]" % (path, model, q)


def print_lines(devs):
    return "".join("print " + " ".join(vec(p, m, q) for q in QTY) + "\n"
                   for _, p, m in devs)


def parse_print(text):
    """name = value lines of ngspice's print, by lower-case name."""
    out = {}
    for m in re.finditer(r"^\s*(\S+)\s+=\s+(\S+)\s*$", text, re.M):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def read_table(path=TABLE):
    """{(model, L): [(gm/ID, ID/W, gm/gds, fT)]} from the gm/ID table file."""
    tables, key = {}, None
    with open(path) as f:
        for line in f:
            h = re.match(r"^## (\S+), L = ([\d.]+) um", line)
            if h:
                key = (h.group(1), float(h.group(2)))
                tables[key] = []
                continue
            r = re.match(r"^\| (\d+) \| ([\d.e+-]+) \| [\d.]+ \| ([\d.]+) \| ([\d.]+) \|", line)
            if key and r:
                tables[key].append(tuple(float(r.group(k)) for k in (1, 2, 3, 4)))
    if not tables:
        raise spice.SimulationError("no gm/ID tables in " + path)
    return tables


def table_at(tables, model, L, gmid):
    """Nearest row, and the table's ID/W and fT at gmid (None outside the table's rows)."""
    rows = tables.get((model, L))
    if not rows or not np.isfinite(gmid):
        return ": no table for this L", None, None
    g = np.array([r[0] for r in rows])
    near = int(g[np.argmin(np.abs(g - gmid))])
    if not g[0] <= gmid <= g[-1]:
        side = "below" if gmid < g[0] else "above"
        return ": %s the rows (%d-%d)" % (side, g[0], g[-1]), None, None
    idw = np.exp(np.interp(gmid, g, np.log([r[1] for r in rows])))
    ft = np.exp(np.interp(gmid, g, np.log([r[3] for r in rows])))
    return ": row %d" % near, idw, ft


def quantities(val, path, model, index=None):
    """Magnitudes of one device's operating-point values; W (um, times m) and L (um)."""
    q = {}
    for k in QTY:
        v = val[vec(path, model, k).lower()]
        q[k] = abs(float(v if index is None else v[index]))
    q["W"], q["L"] = q["w"] * q["m"] * 1e6, round(q["l"] * 1e6, 3)
    return q


def report(title, devs, val, tables, index=None):
    """One Markdown table; for a device in triode also its on resistance times W (W / gds)."""
    print("\n## %s\n" % title)
    print("| device | W/L (um) | id (uA) | gm/ID (1/V) | ID/W (uA/um) | |VGS| (V) | |VDS| (V) "
          "| vdsat (V) | region | gm/gds | Vth (V) | gmid_tt.md (model, L) | table ID/W, fT "
          "at this gm/ID | triode: W/gds (kohm um) |")
    print("|---|---|---:|---:|---:|---:|---:|---:|---|---:|---:|---|---|---:|")
    for label, path, model in devs:
        q = quantities(val, path, model, index)
        idd, gm, gds, w, L = q["id"], q["gm"], q["gds"], q["W"], q["L"]
        gmid = gm / idd if idd > 0 else float("nan")
        if idd < 1e-9 and q["vgs"] < q["vth"]:
            region = "off"
        else:
            region = "sat" if q["vds"] > q["vdsat"] else "triode"
        row, tidw, tft = table_at(tables, model, L, gmid) if region == "sat" else ("", 0, 0)
        tab = ("%.3g uA/um, %.3g GHz" % (tidw, tft)) if tidw else ""
        ron = "%.3g" % (w / gds / 1e3) if region == "triode" and gds > 0 else ""
        print("| %s | %g/%g | %.4g | %.3g | %.3g | %.3f | %.3f | %.3f | %s | %.3g | %.3f | "
              "%s L=%g%s | %s | %s |"
              % (label, w, L, idd * 1e6, gmid, idd / w * 1e6, q["vgs"], q["vds"], q["vdsat"],
                 region, gm / gds if gds > 0 else float("inf"), q["vth"],
                 model.replace("sky130_fd_pr__", ""), L, row, tab, ron))


def netlist(work):
    path = os.path.join(work, "blocks.spice")
    with open(path, "w") as f:
        for b in ("ring", "bias", "d2s", "div", "lpf"):
            f.write(".include %s\n" % os.path.join(ROOT, "analog", "qclk_%s.spice" % b))
    return path


def ring_bias(work, hdr, net, tables, band, vctrl):
    env = {"header": hdr, "netlist": net, "vdd": VDD}
    text = "qclk oppoint: ring and bias, band %d, vctrl %.3f V\n" % (band, vctrl)
    text += ring.circuit(env, band).replace(
        ".param vddb={:.5f} voff=0.6 ten=0".format(VDD),
        ".param vddb={:.5f} voff={:.5f} ten=0".format(VDD, VDD - vctrl))
    step = 1.0 / F_EXPECT / 50
    tail = [vec(RING_DEVS[1][1], RING_DEVS[1][2], q) for q in ("id", "vds", "vdsat")]
    text += ".ic v(s1p)=%.4f v(s1n)=%.4f\n" % (VDD, VDD - 0.6)
    text += (".control\n" + spice.control_header() + "op\n"
             "print v(vctrl) v(vbn) v(vbp) v(s1p) v(s1n) i(vring) i(vbias) i(vd2s)\n"
             "print v(xbias.rep) v(xbias.sy)\n"
             + print_lines(RING_DEVS + BIAS_DEVS) +
             "save v(s1p) v(s1n) i(vring) %s\n" % " ".join(tail) +
             "tran %.4e %.4e 0 %.4e\n" % (step, TRAN_CYCLES / F_EXPECT, step) +
             "wrdata ring_tran.txt v(s1p) v(s1n) i(vring) %s\n" % " ".join(tail) +
             ".endc\n.end\n")
    val = parse_print(spice.run(text, work, "oppoint_ring", expect=["ring_tran.txt"]))
    print("\n# Ring and bias: band %d, vctrl = %.3f V (.op: the ring at its balance point)\n"
          % (band, val["v(vctrl)"]))
    print("vbn %.4f V, vbp %.4f V, rep %.4f V, start-up node sy %.4f V, s1p = s1n = %.4f V; "
          "supply currents: ring %.1f uA, bias %.1f uA, converters %.1f uA"
          % (val["v(vbn)"], val["v(vbp)"], val["v(xbias.rep)"], val["v(xbias.sy)"],
             val["v(s1p)"], -val["i(vring)"] * 1e6, -val["i(vbias)"] * 1e6,
             -val["i(vd2s)"] * 1e6))
    report("qclk_stage (stage 1), balance point", RING_DEVS, val, tables)
    g = {lab.split()[-1]: (abs(val[vec(p, m, "gm").lower()]), abs(val[vec(p, m, "gds").lower()]))
         for lab, p, m in RING_DEVS}
    gain = g["Xm1"][0] / (g["Xml1"][0] + g["Xml1"][1] + g["Xml2"][1] + g["Xm1"][1])
    print("\nStage gain at the balance point, gm(pair) / (gm + gds of the diode load + gds of "
          "the biased load + gds of the pair): %.2f (a four-stage ring needs more than 2)" % gain)
    report("qclk_bias", BIAS_DEVS, val, tables)
    ga, gda = (abs(val[vec("xbias.xaa", P, q).lower()]) for q in ("gm", "gds"))
    gdo = abs(val[vec("xbias.xano", N, "gds").lower()])
    print("\nAmplifier gain at vbn, gm(Xaa) / (gds(Xaa) + gds(Xano)): %.1f; rep - vctrl = "
          "%+.1f mV" % (ga / (gda + gdo), (val["v(xbias.rep)"] - val["v(vctrl)"]) * 1e3))
    # transient from a kick: frequency, mean stage current, tail headroom and swing over a cycle
    d = {k.lower(): v for k, v in spice.read_wrdata(os.path.join(work, "ring_tran.txt")).items()}
    t = d["time"]
    edges = wave.diff_crossings(t, d["v(s1p)"], d["v(s1n)"], "rise")
    if edges.size < MEAN_CYCLES + 2:
        raise spice.SimulationError("ring transient: too few cycles (%d)" % edges.size)
    t0, t1 = edges[-1 - MEAN_CYCLES], edges[-1]
    k = (t >= t0) & (t <= t1)
    idt, vds, vdsat = (np.abs(d[v.lower()]) for v in tail)
    print("\nTransient (%d cycles of %g MHz at %g ps steps; the last %d whole cycles): "
          "f = %.1f MHz; s1p from %.3f to %.3f V; ring supply %.1f uA (%.1f uA a stage); "
          "stage-1 tail current mean %.1f uA (%.1f to %.1f); tail |VDS| - vdsat %.3f to %.3f V"
          % (TRAN_CYCLES, F_EXPECT / 1e6, step * 1e12, MEAN_CYCLES,
             MEAN_CYCLES / (t1 - t0) / 1e6, d["v(s1p)"][k].min(), d["v(s1p)"][k].max(),
             -np.mean(d["i(vring)"][k]) * 1e6, -np.mean(d["i(vring)"][k]) * 1e6 / 4,
             np.mean(idt[k]) * 1e6, idt[k].min() * 1e6, idt[k].max() * 1e6,
             (vds - vdsat)[k].min(), (vds - vdsat)[k].max()))


def flop_states(clk, q1):
    """Node values (0/1) of the four flops' master (m) and slave (s) nodes in a static state of
    qclk_div with ratio 3 (N = 7): Q1 as given, Q2 = 0, R1 = 1, R2 = 0; cell 2 is clocked by
    Q1.  A flop holds s = not q; m = d while its clock is low, m = q while it is high."""
    nand = lambda *x: 0 if all(x) else 1  # noqa: E731
    nor = lambda *x: 0 if any(x) else 1  # noqa: E731
    q2, r1, r2 = 0, 1, 0
    f3 = (r1, nor(r1, r2), q1)             # (q, d, clock) of the R1 flop
    lat = f3[1] if f3[2] == 0 else f3[0]   # L = the R1 flop's master node
    flops = {"xf1": (q1, nor(q1, q2), clk), "xf2": (1 - q2, nand(q1, 1, lat), clk),
             "xf3": f3, "xf4": (1 - r2, nand(r1, 1), q1)}
    out = {}
    for f, (q, d, c) in flops.items():
        out[f + ".s"] = 1 - q
        out[f + ".m"] = d if c == 0 else q
    return out


def divider(work, hdr, net, tables):
    text = "qclk oppoint: divider\n.include %s\n.include %s\n" % (hdr, net)
    text += "Vdd vdd 0 %.4f\n" % VDD
    text += "Xsbck sbck sbck vdd 0 qclk_div_inv wn=0.84 wp=1.68\n"
    for k, (_, sub, wn, wp) in enumerate(DIV_SB):
        text += "Xsb%d sb%d sb%d vdd 0 %s wn=%g wp=%g\n" % (k, k, k, sub, wn, wp)
    text += "Xdivm sbck vdd vdd outm vdd 0 qclk_div\nCoutm outm 0 8f\n"
    states = {}
    for clk in (0, 1):
        for q1 in (0, 1):
            x = "xdiv%d%d" % (clk, q1)
            text += "%s %s vdd vdd out%s vdd 0 qclk_div\nCout%s out%s 0 8f\n" % (
                x, "vdd" if clk else "0", x, x, x)
            for n, v in flop_states(clk, q1).items():
                states["v(%s.%s)" % (x, n)] = v
    text += ".nodeset " + " ".join("%s=%g" % (n, v * VDD) for n, v in states.items()) + "\n"
    sb = [("%s n" % lab, "xsb%d.xn" % k, NL if sub == "qclk_div_inv" else N)
          for k, (lab, sub, _, _) in enumerate(DIV_SB)]
    sb += [("%s p" % lab, "xsb%d.xp" % k, P) for k, (lab, _, _, _) in enumerate(DIV_SB)]
    latch = [("%s (clk %d, Q1 %d)" % (lab, clk, q1), "xdiv%d%d.xf1.%s" % (clk, q1, dev), m)
             for clk in (0, 1) for q1 in (0, 1) for lab, dev, m in LATCH_ON[clk]]
    text += (".control\n" + spice.control_header() + "op\nprint v(sbck) "
             + " ".join("v(sb%d)" % k for k in range(len(DIV_SB))) + "\n"
             + "".join("print %s\n" % n for n in states)
             + "print " + " ".join("v(xdiv%d%d.d1) v(xdiv%d%d.f1mb)" % (c, q, c, q)
                                   for c in (0, 1) for q in (0, 1)) + "\n"
             + print_lines(DIV_DEVS + sb + latch) + ".endc\n.end\n")
    val = parse_print(spice.run(text, work, "oppoint_div"))
    for n, v in states.items():
        if abs(val[n] - v * VDD) > 0.1:
            raise spice.SimulationError("divider: %s = %.3f V, not the static state wanted "
                                        "(%g V)" % (n, val[n], v * VDD))
    print("\n# Divider (qclk_div, N = 7)\n")
    print("Switching point of the clk inverter 0.84/1.68: clk = %.4f V; self-biased copies: %s"
          % (val["v(sbck)"], ", ".join("%s %.4f V" % (lab.split(" (")[0], val["v(sb%d)" % k])
                                       for k, (lab, _, _, _) in enumerate(DIV_SB))))
    report("qclk_div clock inverters at their switching point (clk held there)", DIV_DEVS, val,
           tables)
    report("qclk_div flop inverters, self-biased copies (input = output)",
           sorted(sb, key=lambda r: r[0]), val, tables)
    print("\nStatic copies (Q2 = 0, R1 = 1, R2 = 0; every flop node within 0.1 V of its rail, "
          "checked): Q1 flop input d and master output mb: %s"
          % ", ".join("clk %d Q1 %d: d %.2f V, mb %.2f V"
                      % (c, q, val["v(xdiv%d%d.d1)" % (c, q)], val["v(xdiv%d%d.f1mb)" % (c, q)])
                      for c in (0, 1) for q in (0, 1)))
    report("qclk_div Q1 flop (XF1): devices clocked on, static states (clk and Q1 held)",
           latch, val, tables)


def lpf(work, hdr, net, tables):
    text = "qclk oppoint: filter, hold high\n.include %s\n.include %s\n" % (hdr, net)
    text += "Vdd vdd 0 %.4f\nVhold hold 0 %.4f\n" % (VDD, VDD)
    for k, v in enumerate(VCTRL_ENDS):
        text += "Xlpf%d vc%d hold vdd 0 qclk_lpf\n" % (k + 1, k + 1)
    text += "Xlpf vctrl hold vdd 0 qclk_lpf\n"
    text += ".ic " + " ".join("v(vc%d)=%.4f v(xlpf%d.nc1)=%.4f" % (k + 1, v, k + 1, v)
                              for k, v in enumerate(VCTRL_ENDS)) + "\n"
    ends = [[(lab + " (from %.2f V)" % v, p.replace("xlpf.", "xlpf%d." % (k + 1)), m)
             for lab, p, m in LPF_DEVS] for k, v in enumerate(VCTRL_ENDS)]
    allv = [vec(p, m, q) for devs in ends for _, p, m in devs for q in QTY]
    text += (".control\n" + spice.control_header() + "op\n"
             "print v(vctrl) v(xlpf.nc1) v(xlpf.tap) v(xlpf.foot) i(vdd)\n"
             + print_lines(LPF_DEVS) +
             "save %s\ntran 1p 2p 0 1p\nwrdata lpf_tran.txt %s\n.endc\n.end\n"
             % (" ".join(allv), " ".join(allv)))
    log = spice.run(text, work, "oppoint_lpf", expect=["lpf_tran.txt"])
    val = parse_print(log)
    print("\n# Filter (qclk_lpf), hold high\n")
    print(".op (vctrl loaded by nothing at DC): vctrl %.4f V, nc1 %.4f V, tap %.4f V, foot "
          "%.4f V; supply current of the three filters %.1f uA"
          % (val["v(vctrl)"], val["v(xlpf.nc1)"], val["v(xlpf.tap)"], val["v(xlpf.foot)"],
             -val["i(vdd)"] * 1e6))
    report("qclk_lpf hold devices, preset settled", LPF_DEVS, val, tables)
    d = spice.read_wrdata(os.path.join(work, "lpf_tran.txt"))
    tv = {k.lower(): v for k, v in d.items()}
    for k, v in enumerate(VCTRL_ENDS):
        report("qclk_lpf hold devices, start of the preset from vctrl = nc1 = %.2f V" % v,
               ends[k], tv, tables, index=0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--keep", default=None, help="keep the decks and logs in this folder")
    ap.add_argument("--band", type=int, default=BAND, help="ring band (default %d)" % BAND)
    ap.add_argument("--vctrl", type=float, default=VCTRL,
                    help="ring control voltage, V (default %g)" % VCTRL)
    args = ap.parse_args(argv)
    tmp = None
    if args.keep:
        os.makedirs(args.keep, exist_ok=True)
        work = args.keep
    else:
        tmp = tempfile.TemporaryDirectory(prefix="qclk_oppoint_")
        work = tmp.name
    hdr = os.path.join(work, "kit_tt.spice")
    with open(hdr, "w") as f:
        f.write(kit_header())
    net = netlist(work)
    tables = read_table()
    print("# Operating points at tt (%.2f V, %g C), command `python3 studies/oppoint.py`"
          % (VDD, TEMP))
    ring_bias(work, hdr, net, tables, args.band, args.vctrl)
    divider(work, hdr, net, tables)
    lpf(work, hdr, net, tables)
    if tmp:
        tmp.cleanup()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, KeyError, OSError, ValueError) as exc:
        print("oppoint failed: %r" % (exc,), file=sys.stderr)
        sys.exit(1)
