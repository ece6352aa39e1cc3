"""Write the README's table of results from the last whole signoff run.

Usage: python3 scripts/results_table.py build/signoff/qclk/report.json README.md

Reads the report (row statuses), the per-corner values that signoff wrote beside it
(spec/values.csv: row, corner, value, unit, netlist) and the locked limits, and replaces the text
between the README's results markers. This file's output in the README is generated: edit this
script, not the table. loop_figures (bench loop's figures under the lock rows) is the
datasheet's (scripts/datasheet.py).
"""
import csv
import datetime
import json
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402
from qclk_meas.spice import read_figures  # noqa: E402

START = "<!-- results:start -->"
END = "<!-- results:end -->"
CORNERS = ("tt", "ss", "ff")


class ReportError(RuntimeError):
    """A report that the tables can't be written from."""


def spec_items(rep, path="report"):
    """{row: item} of the report's spec check; a stretch row, which the check notes in place of
    an item ("stretch row NAME, VERDICT: text"), as {"name", "status": VERDICT, "text"}."""
    spec = rep["checks"].get("spec")
    if not spec or "items" not in spec:
        raise ReportError(f"{path}: no spec check")
    out = {i["name"]: i for i in spec["items"]}
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\w+), ([^:]+): (.*)$", note)
        if m:
            out.setdefault(m.group(1), {"name": m.group(1), "status": m.group(2),
                                        "text": m.group(3), "stretch": True})
    return out


def read_report(path):
    """The report as a dict, with 'checks' and 'verdict'; a missing or garbled file fails."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise ReportError(f"{p} is missing: run a whole sign-off first (make signoff)")
    try:
        rep = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise ReportError(f"{p}: not JSON ({exc})") from None
    if not isinstance(rep, dict) or "verdict" not in rep or "checks" not in rep:
        raise ReportError(f"{p}: no verdict or checks: not a sign-off report")
    if rep.get("not_run"):
        raise ReportError(f"{p}: a partial run (not run: {', '.join(rep['not_run'])}); the "
                             f"datasheet takes a whole sign-off")
    return rep


def read_values(spec_dir):
    """{row: {where: [value, ...]}} and {row: {netlist, ...}} from signoff's spec/values.csv."""
    path = pathlib.Path(spec_dir) / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    values, netlists = {}, {}
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    for r in rows:
        if not {"row", "where", "value"} <= set(r) or r["row"] is None:
            raise ReportError(f"{path}: a line without row, where and value: {r}")
        try:
            v = float(r["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}: row {r['row']}: value {r['value']!r} is not a "
                                 f"number") from None
        values.setdefault(r["row"], {}).setdefault(r["where"], []).append(v)
        netlists.setdefault(r["row"], set()).add(r.get("netlist") or "schematic")
    return values, netlists


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = " and ".join(parts) or "reported"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def source_of(spec, netlists, extracted=()):
    """The table's source of a row: model, RTL / flow, or the netlists signoff ran; "extracted
    ring" where the row's bench ran the drawn ring's extraction (its bench in `extracted`), which
    signoff's values.csv calls "schematic" as long as any other cell of the bench is one."""
    if spec["figure"].startswith("model."):
        return "estimate (model)" if "estimate" in spec.get("about", "") else "model"
    if spec["figure"].split(".")[0] in ("logic", "reset", "flow"):
        return "RTL / flow"
    if spec["figure"].split(".")[0] in extracted:
        return "extracted ring"
    return ", ".join(sorted(netlists)) if netlists else "schematic"


def extracted_benches(spec_dir):
    """The benches whose every run folder under spec_dir (BENCH/RUN/cells.spice, as signoff
    leaves them) holds the drawn ring's extraction (runinfo.ring_extracted)."""
    out = set()
    for bench in sorted(p for p in pathlib.Path(spec_dir).iterdir() if p.is_dir()):
        cells = sorted(bench.glob("*/cells.spice"))
        if cells and all(runinfo.ring_extracted(c.read_text()) for c in cells):
            out.add(bench.name)
    return out


LOOP_FIGURES = [("locked", "locked", "{:.0f}"), ("freq_err_ppm", "frequency error (ppm)", "{:+.2f}"),
                ("offset_pp_ps", "offset movement (ps p-p)", "{:.2f}"),
                ("static_offset_ps", "static offset (ps)", "{:+.1f}"),
                ("settle_ns", "settled (us)", "{:.2f}"), ("power_mw", "power (mW)", "{:.2f}"),
                ("band", "band", "{:.0f}"), ("vctrl_final_v", "vctrl (V)", "{:.3f}"),
                ("model_settle_us", "model's settling (us)", "{:.2f}"),
                ("run_us", "run (us)", "{:.2f}")]


def loop_figures(loop_dir):
    """The figures under the lock rows, as bench loop printed them in each run's command.log."""
    runs = sorted(loop_dir.glob("*/command.log")) if loop_dir.is_dir() else []
    if not runs:
        return ["", "No run folder of bench loop was found beside the report."]
    cols, found = [], []
    for log in runs:
        vals = read_figures(log)      # a figure that is not a number stops the table
        cols.append(log.parent.name.replace("_fout_mhz_", " ").replace(".0", "") + " MHz")
        found.append(vals)
    ran = runinfo.netlist_words(log.parent for log in runs)
    out = ["", f"Bench loop, the figures under the lock rows ({ran}; each run's command.log; "
           "the window is the last 100 reference cycles of each run; settled: the last reference "
           "edge whose offset lies more than 5 ps from the window's mean offset; the model's "
           "settling: to the bench's bound, benches/loop.py SETTLE_BOUND_S, from which the run's "
           "length is set):", "",
           "| figure | " + " | ".join(cols) + " |", "|---" * (len(cols) + 1) + "|"]
    for key, label, fmt in LOOP_FIGURES:
        if key == "settle_ns":
            cells = [fmt.format(v[key] / 1e3) if key in v else "-" for v in found]
        else:
            cells = [fmt.format(v[key]) if key in v else "-" for v in found]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return out


def main(report_path, readme_path):
    report_path = pathlib.Path(report_path)
    report = read_report(report_path)
    values, netlists = read_values(report_path.parent / "spec")
    limits = tomllib.loads(pathlib.Path("signoff/qclk.limits.toml").read_text())
    status = spec_items(report, report_path)
    # the commit of the checkout whose sign-off wrote the report (ROOT/build/signoff/NAME/),
    # which need not be this one
    run_root = report_path.resolve().parents[3]
    commit = runinfo.checkout_commit(run_root) or "unknown"
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.UTC)
    lines = [
        f"From `signoff run signoff/qclk.toml`, report of {stamp:%Y-%m-%d %H:%M} UTC, "
        f"verdict {report.get('verdict')}, on commit {commit}.",
        "",
        "| row | limit | unit | tt | ss | ff | source | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    spec_dir = report_path.parent / "spec"
    extracted = extracted_benches(spec_dir) if spec_dir.is_dir() else set()
    for spec in limits["spec"]:
        name = spec["name"]
        vals = values.get(name, {})
        cells = []
        for c in CORNERS:
            v = vals.get(c)
            if v is None:
                # sampled rows and rows with parameters are written under other keys
                keys = [k for k in vals if k.startswith(c)]
                v = [x for k in keys for x in vals[k]]
            cells.append(" / ".join(f"{float(x):.4g}" for x in v) if v else "-")
        item = status.get(name, {})
        st = item.get("status", "not run")
        text = item.get("text", "").replace("|", "/")
        if len(text) > 90:
            text = text[:87] + "..."
        lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells)
                     + f" | {source_of(spec, netlists.get(name, set()), extracted)} | "
                     f"{st}: {text} |")
    readme = pathlib.Path(readme_path)
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit(f"{readme} has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + START + "\n" + "\n".join(lines) + "\n" + END + tail)
    print(f"wrote {len(limits['spec'])} rows into {readme}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
