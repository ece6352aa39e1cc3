# The earlier bench quad (up to b403e01) at ff, 400 MHz: presets that drift 0.25-0.3 mV a cycle, preset after preset

*This note is of the earlier bench quad (up to commit b403e01), which preset the detectors through bench switches (docs/failures/quad-preset-switches.md). Names such as v5_tt700 or snap2 below are of scratch runs and snapshots of the working tree on 2026-12-20 and 21, whose folders are not kept.*

**Seen.** Bench quad at ff, 400 MHz, without mismatch stopped at a decision with "detector ddi moved
-0.252 mV in a cycle after each of 4 presets (codes (8, 32, 32, 0))" (signoff sim of
signoff/study/qclk_study.toml at ss and ff, 400 and 700 MHz, `--samples 0`, in a clone of commit
fb9be77, 2026-12-20 from 09:15 UTC; the other three runs ended). Its four presets landed on the same
differential value (-0.38, -0.36, -0.36 mV after the first), and each drifted -0.23 to -0.26 mV over
the next cycle, against the comparator's 0.2 mV. With the first fix below (make quad-pvt in a clone
of 39812c1, from 09:47 UTC) the run stopped earlier, at its first decision: "detector ddi moved
-0.297 mV in a cycle after each of 4 presets (codes (32, 32, 32, 0))", its presets converging on
92.2-92.5 mV.

**First cause found, and its fix.** In the first run the ring was held at 399.605 MHz, 0.99e-3 below
the frequency whose period is 125 of the 20 ps maximum time steps (the hold's tolerance was 1e-3),
so the pattern of time steps slipped by a step every 8 cycles. A scratch run of the same deck (the
codes switched from 32 to 8 at 60 ns, 260 ns at 20 ps, no stops) gave the mean of the drivers' dp -
dn over single cycles between about -5 and -20 mV in a pattern repeating every 20 ns, while I's duty
stayed within 0.02 % from 14 ns after the change on. The hold's tolerance is now 1e-4
(benches/quad.py, TOLERANCE_HOLD; SECANT_STEPS 12 for the extra secant step): a step every 80 cycles
at 400 MHz, every 140 at 700 MHz. That was not what failed the run: held at 400.001 MHz, it failed
at its first decision.

**What remains.** A second scratch run of the ff, 400 MHz deck at the second run's control voltage
and codes (32, 32, 32, 0), free running for 250 ns at 20 ps with ddi's capacitors preset once at 40
ns, settled to 77.6 mV (both sections within 0.3 mV of it from 70 ns on and within 0.1 mV from 100
ns; the drivers' one-cycle means alternating between 77.0 and 78.0 mV). In the bench, where the
transient is stopped and resumed for every measure and preset, the drivers' two-cycle mean read 92.5
mV with the capacitors at 87-91 mV: 15 mV, about 0.4 % of duty, above the free run's, so the presets
went to the wrong value and the drift check refused them, as it should. Why the drivers read higher
in the stopped and resumed transient was not found; a candidate not tested is the time steps at the
drivers' fast edges after each resume. Bench quad has no figure at ff, 400 MHz; the rows
quad_error_pvt, duty_i_pvt and duty_q_pvt stand open there (signoff/pending).

**Since (scratch variants, not adopted).** Bench quad at ff, 400 MHz without mismatch in clones of
b7c7c23 with one change each to benches/quad.py, 2026-12-20 from 12:00 UTC (the gear run again from
12:26: its first run was stopped by mistake after twelve decisions), two or three runs at once: with
a 10 ps maximum step (250 steps a period, held within 1e-4 as the bench now holds), with ngspice's
gear integration (maxord 2) in place of trap, and with trtol=1, each passed the decision at which
the bench stops, its second preset landing at 82.6, 87.9 and 78.3 mV (the bench: 92.2-92.5; the free
run: 77.6), at a cost a decision of roughly 2 to 4 times the bench's (the runs shared the machine
with fewer others than make quad-pvt's six). The 10 ps run went to its end in 56 minutes: quad error
after trim 0.17 deg, duties 49.84 % (I) and 49.92 % (Q), duty before trim 52.47 %, largest preset
residual 8.5 mV (20-24 mV in the 20 ps runs of make quad-pvt), and the crossing trims at code 6 of
0-63 on both I and Q: at ff, 400 MHz the converters' systematic duty offset leaves six codes on that
side. The gear run went to its end in 48 minutes, with one or two runs on the machine: 0.38 deg,
duties 49.83 and 49.87 %, before trim 52.44 and 52.53 % and a quad error of 0.10 deg (trap gives
0.003 to 0.04 deg before trim without mismatch), the crossing trims at codes 6 and 5, largest preset
residual 24.8 mV. The trtol=1 run was stopped after six decisions. None of the variants is in the
bench: each would change every run's figures and double or more the bench's cost, and a choice
between them wants the mismatch runs too.

**Cause found (2026-12-21), and the fix.** The drivers' means that the bench presets from were
taken with ngspice's `meas avg`, which reads a window whose ends fall between time points several
millivolts off (9.8 mV on a clock pair's differential mean over two periods at a 20 ps step in a
known-answer test: docs/failures/quad-meas-avg.md). The free run's 77.6 mV was read from the
saved waveform directly; the bench's 92.5 mV was `avg`. Where the window's ends fall among the
time points changes with the step and the integration, which is why 10 ps, gear and trtol=1 each
moved the presets. The bench now takes every mean as `integ` over the window divided by its length
(exact to 0.0004 mV on that test), over whole ring periods from any start. With that alone (and
the previous decision procedure's other settings), bench quad at ff, 400 MHz without mismatch
passed the decision at which it had stopped and went on through fourteen decisions, each check's
residual between -5.8 and +2.3 mV (scratch run v5_ff400 from snapshot
snap5, 2026-12-21 01:40-01:50 UTC, stopped to make room for the runs of the finished
bench). The hold's tolerance stays 1e-4.
