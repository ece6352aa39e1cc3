"""Bench `logic`: lint, synthesis and the self-checking cocotb bench of qclk_ctrl.

  python3 benches/logic/run.py [--cases a,b,...]

1. Verilator lint (`verilator --lint-only -Wall`) of rtl/, top qclk_ctrl.
2. Yosys synthesis (read_slang, synth -top qclk_ctrl) with no latch allowed and `check -assert`.
3. Verilator build through cocotb's runner, then every case of test_ctrl.py in one simulation.
Prints one line a case (pass / MISS with the reason), then `cases = M` (cases run) and
`failures = N`. Exits non-zero when lint, synthesis, the build or the simulation fails (a
simulation that ends without a result for every case); a failed case is a figure, not an exit.
Build products go to $SIGNOFF_DIR, or to build/logic in the repository (git-ignored) when run
by hand, never among the tracked files.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]
from results import ResultsError, read_results, summary  # noqa: E402
from simrun import RTL, TOP, SimError, build, sources, test  # noqa: E402


MODEL_ENTRY = "cold_start_from_params"   # test_ctrl.py's entry for bench model's cold start


def fail(msg):
    print(f"logic bench: {msg}", flush=True)
    sys.exit(1)


def lint(paths):
    cmd = ["verilator", "--lint-only", "-Wall", f"-I{RTL}", "--top-module", TOP] + \
        [str(p) for p in paths]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stdout + r.stderr)
        fail("verilator lint failed")
    print("lint: verilator --lint-only -Wall clean", flush=True)


def synth(paths, work):
    files = " ".join(str(p) for p in paths)
    script = (f"read_slang -I {RTL} {files}; synth -top {TOP}; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_* "
              "t:$sr t:$_SR_*; check -assert; stat")
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    log = work / "yosys.log"
    with open(log, "w") as f:
        r = subprocess.run(["yosys", "-p", script], stdout=f, stderr=subprocess.STDOUT,
                           env=env, cwd=work, timeout=600)
    text = log.read_text()
    if r.returncode != 0:
        print("\n".join(text.splitlines()[-30:]))
        fail(f"yosys synthesis failed (log {log})")
    last = text[text.rfind("Printing statistics"):]
    m = re.findall(r"^\s+(\d+)\s+cells\s*$", last, re.M)
    ffs = sum(int(x) for x in re.findall(r"^\s+(\d+)\s+\$_DFF\w*\s*$", last, re.M))
    if not m:
        fail(f"yosys printed no cell count (log {log})")
    print(f"synthesis: yosys, no latch, {m[-1]} generic cells, {ffs} flops", flush=True)


def count_tests():
    text = (HERE / "test_ctrl.py").read_text()
    return len(re.findall(r"^@cocotb\.test\(", text, re.M))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", default=None, help="comma-separated case names (default all)")
    args = ap.parse_args()
    t0 = time.time()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        # the logic has no analog cell: the netlist signoff hands over is read and not used
        p = pathlib.Path(netlist)
        n = len(p.read_text().splitlines()) if p.is_file() else 0
        print(f"netlist: {netlist} ({n} lines; no cell of it is in this bench)")
    try:
        paths = sources()
    except SimError as exc:
        fail(str(exc))
    lint(paths)
    synth(paths, work)
    try:
        runner = build(work)
    except SimError as exc:
        fail(str(exc))
    print("build: verilator through cocotb's runner", flush=True)
    xml = test(runner, work, testcase=args.cases)
    try:
        res = read_results(xml)
    except ResultsError as exc:
        fail(str(exc))
    want = count_tests() if args.cases is None else len(args.cases.split(","))
    if len(res) < want:
        fail(f"results for {len(res)} of {want} cases: the simulation stopped early "
             f"(log {work / 'sim.log'})")
    for name, outcome, msg in res:
        if name == MODEL_ENTRY and outcome == "skip":
            # not a case of this bench: bench model's cold start (cold_start.py) runs it with a
            # corner's parameters file; cocotb reports it as skipped when that file is not given
            print(f"case {name}: not run here (bench model's cold start, with its parameters)")
            continue
        if outcome == "skip":
            fail(f"case {name} was skipped: every case of this bench must run")
        tag = {"pass": "pass", "fail": "MISS"}[outcome]
        print(f"case {name}: {tag}" + (f": {msg}" if msg else ""))
    cases, failures = summary(res)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"bench time: {time.time() - t0:.1f} s wall", flush=True)


if __name__ == "__main__":
    main()
