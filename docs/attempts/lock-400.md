# Row lock_400 (transistor loop at 400 MHz; attempts 1 and 2 at ff, tt and ss)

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

## Attempt 3

The cause was looked for first in the simulation. Open loop (bias, ring, converters and divider
at a fixed control voltage, tt, `make step-study`, docs/tables/step_jitter.md), the divided
clock's period varied by 4.4 ps rms near 400 MHz at the 50 ps step the bench used there, and by
0.004 ps at 20 ps: the wander of attempts 1 and 2 was the integration's, not the circuit's
(docs/failures/loop-step-jitter.md). The bench now steps at 20 ps at every output frequency
(1/500 of the reference period); no circuit was changed.

Run: the whole `.ci/run` on a clean clone of commit f7bd971 (3.0 us run, 1.25 ns start error at
the reference source). At 400 MHz: tt locked = 1 (0.59 ppm, offset moving 0.27 ps peak to peak,
static offset +22 ps, settled in 1.29 us), ss locked = 1 (4.3 ppm, 3.5 ps, +63 ps, 1.81 us), ff
locked = 1 (0.08 ppm, 0.08 ps, -26 ps, 0.96 us). At 700 MHz in the same run: tt 1.6 ps and ss
5.0 ps peak to peak, both locked; ff as in the README's table.

The row is met at every corner on the schematic.
