"""Cold start of qclk_ctrl closed around the loop model:

  python3 benches/logic/cold_start.py PARAMS.json [--n 7]

Runs qclk_ctrl on Verilator through cocotb (case cold_start_from_params of test_ctrl.py) with
qclk_model.sim.LoopSim built from PARAMS.json and the output-path model (seed 1), from the
release of reset to cal_done, and prints `cold_start_us = <number>` (the time from reset
release to cal_done, as the logic's cycle counts and the model's acquisition give it). The
case also records the cold start's timeline (timeline.py: each state of the sequencer entered,
`locked` rising, each of the calibration's six searches begun, cal_done; one row an event,
`t_us,cycles,event`, the first at reset release), which goes to timeline.csv beside the other
output and is printed after the figure line as comment lines `# cold start: ...`. Exits
non-zero when the parameters are missing or garbled, the build or simulation fails, cal_done
does not come within 70 us, or the timeline is missing, garbled or does not end at cal_done at
the time printed. Build products go to $SIGNOFF_DIR/cold_start, or to build/cold_start in the
repository (git-ignored) when run by hand.
"""
import argparse
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]
from qclk_model.params import LoopParams, ParamsError  # noqa: E402
from results import ResultsError, read_results  # noqa: E402
from simrun import SimError, build, test  # noqa: E402
from timeline import TimelineError, read_timeline  # noqa: E402

CASE = "cold_start_from_params"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("params")
    ap.add_argument("--n", type=int, default=7, choices=(4, 5, 6, 7))
    args = ap.parse_args()
    params = pathlib.Path(args.params).resolve()
    try:
        LoopParams.from_json(params)
    except ParamsError as exc:
        print(f"cold_start: {exc}")
        sys.exit(1)
    base = os.environ.get("SIGNOFF_DIR")
    work = (pathlib.Path(base) / "cold_start" if base else ROOT / "build" / "cold_start").resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / "cold_start_us.txt"
    tl = work / "timeline.csv"
    for p in (out, tl):
        if p.exists():
            p.unlink()
    try:
        runner = build(work)
    except SimError as exc:
        print(f"cold_start: {exc}")
        sys.exit(1)
    xml = test(runner, work, testcase=CASE,
               env={"QCLK_PARAMS": str(params), "QCLK_N": str(args.n),
                    "QCLK_COLD_OUT": str(out), "QCLK_COLD_TIMELINE": str(tl)})
    try:
        res = read_results(xml)
    except ResultsError as exc:
        print(f"cold_start: {exc}")
        sys.exit(1)
    outcome = {name: (o, msg) for name, o, msg in res}.get(CASE)
    if outcome is None or outcome[0] != "pass":
        print(f"cold_start: case {CASE} did not pass: {outcome}")
        sys.exit(1)
    try:
        t_us = float(out.read_text().strip())
    except (OSError, ValueError) as exc:
        print(f"cold_start: no time written: {exc}")
        sys.exit(1)
    try:
        rows = read_timeline(tl)
    except TimelineError as exc:
        print(f"cold_start: {exc}")
        sys.exit(1)
    if rows[-1][2] != "cal_done" or abs(rows[-1][0] - t_us) > 1e-4:
        print(f"cold_start: the timeline ends with {rows[-1][2]!r} at {rows[-1][0]} us, not "
              f"with cal_done at {t_us} us")
        sys.exit(1)
    print(f"cold_start_us = {t_us:.3f}")
    for t, cycles, event in rows:
        print(f"# cold start: {t:9.3f} us {cycles:6d} cycles  {event}")


if __name__ == "__main__":
    main()
