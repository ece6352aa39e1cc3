# Bench loop: the open-loop preset run too short for the band search's slowest probe

**Seen.** `signoff sim signoff/qclk.toml loop --corner tt` stopped both closed loops before they
began: "loop bench failed: 5 whole cycles found, at least 6 needed" in the band search's first
run (band 3 at the mid-range voltage), 2026-12-23 10:33 UTC, after the ring's tails were made
3.3/0.9 and the ring's tail drawn in four rows.

**Cause.** The preset's open-loop runs were 30 ns long, measured from 8 ns on (22 ns). The band
search's bisection probes band 3 first, and band 3 at the mid-range voltage now runs at about 304
MHz at tt and 277 MHz at ss (bench model's tuning runs, 2026-12-23 10:29 UTC; 361 and about 330
MHz before): 6.7 cycles in 22 ns at tt, so that where its first edge fell decided whether 6
whole cycles fitted.

**Fix.** OPEN_STOP 36 ns (benches/loop.py): 28 ns measured, 7 whole cycles at ss. Every preset
run is 20 % longer, some 40 ns of simulated time in a bench run of about 2 us.
