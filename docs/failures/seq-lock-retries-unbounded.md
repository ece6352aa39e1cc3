# qclk_seq: the lock time-out retried without limit, and BAND could wait for ever

**Seen.** A reading of qclk_seq. (1) A LOCK time-out went back to PRESET every time, with no
count and no status: a loop that can't lock (a reference out of range, a dead ring) retried
for ever and nothing said so. (2) In BAND with band_ovr set the state lasted 16 cycles; if
band_ovr was cleared during them, the state waited for band_done from a search that was never
started, for ever. On a copy with the old behaviour restored, case lock_never_gives_up (15 MHz
reference at N = 7: 105 MHz, below band 0 at the pump's compliance) missed ("no FAIL within
7883 cycles", states PRESET, BAND, LOCK repeating) and case band_override_cleared missed ("still
in BAND 600 cycles after band_ovr was cleared") (scratch run of bench logic on that copy,
2026-12-20 18:31 UTC, its folder not kept).

**Cause.** Neither the attempts nor the BAND state had a bound.

**Fix.** BAND ends after BAND_TO = 512 cycles without band_done (the search takes 385) as a
failed attempt; after LOCK_TRIES = 3 failed attempts in a row the sequencer goes to FAIL (state
6): lock_fail set (an output and STATUS[7]), the ring parked (en low), hold high, until a relock
command, a ratio change or reset. Both cases pass since (a run of bench logic, 2026-12-20 18:32
UTC, its folder not kept: FAIL after 7687 cycles, three attempts; BAND left after 510 cycles and
locked 803 cycles later).
