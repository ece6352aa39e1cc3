# qclk_ctrl: a stopped reference went unseen while it lasted

**Seen.** Every flop of qclk_ctrl ran on the reference, `locked` included. While the reference
was stopped, en stayed 1 and hold 0, the pump acted on feedback edges alone and vctrl ran
towards a rail; `locked` stayed 1 and the registers could not be read. Bench logic's case
loss_ref_stopped (3 us without a reference at tt, N = 7) on d935619, run 2026-12-22 23:53 UTC
(its folder not kept): lost_lock came 30 reference cycles after the reference returned, with
vctrl at 1.334 V against 0.947 V locked.

**Cause.** Nothing watched the reference from a clock that keeps running while it is away.

**Fix.** rtl/qclk_refmon.sv, on fb: a Gray count of the reference crosses into the fb domain,
and 16 fb edges in a row without a change raise `ref_lost` (a pin). Through a chain that clears
asynchronously and releases on the reference's edges, it clears `locked` and det_en and sets
hold at once, with no reference edge; once the reference returns the sequencer restarts, sets
lost_lock (in CAL or RUN) and REFMON's sticky ref_lost, and counts the loss. The bench steps the
loop model through the gap and drives its feedback edges (benches/logic/harness.py). Case
loss_ref_stopped since (bench logic in the clean-clone .ci/run of 545688e, 2026-12-23 02:04-03:26
UTC): ref_lost 20 fb edges (250 ns) after the last reference edge, vctrl at
most 1.201 V before the hold and 0.922 V (the hold voltage) at the end of the gap.
