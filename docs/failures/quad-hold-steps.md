# Bench quad: the output path's frequency hold out of steps

**Seen.** In the clean-clone .ci/run of 2821db8 (2026-12-23, 16:00 UTC on), bench quad under the
rows' sample 8 at tt, 400 MHz failed before its calibration: "the ring did not reach 400.0 MHz
in 10 steps (last 399.51 MHz)", 0.12 % off, outside the 0.1 % that the bench accepts once its
secant steps on vctrl are spent (the other 17 runs under mismatch held the ring).

**Cause.** qclk_decks/outpath.py's lock_frequency() takes at most SECANT_STEPS = 10 secant steps on
vctrl, each after SETTLE_S; the filter's C1 still follows the earlier steps, so a step can land on
either side, and under that draw (with the duty detectors' low-passes now on I and Q) ten steps
did not come within the bench's tolerance.

**Fix.** SECANT_STEPS = 14. The tolerances (TOLERANCE_HOLD 1e-4, the accept of 1e-3 after the
steps) are unchanged; a run that holds the ring within ten steps takes the same steps as before.
