#!/usr/bin/env python3
"""Block swaps in the behavioural loop scaffold (not part of the IP): one transistor block or group
at a time in an otherwise behavioural loop, to find which block brings which fault.

Run from the repository root:
    python3 benches/scaffold/swaps.py --work DIR [--header FILE] [--swap NAME ...]
        [--band B --vpre V --kvco HZ_PER_V --tfb0 S]  (skip the open-loop runs)
        [--code C] [--rf OHM]                         (pump code, behavioural filter's R)
        [--block NAME=FILE ...]                       (a trial copy of a block, not the block)
        [--write-only]                                (write the decks, run nothing)
FILE is the kit's model include for tt (for instance the lines `signoff sim` writes at the top of
its decks); without it the deck calls the kit's .lib at tt, which takes longer to load.

tt only: 1.8 V, 25 C, N = 7 (700 MHz). Defaults: pump code 2 (Icp = 7.5 uA on iref = 10 uA) and,
wherever the filter is behavioural, R = 7.15 kohm, C1 = 51.6 pF, C2 = 3.4 pF. The blocks are read
from analog/ once, at the start, and copied into DIR/blocks, so that every deck of one invocation
sees the same version of each block; their md5 are printed.

Decks (each written into DIR as swap_<name>.sp and run there, one ngspice at a time):
  open  (always, unless --vpre is given) open loop as benches/loop.py does it: qclk_bias +
        qclk_ring + four qclk_d2s (trims at mid-code) + qclk_div, vctrl from a source behind
        1 kohm; every band at 0.9 V, the nearest band to 700 MHz, then three points around the
        estimate for the control voltage (vpre) and the gain (Kvco) there.
  pump  qclk_cp at the pump code, output held at vpre: DC currents of each side, and the charge a
        reference period of up alone, dn alone and both pulsed 200, 400 and 600 ps (complementary
        drive behind 500 ohm, 50 ps edges), how much of it comes after the pulse, the charge
        left by equal pulses and the offset the loop needs to balance it.
  0     all behavioural: PFD, pump, filter and phase-integrator VCO (Kvco and vpre from the open
        loop), a 100 MHz reference with 100 ps edges behind 100 ohm.
  1     oscillator in transistors (bias, ring, four converters, divider; I and Q loaded as in the
        loop bench), behavioural PFD, pump and filter.
  2     + qclk_refbuf and qclk_pfd. The pump stays behavioural and reads the PFD's up (its NMOS
        switches' gate) and dnb (its PMOS switches' gate); the PFD's four outputs are loaded by a
        transistor qclk_cp whose output is held at v(vctrl) by a voltage follower, so the PFD sees
        its real load, and that pump's mean current is recorded (what the transistor pump would
        deliver at the behavioural pump's balance).
  3     + qclk_cp (its iref pin fed 10 uA with 10 Mohm), behavioural filter.
  4     + qclk_lpf (hold low): the whole loop in transistors but for the detectors and comparators.
  cp    reverse check: the transistor pump alone in an otherwise behavioural loop (the behavioural
        PFD drives up, upb, dn, dnb through 500 ohm; behavioural filter and VCO).
Every closed loop starts from the same preset: vctrl and the filter's C1 plate at vpre, the ring
kicked as in the loop bench, the PFD reset, and the reference's first edge 1 ns after the deck's
own first feedback edge (found in a 25 ns run of the same deck with the reference held back): a
1 ns phase step with the reference late, as in the scaffold. 3 us at a 28.6 ps maximum step (50
points a 700 MHz cycle), trap; decks with the behavioural PFD at the scaffold's tolerances.

Figures per closed loop (offset = feedback edge minus reference edge at the PFD's inputs, vdd/2
crossings; positive: feedback late): locked (the loop bench's criterion: last 100 reference cycles,
output frequency within 100 ppm, offset moving under 10 ps p-p), first offset, largest offset,
settling time (from the first reference edge to the first edge after which the offset stays
within 10 ps p-p to the end of the run, as scaffold.py measures it), static offset (mean over the
last 100 cycles), vctrl ripple (p-p over the last 100 cycles, and the mean p-p within one
reference cycle), the mean up and dn pulse (area / vdd a cycle of the signals the pump uses), and
for swap 2 the held transistor pump's mean current (positive: it sinks).

B sources and ideal parts are only in the behavioural remainder; the IP blocks are included
unchanged.
"""
import argparse
import hashlib
import math
import os
import pathlib
import sys

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import decks  # noqa: E402
from qclk_meas import lock, spice, wave  # noqa: E402

ANALOG = ROOT / "analog"
VDD = 1.8
TEMP = 25.0
FREF = 100e6
T = 1.0 / FREF
NDIV = 7
RATIO = NDIV - 4
BAND = 7                       # the first ring's band at 700 MHz; the open-loop run sets PRE["band"]
ICP_CODE = 2
IREF = 10e-6
ICP = IREF * (1 + ICP_CODE) / 4
RF, CF1, CF2 = 7150.0, 51.6e-12, 3.4e-12
TSTOP = 3.0e-6
TMAX = 1.0 / (50 * NDIV * FREF)
PH_STEP = 1e-9                 # feedback leads the reference by this much at the start
PRE_REF = 60e-9                # reference held back this long in the short run that finds ...
PRE_STOP = 25e-9               # ... the feedback's first edge (run this long)
V_MID = VDD - 0.9              # the filter's mid-range (benches/loop_codes.py HOLD_BELOW_VDD)
OPEN_DV = 0.03                 # the three open-loop points around the estimate
PRE = {"band": BAND}
OPEN_STOP = 45e-9
OPEN_FROM = 12e-9
EDGE = 100e-12                 # 10-90 % edge of the reference generator
DRV_R = 500.0                  # source resistance of the scaffold PFD's drive into a transistor pump
OPTIONS = "reltol=1e-4 abstol=1e-12 vntol=1e-7"   # the scaffold's tolerances, for its behavioural latches
SWAPS = ("0", "1", "2", "3", "4", "cp", "pump")
BLOCKS = {
    "open": ["qclk_bias", "qclk_ring", "qclk_d2s", "qclk_div"],
    "0": [],
    "1": ["qclk_bias", "qclk_ring", "qclk_d2s", "qclk_div"],
    "2": ["qclk_bias", "qclk_ring", "qclk_d2s", "qclk_div", "qclk_refbuf", "qclk_pfd", "qclk_cp"],
    "3": ["qclk_bias", "qclk_ring", "qclk_d2s", "qclk_div", "qclk_refbuf", "qclk_pfd", "qclk_cp"],
    "4": ["qclk_bias", "qclk_ring", "qclk_d2s", "qclk_div", "qclk_refbuf", "qclk_pfd", "qclk_cp",
          "qclk_lpf"],
    "cp": ["qclk_cp"],
}


def kit_header(args):
    if args.header:
        return f".include {pathlib.Path(args.header).resolve()}\n"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp {TEMP:g}\n.option seed=1\n")


OVERRIDE = {}                  # block -> file standing in for analog/<block>.spice (--block)


def block_file(b):
    return pathlib.Path(OVERRIDE.get(b, ANALOG / f"{b}.spice")).resolve()


def md5s(blocks):
    out = {}
    for b in sorted(set(blocks)):
        p = block_file(b)
        out[b] = hashlib.md5(p.read_bytes()).hexdigest()[:10]
    return out


def code(prefix, value, width):
    return decks.code_sources(prefix, value, width, VDD)


# ---------------------------------------------------------------------------------------------
# pieces of the behavioural remainder
# ---------------------------------------------------------------------------------------------
def reference(t50):
    """Reference generator behind 100 ohm with 100 ps edges; first rising 50 % crossing near t50
    (the pulse edge is 0-100 % over EDGE/0.8)."""
    e = EDGE / 0.8
    return (f"Vrefgen refgen 0 pulse(0 {VDD} {t50 - e / 2:.6e} {e:.4e} {e:.4e} "
            f"{T / 2 - e:.6e} {T:.6e})\n"
            f"Rrefgen refgen {{REFNODE}} {decks.REF_R:g}\n"
            f"Cpadref {{REFNODE}} 0 {decks.REF_PAD_C:.3e}\n")


BEH_PFD = """* ---- behavioural PFD: tri-state, two edge-set latches reset by up AND dn through an RC of
* 300 ps (the scaffold's reset delay); outputs bup, bdn (0..vdd). A rising edge of ref (fb) at
* its vdd/2 crossing makes a set pulse of about 100 ps (ideal comparator, then the comparator AND
* NOT its own RC-delayed copy); each latch holds through its own positive feedback:
*   q' = vdd sig(10 (q/vdd - 0.5 + 2 set - 3 reset)),  sig(y) = (1 + tanh y)/2, time constant 20 ps.
* The same for both inputs: an ideal, symmetric PFD. (The scaffold's master-slave latches race on
* the 100 ps edges of this reference at the default tolerances, so they are not used here.) ---
Bkr kr 0 V = 0.5*(1+tanh((v(ref)-{V}*0.5)/0.01))
Rkrd kr krd 1k
Ckrd krd 0 150f
Bsr sr 0 V = v(kr)*0.5*(1+tanh((0.5-v(krd))/0.05))
Bkf kf 0 V = 0.5*(1+tanh((v(fb)-{V}*0.5)/0.01))
Rkfd kf kfd 1k
Ckfd kfd 0 150f
Bsf sf 0 V = v(kf)*0.5*(1+tanh((0.5-v(kfd))/0.05))
Brs rs 0 V = 0.5*(1+tanh(20*(v(rst)/{V}-0.5)))
Bup upt 0 V = {V}*0.5*(1+tanh(10*(v(bup)/{V} - 0.5 + 2*v(sr) - 3*v(rs))))
Rup upt bup 1k
Cup bup 0 20f
Bdn dnt 0 V = {V}*0.5*(1+tanh(10*(v(bdn)/{V} - 0.5 + 2*v(sf) - 3*v(rs))))
Rdn dnt bdn 1k
Cdn bdn 0 20f
Brst rstt 0 V = {V}*0.5*(1+tanh(20*(v(bup)/{V}*v(bdn)/{V} - 0.5)))
Rrst rstt rst 1k
Crst rst 0 300f
* the transistor PFD's input load on fb, estimated (inverter 0.84/0.15 + 1.68/0.15: about 5 fF)
Cpfdin fb 0 5f
""".replace("{V}", f"{VDD}")

BEH_PFD_IC = "v(bup)=0 v(bdn)=0 v(rst)=0 v(upt)=0 v(dnt)=0 v(rstt)=0"


def beh_pump_from_beh_pfd():
    return ("* ---- behavioural pump: up pulls charge out of vctrl, dn pushes it in ----\n"
            f"Bcp vctrl 0 I = {ICP:.6e}*(v(bup) - v(bdn))/{VDD}\n")


def beh_pump_from_tr_pfd():
    """Reads the signals the transistor pump's switches see: up (NMOS sink) and dnb (PMOS source)."""
    return ("* ---- behavioural pump, read from the transistor PFD's up and dnb ----\n"
            f"Bcp vctrl 0 I = {ICP:.6e}*(v(up) - ({VDD} - v(dnb)))/{VDD}\n")


def beh_drive_tr_pump():
    """The scaffold PFD's outputs and their complements into a transistor pump, behind DRV_R."""
    out = "* ---- scaffold PFD drives the transistor pump's four inputs through a source resistance ----\n"
    for pin, expr in (("up", "v(bup)"), ("upb", f"{VDD}-v(bup)"),
                      ("dn", "v(bdn)"), ("dnb", f"{VDD}-v(bdn)")):
        out += f"Bdrv{pin} drv{pin} 0 V = {expr}\nRdrv{pin} drv{pin} {pin} {DRV_R:g}\n"
    return out


def beh_filter():
    return ("* ---- behavioural filter, returned to vdd ----\n"
            f"R1 vctrl vx {RF:g}\nC1 vx vdd {CF1:.4e}\nC2 vctrl vdd {CF2:.4e}\n")


BEH_TFB0 = 2.5e-9       # first feedback edge of the behavioural VCO (the scaffold's phase origin)


def beh_vco(kvco, vctrl0):
    """The scaffold's phase integrator (cycles); fb rises where fref*t - 0.25 + phx/N crosses an
    integer, the first time at BEH_TFB0 = 2.5 ns (fb is low at t = 0)."""
    return ("* ---- behavioural VCO and divider: f = N fref + kvco (vctrl0 - vctrl), fb = its phase / N ----\n"
            f"Bph 0 phx I = {kvco:.6e}*({vctrl0:.6f} - v(vctrl))\nCph phx 0 1\n"
            f"Bfb fb 0 V = {VDD}*0.5*(1+tanh(sin(2*pi*({FREF:g}*time - 0.25 + v(phx)/{NDIV}))/0.005))\n")


def tr_oscillator():
    """qclk_bias, qclk_ring, four qclk_d2s, qclk_div, wired as in qclk_core, with the core's and the
    loop bench's wire loads and the I and Q loads."""
    mid = "0 0 0 0 vdd"
    return ("* ---- oscillator in transistors (wired as in qclk_core) ----\n"
            f"Ven en 0 {VDD}\n" + code("band", PRE["band"], 3) + code("ratio", RATIO, 2) +
            "Xbias vctrl en band0 band1 band2 vbn vbp vdd 0 qclk_bias\n"
            "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 qclk_ring\n"
            f"Xd2si s1p s1n {mid} {mid} i vdd 0 qclk_d2s\n"
            f"Xd2sq s3p s3n {mid} {mid} q vdd 0 qclk_d2s\n"
            f"Xd2sf s2p s2n {mid} {mid} fbclk vdd 0 qclk_d2s\n"
            f"Xd2sd s4p s4n {mid} {mid} dum vdd 0 qclk_d2s\n"
            "Xdiv fbclk ratio0 ratio1 fb vdd 0 qclk_div\n"
            "* qclk_core's estimated routes, and the fb pin's load in the loop bench\n"
            "Cwvctrl vctrl 0 6f\nCwvbn vbn 0 8f\nCwvbp vbp 0 8f\nCwfb fb 0 5f\nCwfbclk fbclk 0 3f\n"
            "Cwdum dum 0 8f\nCwfbpin fb 0 10f\n"
            f"Vddl vddl 0 {VDD}\n" + decks.iq_loads())


def tr_refbuf_pfd():
    return ("* ---- reference buffer and PFD in transistors ----\n"
            "Xrefbuf refin ref vdd 0 qclk_refbuf\nCwref ref 0 5f\n"
            "Xpfd ref fb up upb dn dnb vdd 0 qclk_pfd\n")


def tr_pump(out_node, iref_node, tag=""):
    return (f"* ---- pump in transistors{tag} ----\n"
            f"Iref{iref_node} vdd {iref_node} {IREF:.3e}\nRirefout{iref_node} vdd {iref_node} "
            f"{decks.IREF_ROUT:.3e}\n"
            f"Xcp{iref_node} up upb dn dnb ic0 ic1 ic2 ic3 {iref_node} {out_node} vdd 0 qclk_cp\n")


def tr_lpf():
    return ("* ---- filter in transistors, hold low ----\n"
            "Vhold hold 0 0\nXlpf vctrl hold vdd 0 qclk_lpf\n")


def includes(blocks, folder):
    files = sorted(set(blocks))
    out = "".join(f".include {block_file(b)}\n" for b in files)
    if "qclk_ring" in files:
        decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", folder)
        out += f".include {pathlib.Path(folder).resolve() / 'sky130_fd_sc_hd__clkbuf_16.spice'}\n"
    return out


def control(saves, tstop, tmax, outfile, extra="", tight=True):
    return (".options method=trap" + (f" {OPTIONS}" if tight else "") + "\n.control\n" + spice.control_header() +
            "save " + " ".join(saves) + "\n" + extra +
            f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}\n"
            f"wrdata {outfile} " + " ".join(saves) + "\n.endc\n.end\n")


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------
def open_deck(args, folder, runs, tag):
    """runs: list of (band, vctrl); one tran each, written to <tag>_<k>.txt."""
    txt = "qclk swap: open loop, oscillator in transistors at forced control voltages\n"
    txt += kit_header(args) + includes(BLOCKS["open"], folder)
    txt += f"Vdd vdd 0 {VDD}\nVctl vctl 0 {runs[0][1]}\nRctl vctl vctrl 1k\n" + tr_oscillator()
    txt += f".ic v(s1p)={VDD} v(s1n)={VDD - 0.6:.4f}\n"
    txt += ".options method=trap\n.control\n" + spice.control_header()
    txt += "save v(fbclk) v(fb) v(i)\n"
    for k, (b, v) in enumerate(runs):
        txt += decks.alter_codes("band", b, 3, VDD) + f"alter vctl dc = {v:.4f}\n"
        txt += f"tran {TMAX:.4e} {OPEN_STOP:.4e} 0 {TMAX:.4e}\n"
        txt += f"wrdata {tag}_{k}.txt v(fbclk) v(fb) v(i)\n"
    txt += ".endc\n.end\n"
    return txt


def run_open(args, folder, runs, tag):
    txt = open_deck(args, folder, runs, tag)
    spice.run(txt, folder, f"swap_{tag}", expect=[f"{tag}_{k}.txt" for k in range(len(runs))])
    out = []
    for k in range(len(runs)):
        d = spice.read_wrdata(folder / f"{tag}_{k}.txt")
        t = d["time"]
        ring = wave.window(wave.crossings(t, d["v(fbclk)"], VDD / 2, "rise"), OPEN_FROM)
        out.append((wave.frequency(ring, min_cycles=6), wave.crossings(t, d["v(fb)"], VDD / 2, "rise")))
    return out


def preset(args, folder):
    """As the loop bench: every band at the filter's mid-range, the nearest band, then the
    control voltage for N x 100 MHz from three points around the estimate (quadratic fit), and
    the first feedback edge there."""
    f_want = NDIV * FREF
    res = run_open(args, folder, [(b, V_MID) for b in range(8)], "bands")
    fm = [r[0] for r in res]
    print("  bands at vctrl = %.2f V: %s MHz" % (V_MID, ", ".join("%.0f" % (f / 1e6) for f in fm)),
          flush=True)
    band = int(np.argmin([abs(math.log(f / f_want)) for f in fm]))
    PRE["band"] = band
    # first estimate from the neighbouring band's slope is not needed: centre on V_MID and step
    vs = [V_MID - OPEN_DV, V_MID, V_MID + OPEN_DV]
    for _ in range(3):
        res = run_open(args, folder, [(band, v) for v in vs], f"b{band}")
        f = np.array([r[0] for r in res])
        p = np.polyfit(vs, f, 2)
        roots = np.roots([p[0], p[1], p[2] - f_want])
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots > vs[0] - 0.15) & (roots < vs[-1] + 0.15)]
        if roots.size == 0:
            raise spice.SimulationError(f"band {band}: {f_want / 1e6:.0f} MHz not reached near {vs}")
        vpre = float(roots[np.argmin(abs(roots - vs[1]))])
        if vs[0] <= vpre <= vs[-1]:
            break
        vs = [vpre - OPEN_DV, vpre, vpre + OPEN_DV]
    else:
        raise spice.SimulationError(f"band {band}: control voltage search did not converge")
    kvco = float(-(2 * p[0] * vpre + p[1]))
    # the preset point itself, for the first feedback edge
    (fp, fb), = run_open(args, folder, [(band, vpre)], "preset")
    if fb.size < 2:
        raise spice.SimulationError("the divider gave fewer than two edges open-loop")
    print("  band %d: %s MHz at vctrl = %s V; %.0f MHz at vctrl = %.4f V (open loop there: %.2f MHz),"
          " Kvco %.3f GHz/V; first fb edge %.3f ns"
          % (band, ", ".join("%.2f" % (x / 1e6) for x in f), ", ".join("%.3f" % x for x in vs),
             f_want / 1e6, vpre, fp / 1e6, kvco / 1e9, fb[0] * 1e9), flush=True)
    return {"band": band, "vpre": vpre, "kvco": kvco, "tfb0": float(fb[0])}


def closed_deck(name, args, folder, pre, t_ref=None, tstop=TSTOP, out=None):
    """The closed loop `name`; the reference's first edge at t_ref (default: 1 ns after the
    feedback's first edge), run to tstop, written to `out` (default swap_<name>.txt)."""
    vpre, kvco = pre["vpre"], pre["kvco"]
    blocks = BLOCKS[name]
    title = {
        "0": "all behavioural (the scaffold), same preset and phase step",
        "1": "oscillator in transistors (bias, ring, four d2s, divider); PFD, pump, filter behavioural",
        "2": "oscillator, refbuf and PFD in transistors; pump (loaded by a held transistor pump) and filter behavioural",
        "3": "oscillator, refbuf, PFD and pump in transistors; filter behavioural",
        "4": "oscillator, refbuf, PFD, pump and filter in transistors (no detectors or comparators)",
        "cp": "reverse check: transistor pump alone; PFD, filter and VCO behavioural",
    }[name]
    txt = f"qclk swap {name}: {title}. Not part of the IP.\n"
    if blocks:
        txt += kit_header(args) + includes(blocks, folder)
    txt += f"Vdd vdd 0 {VDD}\n"
    tr_osc = "qclk_ring" in blocks
    if t_ref is None:
        t_ref = (pre["tfb0"] if tr_osc else BEH_TFB0) + PH_STEP
    refnode = "refin" if name in ("2", "3", "4") else "ref"
    txt += reference(t_ref).replace("{REFNODE}", refnode)
    ics = [f"v(vctrl)={vpre:.5f}"]
    if name in ("0", "1", "cp"):
        txt += BEH_PFD
        ics.append(BEH_PFD_IC)
    else:
        txt += tr_refbuf_pfd()
        # the PFD starts reset, as in the loop bench
        ics += ["v(xpfd.qu)=0", "v(xpfd.qd)=0", "v(up)=0", "v(dn)=0", f"v(upb)={VDD}", f"v(dnb)={VDD}"]
    if name in ("0", "1"):
        txt += beh_pump_from_beh_pfd()
    elif name == "2":
        txt += beh_pump_from_tr_pfd()
        txt += "* the PFD's real load: a transistor pump held at v(vctrl) (measured through vcpl)\n"
        txt += "Ecpl vcplx 0 vctrl 0 1\nVcpl vcplx vcpl 0\n" + tr_pump("vcpl", "irefl", " (load only)")
    elif name == "cp":
        txt += beh_drive_tr_pump() + tr_pump("vctrl", "iref")
    else:
        txt += tr_pump("vctrl", "iref")
    if name in ("2", "3", "4", "cp"):
        txt += code("ic", ICP_CODE, 4)
    if name == "4":
        txt += tr_lpf()
        ics.append(f"v(xlpf.nc1)={vpre:.5f}")
    else:
        txt += beh_filter()
        ics.append(f"v(vx)={vpre:.5f}")
    if tr_osc:
        txt += tr_oscillator()
        ics += [f"v(s1p)={VDD}", f"v(s1n)={VDD - 0.6:.4f}"]
    else:
        txt += beh_vco(kvco, vpre)
        ics.append("v(phx)=0")
    txt += ".ic " + " ".join(ics) + "\n"
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    if name in ("0", "1", "cp"):
        saves += ["v(bup)", "v(bdn)"]
    if name in ("2", "3", "4", "cp"):
        saves += ["v(up)", "v(dnb)"]
    if name == "2":
        saves += ["i(vcpl)"]
    saves += ["v(i)"] if tr_osc else ["v(phx)"]
    # the behavioural PFD's latches need the scaffold's tolerances; decks without it keep the
    # simulator's defaults, as the loop bench does
    txt += control(saves, tstop, TMAX, out or f"swap_{name}.txt", tight=name in ("0", "1", "cp"))
    return txt


PUMP_W = (0.2e-9, 0.4e-9, 0.6e-9)   # pulse widths (50 % to 50 % at the source) of the pulse runs
PUMP_EDGE = 50e-12            # 0-100 % edge of the pump-drive pulses
PUMP_PERIODS = 8


def pump_dc_deck(args, folder):
    """qclk_cp at the pump code with its output on a source: output current against output voltage with
    up alone, dn alone, both and neither switched on (static levels behind DRV_R)."""
    txt = f"qclk swap: pump characterisation, DC (code {ICP_CODE}, iref 10 uA behind 10 Mohm)\n"
    txt += kit_header(args) + includes(["qclk_cp"], folder)
    txt += f"Vdd vdd 0 {VDD}\nVout out 0 {PRE['vpre']:.4f}\n" + code("ic", ICP_CODE, 4)
    for pin in ("up", "upb", "dn", "dnb"):
        txt += f"V{pin} drv{pin} 0 0\nRdrv{pin} drv{pin} {pin} {DRV_R:g}\n"
    txt += (f"Iref vdd iref {IREF:.3e}\nRirefout vdd iref {decks.IREF_ROUT:.3e}\n"
            "Xcp up upb dn dnb ic0 ic1 ic2 ic3 iref out vdd 0 qclk_cp\n")
    txt += f".options method=trap {OPTIONS}\n.control\n" + spice.control_header()
    states = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "both": (1, 0, 1, 0), "off": (0, 1, 0, 1)}
    for name, (u, ub, dd, db) in states.items():
        for pin, b in zip(("up", "upb", "dn", "dnb"), (u, ub, dd, db)):
            txt += f"alter v{pin} dc = {VDD if b else 0}\n"
        txt += "dc vout 0.4 1.4 0.01\n"
        txt += f"wrdata pump_dc_{name}.txt i(vout)\n"
    txt += ".endc\n.end\n"
    return txt


def pump_pulse_deck(args, folder, w_up, w_dn):
    """qclk_cp at the pump code, output held at the preset vctrl; up and dn pulsed once a period with
    widths w_up and w_dn (0: not pulsed), rising together, 50 ps edges behind DRV_R."""
    txt = (f"qclk swap: pump characterisation, pulses up {w_up * 1e12:.0f} ps, dn "
           f"{w_dn * 1e12:.0f} ps (code {ICP_CODE})\n")
    txt += kit_header(args) + includes(["qclk_cp"], folder)
    txt += f"Vdd vdd 0 {VDD}\nVout out 0 {PRE['vpre']:.4f}\n" + code("ic", ICP_CODE, 4)
    e = PUMP_EDGE
    for pin, w, inv in (("up", w_up, 0), ("upb", w_up, 1), ("dn", w_dn, 0), ("dnb", w_dn, 1)):
        lo, hi = (VDD, 0) if inv else (0, VDD)
        if w > 0:
            txt += (f"V{pin} drv{pin} 0 pulse({lo} {hi} {2e-9 - e / 2:.4e} {e:.3e} {e:.3e} "
                    f"{w - e:.4e} {T:.4e})\n")
        else:
            txt += f"V{pin} drv{pin} 0 {lo}\n"
        txt += f"Rdrv{pin} drv{pin} {pin} {DRV_R:g}\n"
    txt += (f"Iref vdd iref {IREF:.3e}\nRirefout vdd iref {decks.IREF_ROUT:.3e}\n"
            "Xcp up upb dn dnb ic0 ic1 ic2 ic3 iref out vdd 0 qclk_cp\n")
    txt += control(["i(vout)", "v(up)", "v(dnb)"], PUMP_PERIODS * T, 2e-12, "pump_pulse.txt")
    return txt


def run_pump(args, folder):
    """Prints the pump's DC currents and its charge per pulse; returns nothing (figures printed)."""
    print("pump characterisation, blocks:", md5s(["qclk_cp"]), flush=True)
    txt = pump_dc_deck(args, folder)
    (folder / "swap_pump_dc.sp").write_text(txt)
    spice.run(txt, folder, "swap_pump_dc",
              expect=[f"pump_dc_{n}.txt" for n in ("up", "dn", "both", "off")])
    cur = {}
    for n in ("up", "dn", "both", "off"):
        d = spice.read_wrdata(folder / f"pump_dc_{n}.txt")
        v = d["time"]                     # the sweep variable is the scale
        # i(vout) flows from node out into the source's + terminal: by KCL at out it is the
        # current the pump pushes out of its out pin (positive: sourcing, as dn does)
        cur[n] = (v, d["i(vout)"])
    for vv in (0.7, 0.85, PRE['vpre'], 1.05, 1.2):
        row = {n: float(np.interp(vv, *cur[n])) * 1e6 for n in cur}
        print(f"  out = {vv:.4f} V: up alone sinks {-row['up']:.3f} uA, dn alone sources "
              f"{row['dn']:.3f} uA, both {row['both']:+.3f} uA, neither {row['off']:+.4f} uA "
              "(signed: positive is current pushed into out)", flush=True)
    print("  pulses (output held at %.4f V, charge per reference period, positive: pushed into out):"
          % PRE["vpre"], flush=True)
    cases = [(w, 0) for w in PUMP_W] + [(0, w) for w in PUMP_W] + [(w, w) for w in PUMP_W]
    q = {}
    for wu, wd in cases:
        txt = pump_pulse_deck(args, folder, wu, wd)
        nm = f"swap_pump_u{wu * 1e12:.0f}_d{wd * 1e12:.0f}"
        (folder / f"{nm}.sp").write_text(txt)
        spice.run(txt, folder, nm, expect=["pump_pulse.txt"])
        d = spice.read_wrdata(folder / "pump_pulse.txt")
        t, i = d["time"], d["i(vout)"]
        qs = []
        for k in range(PUMP_PERIODS - 4, PUMP_PERIODS):
            qs.append(wave.mean_power(t, i, 1.0, k * T, (k + 1) * T - 1e-13) * T)
        q[(wu, wd)] = float(np.mean(qs))
        # how much of it arrives while the pulse lasts (to 50 ps after its end) and how much later
        k = PUMP_PERIODS - 1
        t_end = k * T + 2e-9 + max(wu, wd) + 50e-12
        q_in = wave.mean_power(t, i, 1.0, k * T, t_end) * (t_end - k * T)
        q_after = wave.mean_power(t, i, 1.0, t_end, (k + 1) * T - 1e-13) * ((k + 1) * T - 1e-13 - t_end)
        print(f"    up {wu * 1e12:3.0f} ps, dn {wd * 1e12:3.0f} ps: {q[(wu, wd)] * 1e15:+8.3f} fC "
              f"(spread over 4 periods {np.ptp(qs) * 1e15:.3f} fC; {q_in * 1e15:+.3f} fC up to 50 ps "
              f"after the pulse, {q_after * 1e15:+.3f} fC later in the period)", flush=True)
    for side, sel in (("up", lambda w: (w, 0)), ("dn", lambda w: (0, w))):
        ws = np.array(PUMP_W)
        qs = np.array([q[sel(w)] for w in PUMP_W])
        p = np.polyfit(ws, qs, 1)
        print(f"  {side} alone: charge = {p[0] * 1e6:+.3f} uA x width {p[1] * 1e15:+.3f} fC: the pulse "
              f"acts {p[1] / p[0] * 1e12:+.1f} ps wider than it is", flush=True)
        q[side] = (p[0], p[1])
    qn = q[(PUMP_W[0], PUMP_W[0])]
    print(f"  equal {PUMP_W[0] * 1e12:.0f} ps pulses leave {qn * 1e15:+.3f} fC a period: the loop balances "
          f"it with up {qn / -q['up'][0] * 1e12:+.0f} ps wider than dn (feedback that much late)",
          flush=True)


# ---------------------------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------------------------
def settling(tref, off, t0, band=10e-12):
    """As scaffold.py: first reference edge from which the offset stays within `band` p-p to the
    end of the run (at least 1 us of run left); returns time after t0 or None."""
    rmax = np.maximum.accumulate(off[::-1])[::-1]
    rmin = np.minimum.accumulate(off[::-1])[::-1]
    ok = np.nonzero(rmax - rmin < band)[0]
    if len(ok) == 0 or tref[-1] - tref[ok[0]] < 1e-6:
        return None
    return float(tref[ok[0]] - t0)


def measure_closed(name, folder):
    d = spice.read_wrdata(folder / f"swap_{name}.txt")
    t = d["time"]
    ref = wave.crossings(t, d["v(ref)"], VDD / 2, "rise")
    fb = wave.crossings(t, d["v(fb)"], VDD / 2, "rise")
    off = wave.pair_offsets(ref, fb, 0.5 * T)
    if "v(i)" in d:
        out = wave.crossings(t, d["v(i)"], VDD / 2, "rise")
    else:
        # the behavioural VCO's own cycles: where its phase N (fref t - 0.25) + phx crosses an integer
        g = NDIV * (FREF * t - 0.25) + d["v(phx)"]
        ks = np.arange(math.ceil(g[0]), math.floor(g[-1]) + 1)
        out = np.interp(ks, g, t)
    r = lock.judge(ref, fb, out, NDIV, FREF)
    t0w, t1w = r.window_ns[0] * 1e-9, r.window_ns[1] * 1e-9
    st = settling(ref, off, ref[0])
    vc = d["v(vctrl)"]
    win = (t >= t0w) & (t <= t1w)
    per = []
    for a, b in zip(ref[-101:-1], ref[-100:]):
        m = (t >= a) & (t < b)
        per.append(vc[m].max() - vc[m].min())
    res = {
        "locked": r.locked, "freq_err_ppm": r.freq_err_ppm, "first_ps": off[0] * 1e12,
        "overshoot_ps": float(off.max()) * 1e12, "settle_us": st * 1e6 if st is not None else None,
        "static_ps": r.static_offset_ps, "pp_ps": r.offset_pp_ps,
        "vctrl_mean": float(np.mean(vc[win])), "vctrl_pp_mv": float(np.ptp(vc[win])) * 1e3,
        "vctrl_cycle_pp_mv": float(np.mean(per)) * 1e3,
    }
    if "i(vcpl)" in d:
        # current of the held pump out of its output node (vcpl) into the follower: i(vcpl) flows
        # from vcplx to vcpl through the ammeter, i.e. into the pump's out pin
        i = d["i(vcpl)"]
        res["cpl_sink_ua"] = float(wave.mean_power(t, i, 1.0, t0w, t1w)) * 1e6
    if "v(up)" in d and "v(dnb)" in d:
        res["up_w_ps"], res["dn_w_ps"] = pulse_widths(t, d["v(up)"], VDD - d["v(dnb)"], ref[-101:])
    elif "v(bup)" in d:
        res["up_w_ps"], res["dn_w_ps"] = pulse_widths(t, d["v(bup)"], d["v(bdn)"], ref[-101:])
    return res, (ref, off, t, vc)


def pulse_widths(t, up, dn, edges):
    """Mean pulse area / vdd (s) of up and dn per reference cycle over the given window."""
    wu, wd = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        m = (t >= a - 2e-9) & (t < b - 2e-9)
        wu.append(np.trapezoid(up[m], t[m]) / VDD)
        wd.append(np.trapezoid(dn[m], t[m]) / VDD)
    return float(np.mean(wu)) * 1e12, float(np.mean(wd)) * 1e12


def main(argv=None):
    global ICP_CODE, ICP, RF
    ap = argparse.ArgumentParser(description="qclk block swaps in the behavioural scaffold (tt)")
    ap.add_argument("--work", required=True, help="run folder (decks and outputs go here)")
    ap.add_argument("--header", help="kit model file to .include (default: .lib of the kit, tt)")
    ap.add_argument("--swap", nargs="*", default=list(SWAPS), choices=SWAPS)
    ap.add_argument("--code", type=int, default=ICP_CODE, help="pump code (default 2)")
    ap.add_argument("--rf", type=float, default=RF, help="behavioural filter's R (ohm, default 7150)")
    ap.add_argument("--band", type=int, default=BAND)
    ap.add_argument("--vpre", type=float)
    ap.add_argument("--kvco", type=float)
    ap.add_argument("--tfb0", type=float)
    ap.add_argument("--write-only", action="store_true")
    ap.add_argument("--block", action="append", default=[], metavar="NAME=FILE",
                    help="use FILE for block NAME instead of analog/NAME.spice (a trial of a fix; "
                         "the result is then not the block's)")
    args = ap.parse_args(argv)
    ICP_CODE = args.code
    ICP = IREF * (1 + ICP_CODE) / 4
    RF = args.rf
    print(f"pump code {ICP_CODE}: Icp = {ICP * 1e6:.2f} uA (behavioural pump and the law); behavioural "
          f"filter R = {RF:.0f} ohm, C1 = {CF1 * 1e12:.1f} pF, C2 = {CF2 * 1e12:.2f} pF", flush=True)
    folder = pathlib.Path(args.work)
    folder.mkdir(parents=True, exist_ok=True)
    # The blocks are read once, here, and copied into the run folder: every deck of this
    # invocation sees the same version of each block, even while its file in analog/ changes.
    snap = folder / "blocks"
    snap.mkdir(exist_ok=True)
    for b in sorted({b for v in BLOCKS.values() for b in v}):
        (snap / f"{b}.spice").write_bytes((ANALOG / f"{b}.spice").read_bytes())
        OVERRIDE[b] = snap / f"{b}.spice"
    for item in args.block:
        name, _, path = item.partition("=")
        if name not in OVERRIDE or not pathlib.Path(path).is_file():
            ap.error(f"--block {item}: unknown block or missing file")
        OVERRIDE[name] = path
        print(f"block {name} taken from {path} (a trial, not analog/)", flush=True)
    print("blocks (md5, first 10 hex):", md5s(list(OVERRIDE)), flush=True)

    if args.vpre is None:
        print("open loop, blocks:", md5s(BLOCKS["open"]), flush=True)
        if args.write_only:
            pre = {"band": BAND, "vpre": 0.94, "kvco": 1.5e9, "tfb0": 5e-9}
        else:
            pre = preset(args, folder)
    else:
        pre = {"band": args.band, "vpre": args.vpre, "kvco": args.kvco, "tfb0": args.tfb0}
    PRE.update(pre)
    status = 0
    for name in args.swap:
        if name == "pump":
            if not args.write_only:
                run_pump(args, folder)
            continue
        p = dict(pre)
        if "qclk_ring" in BLOCKS[name] and not args.write_only:
            # The divider's state at t = 0 comes from this deck's own DC solution, so its first
            # edge is found in a short run of the same deck (the reference held back until after
            # it; nothing differs before that edge), and the reference placed 1 ns after it.
            txt = closed_deck(name, args, folder, pre, t_ref=PRE_REF, tstop=PRE_STOP,
                              out=f"swap_{name}_pre.txt")
            (folder / f"swap_{name}_pre.sp").write_text(txt)
            spice.run(txt, folder, f"swap_{name}_pre", expect=[f"swap_{name}_pre.txt"])
            d = spice.read_wrdata(folder / f"swap_{name}_pre.txt")
            fbe = wave.crossings(d["time"], d["v(fb)"], VDD / 2, "rise")
            if fbe.size == 0:
                raise spice.SimulationError(f"swap {name}: no feedback edge in {PRE_STOP * 1e9:.0f} ns")
            p["tfb0"] = float(fbe[0])
            print(f"  first feedback edge of this deck: {p['tfb0'] * 1e9:.3f} ns", flush=True)
        txt = closed_deck(name, args, folder, p)
        (folder / f"swap_{name}.sp").write_text(txt)
        if args.write_only:
            continue
        print(f"swap {name}: blocks {md5s(BLOCKS[name])}", flush=True)
        try:
            spice.run(txt, folder, f"swap_{name}", expect=[f"swap_{name}.txt"])
            res, _ = measure_closed(name, folder)
        except (spice.SimulationError, wave.MeasurementError) as exc:
            print(f"  failed: {exc}", flush=True)
            status = 1
            continue
        print("  " + ", ".join(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}"
                               for k, v in res.items()), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
