# qclk_seq: en, hold and det_en were decoded from the binary state

**Seen.** A reading of qclk_seq: en = (state != OFF), hold and det_en were gates on the 3-bit
state register. LOCK (3) to CAL (4) flips all three bits, so on a locked loop en could glitch
low and hold high for the skew between the state flops; en parks the ring and hold presets the
filter and resets the PFD in the analog core, so a glitch there is a disturbance of the locked
loop. qclk_cal's det_chop was likewise (state != idle) and phase. Case outputs_from_flops of
bench logic synthesises the logic (Yosys, flattened) and reads what drives each of en, hold,
det_en, det_chop and cmp_clk: on the old logic, en by an $_OR_, hold by a $_NOR_, det_en by an
$_ANDNOT_, det_chop by an $_AND_ (the same check run by a scratch script on the committed
rtl/, 2026-12-20); the case itself, on a copy of the new logic with en decoded from the state
again, missed ("en by [('$_NOT_', 'Y')]"; scratch run of bench logic on that copy, 2026-12-20
18:46 UTC, its folder not kept).

**Cause.** Outputs to the analog decoded from state instead of registered.

**Fix.** en, hold and det_en are flops loaded from the next state (no lag behind the state),
det_chop a flop set and cleared where the chop phase changes. The case passes since (a run of
bench logic, 2026-12-20 18:32 UTC, its folder not kept: each driven by a $_DFF_ or $_DFFE_ Q).
