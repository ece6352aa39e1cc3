# What a run of bench quad costs

Schematic transistors, bench quad (benches/quad.py) run by `signoff sim
signoff/study/qclk_study.toml quad --corner C --at fout_mhz=F --samples 0 --out FOLDER` (or
`--samples N` for mismatch), each from a snapshot of the working tree, under `nice -n 19` and
`/usr/bin/time -v`, on this project's machine (8 cores) beside a CI run and other work: the load
average is given, since the same run takes much longer on a full machine. Wall and user CPU are
of the whole signoff sim (ngspice and Python; one ngspice thread); simulated time, decisions,
time points and Newton iterations from the run's own figures (sim_time_ns, decisions,
tran_points, tran_iterations; the runs before these changes printed no counts: their time points
are the rows of their quad_edges.txt, every accepted point of the session).

## Before: the bench at commit 20c2b3e

| run (folder) | corner, MHz | when (UTC) | load | wall (min) | user CPU (min) | decisions | simulated (ns) | time points | iterations |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| /tmp/hquad/runs/base_tt700 | tt, 700 | 2026-12-21 01:10-01:30 | 15-22 | 20.2 | 16.6 | 36 | 628.7 | 32 709 | not printed |
| /tmp/det/runs/quad_tt700 (the same circuits and bench) | tt, 700 | 2026-12-20 18:50-19:03 | 7-8 | 12.7 | | 36 | 628.7 | 32 709 | not printed |
| /tmp/hquad/runs/base_tt400 | tt, 400 | 2026-12-21 02:43-03:13 | 5-9 | 29.9 | 25.5 | 36 | 930.0 | 47 653 | not printed |

Both give the same figures to the digits printed (quad error after trim 0.208395 deg, duties
49.71 / 49.94 %). base_tt400: 0.192 deg, duties 49.88 / 50.11 %, codes 16 / 17 / 31, largest
preset residual 27.3 mV. Earlier runs of the bench, as docs/tables/quad_samples.md and quad_pvt.md
give them (six runs at a time, a load of 7 to 9): 23-26 minutes a run at 700 MHz and 33-36 at
400 MHz with and without mismatch at tt; 20-31 minutes at tt, ss and ff.

Where the time went (run base_tt700): the frequency hold took 87.4 ns of simulated time (nine
period measurements, the first step 80 mV), each decision 11-18 ns at 700 MHz (4 ns after the
code change, a two-cycle window to the next rising edges of I, a whole cycle lost waiting for the
next edge before the check cycle, 1.2 ns for the comparator), and 1 to 2 presets. Scratch slices
of the deck (30 ns at tt, 700 MHz from the hold's control voltage, /tmp/hquad/prof, 2026-12-21
from 01:12 UTC, `rusage all`, 1509 time points in each; the seconds vary with the machine's load
of 15 to 22, the iterations do not):

| slice | equations | iterations | transient (s) |
|---|---:|---:|---:|
| the bench's deck | 3602 | 7281 | 46.3 |
| without the three comparators (35 fF on each detector output) | 3143 | 7281 | 35.2 |
| without ddq, qdet and their comparators | 2719 | 6789 | 24.6 |
| without the divider (5 fF on fbclk) | 3052 | 6963 | 32.4 |
| the divider replaced by its first clock pair and their loads (this bench's divider_load) | | 7061 | 39.5 |

The comparators and the two detectors that a search does not read are the circuit's (all three
detectors run on det_en during the calibration; all three comparators share its clock) and stay;
taking them out would need a deck for each search, and a run must stay one mismatch sample
(whether separate decks would draw the same sample for the ring and converters was not checked). The divider beyond its clock pair drives only the PFD, which the bench does
not hold.

## After

The bench as it now stands (benches/quad.py), the same circuits as before (analog/ at commit
20c2b3e), run from snapshot /tmp/hquad/snap7 on 2026-12-21, three runs of it at a time under
`nice -n 19` beside six closed loops of a CI run at nice 0 and other work (load 21 to 24 until
about 02:35, 10 to 15 after; f_ff700 got 4 % of a core for a while near 02:30);
without mismatch. Time points: accepted (rejected). ngspice's transient seconds (its own clock,
which counts elapsed time here) are the figure tran_s (printed as tran_cpu_s by these runs).

| run (folder) | when (UTC) | wall (min) | user CPU (min) | decisions | decided without a check | simulated (ns) | time points | iterations | ngspice transient (s) | quad error after trim (deg) | duty I / Q after (%) | ixt / qxt / qdt | largest check residual (mV) |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---:|
| /tmp/hquad/runs/f_tt700 (tt_fout_mhz_700.0) | 01:50-02:07 | 16.7 | 11.7 | 36 | 14 | 481.7 | 24918 (108) | 117078 | 988 | 0.022 | 49.94 / 49.96 | 24/24/32 | 3.6 |
| /tmp/hquad/runs/f_tt400 (tt_fout_mhz_400.0) | 01:50-02:06 | 15.6 | 10.8 | 36 | 12 | 463.4 | 23963 (105) | 103732 | 922 | 0.059 | 50.16 / 50.12 | 18/17/30 | 2.0 |
| /tmp/hquad/runs/f_ss700 (ss_fout_mhz_700.0) | 02:07-02:24 | 16.2 | 10.9 | 36 | 17 | 484.0 | 24961 (98) | 109729 | 955 | 0.033 | 50.74 / 50.74 | 32/32/32 | 3.8 |
| /tmp/hquad/runs/f_ss400 (ss_fout_mhz_400.0) | 02:07-02:23 | 15.9 | 10.7 | 36 | 18 | 494.7 | 25468 (103) | 104457 | 936 | 0.027 | 50.43 / 50.43 | 28/28/32 | 1.9 |
| /tmp/hquad/runs/f_ff700 (ff_fout_mhz_700.0) | 02:08-02:42 | 33.9 | 14.5 | 36 | 14 | 517.8 | 28474 (1481) | 144568 | 2010 | 0.024 | 49.92 / 49.90 | 12/12/32 | 3.5 |
| /tmp/hquad/runs/f_ff400 (ff_fout_mhz_400.0) | 01:50-02:08 | 17.9 | 12.8 | 36 | 14 | 507.0 | 27138 (876) | 125117 | 1054 | 0.063 | 49.89 / 49.90 | 5/5/32 | 1.7 |
| /tmp/hquad/runs/m_tt700 (tt_fout_mhz_700.0_sample_1) | 02:25-02:51 | 25.8 | - | 36 | 13 | 488.0 | 25270 (126) | 118981 | 1531 | 0.366 | 50.18 / 50.14 | 22/24/36 | 3.2 |
| /tmp/hquad/runs/m_tt700 (tt_fout_mhz_700.0_sample_2) | 02:51-03:03 | 12.7 | - | 36 | 11 | 487.5 | 25238 (114) | 117965 | 751 | 0.407 | 49.96 / 50.32 | 24/23/31 | 3.7 |
| /tmp/hquad/runs/m_tt400 (tt_fout_mhz_400.0) | 03:02-03:14 | 12.8 | - | 36 | 12 | 463.4 | 23963 (105) | 103732 | 751 | 0.059 | 50.16 / 50.12 | 18/17/30 | 2.0 |
| /tmp/hquad/runs/m_tt400 (tt_fout_mhz_400.0_sample_1) | 02:50-03:01 | 11.7 | - | 36 | 13 | 496.4 | 25698 (127) | 111365 | 689 | 0.590 | 49.98 / 49.88 | 10/14/44 | 1.9 |
| /tmp/hquad/runs/m_tt400 (tt_fout_mhz_400.0_sample_2) | 02:25-02:50 | 25.1 | - | 36 | 14 | 492.7 | 25437 (120) | 109768 | 1489 | 0.152 | 50.05 / 50.01 | 13/18/37 | 2.1 |

The sample rows are `--samples 2` (seeds 1 and 2, MC_MM_SWITCH = 1), run one after the other in
each folder (`-j 1`), the 700 and 400 MHz commands side by side with the runs above until 02:42
and alone with each other after; signoff sim gives one user CPU time for a whole command, so
those rows carry wall times only (with the machine at a load of 5 to 9 from about 02:45, a
sample's wall time is close to its CPU: 11.7 and 12.7 minutes).

At tt, 400 MHz the run without mismatch in folder m_tt400 (tt_fout_mhz_400.0, the same figures
as f_tt400 to the digits printed) ran beside base_tt400 from 03:02: 463.4 ns and 23 963 time
points against 930.0 ns and 47 653, 12.8 minutes of wall against 29.9.

Against the run before at tt, 700 MHz: 23 % less simulated time (481.7 ns against 628.7), 24 %
fewer time points and 30 % less user CPU at about the same load; the frequency hold took 50.4 ns
(87.4 before). A decision takes about 11 ns at both frequencies: 5 ns for the converters' trims
to settle, a window of two periods at 700 MHz (one at 400), a check of as many periods on 18-24
of the 36 (one to three presets), 1.2 ns for the comparator. The figures moved with the
presets: at tt, 700 MHz the quad error after trim is 0.022 deg (0.208 before) and the duties
49.94 / 49.96 % (49.71 / 49.94), the crossing searches finding 28 and 20 on both I and Q (27 / 19
and 28 / 19 before). ff, 400 MHz, where the bench before stopped at its first decision
(docs/failures/quad-hold-slip.md), now ends with a figure.

Figures of the same runs (scripts/quad_samples_table.py over their folders):

| corner | fout (MHz) | sample | error before trim (deg) | duty I before (%) | duty Q before (%) | error after trim (deg) | rise spacing (deg) | fall spacing (deg) | duty I after (%) | duty Q after (%) | ixt | qxt | qdt | cal_fail | largest preset residual (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff | 400 | none | 0.06 | 52.55 | 52.54 | 0.063 | 89.92 | 89.96 | 49.89 | 49.90 | 5 | 5 | 32 | 0 | 1.7 |
| ff | 700 | none | 0.02 | 53.19 | 53.19 | 0.024 | 90.01 | 89.94 | 49.92 | 49.90 | 12 | 12 | 32 | 0 | 3.5 |
| ss | 400 | none | 0.02 | 51.07 | 51.08 | 0.027 | 89.97 | 89.97 | 50.43 | 50.43 | 28 | 28 | 32 | 0 | 1.9 |
| ss | 700 | none | 0.05 | 50.74 | 50.74 | 0.033 | 89.97 | 89.96 | 50.74 | 50.74 | 32 | 32 | 32 | 0 | 3.8 |
| tt | 400 | none | 0.03 | 51.85 | 51.85 | 0.059 | 90.01 | 89.87 | 50.16 | 50.12 | 18 | 17 | 30 | 0 | 2.0 |
| tt | 400 | 1 | 2.17 | 52.90 | 52.12 | 0.590 | 89.59 | 89.23 | 49.98 | 49.88 | 10 | 14 | 44 | 0 | 1.9 |
| tt | 400 | 2 | 0.01 | 52.36 | 51.58 | 0.152 | 89.92 | 89.77 | 50.05 | 50.01 | 13 | 18 | 37 | 0 | 2.1 |
| tt | 700 | none | 0.03 | 51.73 | 51.72 | 0.022 | 89.95 | 90.01 | 49.94 | 49.96 | 24 | 24 | 32 | 0 | 3.6 |
| tt | 700 | 1 | 1.86 | 52.24 | 51.87 | 0.366 | 89.70 | 89.57 | 50.18 | 50.14 | 22 | 24 | 36 | 0 | 3.2 |
| tt | 700 | 2 | 0.64 | 51.64 | 51.88 | 0.407 | 89.75 | 91.07 | 49.96 | 50.32 | 24 | 23 | 31 | 0 | 3.7 |

Worst over the runs that finished (spacings and duties: furthest from 90 deg and 50 %; codes: their range):

| fout (MHz) | runs | failed | error before trim (deg) | duty I before (%) | duty Q before (%) | error after trim (deg) | rise spacing (deg) | fall spacing (deg) | duty I after (%) | duty Q after (%) | ixt | qxt | qdt | cal_fail | largest preset residual (mV) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 400 | 5 | 0 | 2.17 | 52.90 | 52.54 | 0.590 | 89.59 | 89.23 | 50.43 | 50.43 | 5-28 | 5-28 | 30-44 | 0 | 2.1 |
| 700 | 5 | 0 | 1.86 | 53.19 | 53.19 | 0.407 | 89.70 | 91.07 | 50.74 | 50.74 | 12-32 | 12-32 | 31-36 | 0 | 3.8 |

## A deck for each search

The bench as it now stands (benches/quad.py: each search in a deck of its own with its detector
and comparator whole, the other detectors as stand-ins; docs/failures/quad-bench-cost.md), the
circuits of analog/ at commit bc3e810 (the resized trims of 221b4b3). `signoff sim
signoff/study/qclk_study.toml quad --corner tt --at fout_mhz=F --samples S --out FOLDER` (the
study configuration as it stood, since retired: the bench is in signoff/qclk.toml) from snapshot
/tmp/lead/snap1 of the working tree, on 2026-12-21 from 06:24 UTC, under `nice -n 5` and
`/usr/bin/time -v`, beside two helpers' simulations (a load of 6 to 12 on the 8 cores). s2_tt400m
is one command (`--samples 2 -j 2`: the run without mismatch and seeds 1 and 2), whose user CPU
covers its three runs: 556 s.

| run (folder /tmp/lead/runs/...) | wall (min) | user CPU (min) | simulated (ns) | time points (rejected) | iterations | ngspice transient (s) | quad error after trim (deg) | duty I / Q after (%) | ixt / qxt / qdt | same_draw Q / I (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---|---|---|
| s2_tt700 (tt_fout_mhz_700.0) | 3.2 | 3.1 | 554.3 | 28566 (105) | 125389 | 179.0 | 0.048 | 49.97 / 49.98 | 30/30/32 | -0.0009 / -0.0028 |
| s2_tt400m (tt_fout_mhz_400.0) | 3.2 | - | 581.2 | 29935 (108) | 121145 | 184.6 | 0.185 | 49.88 / 50.01 | 22/23/32 | -0.0008 / -0.0001 |
| s2_tt400m (sample_1) | 3.0 | - | 596.6 | 30714 (108) | 124177 | 173.0 | 0.332 | 49.93 / 49.93 | 15/20/41 | +0.0036 / +0.0010 |
| s2_tt400m (sample_2) | 3.2 | - | 640.3 | 32955 (113) | 133214 | 181.3 | 0.845 | 50.09 / 49.99 | 19/24/33 | -0.0054 / -0.0005 |

Against the one deck (the section above, tt, 700 MHz: 481.7 ns, 24 918 points, 117 078
iterations, 11.7 minutes of user CPU at a load of 22 to 24): 15 % more simulated time (each later
deck's start, 20 ns, and its frequency check) and 7 % more iterations, at about a quarter of the
CPU (3.1 minutes, at a load of 6 to 12: the same run costs more on a fuller machine). The
figures differ from the one deck's runs as the trims do (221b4b3 resized them) and as the presets
fall; the same-draw check (Q's duty at the start of the second deck against the first deck's
before trim, I's at the start of the third against the second's) holds within 0.006 % in all
four, under the bound of 0.1 % that the bench now takes.

The sign-off's 22 runs of the bench on the converters of this commit (crossing trims referenced
to the ring's bias, 0.75 um delay units), the runs of docs/tables/quad_samples.md and quad_pvt.md
(snapshots /tmp/lead/snap4 and snap6, 2026-12-21 07:58-08:29 UTC, four to eight runs at once
under `nice -n 19`, nothing else on the machine for the later ones): 2.3 to 4.7 minutes of wall
a run (the bench's wall_s), the three runs with a decision left to settle on its own
(docs/failures/quad-preset-standoff.md) the longest, 4.5-4.7 minutes.
