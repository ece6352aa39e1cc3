# Bench trim_settle at ff: a tail that was the time step's

**Seen.** make trim-settle in a checkout of e1b4f0c (2026-12-22 03:06-03:18 UTC, 20 ps maximum
step everywhere): both ff runs failed on the bench's tolerance. After the crossing trims' steps
32 -> 16 (400 MHz) and 32 -> 24 (700 MHz) the spacing and I's duty still spread 0.054 deg and
0.021 % over the hold's last 4 cycles, against 0.02 deg and 0.01 %. The tt and ss runs settled
every step within 11.1 ns.

**Cause.** The integration's, not the circuit's. Two scratch copies of that bench at ff, 700 MHz
(05:20-05:29 UTC): with the maximum step at 10 ps every step settled within 6.8 ns, with a floor
of 0.0007 % and 0.0025 deg over the last 4 cycles; at 20 ps, with the frequency hold asked for
1e-5 (the secant steps left it 9e-5 off), it failed on the same step with the same spread
(0.0211 %). The circuit does not depend on the step; the tail did.

**Fix.** Bench trim_settle steps at 10 ps at ff (studies/trim_sweep.py, STEP_BY_CORNER, since also the sweep's).
make trim-settle in a checkout of 931ce81 (05:36-05:42 UTC, docs/tables/trim_settle.md): every
step settles within 11.1 ns at every corner, 400 and 700 MHz. make trim-sweep's sweep at ff,
700 MHz had stopped at code 34 on the same kind of tail (checkout of e1b4f0c: I's duty moved
0.0116 % over two cycles after 40 cycles, against its 0.01 %). Its sweep steps at 10 ps at ff
too since 456cc1f; make trim-sweep in a checkout of 456cc1f (2026-12-22 10:25-11:25 UTC,
docs/tables/trim_sweep.md) ran every code of both trims at ff, 400 and 700 MHz, every step
positive (the crossing trims' smallest 0.245 % at 700 MHz).
