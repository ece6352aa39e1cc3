"""Power by block (a study, outside CI): bench loop's closed loop at one corner and output
frequency with the core's supply split by block, so that each block's own supply current is
read.

Bench loop reads one figure of power: what the IP's vdd source delivers over the lock window.
This study runs the same closed-loop deck (benches/loop.py's closed_loop_deck, from the preset
that a run of bench loop printed: its band, pump code, preset voltage and run length, under that
run's header and cells), with one change: analog/qclk_core.spice is included as a copy,
qclk_core_split (split_core), whose every block instance takes its vdd pin from a pin of its own,
vdd_<instance>, and the deck feeds each from a DC source of the supply's value (split_deck). The
circuit is the same (equal ideal sources in parallel); only what is read changes. The bench's
own vdd source then feeds what lies outside the IP on it (the pump's reference current source,
which bench loop counts in its power); the wire loads of qclk_core return to vss.

Figures, over the lock window of bench loop's criterion (the last 100 reference cycles): each
block's mean supply power (the mean of vdd times its source's current), their sum, and the
bench's own vdd; the study fails where the run does not lock, or where the sum with the bench's
own vdd lies more than SUM_TOLERANCE from the power that the bench loop run printed.

Usage (make power-blocks, after make loop):
  python3 studies/power_blocks.py --from RUN --out FILE [--work DIR]
RUN is a run folder of bench loop (signoff sim's, with header.spice, cells.spice and the
command.log that the bench printed), e.g. build/signoff/qclk.sim.loop/spec/loop/tt_fout_mhz_700.0.
"""
import argparse
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop  # noqa: E402  (benches/loop.py)
from qclk_decks import decks, loop_codes  # noqa: E402
from qclk_meas import netlist, runinfo, spice, wave  # noqa: E402

SPLIT = "qclk_core_split"
SUM_TOLERANCE = 0.01        # the blocks' sum against bench loop's power_mw, relative
# what each instance of qclk_core is, for the table (qclk_core's own instance names)
GROUPS = (("ring", ("xring",)), ("bias", ("xbias",)),
          ("converters (I, Q, feedback, dummy)", ("xd2si", "xd2sq", "xd2sf", "xd2sd")),
          ("divider", ("xdiv",)), ("reference buffer", ("xrefbuf",)), ("PFD", ("xpfd",)),
          ("charge pump", ("xcp",)), ("loop filter", ("xlpf",)),
          ("detectors and their decode (off)", ("xdetdec", "xddi", "xddq", "xqdet")),
          ("comparators (idle)", ("xcmpi", "xcmpq", "xcmpqd")))


def split_core(path):
    """(qclk_core_split's text, its block instances in order) from the file that defines
    qclk_core (its pins as benches/loop.py's core_pins reads them, its lines as
    qclk_meas.netlist reads them): every X instance's node `vdd` becomes vdd_<instance> (lower
    case), and those nodes are added to the subcircuit's pins after its own. An instance without
    a vdd node, or one with two, fails; so does a core without instances."""
    try:
        body = netlist.read_subckts([path]).get("qclk_core")
    except netlist.NetlistError as exc:
        raise spice.SimulationError(str(exc)) from None
    if body is None:
        raise spice.SimulationError(f"{path} does not define qclk_core")
    pins = loop.core_pins(path)
    blocks, out = [], []
    for words in body:
        if words[0][0] in "xX":
            nodes = words[1:-1]
            if nodes.count("vdd") != 1:
                raise spice.SimulationError(f"instance {words[0]} has {nodes.count('vdd')} vdd "
                                            f"nodes, not 1")
            inst = words[0].lower()
            blocks.append(inst)
            words = [words[0]] + [f"vdd_{inst}" if n == "vdd" else n for n in nodes] + [words[-1]]
        out.append(" ".join(words))
    if not blocks:
        raise spice.SimulationError("qclk_core has no block instance")
    head = [" ".join([".subckt", SPLIT] + list(pins)), "+ " + " ".join(f"vdd_{b}" for b in blocks)]
    return ("* qclk_core with a supply pin of its own for each block (studies/power_blocks.py)\n"
            + "\n".join(head + out + [f".ends {SPLIT}"]) + "\n"), blocks


def split_deck(deck, core_path, split_path, blocks, vdd):
    """The closed-loop deck with qclk_core_split in place of qclk_core: its include, the Xcore
    line (the blocks' supply pins added, each on a DC source of vdd, V<block>). The deck must
    include core_path once and hold one Xcore line of qclk_core."""
    inc = f".include {core_path}"
    if deck.count(inc + "\n") != 1:
        raise spice.SimulationError(f"the deck does not include {core_path} once")
    deck = deck.replace(inc + "\n", f".include {split_path}\n")
    xs = [ln for ln in deck.splitlines() if ln.split()[:1] == ["Xcore"]]
    if len(xs) != 1 or xs[0].split()[-1] != "qclk_core":
        raise spice.SimulationError("the deck holds no single Xcore line of qclk_core")
    words = xs[0].split()
    line = " ".join(words[:-1] + [f"vdd_{b}" for b in blocks] + [SPLIT])
    sources = "".join(f"Vdd_{b} vdd_{b} 0 {vdd:.4f}\n" for b in blocks)
    return deck.replace(xs[0] + "\n", line + "\n" + sources)


def block_powers(data, blocks, vdd, t0, t1):
    """{block: mean supply power (W) over [t0, t1]} from the run's vectors i(vdd_<block>) (a
    source's current flows into its + node, so the block draws minus it), and the bench's own
    vdd under 'vdd'."""
    out = {}
    for b in blocks + ["vdd"]:
        key = f"i(vdd_{b})" if b != "vdd" else "i(vdd)"
        if key not in data:
            raise spice.SimulationError(f"the run holds no {key}")
        out[b] = wave.mean_power(data["time"], -data[key], vdd, t0, t1)
    return out


def uw(p):
    """A power in uW to a tenth, a mean that rounds to zero without its sign."""
    text = f"{p * 1e6:.1f}"
    return "0.0" if text == "-0.0" else text


def share(p, total):
    text = f"{p / total * 100:.1f}"
    return "0.0" if text == "-0.0" else text


def table(powers, total_ref_w, source, stamp, what, corner, mhz):
    """The table's Markdown: each group's power and share, each instance, the sum against
    bench loop's figure."""
    total = sum(powers.values())
    lines = ["<!-- generated by studies/power_blocks.py (make power-blocks); do not edit -->",
             "# Power by block",
             "",
             f"{what}, bench loop's closed-loop deck with the core's supply split by block "
             f"(studies/power_blocks.py), corner {corner}, {mhz:.0f} MHz, from the preset of "
             f"bench loop's run ({source}); this study's run: {stamp}. Mean power over the lock "
             f"window (the last 100 reference cycles); a noiseless transistor run.",
             "",
             "| block | instances | power (uW) | share |",
             "|---|---|---|---|"]
    seen = set()
    for label, insts in GROUPS:
        have = [i for i in insts if i in powers]
        if not have:
            continue
        seen.update(have)
        p = sum(powers[i] for i in have)
        lines.append(f"| {label} | {', '.join(have)} | {uw(p)} | {share(p, total)} % |")
    for i in sorted(set(powers) - seen - {"vdd"}):
        lines.append(f"| {i} | {i} | {uw(powers[i])} | {share(powers[i], total)} % |")
    lines.append(f"| the pump's reference current source (outside the IP, on the bench's vdd) "
                 f"| - | {uw(powers['vdd'])} | {share(powers['vdd'], total)} % |")
    lines += [f"| sum | | {uw(total)} | 100 % |",
              "",
              f"Bench loop's own figure from its run, the IP's one vdd source: "
              f"{total_ref_w * 1e6:.1f} uW (the sum lies {(total / total_ref_w - 1) * 100:+.2f} % "
              f"from it)."]
    return "\n".join(lines) + "\n"


def run(env, figs):
    """The split run from a bench loop run's printed figures: {block: W}, and the lock verdict."""
    n_div = int(round(figs["f_out_mhz"] / 100))
    ratio, vdd = n_div - 4, env["vdd"]
    band, icp, vpre = int(figs["band"]), int(figs["icp_code"]), figs["vctrl_preset_v"]
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", env["dir"])
    text, blocks = split_core(decks.CORE)
    split_path = env["dir"] / f"{SPLIT}.spice"
    split_path.write_text(text)
    f_out = n_div * loop.F_REF
    deck = loop.first_edge_deck(env, band, ratio, icp, vpre, f_out)
    spice.run(split_deck(deck, decks.CORE, split_path, blocks, vdd), env["dir"], "first",
              expect=["first.txt"])
    t_ref0 = loop.reference_start(env["dir"], vdd)
    vecs = "v(xcore.ref) v(fb) v(i) i(vdd) " + " ".join(f"i(vdd_{b})" for b in blocks)
    deck = loop.closed_loop_deck(env, band, ratio, icp, vpre, t_ref0, f_out, loop_codes.LPF_NODES,
                                 t_stop=figs["run_us"] * 1e-6, record=("power.txt", vecs))
    spice.run(split_deck(deck, decks.CORE, split_path, blocks, vdd), env["dir"], "power",
              expect=["power.txt"], timeout_s=loop.LOOP_GUARD_S)
    d = spice.read_wrdata(env["dir"] / "power.txt")
    _, _, _, r = loop.judge_run(d, n_div, vdd)
    if not r.locked:
        raise spice.SimulationError("the split run did not lock: its power is not the IP's at lock")
    t0, t1 = r.window_ns[0] * 1e-9, r.window_ns[1] * 1e-9
    return block_powers(d, blocks, vdd, t0, t1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="run", required=True, help="bench loop's run folder")
    ap.add_argument("--out", required=True, help="markdown table to write")
    ap.add_argument("--work", default="build/power_blocks", help="folder for the simulations")
    args = ap.parse_args()
    src = pathlib.Path(args.run)
    env = runinfo.run_env(src, args.work)
    figs = runinfo.loop_run_figures(
        src, ("band", "icp_code", "vctrl_preset_v", "run_us", "power_mw"))
    t0 = time.time()
    powers = run(env, figs)
    total, ref_w = sum(powers.values()), figs["power_mw"] * 1e-3
    if abs(total / ref_w - 1) > SUM_TOLERANCE:
        raise spice.SimulationError(f"the blocks' sum {total * 1e3:.4f} mW lies more than "
                                    f"{SUM_TOLERANCE:.0%} from bench loop's {figs['power_mw']} mW")
    what = runinfo.netlist_words([src]).capitalize()
    text = table(powers, ref_w, runinfo.run_stamp(src, "command.log"),
                 runinfo.run_stamp(env["dir"], "power.txt") + f", {(time.time() - t0) / 60:.0f} "
                 f"minutes of one core", what, env["corner"], figs["f_out_mhz"])
    pathlib.Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError, KeyError, ValueError) as exc:
        print(f"power by block study failed: {exc}", file=sys.stderr)
        sys.exit(1)
