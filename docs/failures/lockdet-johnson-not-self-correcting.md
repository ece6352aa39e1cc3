# qclk_lockdet: the fb counter could be upset into a cycle that only reset left

**Seen.** A reading of qclk_lockdet: its 6-bit Johnson counter (bit 0 takes not bit 5, the rest
shift) has 64 states, of which its count uses 12; the other 52 form five other cycles, and a
counter upset into one (a glitch on fb, a supply kick) stays there until rst_n. Its decoded
value then gives the lock detector and the band search wrong counts for ever, and the sequence
repeats PRESET, BAND and LOCK time-outs. Case counter_upset_recovers of bench logic forces the
counter to 000010 on a locked loop; on a copy with the old counter restored it missed ("counter
still outside its count 20 cycles after the upset: 110100"; scratch run of bench logic on that
copy, 2026-12-20 18:31 UTC, its folder not kept).

**Cause.** A plain Johnson counter is not self-correcting; the design relied on reset alone.

**Fix.** Bit 0 takes not(bit 5) and (bit 1 or not bit 4). On the 12 states of the count the
extra term is 1 (the one state of the count with bit 4 set and bit 5 clear is 011111), so the
count is unchanged; from each of the 52 other states the counter reaches its count within 19 fb
edges (all 64 states stepped in a scratch script). The case passes since (a run of bench logic,
2026-12-20 18:32 UTC, its folder not kept: back in the count after 20 cycles, locked in RUN
again 815 cycles later through a loss and a relock).
