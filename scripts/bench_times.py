"""Print each bench's wall time and the sum of its runs' times, from a signoff run's folder.

Usage: python3 scripts/bench_times.py build/signoff/NAME

Reads only what `signoff run` left in that folder: report.json (each check's time) and, for each
run folder (spec/BENCH/POINT/, and any other folder holding tool logs), the logs that signoff
wrote for each tool it started: LOG.cmd when the tool started, LOG when it ended. A run's time is
from its first LOG.cmd to its last LOG (one core: every bench runs one thread a run); a bench's
wall time is from the first start of its runs to the last end, its sum is the sum of its runs'
times. Beside the times, the counts that are the same on any host: each run's ngspice time
points and Newton iterations, the sums over the ngspice logs in its folder (and below it) of the
last "Transient timepoints" and "Total iterations" that each log holds (`rusage all` at the end
of a session, or ngspice's accounting in batch mode: qclk_meas.spice.with_counts); a bench
whose runs' logs hold none (the logic's benches run no ngspice) shows "-". It judges nothing.
Exits non-zero when the folder, its report, the times or a count can't be read.
"""
import json
import pathlib
import re
import sys


class TimesError(RuntimeError):
    """The times can't be read from the folder."""


def run_span(folder):
    """(start, end) in seconds since the epoch of the tools signoff started in one run folder."""
    starts, ends = [], []
    for cmd in folder.glob("*.log.cmd"):
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        if not log.is_file():
            raise TimesError(f"{cmd} has no log beside it (the run did not end)")
        starts.append(cmd.stat().st_mtime)
        ends.append(log.stat().st_mtime)
    if not starts:
        return None
    return min(starts), max(ends)


COUNT_LINES = {"points": re.compile(r"^Transient timepoints\s*=\s*(\S+)\s*$", re.M),
               "iterations": re.compile(r"^Total iterations\s*=\s*(\S+)\s*$", re.M)}


def run_counts(folder):
    """(time points, Newton iterations) of one run folder: the sums over its ngspice logs (and
    those below it) of the last count of each kind that each log holds; None where no log holds
    one. A log with one count and not the other, or a count that is not a whole number, fails."""
    total = {"points": 0, "iterations": 0}
    seen = False
    for log in sorted(pathlib.Path(folder).rglob("*.log")):
        text = log.read_text(errors="replace")
        found = {k: rx.findall(text) for k, rx in COUNT_LINES.items()}
        if not any(found.values()):
            continue
        if not all(found.values()):
            raise TimesError(f"{log} holds {', '.join(k for k, v in found.items() if v)} "
                             "but not both counts")
        for k, v in found.items():
            try:
                n = float(v[-1])
            except ValueError:
                raise TimesError(f"{log}: {k} count {v[-1]!r} is not a number") from None
            if n < 0 or n != int(n):
                raise TimesError(f"{log}: {k} count {v[-1]!r} is not a whole number")
            total[k] += int(n)
        seen = True
    return (total["points"], total["iterations"]) if seen else None


def group_of(rel):
    """The bench a run folder belongs to: spec/BENCH/POINT -> BENCH; other folders by their path
    without the last part."""
    parts = rel.parts
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1]
    return "/".join(parts[:-1]) or str(rel)


def collect(root):
    root = pathlib.Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    runs = {}
    for cmd in sorted(root.rglob("*.log.cmd")):
        folder = cmd.parent
        if folder in runs:
            continue
        span = run_span(folder)
        if span is None:
            continue
        runs[folder] = span
    if not runs:
        raise TimesError(f"no tool logs under {root}")
    benches = {}
    for folder, span in runs.items():
        benches.setdefault(group_of(folder.relative_to(root)), []).append((folder, span))
    return benches


def check_times(root):
    report = pathlib.Path(root) / "report.json"
    if not report.is_file():
        raise TimesError(f"{report} is missing")
    try:
        data = json.loads(report.read_text())
        return {name: float(c["seconds"]) for name, c in data["checks"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
        raise TimesError(f"{report}: no check times ({exc})") from exc


def table(root):
    checks = check_times(root)
    benches = collect(root)
    lines = [f"Times from {root} (wall clock; a run is one core)", "",
             f"{'bench':<24} {'runs':>4} {'wall min':>9} {'sum min':>9} {'longest run min':>16} "
             f"{'points (M)':>11} {'iterations (M)':>15}"]
    total = 0.0
    counts = {}
    for name in sorted(benches):
        spans = [s for _, s in benches[name]]
        wall = max(e for _, e in spans) - min(s for s, _ in spans)
        each = [e - s for s, e in spans]
        total += sum(each)
        for folder, _ in benches[name]:
            counts[folder] = run_counts(folder)
        got = [counts[f] for f, _ in benches[name] if counts[f] is not None]
        pts = f"{sum(c[0] for c in got) / 1e6:.3f}" if got else "-"
        its = f"{sum(c[1] for c in got) / 1e6:.3f}" if got else "-"
        lines.append(f"{name:<24} {len(spans):>4} {wall / 60:>9.1f} {sum(each) / 60:>9.1f} "
                     f"{max(each) / 60:>16.1f} {pts:>11} {its:>15}")
    lines.append(f"{'all runs':<24} {sum(len(v) for v in benches.values()):>4} {'':>9} "
                 f"{total / 60:>9.1f}")
    lines.append("")
    lines.append("checks (report.json): " + ", ".join(f"{k} {v / 60:.1f} min"
                                                      for k, v in checks.items()))
    for name in sorted(benches):
        for folder, (s, e) in sorted(benches[name], key=lambda x: x[0]):
            c = counts[folder]
            what = f", {c[0]} time points, {c[1]} iterations" if c else ""
            lines.append(f"  {folder.relative_to(root)}: {(e - s) / 60:.1f} min{what}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except TimesError as exc:
        print(f"bench_times: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
