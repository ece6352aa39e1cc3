# The earlier bench quad (up to b403e01): presets chased the drivers' cycle-to-cycle noise and never met the bound

*This note is of the earlier bench quad (up to commit b403e01), which preset the detectors through bench switches (docs/failures/quad-preset-switches.md). Names such as v5_tt700 or snap2 below are of scratch runs and snapshots of the working tree on 2026-12-20 and 21, whose folders are not kept.*

**Seen.** With exact means (docs/failures/quad-meas-avg.md), a bench that re-preset the read
detector until the residual over the next ring period (the drivers' differential mean minus the
output's) was within the comparator's resolution, 0.2 mV, failed at its first decision at tt,
700 and 400 MHz: "residual 1.000 mV after each of 6 presets (codes (28, 32, 32, 0))" and
"-2.600 mV after each of 6 presets (codes (32, 32, 32, 0))" (signoff sim of
signoff/study/qclk_study.toml, tt, --samples 0, snapshot snap2, runs
v2_tt700 and v2_tt400, 2026-12-21 from 01:18 UTC). With a bound of half a code
step and at most three presets, the same at 700 MHz with two-period windows failed at its ninth
decision, the residuals alternating in sign preset after preset (+12.1, -9.9, +10.3 mV at codes
(20, 32, 32, 1); run v5_tt700), and at 400 MHz at its seventh, where the
drivers' mean kept rising by 2.5 mV a period for 10 ns after ixt went from 32 to 16 at det_chop 1
(-21.0, -18.9, -16.4, -13.5 mV; run v5_tt400).

**Cause.** Two things, measured in scratch sessions of the bench's own deck and classes at tt
(exp, 2026-12-21 from 01:22 UTC). First, after an alter of the running transient (a
code change, the preset switches, the comparator clock) the drivers' one-period means move by 1
to 6 mV from one period to the next for several periods, often alternating in sign; stopping and
resuming alone does not do it (a session stopped every period or every half period, no alters,
45 periods at 700 MHz: the means followed the free run's smooth trend within 0.34 mV), and in a
free run a single source edge on a node of its own moved them by up to 3.5 mV for five periods
(prof, gridA and gridB). A preset taken from one such period carries that period's
deviation, and the next check reads the opposite one. Second, a code change's own settling has a
tail: after ixt 32 -> 16 the one-period means reached 88 % of the change 2.8-4.3 ns after it at
700 MHz and 93 % at 5-7.6 ns at 400 MHz, and in the run above a tail of several millivolts lasted
10 ns.

**Fix.** The first window starts CODE_SETTLE_S = 5 ns after a code change; windows span two
periods at 700 MHz and one at 400 MHz (WINDOW_S); the settled value after a preset is the mean of
the last two windows' values, so that an alternation cancels; the bound is half a code step
(RESID_CODES), at most PRESET_TRIES = 8 presets; a preset that lies four code steps or more from
zero is decided without a check (FAR_CODES). The residual at the comparator's resolution stays
out of reach of these windows: it would need the disturbance to die out, several periods after
every alter.
