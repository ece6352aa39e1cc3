"""Pieces of ngspice decks that the qclk benches share: the corner's files, sources, loads.

Every clock a bench feeds comes through a real source impedance with real edges; I and Q each
drive one sky130_fd_sc_hd__clkbuf_16 (the root of the PHY's clock tree) through 100 fF of wire,
the kit's cell with its 40 equal fingers merged into 4 instances (merge_fingers: the same delays
to the seven digits that ngspice prints, in a scratch transient at tt of both side by side, each
behind an inverter on 100 fF, 2026-12-21);
iref is 10 uA from outside with a finite output resistance. The clock-tree buffers run from their
own supply (vddl), so the IP's power is what its own vdd source delivers.
"""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = ROOT / "analog" / "qclk_core.spice"
KIT_HD = pathlib.Path(os.environ["PDK_ROOT"]) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Sources and loads outside the IP.
REF_EDGE = 100e-12        # 10-90 % edge of the reference generator
REF_R = 100.0             # its source resistance, ohm
REF_PAD_C = 50e-15        # pad and wire at refin
IREF = 10e-6              # pump reference current from outside
IREF_ROUT = 10e6          # its output resistance
WIRE_IQ = 100e-15         # wire from I or Q to the clock-tree root
TREE_LOAD = 200e-15       # what the clock-tree root itself drives
CMPCLK_HZ = 12.5e6        # comparator clock from the logic (reference / 8)


def merge_fingers(subckt):
    """A kit cell's subcircuit text with its identical parallel fingers merged into one instance.

    The kit draws a large cell as many equal fingers, each its own instance line (clkbuf_16:
    40 MOS instances, two gate sizes). Fingers whose terminals, device and parameters are the
    same, drain and source in either order (the kit's MOS are symmetric and these fingers carry
    no junction areas), are parallel copies of one device: they become one instance with m = N (which
    multiplies the device) and mult = N (which scales the kit's mismatch term as for N devices),
    named after the first of them. Nothing else in the text changes. ngspice's cost follows its
    instances, not their m, so a deck with the merged cell evaluates 4 devices where the kit's
    has 40. Raises ValueError on an instance line it can't read or on a finger that already
    carries m, mult or junction areas (whose drain and source could not be swapped).
    """
    lines = subckt.strip().splitlines()
    head, body, tail = lines[0], lines[1:-1], lines[-1]
    groups, order, other = {}, [], []
    for line in body:
        if not line.strip() or line.startswith("*"):
            other.append(line)
            continue
        if not line[0] in "Xx":
            raise ValueError(f"not a device instance: {line!r}")
        parts = line.split()
        if len(parts) < 6 or any(re.match(r"(m|mult|ad|as|pd|ps)=", t) for t in parts[6:]):
            raise ValueError(f"can't merge instance line {line!r}")
        d, g, src, b = parts[1:5]
        key = (min(d, src), g, max(d, src), b) + tuple(parts[5:])
        if key not in groups:
            groups[key] = [parts[0], 0]
            order.append(key)
        groups[key][1] += 1
    out = [head] + other
    for key in order:
        name, n = groups[key]
        out.append(" ".join((name,) + key) + (f" mult={n} m={n}" if n > 1 else ""))
    return "\n".join(out + [tail]) + "\n"


def kit_cell(name, folder):
    """Write one kit standard cell's subcircuit, its parallel fingers merged (merge_fingers),
    out of the kit's library into folder.

    The library is large; a bench includes only the cell it uses. Raises if the cell is missing.
    """
    text = KIT_HD.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
    if not m:
        raise FileNotFoundError(f"{name} is not in {KIT_HD}")
    out = pathlib.Path(folder) / f"{name}.spice"
    out.write_text(f"* {name}, from the kit's library at run time, its equal parallel fingers "
                   f"merged (qclk_decks/decks.py merge_fingers)\n{merge_fingers(m.group(0))}")
    return out


# The options of the output path's and the loop's transient decks (benches loop, quad, det and
# the studies on qclk_decks/outpath.py): trapezoidal integration, and ngspice's KLU solver in
# place of its default Sparse 1.3, whose matrix factor and solve cost about twice KLU's on these
# decks (measurements: docs/attempts/ci-time.md, attempt 4). A ring started from its .ic leaves
# its unstable start on round-off, which the solvers round differently, so each bench takes its
# start from its own run. Never on a .noise deck (KLU breaks .noise here: qclk_decks/jitter.py
# asks for Sparse there).
TRAN_OPTIONS = ".options method=trap klu"


def header(env, extra_includes=()):
    """The corner's models and cells, then anything else the deck includes."""
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {p}" for p in extra_includes]
    return "\n".join(lines) + "\n"


def netlist_source(env):
    """What the corner's netlist holds, in words for a figure's source: the drawn ring's
    extraction (signoff marks that cell's netlist 'qclk_ring, extracted by Magic') beside the
    other blocks' schematics, or schematics alone."""
    if runinfo.ring_extracted(pathlib.Path(env["netlist"]).read_text()):
        return ("the ring as extracted from its layout (capacitance only), the other blocks "
                "schematics")
    return "schematics (the ring without its layout's wiring)"


def level(bit, vdd):
    return f"{vdd:.4f}" if bit else "0"


def code_sources(prefix, value, width, vdd):
    """Static CMOS code bits as DC sources, LSB first: prefix0 .. prefix{width-1}."""
    return "".join(f"V{prefix}{k} {prefix}{k} 0 {level((value >> k) & 1, vdd)}\n"
                   for k in range(width))


def reference(node, vdd, f_hz, delay_s):
    """A clock behind REF_R with REF_EDGE edges (pulse source edges are 0-100 %)."""
    edge = REF_EDGE / 0.8
    period = 1.0 / f_hz
    return (f"Vrefgen refgen 0 pulse(0 {vdd:.4f} {delay_s:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})\n"
            f"Rrefgen refgen {node} {REF_R:g}\n"
            f"Cpadref {node} 0 {REF_PAD_C:.3e}\n")


def iref_source(node):
    """10 uA pushed into the IP's iref pin from vdd, with a finite output resistance."""
    return (f"Iref vdd {node} {IREF:.3e}\n"
            f"Rirefout vdd {node} {IREF_ROUT:.3e}\n")


def iq_loads(nodes=("i", "q")):
    """Each output: 100 fF of wire, then one clkbuf_16 on its own supply, loaded by the tree."""
    out = ""
    for n in nodes:
        out += (f"Cwire{n} {n} 0 {WIRE_IQ:.3e}\n"
                f"Xtree{n} {n} 0 0 vddl vddl tree{n} sky130_fd_sc_hd__clkbuf_16\n"
                f"Ctree{n} tree{n} 0 {TREE_LOAD:.3e}\n")
    return out


def slow_clock(name, node, vdd, f_hz, r=200.0, edge=200e-12):
    period = 1.0 / f_hz
    return (f"V{name} {name}gen 0 pulse(0 {vdd:.4f} {period / 4:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})\n"
            f"R{name} {name}gen {node} {r:g}\n")


def held_ring_sources(vdd, vctrl, r_len, ratio, band, codes, width):
    """The sources of a bench that holds the ring at one frequency with the output path's trims
    set (benches quad and conv_spread): supplies (vdd, and vddl for the clock-tree roots), vctrl
    from a source referenced to vdd through a 0.35 um res_high_po of length r_len (um), en high,
    the band and ratio codes, and the ixt, qxt and qdt codes (codes: their three values)."""
    text = f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\nVddl vddl 0 {vdd:.5f}\n"
    text += f"Vctl vctls vdd {vctrl - vdd:.6f}\n"
    text += f"Xrctl vctls vctrl vdd sky130_fd_pr__res_high_po w=0.35 l={r_len:g}\n"
    text += f"Ven en 0 {vdd:.5f}\n" + code_sources("band", band, 3, vdd)
    text += code_sources("ratio", ratio, 2, vdd)
    for p, c in zip(("ixt", "qxt", "qdt"), codes):
        text += code_sources(p, c, width, vdd)
    return text


def alter_codes(prefix, value, width, vdd):
    """ngspice control lines that set code sources made by code_sources() to a new value."""
    return "".join(f"alter v{prefix}{k} dc = {level((value >> k) & 1, vdd)}\n"
                   for k in range(width))


# The converters on the ring's stage outputs, as qclk_core wires them (analog/qclk_d2s.spice):
# I on s1 (crossing trim only), Q on s3 (crossing and delay trims), the feedback converter on s2
# (no trims, output fbclk), the dummy on s4 (input stage only, no output).
TRIM_BITS = 6


def mid_code(vdd="vdd", vss="vss"):
    """A 6-bit trim at mid-code 32, LSB first: bit 5 high, the rest low (node names)."""
    return [vss] * (TRIM_BITS - 1) + [vdd]


def converters(ixt=None, qxt=None, qdt=None, vdd="vdd", vss="vss", vbn="vbn"):
    """Instance lines of the four converters on s1p/s1n .. s4p/s4n, outputs i, q and fbclk.

    ixt, qxt, qdt: the trims' 6 node names each, LSB first (a list or a blank-separated
    string); None puts that trim at mid-code on the given rails. vdd, vss: the converters'
    supply nodes. vbn: the ring's tail bias (qclk_bias's vbn), the reference of I's and Q's
    crossing-trim DACs. A trim of any other width fails."""
    def bus(nodes, name):
        if nodes is None:
            return mid_code(vdd, vss)
        nodes = nodes.split() if isinstance(nodes, str) else list(nodes)
        if len(nodes) != TRIM_BITS:
            raise ValueError(f"{name}: {len(nodes)} nodes, not {TRIM_BITS}")
        return nodes
    ix, qx, qd = bus(ixt, "ixt"), bus(qxt, "qxt"), bus(qdt, "qdt")
    return (f"Xd2si s1p s1n {vbn} {' '.join(ix)} i {vdd} {vss} qclk_d2s_i\n"
            f"Xd2sq s3p s3n {vbn} {' '.join(qx)} {' '.join(qd)} q {vdd} {vss} qclk_d2s\n"
            f"Xd2sf s2p s2n fbclk {vdd} {vss} qclk_d2s_fb\n"
            f"Xd2sd s4p s4n {vdd} {vss} qclk_d2s_dum\n")


# ---- qclk_core's own lines, and the logic's drivers ---------------------------------------------
# The benches of the output path (bench det, bench quad) take the instance and wire-load lines of
# the blocks they hold from analog/qclk_core.spice itself, so that their circuit is the core's
# wiring, not a copy of it. Their node names are the core's: its pins (det_en, chop, cmpclk, i,
# q, ixt0.., vctrl is internal) and its inner nets (dets0b, dets1b, chopb, ddip, ...).
# ngspice draws a device's mismatch in the order the instances come in the deck, so the detectors
# and comparators come first in every deck that holds them, in DETECTOR_BLOCK's order: under one
# mismatch sample they are the same draw in bench det's deck and in bench quad's.
DETECTOR_BLOCK = ("Xdetdec", "Xddi", "Xddq", "Xqdet", "Xcmpi", "Xcmpq", "Xcmpqd")


def core_lines(names, core=CORE):
    """The lines of qclk_core's instances and elements `names` (in that order), continuation
    lines joined and tokens single-spaced, as analog/qclk_core.spice has them. A name that the
    core does not hold fails (ValueError)."""
    text = re.sub(r"\n\s*\+", " ", pathlib.Path(core).read_text())
    body = re.search(r"^\.subckt qclk_core\b.*?$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise ValueError(f"no .subckt qclk_core in {core}")
    lines = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if words and not words[0].startswith("*"):
            lines[words[0]] = " ".join(words)
    missing = [n for n in names if n not in lines]
    if missing:
        raise ValueError(f"qclk_core holds no {', '.join(missing)}")
    return "".join(lines[n] + "\n" for n in names)


LOGIC_CELL = "sky130_fd_sc_hd__inv_1"   # what drives each of the logic's outputs in a bench
LOGIC_R = 1000.0                        # ohm, between a driver's source and its input


def logic_driver(node, value, vdd, supply="vddl"):
    """One of the logic's outputs into the IP: a kit inverter (LOGIC_CELL, on the logic's own
    supply) driving `node`, its input from a source behind LOGIC_R. The source is named
    V_lg_<node> and holds the complement of `value` (0 or 1); set_logic() moves it."""
    return (f"V_lg_{node} lg_{node} 0 {level(1 - level_bit(value), vdd)}\n"
            f"R_lg_{node} lg_{node} lgi_{node} {LOGIC_R:g}\n"
            f"X_lg_{node} lgi_{node} 0 0 {supply} {supply} {node} {LOGIC_CELL}\n")


def level_bit(value):
    if value not in (0, 1, True, False):
        raise ValueError(f"a logic level is 0 or 1, not {value!r}")
    return int(value)


def set_logic(node, value, vdd):
    """The ngspice control line that sets the logic's output `node` (logic_driver) to `value`."""
    return f"alter v_lg_{node} dc = {level(1 - level_bit(value), vdd)}"


def logic_drivers(levels, vdd, supply="vddl"):
    """logic_driver() for each {node: level}, in the order given."""
    return "".join(logic_driver(n, v, vdd, supply) for n, v in levels.items())


def code_levels(prefix, value, width):
    """{prefix0: bit0, ...}: a code's bits, LSB first, as logic levels."""
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit {width} bits")
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}
