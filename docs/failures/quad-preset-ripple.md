# The earlier bench quad (up to b403e01): detector presets that never settled within 0.5 mV

*This note is of the earlier bench quad (up to commit b403e01), which preset the detectors through bench switches (docs/failures/quad-preset-switches.md). Names such as v5_tt700 or snap2 below are of scratch runs and snapshots of the working tree on 2026-12-20 and 21, whose folders are not kept.*

**Seen.** The bench presets each RC detector's two capacitors to the mean of the detector's
drivers over one or two cycles of I, and lets a decision count only when, over the next cycle,
the mean of the detector's output equals the mean of its drivers within 0.5 mV. At tt, 400 MHz
the residual stuck at 0.62 mV preset after preset (0.658, 0.619, 0.618, 0.618 mV); at 700 MHz it
swung between -39 and +22 mV before it met the bound, and some decisions took eight presets.

**Cause.** Two things. The first RC section (60 kohm into 0.2 pF) carries a ripple of tens of
millivolts at the output frequency; setting its capacitor to the mean at whatever moment of the
cycle the preset falls on left it off by the ripple at that moment, the same error each time since
every preset fell at the same phase. And the switches stayed closed for 0.2 ns, during which the
node would have followed its ripple. Separately, after a code change the converter's output (and
the detector's drivers) moved for 4-8 ns: a mean over the first cycles after the change is not
yet the settled one.

**Fix.** Each capacitor is moved by the difference between the settled value and its own mean over
the window, from the value it has at that moment (so it keeps its ripple), through 1 ohm for 5 ps;
the first window after a code change starts 6 ns after it and spans two cycles.

**Since (2026-12-21).** The means that the presets and the check use were off by several
millivolts in themselves: ngspice's `avg` over a window whose ends fall between time points
(docs/failures/quad-meas-avg.md). The bench now takes them as `integ` over whole ring periods from
any start; the first window starts 5 ns after a code change, and a decision counts when the
settled value from the last two windows lies within half a code step of the output
(docs/failures/quad-alter-noise.md); the moves keep each node's ripple as above. At tt, 400 and
700 MHz without mismatch the largest check residual was 2.0 and 3.6 mV (runs
f_tt400, f_tt700, docs/tables/quad_cost.md).
