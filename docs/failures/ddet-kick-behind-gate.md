# qclk_ddet: the comparator's kickback behind a transmission gate

**Seen.** With the duty detectors that read the clock's own low-pass, their last section's
capacitor (0.21 pF) ahead of the four transmission gates (0.84 um) that exchange the two ladders
at the comparator, bench quad under the locked rows' 8 mismatch samples at tt (make quad-samples,
2026-12-23 14:46-15:10 UTC) failed 14 of its 16 runs in bench det's measurement: "the decisions
never flipped", the comparator of a duty detector deciding the same way at every one of its four
clocks with outp - outn 10-12 mV off zero on either side. The runs without mismatch passed, with
the comparators' thresholds within 0.3 mV of zero; bench det at tt had put the kick, the largest
jump of outp - outn within 3 ns of a comparator edge, at 31.8 mV (3.6 mV for the detector before).

**Cause.** The comparator's inputs sat on the gates' junctions and its own gates only, behind
about 3 kohm: the charge that the StrongARM latch kicks into its inputs at each decision raised
them by tens of millivolts before the ladder could take it, and under mismatch the two inputs'
shares of that kick differ, which is an offset of the decision itself. The aims' prior of +-10 mV
about zero did not reach it.

**Fix.** The last section's capacitor moves to the comparator's side of the gates (Cop, Con,
0.30 pF at outp and outn), the gates widen to 2 um (about 1 kohm), and the ladder's middle
sections are resized so that its slow mode stays near 39 ns (R2p, R3p about 20 kohm, C1p 0.21
pF). Bench quad at tt, 700 MHz without mismatch and under samples 1 and 2 then finished
(comparators' thresholds +0.25, +0.37 and +7.87 mV on I's detector).
