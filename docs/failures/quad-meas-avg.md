# The earlier bench quad (up to b403e01): ngspice's `meas avg` read a window's mean several millivolts off

*This note is of the earlier bench quad (up to commit b403e01), which preset the detectors through bench switches (docs/failures/quad-preset-switches.md). Names such as v5_tt700 or snap2 below are of scratch runs and snapshots of the working tree on 2026-12-20 and 21, whose folders are not kept.*

**Seen.** Bench quad took every mean it presets from (the detectors' drivers dp, dn, their first
sections and outputs) with `meas tran ... avg v(node) from=t0 to=t1`. Its check residual (the
drivers' differential mean minus the output's over the free cycle after a preset) stood at 10-31
mV at tt, 700 MHz (docs/tables/quad_samples.md: 12-32 mV in every run), with its sign following
det_chop, and at ff, 400 MHz the presets landed 15 mV from what a free run settled to
(docs/failures/quad-hold-slip.md).

**Cause.** ngspice's `avg` does not give the mean of the piecewise-linear waveform over
[from, to] when the window's ends fall between time points: it reports the window as ending at
the next time point (`to=` printed 9.5-19.6 ps past the one asked for in the bench's log of
2026-12-20, run quad_tt700) and its value is off by more than that explains.
Known-answer decks, ngspice 45, 2026-12-21 (scratch, meastest): a 1 V pulse train at
a 100 ps step, window 0.95-2.02 ns: avg 0.9890 against 0.9346 exact; a 0.9 V + 0.9 V sine at 700
MHz, 20 ps step, 1.2345-3.7777 ns: avg 1.0105 against 1.0024; a 1.8 V clock of 40 % duty with
20 ps edges and its complement at a 20 ps step over two periods (bench quad's Bench.span in a
pipe session): avg 0.72492 and 1.07508 against 0.72000 and 1.08000 exact, 9.8 mV on the
differential. `meas ... integ` over the same windows gave the exact integrals (2.39500e-09
against 2.39500e-09 for the pulse train; 0.0004 mV on the clock pair's differential mean).

**Fix.** The bench takes every mean as `integ` / (to - from) (benches/quad.py, Bench.avg), over
windows of whole ring periods from any start (Bench.span). tests/test_quad_meas.py checks it
against the clock pair's exact means within 0.1 mV (0.2 mV on the differential).
