"""Numerical jitter of the ring against ngspice's maximum time step (a study, not a sign-off bench).

A noiseless transient has no random jitter, but the integration leaves an error in each edge
that depends on where the time points fall; when the step pattern beats against the ring's
period, that error moves from cycle to cycle, and a closed loop reads it as phase wander. This
study measures it open loop, where nothing else moves the edges: bias, ring, the four converters
and the divider at a fixed control voltage (the loop bench's open-loop deck), preset as the loop
bench presets it for 400 and 700 MHz, then run for T_STOP at each maximum step in STEPS. From the
divider's input (the ring through its converter) and output, after T_SKIP:

  ring_jitter_ps   rms period deviation of the converter's output (one ring cycle)
  fb_jitter_ps     rms period deviation of the divided clock (N ring cycles)
  fb_wander_ps     peak-to-peak deviation of the divided clock's edges from the best-fit line

Besides the maximum step, ngspice settings that would make the loop's runs cheaper are tried
here at the loop's step at most corners (loop.MAX_STEP_CI, 25 ps; SETTINGS): a setting goes
into the loop bench only if it adds no jitter or wander beyond the default's at the same step.

Usage (make step-study): python3 studies/step_study.py --from RUN --out FILE [--corner C]
[--only-settings]
RUN is a run folder that signoff made for a bench holding the ring, bias, divider and the four
converter cells (qclk_d2s, qclk_d2s_i, qclk_d2s_fb, qclk_d2s_dum: the div bench at tt): its
header.spice (the corner's models) and cells.spice are used; a RUN without the four converters
fails.
--only-settings runs the loop's step alone, with the default and each of SETTINGS. --corner names
RUN's corner (default tt): the presets step as the loop bench would there.
Every simulation runs in its own folder, one thread each, at most --jobs (JOBS) at a time.
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import loop  # noqa: E402
from qclk_decks import blockparams  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

F_REF = 100e6
CASES = [(400e6, 0), (700e6, 3)]                 # output frequency, divide-ratio code (N - 4)
STEPS = [50e-12, 1.0 / (350 * F_REF), 1.0 / (400 * F_REF), 1.0 / (500 * F_REF),
         1.0 / (700 * F_REF)]
# ngspice options tried at the loop bench's step at most corners (loop.MAX_STEP_CI), beside
# the default (""): bypass=1 lets ngspice skip re-evaluating a device whose terminal
# voltages and current moved by less than the convergence tolerances
SETTINGS = ["reltol=3e-3", "bypass=1", "trtol=3"]
T_STOP = 400e-9
T_SKIP = 100e-9
JOBS = min(8, os.cpu_count() or 1)


def run_env(run_dir, work, corner):
    run_dir = pathlib.Path(run_dir).resolve()
    header, cells = run_dir / "header.spice", run_dir / "cells.spice"
    for f in (header, cells):
        if not f.is_file():
            raise spice.SimulationError(f"{f} is missing: run the div bench at tt first")
    m = re.search(r"^\.param vdd=([0-9.]+)", header.read_text(), re.M)
    if not m:
        raise spice.SimulationError(f"{header} gives no vdd")
    env = {"header": str(header), "netlist": str(cells), "vdd": float(m.group(1)),
           "dir": pathlib.Path(work).resolve(), "corner": corner}
    blockparams.converters(env)     # fails unless RUN holds the four converters the deck wires
    return env


def preset(env, f_out, ratio):
    env = dict(env, dir=env["dir"] / f"preset_{f_out / 1e6:.0f}")
    band, vctrl, f_pre, _, _ = loop.preset(env, f_out, ratio)
    return band, vctrl, f_pre


def one(env, f_out, ratio, band, vctrl, step, options=""):
    tag = "_" + options.replace("=", "").replace(" ", "_") if options else ""
    folder = env["dir"] / f"f{f_out / 1e6:.0f}_step{step * 1e15:.0f}fs{tag}"
    deck = loop.open_loop_deck(env, band, vctrl, ratio, T_STOP, {"edges.txt": (band, vctrl)},
                               step=step, options=options)
    spice.run(deck, folder, "edges", expect=["edges.txt"])
    d = spice.read_wrdata(folder / "edges.txt")
    half = env["vdd"] / 2
    ring = wave.window(wave.crossings(d["time"], d["v(fbclk)"], half, "rise"), T_SKIP)
    fb = wave.window(wave.crossings(d["time"], d["v(fb)"], half, "rise"), T_SKIP)
    return {"ring_jitter_ps": wave.period_jitter_rms(ring) * 1e12,
            "fb_jitter_ps": wave.period_jitter_rms(fb) * 1e12,
            "fb_wander_ps": wave.phase_wander_pp(fb) * 1e12,
            "f_mhz": wave.frequency(ring) / 1e6}


def source(run):
    """The run the corner came from, by the checkout's commit and the run's end (never its
    folder: qclk_meas.runinfo)."""
    from qclk_meas import runinfo
    return runinfo.run_stamp(run, "command.log")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from", dest="run", required=True, help="signoff run folder (div bench, tt)")
    ap.add_argument("--out", required=True, help="markdown table to write")
    ap.add_argument("--work", default="build/step_study", help="folder for the simulations")
    ap.add_argument("--jobs", type=int, default=JOBS, help="simulations at a time")
    ap.add_argument("--corner", default="tt",
                    help="the corner of RUN's header (tt, ss, ff): the presets' step follows it")
    ap.add_argument("--only-settings", action="store_true",
                    help="only the loop's step, with the default and each of SETTINGS")
    args = ap.parse_args()
    if args.corner not in ("tt", "ss", "ff"):
        raise spice.SimulationError(f"corner {args.corner}: not one of tt, ss, ff")
    env = run_env(args.run, args.work, args.corner)
    # the settings are tried at the loop's step at most corners (25 ps), not at the finer step
    # that STEP_BY_CORNER gives where this study showed wander at 25 ps
    loop_step = loop.MAX_STEP_CI
    runs = [(loop_step, o) for o in [""] + SETTINGS]
    if not args.only_settings:
        runs = [(s, "") for s in STEPS if abs(s - loop_step) > 1e-15] + runs

    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        presets = dict(zip(CASES, pool.map(preset, [env] * len(CASES), *zip(*CASES))))
        jobs = {(f, r, s, o): pool.submit(one, env, f, r, presets[(f, r)][0],
                                          presets[(f, r)][1], s, o)
                for (f, r) in CASES for s, o in runs}
        res = {k: j.result() for k, j in jobs.items()}

    lines = ["<!-- generated by studies/step_study.py (make step-study); do not edit -->",
             "# Numerical jitter against the maximum time step",
             "",
             f"Schematic, open loop (bias, ring, four converters, divider at a fixed control "
             f"voltage), corner of bench div's tt run ({source(args.run)}); "
             f"{T_STOP * 1e9:.0f} ns runs, edges after "
             f"{T_SKIP * 1e9:.0f} ns. No noise source: every figure is the integration's own.",
             "",
             "| output | band | vctrl (V) | ring (MHz) | max step (ps) | options "
             "| ring period rms (ps) | divided period rms (ps) | divided wander p-p (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (f, r) in CASES:
        band, vctrl, _ = presets[(f, r)]
        for s, o in sorted(runs, key=lambda x: (-x[0], x[1])):
            x = res[(f, r, s, o)]
            lines.append(f"| {f / 1e6:.0f} MHz | {band} | {vctrl:.4f} | {x['f_mhz']:.2f} "
                         f"| {s * 1e12:.2f} | {o or 'default'} | {x['ring_jitter_ps']:.3f} "
                         f"| {x['fb_jitter_ps']:.3f} | {x['fb_wander_ps']:.3f} |")
    text = "\n".join(lines) + "\n"
    pathlib.Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.MeasurementError) as exc:
        print(f"step study failed: {exc}", file=sys.stderr)
        sys.exit(1)
