# qclk_ctrl: register writes switched a locked loop's codes live

**Seen.** A reading of qclk_ctrl and qclk_regs: icp was the pump table's entry of the ratio
through a multiplexer, so a write of that entry switched the pump current of a locked loop; a
BAND write under band_ovr, or a change of band_ovr, switched `band` through a multiplexer; and
trim_ovr set during a calibration left the calibration and the detectors running, with the
trims already taken from the registers.

**Cause.** The codes were levels chosen by register bits, with no rule for when they may change.

**Fix.** band, ratio and icp are flops that load only while the sequencer holds the loop (hold
high). A write that changes the band or pump code in use raises code_req, and the sequencer
restarts a running loop (LOCK, CAL, RUN) on it, without lost_lock; trim_ovr set during CAL
aborts the calibration (detectors off, RUN without cal_done). Case writes_to_locked_loop (bench logic in the clean-clone .ci/run of 545688e): no
loop code changes at an edge before which hold was low, the writes that change the loop restart
it and the others leave it alone.
