"""The table of bench quad's runs, from their run folders: under the rows' mismatch samples at tt
(make quad-samples), at the corners without mismatch (make quad-pvt), under mismatch draws
beyond the rows' samples at ss and ff (make quad-beyond), or at the kit's skew corners sf and fs
without mismatch (make quad-skew, on studies/quad_skew.toml).

Usage: python3 scripts/quad_samples_table.py RUNS_DIR OUT.md TARGET "what was run"

TARGET is the make target that ran them (one of TITLES), which titles the table.

RUNS_DIR is signoff sim's folder of bench quad (build/signoff/quad_mc/spec/quad or
build/signoff/quad_pvt/spec/quad): one folder a run, named CORNER_fout_mhz_F[_sample_K] (CORNER a
corner's name, as tt or sf_1v80_25c), each with the command.log that the bench printed. Every run
folder must hold a command.log whose figure lines all parse and that gives every figure of
COLUMNS; a run that printed no qerr_deg (it failed) is listed as failed with the last line of its
log, never left out. The table gives each run's figures before and after trim, the codes found and
the calibration's flags, then the worst of each figure over the runs at each frequency (over every
corner that the folder holds). A figure outside the specification's limits (LIMITS: the error
after trim at most 2 deg, each duty after trim 49-51 %, as the sign-off's quadrature and duty rows
hold them) is marked in the run's last column and listed under the tables with its run, as is each
failed run; the worst rows count them.
Where a corner and frequency hold at least three finished runs under mismatch draws, a
spread table follows: each detector's residual after the chop's mean and the quadrature error
after trim, their mean and sample standard deviation over the draws (the runs without mismatch
left out), and |mean| + 4 sigma against the project's own targets on the residuals (0.1 % of
duty, 0.2 deg), a miss marked MISS.
The run that made it is named under the description: the commit of the checkout that holds
RUNS_DIR and the times at which the runs' command.logs were last written (their ends).
It is a report, not a check: the sign-off's rows judge bench quad where it is configured.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402

# (figure, heading, format)
COLUMNS = [
    ("qerr_raw_deg", "error before trim (deg)", "{:.2f}"),
    ("duty_i_raw_pct", "duty I before (%)", "{:.2f}"),
    ("duty_q_raw_pct", "duty Q before (%)", "{:.2f}"),
    ("qerr_deg", "error after trim (deg)", "{:.3f}"),
    ("space_rise_deg", "rise spacing (deg)", "{:.2f}"),
    ("space_fall_deg", "fall spacing (deg)", "{:.2f}"),
    ("duty_i_pct", "duty I after (%)", "{:.2f}"),
    ("duty_q_pct", "duty Q after (%)", "{:.2f}"),
    ("ixt_code", "ixt", "{:.0f}"),
    ("qxt_code", "qxt", "{:.0f}"),
    ("qdt_code", "qdt", "{:.0f}"),
    ("cal_fail", "cal_fail", "{:.0f}"),
    ("settle_cycles_max", "most cycles a decision waited", "{:.0f}"),
    ("det_resid_duty_i_pct", "I detector's residual (%)", "{:+.3f}"),
    ("det_resid_duty_q_pct", "Q detector's residual (%)", "{:+.3f}"),
    ("det_resid_quad_deg", "quadrature detector's residual (deg)", "{:+.3f}"),
    ("det_tran_points", "bench det's stage time points", "{:.0f}"),
    ("sim_time_ns", "output path simulated (ns)", "{:.0f}"),
    ("tran_points", "output path time points", "{:.0f}"),
    ("wall_s", "run's wall time (s)", "{:.0f}"),
]
TITLES = {"quad-samples": "Bench quad under the rows' mismatch samples",
          "quad-pvt": "Bench quad at the corners, without mismatch",
          "quad-beyond": "Bench quad under mismatch draws beyond the rows' samples",
          "quad-skew": "Bench quad at the kit's skew corners sf and fs, without mismatch"}
# the specification's limits on the figures after trim, as the sign-off's rows hold them
# (quad_error, quad_error_pvt: qerr_deg at most 2 deg; duty_i, duty_q, duty_i_pvt, duty_q_pvt:
# 49-51 %): (figure, words, lowest, highest, unit), None where there is no bound
LIMITS = [("qerr_deg", "error after trim", None, 2.0, "deg"),
          ("duty_i_pct", "duty I after trim", 49.0, 51.0, "%"),
          ("duty_q_pct", "duty Q after trim", 49.0, 51.0, "%")]
MISSES_HEAD = "outside the limits"
# the project's own targets on the detectors' residuals after the chop's mean (a tenth of the
# specification's duty and quadrature limits), held at 4 sigma of the spread over mismatch draws:
# (figure, words, target, unit); SPREAD adds the quadrature error after trim, without a target
RESID_TARGETS = [("det_resid_duty_i_pct", "I's duty detector's residual", 0.1, "%"),
                 ("det_resid_duty_q_pct", "Q's duty detector's residual", 0.1, "%"),
                 ("det_resid_quad_deg", "the quadrature detector's residual", 0.2, "deg")]
SPREAD = RESID_TARGETS + [("qerr_deg", "the quadrature error after trim", None, "deg")]
SIGMAS = 4.0
MIN_DRAWS = 3
# codes: their range over the runs; every other figure: its worst, the largest |x - 90| for
# spacings, |x - 50| for duties, the largest value for the rest
RANGED = ("ixt_code", "qxt_code", "qdt_code")
CENTRE = {"space_rise_deg": 90.0, "space_fall_deg": 90.0, "duty_i_pct": 50.0,
          "duty_q_pct": 50.0, "duty_i_raw_pct": 50.0, "duty_q_raw_pct": 50.0,
          "det_resid_duty_i_pct": 0.0, "det_resid_duty_q_pct": 0.0, "det_resid_quad_deg": 0.0}


class TableError(Exception):
    pass


def collect(runs_dir):
    """[(corner, fout, sample or None, figures or None, last log line)] sorted; raises when the
    folder holds no run or a run folder has no command.log."""
    try:
        return runinfo.collect_runs(runs_dir, "qerr_deg", [c for c, _, _ in COLUMNS])
    except runinfo.RunFolderError as exc:
        raise TableError(str(exc)) from None


def summary(values, figure, fmt):
    """A code's range over the runs (lowest-highest), or the figure's worst."""
    if figure in RANGED:
        return f"{fmt.format(min(values))}-{fmt.format(max(values))}"
    return fmt.format(worst(values, figure))


def worst(values, figure):
    """The value furthest from the figure's centre (|x - centre|), or the largest."""
    c = CENTRE.get(figure)
    if c is None:
        return max(values)
    return max(values, key=lambda x: abs(x - c))


def misses(figs):
    """The figures of one finished run that lie outside LIMITS, in words ('duty I after trim
    48.800 % < 49 %'), in LIMITS' order; [] where every figure is inside (a figure at a limit
    meets it, as a row's min and max take it)."""
    out = []
    for fig, words, lo, hi, unit in LIMITS:
        x = figs[fig]
        if lo is not None and x < lo:
            out.append(f"{words} {x:.3f} {unit} < {lo:g} {unit}")
        if hi is not None and x > hi:
            out.append(f"{words} {x:.3f} {unit} > {hi:g} {unit}")
    return out


def spread(values):
    """(mean, sample standard deviation) of a list of at least MIN_DRAWS numbers."""
    a = [float(v) for v in values]
    if len(a) < MIN_DRAWS:
        raise TableError(f"a spread needs at least {MIN_DRAWS} draws, not {len(a)}")
    m = sum(a) / len(a)
    return m, (sum((x - m) ** 2 for x in a) / (len(a) - 1)) ** 0.5


def spread_rows(runs):
    """For each corner and frequency with at least MIN_DRAWS finished runs under mismatch draws:
    [(corner, fout, draws, [(figure, mean, sigma, |mean| + SIGMAS sigma, target)])], the
    runs without mismatch left out (they are not draws)."""
    out = []
    for corner, fout in sorted({(r[0], r[1]) for r in runs}):
        done = [r[3] for r in runs if r[0] == corner and r[1] == fout and r[2] is not None
                and r[3] is not None]
        if len(done) < MIN_DRAWS:
            continue
        cells = []
        for fig, _, target, _ in SPREAD:
            m, sd = spread([f[fig] for f in done])
            cells.append((fig, m, sd, abs(m) + SIGMAS * sd, target))
        out.append((corner, fout, len(done), cells))
    return out


def limits_words():
    """LIMITS in words, for the line above the list of misses."""
    return "; ".join(f"{words} " + (f"{lo:g}-{hi:g} {unit}" if lo is not None and hi is not None
                                    else f"at most {hi:g} {unit}" if hi is not None
                                    else f"at least {lo:g} {unit}")
                     for _, words, lo, hi, unit in LIMITS)


def render(runs, what, target):
    if target not in TITLES:
        raise TableError(f"unknown make target {target!r}: one of {', '.join(TITLES)}")
    title = TITLES[target]
    lines = [f"<!-- generated by scripts/quad_samples_table.py (make {target}); do not edit -->",
             f"# {title}", "", what, "",
             "| corner | fout (MHz) | sample | " + " | ".join(h for _, h, _ in COLUMNS) +
             f" | {MISSES_HEAD} |", "|---|---:|---:|" + "---:|" * len(COLUMNS) + "---|"]
    listed = []
    for corner, fout, sample, figs, last in runs:
        run = f"{corner}, {fout:.0f} MHz" + ("" if sample is None else f", sample {sample}")
        head = f"| {corner} | {fout:.0f} | {'none' if sample is None else sample} |"
        if figs is None:
            why = last.replace('|', '/')
            lines.append(head + f" failed: {why} |" + " |" * (len(COLUMNS) - 1) +
                         " MISS: the run failed |")
            listed.append(f"- {run}: the run failed, with no figures after trim (its log's last "
                          f"line: {why})")
        else:
            out = misses(figs)
            lines.append(head + "".join(f" {fmt.format(figs[c])} |" for c, _, fmt in COLUMNS) +
                         (f" MISS: {'; '.join(out)} |" if out else " none |"))
            listed += [f"- {run}: {m}" for m in out]
    lines += ["", "Worst over the runs that finished (spacings and duties: furthest from 90 deg and "
              "50 %; codes: their range; the last column counts the runs outside the limits, "
              "failed runs included):", "", "| fout (MHz) | runs | failed | " +
              " | ".join(h for _, h, _ in COLUMNS) + f" | runs {MISSES_HEAD} |",
              "|---:|---:|---:|" + "---:|" * len(COLUMNS) + "---:|"]
    for fout in sorted({r[1] for r in runs}):
        sel = [r for r in runs if r[1] == fout]
        done = [r[3] for r in sel if r[3] is not None]
        missed = sum(1 for r in sel if r[3] is None or misses(r[3]))
        row = f"| {fout:.0f} | {len(sel)} | {len(sel) - len(done)} |"
        if done:
            row += "".join(f" {summary([f[c] for f in done], c, fmt)} |" for c, _, fmt in COLUMNS)
        else:
            row += " - |" * len(COLUMNS)
        lines.append(row + f" {missed} |")
    rows = spread_rows(runs)
    if rows:
        lines += ["", f"Spread over the mismatch draws at each corner and frequency (finished runs "
                  f"under a sample only; mean and sample standard deviation; the detectors' "
                  f"residuals against the project's own targets, {', '.join(f'{t:g} {u}' for _, _, t, u in RESID_TARGETS)} "
                  f"at {SIGMAS:g} sigma, |mean| + {SIGMAS:g} sigma):", "",
                  "| corner | fout (MHz) | draws | " + " | ".join(
                      f"{w}: mean, sigma, |mean| + {SIGMAS:g} sigma ({u})" for _, w, _, u in SPREAD) +
                  " | targets at 4 sigma |", "|---|---:|---:|" + "---|" * len(SPREAD) + "---|"]
        for corner, fout, n, cells in rows:
            missed = [f"{fig} {x:.3f} > {t:g}" for fig, _, _, x, t in cells
                      if t is not None and x > t]
            lines.append(f"| {corner} | {fout:.0f} | {n} | " + " | ".join(
                f"{m:+.3f}, {sd:.3f}, {x:.3f}" for _, m, sd, x, _ in cells) + " | " +
                (f"MISS: {'; '.join(missed)}" if missed else "met") + " |")
    lines += ["", f"Misses of the specification's limits ({limits_words()}) and failed runs: "
              + (f"{len(listed)} listed:" if listed else "none."), ""]
    if listed:
        lines += listed + [""]
    return "\n".join(lines)


def run_stamp(runs_dir):
    """'Runs in a checkout of COMMIT, ended A to B UTC.' from RUNS_DIR's git checkout and the
    modification times of its run folders' command.logs (qclk_meas.runinfo)."""
    try:
        stamp = runinfo.run_stamp(runs_dir)
    except ValueError as exc:
        raise TableError(str(exc)) from None
    return stamp[0].upper() + stamp[1:] + "."


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = render(collect(argv[1]), argv[4] + " " + run_stamp(argv[1]), argv[3])
    except TableError as exc:
        print(f"quad_samples_table: {exc}", file=sys.stderr)
        return 1
    pathlib.Path(argv[2]).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
