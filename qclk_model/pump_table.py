"""The pump table: one pump code per divide ratio N = 4..7, for every corner at once.

The logic can't know the corner, so one code per ratio must serve them all. For each N and code
0..15, the sampled loop (qclk_model.linear) is evaluated with the block parameters of each corner
(tt, ss, ff, from bench `model`) in every band that reaches N x 100 MHz at that corner. A code
qualifies when, in every one of those loops, the closed loop is stable, the -3 dB bandwidth lies
within the specification's 1-5 MHz and the phase margin is at least the specification's 50 deg.
Among the codes that qualify, the table prefers the one whose slowest settling (over the same
corners and bands) of a 1.25 ns phase step (fb leading, as bench loop starts) to within 2 ps of
the static offset is the shortest (qclk_model.sampled, sampled model), taken among the codes that
also keep SPARE (10 %) inside every row: bandwidth 1.1-4.5 MHz and phase margin >= 55 deg in
every band and corner. The settling moves by only a few per cent across the qualifying codes (its
tail is the filter's zero, R1 C1), and the fastest of them sits on a row's limit at one corner;
the spare keeps the table off the limits. Where no code keeps the spare, the table takes the code
that meets the rows with the most room to its nearest limit (each figure as a ratio to its limit),
not the fastest, and it says so.

Run from the repository root:
  make pump-table
runs `signoff sim signoff/qclk.toml model --corner C` for tt, ss and ff, one at a time, then
  python3 -m qclk_model.pump_table --write --by "make pump-table" --params TT.json SS.json FF.json
on the params.json that each run left in its folder. Without --params it reads the files that
`signoff sim signoff/qclk.toml model --corner C` leaves in
build/signoff/qclk.sim.model/spec/model/C/params.json. --write regenerates rtl/qclk_pump_table.svh
and qclk_model/pump_table.json. Their provenance names each corner's run by what made it (--by),
the commit of the checkout that holds its folder (and whether that checkout had uncommitted
changes to tracked files) and the time its log was last written (UTC), never a folder: the run
folders are not kept. A parameters file outside a git checkout, without the run's command.log
beside it, or whose run did not finish (its log without the bench's last figure) fails.
"""
import argparse
import datetime
import json
import math
import pathlib
import subprocess
import sys
import textwrap

from qclk_meas.runinfo import checkout_commit
from qclk_meas.spice import read_figures

from .linear import Loop, LoopError
from .params import CODES, RATIOS, LoopParams, ParamsError
from .sampled import lock_voltage, settling_cycles

ROOT = pathlib.Path(__file__).resolve().parents[1]
SVH = ROOT / "rtl" / "qclk_pump_table.svh"
JSON = ROOT / "qclk_model" / "pump_table.json"
DEFAULT = [ROOT / "build" / "signoff" / "qclk.sim.model" / "spec" / "model" / c / "params.json"
           for c in ("tt", "ss", "ff")]
BW_MIN, BW_MAX, PM_MIN = 1e6, 5e6, 50.0       # the specification's rows, not eased
PHASE_STEP = -1.25e-9                        # s, fb leading the reference by 1.25 ns
SETTLE_BOUND = 2e-12                         # s
MAX_CYCLES = 1500
SPARE = 0.10                                 # the preferred codes keep 10 % inside each row
FINISHED = "bench_cpu_s"                     # bench model's last figure: its run finished


def evaluate(params, n, code, settle=True):
    """Figures of one code at one corner for every band reaching N x f_ref: list of dicts."""
    rows = []
    for band, v in params.bands_reaching(n * params.f_ref):
        row = {"corner": params.corner, "n": n, "code": code, "band": band, "vctrl": v}
        try:
            lp = Loop(params, band, n, code)
            row.update(kvco=lp.kvco, rho=lp.rho(), bw_hz=lp.bandwidth_hz(),
                       pm_deg=lp.phase_margin_deg())
        except LoopError as exc:
            row.update(kvco=params.kvco_at(n, band), rho=float("nan"), bw_hz=float("nan"),
                       pm_deg=float("nan"), error=str(exc))
        row["ok"] = bool(row["rho"] < 1 and BW_MIN <= row["bw_hz"] <= BW_MAX
                         and row["pm_deg"] >= PM_MIN)
        if settle and row["ok"]:
            k = settling_cycles(params, band, n, code, lock_voltage(params, band, n),
                                PHASE_STEP, SETTLE_BOUND, MAX_CYCLES)
            row["settle_cycles"] = k
        rows.append(row)
    if not rows:
        raise ValueError(f"{params.corner}: no band reaches {n * params.f_ref / 1e6:g} MHz")
    return rows


def choose(corners):
    """The table: {N: {"code", "reason", "rows", "candidates"}} over the corners' params."""
    table = {}
    for n in RATIOS:
        cands = []
        for code in CODES:
            rows = []
            for p in corners:
                rows += evaluate(p, n, code, settle=False)
            if all(r["ok"] for r in rows):
                cands.append(code)
        if not cands:
            table[n] = {"code": None, "reason": "no code meets the bandwidth and phase margin "
                        "rows in every band and corner", "candidates": []}
            continue
        scored = []
        for code in cands:
            rows = []
            for p in corners:
                rows += evaluate(p, n, code, settle=True)
            ks = [r["settle_cycles"] for r in rows]
            worst = math.inf if any(k is None for k in ks) else max(ks)
            bws = [r["bw_hz"] for r in rows]
            pms = [r["pm_deg"] for r in rows]
            # how far inside the rows, each as a ratio to its limit (1: on a limit)
            margin = min(min(bws) / BW_MIN, BW_MAX / max(bws), min(pms) / PM_MIN)
            scored.append((worst, margin, code, rows))
        spare = [sc for sc in scored if sc[1] >= 1 + SPARE]
        if spare:
            worst, margin, code, rows = min(spare, key=lambda sc: (sc[0], -sc[1]))
        else:
            worst, margin, code, rows = max(scored, key=lambda sc: (sc[1], -sc[0]))
        bws = [r["bw_hz"] for r in rows]
        pms = [r["pm_deg"] for r in rows]
        table[n] = {
            "code": code, "candidates": cands, "worst_settle_cycles": worst, "rows": rows,
            "spare": [sc[2] for sc in spare],
            "settle_by_code": {sc[2]: sc[0] for sc in scored},
            "reason": (f"codes {', '.join(map(str, cands))} meet 1-5 MHz and >= 50 deg in every "
                       f"band at every corner, with slowest settlings of a 1.25 ns step to 2 ps "
                       f"of " + ", ".join(f"{sc[0]}" for sc in scored) + " reference cycles; "
                       + (f"codes {', '.join(str(sc[2]) for sc in spare)} keep 10 % inside the "
                          f"rows (1.1-4.5 MHz, >= 55 deg); code {code} is the fastest of them"
                          if spare else
                          f"NO code keeps 10 % inside the rows; code {code} keeps the most "
                          f"(its nearest figure {margin:.3f} of its limit)")
                       + f": {min(bws) / 1e6:.2f}-{max(bws) / 1e6:.2f} MHz, phase margin >= "
                       f"{min(pms):.1f} deg, {worst} cycles")}
    return table


def load_table(path=JSON):
    """{N: code} from qclk_model/pump_table.json (fails when missing or incomplete)."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{p}: no pump table (python3 -m qclk_model.pump_table --write)")
    d = json.loads(p.read_text())
    codes = {int(k): v for k, v in d["codes"].items()}
    if sorted(codes) != list(RATIOS) or any(not isinstance(c, int) or not 0 <= c <= 15
                                             for c in codes.values()):
        raise ValueError(f"{p}: the table needs one code 0..15 for each N = 4..7")
    return codes


def _git(folder, *args):
    return subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True,
                          check=True).stdout


def uncommitted(folder, skip=()):
    """True when the git checkout that holds folder has changes to tracked files (staged or
    not) other than those in skip (paths from the checkout's root, as git status gives them)."""
    out = _git(folder, "status", "--porcelain", "--untracked-files=no")
    return any(line[3:].strip() not in skip for line in out.splitlines() if line.strip())


def provenance(paths, corners, by=None):
    """One line a corner: what made its run (by: the make target that ran it), the commit of
    the checkout that holds its folder, when its log ended (UTC) and the parameters' own source.
    Names no folder. Raises ValueError when a parameters file has no command.log beside it, when
    that log lacks the bench's last figure (FINISHED: the run did not finish), when it lies
    outside a git checkout, or when its log ended before the checkout's last commit (the run was
    made from another commit)."""
    out = []
    for path, p in zip(paths, corners):
        folder = pathlib.Path(path).resolve().parent
        log = folder / "command.log"
        if not log.is_file():
            raise ValueError(f"{p.corner}: no command.log beside {path}: not a run of bench model")
        if FINISHED not in read_figures(log):
            raise ValueError(f"{p.corner}: the run's command.log has no {FINISHED}: bench model "
                             f"did not finish")
        commit = checkout_commit(folder)
        if commit is None:
            raise ValueError(f"{p.corner}: {path} lies outside a git checkout: no commit to name")
        ended = log.stat().st_mtime
        if float(_git(folder, "log", "-1", "--format=%ct")) > ended:
            raise ValueError(f"{p.corner}: the run's log ended before commit {commit} of its "
                             f"checkout was made: the run is of an earlier commit")
        skip = {str(f.relative_to(ROOT)) for f in (SVH, JSON)}
        dirty = " with uncommitted changes to tracked files" if uncommitted(folder, skip) else ""
        when = datetime.datetime.fromtimestamp(ended, datetime.timezone.utc)
        made = (f"`signoff sim signoff/qclk.toml model --corner {p.corner}` ({by})" if by else
                "a run of bench model")
        out.append(f"{p.corner}: {made} in a checkout of {commit}{dirty}, its log ended "
                   f"{when:%Y-%m-%d %H:%M} UTC (its folder is not kept): {p.source}")
    return out


def write(table, paths, corners, by=None):
    inputs = provenance(paths, corners, by)
    tool = "python3 -m qclk_model.pump_table --write"
    made = f"`{by}` ({tool}, qclk_model/pump_table.py)" if by else \
        f"`{tool}` (qclk_model/pump_table.py)"
    lines = ["// Pump code per divide ratio N (Icp = iref (1 + code) / 4): the register table's "
             "reset values.",
             f"// Generated by {made}; do not edit.",
             "// One code per ratio for every corner: in every band that reaches N x 100 MHz at "
             "tt, ss and ff the",
             "// sampled loop model gives 1-5 MHz of bandwidth and >= 50 deg of phase margin; "
             "among such codes,",
             "// the fastest settling of a 1.25 ns phase step to 2 ps of those keeping 10 % inside "
             "the rows.",
             "// Block parameters from:"]
    for x in inputs:
        lines += textwrap.wrap(x, 96, initial_indent="//   ", subsequent_indent="//     ")
    for n in RATIOS:
        lines += textwrap.wrap(f"N = {n}: {table[n]['reason']}", 96, initial_indent="//   ",
                               subsequent_indent="//     ")
    for n in RATIOS:
        lines.append(f"localparam logic [3:0] PUMP_CODE_N{n} = 4'd{table[n]['code']};")
    SVH.write_text("\n".join(lines) + "\n")
    JSON.write_text(json.dumps({
        "generated_by": f"{by} ({tool})" if by else tool,
        "inputs": inputs,
        "codes": {str(n): table[n]["code"] for n in RATIOS},
        "reasons": {str(n): table[n]["reason"] for n in RATIOS},
        "candidates": {str(n): table[n]["candidates"] for n in RATIOS},
    }, indent=1) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="qclk pump table from the loop model")
    ap.add_argument("--params", nargs="+", default=[str(p) for p in DEFAULT],
                    help="params JSON of each corner (default: the model bench's runs)")
    ap.add_argument("--write", action="store_true", help="regenerate the .svh and .json")
    ap.add_argument("--by", default=None,
                    help="what ran the corners' runs, for the provenance (make pump-table)")
    args = ap.parse_args(argv)
    try:
        corners = [LoopParams.from_json(p) for p in args.params]
    except ParamsError as exc:
        print(f"pump table: {exc}", file=sys.stderr)
        return 1
    if args.write:
        try:
            provenance(args.params, corners, args.by)      # before the model's work: fail early
        except ValueError as exc:
            print(f"pump table: {exc}", file=sys.stderr)
            return 1
    table = choose(corners)
    for n in RATIOS:
        t = table[n]
        print(f"N = {n}: code {t['code']}: {t['reason']}")
        for r in t.get("rows", []):
            print(f"   {r['corner']} band {r['band']} vctrl {r['vctrl']:.3f} V Kvco "
                  f"{r['kvco'] / 1e9:.3f} GHz/V: BW {r['bw_hz'] / 1e6:.3f} MHz, PM "
                  f"{r['pm_deg']:.1f} deg, |pole| {r['rho']:.4f}, settles to 2 ps in "
                  f"{r['settle_cycles']} cycles")
    missing = [n for n in RATIOS if table[n]["code"] is None]
    if missing:
        print("NO CODE meets the rows everywhere for N = " + ", ".join(map(str, missing)),
              file=sys.stderr)
        return 1
    if args.write:
        write(table, args.params, corners, args.by)
        print(f"wrote {SVH.relative_to(ROOT)} and {JSON.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
