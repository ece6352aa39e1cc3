# qclk_lockdet: the locked-state accumulator never leaked

**Seen.** A reading of qclk_lockdet: while locked, every window's slip (count - 32) was added to
an accumulator that never leaked, and lock fell when it passed +/-2. Slips however far apart
added up; and since in simulation the locked count has no sampling ambiguity, two slips left it
at 2 and kept lock, a third dropped it. On a copy with the old accumulator restored, case
slips_leak missed: "lock dropped after slip 3, each 1152 cycles after the last" (scratch run
of bench logic on that copy, 2026-12-20 18:31 UTC, its folder not kept).

**Cause.** No time constant in the accumulator. Its +/-2 tolerance was set for the sampling
ambiguity of an fb edge next to the rising edge of clk, where the count was sampled.

**Fix.** The accumulator leaks one count toward zero after LEAK = 32 windows (1024 reference
cycles, 10.24 us) without a slip, and tolerates +/-1: two slips of the same sign less than 32
windows apart drop lock, two further apart do not. The fb counter is now sampled on the falling
edge of clk: at lock the fb edges sit next to the rising edges (the PFD aligns them within its
static offset and the reference buffer's and routes' delays), so the falling-edge sample sees a
settled count and a slip is counted exactly, which is what makes +/-1 safe. A frequency error
below 1/(32 x 32) = 0.1 % is no longer flagged (the leak keeps up with it); the lock criterion
holds the loop within 0.4 %. Case slips_leak passes since (a run of bench logic, 2026-12-20
18:32 UTC, its folder not kept: three slips 1152 cycles apart kept lock, two 8 windows apart
dropped it 32 cycles after the second).
