"""Write the datasheet, docs/datasheet.md, from the last whole sign-off and the hand-written parts.

Usage: python3 scripts/datasheet.py [--report build/signoff/qclk/report.json]
           [--ring-report build/signoff/qclk_ring/report.json] [--out docs/datasheet.md]
(make datasheet, after a whole sign-off: make signoff or .ci/run, and make plots.)

The datasheet is this script's output: edit the script or the hand-written parts, never the
file. Its parts, in order (PARTS):
- hand-written, from docs/datasheet/ (overview.md, pins.md, registers.md, control.md,
  sequences.md), copied as they are;
- generated from the sign-off of signoff/qclk.toml (its report.json, the values that signoff
  wrote beside it in spec/values.csv and the run folders under spec/) and of
  signoff/qclk_ring.toml (its report.json): every row of the locked limits, the project's own
  rows and the drawn ring's row, each with its limit, its figures at each corner, its source and
  its bench's runs; bench loop's power at each corner and frequency; the model's cold-start
  timeline at each corner (bench model's runs, cold_start/timeline.csv);
- generated from committed files: the pump table (qclk_model/pump_table.json, the register
  table's reset values), power by block (docs/tables/power_blocks.md, make power-blocks), the
  plots in docs/plots/ (each names its run in its PNG's Description; the three that make plots
  draws from a sign-off must name this report's commit), and what is unmet or not built
  (signoff/pending, in the plain words of docs/datasheet/open.md: a key without words there, or
  words for a key that signoff/pending does not hold, fails).
A missing report, report section, run folder, value or hand-written part fails (DatasheetError);
nothing is left out silently.
"""
import argparse
import datetime
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches" / "logic")]
import results_table  # noqa: E402  (scripts/results_table.py: the rows' sources)
from qclk_meas import runinfo  # noqa: E402
from qclk_meas.spice import read_figures  # noqa: E402
from timeline import TimelineError, read_timeline  # noqa: E402  (benches/logic/timeline.py)

HAND = ROOT / "docs" / "datasheet"
CORNERS = ("tt", "ss", "ff")
IREF_UA = 10.0
PLOTS = (("tuning.png", "Tuning curves: the ring and bias, every band, at tt, ss and ff (bench "
          "ring's band sweep)", True),
         ("lock_tt_700.png", "Lock transient: the transistor loop at tt, 700 MHz, from its preset "
          "(bench loop), with the loop model's response from the same start", True),
         ("phase_noise.png", "Phase noise by source at tt, 700 MHz: an ESTIMATE from .noise and "
          "simulated impulse sensitivities through the loop model (bench model), not a simulated "
          "random jitter", True),
         ("ring_layout.png", "The ring's layout (layout/qclk_ring.py, drawn by KLayout)", False))


class DatasheetError(results_table.ReportError):
    """An input that the datasheet can't be written from (a report that can't be read raises
    results_table's ReportError, of which this is one)."""


# ---- inputs ------------------------------------------------------------------------------------
def run_name(report_path, rep):
    """'signoff run signoff/NAME.toml, report of DATE UTC, verdict V, in a checkout of C': the
    commit of the checkout that holds the report (ROOT/build/signoff/NAME/report.json), which
    need not be this one."""
    p = pathlib.Path(report_path).resolve()
    commit = runinfo.checkout_commit(p.parent) or "unknown"
    stamp = datetime.datetime.fromtimestamp(p.stat().st_mtime, datetime.timezone.utc)
    return (f"`signoff run signoff/{rep.get('name', p.parent.name)}.toml`, report of "
            f"{stamp:%Y-%m-%d %H:%M} UTC, verdict {rep['verdict']}, in a checkout of {commit}",
            commit)


def png_description(path):
    """The Description text that a plot's PNG carries (its run); a file that is not a PNG, or a
    PNG without one, fails."""
    from PIL import Image, UnidentifiedImageError   # matplotlib's own dependency
    p = pathlib.Path(path)
    if not p.is_file():
        raise DatasheetError(f"{p} is missing")
    try:
        with Image.open(p) as im:
            kind, desc = im.format, im.info.get("Description")
    except (UnidentifiedImageError, OSError) as exc:
        raise DatasheetError(f"{p}: not an image ({exc})") from None
    if kind != "PNG":
        raise DatasheetError(f"{p}: not a PNG ({kind})")
    if not desc:
        raise DatasheetError(f"{p}: no Description in the PNG: draw it again (make plots)")
    return desc


# ---- the rows ----------------------------------------------------------------------------------
def fmt(v):
    return f"{v:.4g}"


def corner_cell(vals, corner):
    """A row's figures at one corner (values.csv's where: 'CORNER[ PARAM=V][ sample K]'): the
    value, or 'least to greatest (n)' over several (the row's frequencies and samples); '-'
    where the row has none there."""
    got = [x for k, xs in vals.items() if k.split()[:1] == [corner] for x in xs]
    if not got:
        return "-"
    if len(got) == 1:
        return fmt(got[0])
    if fmt(min(got)) == fmt(max(got)):
        return f"{fmt(got[0])} ({len(got)})"
    return f"{fmt(min(got))} to {fmt(max(got))} ({len(got)})"


def bench_runs(spec_dir, bench):
    """'bench B (n runs)' from the run folders signoff left under spec/B/; none fails."""
    d = pathlib.Path(spec_dir) / bench
    runs = sorted(p for p in d.iterdir() if p.is_dir()) if d.is_dir() else []
    if not runs:
        raise DatasheetError(f"{d}: no run folder of bench {bench}")
    return f"{bench} ({len(runs)} run{'s' if len(runs) > 1 else ''})"


def status_text(spec, item):
    """The row's verdict in a word or a few: met, missed, or a stretch row's as the report notes
    it (met, missed or measured, 'on the schematic' and the like); a row the report does not
    hold fails."""
    if item is None:
        raise DatasheetError(f"row {spec['name']}: not in the report's spec check")
    st = item.get("status")
    if spec.get("stretch"):
        if not item.get("stretch"):
            raise DatasheetError(f"row {spec['name']}: a stretch row the report judged as binding")
        return f"stretch: {st}"
    word = {"pass": "met", "fail": "missed"}.get(st, st or "no status")
    return word + (" (open: signoff/pending)" if item.get("pending") else "")


def rows_part(limits, project, ring_limits, rep, ring_rep, spec_dir, run, ring_spec_dir):
    """The figures: every row with its limit, its figures at each corner, its source and its
    bench's runs; the drawn ring's rows from its own sign-off (ring_spec_dir)."""
    values, netlists = results_table.read_values(spec_dir)
    ring_values, _ = results_table.read_values(ring_spec_dir)
    items = results_table.spec_items(rep)
    ring_items = results_table.spec_items(ring_rep, "the ring's report")
    extracted = results_table.extracted_benches(spec_dir)
    out = ["## Figures", "",
           f"From {run}. Each row is one of the specification's (the locked limits), the "
           f"project's own (its configuration) or the drawn ring's; a figure at a corner is the "
           f"row's value there, or its least and greatest value with their count where the row "
           f"runs at several frequencies or mismatch samples. Source: \"extracted ring\" is the "
           f"ring as drawn and extracted (capacitance only), every other block a schematic with "
           f"junction areas and estimated wire loads; \"schematic\" the schematics alone; "
           f"\"model\" the loop model fed by bench model's block simulations at that corner; "
           f"\"estimate (model)\" device noise from `.noise` and simulated sensitivities through "
           f"the model, not a simulated random jitter; \"RTL / flow\" the logic's benches and its "
           f"place and route. A stretch row is printed and gates nothing. The rows after trim "
           f"(quad_error, quad_error_pvt, quad_error_fine, spacing_rise, spacing_fall, duty_i, "
           f"duty_q, duty_i_pvt, duty_q_pvt) are each of a calibration that bench quad ran at that "
           f"corner, at its supply and temperature; with trims held at another temperature or "
           f"supply the duty can leave these limits (Sequences, Calibration).", "",
           "| row | limit | unit | tt | ss | ff | source | bench (runs) | verdict |",
           "|---|---|---|---|---|---|---|---|---|"]
    for group, specs in (("specification", limits), ("project", project)):
        for spec in specs:
            name = spec["name"]
            vals = values.get(name)
            if not vals:
                raise DatasheetError(f"row {name}: no value in values.csv")
            bench = spec["figure"].split(".")[0]
            out.append(f"| {name} | {results_table.limit_text(spec)} | {spec.get('unit', '')} | "
                       + " | ".join(corner_cell(vals, c) for c in CORNERS)
                       + f" | {results_table.source_of(spec, netlists.get(name, set()), extracted)}"
                       f" | {bench_runs(spec_dir, bench)} | {status_text(spec, items.get(name))} |")
    for spec in ring_limits:
        vals = ring_values.get(spec["name"])
        if not vals:
            raise DatasheetError(f"row {spec['name']}: no value in the ring's values.csv")
        out.append(f"| {spec['name']} | {results_table.limit_text(spec)} | {spec.get('unit', '')} | "
                   + " | ".join(corner_cell(vals, c) for c in CORNERS)
                   + f" | extracted ring | {bench_runs(ring_spec_dir, spec['figure'].split('.')[0])}"
                   f", the drawn ring's sign-off | {status_text(spec, ring_items.get(spec['name']))} |")
    loop = results_table.loop_figures(pathlib.Path(spec_dir) / "loop")
    if len(loop) < 3:
        raise DatasheetError(f"{spec_dir}/loop: no run of bench loop")
    return out + loop


def power_part(table_path=ROOT / "docs" / "tables" / "power_blocks.md"):
    """Power: a pointer to bench loop's at each corner, then by block from the study's table."""
    out = ["## Power", "",
           "The whole IP at lock, at each corner and frequency: bench loop's power, the IP's one "
           "vdd source over the lock window with I and Q driving their clock-tree roots (the "
           "table under Figures, its power row; the row `power` at tt, 700 MHz)."]
    p = pathlib.Path(table_path)
    if not p.is_file():
        raise DatasheetError(f"{p} is missing (make power-blocks)")
    lines = p.read_text().splitlines()
    body = [ln for ln in lines if not ln.startswith("<!--") and not ln.startswith("# ")]
    while body and not body[0].strip():
        body.pop(0)
    if not any(ln.startswith("| sum |") for ln in body):
        raise DatasheetError(f"{p}: no sum row: not the power study's table")
    out += ["", "### By block", ""] + body
    return out


def pump_part(path=ROOT / "qclk_model" / "pump_table.json"):
    """The pump table: the code per ratio (qclk_model.pump_table.load_table, the register
    table's reset values), the current at iref = 10 uA, and the model's figures that chose it."""
    from qclk_model.pump_table import load_table
    try:
        codes = load_table(path)
    except (OSError, ValueError, KeyError) as exc:
        raise DatasheetError(f"the pump table: {exc}") from None
    d = json.loads(pathlib.Path(path).read_text())
    reasons = d.get("reasons") or {}
    out = ["## Pump table", "",
           f"One pump code per divide ratio, for every corner (the logic can't know the corner): "
           f"the reset values of PUMP4-PUMP7, Icp = iref (1 + code) / 4. Chosen by the loop model "
           f"(`make pump-table`, qclk_model/pump_table.py) from bench model's block parameters at "
           f"tt, ss and ff; the runs: {d.get('generated_by', 'not named')}, from "
           + "; ".join(d.get("inputs", [])[:1]) + " (and the same for ss and ff).", "",
           "| N | output | code | Icp at iref = 10 uA | why (the loop model, every band that "
           "reaches N x 100 MHz at every corner) |", "|---|---|---|---|---|"]
    for n, c in sorted(codes.items()):
        out.append(f"| {n} | {n * 100} MHz | {c} | {IREF_UA * (1 + c) / 4:.1f} uA | "
                   f"{reasons.get(str(n), '').replace('|', '/')} |")
    return out


def cold_start_part(spec_dir, run):
    """The model's cold start at each corner: bench model's cold_start_us and its timeline."""
    out = ["## Cold start in the model", "",
           f"The logic (qclk_ctrl on Verilator) closed around the loop model, fed by bench "
           f"model's block simulations at each corner, from the release of reset to cal_done at "
           f"700 MHz (bench model's runs in {run}; the timeline is cold_start/timeline.csv of "
           f"each run). Times in us from the release, counts in reference cycles.", ""]
    tables = {}
    for c in CORNERS:
        d = pathlib.Path(spec_dir) / "model" / c
        log = d / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        figs = read_figures(log)
        if "cold_start_us" not in figs:
            raise DatasheetError(f"{log}: no cold_start_us")
        try:
            rows = read_timeline(d / "cold_start" / "timeline.csv")
        except TimelineError as exc:
            raise DatasheetError(str(exc)) from None
        if abs(rows[-1][0] - figs["cold_start_us"]) > 0.01:
            raise DatasheetError(f"{d}: the timeline ends at {rows[-1][0]} us, the bench printed "
                                 f"cold_start_us = {figs['cold_start_us']}")
        tables[c] = rows
    events = [e for _, _, e in tables["tt"]]
    if any([e for _, _, e in tables[c]] != events for c in CORNERS):
        out.append("The corners' timelines differ in their events; each is given in full.")
        for c in CORNERS:
            out += ["", f"{c}:", "", "| event | us | cycles |", "|---|---|---|"]
            out += [f"| {e} | {t:.2f} | {n} |" for t, n, e in tables[c]]
        return out
    out += ["| event | " + " | ".join(f"{c} (us / cycles)" for c in CORNERS) + " |",
            "|---" * (len(CORNERS) + 1) + "|"]
    for k, e in enumerate(events):
        out.append(f"| {e} | " + " | ".join(f"{tables[c][k][0]:.2f} / {tables[c][k][1]}"
                                           for c in CORNERS) + " |")
    return out


LAYOUT_CHECKS = ("drc", "lvs", "pex", "spec", "faults")


def short(text, most=160):
    """A report's text for a table cell: no build folder named, no '|', at most `most`
    characters (cut at a word, with '...')."""
    text = re.sub(r" in build/\S+", "", text).replace("|", "/")
    if len(text) <= most:
        return text
    return text[:most].rsplit(" ", 1)[0].rstrip(";,") + " ..."


def layout_part(ring_rep, ring_run):
    """The drawn ring: its size and wiring (the report's figures) and its checks' verdicts."""
    figs = ring_rep.get("figures", {})
    area, wiring = figs.get("qclk_ring.area_um2"), figs.get("qclk_ring.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError("the ring's report gives no qclk_ring.area_um2 or wiring_fF")
    out = ["## Layout", "",
           f"The ring is drawn (layout/qclk_ring.py, gdstk, its sizes read from its schematic): "
           f"{area:.1f} um2 of cell, {wiring:.1f} fF of wiring on its nets in all (extracted, "
           f"capacitance only). The other blocks are schematics with junction areas and "
           f"estimated wire loads; the logic is placed and routed (control logic). From "
           f"{ring_run}:", "", "| check | verdict | what it says |", "|---|---|---|"]
    for name in LAYOUT_CHECKS:
        c = ring_rep["checks"].get(name)
        if c is None or not c.get("items"):
            raise DatasheetError(f"the ring's report has no {name} check")
        for i in c["items"]:
            out.append(f"| {name}: {i['name']} | {i['status']} | {short(i.get('text', ''))} |")
        out += [f"| {name} | note | {n} |" for n in c.get("notes", [])]
    return out


def plots_part(commit, folder=ROOT / "docs" / "plots"):
    """The plots with their runs (each PNG's Description); the sign-off's plots must come from
    this report's checkout."""
    out = ["## Plots", ""]
    for name, caption, from_signoff in PLOTS:
        desc = png_description(pathlib.Path(folder) / name)
        if from_signoff and f"checkout of {commit}" not in desc:
            raise DatasheetError(f"docs/plots/{name} was drawn from another run ({desc}), not "
                                 f"from the sign-off of {commit}: make plots first")
        out += [f"![{name}](plots/{name})", "", f"{caption}. Run: {desc}.", ""]
    return out[:-1]


def read_open(path):
    """{key: words} from the hand-written list: lines '- `KEY`: words'."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise DatasheetError(f"{p} is missing")
    out = {}
    for ln in p.read_text().splitlines():
        m = re.match(r"^- `([^`]+)`: (.+)$", ln)
        if m:
            if m.group(1) in out:
                raise DatasheetError(f"{p}: {m.group(1)} twice")
            out[m.group(1)] = m.group(2).strip()
        elif ln.startswith("- "):
            raise DatasheetError(f"{p}: a line that is not '- `KEY`: words': {ln[:60]}")
    return out


def pending_keys(path):
    """The keys of signoff/pending, in order."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise DatasheetError(f"{p} is missing")
    return [ln.split()[0] for ln in p.read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith("#")]


def open_part(pending, words):
    """What is unmet or not built: each key of signoff/pending in plain words."""
    keys = pending_keys(pending)
    missing = [k for k in keys if k not in words]
    extra = [k for k in words if k not in keys]
    if missing or extra:
        raise DatasheetError("docs/datasheet/open.md and signoff/pending differ: without words "
                             f"{missing or 'none'}; words for no pending row {extra or 'none'}")
    out = ["## What is unmet or not built", "",
           "As signoff/pending lists them (it gives each one's figures and runs); CI prints that "
           "list at every run.", "",
           "| item | kind | in plain words |", "|---|---|---|"]
    for k in keys:
        kind = "a row missed" if k.count(":") == 2 and ":spec:" in k else (
            "a sign-off item" if ":" in k else "not built or not met yet")
        out.append(f"| `{k}` | {kind} | {words[k]} |")
    return out


def hand_part(name, folder=HAND):
    p = pathlib.Path(folder) / name
    if not p.is_file():
        raise DatasheetError(f"{p} is missing")
    text = p.read_text().strip("\n")
    if not text.startswith("## "):
        raise DatasheetError(f"{p}: a part begins with its '## ' heading")
    return text.splitlines()


def build(report, ring_report, limits_path, config_path, ring_limits_path, pending):
    rep, ring_rep = results_table.read_report(report), results_table.read_report(ring_report)
    run, commit = run_name(report, rep)
    ring_run, _ = run_name(ring_report, ring_rep)
    spec_dir = pathlib.Path(report).parent / "spec"
    ring_spec_dir = pathlib.Path(ring_report).parent / "spec"
    limits = tomllib.loads(pathlib.Path(limits_path).read_text()).get("spec", [])
    project = tomllib.loads(pathlib.Path(config_path).read_text()).get("spec", [])
    ring_limits = tomllib.loads(pathlib.Path(ring_limits_path).read_text()).get("spec", [])
    if not limits or not ring_limits:
        raise DatasheetError("no rows in the limits files")
    head = ["# qclk datasheet", "",
            "<!-- generated by scripts/datasheet.py (make datasheet); do not edit: the "
            "hand-written parts are in docs/datasheet/ -->", "",
            f"Quadrature clock generator IP for SKY130, 1.8 V, 400-700 MHz from 100 MHz. "
            f"Figures from {run}, and from the drawn ring's {ring_run}; the figures of a "
            f"hand-written part name their own runs. Generated by `make datasheet`.", ""]
    parts = [hand_part("overview.md"), hand_part("pins.md"),
             rows_part(limits, project, ring_limits, rep, ring_rep, spec_dir, run, ring_spec_dir),
             power_part(), pump_part(), hand_part("registers.md"),
             hand_part("control.md"), hand_part("sequences.md"),
             cold_start_part(spec_dir, run), layout_part(ring_rep, ring_run), plots_part(commit),
             open_part(pending, read_open(HAND / "open.md"))]
    lines = head
    for p in parts:
        lines += p + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default="build/signoff/qclk/report.json")
    ap.add_argument("--ring-report", default="build/signoff/qclk_ring/report.json")
    ap.add_argument("--out", default="docs/datasheet.md")
    args = ap.parse_args(argv)
    try:
        text = build(args.report, args.ring_report, ROOT / "signoff" / "qclk.limits.toml",
                     ROOT / "signoff" / "qclk.toml", ROOT / "signoff" / "qclk_ring.limits.toml",
                     ROOT / "signoff" / "pending")
    except results_table.ReportError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    print(f"wrote {args.out} ({len(text.splitlines())} lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
