# Loop bench: at tt, 700 MHz, the lock window still held the settling's tail

Seen: with the present filter (R1 8.0 kohm, C1 24.4 pF, C2 1.03 pF) and the run length set by the
model's settling to within 5 ps, bench loop at tt, 700 MHz (`signoff sim signoff/qclk.toml loop
--corner tt --at fout_mhz=700` in a clone of commit e9a30b0, 2026-12-19 from 17:15 UTC; schematic)
printed locked = 0: the reference-to-feedback offset moved 11.0 ps peak to peak over the last 100
reference cycles, against the row's 10 ps (frequency error 6.2 ppm). The same bench at ss gave
1.84 ps (700 MHz) and 1.32 ps (400 MHz) in runs of the same length rule.

Cause: the phase-step response is underdamped, and more so on transistors than in the model.
From the 1.40 ns start the transistor offset overshot to +339 ps at 290 ns (the model: +299 ps),
swung back to 9.7 ps at 810 ns and then rose slowly to 15.7 ps at the end of the 1.73 us run
(the model: 11.0 ps at 850 ns, then 14.0 ps); step_err_pct was 13.0. The model had put the
settling to 5 ps at 69 reference cycles, so the window began at 0.72 us, with about 9 ps of the
tail still to come. A bound on |error - final| lets an underdamped response move by up to twice
the bound inside the window, and the transistors' slower tail added to it.

Fix: the run length's bound is 2 ps (benches/loop.py, SETTLE_BOUND_S; the pump table's own
bound): 99 cycles at tt, 700 MHz and 113-114 at ss on those runs' parameters. From 99 cycles on,
the failed run's own offset moved by 3.3 ps (12.4 to 15.7 ps) before its edge-to-edge noise.
Not yet seen in a whole run when this was written: the clean-clone CI run of commit 02af84f runs
it at every corner.

From the bench's comment on its run length (benches/loop.py, moved here): the loop is
underdamped with the present filter (60-63 deg of phase margin in the model at tt and ss, 55 at
ff), so an error that stays within the bound can still move by twice the bound in the window;
in the failed run above the model's own offset moved 4 ps in the window against the
transistors' 11.0 ps.

Again, within the row (2026-12-20; the core with its comparators, the PFD from its own reset;
`signoff sim` at tt, 700 MHz on a snapshot of the working tree of 19:27 UTC, schematic): the
model's settling to 2 ps came to 100 cycles and the run to 2.04 us. The transistors' offset
stayed near 10.5 ps from 0.81 to 1.11 us, then rose to 18.2 ps at 1.41 us and stood at 17.9 ps
to the end, where the model's rose smoothly from 13.5 to 16.4 ps; the window (the last 100
reference cycles) held 7.73 ps of that rise (locked, against the row's 10; settled 1.16 us,
step_err_pct 15.8). On the snapshot of 18:19 UTC (PFD gain 1.103 against 1.209, a 2.13 us run)
the same bench moved 2.12 ps (step_err_pct 12.0). What delays the transistors' rise was not
traced; nothing was changed for it.

Then out of the row (2026-12-20; the same core with the pump's inner wire loads and the filter
whose preset reaches only C1's plate; `signoff sim` at tt and ff, 700 MHz, snapshot of the
working tree of 20:46 UTC, run folders not kept, schematic): locked = 0 at both, 10.46 ps at tt
and 17.43 ps at ff in the window, against 10. At tt the transistors' offset swung to 17.4 ps at
0.81 us and rose to 31.6 ps at 1.45 us (the model: 27.5 to 30.2 ps), at ff it went from -47 ps
at 0.81 us to -27.7 ps at 1.29 us (the model: -42.7 to -29.4 ps): both came within 1 ps of their
final offset about 0.3 us after the model's settling to 2 ps (1.00 and 0.94 us), and the window
began at 1.03 and 0.98 us. The same snapshot with the earlier filter gave 8.11 and 13.55 ps
(docs/failures/loop-hold-release-kick.md): the tail is the transistors', not the filter's.
Cause: the transistors settle more slowly than the model (the pump's inner nodes share charge
with the output after each pulse, docs/failures/cp-intermediate-node-charge.md, whose repair was
tried and not found within its budget; the PFD and pump's gain is 1.2 of nominal within 20 ps of
zero and about 0.95 over +/-500 ps, and the model uses the small-signal one throughout).

Fix: the run length's bound is 0.5 ps (benches/loop.py, SETTLE_BOUND_S): on those runs'
parameters the model's settling to 2, 1 and 0.5 ps is 100, 110 and 117 cycles at tt and 94,
123 and 130 at ff (qclk_model.sampled.settling_cycles), past the transistors' own settling at
both; the runs grow by 8 % at tt and 18 % at ff, 700 MHz. Bench loop at every corner with it
(`signoff sim signoff/qclk.toml loop -j 6`, snapshot of the working tree of 21:44 UTC, run
folders not kept, schematic, six runs at once): offset movement in the window 4.34 ps at
tt, 700 MHz (run 2.21 us), 1.02 ps at tt, 400 MHz (2.14 us), 0.39 ps at ss, 700 MHz (2.40 us),
0.86 ps at ss, 400 MHz (2.43 us); the ff runs are in the clean-clone run of the sign-off.
