"""Bench `det`'s entry point (main()): the detectors' balance points at one corner and output
frequency (SIGNOFF_FOUT_MHZ), then one real code step and its settling, with the figures that
qclk_decks/detdeck.py's docstring lists (its deck and measurement, which bench quad runs too).
make det-pvt runs it through signoff sim; no sign-off row reads its runs.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks.detdeck import (  # noqa: E402
    CLOCKS_BALANCE, DETS, KICK_WINDOW_S, NOMINAL, SAMPLE_LEAD_S, Run, bracket, clocks_to_bound,
    residual_at, settled_value, worst_clocks)
from qclk_meas import spice, wave  # noqa: E402

CLOCKS_STEP = 3              # main(): clocks held after one code step
WAIT_CLOCKS = 8              # the logic's wait after a change, in comparator clocks


def split_by_previous(samples):
    """(after_0, after_1): the (v, d) samples whose previous decision was 0 (the threshold
    approached from below) and 1 (from above); the first sample has no previous one."""
    after = {0: [], 1: []}
    for prev, cur in zip(samples[:-1], samples[1:]):
        after[prev[1]].append(cur)
    return after[0], after[1]


def clipped_middle(samples, lo, hi):
    """The middle of the bracket that samples give (bracket()), each side clipped to [lo, hi]
    (the bracket of every decision): the threshold seen by a subset of the decisions."""
    a, b, _ = bracket(samples)
    return 0.5 * (min(max(a, lo), hi) + max(min(b, hi), lo))


def kick(t, v, t_edge, lead=SAMPLE_LEAD_S, window=KICK_WINDOW_S, left=KICK_WINDOW_S):
    """A decision's kickback on v: (the largest |v - v_before| within window after t_edge, the
    change v(t_edge + left) - v_before), v_before = v(t_edge - lead)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_edge - lead < t[0] or t_edge + max(window, left) > t[-1]:
        raise wave.MeasurementError(f"no waveform around the clock edge at {t_edge:.4e} s")
    v0 = np.interp(t_edge - lead, t, v)
    keep = (t >= t_edge) & (t <= t_edge + window)
    jump = float(np.max(np.abs(v[keep] - v0))) if np.any(keep) else 0.0
    return jump, float(np.interp(t_edge + left, t, v) - v0)


def ripple_pp(t, v, t0, period):
    """Peak to peak of v over [t0, t0 + period], less the straight line through its ends (the
    slow drift of a detector still settling)."""
    t = np.asarray(t, dtype=float)
    keep = (t >= t0) & (t <= t0 + period)
    if np.count_nonzero(keep) < 8:
        raise wave.MeasurementError(f"too few samples in the period at {t0:.4e} s")
    tk, vk = t[keep], np.asarray(v, dtype=float)[keep]
    line = np.interp(tk, [tk[0], tk[-1]], [vk[0], vk[-1]])
    d = vk - line
    return float(d.max() - d.min())


def output_frequency():
    f_mhz = float(os.environ.get("SIGNOFF_FOUT_MHZ", "0"))
    if f_mhz <= 0:
        raise spice.SimulationError("SIGNOFF_FOUT_MHZ is not set")
    return f_mhz * 1e6


def main():
    t_wall = time.time()
    env = spice.corner_env()
    f_hz = output_frequency()
    r = Run(env, f_hz, env["dir"])
    r.sequence(CLOCKS_BALANCE + CLOCKS_STEP)
    bal = r.balance()
    d = r.data
    fig = spice.figure
    resid_name = {"ddi": "resid_duty_i_pct", "ddq": "resid_duty_q_pct", "qd": "resid_quad_deg"}
    wait_t = WAIT_CLOCKS * r.p_cmp
    settle_meas = {}
    for tag, p, n, _ in DETS:
        info = r.info[tag]
        res = info["res"]
        y0, y1 = bal["ybal"][tag]
        fig(f"ybal_{tag}_chop0", y0)
        fig(f"ybal_{tag}_chop1", y1)
        fig(f"yoff_{tag}", 0.5 * (y0 - y1))
        b0, b1 = res[0]["bal"], res[1]["bal"]
        fig(f"bal_{tag}_chop0", b0)
        fig(f"bal_{tag}_chop1", b1)
        fig(f"bal_{tag}_mean", 0.5 * (b0 + b1))
        fig(resid_name[tag], 0.5 * (b0 + b1) - NOMINAL[tag])
        fig(resid_name[tag].replace("_pct", "_abs_pct").replace("_deg", "_abs_deg"),
            abs(0.5 * (b0 + b1) - NOMINAL[tag]))
        fig(f"offset_{tag}", 0.5 * (b0 - b1))
        fig(f"k_{tag}", r.k[(tag, 0)])
        fig(f"g_{tag}_mv", 1e3 * r.g[tag])
        fig(f"thr_{tag}_mv", 1e3 * info["thr"])
        fig(f"thr_width_{tag}_mv", 1e3 * (info["hi"] - info["lo"]))
        fig(f"thr_conflict_{tag}_mv", 1e3 * info["conflict"])
        below, above = split_by_previous(r.samples[tag])
        tb = clipped_middle(below, info["lo"], info["hi"])
        ta = clipped_middle(above, info["lo"], info["hi"])
        fig(f"thr_below_{tag}_mv", 1e3 * tb)
        fig(f"thr_above_{tag}_mv", 1e3 * ta)
        fig(f"hyst_{tag}_mv", 1e3 * (ta - tb))
        v = r.wave_of(tag)
        t_last = d["time"][-1]
        kicks = [kick(d["time"], v, tk) for tk in r.clock_t if tk + KICK_WINDOW_S <= t_last]
        fig(f"kick_{tag}_mv", 1e3 * max(k[0] for k in kicks))
        fit_en, t_from = info["fit_en"], info["t_from_en"]
        fig(f"settle_en_tau_{tag}_ns", 1e9 * fit_en[2])
        fig(f"settle_en_resid_{tag}_mv", 1e3 * abs(residual_at(fit_en, t_from,
                                                               r.t_en + wait_t)))
        fig(f"settle_en_clocks_{tag}", bal["settle_en"][tag])
        fig(f"settle_step_clocks_{tag}", bal["settle_step"][tag])
        # the real code step after clock CLOCKS_BALANCE
        t_step = r.moves[-1][0]
        t_end = r.clock_t[-1]
        phase_t = t_end - SAMPLE_LEAD_S
        _, fit = settled_value(d["time"], v, t_step, t_end, r.period, phase_t, fit_from=5e-9)
        t_from = t_step + 5e-9
        t_from = phase_t - r.period * np.floor((phase_t - t_from) / r.period)
        fig(f"settle_step_meas_tau_{tag}_ns", 1e9 * fit[2])
        clocks = [t_step + j * r.p_cmp for j in range(1, 33)]
        settle_meas[tag] = clocks_to_bound(fit, t_from, clocks)
        fig(f"settle_step_meas_clocks_{tag}", settle_meas[tag])
        # what a clock's kicks (its rising and falling edges) leave at the next sample
        left = []
        for k in range(CLOCKS_BALANCE + 1, len(r.clock_t)):
            t_a, t_b = r.clock_t[k - 1] - SAMPLE_LEAD_S, r.clock_t[k] - SAMPLE_LEAD_S
            change = r.samples[tag][k][0] - r.samples[tag][k - 1][0]
            drift = residual_at(fit, t_from, t_b) - residual_at(fit, t_from, t_a)
            left.append(change - drift)
        if not left:
            raise wave.MeasurementError("no two clocks of the hold to read a kickback's remainder")
        fig(f"kick_left_{tag}_mv", 1e3 * float(np.mean(left)))
        fig(f"ripple_{tag}_mv", 1e3 * ripple_pp(d["time"], v, t_end - 2 * r.period, r.period))
    # the logic's wait (WAIT_CLOCKS) holds if the slowest of the three settles within it
    fig("settle_en_clocks_max", worst_clocks(bal["settle_en"])[0])
    fig("settle_step_clocks_max", worst_clocks(bal["settle_step"])[0])
    fig("settle_step_meas_clocks_max", worst_clocks(settle_meas)[0])
    t, i_vdd = d["time"], -d["i(vdd)"]
    fig("det_supply_ua", 1e6 * wave.mean_power(t, i_vdd, 1.0, r.t_en + 1e-9, r.clock_t[-1]))
    fig("sim_time_ns", 1e9 * r.t)
    for name, value in r.stats.items():
        fig(name, value)
    fig("wall_s", time.time() - t_wall)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"det bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
