"""Place and route of qclk's control logic: the stock OpenROAD-flow-scripts flow on sky130hd.

  python3 flow/run.py

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` in a work folder outside
the tracked tree ($SIGNOFF_DIR, or build/flow in the repository, which git ignores), from an
empty start, and prints from the flow's own reports and outputs, one line each:
  drc, route_violations       detailed route's violations at its end (its log), one figure twice
  antenna_violations, antenna nets with antenna violations after the last repair (its log)
  setup_slow_ns ... hold_fast_ns   worst slack at each corner over every clock and path group
                              (setup, recovery and max delay; hold and removal), from the
                              per-corner report that the flow's final step writes (6_corners.rpt)
  derate_pct                  the smallest of the early and late derates on cell and net delays,
                              as the flow's final SDC (6_final.sdc) holds them
  clock_mhz, fb_clock_mhz     the reference's and the feedback's frequency, from that SDC
  ref_latency_slow_min_ns ... ref_latency_fast_max_ns   the reference clock's earliest and
                              latest latency from the pin clk to the registers (rise to rise)
                              at each corner, from the latency report that the flow's final
                              step writes (6_latency.rpt): the port budgets count from the
                              registers' clock, so these give the bus's timing at the pins
  cells, area_um2             the routed design's standard cells and their area, from the final
                              report's cell usage: fill and tap cells are not counted
                              (antenna diodes are)
  bench time                  wall time and CPU time (the flow's processes included)
Exits non-zero, saying why, when make fails, a report or a section of one is missing, or a line
it needs does not parse.
"""
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "qclk_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    """A report, a section or a line that the figures need is missing or does not parse."""


def _last_int(text, key, pattern, what):
    """The number on the last line holding key, which must match pattern."""
    lines = [ln for ln in text.splitlines() if key in ln]
    if not lines:
        raise FlowError(f"no line of {what}")
    m = re.match(pattern, lines[-1].strip())
    if not m:
        raise FlowError(f"unparsed line of {what}: {lines[-1].strip()}")
    return int(m.group(1))


def route_violations(log):
    """Detailed route's violation count at its end (the last count before its last end)."""
    end = log.rfind("Complete detail routing")
    if end < 0:
        raise FlowError("the detailed route log has no end of routing")
    return _last_int(log[:end], "Number of violations",
                     r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$",
                     "detailed route's violation count")


def antenna_violations(log):
    """Nets with antenna violations at the route's last check (check_antennas)."""
    nets = _last_int(log, "net violations", r"^\[INFO ANT-0002\] Found (\d+) net violations\.?$",
                     "antenna net violations")
    pins = _last_int(log, "pin violations", r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?$",
                     "antenna pin violations")
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna check: {nets} nets but {pins} pins in violation")
    return nets


ROW = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)"
                 r" \((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+?)\s*$")


def corner_parts(text, what):
    """[(corner, its part of the report)], in the report's order: the flow's last hook writes
    `==== corner NAME` before each corner's part and `==== end` after the last. A report cut
    short, a corner twice and a corner of CORNERS missing raise FlowError."""
    if not re.search(r"^==== end\s*$", text, re.M):
        raise FlowError(f"the {what} has no end (cut short)")
    parts = []
    for block in re.split(r"^==== corner ", text, flags=re.M)[1:]:
        name, _, body = block.partition("\n")
        name = name.strip()
        if name in (n for n, _ in parts):
            raise FlowError(f"corner {name} appears twice in the {what}")
        parts.append((name, body))
    for corner in CORNERS:
        if corner not in (n for n, _ in parts):
            raise FlowError(f"no corner {corner} in the {what}")
    return parts


def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}}: the worst slack of each corner's sections.

    The report holds, for each corner, `==== corner NAME` and report_checks -format end for max
    and for min paths (a section per path group), and ends with `==== end`."""
    result = {}
    for name, body in corner_parts(text, "per-corner timing report"):
        if "No paths found" in body:
            raise FlowError(f"corner {name}: no paths found")
        worst = {}
        side = None
        rows = 0
        for line in body.splitlines():
            head = GROUP.match(line)
            if head:
                if side is not None and rows == 0:
                    raise FlowError(f"corner {name}: a section without a path")
                side = "setup" if head.group(1).startswith("max") else "hold"
                rows = 0
                continue
            row = ROW.match(line)
            if not row:
                continue
            if side is None:
                raise FlowError(f"corner {name}: a path outside a section")
            required, actual, slack = (float(row.group(i)) for i in (2, 3, 4))
            expect = required - actual if side == "setup" else actual - required
            if abs(expect - slack) > 0.0025 or (slack < 0) != (row.group(5) == "VIOLATED"):
                raise FlowError(f"corner {name}: slack does not follow from the line: {line}")
            worst[side] = min(slack, worst.get(side, slack))
            rows += 1
        if side is not None and rows == 0:
            raise FlowError(f"corner {name}: a section without a path")
        for need in ("setup", "hold"):
            if need not in worst:
                raise FlowError(f"corner {name}: no {need} section")
        result[name] = worst
    return result


LAT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+latency\s*$")


def ref_latency(text):
    """{corner: (min_ns, max_ns)}: the rise-to-rise latency of each corner's section of the
    latency report (report_clock_latency under `==== corner NAME`, ended by `==== end`)."""
    result = {}
    for name, body in corner_parts(text, "latency report"):
        if "Clock ref" not in body:
            raise FlowError(f"corner {name}: no latency of clock ref")
        rise = body.split("rise -> rise", 1)
        if len(rise) != 2:
            raise FlowError(f"corner {name}: no rise-to-rise latency")
        for line in rise[1].splitlines():
            m = LAT.match(line)
            if m:
                lo, hi = float(m.group(1)), float(m.group(2))
                if lo < 0 or hi < lo:
                    raise FlowError(f"corner {name}: latency {lo} to {hi} does not parse")
                result[name] = (lo, hi)
                break
            if line.startswith(("fall ->", "====")):
                break
        if name not in result:
            raise FlowError(f"corner {name}: no latency line")
    return result


def derate_pct(sdc):
    """The smallest derate (%) of the SDC's design-wide early and late cell and net derates.

    Each of early and late, on cell and net delays, of clock and data paths and of rising and
    falling edges must be set; early counts as 1 - factor, late as factor - 1."""
    lines = [ln for ln in sdc.splitlines() if ln.startswith("set_timing_derate")]
    if not lines:
        raise FlowError("no set_timing_derate in the final SDC")
    set_to = {}
    for line in lines:
        words = line.split()
        if any(w.startswith("[") for w in words):
            continue                                  # on instances or cells, not design-wide
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"unparsed derate: {line}")
        sides = [s for s in ("early", "late") if f"-{s}" in words]
        if len(sides) != 1:
            raise FlowError(f"a derate that is neither early nor late: {line}")
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in words]
        if "-cell_check" in words and not kinds:
            continue                                  # on timing checks alone
        paths = [p for p in ("clock", "data") if f"-{p}" in words] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if f"-{e}" in words] or ["rise", "fall"]
        for kind in kinds or ["cell_delay", "net_delay"]:
            for path in paths:
                for edge in edges:
                    set_to[(sides[0], kind, path, edge)] = factor
    pct = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    key = (side, kind, path, edge)
                    if key not in set_to:
                        raise FlowError(f"no {side} {kind} derate ({path}, {edge}) in the SDC")
                    f = set_to[key]
                    pct.append((1.0 - f if side == "early" else f - 1.0) * 100.0)
    return min(pct)


def clock_mhz(sdc, name):
    """The frequency (MHz) of the clock NAME as the SDC creates it."""
    found = None
    for line in sdc.splitlines():
        if not line.startswith("create_clock"):
            continue
        n = re.search(r"-name\s+\{?([^\s}]+)\}?", line)
        p = re.search(r"-period\s+(\S+)", line)
        if not n or n.group(1) != name:
            continue
        try:
            period = float(p.group(1)) if p else None
        except ValueError:
            period = None
        if not period or period <= 0:
            raise FlowError(f"clock {name}: unparsed period: {line}")
        found = 1000.0 / period
    if found is None:
        raise FlowError(f"no clock {name} in the SDC")
    return found


CELL_ROW = re.compile(r"^\s{2}(\S.*?)\s{2,}(\d+)\s+(\d+\.\d+)\s*$")


def cell_usage(log):
    """(cells, area_um2) of the last cell-usage report: every cell but fill and tap cells."""
    start = log.rfind("Cell type report:")
    if start < 0:
        raise FlowError("no cell type report in the final log")
    rows = {}
    for line in log[start:].splitlines()[1:]:
        m = CELL_ROW.match(line)
        if m:
            rows[m.group(1).strip()] = (int(m.group(2)), float(m.group(3)))
        elif rows:
            break                                     # the table ends at its first other line
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    cells, area = rows.pop("Total")
    parts = sum(n for n, _ in rows.values())
    if parts != cells:
        raise FlowError(f"the cell type report's rows add up to {parts}, its total says {cells}")
    for kind, (n, a) in rows.items():
        if kind.lower().startswith(("fill", "tap")):
            cells -= n
            area -= a
    if cells <= 0 or area <= 0:
        raise FlowError("no standard cell in the cell type report")
    return cells, area


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def fail(msg):
    print(f"flow: {msg}", flush=True)
    sys.exit(1)


def main():
    t0 = time.monotonic()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        fail(f"no OpenROAD-flow-scripts at {flow_home} (set FLOW_HOME)")
    work.mkdir(parents=True, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results", "qclk_hooks"):
        shutil.rmtree(work / sub, ignore_errors=True)     # each run starts from nothing
    env = dict(os.environ, TMPDIR="/tmp")
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"                         # Yosys's abc hangs without one
    log = work / "flow.log"
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", "finish"]
    print("flow: " + " ".join(cmd), flush=True)
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=work, env=env, stdout=fh, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        print("\n".join(read(log).splitlines()[-40:]))
        fail(f"make failed (exit {rc}); log {log}")
    base = f"{PLATFORM}/{DESIGN}/base"
    logs, reports, results = (work / d / base for d in ("logs", "reports", "results"))
    try:
        route_log = read(logs / "5_2_route.log")
        drc = route_violations(route_log)
        ant = antenna_violations(route_log)
        slacks = corner_slacks(read(reports / "6_corners.rpt"))
        latency = ref_latency(read(reports / "6_latency.rpt"))
        sdc = read(results / "6_final.sdc")
        derate = derate_pct(sdc)
        ref_mhz, fb_mhz = clock_mhz(sdc, "ref"), clock_mhz(sdc, "fb")
        cells, area = cell_usage(read(logs / "6_report.log"))
    except FlowError as exc:
        fail(str(exc))
    print(f"drc = {drc}")
    print(f"route_violations = {drc}")
    print(f"antenna_violations = {ant}")
    print(f"antenna = {ant}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slacks[corner]['setup']:.3f}")
    for corner in CORNERS:
        print(f"hold_{corner}_ns = {slacks[corner]['hold']:.3f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"clock_mhz = {ref_mhz:.2f}")
    print(f"fb_clock_mhz = {fb_mhz:.2f}")
    for corner in CORNERS:
        lo, hi = latency[corner]
        print(f"ref_latency_{corner}_min_ns = {lo:.3f}")
        print(f"ref_latency_{corner}_max_ns = {hi:.3f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    ru = resource.getrusage(resource.RUSAGE_SELF)
    rc_ = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime + rc_.ru_utime + rc_.ru_stime
    print(f"bench time: {time.monotonic() - t0:.1f} s wall, {cpu:.1f} s CPU", flush=True)


if __name__ == "__main__":
    main()
