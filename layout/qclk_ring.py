#!/usr/bin/env python3
"""The ring oscillator's layout (qclk_ring, SKY130): writes build/gds/qclk_ring.gds, top cell qclk_ring.

Run from the repository root: python3 layout/qclk_ring.py. The sizes come from the device lines of
subcircuit qclk_stage in analog/qclk_ring.spice (w, l and m of Xm1, Xm2, Xmt, Xml1-Xml4), so that a
resize there is a rerun here; a device line that cannot be read, or whose nets differ from the
topology drawn here, stops the script with its line.

What is drawn, and why (the I-to-Q spacing rests on every stage and every ring net being alike):
- Placement: one stage cell (qclk_ring_stage) placed four times side by side at one pitch, stage 1 on
  the left. Each stage, bottom to top: a p-tap guard ring (vss) around the NMOS (tail rows, then the
  pair's two rows), the bus band, and an n-tap guard ring (vdd) in an n-well around the PMOS loads.
  Neighbouring stages share the side of their guard rings. The loads, the tail and the columns are
  mirror-symmetric about the stage's vertical axis, with outn, inp, Xml1, Xml2 on the left and
  outp, inn, Xml3, Xml4 their mirror images on the right; the pair is a cross-quad (below).
- Devices: fingers of the schematic's w and l on shared diffusion; each source/drain has a contacted
  li1 strip, and met1 runs over the diffusion join the strips of one net. Every row ends in one
  dummy finger on each side whose gate and both diffusions are on one net (a rail or, in the pair,
  the tail), so that LVS drops it as a shorted dummy.
  Loads (pfet_01v8): one row, interdigitated A B B A | C D D C with A = Xml1 (diode, outn), B = Xml2
  (vbp, outn), C = Xml3 (diode, outp), D = Xml4 (vbp, outp): each diode and its biased device are
  common-centroid and share their drains; the diodes' gates are contacted below the row and joined
  to their drains in li1, the biased devices' gates in poly bars above it on the vbp line.
  Pair (nfet_01v8_lvt, under lvtn): a cross-quad in two rows, so that a gradient in either direction
  across the stage gives Xm1 and Xm2 the same mean (common centroid): row R1 (lower) holds A = Xm1
  (gate inp, drain outn) on the left and B = Xm2 (inn, outp) on the right, row R2 (upper) B on the
  left and A on the right, m/2 fingers of each device in each row, at mirrored places. With m/2 odd
  (m = 2 here: one finger of each device in each row) a row is two diffusions, dummy tail A outn |
  outp B tail dummy, the drains facing each other across a 0.27 um gap; with m/2 even it is one,
  dummy tail A outn A tail B outp B tail dummy. Every output has one drain region in each row, so
  both outputs (and every ring net) have the same drain diffusion. Every finger's gate is contacted
  above its row. The mirrored pair drawn before (tail A outn A tail | tail B outp B tail in one row)
  shared each output's drain between its two fingers, but its halves were mirror images, not
  interdigitated, so a gradient across the stage gave the pair an offset; a common-centroid pair in
  one row (outn A tail B outp B tail A outn) puts outn at both ends and outp in the middle, wired
  unalike.
  Pair wiring: the two outputs' (and the two inputs') wires must cross, since each net has devices on
  the left in R1 and on the right in R2. Each output's column meets its R1 drains (on its own side)
  with a short met1 run, and its R2 drains (on the far side) with a met1 run across R2: outn's on
  R2's top track, outp's one track (0.43 um) lower, above R2's tail track. Each input's column meets
  its R1 gate contacts with a short run, and its R2 gate contacts with a run across R2's: inn's on
  the contacts, inp's one pitch above, reached by a li1 stub from each contact. So the crossing is
  made by parallel runs at two heights, each crossing the other net's li1 strips (or contacts) once,
  and outn and outp (inp and inn) get the same layers, run lengths and vias; the runs of a kind
  differ only in height, and the inputs' upper run adds its stubs. Extracted (capacitance, as below,
  with the other three height choices drawn in turn): the output on the higher R2 run carries
  0.021 fF more than the other, the input on the upper gate run 0.016 fF more; giving the higher
  runs to outn and inp, which lie on different ring nets of a stage (sKn is stage K's outn and stage
  K+1's inn), cancels them to 0.003-0.007 fF between sKp and sKn of the inner stages.
  Tail (nfet_01v8): m fingers in four rows of m/4 (m a multiple of 8, so that each row's
  diffusions, vss vss tail vss ... tail vss vss, are mirror-symmetric and both dummies lie between
  vss regions), sources on vss, drains on the tail, in two pairs of rows, bottom to top T4 T3 |
  T2 T1: the gates of a pair's two rows are joined in one poly bar between them on a vbn line, and
  each row's dummies have their gate contacts on the side away from that bar (between the pairs,
  T3's and T2's face each other). With l = 0.9 a row of m/4 = 4 fingers and its two dummies is
  7.36 um long and still sets the stage's width (the loads' row 5.24 um, the pair's rows 3.15 um);
  in two rows of m/2 it was 12.08 um.
- Bus: the eight ring nets run on met3 as full-width horizontal tracks across the whole block in
  the band between the NMOS and PMOS, in the order vss s1p s1n vss s2p s2n vss s3p s3n vss s4p s4n
  vss: a vss shield between pairs and at both edges, so every signal track has the same length, one
  vss neighbour and one signal neighbour. Each stage has four met2 columns through the whole band:
  outn at 1.74 um left of the stage's axis, inp at 0.70 um left, inn and outp their mirror images.
  An output column meets its own track with one via2 and runs from the pair's R1 runs to the loads'
  drains; an input column meets the track of the stage it reads with one via2 and runs from the
  pair's R1 gate runs to the band's top. So every ring net is one track, one output column and one
  input column, with the same lengths, layers and via counts. The columns' places were chosen by
  extraction in trials on the drawing before its last changes (inputs at 0.70-1.72 um, outputs at
  1.60-2.60 um from the axis): inputs nearer the axis have shorter runs, and outputs farther out
  couple less to the inputs but bring the end stages' columns nearer the shield straps. Inputs at
  0.70 um (0.42 um clear of the tail's column) and outputs at 1.74 um (as in the mirrored pair)
  came within 0.03 fF of the least wiring found (0.75 and 1.90 um) and left the ring nets of the
  block's end stages within 0.06 fF of the inner ones (0.07-0.14 fF with the outputs at
  1.90-2.60 um; 1.60 um cost 0.08 fF more on every net). Each track ends at the block's right
  edge, where the converter's wire begins, and is labelled there. The shields are tied to the
  p-tap ring by a met2 strap at each end of the block.
- Twist: stage 1's input columns meet the s4 tracks crossed (inp on s4n, inn on s4p); the other
  stages' meet their predecessor's tracks straight. Only the track a via2 lands on differs, so the
  twist loads no stage or net more than another.
- Guard rings: a p-tap ring (psdm) around each stage's NMOS, the only substrate tie, on vss, with a
  wide met1 vss rail over its bottom side; an n-tap ring (nsdm) around each stage's PMOS in one
  n-well across the block, on vdd, with a wide met1 vdd rail over its top side. Each row's rail
  track ends on the sides of its ring.
- Bias: vbn (met1, two lines, one between the rows of each tail pair) and vbp (met1, above the
  loads) run across the whole block and reach every stage alike. The two vbn lines are joined in
  every stage by a met2 strap on each side of its p-tap ring (a via1 on each line), so that
  neighbouring stages share a strap and every stage, the end ones too, has one on either side.
  The tail's met2 column at the axis crosses both lines and meets its four rows' tail tracks.
- Extraction (signoff extract signoff/qclk_ring.toml qclk_ring, capacitance only, 2026-12-23 10:20
  UTC; each figure the sum of the capacitors on the net in build/extracted/qclk_ring.spice): each
  ring net has 15.99-16.04 fF of wiring (spread 0.044 fF, 0.3 %; inner stages 15.992-16.000 fF),
  of which 5.0 fF to its complement; every ring net has 2.616 um2 of drain diffusion (two pair
  regions of 0.56 um2 and the loads' 1.496 um2). vbn has 42.3 fF, vbp 9.0 fF, each stage's tail
  9.18-9.20 fF (the end stages' 0.022 fF more: 0.09 fF more to vss, where an inner stage's tail
  couples 0.06 fF to each neighbouring stage's). Cell 33.65 x 37.99 um (1278 um2).
  A ring net's wiring grows with the cell's width, mostly along its met3 track: with the tail of
  l = 0.9 in two rows of m/2 (cell 52.53 x 29.37 um, 1543 um2) each ring net had 20.19-20.28 fF
  and bench ringcell's band 7 ran at 540.9 MHz at tt at the preset control voltage (its
  band7_mid_mhz), where the four rows give 608.5 MHz. Eight rows of m/8 in four pairs (TAIL_PAIRS
  = 4, drawn in a trial, DRC and LVS clean) leave the width to the loads: 25.17 x 55.23 um
  (1390 um2), 14.12-14.21 fF a ring net (spread 0.091 fF), 643.5 MHz, for 17 um more height, as
  many dummies as fingers and 54.3 fF on vbn, 10.1 fF on each tail. Measured on earlier drawings,
  with the tail of 1.1/0.3 um in two rows (cell 28.53 wide): the cross-quad pair gave each ring
  net 14.86-14.92 fF and the mirrored pair 12.98-13.01 fF (2.056 um2 of drain, one pair region):
  the cross-quad adds 1.9 fF of wiring and 0.56 um2 of drain to every ring net, since its second
  row lengthens every column of the stage by 3.2 um (in a trial, extending a net's output and
  input columns by 2 um each into the NMOS added 0.64 fF, about 0.16 fF per um of column), the
  crossing runs add met1 over the pair, and each output has a drain region in each row. A wider
  bus spacing (0.36 um for 0.30) would take back only 0.24 fF for 0.72 um more height, and was not
  kept.
- Layers: diff, tap, nwell, poly, npc, licon1, li1, mcon, met1, via, met2, via2, met3, nsdm, psdm,
  lvtn; port labels on met1 (vbn vbp vdd vss, at the left edge) and met3 (s1p ... s4n, at the right
  edge), text on the label purpose over a pin-purpose shape, in the top cell.
"""
import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "analog" / "qclk_ring.spice"
GDS = ROOT / "build" / "gds" / "qclk_ring.gds"
PORTS = "vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss".split()

# GDS layer/datatype of the sky130 layers used here.
L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
     "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
     "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
     "npc": (95, 20)}
LABEL = {"met1": (68, 5), "met3": (70, 5)}
PIN = {"met1": (68, 16), "met3": (70, 16)}

# Rules (um) from the kit's DRC (periphery), with the margins used here.
CUT = 0.17          # licon and mcon
CUT_PITCH = 0.34    # licon pitch along a strip (0.17 spacing)
GATE_CUT = 0.055    # licon to gate
DIFF_CUT = 0.06     # diff enclosure of licon (one direction)
LI_END = 0.08       # li1 enclosure of licon at a strip's ends
HEAD_GAP = 0.2      # diff to a gate contact's poly (poly contact to pdiff 0.235 at the licon)
HEAD_H = 0.33       # poly under a gate contact: licon + 2 x 0.08
HEAD_W = 0.27       # licon + 2 x 0.05
HEAD_C = HEAD_GAP + HEAD_H / 2  # diff edge to a gate contact's centre
ENDCAP = 0.13
POLY_SPACE = 0.21
TRACK_H = 0.29      # met1 tracks: mcon + 2 x 0.06
PAD_M1 = (0.29, 0.32)  # met1 under a via1 over an mcon
COL_W = 0.28        # met2 columns: via2 + 2 x 0.04
BUS_W = 0.34        # met3 tracks: via2 + 2 x 0.07
BUS_SPACE = 0.30
RING_TAP = 0.29     # guard ring tap width: licon + 2 x 0.06
DIFF_TO_RING = 0.30  # diff to guard ring tap (difftap.3: 0.27)
IMPLANT = 0.125     # nsdm/psdm enclosure of diff and tap
NWELL_ENC = 0.18
PAIR_GAP = 0.27     # between the two diffusions of a pair row (k odd): diff spacing 0.27
PAIR_TRACK_PITCH = 0.43  # met1 runs over a pair row: 0.29 wide, 0.14 apart
GATE_RUN_PITCH = 0.43    # the two gate runs above R2
X_IN = 0.70         # the input columns' distance from the stage's axis
X_OUT = 1.74        # the output columns'; both chosen by extraction (header, Bus)
LVTN_ENC = 0.18
TAIL_PAIRS = 2      # the tail's rows come in pairs, each pair's gates on one vbn bar


def fail(message):
    sys.exit(f"layout/qclk_ring.py: {message}")


def number(text, line):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        fail(f"cannot read the value {text!r} in: {line}")
    return float(match.group(1)) * {None: 1.0, "u": 1.0, "n": 1e-3}[match.group(2)]


def read_sizes(path=SCHEMATIC):
    """{device: (nets, model, w, l, m)} of subcircuit qclk_stage; stops on a line it cannot read."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lower().startswith(".subckt qclk_stage"):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not inside:
        fail(f"no subcircuit qclk_stage in {path}")
    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            fail(f"qclk_stage holds an element this layout does not draw: {line}")
        at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
        if at is None or at != 5:
            fail(f"not a four-terminal kit MOS line: {line}")
        values = dict(w.lower().split("=", 1) for w in words[at + 1:] if "=" in w)
        if any("=" not in w for w in words[at + 1:]):
            fail(f"cannot read the parameters of: {line}")
        if not {"w", "l", "m"} <= values.keys():
            fail(f"w, l or m missing in: {line}")
        w, l, m = (number(values[k], line) for k in "wlm")
        if "mult" in values and number(values["mult"], line) != m:
            fail(f"mult and m differ in: {line}")
        if m != int(m) or m < 1:
            fail(f"m is not a whole count in: {line}")
        devices[words[0]] = (tuple(words[1:5]), words[at][len("sky130_fd_pr__"):], w, l, int(m))
    return devices


EXPECTED = {  # the topology drawn here: (drain, gate, source, body), model
    "Xm1": (("outn", "inp", "tail", "vss"), "nfet_01v8_lvt"),
    "Xm2": (("outp", "inn", "tail", "vss"), "nfet_01v8_lvt"),
    "Xmt": (("tail", "vbn", "vss", "vss"), "nfet_01v8"),
    "Xml1": (("outn", "outn", "vdd", "vdd"), "pfet_01v8"),
    "Xml2": (("outn", "vbp", "vdd", "vdd"), "pfet_01v8"),
    "Xml3": (("outp", "outp", "vdd", "vdd"), "pfet_01v8"),
    "Xml4": (("outp", "vbp", "vdd", "vdd"), "pfet_01v8"),
}


def stage_sizes(devices):
    """(pair, tail, load) as (w, l, m) each, after checking the nets and the symmetry drawn here."""
    if set(devices) != set(EXPECTED):
        fail(f"qclk_stage's devices are {sorted(devices)}, this layout draws {sorted(EXPECTED)}")
    for name, (nets, model) in EXPECTED.items():
        if devices[name][:2] != (nets, model):
            fail(f"{name} is {devices[name][:2]}, this layout draws {(nets, model)}")
    size = {name: devices[name][2:] for name in devices}
    if size["Xm1"] != size["Xm2"] or len({size[f"Xml{i}"] for i in range(1, 5)}) != 1:
        fail("the pair's halves or the four loads differ in size; the stage is drawn symmetric")
    pair, tail, load = size["Xm1"], size["Xmt"], size["Xml1"]
    if pair[2] % 2 or load[2] % 2 or tail[2] % (4 * TAIL_PAIRS):
        fail(f"finger counts m: pair {pair[2]} and loads {load[2]} must be even, tail {tail[2]} a multiple of"
             f" {4 * TAIL_PAIRS} ({2 * TAIL_PAIRS} rows of an even count each, mirror-symmetric)")
    if pair[0] < 2 * 0.3 + 2 * PAIR_TRACK_PITCH:
        fail(f"the pair's w = {pair[0]} is too narrow for three met1 tracks over it")
    for name, (w, l, m) in (("pair", pair), ("tail", tail), ("load", load)):
        if w < 2 * 0.3 + TRACK_H + 0.02 or l < 0.15:
            fail(f"the {name}'s w = {w} is too narrow for two met1 tracks over it (or l < 0.15)")
    return pair, tail, load


def snap(v):
    return round(v / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.npc = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 1e-6 and y1 - y0 > 1e-6:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))

    def centred(self, layer, x, y, w, h):
        x, y = snap(x), snap(y)
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def cut(self, layer, x, y, size=CUT):
        self.centred(layer, x, y, size, size)

    def li_to_m1(self, x, y):
        """An mcon on li1, with its met1 (for a point on a track the track is met1 enough)."""
        self.cut("mcon", x, y)

    def m1_to_m2(self, x, y, pad=True):
        self.cut("via", x, y, 0.15)
        if pad:
            self.centred("met1", x, y, *PAD_M1)


def merged(cell, layer, rects, gap):
    """Draw rects on layer, joining any two closer than gap (npc, implants)."""
    polys = [gdstk.rectangle((snap(r[0]), snap(r[1])), (snap(r[2]), snap(r[3]))) for r in rects]
    grown = gdstk.offset(polys, gap / 2, join="miter", use_union=True)
    for p in gdstk.offset(grown, -gap / 2, join="miter"):
        p.layer, p.datatype = L[layer]
        cell.add(p)


class Row:
    """Fingers on one diffusion strip: regions[i] is the net of source/drain i, the finger between
    regions i and i+1 has gate gates[i]; regions are centred on x = 0."""

    def __init__(self, d, y0, w, l, regions, gates, region_len, xc=0.0):
        self.d, self.y0, self.w, self.l = d, y0, w, l
        self.y1 = y0 + w
        self.regions, self.gates = regions, gates
        self.pitch = l + region_len
        n = len(regions) - 1
        self.rx = [xc + (i - n / 2) * self.pitch for i in range(n + 1)]
        self.fx = [(self.rx[i] + self.rx[i + 1]) / 2 for i in range(n)]
        self.half = region_len / 2
        self.left, self.right = self.rx[0] - self.half, self.rx[-1] + self.half
        d.box("diff", self.left, y0, self.right, self.y1)
        count = int(math.floor((w - 2 * DIFF_CUT - CUT) / CUT_PITCH + 1e-9)) + 1
        span = CUT + (count - 1) * CUT_PITCH
        first = y0 + (w - span) / 2 + CUT / 2
        self.cut_lo, self.cut_hi = first - CUT / 2, first + (count - 1) * CUT_PITCH + CUT / 2
        for x in self.rx:
            for k in range(count):
                d.cut("licon", x, first + k * CUT_PITCH)
            d.box("li", x - CUT / 2, self.cut_lo - LI_END, x + CUT / 2, self.cut_hi + LI_END)
        self.track_lo, self.track_hi = y0 + 0.3, self.y1 - 0.3

    def at(self, net):
        return [x for x, n in zip(self.rx, self.regions) if n == net]

    def finger(self, i, down=None, up=None):
        """Poly of finger i, from the diffusion's endcaps or down/up to a given y."""
        y_lo = self.y0 - ENDCAP if down is None else down
        y_hi = self.y1 + ENDCAP if up is None else up
        self.d.box("poly", self.fx[i] - self.l / 2, y_lo, self.fx[i] + self.l / 2, y_hi)

    def head_y(self, side):
        return self.y1 + HEAD_C if side > 0 else self.y0 - HEAD_C

    def contact(self, x, y):
        """A poly contact with its li1 pad at (x, y); the poly under it is drawn by the caller."""
        self.d.cut("licon", x, y)
        self.d.centred("li", x, y, CUT, 0.34)
        self.d.npc.append((x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1))

    def head(self, i, side):
        """Finger i's own gate contact above (side 1) or below (-1) the diffusion."""
        y = self.head_y(side)
        self.finger(i, **({"up": y} if side > 0 else {"down": y}))
        self.d.centred("poly", self.fx[i], y, max(HEAD_W, self.l), HEAD_H)
        self.contact(self.fx[i], y)

    def bar(self, first, last, side, contacts, y=None):
        """Fingers first..last joined in a poly bar with contacts at the x given."""
        y = self.head_y(side) if y is None else y
        for i in range(first, last + 1):
            self.finger(i, **({"up": y} if side > 0 else {"down": y}))
        x0 = min(self.fx[first] - self.l / 2, min(contacts) - HEAD_W / 2)
        x1 = max(self.fx[last] + self.l / 2, max(contacts) + HEAD_W / 2)
        self.d.box("poly", x0, y - HEAD_H / 2, x1, y + HEAD_H / 2)
        for x in contacts:
            self.contact(x, y)

    def dummy(self, i, outer, side):
        """Dummy finger i with its gate contact on the free side, tied in li1 to the outer region."""
        self.head(i, side)
        y = self.head_y(side)
        x = self.rx[outer]
        y_end = y + 0.17 if side > 0 else y - 0.17
        self.d.box("li", x - CUT / 2, self.cut_hi if side > 0 else self.cut_lo, x + CUT / 2, y_end)
        self.d.box("li", min(x, self.fx[i]) - CUT / 2, y - 0.17, max(x, self.fx[i]) + CUT / 2, y + 0.17)

    def track(self, y, net, x_from=None, x_to=None):
        """A met1 track at y with mcons on every region of net; reaches x_from/x_to if given."""
        xs = self.at(net)
        x0, x1 = min(xs) - 0.145, max(xs) + 0.145
        if x_from is not None:  # a via1 or an mcon of the ring there
            x0 = min(x0, x_from - 0.16)
        if x_to is not None:
            x1 = max(x1, x_to + 0.16)
        self.d.box("met1", x0, y - TRACK_H / 2, x1, y + TRACK_H / 2)
        for x in xs:
            self.d.li_to_m1(x, y)


def ring(d, x_half, y0, y1, implant):
    """A guard ring: tap frame whose sides are centred on x = +-x_half, y0 and y1 (tap edges, outer
    bottom and top), with its li1 frame and licons, under the given implant."""
    t = RING_TAP
    sides = [(-x_half - t / 2, y0, x_half + t / 2, y0 + t), (-x_half - t / 2, y1 - t, x_half + t / 2, y1),
             (-x_half - t / 2, y0, -x_half + t / 2, y1), (x_half - t / 2, y0, x_half + t / 2, y1)]
    for s in sides:
        d.box("tap", *s)
        d.box(implant, s[0] - IMPLANT, s[1] - IMPLANT, s[2] + IMPLANT, s[3] + IMPLANT)
    c = (t - CUT) / 2
    lix = [(-x_half - CUT / 2, y0 + c, x_half + CUT / 2, y0 + c + CUT),
           (-x_half - CUT / 2, y1 - c - CUT, x_half + CUT / 2, y1 - c),
           (-x_half - CUT / 2, y0 + c, -x_half + CUT / 2, y1 - c),
           (x_half - CUT / 2, y0 + c, x_half + CUT / 2, y1 - c)]
    for s in lix:
        d.box("li", *s)
    # licons along each side, clear of the corners (tap enclosure 0.12 along the side)
    pitch = 0.51
    yb, yt = y0 + t / 2, y1 - t / 2
    n = int((2 * x_half - 2 * 0.4) / pitch)
    for k in range(n + 1):
        x = -n * pitch / 2 + k * pitch
        d.cut("licon", x, yb)
        d.cut("licon", x, yt)
    n = int((yt - yb - 2 * 0.4) / pitch)
    for k in range(n + 1):
        y = (yb + yt) / 2 - n * pitch / 2 + k * pitch
        d.cut("licon", -x_half, y)
        d.cut("licon", x_half, y)
    return yb, yt


def build(sizes):
    (pw, pl, pm), (tw, tl, tm), (lw, ll, lm) = sizes
    lib = gdstk.Library("qclk_ring", unit=1e-6, precision=1e-9)
    st = lib.new_cell("qclk_ring_stage")
    d = Drawing(st)
    nreg = lambda l: 0.34 if l < 0.27 else 0.28  # room for gate contacts of neighbouring fingers

    # ---- NMOS: the tail's rows in pairs (T4, T3 below; T2, T1 above) and the pair, in a p-tap ring ----
    per_row = tm // (2 * TAIL_PAIRS)
    t_regions = ["vss"] + [("tail" if i % 2 else "vss") for i in range(per_row + 1)] + ["vss"]
    t_gates = ["vss"] + ["vbn"] * per_row + ["vss"]
    last = len(t_gates) - 1
    ring_n0 = 0.0
    # the ring's li1 top, li1 spacing, then a dummy's gate contact below the row
    y0 = snap(ring_n0 + RING_TAP - (RING_TAP - CUT) / 2 + 0.17 + HEAD_C + 0.17 + 0.045)  # poly contact to p-tap 0.235
    t_rows, bars = [], []  # the rows bottom to top (T4 T3 T2 T1); (y, contacts) of each pair's vbn bar
    for _ in range(TAIL_PAIRS):
        lower = Row(d, y0, tw, tl, t_regions, t_gates, nreg(tl))
        bar_y = lower.y1 + HEAD_C
        upper = Row(d, bar_y + HEAD_C, tw, tl, t_regions, t_gates, nreg(tl))
        contacts = [x for x in upper.rx[1:-1] if upper.fx[1] <= x <= upper.fx[last - 1]]
        # one poly bar joins the gates of the pair's rows: the upper row's fingers reach down into it
        lower.bar(1, last - 1, 1, contacts)
        for i in range(1, last):
            upper.finger(i, down=bar_y)
        lower.dummy(0, 0, -1)
        lower.dummy(last, last + 1, -1)
        upper.dummy(0, 0, 1)
        upper.dummy(last, last + 1, 1)
        t_rows += [lower, upper]
        bars.append((bar_y, contacts))
        # the next pair's lower row: its dummies' gate contacts below it, poly spacing from this
        # pair's upper dummies' contacts
        y0 = snap(upper.y1 + 2 * (HEAD_GAP + HEAD_H) + POLY_SPACE + 0.02)
    t1 = t_rows[-1]

    # the pair: a cross-quad in two rows, R1 (below) A | B and R2 (above) B | A, kq = m / 2 fingers
    # of each device in each row; half(drain) lists the regions of one device's kq fingers and of
    # the dummy outside them, outermost first
    kq = pm // 2
    region_p = nreg(pl)
    pitch_p = pl + region_p

    def half(drain):
        return ["tail", "tail"] + [drain if i % 2 == 0 else "tail" for i in range(kq)]

    def pair_row(y0, left, right):
        """One row of the pair: left and right are (drain, gate) of its halves. kq even: one diffusion
        whose halves share the middle tail region; kq odd (each half then ends in its drain): two
        diffusions, their drains facing each other across a gap at x = 0. A dummy at each end; every
        finger's gate contact above the row (below it, the lower row's dummies' could meet T1's)."""
        (dl, gl), (dr, gr) = left, right
        if kq % 2 == 0:
            regions = half(dl) + half(dr)[::-1][1:]
            gates = ["tail"] + [gl] * kq + [gr] * kq + ["tail"]
            row = Row(d, y0, pw, pl, regions, gates, region_p)
            rows = [row]
            row.dummy(0, 0, 1)
            row.dummy(2 * kq + 1, 2 * kq + 2, 1)
            halves = [(row, 1, kq), (row, kq + 1, 2 * kq)]
        else:
            length = (kq + 1) * pitch_p + region_p  # kq + 2 regions
            lrow = Row(d, y0, pw, pl, half(dl), ["tail"] + [gl] * kq, region_p, xc=-(PAIR_GAP + length) / 2)
            rrow = Row(d, y0, pw, pl, half(dr)[::-1], [gr] * kq + ["tail"], region_p, xc=(PAIR_GAP + length) / 2)
            rows = [lrow, rrow]
            lrow.dummy(0, 0, 1)
            rrow.dummy(kq, kq + 1, 1)
            halves = [(lrow, 1, kq), (rrow, 0, kq - 1)]
        pads = []  # (x, gate net) of every gate contact, one over each active finger
        for row, first, last in halves:
            xs = [row.fx[i] for i in range(first, last + 1)]
            row.bar(first, last, 1, xs)
            pads += [(x, row.gates[first]) for x in xs]
        regions = [(x, n) for row in rows for x, n in zip(row.rx, row.regions)]
        return rows, pads, regions

    pair_y0 = snap(t1.y1 + ENDCAP + POLY_SPACE + HEAD_GAP + HEAD_H + 0.02)
    r1_rows, r1_pads, r1_regions = pair_row(pair_y0, ("outn", "inp"), ("outp", "inn"))
    r1 = r1_rows[0]
    # R2 above R1's gate contacts: poly spacing from R1's gate bars to R2's fingers' endcaps
    pair2_y0 = snap(r1.y1 + HEAD_C + HEAD_H / 2 + POLY_SPACE + ENDCAP + 0.01)
    r2_rows, r2_pads, r2_regions = pair_row(pair2_y0, ("outp", "inn"), ("outn", "inp"))
    r2 = r2_rows[0]
    pair_rows = r1_rows + r2_rows
    pair_left = min(r.left for r in pair_rows)
    pair_right = max(r.right for r in pair_rows)
    gate_y = r2.head_y(1)  # R2's gate contacts; R2's upper gate run one pitch above
    gate_top = gate_y + GATE_RUN_PITCH + CUT / 2

    # columns (x) of the stage: inputs (inp left, inn right) and outputs (outn left, outp right)
    x_inp, x_outn = -X_IN, -X_OUT

    ring_n1 = snap(gate_top + 0.17 + DIFF_CUT + RING_TAP - (RING_TAP - CUT) / 2 + 0.01)
    # the loads' row: A B B A per two fingers of each side, the right side the left's mirror
    units = lm // 2
    side_n = []
    for _ in range(units):
        side_n += ["vdd", "outn", "vdd", "outn"]
    l_regions = ["vdd"] + side_n + ["vdd"] + [{"outn": "outp"}.get(n, n) for n in side_n[1:]] + ["vdd", "vdd"]
    g_n = ["A", "B", "B", "A"] * units
    l_gates = ["vdd"] + g_n + [{"A": "C", "B": "D"}[g] for g in g_n] + ["vdd"]
    load_half = (len(l_regions) - 1) / 2 * (ll + nreg(ll)) + nreg(ll) / 2
    x_ring = snap(max(t1.right, pair_right, load_half) + DIFF_TO_RING + RING_TAP / 2)

    # met1 tracks: rails to the ring's sides, the tail joined on a met2 column at x = 0
    for row in t_rows:
        row.track(row.track_lo, "vss", -x_ring, x_ring)
        row.track(row.track_hi, "tail")
        d.li_to_m1(-x_ring, row.track_lo)
        d.li_to_m1(x_ring, row.track_lo)
    for bar_y, contacts in bars:  # the vbn lines, each across the stage
        d.box("met1", -x_ring - 0.145, bar_y - TRACK_H / 2, x_ring + 0.145, bar_y + TRACK_H / 2)
        for x in contacts:
            d.li_to_m1(x, bar_y)
    for x in (-x_ring, x_ring):  # joined on the ring's sides by a met2 strap each, shared by neighbours
        for bar_y, _ in bars:
            d.m1_to_m2(x, bar_y)  # the pad: met1 enclosure where the line ends
        d.box("met2", x - COL_W / 2, bars[0][0] - 0.16, x + COL_W / 2, bars[-1][0] + 0.16)
    # the pair's wiring. Each output's column meets its R1 drains, on its own side, with a short
    # met1 run over R1, and its R2 drains, on the far side, with a met1 run across R2: outn's on
    # R2's top track, outp's one track lower (both above R2's tail track). Each input's column meets
    # its R1 gates with a short run on R1's gate contacts and its R2 gates with a run across R2's:
    # inn's on the contacts, inp's one pitch above, reached by a li1 stub from each contact. The two
    # runs of a kind in a row are mirror images but for their height, and each crosses the other
    # net's drain strips (or gate contacts) once. Which net takes the higher run was chosen by
    # extraction (header, Bus): outn's higher run and inp's balance each other on a ring net.
    column = {"outn": x_outn, "outp": -x_outn, "inp": x_inp, "inn": -x_inp}
    vias = {net: [] for net in column}  # (y) of each column's via1s

    def run(net, y, contacts):
        """A met1 run at y from net's column over the x of its contacts, with a via1 at the column."""
        x0 = min([column[net] - 0.16] + [x - 0.145 for x in contacts])
        x1 = max([column[net] + 0.16] + [x + 0.145 for x in contacts])
        d.box("met1", x0, y - TRACK_H / 2, x1, y + TRACK_H / 2)
        d.m1_to_m2(column[net], y, pad=False)
        vias[net].append(y)

    for row, regions in ((r1, r1_regions), (r2, r2_regions)):  # the tail's run in each row
        tails = [x for x, n in regions if n == "tail"]
        y = row.track_lo
        d.box("met1", min(tails) - 0.145, y - TRACK_H / 2, max(tails) + 0.145, y + TRACK_H / 2)
        for x in tails:
            d.li_to_m1(x, y)
        d.m1_to_m2(0, y, pad=False)
    for net in ("outn", "outp"):  # the outputs' runs over R1 (own side) and R2 (far side)
        near = [x for x, n in r1_regions if n == net]
        far = [x for x, n in r2_regions if n == net]
        y_far = r2.y1 - 0.3 if net == "outn" else r2.y1 - 0.3 - PAIR_TRACK_PITCH
        for y, drains in ((r1.y1 - 0.3, near), (y_far, far)):
            run(net, y, drains)
            for x in drains:  # mcons on the drains' li1 strips
                d.li_to_m1(x, y)
    for net in ("inp", "inn"):  # the inputs' runs on R1's gate contacts and across R2's
        near = [x for x, g in r1_pads if g == net]
        far = [x for x, g in r2_pads if g == net]
        y_far = r2.head_y(1) + GATE_RUN_PITCH if net == "inp" else r2.head_y(1)
        if net == "inp":  # li1 stubs from the contacts up to the upper run
            for x in far:
                d.box("li", x - CUT / 2, r2.head_y(1), x + CUT / 2, y_far + CUT / 2)
        for y, pads in ((r1.head_y(1), near), (y_far, far)):
            run(net, y, pads)
            for x in pads:  # the gate contacts' li1 up to the run: mcons
                d.li_to_m1(x, y)
    for row in t_rows:  # with two fingers a row, the tail's track is one strip's mcon: a pad
        d.m1_to_m2(0, row.track_hi, pad=per_row == 2)
    d.box("met2", -COL_W / 2, t_rows[0].track_hi - 0.16, COL_W / 2, r2.track_lo + 0.16)
    out_bottom = min(vias["outn"] + vias["outp"]) - 0.16  # both output columns start there
    in_bottom = min(vias["inp"] + vias["inn"]) - 0.16

    yb, _ = ring(d, x_ring, ring_n0, ring_n1, "psdm")
    inner = (-x_ring + RING_TAP / 2 + IMPLANT, ring_n0 + RING_TAP + IMPLANT,
             x_ring - RING_TAP / 2 - IMPLANT, ring_n1 - RING_TAP - IMPLANT)
    d.box("nsdm", *inner)
    d.box("lvtn", pair_left - LVTN_ENC, r1.y0 - LVTN_ENC, pair_right + LVTN_ENC, r2.y1 + LVTN_ENC)
    d.box("met1", -x_ring - 0.145, ring_n0 - 0.31, x_ring + 0.145, ring_n0 + RING_TAP)  # vss rail
    n = int((2 * x_ring - 0.6) / 0.5)
    for k in range(n + 1):
        d.li_to_m1(-n * 0.25 + k * 0.5, yb)

    # ---- the bus band ----
    band_y0 = snap(ring_n1 + 0.4)
    tracks = ["vss", "s1p", "s1n", "vss", "s2p", "s2n", "vss", "s3p", "s3n", "vss", "s4p", "s4n", "vss"]
    track_y = [band_y0 + BUS_W / 2 + k * (BUS_W + BUS_SPACE) for k in range(len(tracks))]
    band_y1 = track_y[-1] + BUS_W / 2

    # ---- PMOS loads inside an n-tap ring in the n-well ----
    nwell_y0 = snap(band_y1 + 0.4)
    ring_p0 = nwell_y0 + NWELL_ENC
    load_y0 = snap(ring_p0 + RING_TAP + 0.65)
    load = Row(d, load_y0, lw, ll, l_regions, l_gates, nreg(ll))
    llast = len(l_gates) - 1
    low_y = load.head_y(-1)
    for diode, drain in (("A", "outn"), ("C", "outp")):
        fingers = [i for i, g in enumerate(l_gates) if g == diode]
        for i in fingers:
            load.head(i, -1)
        # the diodes' gates joined to their drains in li1 below the row
        xs = [load.fx[i] for i in fingers]
        d.box("li", min(xs) - CUT / 2, low_y - 0.17, max(xs) + CUT / 2, low_y + 0.17)
        for x in load.at(drain):
            d.box("li", x - CUT / 2, low_y, x + CUT / 2, load.cut_lo)
    vbp_contacts = []
    for biased in ("B", "D"):
        fingers = [i for i, g in enumerate(l_gates) if g == biased]
        for i in fingers[::2]:
            vbp_contacts.append(load.rx[i + 1])
            load.bar(i, i + 1, 1, [load.rx[i + 1]])
    load.dummy(0, 0, 1)
    load.dummy(llast, llast + 1, 1)
    top_y = load.head_y(1)
    x_ring_p = x_ring
    ring_p1 = snap(load.y1 + HEAD_GAP + HEAD_H + 0.17 + 0.17 + RING_TAP + 0.02)
    load.track(load.track_hi, "vdd", -x_ring_p, x_ring_p)
    load.track(load.track_lo, "outn", x_from=x_outn)
    load.track(load.track_lo, "outp", x_to=-x_outn)
    for x in (-x_ring_p, x_ring_p):
        d.li_to_m1(x, load.track_hi)
    d.box("met1", -x_ring_p - 0.145, top_y - TRACK_H / 2, x_ring_p + 0.145, top_y + TRACK_H / 2)  # vbp
    for x in vbp_contacts:
        d.li_to_m1(x, top_y)
    _, yt = ring(d, x_ring_p, ring_p0, ring_p1, "nsdm")
    d.box("psdm", -x_ring_p + RING_TAP / 2 + IMPLANT, ring_p0 + RING_TAP + IMPLANT,
          x_ring_p - RING_TAP / 2 - IMPLANT, ring_p1 - RING_TAP - IMPLANT)
    d.box("nwell", -x_ring_p - RING_TAP / 2 - NWELL_ENC, nwell_y0, x_ring_p + RING_TAP / 2 + NWELL_ENC,
          ring_p1 + NWELL_ENC)
    d.box("met1", -x_ring_p - 0.145, ring_p1 - RING_TAP, x_ring_p + 0.145, ring_p1 + 0.31)  # vdd rail
    for k in range(n + 1):
        d.li_to_m1(-n * 0.25 + k * 0.5, yt)

    # ---- the stage's met2 columns through the band ----
    for x in (x_outn, -x_outn):  # outputs: the pair's runs to the load drains
        d.m1_to_m2(x, load.track_lo, pad=False)
        d.box("met2", x - COL_W / 2, out_bottom, x + COL_W / 2, load.track_lo + 0.16)
    for x in (x_inp, -x_inp):  # inputs: the pair's gate runs to the band's top
        d.box("met2", x - COL_W / 2, in_bottom, x + COL_W / 2, band_y1 + 0.05)

    merged(st, "npc", d.npc, 0.28)

    # ---- the top cell: four stages, the bus, the shields, the labels ----
    top = lib.new_cell("qclk_ring")
    pitch = 2 * x_ring
    for k in range(4):
        top.add(gdstk.Reference(st, (k * pitch, 0)))
    t = Drawing(top)
    x_left = -x_ring - RING_TAP / 2 - NWELL_ENC
    x_right = 3 * pitch + x_ring + RING_TAP / 2 + NWELL_ENC
    for name, y in zip(tracks, track_y):
        t.box("met3", x_left, y - BUS_W / 2, x_right, y + BUS_W / 2)
    where = dict(zip(tracks, track_y))
    for k in range(4):
        x0 = k * pitch
        s, prev = f"s{k + 1}", f"s{k}" if k else None
        # outputs on the stage's own tracks; inputs (inp left, inn right) on the previous
        # stage's, and stage 1's on s4 crossed: the twist
        taps = {x_outn: s + "n", -x_outn: s + "p",
                x_inp: prev + "p" if prev else "s4n", -x_inp: prev + "n" if prev else "s4p"}
        for x, net in taps.items():
            t.cut("via2", x0 + x, where[net], 0.2)
    shields = [y for name, y in zip(tracks, track_y) if name == "vss"]
    for x in (-x_ring, 3 * pitch + x_ring):
        t.box("met2", x - COL_W / 2, yt_n(ring_n1) - 0.16, x + COL_W / 2, band_y1 + 0.05)
        t.li_to_m1(x, yt_n(ring_n1))
        t.m1_to_m2(x, yt_n(ring_n1))
        for y in shields:
            t.cut("via2", x, y, 0.2)

    def label(text, metal, x, y):
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[metal][0], texttype=LABEL[metal][1]))
        t.cell.add(gdstk.rectangle((snap(x) - 0.07, snap(y) - 0.07), (snap(x) + 0.07, snap(y) + 0.07),
                                   layer=PIN[metal][0], datatype=PIN[metal][1]))

    for name, y in zip(tracks, track_y):
        if name != "vss":
            label(name, "met3", x_right - 0.2, y)
    label("vbn", "met1", -x_ring + 0.1, bars[-1][0])
    label("vbp", "met1", -x_ring + 0.1, top_y)
    label("vss", "met1", -x_ring + 0.1, ring_n0 - 0.1)
    label("vdd", "met1", -x_ring + 0.1, ring_p1 + 0.1)
    return lib, (x_left, ring_n0 - 0.31, x_right, ring_p1 + 0.31)


def yt_n(ring_n1):
    """The centre line of the p-tap ring's top side."""
    return ring_n1 - RING_TAP / 2


def main():
    sizes = stage_sizes(read_sizes())
    lib, box = build(sizes)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(GDS)
    print(f"wrote {GDS.relative_to(ROOT)}: {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um")


if __name__ == "__main__":
    main()
