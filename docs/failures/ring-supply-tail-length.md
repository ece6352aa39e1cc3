# qclk_bias: the supply sensitivity rose when the tails were made longer

**Seen.** With the tails of ring, replica and vbp buffer made 3.3/0.9 (was 1.1/0.3) for flicker
noise, and the replica and the amplifier eight times wider with the supply leak Xfrx scaled with
them (8 x 0.35 x 400), bench ring's supply row at tt rose to 0.149 %/% (band 7, vctrl 0.733 V,
690 MHz; `signoff sim signoff/qclk.toml ring --corner tt`, 2026-12-23 10:00 UTC, the ring's tail
then drawn in two rows), against 0.088 %/% before. A longer tail had done the same in the jitter
attempts (0.6 um: 0.130 against 0.084 %/% at the same point) and in the ring's first sizing
(0.25 against 0.20 %/%), and the reason was not known.

**Cause.** Scratch runs of bench ring's supply deck at that point (the bias, the extracted ring
and the four converters, vdd 1.8 V +/- 1 %, vctrl held below vdd, 160 ns, frequency after 100
ns; a second pair with vbn held and vbp held below vdd by sources, a design analysis, not a bench;
2026-12-23 10:20 UTC):
- The ring alone (vbn and vbp held) moves 0.242 %/% with the new tails, 0.332 with the old: its
  tails' output conductance relative to their current at 0.25 V is 0.35 /V against 0.53 /V (the
  flicker table, docs/tables/flicker_tt.md), so the longer tail helps the ring itself.
- The loop takes back what the replica sees: the replica's tails sit at about 0.9 V, where their
  drains rise with vdd as well, and the loop lowers vbn until the replica's current is back.
  That answer halved, from 0.366 to 0.186 mV of vbn a percent of vdd, since at 0.9 V the long
  tail's relative output conductance fell further (0.07 against 0.16 /V) than the ring tail's at
  0.25 V. The net, 0.149 against 0.145 %/% for the old sizes at the same point, stayed; the
  worst point of the row moved to where 700 MHz now lies in band 7.

**Fix.** Twice the leak that the eightfold replica would carry, 16 x (0.35 x 400): vbn falls by
0.236 mV a percent at that point and the scratch figure is 0.100 %/% (24 units: 0.056 %/%, but
over-compensated at the fast end, -0.016 %/% in band 5 and more at ss). Bench ring with the
four-row ring: 0.052 %/% at tt, 0.086 at ss and 0.110 at ff (signoff sim at each corner,
2026-12-23 10:27-10:36 UTC), against 0.088, 0.052 and 0.134 before the tails changed.
