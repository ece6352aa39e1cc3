"""The tables of the output converters' trims, from signoff sim's run folders of benches
trim_sweep and trim_settle (studies/trim_sweep.py) and conv_spread (studies/conv_spread.py).

Usage:
  python3 scripts/trim_tables.py sweep --spread SPREAD_DIR --out OUT.md --how "make target"
          SWEEP_DIR [SWEEP_DIR ...]
  python3 scripts/trim_tables.py settle --out OUT.md --how "make target" SETTLE_DIR

Each folder: one folder a run, named CORNER_fout_mhz_F[_sample_K], each with the command.log that
the bench printed (qclk_meas.runinfo.collect_runs reads them; a run that printed no f_mhz failed
and is listed with the last line of its log). Where several sweep folders hold a run of the
same corner, frequency and sample, the one with the more figures is taken (make trim-sweep's
mismatch runs repeat the runs without mismatch with the crossing trims alone).

sweep: for each run without mismatch, each trim's figure code by code (the crossing trims of I
and Q, xt, on I's and on Q's duty; Q's delay trim, qdt, on the spacing): the value at codes 0,
32 and 63, the mean step over codes 28-36 (one code), the step over the whole range (the LSB),
the smallest step and its code, the largest distance of a step from the LSB (DNL, in LSB), and
the reach down (32 - 0) and up (63 - 32) against the need: from the same corner and frequency's
runs under mismatch in SPREAD_DIR, the distance from the mean to the target (50 %, 90 deg) plus
4 sigma, plus one code, on each side (need_of). Then each run under mismatch (the crossing trim's
DNL at its carries). A reach below its need, a step that is not positive (a code that is not
monotonic) and a point with no spread runs are written out as such.

settle: for each run, the settling time of each figure after each code step of the bench (the
first rising edge of I from which every cycle lies within the bench's tolerance of the final
value), the largest over the steps, and the measurement's floor (noise_*).

The run is named under the table: the commit of the checkout that holds the run folders and the
times at which their command.logs were last written. A report, not a check.
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402

CODES = 64
MID = 32
SIGMAS = 4.0
# (trim, figure in the sweep, figure in conv_spread, target, unit, label)
SERIES = [("xt", "duty_i", "duty_i_pct", 50.0, "%", "crossing trim, I's duty"),
          ("xt", "duty_q", "duty_q_pct", 50.0, "%", "crossing trim, Q's duty"),
          ("qdt", "space", "space_deg", 90.0, "deg", "delay trim, I-to-Q spacing")]
CARRIES = (3, 7, 15, 31, 47)          # the step from code c to c + 1
SETTLE_FIGS = (("duty_i", "I's duty", "%", 0.01), ("duty_q", "Q's duty", "%", 0.01),
               ("space", "spacing", "deg", 0.02))


class TableError(Exception):
    pass


def series(figs, trim, fig):
    """The 64 values of `fig` over `trim`'s codes in a sweep run's figures; raises TableError
    where one is missing."""
    names = [f"{trim}_{fig}_{c:02d}" for c in range(CODES)]
    missing = [n for n in names if n not in figs]
    if missing:
        raise TableError(f"no {missing[0]} (and {len(missing) - 1} more)")
    return np.array([figs[n] for n in names], dtype=float)


def linearity(y):
    """Figures of a trim's 64 values: at 0, 32, 63; the step near mid-code (mean over 28-36), the
    LSB (mean over 0-63), the smallest step and its code (the step from c to c + 1), DNL (each
    step over the LSB, less 1) at its most negative and most positive, and the reach down and
    up from mid-code. The trim is taken as rising with the code (an LSB that is not positive
    fails)."""
    y = np.asarray(y, dtype=float)
    if y.shape != (CODES,) or not np.all(np.isfinite(y)):
        raise TableError("a trim needs 64 finite values")
    steps = np.diff(y)
    lsb = (y[-1] - y[0]) / (CODES - 1)
    if not lsb > 0:
        raise TableError(f"the trim does not rise with its code (LSB {lsb:.4g})")
    dnl = steps / lsb - 1.0
    k = int(np.argmin(steps))
    return {"y0": y[0], "y32": y[MID], "y63": y[-1], "step": (y[36] - y[28]) / 8.0,
            "lsb": lsb, "min_step": float(steps[k]), "min_code": k,
            "dnl_min": float(dnl.min()), "dnl_max": float(dnl.max()),
            "dnl_carry": {c: float(dnl[c]) for c in CARRIES},
            "down": y[MID] - y[0], "up": y[-1] - y[MID], "monotonic": bool(np.all(steps > 0))}


def need_of(values, target, step):
    """(need down, need up, sigma, mean): what a trim must move the figure by from mid-code to
    bring mean +/- SIGMAS sigma of `values` (the runs under mismatch) to `target`, plus one
    step, on each side."""
    x = np.asarray(values, dtype=float)
    if x.size < 2:
        raise TableError(f"{x.size} runs under mismatch: at least 2 needed for a sigma")
    mean, sd = float(np.mean(x)), float(np.std(x, ddof=1))
    return (max(0.0, mean + SIGMAS * sd - target) + step,
            max(0.0, target - (mean - SIGMAS * sd)) + step, sd, mean)


def spread_groups(runs):
    """{(corner, fout): [figures of each run under mismatch that gave figures]} and the failed
    runs' count by point."""
    groups, failed = {}, {}
    for corner, fout, sample, figs, _ in runs:
        if sample is None:
            continue
        if figs is None:
            failed[(corner, fout)] = failed.get((corner, fout), 0) + 1
        else:
            groups.setdefault((corner, fout), []).append(figs)
    return groups, failed


def collect(folder, key, names):
    try:
        return runinfo.collect_runs(folder, key, names)
    except runinfo.RunFolderError as exc:
        raise TableError(str(exc)) from None


def fmt(x, n=3):
    return f"{x:.{n}f}"


def render_sweep(sweeps, spread, how, stamp_sweep, stamp_spread):
    groups, failed_spread = spread_groups(spread)
    lines = ["<!-- generated by scripts/trim_tables.py (make trim-sweep); do not edit -->",
             "# The output converters' trims, code by code", "",
             "Schematic transistors, benches trim_sweep and conv_spread (studies/trim_sweep.py, "
             "studies/conv_spread.py) on the output path's deck (qclk_decks/outpath.py): the "
             "output path as qclk_core wires it, every pin the logic drives from a kit inverter, "
             "the ring held within 0.01 % of N x 100 MHz, det_en high and the comparators "
             "clocked. xt: the crossing trims of I and Q at one code together, qdt at 32; qdt: "
             "Q's delay trim, the crossing trims at 32. Each code's figure is the mean over 4 "
             "whole cycles of I once it has settled.", "",
             f"Runs: {how}. Sweeps: {stamp_sweep}. Spread: {stamp_spread}.", "",
             "Need: from the runs under mismatch at the same corner and frequency, the "
             f"distance from their mean to the target (50 %, 90 deg) plus {SIGMAS:g} sigma, plus "
             "one code (the step over 28-36), on each side; have: the run without mismatch "
             "from code 32 to code 0 (down) and to code 63 (up). DNL: each step over the LSB "
             "(the mean step over 0-63), less 1, in LSB; smallest step: the step from code c "
             "to c + 1 at its least.", "",
             "| corner | fout (MHz) | trim, figure | at 0 / 32 / 63 | step 28-36 | LSB | "
             "smallest step (code) | DNL least / most (LSB) | down: have / need | "
             "up: have / need | spread sigma (runs) | met |",
             "|---|---:|---|---|---:|---:|---|---|---|---|---|---|"]
    short = []
    for corner, fout, sample, figs, last in sweeps:
        if sample is not None:
            continue
        if figs is None:
            lines.append(f"| {corner} | {fout:.0f} | failed: {last.replace('|', '/')} "
                         "| | | | | | | | | |")
            short.append(f"{corner} {fout:.0f} MHz: the sweep failed")
            continue
        for trim, fig, sfig, target, unit, label in SERIES:
            try:
                y = series(figs, trim, fig)
            except TableError as exc:
                lines.append(f"| {corner} | {fout:.0f} | {label} ({unit}) | missing: {exc} "
                             "| | | | | | | | |")
                short.append(f"{corner} {fout:.0f} MHz, {label}: missing")
                continue
            li = linearity(y)
            got = groups.get((corner, fout), [])
            if len(got) >= 2:
                nd, nu, sd, _ = need_of([g[sfig] for g in got], target, li["step"])
                need = (fmt(nd, 2), fmt(nu, 2))
                spread_txt = f"{fmt(sd, 3)} ({len(got)}, {failed_spread.get((corner, fout), 0)} failed)"
                ok = li["down"] >= nd and li["up"] >= nu and li["monotonic"]
                met = "yes" if ok else "NO"
                if not ok:
                    short.append(f"{corner} {fout:.0f} MHz, {label}: down {li['down']:.2f} / "
                                 f"{nd:.2f}, up {li['up']:.2f} / {nu:.2f} {unit}"
                                 + ("" if li["monotonic"] else
                                    f", a step of {li['min_step']:.3f} at code "
                                    f"{li['min_code']}"))
            else:
                need = ("no spread", "no spread")
                spread_txt = "none"
                met = "not judged"
                short.append(f"{corner} {fout:.0f} MHz, {label}: no spread runs")
            lines.append(
                f"| {corner} | {fout:.0f} | {label} ({unit}) | {fmt(li['y0'], 2)} / "
                f"{fmt(li['y32'], 2)} / {fmt(li['y63'], 2)} | {fmt(li['step'])} | "
                f"{fmt(li['lsb'])} | {fmt(li['min_step'])} ({li['min_code']}) | "
                f"{li['dnl_min']:+.2f} / {li['dnl_max']:+.2f} | {fmt(li['down'], 2)} / "
                f"{need[0]} | {fmt(li['up'], 2)} / {need[1]} | {spread_txt} | {met} |")
    lines += ["", "One crossing trim alone, 8 codes below mid-code (ixt = 24 or qxt = 24, the "
              "other trims at 32), against all at 32: the duties and the I-to-Q spacing it "
              "moves (the delay trim, searched last, takes up the spacing).", "",
              "| corner | fout (MHz) | trim alone | duty I (%) | duty Q (%) | spacing (deg) | "
              "spacing a code (deg) |", "|---|---:|---|---:|---:|---:|---:|"]
    for corner, fout, sample, figs, _ in sweeps:
        if sample is not None or figs is None or "cpl_mid_space" not in figs:
            continue
        for name in ("ixt", "qxt"):
            try:
                d = {f: figs[f"cpl_{name}_{f}"] - figs[f"cpl_mid_{f}"]
                     for f in ("duty_i", "duty_q", "space")}
            except KeyError as exc:
                raise TableError(f"{corner} {fout}: no {exc.args[0]}") from None
            lines.append(f"| {corner} | {fout:.0f} | {name} 32 -> 24 | {d['duty_i']:+.3f} | "
                         f"{d['duty_q']:+.3f} | {d['space']:+.3f} | {d['space'] / -8:+.3f} |")
    lines += ["", "Under mismatch (the runs with a sample number): DNL at the carries, the "
              "step from code c to c + 1 over the LSB less 1, in LSB.", "",
              "| corner | fout (MHz) | sample | trim, figure | LSB | " +
              " | ".join(f"{c}/{c + 1}" for c in CARRIES) +
              " | DNL least / most | smallest step (code) | monotonic |",
              "|---|---:|---:|---|---:|" + "---:|" * len(CARRIES) + "---|---|---|"]
    n_mc = 0
    for corner, fout, sample, figs, last in sweeps:
        if sample is None:
            continue
        n_mc += 1
        if figs is None:
            lines.append(f"| {corner} | {fout:.0f} | {sample} | failed: "
                         f"{last.replace('|', '/')} |" + " |" * (len(CARRIES) + 4))
            short.append(f"{corner} {fout:.0f} MHz sample {sample}: the sweep failed")
            continue
        for trim, fig, _, _, unit, label in SERIES:
            try:
                y = series(figs, trim, fig)
            except TableError:
                continue
            li = linearity(y)
            if not li["monotonic"]:
                short.append(f"{corner} {fout:.0f} MHz sample {sample}, {label}: a step of "
                             f"{li['min_step']:.3f} {unit} at code {li['min_code']}")
            lines.append(f"| {corner} | {fout:.0f} | {sample} | {label} ({unit}) | "
                         f"{fmt(li['lsb'])} | "
                         + " | ".join(f"{li['dnl_carry'][c]:+.2f}" for c in CARRIES)
                         + f" | {li['dnl_min']:+.2f} / {li['dnl_max']:+.2f} | "
                         f"{fmt(li['min_step'])} ({li['min_code']}) | "
                         f"{'yes' if li['monotonic'] else 'NO'} |")
    if n_mc == 0:
        lines.append("| (no run under mismatch) |" + " |" * (len(CARRIES) + 5))
    lines += ["", "Short or not monotonic: " + ("; ".join(short) if short else "none") + "."]
    return "\n".join(lines) + "\n"


# the settle bench's last figure: a run whose log lacks it did not finish (listed as failed,
# with its last line)
SETTLE_DONE = "wall_s"


def render_settle(runs, how, stamp):
    lines = ["<!-- generated by scripts/trim_tables.py (make trim-settle); do not edit -->",
             "# The output converters' trims: settling after a code step", "",
             "Schematic transistors, bench trim_settle (studies/trim_sweep.py settle) on the "
             "output path's deck (qclk_decks/outpath.py): every pin the logic drives from a kit "
             "inverter, the ring held within 0.01 % of N x 100 MHz, det_en high and the "
             "comparators clocked. Each trim stepped from mid-code by 1, 8 and 16 codes down "
             "and back up, each code held 24 ns; xt: the crossing trims of I and Q together; "
             "qdt: Q's delay trim. Settling time: from the code change to the first rising "
             "edge of I from which every cycle lies within 0.01 % (duty) or 0.02 deg (spacing) "
             "of the mean of the hold's last 4 cycles; I's and Q's duty each over its own "
             "cycle, the spacing the mean of the rising and falling edges' in degrees of I's "
             "cycle. Floor: the largest spread of a figure over the last 4 cycles of a hold.",
             "", f"Runs: {how}; {stamp}.", "",
             "| corner | fout (MHz) | step | I's duty (ns) | Q's duty (ns) | spacing (ns) | "
             "first cycle off by: duty I / Q (%), spacing (deg) |",
             "|---|---:|---|---:|---:|---:|---|"]
    worst = {}
    for corner, fout, sample, figs, last in runs:
        head = f"| {corner} | {fout:.0f}" + ("" if sample is None else f" (sample {sample})")
        if figs is None:
            lines.append(head + f" | failed: {last.replace('|', '/')} | | | | |")
            worst[(corner, fout, sample)] = None
            continue
        steps = sorted({n[:-len("_duty_i_ns")] for n in figs if n.endswith("_duty_i_ns")})
        if not steps:
            raise TableError(f"{corner} {fout}: no settling figures")
        w = {f: 0.0 for f, _, _, _ in SETTLE_FIGS}
        for st in steps:
            try:
                ns = [figs[f"{st}_{f}_ns"] for f, _, _, _ in SETTLE_FIGS]
                first = [figs[f"{st}_{f}_first"] for f, _, _, _ in SETTLE_FIGS]
            except KeyError as exc:
                raise TableError(f"{corner} {fout}: no {exc.args[0]}") from None
            trim, a, b = st.split("_")
            lines.append(head + f" | {trim} {int(a)} -> {int(b)} | "
                         + " | ".join(f"{x:.2f}" for x in ns)
                         + f" | {first[0]:+.3f} / {first[1]:+.3f}, {first[2]:+.3f} |")
            for (f, _, _, _), x in zip(SETTLE_FIGS, ns):
                w[f] = max(w[f], x)
        worst[(corner, fout, sample)] = (w, {f: figs.get(f"noise_{f}") for f, _, _, _ in
                                             SETTLE_FIGS})
    lines += ["", "The longest settling of each figure over the steps, and the floor:", "",
              "| corner | fout (MHz) | I's duty (ns) | Q's duty (ns) | spacing (ns) | "
              "floor: duty I / Q (%), spacing (deg) |", "|---|---:|---:|---:|---:|---|"]
    for (corner, fout, sample), got in worst.items():
        head = f"| {corner} | {fout:.0f}" + ("" if sample is None else f" (sample {sample})")
        if got is None:
            lines.append(head + " | failed | | | |")
            continue
        w, noise = got
        nz = ["-" if noise[f] is None else f"{noise[f]:.4f}" for f, _, _, _ in SETTLE_FIGS]
        lines.append(head + " | " + " | ".join(f"{w[f]:.2f}" for f, _, _, _ in SETTLE_FIGS)
                     + f" | {nz[0]} / {nz[1]}, {nz[2]} |")
    return "\n".join(lines) + "\n"


def merge(folders):
    """The runs of several sweep folders (collect), one a corner, frequency and sample: the
    one with the more figures where two hold the same."""
    best = {}
    for folder in folders:
        for run in collect(folder, "f_mhz", ["f_mhz"]):
            key = run[:3]
            n = len(run[3]) if run[3] else 0
            if key not in best or n > (len(best[key][3]) if best[key][3] else 0):
                best[key] = run
    return [best[k] for k in sorted(best, key=lambda r: (r[0], r[1], -1 if r[2] is None
                                                         else r[2]))]


def stamp_of(folders):
    return "; ".join(runinfo.run_stamp(f) for f in folders)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    s1 = sub.add_parser("sweep")
    s1.add_argument("--spread", required=True)
    s1.add_argument("--out", required=True)
    s1.add_argument("--how", required=True)
    s1.add_argument("sweep_dirs", nargs="+")
    s2 = sub.add_parser("settle")
    s2.add_argument("--out", required=True)
    s2.add_argument("--how", required=True)
    s2.add_argument("settle_dir")
    a = ap.parse_args(argv)
    try:
        if a.what == "sweep":
            sweeps = merge(a.sweep_dirs)
            spread = collect(a.spread, "duty_i_pct", ["duty_i_pct", "duty_q_pct", "space_deg"])
            text = render_sweep(sweeps, spread, a.how, stamp_of(a.sweep_dirs),
                                runinfo.run_stamp(a.spread))
        else:
            runs = collect(a.settle_dir, SETTLE_DONE, ["f_mhz"])
            text = render_settle(runs, a.how, runinfo.run_stamp(a.settle_dir))
    except (TableError, ValueError) as exc:
        print(f"trim_tables: {exc}", file=sys.stderr)
        return 1
    pathlib.Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
