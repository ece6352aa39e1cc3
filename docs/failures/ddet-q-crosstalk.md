# qclk_ddet: I's duty detector reads Q's delay

**Seen.** Scratch runs of the detector block (tt, 700 MHz, the detectors' outputs settled for
250 ns; 2026-12-21): with I's and Q's duties held, Q's delay 1 deg later moved I's duty
detector's output by +2.9 mV at chop 0, 0.064 % of I's duty at its gain of 45.6 mV per %; the
drivers' duties moved with the opposite sign at chop 1, so the chop's mean does not cancel it.
A 2 % change of Q's duty moved the drivers' duty difference by under 0.06 %.

**Cause.** Not separated. The three detectors share the decode's s0 and s1 (qclk_detdec, 0.42
um inverters and nors on 8 fF of route), which the detectors' input nands on Q kick at Q's edges;
where those edges fall against I's moves the delays of I's gates on the same lines.

**Still open.** Bench det searches all three detectors with the spacing within a few tenths of a
degree of 90, so its figures hardly carry it; the calibration trims the duties before the
spacing, with the spacing where the converters put it (2 to 3 deg sigma before trim), which this
would turn into some 0.1 to 0.2 % of I's and Q's duty. A stronger decode (or s0 and s1 held by
local capacitance) is the first thing to try; qclk_detdec was not changed here.
