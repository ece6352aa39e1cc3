# Row jitter (estimate at tt, 700 MHz; attempts 1 to 3)

The row asks for at most 10 ps rms, 10 kHz-50 MHz at 700 MHz, tt. The figure is an estimate:
device noise from `.noise` and simulated impulse sensitivities, carried through the loop model
(qclk_decks/jitter.py `estimate`); it is not a simulated random jitter. Starting point: 44.9 ps rms
(bias 40.5 ps, the ring's own devices 19.4 ps, filter resistor 2.0 ps, pump 0.7 ps; the
failure note "Jitter estimate: 43-49 ps rms against the specification's 10 ps").

How each attempt was run: on the schematic (transistors with junction areas and estimated wire
loads), in a scratch copy of the project with only analog/qclk_ring.spice and
analog/qclk_bias.spice changed (qclk_d2s and the other blocks as in the project at 11:31 UTC).
The estimate ran at tt with the corner header and cell netlist
set up as signoff sets up a command bench, the example loop parameters of tests/cases
(params_tt.json) and the model's pump code 4; one core. Bench ring ran as
`signoff sim signoff/qclk.toml ring --corner tt` inside the same copy. The choice of sizes came
from scratch `.noise` runs of qclk_bias with the ring at its operating point (tt, band 6,
vctrl 0.947 V), per device, referred to vctrl; "bias noise" below is that figure at 1 MHz.

Analysis behind the attempts (same `.noise` run, starting sizes): at vbn, 0.1-10 MHz, the
replica's tail units Xfrt give 51 % and the band leg Xfrl0 19 % (94 % of each is flicker), the
amplifier's mirror Xano/Xand 12 % and 11 % (81 % flicker), the band transmission gate Xtgn0 2 %
(thermal), the amplifier pair 4 %; 231 nV/rtHz at 1 MHz referred to vctrl. The replica loop
holds the replica's total current at the value that vctrl sets, so a noise current of the
replica's tail moves vbn by what cancels it, and every ring tail's current moves by the same
share of its own current: the ring's frequency noise follows the replica tail's noise relative
to the replica's current, and the amplifier's input noise. Both fall with more current in the
replica and the amplifier (wider, the same density) and with more gate area at the same current
density (longer, the same W/L). A capacitor on vbn does not lower this noise inside the replica
loop's band (the loop itself puts it there); it was added in attempt 2 for the loop's
stability only.

## Attempt 1: tails and mirror twice as long at the same W/L

Changed: ring tail Xmt 8 x 2/0.3 -> 8 x 4/0.6; replica tail units Xfrt and legs Xfrl0-2
1/0.3 -> 2/0.6 a unit (the same units, 8, 3, 6, 12); vbp buffer tail Xbrt 4 x 2/0.3 ->
4 x 4/0.6 (the ring-to-replica and ring-to-buffer ratios kept); mirror Xand/Xano 2 x 2/0.5 ->
2 x 4/1.0. Junction areas by the project's rule (0.29 W).
Why: four times the gate area of each flicker source at the same current density and
saturation voltage (ring tail vdsat 0.108 V against 0.106 V at the balance point, .op, tt).
Bias noise: 153 nV/rtHz (from 231).

Estimate (tt, a scratch run whose folder is not kept, 12.3 min, 676 s of one core; band 6, vctrl
0.908 V, 703 MHz): **30.6 ps rms**. By source: bias 27.6 ps, ring devices 13.0 ps (tails -87.4
dBc/Hz at 1 MHz free-running, before the loop, from -82.9), filter resistor 2.0, pump 0.7,
reference buffer and divider under 0.05 ps each.

Bench ring at tt (`signoff sim signoff/qclk.toml ring --corner tt` in the scratch copy, which is
not kept): the run did not finish within signoff's 30-minute time-out for the bench, so signoff
recorded no row. The figures the bench printed before it was stopped: fmin 208.5 MHz (range_low
<= 400: met), fmax 1532 MHz (range_high >= 700: met), smallest band overlap 68.6 % (>= 5: met);
supply sensitivity at the points reached (bands 0-5) up to 0.130 %/% (band 4; <= 0.2), against
0.084 %/% at the same point for the starting sizes (a run of the same bench on the starting sizes
in the project's build folder, started 11:17 UTC, whose log ends in band 6's supply runs); bands
6-7 and the start-up not reached. Bias current 235 uA at the point nearest 700 MHz (band 2, vctrl
0.5 V).

Kept: no (superseded by attempt 2, which keeps its ring and tail lengths).

## Attempt 2: attempt 1, with the replica and the amplifier four times wider, and a vbn capacitor

Changed, on top of attempt 1: replica units x 4 (Xfrp and Xfrt 8 -> 32 units, legs 3/6/12 ->
12/24/48, the pair units with them); replica loads Xfrld/Xfrlb 0.5/0.15 -> 2/0.15; the replica
resistor Xfrr doubled twice (four 0.35 x 16.5 in parallel: Xfrr, Xfrr2-4); amplifier pair
Xaa/Xab 1/0.15 -> 4/0.15, its supply switch Xasw 2/0.15 -> 8/0.15, mirror Xand/Xano 2 -> 8 units
of 4/1.0; band transmission gates Xtgn0-2/Xtgp0-2 0.42/0.15 -> 1.68/0.15; XCvbn, a MIM capacitor
of 20 units 10 x 10 um (about 4.1 pF) from vbn to vss. The ring is that of attempt 1.
Why: four times the replica's current at the same density (its relative noise / 4) and four
times the amplifier's gm (its input noise / 4); the wider gates keep their thermal noise at the
legs' larger gates small. Without XCvbn these sizes gave a 16.5 dB peak of vbn / vctrl at 168 MHz
(ac, tt; the starting sizes 7.1 dB at 238 MHz, attempt 1 4.1 dB at 106 MHz); with it 0.1 dB at
36 MHz, flat (0.02 dB) to 10 MHz. Bias noise: 73 nV/rtHz (from 231).

Estimate (tt, a scratch run whose folder is not kept, 11.0 min, 625 s of one core; band 6, vctrl
0.909 V, 699 MHz): **18.1 ps rms**. By source: bias 13.2 ps, ring devices 12.2 ps (tails -88.4
dBc/Hz at 1 MHz free-running, before the loop), filter resistor 2.0, pump 0.7, reference buffer
and divider under 0.05 ps.

Bench ring at tt (`signoff sim signoff/qclk.toml ring --corner tt` in a second scratch copy, not
kept; a `minutes = 20` entry for bench ring was added to the copy's signoff/qclk.toml, which set
the time-out to 20 minutes, shorter than the default): the run was stopped by that time-out after
the band sweep and five of the supply runs, so signoff recorded no row. Figures the bench
printed: fmin 205.0 MHz (range_low <= 400: met), fmax 1552.7 MHz (range_high >= 700: met),
smallest band overlap 69.6 % (>= 5: met); supply sensitivity at bands 0-2: up to 0.110 %/% (band
0, vctrl 0.733 V; the same as attempt 1's 0.110, against 0.039 for the starting sizes). The
bias's supply current at the sweep point nearest 700 MHz (band 2, vctrl 0.5 V) is 809 uA (attempt
1: 235 uA); at band 6, 0.967 V, 300 uA against 112 uA for the starting sizes. Scratch supply runs
at the points the bench did not reach (the bench's own decks, vdd -/+ 1 %, vctrl at the same
offset below vdd, 25 ns settling, frequency by the bench's own measure; their folder is not
kept): band 6 at vctrl 1.2 V (454 MHz): **0.182 %/%** (the starting sizes gave 0.132 at that
point, the largest of their run); band 7 at 1.2 V (589 MHz): 0.136 %/%. Band 6 at 0.967 V (640
MHz): 0.090 %/%; band 5 at 0.967 V (527 MHz): 0.118 %/%. Not measured: bias_start (start-up runs
not reached); supply sensitivity at bands 3-4 (attempt 1, the same ring, gave up to 0.130 %/%
there). ff (bench ring in another scratch copy, not kept, the same 20-minute time-out; stopped in
its supply runs, so no row recorded): the printed band-sweep figures fmin 298.2 MHz (range_low:
met; the starting sizes 289.8), fmax 1995.9 MHz (met; 2096), smallest overlap 67.7 % (met; 66.5).
ss: not run.

Kept: not yet. It lowers the estimate from 44.9 to 18.1 ps and held the range and overlap rows at
tt, but the supply sensitivity rose to within 10 % of its limit (0.182 against 0.2 %/% at tt,
band 6, 1.2 V), the start-up row and the other corners were not measured, and the larger bias
current wants the power row run again.

## Attempt 3: attempt 2 with every tail and the mirror three times as long

Changed, against attempt 2: ring tail 8 x 6/0.9; replica units and legs 2/0.9 a unit (the same
counts as attempt 2); vbp buffer tail 4 x 6/0.9; mirror 8 units of 6/1.5 (the same W/L as
before). vbn capacitor, loads, resistors, amplifier pair and gates as attempt 2.
Why: after attempt 2 the ring's tails and the bias share the jitter about equally; nine times the
tails' starting gate area at the same W/L. Bias noise: 60 nV/rtHz. The vbn / vctrl peak with
XCvbn: 1.7 dB at 45 MHz.

Estimate (tt, a scratch run whose folder is not kept, 10.6 min, 622 s of one core; band 6, vctrl
0.850 V, 700 MHz): **14.1 ps rms**. By source: bias 10.9 ps, ring devices 8.7 ps (tails -92.6
dBc/Hz at 1 MHz free-running, before the loop), filter resistor 2.0, pump 0.7, reference buffer
and divider under 0.05 ps.

Bench ring: not run (the two cores were taken by attempt 2's ring runs). Attempt 1's supply
sensitivity rose with the tail's length, so this attempt's supply sensitivity is the row to
check first.

Kept: no (not checked on bench ring).

## Attempt 4 (adopted): every tail of 3.3/0.9, the replica and the amplifier eight times wider, the vbp buffer twice, the ring redrawn

Starting point: the drawn ring and its bias as they stood after the layout (the estimate 32.3 ps
at tt: bias 30.7 ps, 90 % of the variance, the ring's devices 7.2 ps, the vbp buffer 6.8 ps, the
filter resistor 2.0 ps; bench model in the clean-clone .ci/run of 54e77ae).

Analysis. A `.noise` of the bias with the extracted ring at its balance point (tt, band 7, vctrl
0.852 V, the estimate's point then; the bias's noise at vbn referred to vctrl, per device;
scratch runs with the sign-off's header and .spiceinit, 2026-12-23 09:55-10:40 UTC): 224.5
nV/rtHz at 1 MHz, the replica's tail 75 %, the amplifier's mirror 21 %. The flicker table of the
kit's nfet_01v8 (studies/flicker.py, make flicker-table, docs/tables/flicker_tt.md) shows why the
earlier attempts' longer tails helped less than their gate area promised: at a given current the
drain current noise falls with L, not with W (16 fingers at 150 uA: 208 ppb/rtHz at 1 MHz for
1.1/0.3, 99.5 for 3.3/0.9 and 99.4 for 2.2/0.9), and relative to the current it falls as one over
the square root of the current at a given density. So:
- the finger of every tail (the ring's 16 a stage, the replica's units, the vbp buffer's) is
  3.3/0.9, the W/L of 1.1/0.3: vdsat 0.137 V against 0.131 at the ring's 150 uA, the ring-to-
  replica ratios still counts of one finger. The bias's noise alone: 143.9 nV/rtHz;
- the replica (its units, loads and resistors) and the amplifier's pair eight times wider at the
  same density, so that every current ratio to the ring stays: 72.5 nV/rtHz at four times;
- the mirror 16 x 2.2/1.2 (its noise, referred through the pair's gm, falls with L squared; L =
  1.8 gave 38.0 nV/rtHz but more peaking and, as 1.1/1.8, 75 mV of rep offset at vctrl 0.5 V):
  42.5 nV/rtHz at eight times;
- the vbp buffer a whole ring stage (16 tail fingers, 4 diode fingers), its tail's share halved;
- XCvbn 24 MIM units and the band legs' gates 16 x 2.2/0.15 for the bias loop's stability
  (qclk_bias, Compensation: at most 1.26 dB of peaking in bench ring's AC runs);
- the supply leak twice the eightfold one (docs/failures/ring-supply-tail-length.md);
- the ring's tail drawn in four rows (docs/failures/ring-layout-tail-rows.md): 16.0 fF a ring
  net against 14.9 fF before and 20.2 fF in two rows.
At the estimate's new point (tt, band 7, vctrl 0.787 V) the bias gives 40.8 nV/rtHz (the
replica's tail 54 %, the mirror 32 %, the amplifier's pair 8 %).

Estimate (bench model, `signoff sim signoff/qclk.toml model --corner C --out
build/signoff/pump_table/C`, the runs of make pump-table started side by side, ended 2026-12-23
10:29 UTC, a checkout of c218d83 with these sizes uncommitted; the extracted ring of four tail
rows in every run): **8.82 ps rms at tt** (band 7, vctrl 0.787 V, 709 MHz free-running at the
estimate's point): bias 6.23 ps, the ring's devices 4.18 ps (tails -97.5 dBc/Hz at 1 MHz
free-running, from -90.0), vbp buffer 4.07 ps, filter resistor 2.07 ps, pump 0.77 ps, reference
buffer and divider under 0.06 ps. ss: 9.30 ps (bias 6.19, ring 4.17, vbp buffer 4.95, resistor
2.30, pump 1.02); ff: 9.13 ps (bias 6.56, ring 6.04, vbp buffer 0.20: at ff the ring's frequency
hardly follows vbp there, -0.07 GHz/V against -1.44 at tt, resistor 1.86). With the ring's tail
still in two rows: 8.33 ps at tt (bench model at tt, 2026-12-23 10:00 UTC).

The rows at the same sizes (signoff sim at each corner, 2026-12-23 10:27-10:41 UTC):
- bench ring: range 116.7-1049.5 MHz at tt, 115.7-881.8 at ss, 176.7-1381.0 at ff; overlap at
  least 70.4 % (ss); supply sensitivity 0.052 %/% at tt, 0.086 at ss, 0.110 at ff (limit 0.2);
  bias_start 0.264, 0.381 and 0.145 us (limit 1);
- the loop model (bench model's loop figures with the pump table regenerated by make pump-table,
  the codes unchanged: 3, 3, 4, 4 for N = 4-7): bandwidth 3.08-4.49 MHz at tt, 3.51-4.74 at ss,
  2.65-3.88 at ff; phase margin at least 61.4, 63.0 and 53.6 deg;
- power, lock and the output path: bench loop and bench quad, in the whole .ci/run (the README's
  table).
The bias draws 1.12 mA at the estimate's point against 0.17 mA before (studies/oppoint.py, the
ring at its balance point): the replica 606 uA, the amplifier 279 uA, the vbp buffer 201 uA.

Kept: yes. The jitter row is met in this estimate; the estimate is not a simulated random jitter.

## Attempt 5 (rejected on analysis): a low-pass between the bias's vbn and the ring's tails

The bias's share of the estimate's variance lies at the loop's offsets: after the loop, half of
it below 2.1 MHz and 90 % below 7.5 MHz (attempt 4's estimate at tt, its phase-noise table by
source, the run of 2026-12-23 10:00 UTC). A low-pass from vbn to the ring's tails would also sit
in the phase-locked loop's path from vctrl to the ring's frequency, where a pole at f_c costs
atan(f_BW / f_c) of phase margin at the loop's bandwidth (3.79 MHz at tt, 700 MHz, band 7 in that
run, 4.25 MHz with the ring in four rows; the smallest margin over bands, ratios and corners is 53.6 deg against the row's 50). Applying a first-order
low-pass to the bias's and the vbp buffer's terms of that table, with the loop's shaping left as
it is (which favours the low-pass): f_c = 60 MHz (3.6 deg at 3.79 MHz, about what the margin
allows) takes the estimate from 8.33 to 8.31 ps; 23 MHz (9.4 deg) to 8.21 ps; 10 MHz (20.8 deg)
to 7.97 ps; only f_c = 1-3 MHz, inside the loop's bandwidth (52-75 deg), would halve the bias's
term. The low-pass was not built, and the supply step was not run on it.

## Attempt 6 (not possible within the rows): a wider loop

With attempt 4's ring the loop at tt, 700 MHz (band 7) is already 4.25 MHz wide at the pump
table's code 4 (3.98 MHz before, the ring's gain having risen from 0.994 to 1.063 GHz/V). One
code more for N = 7 (code 5) would give 5.11 MHz at tt, band 7 and 5.24 MHz at ss, band 7, over
the row's 5 MHz (qclk_model.pump_table's evaluate on the three corners' parameters of attempt 4's
runs); the pump code is one a ratio, for every band and corner, so the spread of the ring's gain
over bands and corners (2.99-4.32 MHz at code 4 for N = 7) leaves no wider code. The pump table
was regenerated (make pump-table's command on those runs) and kept its codes.

## Where this leaves the row

Met in the estimate at tt with attempt 4: 8.82 ps rms against 10 (9.30 ps at ss and 9.13 ps at
ff for the stretch row), the bias the largest term (6.23 ps), then the ring's devices and the
vbp buffer (about 4.1 ps each). It remains an estimate from `.noise` and simulated impulse
sensitivities, not a simulated random jitter. The CI run's figure is in the README's table.

## Before attempt 4

The best estimate reached is 14.1 ps (attempt 3, not checked on bench ring); attempt 2 gives
18.1 ps. Both still miss 10 ps. After attempt 3 the bias (10.9 ps) and the ring's tails (8.7 ps)
are still mostly flicker. What is left to try: more replica and amplifier current (the bias term
fell with it as expected, about 1/sqrt of the current), more tail area where the supply
sensitivity allows (it rose from 0.132 to 0.182 %/% at the worst point with the tails at twice
the length; why, with the same saturation voltage and a lower output conductance, is not known
yet), and a wider loop within the specification's 5 MHz. The ring term moves by about +/- 2 dB
from run to run with the kicks' phases (the failure note), so differences under about 2 ps in it
are not significant.

The three attempts' figures leave out the noise of the vbp buffer's own devices, which the
estimate did not count then. It counts them since 2026-12-21: on the present sizes (vbp buffer
tail Xbrt 4 x 2/0.3, as at the attempts' start) they add 7.7 ps in quadrature, 3.1 % of the
variance, and the estimate is 43.3 ps at tt, 42.7 ps from the other sources (bench model,
`signoff sim signoff/qclk.toml model --corner tt`, 2026-12-21 01:22 UTC, its folder not kept; the
failure note). Attempts 1 and 3 made that tail longer with the others (4 x 4/0.6, 4 x 6/0.9),
more gate area at the same density, which lowers its flicker; the term was not run on them. The
row stays missed.
