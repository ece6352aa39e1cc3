"""The loop's response to a supply step (a study, outside CI): bench loop's closed loop at one
corner and output frequency, locked, then its supply stepped down.

The run is bench loop's closed-loop deck (benches/loop.py's closed_loop_deck, from the preset
that a run of bench loop printed: its band, pump code and preset voltage, under that run's
header and cells), with one change: the bench's own supply source, Vdd (the IP's vdd; the
bench's stimulus, not a node of the IP), is a PWL that holds STEP_FROM_V, then ramps to
STEP_TO_V over RAMP_S (step_deck). Nothing else in the deck changes: the logic's levels, the
reference generator and the clock-tree buffers' own supply vddl stay at their sources' values,
and no node of the IP is forced or preset beyond what bench loop does. The first-edge run
(bench loop's first_edge_deck, the same supply source) places the reference's first edge as
bench loop does (reference_start).

The step starts STEP_PHASE of a reference period after the reference edge that ends bench
loop's own run up to its lock window: the model's settling that the bench printed
(model_settle_us, its run length's first part) and WINDOW_CYCLES more; bench loop's lock
criterion (judge_run) over those last WINDOW_CYCLES reference cycles before the step must hold.
The run then goes on for AFTER_CYCLES reference cycles (a count, not a time).

Figures, from the feedback's and the output I's rising edges against the reference's (each
taken where the node crosses half of the supply at that instant, so that the threshold follows
the step): the phase at each reference edge (feedback or I minus reference), relative to the
locked phase (its mean over the WINDOW_CYCLES edges before the step); the peak excursion after
the step (the deviation of largest magnitude, with its sign); the final phase (the mean over
the last FINAL_CYCLES edges, with how far it moves over them: what is left of its settling)
and the reference cycles from the step until the phase stays within SETTLE_BAND_S of it
(response()). The peak of either against TARGET_PEAK_S, the
project's own target for this step, is printed as met or not met.

Usage (make supply-step, after make loop):
  python3 studies/supply_step.py --from RUN --out FILE [--work DIR]
RUN is a run folder of bench loop (signoff sim's, with header.spice, cells.spice and the
command.log that the bench printed), e.g. build/signoff/qclk.sim.loop/spec/loop/tt_fout_mhz_700.0.
SPICE_USERINIT_DIR must name the folder that holds the sign-off's .spiceinit. Each ngspice run
has its own folder under --work, one thread each, one run at a time.
"""
import argparse
import dataclasses
import datetime
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "scripts")]

import bench_times  # noqa: E402  (scripts/bench_times.py: the ngspice counts of a run folder)
import loop  # noqa: E402  (benches/loop.py)
from qclk_decks import decks, loop_codes  # noqa: E402
from qclk_meas import lock, runinfo, spice, wave  # noqa: E402

STEP_FROM_V = 1.80          # the supply before the step (the run's corner must be at it)
STEP_TO_V = 1.75            # and after it
RAMP_S = 5e-9               # the step's linear ramp
STEP_PHASE = 0.25           # of a reference period after a reference edge: where the ramp starts
WINDOW_CYCLES = loop.WINDOW_CYCLES   # the locked window before the step (bench loop's window)
AFTER_CYCLES = 150          # reference cycles recorded after the step
FINAL_CYCLES = 20           # the last reference edges of the record: the final phase
SETTLE_BAND_S = 10e-12      # settled: within this of the final phase, and staying there
TARGET_PEAK_S = 50e-12      # the project's target for the peak excursion after this step
PAIR_SHARE = 0.4            # an edge paired farther than this share of its period fails
BENCH_OFFSET_TOLERANCE_S = 10e-12   # the locked phase against bench loop's static offset


@dataclasses.dataclass
class Response:
    """A phase response to a step (seconds): the locked phase before it, the peak deviation
    from it after the step (signed) and the edge of that peak (1 for the first reference edge
    after the step), the final phase and how far the phase moves over the edges it is the mean
    of (peak to peak), the cycles until the phase stays within the band of it (0: it never
    left), and the edges after the step."""
    locked_s: float
    peak_s: float
    peak_cycle: int
    final_s: float
    final_pp_s: float
    settle_cycles: int
    after_edges: int

    @property
    def shift_s(self):
        return self.final_s - self.locked_s


def _series(t_ref, offsets):
    t = np.asarray(t_ref, dtype=float)
    e = np.asarray(offsets, dtype=float)
    if t.ndim != 1 or t.shape != e.shape:
        raise wave.MeasurementError(f"reference edges and offsets differ in shape: {t.shape} "
                                    f"and {e.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise wave.MeasurementError("the edges or offsets hold NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise wave.MeasurementError("reference edges do not advance")
    return t, e


def response(t_ref, offsets, t_step, pre_cycles=WINDOW_CYCLES, final_cycles=FINAL_CYCLES,
             band_s=SETTLE_BAND_S):
    """The response to a step at t_step of the phase `offsets` (s) at reference edges t_ref (s):
    the locked phase (the mean of the last pre_cycles offsets before t_step), the peak (the
    offset after t_step farthest from the locked phase, as offset minus locked phase; of two
    equally far, the first), the final phase (the mean of the last final_cycles offsets) and the
    settling: the number, counted from the step (1 for its first edge), of the last edge farther
    than band_s from the final phase, 0 where none is. Fails (MeasurementError) on fewer than
    pre_cycles edges before the step or fewer than 2 * final_cycles after it, on NaN, on edges
    that do not advance, and where an edge of the final window itself lies outside the band (the
    record ends before the phase settles)."""
    t, e = _series(t_ref, offsets)
    if pre_cycles < 2 or final_cycles < 2 or not band_s > 0:
        raise ValueError("pre_cycles and final_cycles must be 2 or more, band_s positive")
    before = np.nonzero(t < t_step)[0]
    after = np.nonzero(t >= t_step)[0]
    if before.size < pre_cycles:
        raise wave.MeasurementError(f"{before.size} reference edges before the step, "
                                    f"{pre_cycles} needed")
    if after.size < 2 * final_cycles:
        raise wave.MeasurementError(f"{after.size} reference edges after the step, "
                                    f"{2 * final_cycles} needed")
    locked = float(np.mean(e[before[-pre_cycles:]]))
    dev = e[after] - locked
    k = int(np.argmax(np.abs(dev)))
    tail = e[after[-final_cycles:]]
    final = float(np.mean(tail))
    away = np.nonzero(np.abs(e[after] - final) > band_s)[0]
    settle = int(away[-1]) + 1 if away.size else 0
    if settle > after.size - final_cycles:
        raise wave.MeasurementError(
            f"the phase is still more than {band_s * 1e12:g} ps from its final value in the last "
            f"{final_cycles} reference cycles: the record ends before it settles")
    return Response(locked, float(dev[k]), k + 1, final, float(np.ptp(tail)), settle,
                    int(after.size))


def edge_offsets(t_ref, edges, period, centre):
    """For each reference edge, the edge of `edges` nearest to t_ref + centre, minus the
    reference edge (s): the phase of a clock of period `period` against the reference, taken
    within half its period of `centre`. An offset farther than PAIR_SHARE of the period from
    centre fails (the pairing would be ambiguous), as does a missing edge."""
    if not period > 0 or not np.isfinite(centre):
        raise ValueError("the period must be positive and the centre finite")
    t = np.asarray(t_ref, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.size == 0 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(edges))):
        raise wave.MeasurementError("no reference edges, or edges that are not finite")
    return wave.pair_offsets(t + centre, edges, PAIR_SHARE * period) + centre


def supply_edges(t, v, vdd_t, edge="rise"):
    """Times at which v crosses half of the supply vdd_t at the same instant."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    return wave.crossings(t, v - 0.5 * np.asarray(vdd_t, dtype=float), 0.0, edge)


def step_deck(deck, vdd, t_step, v_to=STEP_TO_V, ramp_s=RAMP_S):
    """The deck with its one supply source line `Vdd vdd 0 <vdd>` a PWL that holds vdd until
    t_step, then ramps linearly to v_to over ramp_s. A deck without exactly one such line fails."""
    line = f"Vdd vdd 0 {vdd:.4f}"
    lines = deck.splitlines()
    if lines.count(line) != 1 or sum(1 for ln in lines if ln.split()[:1] == ["Vdd"]) != 1:
        raise spice.SimulationError(f"the deck holds no single supply line {line!r}")
    pwl = (f"Vdd vdd 0 pwl(0 {vdd:.4f} {t_step:.6e} {vdd:.4f} {t_step + ramp_s:.6e} "
           f"{v_to:.4f})")
    return "\n".join(pwl if ln == line else ln for ln in lines) + "\n"


def checkout_state(root=ROOT):
    """'COMMIT' or 'COMMIT with uncommitted changes' (tracked files only) of the checkout."""
    commit = runinfo.checkout_commit(root)
    if commit is None:
        raise spice.SimulationError(f"{root} is not a git checkout: the table names a commit")
    out = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                         capture_output=True, text=True, check=True).stdout
    return commit + (" with uncommitted changes" if out.strip() else "")


def utc(t):
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")


def one_run(deck, folder, name, expect, timeout_s=3600):
    """An ngspice run in a folder of its own (its earlier logs removed first, so that its counts
    are this run's): (wall seconds, time points, Newton iterations)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.log"):
        old.unlink()
    t0 = time.time()
    spice.run(deck, folder, name, expect=expect, timeout_s=timeout_s)
    wall = time.time() - t0
    counts = bench_times.run_counts(folder)
    if counts is None:
        raise spice.SimulationError(f"{name}: the log holds no time points or iterations")
    return wall, counts[0], counts[1]


def run(env, figs, work):
    """The stepped run from bench loop's printed figures: the record, the figures and each
    run's (wall seconds, points, iterations)."""
    n_div = int(round(figs["f_out_mhz"] / 100))
    ratio, vdd = n_div - 4, env["vdd"]
    band, icp, vpre = int(figs["band"]), int(figs["icp_code"]), figs["vctrl_preset_v"]
    k_settle = figs["model_settle_us"] * 1e-6 * loop.F_REF
    if abs(k_settle - round(k_settle)) > 1e-3 or k_settle < 0:
        raise spice.SimulationError(f"model_settle_us = {figs['model_settle_us']}: not a whole "
                                    f"number of reference cycles")
    k_settle = int(round(k_settle))
    f_out = n_div * loop.F_REF
    runs = {}

    first = dict(env, dir=work / "first")
    first["dir"].mkdir(parents=True, exist_ok=True)
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", first["dir"])
    # the first-edge run with the same supply source (its ramp far beyond this run's end)
    t_pre = (k_settle + WINDOW_CYCLES + STEP_PHASE) / loop.F_REF
    deck = loop.first_edge_deck(first, band, ratio, icp, vpre, f_out)
    runs["first"] = one_run(step_deck(deck, vdd, t_pre), first["dir"], "first", ["first.txt"])
    t_ref0 = loop.reference_start(first["dir"], vdd)

    main = dict(env, dir=work / "step")
    main["dir"].mkdir(parents=True, exist_ok=True)
    decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", main["dir"])
    t_step = t_ref0 + t_pre
    t_stop = t_step + (AFTER_CYCLES + 0.5 - STEP_PHASE) / loop.F_REF
    vecs = "v(xcore.ref) v(fb) v(i) v(xcore.vctrl) v(vdd) i(vdd)"
    deck = loop.closed_loop_deck(main, band, ratio, icp, vpre, t_ref0, f_out,
                                 loop_codes.LPF_NODES, t_stop=t_stop, record=("step.txt", vecs))
    runs["step"] = one_run(step_deck(deck, vdd, t_step), main["dir"], "step", ["step.txt"],
                           timeout_s=loop.LOOP_GUARD_S)
    d = spice.read_wrdata(main["dir"] / "step.txt")
    return d, t_step, n_div, runs


def measure(d, t_step, n_div, vdd, bench_offset_ps):
    """The figures of the stepped run's record d (see the module's docstring)."""
    t = d["time"]
    if np.any(np.diff(t) <= 0):
        raise wave.MeasurementError("the record's time does not advance")
    # the supply as recorded: the PWL's two levels
    v_before = float(np.mean(d["v(vdd)"][t < t_step]))
    v_after = float(np.mean(d["v(vdd)"][t >= t_step + RAMP_S]))
    if abs(v_before - vdd) > 1e-4 or abs(v_after - STEP_TO_V) > 1e-4:
        raise wave.MeasurementError(f"the recorded supply is {v_before:.4f} V before the step "
                                    f"and {v_after:.4f} V after it, not {vdd:.2f} and "
                                    f"{STEP_TO_V:.2f} V")
    # the lock before the step: bench loop's criterion on the record up to the step
    pre = {k: v[t < t_step] for k, v in d.items()}
    _, _, _, r_pre = loop.judge_run(pre, n_div, vdd)
    if not r_pre.locked:
        raise wave.MeasurementError(
            f"the loop is not locked before the step (frequency {r_pre.freq_err_ppm:+.2f} ppm, "
            f"offset {r_pre.offset_pp_ps:.2f} ps p-p): no step response to measure")
    ref = supply_edges(t, d["v(xcore.ref)"], d["v(vdd)"])
    fb = supply_edges(t, d["v(fb)"], d["v(vdd)"])
    out = supply_edges(t, d["v(i)"], d["v(vdd)"])
    before = ref[ref < t_step]
    if before.size < WINDOW_CYCLES:
        raise wave.MeasurementError(f"{before.size} reference edges before the step")
    use = ref[ref >= before[-WINDOW_CYCLES]]
    t_ref, t_out = 1.0 / loop.F_REF, 1.0 / (n_div * loop.F_REF)
    res = {}
    for name, edges, period in (("fb", fb, t_ref), ("i", out, t_out)):
        centre = wave.pair_offsets(use[:1], edges, 0.5 * period)[0]
        res[name] = response(use, edge_offsets(use, edges, period, centre), t_step)
    if abs(res["fb"].locked_s * 1e12 - bench_offset_ps) * 1e-12 > BENCH_OFFSET_TOLERANCE_S:
        raise wave.MeasurementError(
            f"the locked phase before the step, {res['fb'].locked_s * 1e12:.2f} ps, lies more than "
            f"{BENCH_OFFSET_TOLERANCE_S * 1e12:g} ps from bench loop's static offset "
            f"{bench_offset_ps:.2f} ps: not bench loop's lock")
    r_post = lock.judge(ref, fb, out, n_div, loop.F_REF, cycles=WINDOW_CYCLES)
    # vctrl at the reference edges: its mean over the locked window and over the final edges
    vc = np.interp(use, t, d["v(xcore.vctrl)"])
    vctrl = (float(np.mean(vc[use < t_step][-WINDOW_CYCLES:])), float(np.mean(vc[-FINAL_CYCLES:])))
    return {"res": res, "pre": r_pre, "post": r_post, "vdd": (v_before, v_after),
            "vctrl": vctrl}


def ps(x):
    text = f"{x * 1e12:+.1f}"
    return "+0.0" if text == "-0.0" else text


def table(m, runs, figs, env, source, study, step_cycle):
    res = m["res"]
    met = {k: abs(r.peak_s) <= TARGET_PEAK_S for k, r in res.items()}
    lines = ["<!-- generated by studies/supply_step.py (make supply-step); do not edit -->",
             "# The loop's response to a supply step",
             "",
             f"Bench loop's closed-loop deck (studies/supply_step.py, make supply-step), corner "
             f"{env['corner']}, {figs['f_out_mhz']:.0f} MHz (N = {round(figs['f_out_mhz'] / 100)}, "
             f"band {int(figs['band'])}, pump code {int(figs['icp_code'])}), from the preset of "
             f"bench loop's run ({source}): {decks.netlist_source(env)}. This study's run: "
             f"{study}. A noiseless transistor run.",
             "",
             f"The bench's supply source vdd steps from {m['vdd'][0]:.2f} V to {m['vdd'][1]:.2f} V "
             f"(as recorded) over a {RAMP_S * 1e9:.0f} ns linear ramp, starting "
             f"{STEP_PHASE:g} of a reference period after reference edge {step_cycle} (bench "
             f"loop's model settling, {figs['model_settle_us']:g} us, and its lock window of "
             f"{WINDOW_CYCLES} cycles), then {AFTER_CYCLES} reference cycles; the logic's levels, "
             f"the reference generator and the clock-tree buffers' supply stay at "
             f"{STEP_FROM_V:.2f} V. Phases are the feedback's (divider output) and I's rising "
             f"edges minus the reference's (after the reference buffer), each at half the "
             f"supply of that instant, relative to the locked phase (the mean over the "
             f"{WINDOW_CYCLES} reference cycles before the step). Settled: within "
             f"{SETTLE_BAND_S * 1e12:g} ps of the final phase (the mean of the last "
             f"{FINAL_CYCLES} edges) from then on; cycles counted from the step, 1 for its first "
             f"reference edge.",
             "",
             "| figure | feedback | I (output) |",
             "|---|---|---|",
             f"| locked phase before the step (ps) | {ps(res['fb'].locked_s)} | "
             f"{ps(res['i'].locked_s)} |",
             f"| peak excursion after the step (ps) | {ps(res['fb'].peak_s)} | "
             f"{ps(res['i'].peak_s)} |",
             f"| at reference edge (from the step) | {res['fb'].peak_cycle} | "
             f"{res['i'].peak_cycle} |",
             f"| final phase shift (ps) | {ps(res['fb'].shift_s)} | {ps(res['i'].shift_s)} |",
             f"| the phase's movement over the last {FINAL_CYCLES} edges (ps p-p) | "
             f"{res['fb'].final_pp_s * 1e12:.2f} | {res['i'].final_pp_s * 1e12:.2f} |",
             f"| reference cycles to stay within {SETTLE_BAND_S * 1e12:g} ps of the final phase "
             f"| {res['fb'].settle_cycles} | {res['i'].settle_cycles} |",
             f"| the project's target: peak within {TARGET_PEAK_S * 1e12:g} ps | "
             f"{'met' if met['fb'] else 'not met'} | {'met' if met['i'] else 'not met'} |",
             "",
             "| the run | value |",
             "|---|---|",
             f"| locked before the step (bench loop's criterion, {WINDOW_CYCLES} cycles) | "
             f"{m['pre'].locked} (offset {m['pre'].offset_pp_ps:.2f} ps p-p, "
             f"{m['pre'].freq_err_ppm:+.2f} ppm) |",
             f"| bench loop's static offset in its own run (ps) | "
             f"{figs['static_offset_ps']:+.2f} |",
             f"| the same criterion over the last {WINDOW_CYCLES} cycles after the step | "
             f"{m['post'].locked} (offset {m['post'].offset_pp_ps:.2f} ps p-p, "
             f"{m['post'].freq_err_ppm:+.2f} ppm) |",
             f"| vctrl at the reference edges, locked before the step and at the end (V) | "
             f"{m['vctrl'][0]:.5f}, "
             f"{m['vctrl'][1]:.5f} |"]
    for name, (wall, pts, its) in runs.items():
        what = "first-edge run" if name == "first" else "stepped closed-loop run"
        lines.append(f"| {what}: ngspice time points, Newton iterations, wall time | {pts}, "
                     f"{its}, {wall / 60:.1f} minutes |")
    return "\n".join(lines) + "\n", all(met.values())


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="run", required=True, help="bench loop's run folder")
    ap.add_argument("--out", required=True, help="markdown table to write")
    ap.add_argument("--work", default="build/supply_step", help="folder for the simulations")
    args = ap.parse_args()
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (pathlib.Path(init) / ".spiceinit").is_file():
        raise spice.SimulationError("SPICE_USERINIT_DIR does not name a folder with the "
                                    "sign-off's .spiceinit")
    src = pathlib.Path(args.run)
    env = runinfo.run_env(src, args.work)
    if abs(env["vdd"] - STEP_FROM_V) > 1e-6:
        raise spice.SimulationError(f"the run's supply is {env['vdd']} V: the step is from "
                                    f"{STEP_FROM_V} V")
    figs = runinfo.loop_run_figures(src, ("band", "icp_code", "vctrl_preset_v",
                                         "model_settle_us", "static_offset_ps", "locked"))
    if figs["locked"] != 1:
        raise spice.SimulationError(f"{src}: bench loop's run did not lock")
    state = checkout_state()
    t0 = time.time()
    d, t_step, n_div, runs = run(env, figs, pathlib.Path(env["dir"]))
    meas = measure(d, t_step, n_div, env["vdd"], figs["static_offset_ps"])
    t1 = time.time()
    study = (f"the checkout's commit {state}, started {utc(t0)} UTC, ended {utc(t1)} UTC, "
             f"{(t1 - t0) / 60:.0f} minutes of one core")
    step_cycle = int(round(figs["model_settle_us"] * 1e-6 * loop.F_REF)) + WINDOW_CYCLES
    text, met = table(meas, runs, figs, env, runinfo.run_stamp(src, "command.log"), study,
                      step_cycle)
    pathlib.Path(args.out).write_text(text)
    print(text)
    for k, r in meas["res"].items():
        name = "feedback" if k == "fb" else "I"
        verdict = "met" if abs(r.peak_s) <= TARGET_PEAK_S else "not met"
        print(f"{name}: peak excursion {r.peak_s * 1e12:+.1f} ps, settled within "
              f"{SETTLE_BAND_S * 1e12:g} ps after {r.settle_cycles} reference cycles; target "
              f"{TARGET_PEAK_S * 1e12:g} ps peak {verdict}")
    for name, (wall, pts, its) in runs.items():
        print(f"{name}: points = {pts}, iterations = {its}, wall {wall:.0f} s")
    print(f"target {TARGET_PEAK_S * 1e12:g} ps peak: {'met' if met else 'not met'}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError, bench_times.TimesError, KeyError,
            ValueError) as exc:
        print(f"supply step study failed: {exc}", file=sys.stderr)
        sys.exit(1)
