# bench quad: a run costs 30-65 minutes of one core, not about 4

**Seen.** At tt on a full machine (load 7-8 on 8 cores), bench quad held the ring at 704 MHz in
60 ns of simulated time (3-4 minutes), then took 25-75 s of one core for each of the 36
decisions: a first run at 700 MHz reached 35 decisions before signoff's 30-minute guard stopped
it; at 400 MHz a decision took about 90 s. The aim was about 4 minutes a run (22 runs in the
sign-off).

**Cause.** The deck is about 800 transistors (ring, bias, four converters, divider, three
detectors, three comparators, two clock-tree buffers), simulated at a 20 ps maximum step: 1.5 to
3 s of one core per simulated nanosecond here. Each decision needs 4 ns after the code change,
two whole cycles for the drivers' mean, a free cycle for the check and the comparator clock:
10-15 ns at 700 MHz, 15-20 ns at 400 MHz, and a second preset on about half the decisions. A
mean over fewer cycles, or a coarser step, carries numerical noise of several millivolts
(docs/failures/quad-preset-ripple.md), and the converters' outputs still move 4-8 ns after a
code change.

**Fix.** Not found yet. What would cut it: a converter whose output settles within a cycle of a
code change; running the search on the logic's model of the output path and the transistors only
at the codes found and their neighbours; fewer devices on the deck (the comparators and the
detectors not read by a search are needed only for their loads).

**Since.** `make quad-samples` (a clone of 18fc9fd, 2026-12-20 04:03-05:44 UTC, six runs at a
time at a load of 7 to 9) ran the 16 mismatch runs and the 2 without mismatch at tt: 23-26
minutes a run at 700 MHz and 33-36 at 400 MHz, every one to its end (docs/tables/
quad_samples.md). The 22 runs that the rows ask for would still cost about 10 hours of one core,
so the bench stays out of CI. `make quad-pvt` (a clone of 39812c1, 2026-12-20 09:47-10:18 UTC,
six runs at a time) ran the six runs without mismatch at tt, ss and ff in 20-31 minutes each; the
one at ff, 400 MHz stopped at its first decision (docs/failures/quad-hold-slip.md).
