# qclk_seq: lock and loss could cycle for ever, with nothing to count it

**Seen.** A reading of qclk_seq: each lock and each loss cleared the try count, so a loop that
locked and lost lock again and again never reached FAIL, and only the sticky lost_lock showed
that it had lost lock at all.

**Cause.** No count of locks and losses.

**Fix.** The sequencer pulses lock_p at every lock and loss_p at every loss of lock in CAL or
RUN (by the lock detector or a reference loss), and the register block counts them in LOCKS
(0xD) and LOSSES (0xE), held at 255 and cleared by a write. Case steady_error_flagged (bench logic in the clean-clone .ci/run of 545688e): with the
fb input 0.1 % off, lock and loss cycled 6 times in 12 000 cycles, and both registers read 6.
