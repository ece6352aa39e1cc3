# CI's time and the sign-off's CPU (project bounds; attempts 1 to 5)

The project's bounds: the whole `.ci/run` under 100 minutes on 8 cores (CI's hard limit is 120),
the sign-off's CPU time under 650 minutes, and CI's aim of 30 minutes. What `.ci/run` runs: the
tests (under a minute), then `signoff run signoff/qclk.toml`: the spec group (45 runs: bench
ring, div and model at three corners, bench quad's 22 runs, bench det's 6, bench loop's 6, the
logic and the reset test), then the three circuit faults (bench logic, div at three corners and
model at three corners, two runs at a time each).

## Where the CPU goes

The clean-clone `.ci/run` of b162ab5 (empty HOME, the machine idle but for it, `signoff run
-j 8`, started 2026-12-21 21:57 UTC), each run's wall time from its run folder (first tool
started to last tool ended; with at most 8 runs on 8 cores this is about its CPU time):

| bench | runs | minutes each | sum (minutes) |
|---|---:|---:|---:|
| loop (closed loop of 2.0-2.4 us at 25 ps, 771 MOS) | 6 | 51-71 | 355 |
| quad (bench det's measurement, then the output path's calibration) | 22 | 12-16 | 298 |
| det | 6 | 8-12 | 59 |
| ring, div, model (three corners each), logic | 10 | 3-6 | 50 |
| faults (logic; div and model at three corners), from the same benches' runs above | 3 | | about 33 |
| in all | | | about 796 |

The spec group ended after 6649 s; the faults were still running 8 minutes later, when the run
was stopped, so its whole time and CPU were not measured. The landing run of that stop's
submission passed in 5918 s on the landing machine.

What sets the floor:
- Bench loop runs `analog/qclk_core.spice` whole, as its rows ask (the whole loop; the power of
  every block). A time point of its first-edge deck (tt, 700 MHz, 15 ns, the b162ab5 run's own
  deck) cost 26.5 ms at a load of 3 (2844 Newton iterations for 617 points); in scratch copies
  of that deck without the three idle comparators 20 ms, without the idle detector block and
  comparators 13.4 ms (the iterations stay within 2 %: the cost is the devices' evaluation, not
  convergence). Those blocks are the IP's and stay in (they are idle in lock, static, and cost
  their evaluation at every iteration).
- The loop's cost a point is not the circuits' change since the clean-clone run of 2fc1f30
  (14-19 ms a point then): the same first-edge deck with 2fc1f30's analog/ files took 21.7 s
  (4119 equations) against 24.0 s (4405 equations) for the present ones, run side by side at a
  load of about 10 (2026-12-22 01:50 UTC). The machine's own speed moves between runs: the
  loop_cost table's closed-loop slice of 2026-12-19 (slice D, 4353 equations) cost 27 ms a point at
a load of 1-3, about what today's deck costs at a load of 3.
- With the loop's 355 minutes, ring, div, model and logic (50) and the faults (33), 650 minutes
  leave about 210 for bench quad's 22 runs and bench det's 6: about 7 minutes a quad run at a
  full machine, against 12-16 now (8.5 minutes of one core alone at a load of 4 to 6).

## Attempt 1: every run at once

The clean-clone `.ci/run` of 6847a16 with `signoff run -j 48` (2026-12-21 from 20:35 UTC): 45
runs on 8 cores at a load of 40-44. Stopped after 80 minutes on course for over 120: bench det's
measurement inside bench quad cost twice its time alone (docs/failures/ci-oversubscription.md).

## Attempt 2: no more runs than cores

`.ci/run` runs `signoff run -j 8`. The clean-clone run of b162ab5 (above): bench quad's runs 12-14
minutes each, the spec group 6649 s, the whole run over 100 minutes here; about 796 minutes of
one core. Kept: it is the fastest of the three orders tried.

## Attempt 3: bench det's measurement in fewer comparator clocks

balance() (qclk_decks/detdeck.py) is more than half of a bench quad run (docs/tables/quad_cost.md):
ten comparator clocks of 80 ns. Two shorter schedules were run with `signoff sim
signoff/qclk.toml det --corner C --at fout_mhz=700 --samples 0` on the working tree of 530e594
with only the CLOCKS_* constants changed (2026-12-22 01:45-02:05 UTC, beside make quad-beyond's
six runs), against make det-pvt's runs of the ten-clock schedule (docs/tables/det.md):

| schedule | corner | I b0 / b1 (%) | I mean - 50 (%) | Q mean - 50 (%) | quad mean - 90 (deg) | I threshold bracket (mV) |
|---|---|---|---:|---:|---:|---:|
| ten clocks (det-pvt) | tt | 49.421 / 50.670 | +0.045 | -0.043 | +0.175 | 2.22 |
| seven clocks (one unmoved) | tt | 49.451 / 50.625 | +0.038 | -0.017 | +0.168 | 5.63 |
| ten clocks (det-pvt) | ss | 49.118 / 51.459 | +0.288 | +0.261 | +0.222 | 4.16 |
| seven clocks (one unmoved) | ss | 47.062 / 53.547 | +0.304 | +0.263 | +0.027 | 156.6 |
| eight clocks (two unmoved) | ss | 49.231 / 51.363 | +0.297 | +0.271 | +0.213 | 13.56 |
| ten clocks (det-pvt) | ff | 49.502 / 50.072 | -0.213 | -0.271 | -0.062 | 1.55 |
| eight clocks (two unmoved) | ff | 49.407 / 50.090 | -0.252 | -0.264 | -0.049 | 3.51 |

- Seven clocks failed at ss: with one clock after det_en the detector was still 147 mV from its
  end, every later decision of the duty detectors read 1, and the threshold's bracket stayed
  156 mV wide, which put b0 and b1 2 % off each (their mean held, since the threshold enters
  them with opposite signs).
- Eight clocks held the means within 0.04 % and 0.013 deg at ss and ff, but the brackets were 2 to
  3 times wider and b0, b1 moved by up to 0.1 %: 0.04 % is 40 % of the residual rows' own target
  of 0.1 %, for about 2 of a quad run's 13 minutes (about 40 minutes of the sign-off's CPU).
  Not adopted: the measurement would lose more than the sign-off gains.

## Attempt 4: the KLU solver on the large transient decks

ngspice's default linear solver here is Sparse 1.3; it is also built with KLU. Measured on the
present decks (2026-12-22 07:42-08:28 UTC, the working tree of 037564d with only the option
changed; figures from each run's `rusage all`):

- Bench loop's first-edge deck (tt, 700 MHz, 15 ns, 4405 equations), three copies under each
  solver at once with two other runs beside them: KLU 15.8-16.8 s of analysis against
  22.2-23.8 s; matrix factor 1.3-1.4 s against 3.8-4.1 s, solve 0.45 s against 1.7 s; iterations
  2855 against 2844. The earlier slice of loop_cost.md (29.8 s under KLU, 2026-12-19) was one
  run at a load of 5 to 8 with no copy under Sparse beside it.
- `signoff sim signoff/qclk.toml loop --corner tt --at fout_mhz=700`: the closed loop (2.203 us,
  91 903 time points) took 2304 s, of which matrix factor 198 s and solve 65 s, against 2646 s
  with factor 436 s and solve 194 s in the clean-clone run of 1e18932 (2.212 us, 92 190 points,
  a load of 8); the device load took 1819 s against 1835 s. Locked; the offset moved 3.33 ps
  peak to peak in the window (1.83 ps there), the static offset 21.03 ps (21.06), the frequency
  error -1.47 ppm (-1.21), the spur -51.57 dBc (-51.56).
- Bench quad at tt, 700 MHz without mismatch: the output path's session's factor 25.5 s and solve
  8.1 s against 55.8 s and 20.8 s in that run; the figures after trim equal to it but for the
  quadrature error, 0.140525 against 0.140537 deg (before trim within 1e-4 deg). Bench det's deck (1520 equations) gains little:
  factor 56.0 s and solve 18.1 s against 58.9 s and 21.7 s, its figures equal but for the supply
  current's last digit (790.266 against 790.265 uA).
- A ring started from its `.ic` leaves the unstable start on round-off, which the two solvers
  round differently: on the first-edge deck the feedback clock's first crossing came at 2.05 ns
  under KLU and at 4.87 ns under Sparse. Bench loop places the reference on the edge of its own
  run, so the start's phase error stays the bench's (1.404 ns against 1.403 ns).

Adopted (qclk_decks/decks.py, TRAN_OPTIONS): benches loop, quad and det and the studies on the
output path's deck run their transients under KLU. Not on a `.noise` deck: KLU breaks `.noise`
here, and qclk_decks/jitter.py asks for Sparse there. Benches ring, div and model are unchanged
and were not tried under KLU (with the logic 50.9 minutes of the 686 minutes of runs in the
clean-clone run of 1e18932, the faults on div and model 19.7 more).

## The clean-clone run of 1e18932

`.ci/run` on a clean clone of 1e18932 (bench and circuits as b162ab5's; empty HOME, the
project's ../shared beside it, the machine to itself, 2026-12-22 03:35-05:17 UTC): 102.2 minutes
in all, tests 326 passed in 43 s, `signoff run -j 8` 6081 s of wall (spec group 5502 s, faults
578 s), 662.2 minutes of user CPU and 3.5 of system CPU; SIGNOFF OPEN, every failure on
signoff/pending. Sums of the runs' times (scripts/bench_times.py, printed by `.ci/run`):

| bench | runs | wall (min) | sum (min) | longest run (min) |
|---|---:|---:|---:|---:|
| loop | 6 | 57.5 | 285.5 | 56.5 |
| quad | 22 | 43.3 | 259.8 | 15.0 |
| det | 6 | 23.4 | 40.8 | 8.5 |
| ring / div / model / logic | 3 / 3 / 3 / 1 | | 18.2 / 14.9 / 15.1 / 2.7 | |
| faults | 3 | 9.6 | 19.7 (2 runs at a time each) | 4.9 |
| all runs | 55 | | 686.0 | |

The same work as the b162ab5 run took about a seventh less here (686 minutes of runs against
about 796; the loop's six 285.5 against 355): the loops started 35 minutes in (40 in the b162ab5
run), and the machine's speed moves between runs (above). Both bounds are missed by little: 2.2 minutes of 100 and 12 of 650.

## The clean-clone run of 456cc1f (attempt 4 in CI)

`.ci/run` on a clean clone of 456cc1f (the KLU solver on benches loop, quad and det; empty HOME,
../shared beside it, the machine to itself, 2026-12-22 08:30-10:24 UTC): 113.5 minutes in all,
tests 326 passed in 45 s, `signoff run -j 8` 6762 s of wall (spec group 6075 s, faults 685 s),
730.8 minutes of user CPU and 4.3 of system CPU; SIGNOFF OPEN, every failure on signoff/pending,
faults 3 of 3. The figures are those of the run of 1e18932 within their numerical scatter (the
README's table is this run's).

| bench | runs | wall (min) | sum (min) | longest run (min) | the run of 1e18932 (sum) |
|---|---:|---:|---:|---:|---:|
| loop | 6 | 64.7 | 311.2 | 62.6 | 285.5 |
| quad | 22 | 47.8 | 276.4 | 15.7 | 259.8 |
| det | 6 | 29.6 | 51.9 | 9.4 | 40.8 |
| ring / div / model / logic | 3 / 3 / 3 / 1 | | 21.5 / 18.8 / 18.6 / 3.5 | | 18.2 / 14.9 / 15.1 / 2.7 |
| faults | 3 | 11.4 | 24.9 | 6.9 | 19.7 |
| all runs | 55 | | 764.8 | | 686.0 |

The machine was slower than in the run of 1e18932: the benches that did not change took 18-30 %
longer (ring, div, model, logic, the faults), and the loop's device evaluation, the same work
under either solver, 13 784 s against 11 260 s over its six closed loops (+22 %). What KLU took
off: the six closed loops' matrix factor and solve 1920 s against 3719 s (30 minutes of the
loop's 311), and about 45 s of each quad run's output path. Set against the machine's own
slowing, the loop's and quad's sums are about 12 % below what Sparse would have cost in this run;
the loops started 40-48 minutes in, and the spec group ended with the last of them.

## Attempt 5: bench det's measurement at a fraction of its cost, and its six runs out of the sign-off

What changed (with the balance points that the IP's own detectors agree with,
docs/failures/det-balance-stimulus-edges.md): bench det's measurement takes its balance points as
the detectors' readings at their drivers' inputs, in four comparator clocks in place of ten, on
sine sources whose deck has no breakpoints; the output path decides on the first cycle where a
reading has clearly crossed its balance point and settles the figures after trim together;
bench det's own six runs leave the sign-off (the settling rows read bench quad's six runs
without mismatch; make det-pvt keeps them). Side by side on one machine (docs/tables/quad_cost.md,
both started at 2026-12-22 16:47 UTC): bench quad at tt, 700 MHz took 118.1 s of CPU against
200.0 (59 %), 29 804 time points against 67 893 (44 %) and 142 347 Newton iterations against
304 562 (47 %). Over the sign-off that takes about two fifths off quad's 22 runs and all of
bench det's six: on the run of 456cc1f's figures, about 110 of quad's 276 minutes and det's 52,
some 160 of the 765 minutes of all runs.

## The clean-clone run of a671599 (attempt 5 in CI)

`.ci/run` on a clean clone of a671599 (empty HOME and no other environment than PATH and the
kit's and tools' variables, ../shared beside it, the machine to itself, 2026-12-22 17:02-17:30
UTC): 28.3 minutes in all (1697 s), tests 355 passed in 23 s, `signoff run -j 8` 1672 s of wall
(spec group 22.6 minutes, faults 5.3), 186.5 minutes of user CPU and 2.5 of system CPU; SIGNOFF
OPEN, every failure on signoff/pending, faults 3 of 3, lock PASS. The README's table is this
run's. scripts/bench_times.py now prints each bench's ngspice counts beside its times:

| bench | runs | wall (min) | sum (min) | longest run (min) | time points (M) | iterations (M) | the run of 456cc1f (sum, min) |
|---|---:|---:|---:|---:|---:|---:|---:|
| loop | 6 | 18.2 | 91.8 | 18.2 | 0.690 | 3.235 | 311.2 |
| quad | 22 | 15.4 | 57.5 | 3.2 | 0.748 | 3.375 | 276.4 |
| det | - | - | - | - | - | - | 51.9 |
| ring / div / model / logic | 3 / 3 / 3 / 1 | | 8.8 / 6.2 / 7.7 / 1.3 | | 0.352 / 0.066 / 0.209 / - | 1.274 / 0.235 / 0.814 / - | 21.5 / 18.8 / 18.6 / 3.5 |
| faults | 3 | 5.3 | 10.6 | 5.3 | 0.265 | 1.041 | 24.9 |
| all runs | 49 | | 199.9 | | | | 764.8 |

The machine was fast that day: the benches not changed since the run of 456cc1f took 2.3 to
3.4 times less (ring 2.4, div 3.0, model 2.4, logic 2.7, faults 2.3, loop 3.4), so the run's
own times say little of a slow day; the counts do. Bench quad's 22 runs took 0.748 M time points
and 3.375 M iterations, where the bench before took about 68 000 points and 305 000 iterations a
run at tt, 700 MHz (docs/tables/quad_cost.md): about 1.5 M and 6.7 M over its 22 runs. On the
machine of the run of 456cc1f, scaling each bench of that run by this change (quad by the 59 %
of its CPU that the side-by-side run measured, bench det's six runs gone, the rest as they were)
gives about 560 minutes of runs, some 70 minutes over 8 cores, with the loop's runs (63 minutes
there, the longest) starting first: about 75-85 minutes for the whole `.ci/run` (an estimate from
that run's figures, not a run).

## Where this stands

ci_time stays on signoff/pending. On a fast machine the whole `.ci/run` of a671599 took 28.3
minutes and 187 minutes of CPU: within CI's aim of 30 minutes and the project's bounds. On a
slow day, like that of the run of 456cc1f, the same work is estimated at 75-85 minutes and about
560 minutes of CPU (above): within the project's bounds of 100 and 650, not yet shown within
the 80 minutes that a slow host's run should keep. The loop's six closed loops (311 of those
560 minutes there) are now most of it; the output path's calibration in bench quad is 0.75 M
time points over its 22 runs.

## The clean-clone run of 54e77ae: the drawn ring in every bench

`.ci/run` on a clean clone of 54e77ae (empty HOME, ../shared beside it, the machine to itself,
2026-12-22 21:19-21:58 UTC): 39.5 minutes in all; tests 387 passed in 21 s; `make layout`;
`signoff run -j 8 signoff/qclk.toml` 2201 s of wall (spec group 28.6 minutes, faults 8.0) and
234.8 minutes of user CPU, SIGNOFF OPEN with every failure on signoff/pending, faults 3 of 3;
then `signoff run -j 8 signoff/qclk_ring.toml` (the drawn ring's DRC, LVS, extraction, bench
ringcell at three corners and the layout fault) 108 s of wall and 4.6 minutes of CPU, SIGNOFF
PASS. What changed since the run of a671599 besides the layout: the bias (a MIM on vbn, after
which bench ring waits longer for the bias to settle: its SETTLE_MIN 10 to 40 ns and VSUP_SETTLE
25 to 60 ns), the bands (6 + 2, 4, 8 replica units) and the pump table. scripts/bench_times.py's
figures of the two runs, side by side (each run one core; points and iterations are ngspice's
counts, the same on any host):

| bench | runs | sum (min), a671599 | sum (min), 54e77ae | longest (min), a671599 / 54e77ae | time points (M), a671599 / 54e77ae | iterations (M), a671599 / 54e77ae |
|---|---:|---:|---:|---:|---:|---:|
| loop | 6 | 91.8 | 103.6 | 18.2 / 21.9 | 0.690 / 0.691 | 3.235 / 3.196 |
| quad | 22 | 57.5 | 71.2 | 3.2 / 3.9 | 0.748 / 0.748 | 3.375 / 3.372 |
| ring | 3 | 8.8 | 23.4 | - / 9.2 | 0.352 / 0.497 | 1.274 / 1.835 |
| div | 3 | 6.2 | 6.4 | - / 2.4 | 0.066 / 0.070 | 0.235 / 0.250 |
| model | 3 | 7.7 | 11.8 | - / 4.0 | 0.209 / 0.218 | 0.814 / 0.828 |
| logic | 1 | 1.3 | 1.2 | - | - | - |
| faults | 3 | 10.6 | 13.8 | 5.3 / 8.0 | 0.265 / 0.280 | 1.041 / 1.072 |
| all runs | | 199.9 | 252.0 | | 2.330 / 2.504 | 9.974 / 10.553 |

What the drawn ring costs:
- **Counts.** Over every bench but bench ring the time points rose 1.5 % (1.978 to 2.007 M) and
  the Newton iterations 0.2 % (8.700 to 8.718 M): within the 5 % that the drawn ring may add.
  With bench ring the sign-off's counts rose 7.5 % and 5.8 %, which is over it; bench ring's own
  41 % and 44 % come from its longer settling for the compensated bias (above), which the MIM
  on vbn needs at the slow end of the range (docs/failures/bias-mim-settling.md), not from the
  layout.
- **Devices.** The extracted ring is 144 MOS instances (112 fingers and 32 dummies, each drawn
  finger its own instance, against the schematic's 28 with m) and 98 capacitors, so the core's
  771 MOS instances became 887 (+15 %). ngspice's cost follows the instances, so each time
  point costs more: bench loop's six runs took 13 % more CPU and bench quad's 22 runs 24 % more
  at the same counts, and the whole sign-off 26 % more CPU (252.0 against 199.9 minutes of
  runs) and 32 % more wall (2201 against 1672 s), with the longest loop run (ff, 400 MHz) at
  21.9 minutes.
- **A slow day.** Scaled to the machine of the run of 456cc1f as attempt 5 did (its runs 2.3 to
  3.4 times slower), this run's 252 minutes of runs become about 700 minutes and its 39.5
  minutes about 95-110 minutes: an estimate from this run's figures, not a run, over the
  project's bounds of 650 minutes and 100 minutes and over the 80 minutes that a slow host's run
  should keep, though within CI's 120. Not attempted yet: fewer extracted instances (the tail
  as 8 fingers of 2.2 um with the bias's units of the same finger, 32 instances fewer; the
  dummies are kept, as the silicon needs them), and a shorter settling for bench ring.

## The clean-clone run of d0ae0c9: the logic's flow and its repairs

The clean-clone `.ci/run` of d0ae0c9 (empty HOME, the machine to itself, 2026-12-23 01:00-01:47
UTC, 47.1 minutes): tests 412 passed in 23 s; `signoff run -j 8 signoff/qclk.toml` 2708 s of
wall and 276 minutes of user CPU, SIGNOFF OPEN with every failure on signoff/pending; then
`signoff run -j 8 signoff/qclk_ring.toml` 94 s, SIGNOFF PASS. What changed since the run of
54e77ae: the logic (the reference monitor and the other repairs; bench logic 26 cases), a new
bench, flow (the logic's place and route on the stock OpenROAD flow, one thread), and a fourth
fault in the logic; no circuit. scripts/bench_times.py's figures of the two runs, side by side:

| bench | runs | sum (min), 54e77ae | sum (min), d0ae0c9 | time points (M), 54e77ae / d0ae0c9 | iterations (M), 54e77ae / d0ae0c9 |
|---|---:|---:|---:|---:|---:|
| loop | 6 | 103.6 | 131.8 | 0.691 / 0.691 | 3.196 / 3.196 |
| quad | 22 | 71.2 | 78.5 | 0.748 / 0.748 | 3.372 / 3.372 |
| ring | 3 | 23.4 | 25.1 | 0.497 / 0.497 | 1.835 / 1.835 |
| div | 3 | 6.4 | 6.7 | 0.070 / 0.070 | 0.250 / 0.250 |
| model | 3 | 11.8 | 10.1 | 0.218 / 0.218 | 0.828 / 0.828 |
| logic | 1 | 1.2 | 1.4 | - | - |
| flow | 1 | - | 8.2 | - | - |
| faults | 3 / 4 | 13.8 | 12.7 | 0.280 / 0.280 | 1.072 / 1.072 |
| all runs | | 252.0 | 292.6 | 2.504 / 2.504 | 10.553 / 10.553 |

- **Counts.** Every ngspice count is the same in the two runs: the circuits and benches did not
  change. The runs took longer on this day's host: bench loop's six 27 % longer (131.8 against
  103.6 minutes) at the same time points and iterations, bench quad's 10 %.
- **The flow.** Bench flow took 8.2 minutes of one core (its own count: 493.6 s of wall, 493.9 s
  of CPU), 2.8 % of the runs' 292.6 minutes, inside the twentieth that it may take; bench logic
  1.4 minutes for 26 cases (23 before), the new fault (refmon_hold_unwired: bench logic on the
  planted copy) 1.3.
- **Wall.** The sign-off's wall rose from 2201 to 2708 s: its spec group took 2313 s and its
  four faults 394 s after it; the longest loop run took 26.3 minutes against 21.9. How much of
  the rise is the host's day and how much the added runs was not measured apart (the two runs
  were not made side by side).
- **A slow day.** The work added to 54e77ae's is about 9.7 minutes of one core (the flow 8.2,
  the new fault 1.3, bench logic's new cases 0.2); on the slow day
  of the run of 456cc1f, scaled as above, that is about 27 minutes more of CPU, about 730 in all,
  and the wall of 95-110 minutes estimated for 54e77ae's work grows by what the added runs put
  on the tail: they run beside the loops on the cores that the loops leave, so about 100-115
  minutes. An estimate from the two runs' figures, not a run: over the project's bounds of 650
  minutes and 100 minutes and over the 80 minutes that a slow host's run should keep, within
  CI's 120. ci_time stays on signoff/pending.

## The clean-clone run of 545688e: the same work on a slow day

The clean-clone `.ci/run` of 545688e (bench flow's latency lines added to d0ae0c9's work; empty
HOME, none of this project's other runs on the machine, 2026-12-23 02:04-03:26 UTC): 82.2
minutes. Tests 415 passed in 21 s; `signoff run -j 8 signoff/qclk.toml` 4807 s of wall and 284
minutes of user CPU (its spec group 4339 s, its four faults 468 s), SIGNOFF OPEN with every
failure on signoff/pending; `signoff run -j 8 signoff/qclk_ring.toml` 100 s, SIGNOFF PASS.
Against the run of d0ae0c9, an hour before it on the same machine: the same ngspice counts in
every bench, and 3 % more user CPU (284 against 276 minutes), but 1.9 times its runs' wall
(559.5 minutes of runs against 292.6: bench loop 173.4 against 131.8, quad 217.1 against 78.5,
ring 89.3 against 25.1, flow 9.6 against 8.2). Each run had about half a core, with the same
processes as before (bench quad's 22 runs each hold two ngspice processes at once, its balance
points and its calibration, in both runs): what took the other half lay outside this run and
was not measured.
So this is a slow day measured, not estimated: 82.2 minutes for the whole `.ci/run`, over the
80 minutes a slow host's run should keep and within CI's 120. Bench flow took 571.9 s of CPU,
3.4 % of the sign-off's 284 minutes.

## The clean-clone run of bfa50e1: the house moved, the datasheet's work

The clean-clone `.ci/run` of bfa50e1 (the benches that signoff runs in benches/, the studies in
studies/, the shared decks in qclk_decks/, the calibration's search in qclk_model/; the cold
start's timeline written beside bench model's figures; empty HOME, none of this project's other
runs on the machine, 2026-12-23 07:07-08:01 UTC): 53.9 minutes. Tests 454 passed in 30 s;
`signoff run -j 8 signoff/qclk.toml` 3092 s of wall and 360 minutes of user CPU (its spec group
44.2 minutes, its four faults 7.3), SIGNOFF OPEN with every failure on signoff/pending; `signoff
run -j 8 signoff/qclk_ring.toml` 109 s, SIGNOFF PASS. `make release` ran the same sign-off on a
clean clone of d797c2b, before the moves, an hour before it on the same machine (05:55-06:45
UTC, 49 minutes, with other work of this project beside it). scripts/bench_times.py's figures of
the two, side by side:

| bench | runs | sum (min), d797c2b (make release) | sum (min), bfa50e1 | longest (min), d797c2b / bfa50e1 | time points (M), both | iterations (M), both |
|---|---:|---:|---:|---:|---:|---:|
| loop | 6 | 145.8 | 188.6 | 28.5 / 36.5 | 0.691 | 3.196 |
| quad | 22 | 77.9 | 89.7 | 4.3 / 5.2 | 0.748 | 3.372 |
| ring | 3 | 36.7 | 30.6 | 18.1 / 12.9 | 0.497 | 1.835 |
| div | 3 | 7.3 | 9.3 | 2.8 / 3.2 | 0.070 | 0.250 |
| model | 3 | 11.4 | 12.2 | 3.9 / 4.3 | 0.218 | 0.828 |
| logic | 1 | 1.6 | 1.6 | - | - | - |
| flow | 1 | 16.2 | 12.5 | - | - | - |
| faults | 4 | 16.3 | 14.3 | 8.6 / 7.3 | 0.280 | 1.072 |
| all runs | | 336.5 | 379.1 | | 2.504 | 10.553 |

Every bench's ngspice time points and Newton iterations are the same in both, and the same as in
the clean-clone runs of 54e77ae and 545688e (bench ringcell of signoff/qclk_ring.toml: 0.069 M
points and 0.265 M iterations in both): the moves changed no deck. The times differ by the
machine's load, not by the work: 53.9 minutes, over CI's aim of 30 and within the 80 a slow
host's run should keep; a slow day (the run of 545688e) took 82.2.

## The clean-clone run of 979155e: the tails and the bias sized for flicker

The clean-clone `.ci/run` of 979155e (the ring's tails, the replica's and the vbp buffer's of
3.3/0.9, the replica and the amplifier eight times wider, the ring's tail drawn in four rows,
bench loop's preset runs 36 ns; empty HOME, none of this project's other runs on the machine,
2026-12-23 11:15-11:51 UTC): 36.4 minutes. Tests 481 passed in 21 s; `signoff run -j 8
signoff/qclk.toml` 1859 s of wall and 197 minutes of user CPU (its spec group 24.2 minutes, its
four faults 6.7), SIGNOFF OPEN with every failure on signoff/pending; `signoff run -j 8
signoff/qclk_ring.toml` 94 s, SIGNOFF PASS. scripts/bench_times.py's figures beside those of the
clean-clone run of bfa50e1:

| bench | runs | sum (min), bfa50e1 / 979155e | longest (min), bfa50e1 / 979155e | time points (M), bfa50e1 / 979155e | iterations (M), bfa50e1 / 979155e |
|---|---:|---:|---:|---:|---:|
| loop | 6 | 188.6 / 80.4 | 36.5 / 16.2 | 0.691 / 0.674 | 3.196 / 3.103 |
| quad | 22 | 89.7 / 56.1 | 5.2 / 3.2 | 0.748 / 0.777 | 3.372 / 3.480 |
| ring | 3 | 30.6 / 20.9 | 12.9 / 9.0 | 0.497 / 0.485 | 1.835 / 1.762 |
| div | 3 | 9.3 / 5.6 | 3.2 / 2.1 | 0.070 / 0.070 | 0.250 / 0.249 |
| model | 3 | 12.2 / 10.3 | 4.3 / 3.5 | 0.218 / 0.233 | 0.828 / 0.876 |
| logic | 1 | 1.6 / 1.3 | - | - | - |
| flow | 1 | 12.5 / 7.6 | - | - | - |
| faults | 4 | 14.3 / 12.6 | 7.3 / 6.7 | 0.280 / 0.295 | 1.072 / 1.119 |
| all runs | | 379.1 / 212.8 | | 2.504 / 2.534 | 10.553 / 10.589 |

Bench ringcell of signoff/qclk_ring.toml: 0.069 / 0.082 M points and 0.265 / 0.314 M iterations.

The counts moved by the circuit: bench loop's six runs 2.9 % fewer iterations (at 400 MHz the
model's settling from the preset, which sets the run's length, is shorter, 0.83 against 1.11 us
at tt, the loop being wider; at 700 MHz it is a little longer, 0.94 against 0.89 us), bench
quad's 3.2 % more and bench model's 5.8 % more (not analysed run by run), in all 0.3 % more
iterations and 1.2 % more time points. The extracted ring holds 168 MOS instances (56 of them
the shorted dummies of the four tail rows) against 152. The times fell far more than the counts
moved: this host ran the same kind of work at about half of bfa50e1's CPU time a count, so the
36.4 minutes are a fast day's figure, and the comparison of cost is the counts'. The aim of 30
minutes is still missed.
