# Row lock_400 at ff (transistor loop at 400 MHz, 1.89 V, -20 C)

The row asks, over the last 100 reference cycles, for the mean output frequency within 100 ppm of
400 MHz and the reference-to-feedback offset moving under 10 ps peak to peak. Bench loop, schematic
transistors, every block a cell.

## Attempt 1

Run: `signoff sim signoff/qclk.toml loop --corner ff --at fout_mhz=400` in a scratch copy of the
project, pump code 3 (10 uA), filter 7.7 kOhm / 52 pF / 3.3 pF, 2.7 us run, start error 1.60 ns
(feedback ahead), comparators idle. Band 0 at vctrl = 1.098 V (vdd - 0.79 V).

Result: locked = 0. Frequency error 18.6 ppm (met); offset movement 54.6 ps peak to peak (missed);
static offset -42 ps. The offset settled from -1.6 ns to about -40 ps within 0.9 us and then wandered
by about +/-20 ps, with vctrl moving by about 0.5 mV, until the end of the run: the window holds no
further settling, so a longer run alone would not meet the row.

Not yet known: whether the wander is the circuit's (the pump near the top of its compliance at
ff, where its up and down currents differ most; the PFD's reset pulse at -20 C) or the
simulation's (the maximum step is 50 ps at 400 MHz, against 28.6 ps at 700 MHz, where the same loop
moves 3 to 6 ps peak to peak).

## Attempt 2

The whole-CI run of commit 755a127 (3.0 us run, 1.25 ns start error at the reference source,
about 1.4 ns at the PFD after the reference buffer). At 400 MHz it missed at tt too (offset moving
41.4 ps peak to peak, 25 ppm, static offset +20 ps) and at ss (31.3 ps, 13 ppm, +58 ps); its ff run
had not finished when these figures were written down. At 700 MHz the same loop met the row at tt
(4.6 ps) and missed at ss by little (11.0 ps): the wander is worse at 400 MHz at every corner, which
points at what changes with the output frequency (the maximum step, 50 ps against 28.6 ps; the
band, here band 0 near the top of the control range), not at the corner alone.

## Next

A third attempt is to run the same corner with a 20 ps maximum step, which separates the two
causes above; only then is a circuit change (pump compliance at ff, band choice nearer the middle
of the control range) chosen.
