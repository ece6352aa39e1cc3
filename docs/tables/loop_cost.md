# Where a run of bench loop spends its time

Schematic transistors, tt, 700 MHz, on this machine (8 cores shared with other jobs; the load
average is given, since the same run took 1.7 times as long at a load of 6 to 7 as at 1 to 3).
ngspice 45, one thread, `rusage all` at the end of each scratch deck. Times are of one core.

## Before: the bench as it stood at commit 12724e1

Run A: `signoff sim signoff/qclk.toml loop --corner tt --at fout_mhz=700`, 2026-12-19 10:09 to
10:19 UTC, stopped in its closed-loop run (load 0.5 to 5). Slices B to E: decks of that bench
run by hand from run A's folder (its header, cells, band 6 and preset 0.95054 V), with
`rusage all` added.

| run | what | simulated | wall (s) | iterations | time points (rejected) | device evaluation / factor / solve (s) |
|---|---|---|---:|---:|---:|---|
| A | open-loop band sweep, 8 runs in one deck, 45 ns each at 13.3 ps | 360 ns | 262 | | | |
| A | two secant runs, 45 ns each at 13.3 ps | 90 ns | 111 | | | |
| A | first-edge run of the closed-loop deck, 25 ns | 25 ns | 66 | | | |
| A | preset and first-edge run together | | 439 (7.3 min) | | | |
| B | one open-loop run (band 6, 45 ns at 13.3 ps; 2187 equations) | 45 ns | 67.5 | 13 807 | 3 383 (0) | 45.2 / 9.4 / 3.3 |
| C | closed-loop slice, 20 ps step, signoff's .spiceinit (4353 equations), load 6 to 7 | 200 ns | 488 | 50 858 | 10 728 (354) | 310 / 92 / 46 |
| D | the same slice without signoff's .spiceinit, load 1 to 3 | 200 ns | 291 | 50 835 | 10 722 (350) | 203 / 35 / 17 |
| E | slice C with `reltol=3e-3` | 200 ns | 418 | 47 804 | 10 242 (0) | 268 / 76 / 36 |

What the slices show:
- The closed loop runs at the 20 ps maximum step nearly everywhere (10 370 accepted points in
  200 ns, 19.3 ps on average) with 4.7 Newton iterations a point; evaluating the kit's
  transistor models takes 64 to 74 % of the time, factoring 12 to 19 %, solving 6 to 9 %, the
  truncation-error control 2 %. Loading the deck takes 5 s with signoff's .spiceinit and 20 s
  without it. A time point costs 27 ms at a load of 1 to 3 (slice D) and 45 ms at a load of 6
  to 7 (slice C).
- A whole 3 us run is about 160 000 points: 73 minutes of one core at the lighter load, 122 at
  the heavier, as the six closed-loop runs of the last clean-clone CI run took (60 to 75
  minutes each). The tools note's figure for this deck (36.5 s for 100 ns) is 2.5 to 4 times
  below what it costs here now.
- The preset (bands and secant) and the first-edge run took 7.3 minutes of run A, a tenth of a
  whole run.
- A looser relative tolerance saves 6 % of the iterations (slice E): too little for a change of
  the simulation's accuracy, so it was not taken (it stands among the settings of
  `make step-study`, which was not run for it here).

## After: the bench as it stands now

Run F: `signoff sim signoff/qclk.toml loop --corner tt --at fout_mhz=700` of the bench as it
stands, in a scratch copy of the project whose circuits were those of commit 12724e1 (the core
with 5-bit trims; the working tree's core was being changed to 6-bit trims and a chop pin at
the time), 2026-12-19 from 10:43:46 UTC, load 4 to 8; pump code 3 (the register table's reset
value then). The bench prints each stage's time in its command.log.

| run | what | simulated | wall (s) | iterations | time points (rejected) | device evaluation / factor / solve (s) |
|---|---|---|---:|---:|---:|---|
| F | open-loop preset: bisection over bands 3, 5, 6, then two secant steps, 30 ns each at 20 ps | 150 ns | 113 | | | |
| F | block parameters: filter (.ac), hold preset, pump currents (DC) | | 4.5 | | | |
| F | block parameters: PFD and pump gain at code 3, two offsets, 70 ns at 4 ps | 70 ns | 25 | | | |
| F | first-edge run of the closed-loop deck, 15 ns | 15 ns | 44 | | | |
| F | preset, parameters and first-edge run together | | 187 (3.1 min) | | | |
| F | closed-loop run, 276 reference cycles at 20 ps (about 138 000 points) | 2.76 us | over 6 300 (still running after 105 minutes of one core at 12:33 UTC, load 7 to 8) | | | |

Run F's closed loop had not finished when this was written: at the load it met (7 to 8, 45 to
50 ms a point) a 2.76 us run costs 1.7 to 1.9 hours of one core, against 2.0 to 2.1 hours for
the 3 us run before; at a load of 1 to 3 (27 ms a point) it would cost about 62 minutes, against
73. The 15 minutes asked for are out of reach of the bench alone (docs/failures/loop-run-cost.md).

The preset now ends within 0.02 % of the wanted frequency at the closed loop's step (699.989 MHz
at 0.95013 V in run F; before, 699.823 MHz at 0.95054 V at 13.3 ps, within the 0.2 % asked then).
The model (qclk_model.sampled, with the parameters run F measured) puts the phase error within
3 ps of its final value 165 reference cycles after the 1.25 ns step (plus the reference buffer's
delay), so the run is 165 + 100 (the row's window) + 10 reference cycles: 2.76 us against 3 us.

By pump code, the same model with run F's parameters (tt, 700 MHz, band 6, its params_loop.json), reference cycles to settle
within 3 ps from the preset start, and (the model's event loop) within 5 ps from a start 40 mV
above the preset:

| code | bandwidth (MHz) | phase margin (deg) | preset start, 3 ps | 40 mV high, 5 ps |
|---:|---:|---:|---:|---:|
| 2 | 2.35 | 61.6 | 162 | 208 |
| 3 | 3.15 | 60.9 | 165 | 227 |
| 4 | 3.93 | 59.4 | 162 | 231 |
| 5 | 4.68 | 57.4 | 158 | 231 |
| 6 | 5.38 | 55.4 | 154 | 230 |
| 8 | 6.64 | 51.5 | 146 | 226 |

No code within the 5 MHz bandwidth row settles more than 7 cycles (70 ns) sooner than code 3:
the tail is the filter's zero (R1 C1 = 400 ns), not the pump.

## The clean-clone run of commit d0469b4, and what changed after it

The whole `.ci/run` of commit d0469b4 on a clean clone (from 12:54 UTC; every run started at
once by `signoff run -j 16`): the preset and the block parameters took 7 to 10 minutes a run
beside the other benches (tt, 700 MHz: preset 416 s, PFD and pump gain 70 s). Its closed-loop
runs started at about 13:05 UTC with lengths of 2.74 us (tt, 400 MHz), 2.31 us (ff, 400 MHz),
3.19 us (ss, 400 MHz) and 3.21 us (ss, 700 MHz); the run of 2.31 us had not ended after 77
minutes, so a time point cost more than 40 ms with six closed-loop runs on the machine.

Since that run the bench settles to 5 ps (was 3), keeps 3 guard cycles (was 10) and steps at
25 ps (was 20): about 25 % fewer time points in each run. No whole run of the bench so changed had been made when this was
written.

## The present filter, and where a time point goes now

Runs C1-C3: `signoff sim signoff/qclk.toml loop --corner C --at fout_mhz=F --out build/s_loop_C_F`
in a clone of commit e9a30b0 (the present filter, code 3, 25 ps step, 5 ps settling bound), all
started at 17:15 UTC beside three runs of bench model and two more loop runs (load 5 to 8).
Run C0: the bench as it stood at 3c4524f (the first filter), tt, 700 MHz, started 17:00 UTC in
the working tree. Figures from each run's command.log and the closed loop's `rusage all`.

| run | corner, MHz | model settling to 5 ps (us) | run (us) | closed loop wall (s) | time points (rejected) | iterations | ms a point | offset p-p (ps) | locked |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| C0 | tt, 700 (first filter) | 1.49 | 2.53 | over 7300 (stopped at 19:08 to leave the machine to CI) | | | | | |
| C1 | tt, 700 | 0.69 | 1.73 | 4660 | 72 708 (3560) | 386 432 | 64 | 11.03 | 0 |
| C2 | ss, 700 | 0.98 | 2.02 | 4824 | 84 035 (416) | 396 667 | 57 | 1.84 | 1 |
| C3 | ss, 400 | 0.98 | 2.02 | 4509 | 83 905 (411) | 376 276 | 54 | 1.32 | 1 |

The deck has 5383 equations (4353 at 12724e1: the 6-bit trims and the chopped detectors since),
4.5-5.3 Newton iterations a point, about 7.4 ms of device evaluation an iteration. C1 failed
its lock row (docs/failures/loop-window-tail.md); the bench's bound is 2 ps since.

Slices (scratch, their folder not kept: run C1's first-edge deck, 15 ns at 25 ps from the preset, ngspice
45 alone per deck, 5-8 other runs on the machine; the iteration count does not depend on the
load, the seconds do):

| variant of the deck | equations | iterations (615 points) | transient (s) |
|---|---:|---:|---:|
| as the bench runs it | 5383 | 3217 | 22.3-31.0 |
| `.options klu` (the default here is Sparse 1.3) | 5383 | 3197 | 29.8 |
| abstol 1e-10 / gmin 1e-11 / vntol 1e-5 | 5383 | 3209 / 3213 / 3165 | 28.0 / 29.7 / 32.2 |
| comparators' SR latches set by .ic, or clock held high, or inputs held at 0.9 V | 5383 | 3217 | 25-31 |
| without the three comparators | 4942 | 2013 | 15.9 |
| comparators without their output inverters (Mon, Mop) | | 2143 | 17.4 |
| output inverters driving a node of their own, the pins cmpi, cmpq, cmpqd left on their wire capacitance | | 2013 | 16.1 |
| the same, joined to the pins through 1 ohm or 1 Mohm | | 3217 | 27.8 / 29.4 |
| without the detectors and comparators | 3994 | 1972 | 8.9 |
| ... and the two clock-tree buffers replaced by 5 fF | 3592 | 1909 | 8.2 |

The `.options klu` row is one run at that load with no copy under Sparse beside it. Run side by
side under the same load on the present deck (2026-12-22), KLU took 29 % less analysis time, and
the loop's, the output path's and the detectors' transient decks use it since
(docs/attempts/ci-time.md, attempt 4).

Over 60 ns the same deck took 12 756 iterations for 2434 points (5.2 a point) as it stands and
8341 (3.5) without the comparators: the difference holds after the start. What in the
comparators' output connection costs the iterations was not found; the bench and the core are
unchanged for it.

## The clean-clone run of commit 02af84f, and what changed after it

`.ci/run` on a clean clone of 02af84f, empty HOME, from 18:56 UTC (every run started at once by
`signoff run -j 16`): the spec group took 7594 s, 127 minutes, past CI's 120. Ring 41-45
minutes a corner, divider 24-26, logic 6.5, reset 1 s. The closed loops (2 ps settling bound):

| corner, MHz | step (ps) | run (us) | closed loop wall (s) | time points (rejected) | offset p-p (ps) | locked |
|---|---:|---:|---:|---:|---:|---:|
| tt, 700 | 25 | 2.03 | 5750 | | 3.45 | 1 |
| ss, 700 | 25 | 2.17 | 5523 | | 0.04 | 1 |
| ff, 700 | 25 | 1.98 | 6874 | 88 125 (10 668) | 4.36 | 1 |
| tt, 400 | 28.57 | 1.77 | 4484 | 66 014 (4354) | 8.18 | 1 |
| ss, 400 | 28.57 | 2.19 | 4939 | | 1.84 | 1 |
| ff, 400 | 28.57 | 1.93 | 5701 | 75 035 (6397) | 11.76 | 0 |

After it: the 400 MHz runs step at 25 ps again (docs/failures/loop-step-400.md); the closed loop
runs qclk_core without its three idle comparators (benches/loop.py, loop_core; the same 15 ns
slice: 2013 iterations, 10.8 s, against 3217 and 22-31 s), which should take about a third off
each run at tt; benches ring, div, logic and reset run under `nice -n 10`. None of these was
run whole before this stop. At ff the gain is smaller: bench loop's own first-edge run at ff,
400 MHz without the comparators (and with 1 Mohm on their output nets) took 3428 iterations for
629 time points (5.4 a point, 35.6 s at a load of 1), against 3280 for 564 (5.8 a point) with
them in the clean-clone run.

## The landing run of a69d055, and simulator settings tried after it

The landing CI run of commit a69d055 (without the comparators) took 7005 s for the whole
`.ci/run`, its spec group 6861 s, and failed two rows: lock_400 at ff (not locked) and
model_agreement at ss, 700 MHz (50.9 %). Both were run again with `signoff sim` on a clone of
a69d055 (2026-12-19 from 23:31 UTC, one run each beside the scratch runs below):

| corner, MHz | step (ps) | run (us) | closed loop (s, `rusage`) | time points (rejected) | iterations | offset p-p (ps) | step_err (%) | locked |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss, 700 | 25 | 2.17 | | | | 0.05 | 50.9 | 1 |
| ff, 400 | 25 | 1.93 | 4340 | 83 315 (5527) | 474 513 | 11.58 | 14.5 | 0 |

ss, 700 MHz: the PFD set DN before the first edge (docs/failures/loop-pfd-arming.md; the bench
now starts the PFD disarmed). ff, 400 MHz: the offset jumped by up to 7 ps from one reference
edge to the next about a flat mean, numerical jitter of the step (below).

Settings, 15 ns slices of bench loop's first-edge decks (scratch, their folders not kept: tt,
700 MHz, and ff, 400 MHz and ss, 700 MHz from the two runs above; iterations do not depend on
the machine's load, seconds do):

| deck | setting | iterations | rejected | transient (s) |
|---|---|---:|---:|---:|
| tt, 700, no comparators | default | 2104 | 9 | 14.7 |
| tt, 700, no comparators | bypass=1 | 2086 | 9 | 11.8 |
| tt, 700, no comparators | xmu=0.4 | 1344 | 5 | 10.2 |
| tt, 700, no comparators | chgtol=1e-13 | 1998 | 2 | 17.0 |
| tt, 700, with comparators | default / xmu=0.4 / xmu=0.4 bypass=1 | 3217 / 3209 / 3213 | 24 / 18 / 16 | 31.9 / 33.2 / 24.6 |
| ff, 400, no comparators | default | 3428 | 36 | 34.4 |
| ff, 400, no comparators | bypass=1 | 1968 | 6 | 17.7 |
| ff, 400, no comparators | xmu=0.4 / xmu=0.3 | 3467 / 3446 | 44 / 46 | 33.6 / 34.1 |
| ff, 400, no comparators | abstol=1e-11 / 1e-10, vntol=1e-5 | 3424 / 3418 / 3403 | 36 | 33-34 |
| ff, 400, no comparators | chgtol=1e-13 | 3197 | 0 | 33.3 |
| ff, 400, no comparators | itl4=30 / itl4=5 / trtol=10 | 3428 / 3428 / 3380 | 36 / 36 / 26 | 38-39 |
| ff, 400, with comparators | default / bypass=1 | 3430 / 1968 | 36 / 6 | 37.4 / 20.2 |
| ss, 700, no comparators | default / bypass=1 / chgtol=1e-13 | 2806 / 2819 / 2805 | 0 | 33.7 / 26.4 / 22.4 |

At ff the comparators cost nothing (3430 against 3428); their cost is at tt. Taking blocks out of
the ff deck (scratch, not the product): without the three detectors 3085 iterations; without any
one of the four converters 2023-2144, the same whichever one (the dummy, the feedback one); with
the dummy's and the feedback converter's outputs loaded by 100 fF more, 3414-3427; with the
delay trims' off-state far nodes held at vss by a switch each, 3433. The converters' share of the
iterations at ff was not traced further.

The two settings that cut the work were tried in the step study (open loop, 400 ns runs):
bypass=1 moved the ring by +0.24 % at 400 MHz and -0.37 % at 700 MHz at tt and left 5.9 and 5.4
ps of wander, against 0.017 and 0.73 at the default; at ff 10.4 and 4.4 ps against 5.9 and 2.3.
xmu=0.4 moved the ring at ff by +0.5 % (400 MHz) and +0.9 % (700 MHz). Neither is taken.

Open loop at ff (studies/step_study.py from the ff, 400 MHz run's folder; scratch runs with
several lists of settings, wall seconds of each 400 ns run beside the others):

| output | max step (ps) | setting | divided period rms (ps) | wander p-p (ps) | wall (s) |
|---|---:|---|---:|---:|---:|
| 400 MHz | 28.57 | default | 2.724 | 7.748 | 357 |
| 400 MHz | 25 | default | 2.063 | 5.927 | 383 |
| 400 MHz | 20 | default | 0.058 | 0.170 | 399 |
| 400 MHz | 14.29 | default | 0.000 | 0.003 | 479 |
| 400 MHz | 25 | trtol=3 / trtol=1 | 0.745 / 0.134 | 1.768 / 0.411 | 293 / 464 (beside other runs) |
| 400 MHz | 25 | reltol=1e-4 / reltol=3e-3 | 0.109 / 1.551 | 0.362 / 5.606 | 538 / - |
| 700 MHz | 25 | default | 1.153 | 2.334 | 264 |
| 700 MHz | 20 | default | 0.000 | 0.000 | 313 |

At ff the step costs less than its count of points: 20 ps took 4 % longer than 25 ps near 400 MHz
(fewer iterations and rejections a point) and 19 % near 700 MHz. Bench loop now steps at 20 ps
at ff, 400 MHz alone (benches/loop.py, STEP_BY_CORNER); every other run keeps 25 ps. In the
clean-clone run of af10fd0 (below) the ff, 400 MHz closed loop at 20 ps moved 7.28 ps in its
window (locked).

docs/tables/step_jitter.md now holds the study at tt with the 25 ps step and the settings
reltol=3e-3, bypass=1 and trtol=3 (studies/step_study.py from the div bench's tt folder of the
clean-clone run of 02af84f, whose cells the present circuits equal; 2026-12-20 from 00:46 UTC).

## The clean-clone run of af10fd0

`.ci/run` on a clean clone of af10fd0, empty HOME, from 01:00 UTC on 2026-12-20, alone on this
machine: 85.6 minutes in all (5136 s), spec group 5025 s, SIGNOFF OPEN. Benches ring, div, logic
and reset ran under `nice -n 10` on the cores the six loop runs left (ring 63.3 minutes a
corner, div 43.4, logic 10.0); each loop run's ngspice held a core at 99 %. The closed loops
(figures from each run's command.log and `rusage all`):

| corner, MHz | step (ps) | run (us) | bench (min) | time points (rejected) | iterations | it. a point | offset p-p (ps) | step_err (%) | locked |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt, 700 | 25 | 2.03 | 72.2 | 85 307 (4222) | 453 751 | 5.1 | 3.41 | 13.0 | 1 |
| ss, 700 | 25 | 2.17 | 68.8 | 90 213 (444) | 425 851 | 4.7 | 0.04 | 9.6 | 1 |
| ff, 700 | 25 | 1.98 | 83.7 | 88 128 (10 673) | 561 514 | 5.7 | 4.35 | 15.5 | 1 |
| tt, 400 | 25 | 1.78 | 59.9 | 74 283 (2104) | 363 408 | 4.8 | 4.45 | 12.8 | 1 |
| ss, 400 | 25 | 2.18 | 66.5 | 90 536 (520) | 405 919 | 4.5 | 6.99 | 9.7 | 1 |
| ff, 400 | 20 | 1.93 | 79.4 | 100 318 (4230) | 509 369 | 4.9 | 7.28 | 15.3 | 1 |

The landing run of a69d055 took 7005 s for about the same work on the landing machine. At ss,
400 MHz the window still held the settling's tail (the last edge more than 5 ps from the window's
mean at 1.33 us, the window from 1.15 us): 6.99 ps against the row's 10.

## The clean-clone run of commit 3651259: bench model in the sign-off

`.ci/run` on a clean clone of 3651259, empty HOME, from 05:46 UTC on 2026-12-20, alone on this
machine (`signoff run -j 16`: the six loop runs at nice 0; ring, div, model, logic and reset at
nice 10, 16 runs on 8 cores, a load of 15 to 16 for the first hour). Wall minutes of each run
(scripts/bench_times.py), against the run of af10fd0 without bench model:

| run | af10fd0 | 3651259 |
|---|---:|---:|
| loop ff, 700 MHz | 83.7 | 97.1 |
| loop ff, 400 MHz | 79.4 | 88.7 |
| loop tt, 700 MHz | 72.2 | 78.9 |
| loop ss, 700 MHz | 68.8 | 76.5 |
| loop ss, 400 MHz | 66.5 | 73.4 |
| loop tt, 400 MHz | 59.9 | 64.8 |
| ring (longest of three) | 63.3 | 85.8 |
| div (longest of three) | 43.4 | 67.3 |
| model tt / ss / ff | - | 74.5 / 72.4 / 79.6 |
| logic | 10.0 | 16.0 |
| spec group (s) | 5025 | 5827 |
| whole `.ci/run` (minutes) | 85.6 | 99.7 |
| user CPU of the whole run (minutes) | 553 | 661 |

The loop runs are the same closed-loop decks in both (their lock figures agree to the digits
printed; step_err_pct at ff, 700 MHz 15.4588 against 15.4589); each took 8-16 % longer with bench
model's three runs beside them (bench model alone took 822 s at tt and 988 s at ff of one core
in signoff sim runs of 04:39 and 05:28 UTC that day), although the loop runs ran at nice 0 and
the rest at nice 10. Whether the loss comes from the scheduler or from runs sharing the machine's
memory and cache was not measured. The CPU time of the whole run rose by 108 minutes for about
45-50 minutes of bench model's own work.

## Each bench's cost at tt beside the others (2026-12-20, from 09:12 UTC)

`signoff sim` of one bench at tt in a clone of fb9be77 each (the same circuits and benches as
3651259's), all started together on this machine with bench quad's runs beside them (a load of
7 to 8 on the 8 cores, as in the second half of a CI run), timed by `/usr/bin/time`. User CPU is
the work of the run's ngspice and Python; the wall time includes its waits for a core.

| bench, tt | wall (min) | user CPU (min) |
|---|---:|---:|
| ring | 23.6 | 22.0 |
| div | 11.9 | 10.6 |
| model | 14.5 | 13.1 |
| quad, 700 MHz, no mismatch (as bench quad stood at fb9be77) | 21.5 | 21.4 |

With the loop's six runs (65-97 minutes each in the clean-clone run of 3651259), ring, div and
model at three corners each and the logic, the present sign-off asks about 660 minutes of one
core (the user CPU of that whole run: 661), against 800 in 100 minutes of 8 cores. The quad rows'
22 runs would add about 10 hours of one core (20-36 minutes a run here: 20-31 in make quad-pvt,
six at a time, and 23-36 in make quad-samples), and the two circuit faults, which signoff runs
after the spec group, bench div's and bench model's three corners each (12 and 15 minutes a run
here) after the loop's last run ends.

## Ring, div and model benches made cheaper

What was run: `signoff sim signoff/qclk.toml BENCH --corner C --out FOLDER`, a scratch folder a
run (named below by the folder's name, base_ring_tt, new3_ring_ss and so on; none is kept), one
bench at one corner, under `nice -n 19` and `/usr/bin/time` (user CPU of one core; the wall time
includes the waits for a core), on 2026-12-21 from 01:13 to about 02:50 UTC, beside a clean-clone
CI run and other jobs (a load of 14 to 23 on the 8 cores; like decks' CPU time varied with it:
the bisection probes of one div run, alike in length, took 24 to 42 s each, so a single figure
is good to a fifth or so). Each ngspice process was timed on its own as well. "Before" is the benches as they stood at commit 20c2b3e (a snapshot of
the working tree at 01:13 UTC, equal to that commit, and the clean-clone CI run of 20c2b3e that
was running at the same time); "after" is the benches as changed here (snapshot of 01:36 UTC; the
model's tt run from the snapshot of 01:28 UTC, whose model and block simulations are the same).
All figures are schematic (bench model's: the model fed by the schematic's block simulations).

What changed:
- Bench ring: a band's four sweep points run in one ngspice process (`alter` between the runs,
  each from its own operating point and kick, the same as a run of its own: 1613.785 and
  1218.502 MHz in both ways at tt, band 7), their expected frequencies from the band below; the
  supply runs in two processes (one a sign); 13 processes in place of 62, each of which spent
  about 3 s loading the kit's models. In the sweep and start-up runs each ring stage drives a
  converter's input stage alone (qclk_d2s_dum, which loads it as the others' input stages do)
  in place of the four converters, at half the cost of a time point; the supply runs keep the
  four converters, because without their back ends the supply sensitivity came out up to
  0.016 %/% lower (0.115 against 0.131 at tt, run new2_ring_tt).
- Bench div: the grid 400 MHz, 700 MHz, then 1.4 GHz and steps of 2 (was steps of sqrt(2) from
  1 GHz), six bisection steps (2 ** (1/64), the same 1.1 % as before), four grid probes in the
  first process and one in each later one; a probe lasts 50 input periods at 25 steps a period
  of its highest frequency, with at least 6 output rises (was 65 periods, 50 steps, 8 rises;
  the last 5 output periods are checked as before). At tt the last passing and first failing
  frequency of each ratio in the old search were judged the same at the new length and step.
  11 probes at tt in place of 13, each about 0.6 of the cost. Its ring run (benches/ring.py's
  run_point) has the input-stage loads.
- Bench model (qclk_decks/blockparams.py, ring tuning): I's and Q's converters replaced by input
  stages (qclk_d2s_dum) on s1 and s3, the feedback converter kept on s2 (it drives the divider
  in the divider's delay run); the same 5 plateaus a band. Fewer plateaus were not taken:
  through 3 of the 5 plateaus (every other one) Kvco moved by up to 6 % at tt (the CI run's
  tuning table), against 1.7 % for the new loads. The PFD, pump, filter and hold runs, which
  bench loop shares, are unchanged, as is qclk_decks/jitter.py (not changed here).

Cost, user CPU minutes of one core (`/usr/bin/time` of each `signoff sim`; bench model's own
bench_cpu_s and blockparams_cpu_s agree with it within a few seconds):

| bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---:|---:|---:|---:|---:|---:|
| ring | 12.8 (base_ring_tt) | 7.5 (new3_ring_tt) | not timed | 6.9 (new3_ring_ss) | not timed | 7.5 (new3_ring_ff) |
| ring: sweep / supply / start-up | 4.2 / 4.2 / 4.3 | 1.3 / 4.5 / 1.6 | | 1.3 / 4.0 / 1.5 | | 1.3 / 4.2 / 1.9 |
| ring: ngspice processes | 62 | 13 | | 13 | | 12 |
| div | 10.2 (base_div_tt) | 5.6 (new1_div_tt) | not timed | 5.8 (new3_div_ss) | not timed | 7.2 (new3_div_ff) |
| div: probes | 13 | 11 |  | 11 |  | 12 |
| model | 9.7 (CI) | 5.8 (new2_model_tt) | 9.4 (CI) | 5.5 (new4_model_ss) | 12.5 (CI) | 5.9 (new3_model_ff) |
| model: block simulations | 5.3 (CI) | 1.7 | 5.0 (CI) | 1.8 | 8.0 (CI) | 2.1 |

Bench model's "before" is bench_cpu_s and blockparams_cpu_s of the clean-clone CI run of 20c2b3e
(at nice 10 beside 15 other runs, from 00:36 UTC). After, the rest of bench model: cold start
0.7-0.8 minutes, jitter estimate 2.9-3.3 (qclk_decks/jitter.py is not changed here: the tt run had
the working tree's jitter.py of 01:28 UTC, being changed at the time; the ss run had commit
20c2b3e's, because the working tree's then stopped at ss with "7 whole cycles found, at least 8
needed" in its new vbp step runs (run new3_model_ss), and the ff run's snapshot got 20c2b3e's
while that run was in its cold start, before its jitter step). Benches ring and div "before" at
ss and ff are the CI run's figures (its runs ended at 02:40-02:50 UTC; their CPU time was not
recorded, and runs of the snapshot of today's code were left out for the time: from about 02:30
UTC each run got about 7 % of a core beside the other jobs). A scratch rerun of the old bench's
supply runs at ss from the CI run's sweep decks gave the CI run's 0.0768776; at ff the same
rerun met a second steady state of the bias at one point (docs/failures/
ring-bias-second-state-ff.md), which neither bench's own run met.

Figures, before against after. Ring and div: before at tt is base_ring_tt and base_div_tt
(the ring's sweep figures equal the CI run's), at ss and ff the CI run's.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---:|---:|---:|---:|---:|---:|
| ring fmin_mhz | 212.93 | 212.672 | 185.366 | 185.17 | 290.156 | 289.394 |
| ring fmax_mhz | 1613.79 | 1615.49 | 1351.6 | 1353.75 | 2097.45 | 2099.4 |
| ring overlap_min_pct | 66.4246 | 66.5612 | 58.9898 | 59.0594 | 66.4111 | 66.5824 |
| ring vsup_pct_per_pct | 0.130707 | 0.134182 | 0.0768776 | 0.078351 | 0.125472 | 0.123166 |
| ring start_us | 0.243908 | 0.242723 | 0.345576 | 0.342181 | 0.156884 | 0.156147 |
| div fmax_all_mhz | 3956.91 | 3959.8 | 2890.36 | 2861.31 | 5187.36 | 5191.14 |
| div fmax_n4 / n5 / n6 / n7 (MHz) | 4268.6 / 3956.9 / 4268.6 / 3956.9 | 4271.7 / 3959.8 / 4271.7 / 3959.8 | 3084.4 / 2890.4 / 3084.4 / 2890.4 | 3086.7 / 2892.5 / 3086.7 / 2861.3 | 5595.9 / 5187.4 / 5595.9 / 5187.4 | 5600 / 5191.1 / 5600 / 5191.1 |
| div ring_fmax_mhz | 1613.08 | 1614.78 | 1351.93 | 1354.1 | not printed | 2098.88 |
| div margin_pct | 145.301 | 145.223 | 113.795 | 111.308 | not printed | 147.329 |
| model bw_min_mhz | 2.94498 | 2.90244 | 3.3483 | 3.32665 | 2.84581 | 2.85004 |
| model bw_max_mhz | 3.53727 | 3.55213 | 4.07865 | 4.06854 | 3.47834 | 3.48864 |
| model pm_min_deg | 60.8911 | 60.6875 | 63.1406 | 63.0874 | 55.0203 | 55.0474 |
| model cold_start_us | 31.12 | 30.8 | 30.8 | 30.8 | 31.12 | 31.12 |
| model jitter_ps | 42.6603 | 42.5322 | 38.1729 | 37.8059 | 44.4304 | 45.7668 |

Model before: the CI run of 20c2b3e; that run's div at ff had not printed its ring run's
figures when this was written. Distances: the ring's frequencies within 0.27 % (the input
stages in place of the converters, and the step, which follows each point's guess), the overlap
within 0.2 points; the supply sensitivity within 0.0035 %/% (2.7 %, 1.9 % and 1.8 % at tt, ss
and ff; at tt the points' values moved by up to 0.005 %/% either way with the step: the figure
is a difference of two frequencies 2 % of supply apart) and the start-up within 1.0 %; the
divider's frequencies within 0.1 % but for N = 7 at ss, one step of the search (1.0 %) lower,
and the margin 2.5 points lower at ss (111.3 against 113.8 %, within 0.1 point at tt); bench
model's bandwidths within 1.5 % (the tuning's Kvco, up to 1.7 % at tt), its phase margins
within 0.21 deg, the cold start within 0.32 us, the jitter estimate within 3.0 % (the tt run with
the working tree's jitter.py of 01:28 UTC).

The two circuit faults on patched copies of the after snapshot (`patch -p1`):

| fault | figure | tt | ss | ff | cost tt / ss / ff (min) |
|---|---|---:|---:|---:|---|
| div_flop_tg_long | div margin_pct (>= 10) | -14.2346 | -29.2295 | -7.69017 | 6.9 / 4.7 / 6.6 |
| div_flop_tg_long | div fmax_all_mhz, ring_fmax_mhz | 1384.92, 1614.78 | 958.302, 1354.1 | 1937.47, 2098.88 | |
| lpf_c1_units | model pm_min_deg (>= 50) | 32.0167 | 36.2441 | 27.0964 | 5.6 / 5.4 / 5.5 |

Both are caught at every corner (runs fdiv_C and flpf_C, from 01:44 to 02:44 UTC); at ff the lpf
fault also fails bandwidth_max (5.07824 MHz against at most 5). The lpf fault's ss and ff model
runs had commit 20c2b3e's jitter.py. Together the two faults ask about 35 minutes of one core
after the spec group (six runs, the longest 6.9 minutes), against about 70 with the benches
before (bench div 10.2 minutes at tt in base_div_tt, bench model 13.1 at tt in the section
"Each bench's cost at tt beside the others").

## The clean-clone run of 221b4b3: the leaner core, the cheaper benches and two faults

`.ci/run` on a clean clone of 221b4b3 with an empty HOME, 2026-12-21 03:31-04:54 UTC, the
machine to itself but for light work in other sessions held at nice 19 (their scheduler groups,
docs/failures/ci-autogroup-share.md). Times as `.ci/run` printed them (scripts/bench_times.py:
wall minutes from a run's first tool start to its last end; user CPU by bash's `time` over the
whole `signoff run`):

| | this run (221b4b3) | 3651259 |
|---|---:|---:|
| loop ff, 700 MHz | 75.3 | 97.1 |
| loop ff, 400 MHz | 69.9 | |
| loop ss, 700 / 400 MHz | 61.4 / 59.2 | 76.5 / 73.4 |
| loop tt, 700 / 400 MHz | 61.6 / 55.0 | - / 64.8 |
| ring (longest of three) | 43.4 | 85.8 |
| div (longest of three) | 42.8 | 67.3 |
| model tt / ss / ff | 38.6 / 38.7 / 40.1 | 74.5 / 72.4 / 79.6 |
| logic | 21.0 | 16.0 |
| faults (logic, div, model; after the spec group) | 6.9 | 3.0 (logic alone) |
| spec group (s) | 4516 | 5827 |
| signoff run, wall (s) | 4930 | |
| whole `.ci/run` (minutes) | 82.5 | 99.7 |
| user CPU of signoff run (minutes) | 476.5 | 661 (whole run) |

The loops run at nice 0 and ring, div and model at nice 10 beside them, so those three take
the two cores that the loops leave and their wall times are not their cost (5.5-7.5 minutes of
one core a corner alone, section above). The closed-loop deck is the core (714 MOS) and the two
clock-tree roots, now 4 instances each (the kit cell's 40 equal fingers merged,
qclk_decks/decks.py merge_fingers); its transient at tt, 700 MHz: 2.210 us in 3498.5 s. The two
circuit faults' six runs took 5.3-6.8 minutes each, run after the spec group on the 8 cores.

## The clean-clone run of 2fc1f30: bench quad in the sign-off

`.ci/run` on a clean clone of 2fc1f30 with an empty HOME, 2026-12-21 08:33-09:15 UTC, nothing
else running on the machine (the sessions' own work idle; free memory and the load average
logged each minute). Every run started at once (`signoff run -j 40`: 39 runs in the spec
group), the loop's six at nice 0, ring, div, model, logic and reset at nice 10, bench quad's 22
at nice 19. Times as `.ci/run` printed them (scripts/bench_times.py) against the run of 221b4b3:

| | this run (2fc1f30) | 221b4b3 |
|---|---:|---:|
| loop ff, 700 / 400 MHz | 32.2 / 29.9 | 75.3 / 69.9 |
| loop ss, 700 / 400 MHz | 27.2 / 24.9 | 61.4 / 59.2 |
| loop tt, 700 / 400 MHz | 26.5 / 24.0 | 61.6 / 55.0 |
| ring (longest of three) | 26.0 | 43.4 |
| div (longest of three) | 26.0 | 42.8 |
| model (longest of three) | 24.8 | 40.1 |
| logic | 12.3 | 21.0 |
| quad (22 runs; longest) | 38.6 | - |
| faults (logic, div, model; after the spec group) | 3.1 | 6.9 |
| spec group (minutes, report.json) | 38.6 | 75.3 |
| signoff run, wall (s) | 2501 | 4930 |
| whole `.ci/run` (minutes) | 41.9 | 82.5 |
| user CPU of signoff run (minutes) | 316.5 | 476.5 |
| sum of all runs' wall (minutes) | 1242 | 825 |

The loop's closed-loop transient at tt, 700 MHz (the same 2.210 us) took 1492.5 s against
3498.5 s in the run of 221b4b3; its deck has the converters of this commit (720 MOS in the core
against 714). Bench quad's runs waited for a core beside the others (36.3-38.6 minutes of wall
each, 820.8 summed, at nice 19) and ended 6 minutes after the loop's last; their work is a few
minutes of one core each (tt, 700 MHz without mismatch: tran_s 2053 s by ngspice's clock, which
counts elapsed time, for 28 582 time points and 125 383 iterations, the same counts as outside
CI). Memory: at most 14.6 GB in use of the 23 GiB, with all 39 runs at once. Why the loop, ring,
div and model runs took about half the time they took in the run of 221b4b3 was not measured
apart: the machine was idle but for this run in both, the closed-loop deck changed by six
devices, and the other benches ran beside the loop at a lower priority than before (quad at 19);
hosts of this kind differ by up to 2.5 times, so the figures of a single run are a measure of
that run.
