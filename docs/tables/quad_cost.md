# Where a run of bench quad spends its time

Schematic transistors, ngspice 45, one thread a run, the sign-off's `.spiceinit`. Times are of
one core and rise with the machine's load (a time point of the loop's deck cost 1.7 times as much
at a load of 6 to 7 as at 1 to 3: docs/tables/loop_cost.md). The bench's history, with the cost
of the earlier bench that preset the detectors through switches (30-65 minutes of one core a
run), is in docs/failures/quad-bench-cost.md.

## One run, stage by stage: the bench before and this one, side by side

Runs: `signoff sim signoff/qclk.toml quad --corner tt --at fout_mhz=700 --samples 0` in a
checkout of d092133 (the bench before: bench det's measurement of ten comparator clocks on pulse
sources, decisions on the output path's duty and spacing) and in a checkout of c0db4cd (this
bench), both started at 2026-12-22 16:47 UTC on a machine that ran nothing else (8 cores, a load
of 2). CPU is `/usr/bin/time`'s user and system time of the whole signoff sim; the bench prints
each stage's end in its command.log (`note:` lines, wall seconds from its start); ngspice's
counts are `rusage all` at the end of each session.

| | the bench before (d092133) | this bench (c0db4cd) | this over the bench before |
|---|---:|---:|---:|
| CPU (user + system, s) | 200.0 | 118.1 | 59 % |
| time points: bench det's measurement + the output path | 54 602 + 13 291 = 67 893 | 18 403 + 11 401 = 29 804 | 44 % |
| Newton iterations (both sessions) | 304 562 | 142 347 | 47 % |
| bench det's measurement: simulated, session (s) | 0.81 us, 124.2 | 0.38 us, 47.4 | |
| the output path: simulated, session (s) | 253.6 ns, 73.4 | 215.0 ns, 67.8 | |
| decisions: cycles of I waited, mean (most) | 2.61 (4) | 2.28 (5) | |

Where it went:
- Bench det's measurement: four comparator clocks in place of ten (the aims rest on the
  detectors' own readings and on the low-pass's step response fitted before the first clock, so
  every decision lands near the threshold), on sine sources, whose deck has no breakpoints: its
  time points follow the 19.84 ps step alone (18 403 for 0.38 us) where the pulse sources' 8
  corners a period had added about a quarter.
- The output path: a decision is taken on the first cycle after a code change where the
  detector's reading has crossed its balance point from the previous decision's by more than
  three times a cycle's scatter (9 of the 36 decisions in this run), the cycles before and after
  trim are four in place of six, and the figures after trim settle together: 215 ns against
  254. Reading each detector at its drivers' inputs costs about 8 measures a cycle of I for the
  detector being read, about 4 s of this run's session beyond its transient.
- At 400 MHz a cycle is 2.5 ns, so the calibration's simulated time grows with the period
  (docs/tables/quad_pvt.md gives both frequencies' runs).

The bench before's history, with the cost of the bench that preset the detectors through
switches (30-65 minutes of one core a run), is in docs/failures/quad-bench-cost.md. The runs of
the sign-off's own points (make quad-samples and make quad-pvt) give each run's simulated time,
time points and wall time in docs/tables/quad_samples.md and quad_pvt.md; the clean-clone
`.ci/run`'s times for every bench are in docs/attempts/ci-time.md.
