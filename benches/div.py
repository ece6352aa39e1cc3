"""Bench `div`: the highest input frequency at which the feedback divider divides right.

Run by signoff as a command bench (cell qclk_div) at one corner. The decks include
$SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the cell), and are written to
and run in $SIGNOFF_DIR.

Circuit: four copies of qclk_div, one for each ratio 0..3 (N = 4..7), each with its ratio bits
tied to vdd or vss, its own 0 V supply source (for its current), its own clock and its own load.
Each clock is a pulse source (0 to vdd, edges EDGE or a fifth of the period, whichever is
shorter) behind a kit inverter (nfet 0.5 / pfet 1.3 um, l = 0.15: the output stage of a
converter), with CLK_WIRE on clk; out drives OUT_LOAD (the PFD's feedback input and its wire).
Each copy starts from whatever state the operating point gives it.

One run (a "probe") holds one input frequency per copy and lasts RUN_CYCLES periods of the
lowest of them, at STEPS_PER_CYCLE steps a period of the highest. A copy divides right when it
gives at least MIN_RISES rising edges of out (at vdd/2) and each of the last CHECK_PERIODS
output periods is N input periods within TOLERANCE of an input period.

Search (bounded): first the fixed ascending grid GRID_HZ (400 MHz, 700 MHz, then 1.4 GHz and
steps of 2), every copy at the same frequency, CHUNK probes in the first ngspice run and one in
each later run, until every copy has failed once or the grid ends. For each ratio the
bracket is the last passing grid frequency below its first failure, and that failure. Then
BISECT_STEPS bisection steps (geometric middle) inside each bracket, all ratios in one probe a
step. A ratio's figure is the highest frequency found that passed, with every grid frequency
below it passing; a ratio that fails at the lowest grid frequency gets 0. A ratio that passes
the whole grid gets the grid's top and a note says that it is a lower bound.

Figures (name = number): fmax_n4_mhz .. fmax_n7_mhz, fmax_all_mhz (the lowest of the four);
for information, at 700 MHz input: power_700_uw (the largest of the four copies' supply
power, mean over the last CHECK_PERIODS output periods) and delay_700_ps (clk rising to out
rising, both at vdd/2, the largest of the four), printed only when every ratio divides right
there (at 25 steps a period the delay comes out 7 % longer than at 50: 538 against 502 ps at tt,
2026-12-21).

Margin: when the bench's cells also hold qclk_ring, qclk_bias and the four converters
(qclk_d2s, qclk_d2s_i, qclk_d2s_fb, qclk_d2s_dum; a part of them fails), the ring's highest
reachable frequency is simulated here as the ring bench defines it (benches/ring.py: band 7 at
the fast end of the control range, vctrl = VCTRL_MIN, run_point), and ring_fmax_mhz and
margin_pct = 100 * (fmax_all / ring_fmax - 1) are printed. Without those cells a note says so
and margin_pct is not printed. Any failed simulation or missing output exits
non-zero, as does a search in which no copy gives a single output edge.

Bisection takes pass and fail as monotonic inside a bracket (a step of 2); six steps leave
2 ** (1/64), 1.1 %, as the five steps in a sqrt(2) grid did before. Cost: 11 probes at tt (5
grid probes in 2 ngspice runs, 6 bisection steps) and the ring's run (benches/ring.py's
run_point, the ring loaded by the converters' input stages): 5.6 minutes of user CPU of one
core, against 10.2 minutes for the 13 probes of 65 periods at 50 steps before; 5.8 at ss (11
probes) and 7.2 at ff (12 probes: N = 4 and 6 divide right at 5.6 GHz there). `signoff sim` at
nice 19 beside 14 to 22 other jobs on this machine's 8 cores, 2026-12-21; docs/tables/
loop_cost.md, section "Ring, div and model benches made cheaper".
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from qclk_decks import decks  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

RATIOS = (0, 1, 2, 3)          # N = 4 + ratio
F_POWER = 700e6                # Hz, the input frequency of the power and delay figures
# ascending grid: the loop's lowest output frequency, the power point, then steps of 2
GRID_HZ = [400e6, F_POWER] + [1.4e9 * 2 ** k for k in range(0, 4)]   # to 11.2 GHz
CHUNK = 4                      # grid probes of the first ngspice run; each later run holds one
BISECT_STEPS = 6               # bisection steps after the grid: 2 ** (1/64), 1.1 %
# A probe's length and step (were 65 periods, 50 steps a period and 8 rises): at tt, each
# ratio's last passing and first failing frequency of the search at 65 and 50 (4268.6 and
# 4315.0 MHz for N = 4 and 6, 3956.9 and 4000 MHz for N = 5 and 7) were judged the same at 50
# periods and 25 steps (one probe each, scratch, 2026-12-21), at 0.6 of a probe's cost.
RUN_CYCLES = 50                # input periods a probe runs (7 output periods at N = 7, + 1)
STEPS_PER_CYCLE = 25           # time steps per input period (of the highest frequency)
EDGE = 50e-12                  # s, pulse source edge (0-100 %)
CLK_WIRE = 3e-15               # F, wire on clk
OUT_LOAD = 8e-15               # F, PFD feedback input (about 5 fF) and its wire
MIN_RISES = 6                  # rising edges of out that a run must give (CHECK_PERIODS + 1)
CHECK_PERIODS = 5              # output periods checked at the end of a run
TOLERANCE = 0.05               # input periods


def probe_circuit(env, freqs):
    """Title-less circuit: the corner's files and one divider per ratio at freqs[ratio]."""
    vdd = env["vdd"]
    text = decks.header(env)
    text += f"Vdd vdd 0 {vdd:.5f}\n"
    for r in RATIOS:
        text += f".param fclk{r}={freqs[r]:.6e}\n"
    for r in RATIOS:
        edge = f"{{min({EDGE:.3e}, 0.2/fclk{r})}}"
        text += (f"Vsrc{r} src{r} 0 pulse(0 {vdd:.5f} {{0.25/fclk{r}}} {edge} {edge} "
                 f"{{0.5/fclk{r}-min({EDGE:.3e}, 0.2/fclk{r})}} {{1/fclk{r}}})\n")
        text += (f"XDN{r} clk{r} src{r} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 "
                 "ad=0.145 as=0.145 pd=1.58 ps=1.58\n")
        text += (f"XDP{r} clk{r} src{r} vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 "
                 "ad=0.377 as=0.377 pd=3.18 ps=3.18\n")
        text += f"Cwclk{r} clk{r} 0 {CLK_WIRE:.3e}\n"
        text += f"Vdut{r} vdd vdut{r} 0\n"
        text += decks.code_sources(f"r{r}b", r, 2, vdd)
        text += f"XDUT{r} clk{r} r{r}b0 r{r}b1 out{r} vdut{r} 0 qclk_div\n"
        text += f"Cload{r} out{r} 0 {OUT_LOAD:.3e}\n"
    return text


def probe_deck(env, probes, stem):
    """One ngspice run over a list of probes (each a per-ratio frequency tuple); probe k writes
    {stem}_{k}.txt. The first probe's frequencies are in the netlist; later ones are set by
    alterparam and reset."""
    text = "qclk divider bench\n" + probe_circuit(env, probes[0])
    text += ".option method=trap\n"
    text += ".control\n" + spice.control_header()
    cols = " ".join([f"v(clk{r}) v(out{r}) i(vdut{r})" for r in RATIOS])
    for k, freqs in enumerate(probes):
        if k:
            text += "".join(f"alterparam fclk{r}={freqs[r]:.6e}\n" for r in RATIOS)
            text += "reset\n"
        step = 1.0 / max(freqs) / STEPS_PER_CYCLE
        stop = RUN_CYCLES / min(freqs)
        text += f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
        text += f"wrdata {stem}_{k}.txt {cols}\n"
        text += "destroy all\n"
    text += ".endc\n.end\n"
    return text


def judge(data, r, f, vdd):
    """(divides right, number of out rises) for ratio r at input frequency f."""
    t = data["time"]
    rises = wave.crossings(t, data[f"v(out{r})"], vdd / 2, "rise")
    if rises.size < MIN_RISES:
        return False, rises.size
    periods = np.diff(rises[-(CHECK_PERIODS + 1):]) * f
    return bool(np.all(np.abs(periods - (4 + r)) < TOLERANCE)), rises.size


def run_probes(env, probes, stem):
    """Run probes; return a list of (per-ratio pass list, per-ratio rise counts, data)."""
    names = [f"{stem}_{k}.txt" for k in range(len(probes))]
    spice.run(probe_deck(env, probes, stem), env["dir"], stem, expect=names)
    out = []
    for name, freqs in zip(names, probes):
        data = spice.read_wrdata(env["dir"] / name)
        if data["time"][-1] < 0.99 * RUN_CYCLES / min(freqs):
            raise spice.SimulationError(f"{name}: the run stopped early")
        res = [judge(data, r, freqs[r], env["vdd"]) for r in RATIOS]
        out.append(([p for p, _ in res], [n for _, n in res], data))
    return out


def power_and_delay(data, r, f, vdd):
    """Supply power (W) over the last CHECK_PERIODS output periods, and clk -> out delay (s)."""
    t = data["time"]
    rises = wave.crossings(t, data[f"v(out{r})"], vdd / 2, "rise")
    t0, t1 = rises[-(CHECK_PERIODS + 1)], rises[-1]
    # Vdut runs from vdd (+) to the divider's supply pin: its current is what the divider draws
    power = wave.mean_power(t, data[f"i(vdut{r})"], vdd, t0, t1)
    clk = wave.crossings(t, data[f"v(clk{r})"], vdd / 2, "rise")
    delays = []
    for e in rises[-CHECK_PERIODS:]:
        before = clk[clk < e]
        if before.size == 0:
            raise wave.MeasurementError("no clk edge before an out edge")
        delays.append(e - before[-1])
    return power, max(delays)


def ring_fmax(env):
    """The ring's highest frequency, from the ring bench's own operating point and run."""
    import ring  # noqa: E402  (benches/ring.py)
    f = ring.run_point(env, 7, env["vdd"], env["vdd"] - ring.VCTRL_MIN, 1.5e9,
                       "div_ring_fmax")[0]
    return f


RING_CELLS = ("qclk_ring", "qclk_bias")
CONVERTERS = ("qclk_d2s", "qclk_d2s_i", "qclk_d2s_fb", "qclk_d2s_dum")   # as qclk_core wires them


def has_ring(env):
    """True when the netlist holds the ring, the bias and the four converters that the ring
    bench's circuit wires; False when it holds none of them. Part of them fails: the margin
    would be left out silently."""
    text = open(env["netlist"]).read().lower()
    have = {c: f".subckt {c} " in text for c in RING_CELLS + CONVERTERS}
    if all(have.values()):
        return True
    if not any(have.values()):
        return False
    raise spice.SimulationError("the netlist holds " + ", ".join(c for c in have if have[c])
                                + " but not " + ", ".join(c for c in have if not have[c]))


def main():
    env = spice.corner_env()
    vdd = env["vdd"]
    passed = {r: [] for r in RATIOS}       # grid results, in grid order
    any_edges = False
    power = delay = None
    k = 0
    while k < len(GRID_HZ):
        chunk = GRID_HZ[k:k + (CHUNK if k == 0 else 1)]
        results = run_probes(env, [tuple([f] * len(RATIOS)) for f in chunk], f"div_grid{k}")
        for f, (ok, counts, data) in zip(chunk, results):
            any_edges |= any(n > 0 for n in counts)
            for r in RATIOS:
                passed[r].append(ok[r])
            if f == F_POWER and all(ok):
                pd = [power_and_delay(data, r, f, vdd) for r in RATIOS]
                power = max(p for p, _ in pd)
                delay = max(d for _, d in pd)
        k += len(chunk)
        if all(not all(passed[r]) for r in RATIOS):
            break
    if not any_edges:
        raise wave.MeasurementError("no divider gave a single output edge")

    # brackets: last pass below the first failure, and that failure
    lo, hi = {}, {}
    for r in RATIOS:
        first_fail = next((j for j, ok in enumerate(passed[r]) if not ok), None)
        if first_fail is None:
            lo[r], hi[r] = GRID_HZ[len(passed[r]) - 1], None
            print(f"note: N={4 + r} divides right over the whole grid; its figure is a lower "
                  "bound", flush=True)
        elif first_fail == 0:
            lo[r], hi[r] = 0.0, None
        else:
            lo[r], hi[r] = GRID_HZ[first_fail - 1], GRID_HZ[first_fail]
    for step in range(BISECT_STEPS):
        open_r = [r for r in RATIOS if hi[r] is not None]
        if not open_r:
            break
        mids = {r: math.sqrt(lo[r] * hi[r]) if r in open_r else None for r in RATIOS}
        # a ratio with no bracket runs at its last passing frequency (or the grid's lowest)
        freqs = tuple(mids[r] if mids[r] else (lo[r] or GRID_HZ[0]) for r in RATIOS)
        (ok, _, _), = run_probes(env, [freqs], f"div_bisect{step}")
        for r in open_r:
            if ok[r]:
                lo[r] = mids[r]
            else:
                hi[r] = mids[r]

    for r in RATIOS:
        spice.figure(f"fmax_n{4 + r}_mhz", lo[r] / 1e6)
    spice.figure("fmax_all_mhz", min(lo.values()) / 1e6)
    if power is None:
        print("note: not every ratio divides right at 700 MHz: no power or delay figure",
              flush=True)
    else:
        spice.figure("power_700_uw", power * 1e6)
        spice.figure("delay_700_ps", delay * 1e12)
    if has_ring(env):
        fring = ring_fmax(env)
        spice.figure("ring_fmax_mhz", fring / 1e6)
        spice.figure("margin_pct", 100.0 * (min(lo.values()) / fring - 1.0))
    else:
        print("note: the netlist holds no qclk_ring, qclk_bias or converters: no margin_pct",
              flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError) as exc:
        print(f"div bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
