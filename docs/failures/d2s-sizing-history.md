# qclk_d2s: sizes that came from earlier versions, and what their figures were

**Seen.** The converter's header gave the sizes of its input stage, restoring pair, feedback
converter and dummy as "those of the version of 2026-12-20, whose figures are from scratch runs
of that date", and most of its trims' reasons compared the present sizes with the versions
before, partly on runs that were not named. A header that mixes versions does not say what the
present circuit does, nor which run a figure came from. Besides, five of its mirrors and
switches sat exactly on edges of the kit's model bins (W 1 or 3 um, L 0.5 or 1 um), where the
bin that the simulator takes depends on its mode (qclk_meas/bins.py reads the bins; the mirrors
were matched, each pair on one size, so in one bin, but the bin itself was the simulator's
choice).

**Cause.** The header was added to version by version; the input stage was kept from the version
of 2026-12-20 when the trims were rebuilt, and its reasons were not re-derived.

**Fix.** The header now gives the present version only: each size with its reason from the gm/ID
table (docs/tables/gmid_tt.md, `make tables`) and the figures of runs of the present circuit,
each named by bench or run, corner and time. The devices on bin edges moved 2 % into the bin
that the sign-off's ngspice took for them (under its `.spiceinit`, `ngbehavior=hsa`: the bin
above the edge, lmin <= L and wmin <= W; checked with ngspice's `show` on each size and with
the drain current 1 nm either side, 2026-12-22 18:49 UTC): Mb/Mt 1/1 to 1.02/1.02, M1/M2 3/0.15
to 3.06/0.15, Mgp/Msp 2/0.5 to 2/0.51, Mgn/Msn 1/0.5 to 1.02/0.51, Mtin, Mdan and the feedback
converter's Mon 1/0.15 to 1.02/0.15, Mi4n 3/0.15 to 3.06/0.15. The mirrors keep their ratios as
counts of identical units. tests/test_bins.py holds every MOS 2 % off the shared edges; the
moves of every block, and bench div, quad and loop before and after them, are in
docs/failures/kit-bin-edges.md.

## What the header said of the versions before (kept here, not re-run)

Input stage, restoring pair, feedback converter and dummy, the version of 2026-12-20 (scratch
runs of that date, their folders not kept; M1/M2 3/0.15, Mb/Mt 1/1, Mon 1.0/0.15):
- M1/M2: input capacitance 3.9 fF large-signal on each input (charge per cycle, tt, 700 MHz,
  1.0 V swing).
- At tt (.op): XRb 8.94 uA into Mb (nbias 0.672 V), Mt 52.9 uA; na fell to 0.603 V with the pair
  fully switched, a swing of 1.20 V; at balance na = nb = 1.203 V.
- Mra/Mrb 0.84/3.4 and Mka/Mkb 0.42/1.7 against 0.6/2.4 and 0.42/1.2: the smaller pair saved
  30 uW but widened the duty spread from 0.65 % to 0.98 % (sigma, 12 seeds) and the delay spread
  from 5 to 7.7 ps, in a version with 5-bit trims; the larger pair was kept.
- The feedback converter's fbclk edges about 48 ps rise, 41 ps fall (10-90 %) at tt, 700 MHz;
  the output inverter Mi4's out edges about 115 ps rise, 89 ps fall at tt (load then: a
  clkbuf_16 and 100 fF).
- The dummy: the four stages' crossings stayed within 0.05 deg of 45 deg apart.

The crossing trim's reference and DACs:
- Mrq at the ring tail's length (1.22/0.3): the I-to-Q spacing's sigma over 24 samples at tt was
  2.65 / 3.67 deg at 400 / 704 MHz against 2.02 / 2.87 deg with 1.84/1.2
  (docs/failures/d2s-trim-reach-spread.md).
- Mrn with 12 units (the version before): the pull-up's code-0 duty at ff, 400 MHz was 41.97 %
  against the 41.7 % or less that 4 sigma of the spread plus a code asked; with 9 units 40.47 %
  (scratch runs of the file's variants on the output path's deck, 2026-12-21 15:25-16:20 UTC).
- The pull-up base at code 0, ss, 700 MHz: with a base of 16 (and Mrn 12, Mi3n 3.3) I's duty was
  25.4 %, 18.2 % with Mi3n 2.9 and the 0.85 um delay units, 26.3 % with a base of 18 and 24.6 %
  with 19 and Mrn 9 (the base adopted). A pull-down base of 9 in place of 7 moved the mid-code
  duty by only -0.1 % and took 2.2 % off the reach up at ff, 400 MHz.
- With the reference diode of the version before (4 x 2/0.5) the unit's share of the reference
  followed the two geometries (6.5 % at tt, 5.6 % at ss) and the pull-up at code 0 at ss,
  700 MHz fell 17 %, I's duty there to 5.0 %; with 16 of the DAC's own units a unit carries a
  sixteenth at every corner.

The output inverters and the delay trim:
- Mi3's NMOS was 2.5, then 3.3 um: with 0.85 um delay units and Mi3n 3.3 Q's duty at delay code
  63 lay 2.63 % above its mid-code value at ss, 700 MHz, with Mi3n 2.9 1.60 %, with Mi3p 7.5
  0.91 % but a mid-code duty of 48.07 % there (49.29 % with Mi3n 2.9); the weaker Mi3n also
  added to the delay trim's reach (ff, 400 MHz up 8.10 -> 8.41 deg with 0.85 um units).
- Delay-trim units of 0.75 um reached 7.42 deg up at ff, 400 MHz, 0.90 um 8.43 deg (Mi3n 3.3) and
  8.94 deg with Mi3n 2.9, against about 8.4 deg asked there (4 sigma of 2.03 deg, the ff spread
  of the version before, plus a code); the cost was Q's duty moving with the delay code at ss,
  700 MHz (+1.89 % at code 63, -0.22 % at 0).

Those figures are of the versions named, with the sizes on the bin edges; none was re-run.

