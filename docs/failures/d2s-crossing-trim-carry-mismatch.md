# Crossing trim: not monotonic at its middle carry under mismatch

**Seen.** make trim-sweep's second part (bench trim_sweep with SIGNOFF_SWEEP=xt: the crossing
trims of I and Q at one code together, every code 0-63, under mismatch samples 1 and 2 at tt, ss
and ff, 700 MHz; runs in a checkout of e1b4f0c, ended 2026-12-22 02:19 to 02:53 UTC). In
sample 2, I's duty falls from code 31 to code 32 at every corner: by 0.300 % at tt, 0.236 % at
ss and 0.359 % at ff, where the mean step over codes 28-36 without mismatch is +0.25 % at tt,
+0.27 % at ss and +0.25 % at ff. make trim-sweep again in a checkout of 456cc1f (KLU, ff at a
10 ps step; 2026-12-22 10:36-10:53 UTC, docs/tables/trim_sweep.md): the same falls, 0.300,
0.236 and 0.357 %. Q's crossing trim in the same sample, and both
trims in sample 1, are monotonic (smallest steps 0.07 to 0.24 %). The DNL at the other carries
(3/4, 7/8, 15/16, 47/48) lies within -0.5 to +1.4 of the table's LSB in all twelve sweeps.

**Cause (an estimate from the block's sizes, not traced in a simulation).** The trim is a
binary-weighted PMOS steering DAC (analog/qclk_d2s.spice, Mu0-Mu5: 2^k units of 0.42/0.75 um for
bit k, about 0.55 uA a unit at tt, 700 MHz). From 31 to 32 bit 5's 32 units take the place of
bits 0-4's 31: the step is one unit plus the mismatch of 63 units, whose sigma is sqrt(63), about
8, times a unit's. A unit of 0.32 um^2 at that current density has a current mismatch of some
5-10 % (the kit's Vth mismatch over the unit's gm/ID), so the step's sigma is about 0.4 to 0.8
of a unit: a fall at that carry in some draws is expected, and two draws say nothing of its
rate. Four sigma of monotonicity there needs the step's sigma under a quarter of a unit.

**Effect.** The calibration's binary search meets code 32 first; where a balance point lies
between the duties at 31 and 32, the search can end a code or two from the best one. Bench quad's
figures after trim under the rows' samples and make quad-beyond's draws stay inside 49-51 %, but
this eats into that margin.

**Not fixed.** Candidates: the upper bits thermometer-coded (segments of 8 units: a middle carry
then swaps 7 units for 8, a sigma of about 4 units' instead of 8), or units of four to six times
the area for the same current. Either changes qclk_d2s's decode or area and its figures; neither
is built yet (signoff/pending, xt_carry_mismatch).
