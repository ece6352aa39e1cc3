# bench quad: the earlier bench decided on detector voltages that its own switches had set

**Seen.** The earlier bench quad (up to commit b403e01) made each of the calibration's 36
decisions on the read detector's RC capacitors after bench switches (`.model swpre sw ...
ron=1`, closed for 5 ps) had moved them, from ideal sources, to a value computed in Python from
the detector drivers' mean over one or two ring periods. Both nodes are the IP's. The
specification forbids an ideal switch or source between or inside the IP's analog blocks, and
the circuit's own settling never decided anything. Scratch copies of that bench at tt, 704 MHz
showed what it hid: the preset estimate read -2.0 mV where the detector settled to -5.8 mV
(about half a code step); each comparator edge kicked the detector back by 1.6-2.9 mV against its
decision, and the next preset wiped it out; the bench waited 5 ns where the logic waits 8
comparator clocks (about 610 ns); the figures after trim were taken with det_en high; and both
duty detectors with their comparators drew the same mismatch (two decks, the same position).

**Cause.** An RC detector settles in hundreds of nanoseconds, and 36 decisions of it cannot be
afforded in a transient of the whole output path; the presets stood in for that settling.

**Fix.** The calibration's search runs in the model of the logic (qclk_model/quad_search.py, held
equal to rtl/qclk_cal.sv over every decision sequence by tests/test_cal_equivalence.py); each
decision is taken from the output path in transistors at the proposed codes (qclk_decks/outpath.py:
the duty or spacing from I's and Q's edges) against the balance points that bench det's
measurement (qclk_decks/detdeck.py) finds in the same run for that detector and chop state, on a deck of
the detectors and comparators in transistors whose mismatch draw is the same as the output
path's. No bench element sits on an IP net; the logic's pins come from kit inverters; the figures
after trim are taken with det_en low and the comparators idle. The detectors' settling within
the logic's wait is a figure of bench det. The notes quad-alter-noise, quad-bench-cost,
quad-hold-slip, quad-meas-avg, quad-preset-ripple and quad-preset-standoff are the earlier
bench's.
