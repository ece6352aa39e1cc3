# Where a run of bench quad spends its time

Schematic transistors, ngspice 45, one thread a run, the sign-off's `.spiceinit`. Times are of
one core and rise with the machine's load (a time point of the loop's deck cost 1.7 times as much
at a load of 6 to 7 as at 1 to 3: docs/tables/loop_cost.md). The bench's history, with the cost
of the earlier bench that preset the detectors through switches (30-65 minutes of one core a
run), is in docs/failures/quad-bench-cost.md.

## One run, stage by stage

Run: `signoff sim signoff/qclk.toml quad --corner tt --at fout_mhz=700 --samples 0` in a checkout
of e1b4f0c, 2026-12-21 19:10-19:19 UTC, load 4 to 6 on 8 cores (three runs of bench trim_sweep and
one of bench det beside it). The bench prints each stage's end in its command.log (`note:`
lines, wall seconds from its start); ngspice's counts are `rusage all` at the end of each session.

| stage | session | simulated | wall at its end (s) | stage (s) | time points (rejected) | iterations | equations |
|---|---|---:|---:|---:|---:|---:|---:|
| 1. the detectors' balance points (benches/det.py, balance(): ten comparator clocks) | det_balance | 0.81 us | 282 | 282 | 54 602 (11) | 242 239 | 1 520 |
| 2. the output path held at 700 MHz (secant steps on vctrl) | quad | 35.0 ns | 314 | 32 | | | |
| 3.-4. before trim and the calibration's 36 decisions | quad | 186 ns | 487 | 173 | | | |
| 5. after trim (det_en low, the comparators idle, settled, 6 cycles) | quad | 33 ns | 512 | 25 | | | |
| stages 2-5 | quad | 253.6 ns | | 230 | 13 291 (72) | 61 434 | 3 341 |
| the whole run (`time`: 8 min 31 s of user CPU) | | | 512 | | | | |

What it shows:
- Bench det's measurement is more than half of a run: the detectors' slow mode (25 ns at tt, 35
  ns at ss) needs the logic's comparator clock of 80 ns for each of its ten clocks, at a 19.8 ps
  step that divides the 700 MHz period; its deck (the detector block, the stimulus's output
  stages and I's and Q's loads) costs 5.1 ms a time point against 17 ms for the whole output
  path.
- The calibration's 36 decisions take 2.6 cycles of I on average (4 at most: settle_cycles_mean,
  settle_cycles_max): 5.2 ns of simulated time and 4.8 s of one core a decision.
- At 400 MHz a cycle is 2.5 ns, so the calibration's simulated time grows with the period
  (docs/tables/quad_pvt.md gives both frequencies' runs).

The runs of the sign-off's own points (make quad-samples and make quad-pvt) give each run's
simulated time, time points and wall time in docs/tables/quad_samples.md and quad_pvt.md; the
clean-clone `.ci/run`'s times for every bench are in the README.
