# Bench det's measurement: a comparator's threshold outside the first aims' reach

**Seen.** Bench quad under the rows' sample 2 at tt, 400 MHz (make quad-samples, 2026-12-23
15:21-15:30 UTC, the duty detectors with the last section at the comparator's inputs) failed in
bench det's measurement: "the decisions never flipped (bracket 0.007818 .. inf V over 4)". I's
duty detector decided 0 at all four clocks, at outp - outn of +0.35, -3.81, +6.09 and +7.82 mV:
its comparator's threshold lay above +7.8 mV (the same draw at 700 MHz put it at +7.87 mV). The
second clock's aim, the middle of (+0.35, +12] mV, landed at -3.8 mV: the first move after
det_en, at 400 MHz, fell about 10 mV short of its aim (the runs at 400 MHz showed the same shortfall
at the second clock in every sample, where the later aims landed within 1-2 mV).

**Cause.** The aims bisect the threshold's bracket within a prior of +-12 mV before any decision,
and balance() has four clocks: a threshold near the prior's edge, with one aim wasted, is not
bracketed. 12 mV was 3.6 times the comparator's offset sigma, so a draw near 2.5 sigma already
needs every aim to land.

**Fix.** The prior is +-20 mV (qclk_decks/detdeck.py, PRIOR_HALF_MV). The first move's shortfall
at 400 MHz itself is not mended.
