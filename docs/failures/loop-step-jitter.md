# Loop: the offset wandered at 400 MHz because of the simulation's time step

Seen: bench loop, schematic, whole CI run of commit 755a127. At 400 MHz the loop locked in
frequency at every corner but the reference-to-feedback offset kept moving by 31 to 55 ps peak to
peak over the last 100 reference cycles (tt 41 ps, ss 31 ps, ff 55 ps in an earlier 2.7 us run),
and at 700 MHz by 4.6 ps at tt and 11.0 ps at ss. The control voltage moved by about 0.5 mV with
it; nothing in the circuit settled further.

Cause: the bench's maximum time step was tied to the output period (50 steps a cycle: 50 ps at
400 MHz, 28.6 ps at 700 MHz). A noiseless transient has no random jitter, but the integration
error in each edge depends on where the time points fall against it; where the step pattern
beats against the ring's period that error changes from cycle to cycle, and the loop tracks it
as if it were the ring's phase noise. Open loop, with nothing else to move the edges (bias, ring,
converters and divider at a fixed control voltage, tt, 400 ns runs; `make step-study`, table in
docs/tables/step_jitter.md): near 400 MHz (band 2) the divided clock's period varied by 4.4 ps rms
at a 50 ps step, 0.14 ps at 28.6 ps, 0.004 ps at 20 ps and under 0.001 ps at 14.3 ps; near
700 MHz (band 6), 5.9, 1.5, 0.94 and 0.34 ps rms. Closed loop, 300 ns at tt, 700 MHz (scratch
decks of the loop bench's closed-loop deck): against a 7.1 ps-step run, the offsets followed within
15 ps at 14.3 ps, 33 ps at 20 ps and 94 ps at 28.6 ps during settling (a frequency bias of the
integration, which the loop absorbs in its control voltage); the relative tolerance (1e-3 or
3e-3) moved them by under 1 ps.

Tried and dropped: a tighter truncation-error tolerance (trtol 1 to 3) in place of a fixed
maximum step rejected thousands of time points and cost up to twice as much; ngspice's device
bypass (option bypass=1) moved the ring's period by 2.5 % and the first feedback edge by 2.8 ns,
so it changes the circuit's answer, not only its cost; method=gear took 1.6 times the iterations.

Fix: one maximum step for every output frequency, 20 ps, which is 1/500 of the reference period:
in lock every feedback edge then sees the same pattern of time points. The closed loop at 20 ps
takes about as many Newton iterations as it did at 28.6 ps (fewer points are rejected), and 2.5
times as many as at 50 ps for 400 MHz. The figures with the new step are in docs/attempts (lock
at 400 MHz, attempt 3) and in the README's table.

Then: the open-loop figures above at 50, 28.6 and 20 ps are from the step study's first run,
since replaced in docs/tables/step_jitter.md by a later one. For CI's time the bench later
stepped at 25 ps (1/400 of the reference period) at every corner but ff, 400 MHz, which keeps
20 ps; that history is in loop-step-400.md.
