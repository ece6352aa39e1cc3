# qclk_lockdet: a steady error of 0.1 % was flagged only at the margin

**Seen.** A reading of qclk_lockdet: its leak forgave one slip after 32 windows of 32 cycles, so
a steady frequency error slipping less than one cycle in 1024 (0.098 %) was never flagged, and
one of 0.1 % (a slip every 31.25 windows) only just. It enters lock at +/-1 count in 256 cycles
(0.39 %), so a loop with an error between the two locks and is never flagged.

**Cause.** LEAK = 32 windows set the detector's resolution at 1/1024.

**Fix.** LEAK = 64 windows (2048 cycles): an error of 1/2048 (0.049 %) or more is flagged at its
second slip. The resolution is stated in the datasheet's control-logic section. Case
steady_error_flagged (bench logic in the clean-clone .ci/run of 545688e): the logic's fb input 0.1 % fast and 0.1 % slow is flagged at the second
slip, and so is 0.0625 %; case slips_leak takes slips 68 windows apart for the leak.
