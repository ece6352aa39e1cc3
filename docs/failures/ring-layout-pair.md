# qclk_ring layout: the pair redrawn as a cross-quad

**Seen.** The pair was drawn as two mirror-image halves in one row (tail A outn A tail | tail B
outp B tail): not interdigitated or common-centroid, so a gradient across the stage gives Xm1 and
Xm2 an offset. Redrawn as a cross-quad in two rows (R1: A | B, R2: B | A), the tries below failed
before the drawing now in layout/qclk_ring.py passed. Each was checked with `python3
layout/qclk_ring.py`, `signoff run signoff/qclk_ring.toml --only drc,lvs,pex` and `signoff extract
signoff/qclk_ring.toml qclk_ring` (sum of the capacitors on each ring net), 2026-12-22 between
19:30 and 19:50 UTC.

1. **DRC, npc.1 (KLayout, 8 places).** *Cause:* R2's dummies had their gate contacts below R2, in
   the channel over R1's gate contacts, 0.34 um higher and 0.21 um to the side; the two contacts'
   nitride cuts (npc) merged through a neck narrower than 0.27 um. *Fix:* every dummy of the pair
   has its gate contact above its row, level with the row's own gate contacts, so that their npc
   merges whole.
2. **DRC and LVS on a trial resize (pair of 6 fingers a side, on a copy of the schematic).**
   KLayout's and Magic's poly.2, licon.2 and npc.1; LVS found each stage's tail joined to vss.
   *Cause:* R1's dummies' gate contacts, below R1, ran into the upper tail row's dummies' contacts
   once the pair's rows were as wide as the tail's, joining the pair's dummies (on the tail) to
   the tail row's (on vss). *Fix:* as in 1 (no gate contact of the pair below its
   row). The project's sizes and trials with 4 and 6 fingers a side, and the earlier trial resize
   (loads of 4 fingers and l = 0.18, pair of 4, tail l = 0.5), then passed DRC and LVS.
3. **LVS, every sKp shorted to sKn.** A trial of short runs over R1 drew outn's and outp's R1 runs
   to 0.2 um past the stage's axis, where they overlapped. *Fix:* each run is drawn from its column
   over its own contacts only.
4. **Wiring 3.1 fF above the mirrored pair's 13.0 fF.** The first cross-quad that passed (16.07 to
   16.13 fF a ring net, spread 0.066 fF) gave every output and input a run across both rows, at
   swapped heights in R1 and R2, and kept the columns at 1.16 and 1.74 um from the axis. *Cause:*
   the second row lengthens every column of the stage by about 3.2 um (a trial extending a net's
   two columns by 2 um each added 0.64 fF), and the runs across R1 added met1 and coupling to the
   complement (short runs there saved 0.6 fF). *Fix:* short runs over R1
   (each net's R1 devices are on its column's side), a lower channel between the rows (R1 needs
   one gate run), inputs at 0.70 um and outputs at 1.74 um: 14.86 to 14.92 fF, still 1.9 fF above
   the mirrored pair (open: see below).
5. **Unequal nets within a stage.** With both higher runs on a stage's n side (outn's R2 drain run
   and inn's upper R2 gate run), sKn carried 0.036 fF more than sKp, and with both on the p side
   0.037 fF less. *Cause:* the net on the higher R2 drain run carries 0.021 fF more, the input on
   the upper gate run (with its li1 stubs) 0.016 fF more. *Fix:* outn takes the higher drain run
   and inp the upper gate run, which sit on different ring nets of a stage: sKp and sKn of the
   inner stages now differ by 0.003 to 0.007 fF, and the eight nets lie within 0.061 fF.

**Open.** The cross-quad keeps every ring net alike (0.061 fF spread, 2.616 um2 of drain diffusion
each) but adds 1.9 fF of wiring and 0.56 um2 of drain diffusion (a drain region in each row) to
every ring net, and 3.2 um of height (28.53 x 24.97 um against 28.53 x 21.74 um). Bench ring and
bench ringcell have not been run on this drawing, so its frequency and I-to-Q figures on the
extracted ring are not yet known. A wider bus spacing (0.36 um for 0.30) would take back only
0.24 fF for 0.72 um more height.
