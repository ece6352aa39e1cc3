# The earlier bench quad (up to b403e01): a decision whose presets never come within the bound

*This note is of the earlier bench quad (up to commit b403e01), which preset the detectors through bench switches (docs/failures/quad-preset-switches.md). Names such as v5_tt700 or snap2 below are of scratch runs and snapshots of the working tree on 2026-12-20 and 21, whose folders are not kept.*

**Seen.** With the converters' crossing trims referenced to the ring's bias and the 0.75 um
delay units (analog/qclk_d2s.spice), bench quad stopped in three of its 22 runs (schematic,
`signoff sim signoff/qclk.toml quad` from snapshot snap4 of the working tree,
2026-12-21 08:03-08:13 UTC, folders qmc4 and qpvt4): "detector qd: residual
-2.867 mV (bound 2.14) after each of 8 presets" at tt, 400 MHz, mismatch seed 5 (qdt trial 48),
-5.83 mV (bound 3.77) at tt, 700 MHz, seed 5, and -3.33 mV (bound 2.14) at ff, 400 MHz without
mismatch (qdt trial 32). The same seeds passed on the converters before (qmc,
06:28-06:50 UTC).

**Cause.** The bench presets a detector's capacitors to the value its drivers' mean over a ring
period predicts, and checks over the next period that the output stays there. In these three
decisions the residual stayed put from preset to preset (-2.87 mV through all eight at tt, 400
MHz) while the output did not move: the drivers' mean stands a few millivolts off the value the
detector settles to, so a preset can't meet its own check. Left to settle on its own for 250 ns
(3.3 of the RC's slow time constants) the same decisions showed 5.3, 10.0 and 2.7 mV between
the drivers' mean and the settled output, the output still to a quarter of the bound over a
period (q6mc seed 5, q6ff; 08:21-08:29 UTC). Why the quadrature detector's mean
stands off by up to a code step was not traced; the poly resistors' voltage dependence, which
makes their mean current non-zero at equal mean voltages, is a likely part of it (inferred).

**Fix.** A decision whose presets fail PRESET_TRIES times now lets the detector settle on its
own for FREE_SETTLE_S, as the circuit does, and is taken once the output moves by no more than
a quarter of the bound over a period; the bench still fails where it moves more (benches/quad.py,
decide; figures decisions_free and free_resid_max_mv). Every run that passed before takes the
same decisions (seeds 1-4 at both frequencies gave the same figures to the digits printed); the
three runs end with one free decision each, 0.504 and 0.697 deg and 0.164 deg after trim. The
drivers' mean is an estimate of the settled output to within a few millivolts, about a code step
near a decision's zero: a decision there may fall a code off the circuit's own.
