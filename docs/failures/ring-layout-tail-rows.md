# qclk_ring layout: the longer tail in two rows widened the ring and slowed it by 18 %

**Seen.** With the ring's tail resized from 16 x 1.1/0.3 to 16 x 3.3/0.9 and drawn by
layout/qclk_ring.py as before (two rows of m/2 fingers), the cell grew from 28.53 x 24.97 um to
52.53 x 29.37 um, each ring net's extracted wiring from 14.9 fF to 20.2 fF, and bench model's
tuning fell by about 18 % (band 7 at vctrl 0.5 V: 911 MHz at tt against 1098 MHz before; the
model bench at tt, `signoff sim signoff/qclk.toml model --corner tt`, 2026-12-23 10:00 UTC). At
ss that left little of the range above 700 MHz.

**Cause.** The eight ring nets run as full-width met3 tracks across the block, so their wiring
grows with the cell's width, and the width was set by the tail's rows: 8 fingers of 0.9 um and
two dummies make a row 12.08 um long, against 5.24 um for the loads' row and 3.15 um for the
pair's.

**Fix.** The tail drawn in four rows of m/4 (two pairs of rows, each pair's gates on one poly bar
and vbn line, the two vbn lines strapped in met2 at every stage's sides): cell 33.65 x 37.99 um,
15.99-16.04 fF a ring net, and band 7 at 1031 MHz at vctrl 0.5 V at tt (bench model, 2026-12-23
10:29 UTC). The row of 4 fingers (7.36 um) still sets the width; eight rows (drawn in a trial,
DRC and LVS clean) would give 25.17 x 55.23 um and 14.1 fF a net for 17 um more height and as many
dummies as fingers, and were not kept.
