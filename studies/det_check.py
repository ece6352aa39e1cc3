"""make det-check: do the IP's own detectors and comparators, reading the converters' own edges in
the output path, flip where bench quad's decisions say they do?

Bench quad takes each of the calibration's decisions in Python, from the output path's figures
against balance points that its detector stage measured on bench det's deck. This check, outside
CI, clocks the IP's own detectors and comparators instead. For one case (a run of bench quad:
its folder from signoff sim, holding the corner's header, its cells, quad_trace.csv and the
figures it printed), each of the calibration's six searches (ixt, qxt and qdt, each at chop 0
and chop 1) is replayed on the output path in transistors (qclk_decks/outpath.py's deck, the deck
bench quad ran, under the same header and so the same mismatch draw): the ring held at the row's
frequency as bench quad holds it, the other trims at the codes they had in that search, det_en
high, chop at the search's state, the comparators clocked at the logic's 12.5 MHz; the searched
trim at the search's end code and one code either side, in rising order, each change made
CHANGE_AFTER_EDGE_S after a comparator clock's rising edge, as rtl/qclk_cal.sv makes it, and held
for the logic's wait of WAIT_CLOCKS clocks (its settle count's default), no more. Read at each
code:
- the detector's differential output (outp - outn) SAMPLE_LEAD_S before each clock edge (at the
  comparator's pin, where cmpclk crosses vdd/2), and each comparator's decision DECIDE_S after
  each edge (the decision at the last clock is the one the logic takes);
- the quantity the search trims (I's duty, Q's duty or the mean of the rising-edge and
  falling-edge spacings, from I's and Q's edges at vdd/2: outpath.figures_of) and the searched
  detector's own reading (qclk_meas.detread: a duty detector's clock mean at the search's chop
  state, the quadrature detector's drivers' reading), both over the FIG_CYCLES cycles of I that
  end before the last clock edge.
From these (table()): the IP's decision at each code against bench quad's decision there (the
run's own rule, applied to this check's readings: the detector's reading against the run's
balance reading where the run printed one, else the quantity against its balance point); the
code at which the IP's decisions flip against the code at which bench quad's search ended; and
the output path's own balance point (the quantity at which the settled output crosses the
comparator's threshold, between the codes) against the run's.

Usage:
  python3 studies/det_check.py run RUN --out DIR [--jobs 6]
      the six searches of RUN, side by side (one ngspice session each, one thread): DIR/<search>/
      holds each session's deck and log, DIR/<search>.json its readings, DIR/case.json the case
      and DIR/quad_trace.csv a copy of the run's decision trace.
  python3 studies/det_check.py session RUN SEARCH DIR
      one search (ixt0, ixt1, qxt0, qxt1, qdt0, qdt1), as run starts it.
  python3 studies/det_check.py table DIR [DIR ...] --out FILE --how "..."
      the markdown table of the cases in the DIRs (generated; the file says so and names them).
A session that fails exits non-zero and writes no readings; run then fails, and table fails on a
case whose readings are missing.
"""
import argparse
import csv
import json
import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import quad  # noqa: E402
from qclk_decks import outpath  # noqa: E402
from qclk_model import quad_search  # noqa: E402
from qclk_meas import pipe, runinfo, spice, wave  # noqa: E402

WAIT_CLOCKS = 8               # the logic's settle count (rtl/qclk_cal.sv, register default)
CHANGE_AFTER_EDGE_S = 30e-9   # a trim change is made 3 reference cycles after a clock's edge
FIRST_EDGE_S = outpath.CMP_PERIOD - CHANGE_AFTER_EDGE_S   # the first edge after det_en rises
SAMPLE_LEAD_S = 20e-12        # the detector's output is read this long before each edge
DECIDE_S = 3e-9               # a decision is read this long after its edge
EDGE_SLACK_S = 0.5e-9         # the edge at the pin lags its source by the logic's inverter
FIG_CYCLES = 4                # cycles of I for the quantity and the reading, before the last edge
HOLD_SETTLE_S = 2e-9          # after the lock (as bench quad)
ACCEPT_HOLD = 1e-3            # as bench quad
RUN_GUARD_S = 4 * 3600
TAGS = {"ixt": "ddi", "qxt": "ddq", "qdt": "qd"}
QUANTITY = {"ixt": "duty_i", "qxt": "duty_q", "qdt": "space"}
UNIT = {"ddi": "pct", "ddq": "pct", "qd": "deg"}
SEARCHES = quad.SEARCHES


# ---- the case: bench quad's run --------------------------------------------------------------

def check_codes(end):
    """The searched trim's codes: the end code and one either side, within 0..63, rising."""
    return [c for c in (end - 1, end, end + 1) if 0 <= c <= quad_search.TOP]


def read_case(run):
    """The run's figures (its command.log), its searches (quad_trace.csv) and its corner's
    environment files; fails where any is missing."""
    run = pathlib.Path(run).resolve()
    log, trace = run / "command.log", run / "quad_trace.csv"
    for f in (log, trace):
        if not f.is_file():
            raise spice.SimulationError(f"{f} is missing: not a finished run of bench quad")
    figs = spice.read_figures(log)
    for k in ("f_mhz", "band", "vctrl_v", "ixt_code", "qxt_code", "qdt_code"):
        if k not in figs:
            raise spice.SimulationError(f"{log} has no figure {k}: the run did not finish")
    with open(trace, newline="") as fh:
        rows = list(csv.reader(fh))[1:]
    return figs, quad.trace_searches(rows)


def spiceinit_dir(run):
    """The sign-off's .spiceinit of signoff sim's output that holds the run (OUT/spice)."""
    for p in pathlib.Path(run).resolve().parents:
        if (p / "spice" / ".spiceinit").is_file():
            return p / "spice"
    raise spice.SimulationError(f"no spice/.spiceinit above {run}: not a run of signoff sim")


# ---- one session ------------------------------------------------------------------------------

def session(run, key, work):
    """Replay search `key` of the run on the output path (module docstring); returns and writes
    its readings (work/../KEY.json)."""
    t_wall = time.time()
    os.environ["SPICE_USERINIT_DIR"] = str(spiceinit_dir(run))
    figs, found = read_case(run)
    s = found[key]
    trim, chop = s["trim"], s["chop"]
    tag = TAGS[trim]
    env = runinfo.run_env(run, work)
    vdd = env["vdd"]
    n = int(round(figs["f_mhz"] / 100.0))
    f_row = n * outpath.F_REF
    codes = check_codes(s["end"])
    others = list(s["codes"])
    idx = quad_search.TRIMS.index(trim)
    saves = ["cmpclk"] + [x for t in outpath.DET_OUTS.values() for x in t]
    band, v = int(figs["band"]), figs["vctrl_v"]
    deck = outpath.deck(env, band, v, title=f"qclk output path: det-check {key}", saves=saves)
    half = vdd / 2
    out = {"search": key, "trim": trim, "chop": chop, "tag": tag, "end": s["end"],
           "codes": codes, "others": others, "readings": [], "clocks": []}
    with pipe.Session(deck, work, "check", timeout_s=RUN_GUARD_S) as ses:
        ses.cmd(spice.control_header())
        b = outpath.Bench(env, ses, outpath.step_for(f_row), band)
        b.period = 1.0 / f_row
        b.run(outpath.START_S, first=True)
        band, v, f = outpath.lock_frequency(b, f_row, band, v, accept=ACCEPT_HOLD)
        b.run(HOLD_SETTLE_S)
        t0 = b.t
        trial = list(others)
        trial[idx] = codes[0]
        b.set_codes(*trial, chop)
        b.set_pins({"det_en": 1})
        b.comparators(True, first=t0 + FIRST_EDGE_S)
        n_meas = [0]

        def meas(spec):
            n_meas[0] += 1
            return ses.meas(f"k{n_meas[0]}", spec)

        for j, code in enumerate(codes):
            t_code = t0 + j * WAIT_CLOCKS * outpath.CMP_PERIOD
            if j:
                b.run_until(t_code)
                trial[idx] = code
                b.set_codes(*trial, chop)
            edges = [t0 + FIRST_EDGE_S + (j * WAIT_CLOCKS + k) * outpath.CMP_PERIOD
                     for k in range(WAIT_CLOCKS)]
            t_fig = edges[-1] - (FIG_CYCLES + 1.5) * b.period
            b.run_until(t_fig)
            ir, i_f, qr, qf = b.window(FIG_CYCLES, not_before=t_fig)
            fig = outpath.figures_of(ir, i_f, qr, qf)
            reading = b.reading(tag, ir[0], ir[-1])
            b.run_until(edges[-1] + DECIDE_S + EDGE_SLACK_S)
            for k, e_nom in enumerate(edges, 1):
                te = meas(f"when v(cmpclk)={half:.4f} rise=1 td={e_nom - 1e-9:.6e}")
                row = {"code": code, "clock": k, "t_ns": te * 1e9}
                for t, (p, nn, c) in outpath.DET_OUTS.items():
                    row[f"v_{t}_mv"] = 1e3 * (meas(f"find v({p}) at={te - SAMPLE_LEAD_S:.6e}")
                                             - meas(f"find v({nn}) at={te - SAMPLE_LEAD_S:.6e}"))
                    row[f"cmp_{t}"] = int(meas(f"find v({c}) at={te + DECIDE_S:.6e}") > half)
                out["clocks"].append(row)
            last = out["clocks"][-1]
            out["readings"].append({
                "code": code, "quantity": fig[QUANTITY[trim]], "reading": reading,
                "duty_i": fig["duty_i"], "duty_q": fig["duty_q"], "space": fig["space"],
                "v_mv": last[f"v_{tag}_mv"], "cmp": last[f"cmp_{tag}"],
                "d": last[f"cmp_{tag}"] ^ chop})
        stats = spice.rusage_counts(ses.cmd("rusage all"),
                                    ("tran_points", "tran_iterations", "tran_s"))
    out.update({"f_mhz": f / 1e6, "band": band, "vctrl_v": v, "sim_time_ns": b.t * 1e9,
                "wall_s": time.time() - t_wall, **stats})
    path = pathlib.Path(work).parent / f"{key}.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    return out


def run_all(run, out_dir, jobs):
    """The six sessions of a case, `jobs` at a time; case.json names the run."""
    out_dir = pathlib.Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    figs, _ = read_case(run)
    (out_dir / "case.json").write_text(json.dumps({
        "run": pathlib.Path(run).name, "stamp": runinfo.run_stamp(run, "command.log"),
        "netlist": runinfo.netlist_words([run]), "figures": figs}, indent=1) + "\n")
    shutil.copyfile(pathlib.Path(run) / "quad_trace.csv", out_dir / "quad_trace.csv")
    for key in SEARCHES:
        p = out_dir / f"{key}.json"
        if p.exists():
            p.unlink()
    pending = list(SEARCHES)
    procs, failed = {}, []
    while pending or procs:
        while pending and len(procs) < jobs:
            key = pending.pop(0)
            work = out_dir / key
            work.mkdir(exist_ok=True)
            logf = open(work / "session.txt", "w")
            procs[key] = (subprocess.Popen(
                [sys.executable, os.path.abspath(__file__), "session", str(run), key, str(work)],
                stdout=logf, stderr=subprocess.STDOUT), logf)
        time.sleep(2)
        for key, (p, logf) in list(procs.items()):
            if p.poll() is not None:
                logf.close()
                if p.returncode != 0:
                    failed.append(key)
                print(f"det-check: {key} ended ({p.returncode})", flush=True)
                del procs[key]
    if failed:
        raise spice.SimulationError(f"sessions failed: {', '.join(failed)} (their session.txt)")


# ---- the table ---------------------------------------------------------------------------------

def flip_code(codes, values, level):
    """Where a value that rises with the code crosses `level`, in codes: straight between the two
    codes that bracket it, or, where it lies beyond every code, on the straight line through the
    two codes nearest it; a reading in code units, not a whole code. Fewer than two codes, or
    values that do not rise between the two used, fail."""
    c = np.asarray(codes, dtype=float)
    v = np.asarray(values, dtype=float)
    if c.size < 2 or c.shape != v.shape or not np.all(np.isfinite(v)):
        raise wave.MeasurementError("at least two codes with finite values are needed")
    for k in range(c.size - 1):
        if v[k] <= level <= v[k + 1] and v[k + 1] > v[k]:
            return float(c[k] + (level - v[k]) / (v[k + 1] - v[k]))
    a, b = sorted(np.argsort(np.abs(v - level))[:2])
    if not v[b] > v[a]:
        raise wave.MeasurementError(f"the values do not rise with the code near {level:.4g}")
    return float(c[a] + (level - v[a]) * (c[b] - c[a]) / (v[b] - v[a]))


def ip_end(readings):
    """The IP's end code as the search would find it, the highest code of the window whose
    decision (1: the code is too high) reads 0, as text: 'N', 'N or above' where every code
    reads 0, 'below N' where every code reads 1."""
    ds = [r["d"] for r in readings]
    codes = [r["code"] for r in readings]
    if not any(ds):
        return f"{codes[-1]} or above"
    if all(ds):
        return f"below {codes[0]}"
    return str(max(c for c, d in zip(codes, ds) if not d))


def quad_decision(case_figs, tag, chop, r):
    """Bench quad's decision (as the search takes it: 1 = code too high) at a reading of this
    check, by the run's own rule: the detector's reading against the run's balance reading
    (ybal_*) where the run printed it, else the quantity against the balance point (bal_*)."""
    u = UNIT[tag]
    yk = f"ybal_{tag}_chop{chop}_{u}"
    if yk in case_figs:
        raw = int(r["reading"] > case_figs[yk])
        return raw ^ chop, "reading"
    b0, b1 = case_figs[f"bal_{tag}_chop0_{u}"], case_figs[f"bal_{tag}_chop1_{u}"]
    raw = int(r["quantity"] > b0) if chop == 0 else int(r["quantity"] < b1)
    return raw ^ chop, "quantity"


def threshold_mv(case_figs, tag, clocks):
    """(threshold, how): the run's comparator threshold (thr_<tag>_mv) where it printed one,
    else the middle of the bracket that this check's own decisions give."""
    if f"thr_{tag}_mv" in case_figs:
        return case_figs[f"thr_{tag}_mv"], "the run's"
    lo = max([c[f"v_{tag}_mv"] for c in clocks if not c[f"cmp_{tag}"]], default=-np.inf)
    hi = min([c[f"v_{tag}_mv"] for c in clocks if c[f"cmp_{tag}"]], default=np.inf)
    if not (np.isfinite(lo) and np.isfinite(hi)):
        raise wave.MeasurementError(f"{tag}: the check's decisions never flipped")
    return 0.5 * (lo + hi), f"the check's own bracket {lo:.2f}..{hi:.2f}"


def margin_text(search, trim, end, ip_end_text, cols=(8, 9)):
    """Where bench quad's end code and the IP's differ: the code between them that bench quad's
    search decided on, the value it decided on there less its balance point (the trace's
    columns cols: its reading and balance point, or, in the bench before, the quantity and its
    balance point), in their unit; '-' where they agree or the search did not try that code."""
    if ip_end_text == str(end):
        return "-"
    idx = quad_search.TRIMS.index(trim)
    tried = {int(r[idx]): r for r in search["rows"]}
    words = ip_end_text.split()
    higher = words[0] != "below" and int(words[0]) > end     # 'N', 'N or above', 'below N'
    code = end + 1 if higher else end
    r = tried.get(code)
    if r is None:
        return "-"
    return f"code {code}: {float(r[cols[0]]) - float(r[cols[1]]):+.3f}"


def case_rows(case_dir):
    """The table's lines of one case (module docstring)."""
    case_dir = pathlib.Path(case_dir)
    case = json.loads((case_dir / "case.json").read_text())
    figs = case["figures"]
    lines = [f"### {case['run']}", "", f"Bench quad's run: {case['stamp']}.", ""]
    head = ("| search | code | quantity | detector's reading | v at the 8th clock (mV) | "
            "clocks 6-8 p-p (mV) | IP decides | bench quad decides |")
    lines += [head, "|---|---:|---:|---:|---:|---:|---:|---:|"]
    summary = ["", "| search | bench quad's end code | the IP's end code | the IP's flip "
               "(code, from v) | threshold (mV) | the output path's balance | the run's balance "
               "| agree | where they differ: the value bench quad decided on there, less its balance "
               "point |",
               "|---|---:|---:|---:|---|---:|---:|---|---|"]
    with open(case_dir / "quad_trace.csv", newline="") as fh:
        rows = list(csv.reader(fh))
    trace = quad.trace_searches(rows[1:])
    # the value bench quad decided on, and its balance point: the reading where the trace has
    # one (this bench), else the quantity (the bench before, which decided on it)
    head = rows[0]
    cols = (head.index("reading") if "reading" in head else head.index("value"),
            head.index("balance"))
    cost = []
    for key in SEARCHES:
        p = case_dir / f"{key}.json"
        if not p.is_file():
            raise wave.MeasurementError(f"{p} is missing: its session did not finish")
        s = json.loads(p.read_text())
        tag, chop = s["tag"], s["chop"]
        rd = s["readings"]
        sign = 1 if chop == 0 else -1     # v rises with the code at chop 0, falls at chop 1
        thr, how = threshold_mv(figs, tag, s["clocks"])
        q_dec = []
        for r in rd:
            vs = [c[f"v_{tag}_mv"] for c in s["clocks"] if c["code"] == r["code"]]
            d_q, rule = quad_decision(figs, tag, chop, r)
            q_dec.append(d_q)
            lines.append(f"| {key} | {r['code']} | {r['quantity']:.4f} | {r['reading']:.4f} | "
                         f"{r['v_mv']:+.2f} | {max(vs[-3:]) - min(vs[-3:]):.2f} | {r['d']} | "
                         f"{d_q} |")
        codes = [r["code"] for r in rd]
        flip = flip_code(codes, [sign * r["v_mv"] for r in rd], sign * thr)
        end_txt = ip_end(rd)
        # the output path's own balance: the quantity at which v crosses the threshold
        qs = [r["quantity"] for r in rd]
        qsl = np.polyfit(codes, qs, 1)
        q_bal = float(np.polyval(qsl, flip))
        u = UNIT[tag]
        ob = f"obal_{tag}_chop{chop}_{u}"
        rb = figs.get(ob, figs.get(f"bal_{tag}_chop{chop}_{u}"))
        agree = all(a == b for a, b in zip(q_dec, [r["d"] for r in rd]))
        summary.append(f"| {key} | {s['end']} | {end_txt} | {flip:.2f} | {thr:+.2f} ({how}) | "
                       f"{q_bal:.4f} | {rb:.4f} | {'yes' if agree else 'no'} | "
                       f"{margin_text(trace[key], s['trim'], s['end'], end_txt, cols)} |")
        cost.append(f"{key}: {s['sim_time_ns'] / 1e3:.2f} us simulated, {s['tran_points']:.0f} "
                    f"time points, {s['tran_iterations']:.0f} iterations, {s['wall_s'] / 60:.1f} "
                    f"minutes")
    lines += summary
    lines += ["", "Bench quad's decision rule: " + ("the detector's reading against the run's "
              "balance reading" if rule == "reading" else "the quantity against bench det's "
              "balance point") + ". Sessions: " + "; ".join(cost) + ".", ""]
    return lines


def netlist_of(dirs):
    """What the cases' runs simulated, in words (runinfo.netlist_words, as each case.json holds
    it): one for all the cases, else ValueError."""
    kinds = {json.loads((pathlib.Path(d) / "case.json").read_text()).get("netlist") for d in dirs}
    if len(kinds) != 1 or None in kinds:
        raise ValueError(f"the cases' netlists are not one and known: {sorted(map(str, kinds))}")
    return kinds.pop()


def table(dirs, out, how):
    lines = ["# make det-check: the IP's own detectors against bench quad's decisions", "",
             "Generated by studies/det_check.py (make det-check) from the sessions' readings; "
             f"{netlist_of(dirs)}, the output path's deck of bench quad (module docstring of "
             "studies/det_check.py). " + how, "",
             "Each search is replayed at its end code and one code either side, each held for "
             "the logic's 8 comparator clocks. 'IP decides' is the IP's comparator at the 8th "
             "clock, as the search takes it (1: the code is too high; the comparator's output "
             "inverted at chop 1); 'bench quad decides' is bench quad's rule on the same "
             "readings. The last column: where bench quad's end code and the IP's differ, the value "
             "bench quad decided on at the code between them, less its balance point, from its "
             "own run (its detector's reading in % or degrees; the quantity itself in the bench "
             "before). The IP's end code is the highest code of the window at which it decides "
             "0 ('or above', 'below': every code of the window decides alike). The IP's flip is "
             "where v at the 8th clock crosses the comparator's threshold, in codes (beyond the "
             "window, on the line through the two codes nearest it); the output path's balance is "
             "the quantity there (% of duty, or degrees of spacing), against the run's balance "
             "point for that detector and chop state. 'clocks 6-8 p-p' is v's scatter over the "
             "last three clocks of a code.", ""]
    for d in dirs:
        lines += case_rows(d)
    pathlib.Path(out).write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("run")
    a.add_argument("run")
    a.add_argument("--out", required=True)
    a.add_argument("--jobs", type=int, default=6)
    a = sub.add_parser("session")
    a.add_argument("run")
    a.add_argument("search", choices=SEARCHES)
    a.add_argument("work")
    a = sub.add_parser("table")
    a.add_argument("dirs", nargs="+")
    a.add_argument("--out", required=True)
    a.add_argument("--how", required=True)
    args = ap.parse_args()
    if args.cmd == "run":
        run_all(args.run, args.out, args.jobs)
    elif args.cmd == "session":
        session(args.run, args.search, args.work)
    else:
        table(args.dirs, args.out, args.how)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError, KeyError) as exc:
        print(f"det-check failed: {exc}", file=sys.stderr)
        sys.exit(1)
