# Loop bench: each closed-loop run costs an hour or more of one core

Seen: the sign-off of the last clean-clone CI run took 81 minutes, mostly six runs of bench loop
(tt, ss, ff at 400 and 700 MHz) of 60 to 75 minutes each; CI's whole limit is 120 minutes, and
about 30 more runs are to come. Measured here on scratch slices of the bench's own decks (tt,
700 MHz, docs/tables/loop_cost.md).

Cause, in three parts:
- The cost of a time point. The closed loop steps at 20 ps (the step study shows that a coarser
  step leaves numerical wander, docs/failures/loop-step-jitter.md), 500 points a reference cycle,
  with 4.7 Newton iterations a point, and each iteration evaluates about 800 transistors whose
  kit models carry a body-resistance network (4353 equations): 27 ms a point at a load of 1 to 3
  on this machine, 45 ms at a load of 6 to 7. Model evaluation is 64 to 74 % of it; a looser
  relative tolerance saved only 6 % of the iterations.
- The settling tail. The filter's zero (R1 C1 = 7.7 kohm x 52 pF = 400 ns) leaves a slow term in
  the response to the 1.25 ns phase step: the model (qclk_model.sampled, with the parameters that
  the bench measures at tt) puts the error within 3 ps of its final value after 165 reference
  cycles at pump code 3, and after 158 at code 5, the fastest code that keeps the bandwidth under
  5 MHz; the transistors settled within 5 ps at 1.39 us in the last whole run. The row's window
  of 100 reference cycles comes after that, so no run can be much shorter than 2.6 us with this
  filter, whatever the pump code. Started 5 % slow (vctrl 40 mV high), the loop needs about
  0.6 us more (1.99 us on transistors in an earlier 3 us run, 2.27 us in the model's event loop).
- The preset: ten open-loop runs (eight bands and two secant steps, 45 ns at 13.3 ps), each deck
  loaded anew, took 7 minutes with the first-edge run.

Fix, in part: the preset bisects the bands and runs the secant at the closed loop's step, with
shorter runs, to 0.02 % (six runs, about 2.7 minutes, where 0.2 % was asked before); the run's
length comes from the model's settling for the corner plus the window and a guard (2.76 us at
tt, 700 MHz, against 3 us). The preset, the block parameters and the first-edge run now take 3.1
minutes where the preset and first-edge run took 7.3; the closed-loop run itself is still about
62 minutes of one core at a load of 1 to 3 and 1.7 to 1.9 hours at a load of 7 to 8 (the run at
tt, 700 MHz had not ended after 105 minutes), so CI's limit is still missed. What would bring it down
further is outside the bench: a filter whose zero sits higher (a shorter tail; the loop design
note's phase margin has to be kept), or fewer closed-loop runs in CI.

Fix, second part (2026-12-19, from 17:15 UTC): the loop filter's zero moved from 0.40 to 0.82 MHz
(R1 8.0 kohm, C1 24.4 pF, C2 1.03 pF, from the model's filter scan, docs/tables/filter_scan.md),
which halves the model's settling of the 1.25 ns step (to 2 ps: 0.90-1.25 us in the slowest band
at each corner, against 1.18-2.24 us); the run's bound is 2 ps (docs/failures/loop-window-tail.md)
and the 400 MHz runs step at 28.57 ps. The core itself had grown meanwhile: with the 6-bit trims
and the chopped detectors the closed-loop deck has 5383 equations and costs 53-57 ms a point
(tt and ss, 5-8 runs on the machine), twice the figure above: a 2.02 us run at ss, 700 MHz, took
80 minutes. A scratch slice (15 ns of the tt, 700 MHz first-edge deck) took 3217 Newton
iterations for 615 points, and 2013 with the three idle comparators left out, or with only
their output inverters' drains taken off the core's cmpi, cmpq and cmpqd pins (docs/tables/
loop_cost.md); why that connection costs a third of the iterations is not known, and nothing was
changed for it.

Third part (2026-12-19, after the clean-clone run of 02af84f, whose sign-off took 127 minutes
with ff, 700 MHz at 115): bench loop runs qclk_core without the three comparators
(benches/loop.py, loop_core), idle in the loop; pending row loop_comparators until their cost
is understood and they are put back. Their output nets, then driven by nothing, carry 1 Mohm to
ground in the deck: with only their wire capacitance the operating point of the ff, 400 MHz
first-edge run had not converged after 9 minutes (with the resistors: 28 s for a 0.5 ns run).

Fourth part (2026-12-20): the comparators are back. Bench loop runs analog/qclk_core.spice
itself, every block in, with the logic's levels while it waits for lock (det_en, chop and
cmpclk low: the detectors off and the comparators idle; cmpi, cmpq and cmpqd loaded by 5 fF
each, with no resistor), and the PFD starts from its own reset (hold, no .ic). The history, as
the bench's comment held it: in 15 ns slices of the tt, 700 MHz deck the three comparators had
cost 3217 iterations against 2013 without them, and in 60 ns slices 12 756 against 8341; at ff
the first-edge run went only from 5.8 to 5.4 iterations a point; with them the slowest run (ff,
700 MHz) took 115 minutes. The bench's guard after the window is 3 reference cycles (10 before,
for CI's time). With the core as it now stands (the feedback and dummy converters without back
ends, the detectors enabled by det_en; the later snapshot decodes det_en and chop once for the
three detectors), `signoff sim signoff/qclk.toml loop --corner tt --at fout_mhz=700` on two
snapshots of the working tree (schematic; beside other runs, a load of 4-8 in the first and 2-5
in the second):

| snapshot (UTC) | equations | 15 ns first-edge run: iterations (time points) | closed loop (us) | time points (rejected) | iterations | it. a point | closed loop (s) | bench (min) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 18:19 (run 18:21-19:17) | 4569 | 2887 (618) | 2.13 | 89 095 (2803) | 423 116 | 4.6 | 3200 | 55.7 |
| 19:27 (run 19:28-20:17) | 4436 | 2859 (616) | 2.04 | 85 120 (2506) | 402 904 | 4.6 | 2804 | 48.9 |

against 85 307 (4222), 453 751 iterations and 5.1 a point for the 2.03 us run at tt, 700 MHz
of the clean-clone run of af10fd0 (without the comparators, with the detectors on, which en
enabled then). Time points are the accepted ones, iterations a point over accepted and rejected
points, seconds the closed loop's `rusage`; which change of the core brought the iterations a
point down was not isolated.
