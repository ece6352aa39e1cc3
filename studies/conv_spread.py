"""Bench `conv_spread` (a study, outside CI): the output converters' duty of I and Q and the
I-to-Q spacing before trim, one run for each corner, frequency and mismatch sample.

Run by signoff sim as a command bench at one corner and one output frequency
(SIGNOFF_FOUT_MHZ), under a mismatch sample where signoff sim is given --samples. Cells: those
of the output path's deck (qclk_decks/outpath.py): qclk_ring, qclk_bias, the four converters,
qclk_div, qclk_lpf, qclk_detdec, qclk_ddet, qclk_qdet, qclk_cmp.

Circuit: the output path as qclk_core wires it, from the core's own lines (outpath.deck): the
detectors and comparators first, the filter on vctrl behind a kit resistor, the ring, the bias,
the four converters, the divider's load on the feedback converter, I and Q each on the clock
tree's root, and every pin that the logic drives (the trims' codes among them) from a kit
inverter. Every trim at mid-code 32 unless SIGNOFF_IXT, SIGNOFF_QXT or SIGNOFF_QDT give another
code (scratch use). det_en is high and the comparators are clocked at the logic's rate, as
while the calibration runs (the detectors then load I and Q), unless SIGNOFF_DET_EN = 0
(det_en low and the comparators idle, as outside calibration). No calibration.

1. From the deck's operating point, START_S, then the ring held within outpath.TOLERANCE_HOLD of
   the row's frequency (N x 100 MHz) by outpath.lock_frequency (within ACCEPT_HOLD where its
   secant steps end outside), with a time step that divides that period (outpath.step_for).
2. Cycles of I until I's duty moves less than SETTLE_TOL over SETTLE_LAG cycles
   (Bench.settle, at least HOLD_S after the lock), then the figures over MEAS_CYCLES whole
   cycles of I back to back (outpath.figures_of: each cycle from one rising edge of I to the
   next).

Figures (name = number): duty_i_pct, duty_q_pct (high time over I's period, %), space_rise_deg,
space_fall_deg (Q's rising edge after I's rising edge, Q's falling after I's falling, in degrees
of I's period, each the mean over the cycles), space_deg (their mean), qerr_raw_deg
(|space_deg - 90|), f_mhz, band, vctrl_v, det_en, the codes (ixt_code, qxt_code, qdt_code),
sim_time_ns, wall_s. Any failed simulation, failed measure or unmeasurable figure exits non-zero.
"""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks import outpath  # noqa: E402
from qclk_meas import pipe, spice, wave  # noqa: E402

WIDTH = outpath.WIDTH
MID = outpath.MID
MEAS_CYCLES = 6               # whole cycles of I measured
HOLD_S = 2e-9                 # after the lock, before the settling check starts
SETTLE_TOL = 0.01             # % of duty: I's duty moves less than this over SETTLE_LAG cycles
SETTLE_LAG = 2                # cycles: even, so that a two-cycle pattern of the time steps (ff,
                              # 400 MHz: about 0.013 % of duty from one cycle to the next) cancels
RUN_GUARD_S = 1800            # a hung session is stopped after this
ACCEPT_HOLD = 1e-3            # the lock's frequency taken within 0.1 % of the row's where its
                              # secant steps end outside outpath.TOLERANCE_HOLD (4 of 144 runs
                              # of make conv-spread at 400 MHz failed so before)


def codes_from_env(environ=os.environ):
    """(ixt, qxt, qdt): SIGNOFF_IXT, SIGNOFF_QXT, SIGNOFF_QDT where set, else mid-code; a code
    outside 0..63 or not a whole number fails."""
    out = []
    for name in ("IXT", "QXT", "QDT"):
        raw = environ.get(f"SIGNOFF_{name}", "")
        if raw.strip() == "":
            out.append(MID)
            continue
        try:
            val = float(raw)
        except ValueError:
            raise spice.SimulationError(f"SIGNOFF_{name} = {raw!r} is not a number") from None
        if val != int(val) or not 0 <= val < 2 ** WIDTH:
            raise spice.SimulationError(f"SIGNOFF_{name} = {raw!r} is not a code 0..63")
        out.append(int(val))
    return tuple(out)


def det_en_from_env(environ=os.environ):
    """det_en for the run: SIGNOFF_DET_EN 0 or 1 where set, else 1 (the calibration's
    condition); anything else fails."""
    raw = environ.get("SIGNOFF_DET_EN", "").strip()
    if raw == "":
        return 1
    try:
        val = float(raw)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_DET_EN = {raw!r} is not 0 or 1") from None
    if val not in (0.0, 1.0):
        raise spice.SimulationError(f"SIGNOFF_DET_EN = {raw!r} is not 0 or 1")
    return int(val)


def start(env, codes, det_en, name, step_target=outpath.STEP_TARGET):
    """Open the output path's session at the row's frequency and lock it there: (session, bench,
    f), with the largest time step that divides the period and is at most step_target. The
    caller closes the session."""
    _, _, f_row = outpath.output_point()
    step = outpath.step_for(f_row, step_target)
    band, v = outpath.start_point(env["corner"], f_row, env["vdd"])
    deck = outpath.deck(env, band, v, codes=codes, det_en=det_en)
    s = pipe.Session(deck, env["dir"], name, timeout_s=RUN_GUARD_S)
    try:
        s.cmd(spice.control_header())
        b = outpath.Bench(env, s, step, band, codes=codes, det_en=det_en)
        b.period = 1.0 / f_row
        b.run(outpath.START_S, first=True)
        if det_en:
            b.comparators(True)
        band, v, f = outpath.lock_frequency(b, f_row, band, v, accept=ACCEPT_HOLD)
        b.vctrl = v
    except BaseException:
        s.close()
        raise
    return s, b, f


def main():
    t_wall = time.time()
    env = spice.corner_env()
    codes = codes_from_env()
    det_en = det_en_from_env()
    s, b, f = start(env, codes, det_en, "conv_spread")
    with s:
        b.settle("duty_i", SETTLE_TOL, min_wait=HOLD_S, lag=SETTLE_LAG)
        figs = b.figures(MEAS_CYCLES)
    spice.figure("f_mhz", f / 1e6)
    spice.figure("band", b.band)
    spice.figure("vctrl_v", b.vctrl)
    spice.figure("det_en", det_en)
    for name, c in zip(("ixt", "qxt", "qdt"), codes):
        spice.figure(f"{name}_code", c)
    for name, key in (("duty_i_pct", "duty_i"), ("duty_q_pct", "duty_q"),
                      ("space_rise_deg", "rise"), ("space_fall_deg", "fall"),
                      ("space_deg", "space"), ("qerr_raw_deg", "qerr")):
        spice.figure(name, figs[key])
    spice.figure("sim_time_ns", b.t * 1e9)
    spice.figure("wall_s", time.time() - t_wall)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"conv_spread bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
