# Bench det: the duty detectors' signal ladders still charging when det_en rose

**Seen.** The first bench det run on the duty detectors that read the clock's own low-pass (tt,
700 MHz, 2026-12-23) fitted different steps for I's and Q's detectors from det_en rising and gave
them different settling counts: 3 comparator clocks for I, 5 for Q, where the two detectors are
the same circuit on the same kind of clock.

**Cause.** The signal ladder sits on the clock from the start (it has no enable), and it starts
from the deck's operating point, where the stimulus leaves I low and Q high. With det_en rising
about 3 ns after the start, the reference ladder's step from vss to its divider's tap and the
signal ladder's own charging from the operating point overlapped: the two steps cancelled in I's
detector and added in Q's, so the fit of "the step from det_en" was not that step.

**Fix.** det_en rises at 300 ns (qclk_decks/detdeck.py), after the signal ladders have settled:
a scratch run with det_en held low put I's and Q's ladders 0.51 mV apart at 300 ns, and both
detectors then fitted the same step (about 0.90 V, time constant 35.5 ns). It costs about 300 ns
of bench det's session in every bench quad run (its time points 18403 to 33387 at tt, 700 MHz).
In the IP the ladders settle while the loop locks, long before a calibration.
