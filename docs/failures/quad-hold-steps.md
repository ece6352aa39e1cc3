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

**Seen again.** make quad-beyond in a checkout of ceab87a (2026-12-23 23:15 to 2026-12-24 01:02
UTC): at ff, 700 MHz, draw 8, "the ring did not reach 700.0 MHz in 14 steps (last 699.18 MHz)".
Run again with each step printed (a scratch run of that draw's bench, a checkout of 23da120,
2026-12-24 03:11 UTC): after five steps the ring stood at 700.34, 700.14 and 700.14 MHz for
vctrl 0.85137, 0.85159 and 0.85174 V; the secant through the last two (0.001 MHz for 0.15 mV)
stepped to 0.82535 V and 727.7 MHz, and later secants through points as close wandered between
699.2 and 700.8 MHz until the steps were spent.

**Cause.** The C1 branch's lag (above) makes two points a few nanoseconds apart show a change of f
that need not follow the change of vctrl; the secant then divides by almost nothing.

**Fix.** next_vctrl() takes the secant only where its slope lies within half and twice
FIRST_SLOPE (the ring's -(df / f) / dvctrl, 1.4 /V at tt, 1.9 /V at ff from that run's second
and third points, 30 mV apart), and otherwise steps from the last point on FIRST_SLOPE. The same draw then held the
ring at 700.05 MHz on the ninth step (a scratch run, 2026-12-24 03:14 UTC).
