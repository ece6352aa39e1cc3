# bench loop: started 5 % slow, the closed loop does not lock within the run

**Seen.** `make loop-margin` (studies/loop_margin.py on the tt, 700 MHz run folder of the
clean-clone run of af10fd0, 2026-12-20 04:03-05:13 UTC; docs/tables/loop_margin.md): the closed
loop started 40 mV above the preset control voltage (the ring 5.56 % slow), with the bench's own
run length (2.02 us). Over the last 100 reference cycles the offset moved 21.6 ps peak to peak
(the lock row allows 10) and the frequency error was -18.7 ppm; the offset came within 5 ps of
the window's mean at 1.10 us, so the window still held the end of the acquisition. With the
preset start the same run locks (3.41 ps in the clean-clone runs).

**Cause.** The bench sets its run from the model's settling for the preset start (0.99 us to
2 ps, then the 100-cycle window and a guard). A start 5 % off frequency first slews the control
voltage: the model's event loop, which acquires as the tri-state PFD does, puts that start's
settling to 2 ps at 1.15 us, and the transistors settle somewhat later than the model. The run
that was shortened for CI's time keeps no margin for such a start.

**Fix.** Not applied. A run length set from the model's settling for a 5 %-low start (about
0.16 us, 8 %, longer at every corner) would hold the margin, but the whole `.ci/run` already
stands at about 100 minutes (signoff/pending `ci_time`), so the bench keeps its length and
signoff/pending `loop_margin` holds the miss with these figures.
