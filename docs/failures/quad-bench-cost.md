# The earlier bench quad (up to b403e01): a run costs 30-65 minutes of one core, not about 4

*This note is of the earlier bench quad (up to commit b403e01), which preset the detectors through bench switches (docs/failures/quad-preset-switches.md). Names such as v5_tt700 or snap2 below are of scratch runs and snapshots of the working tree on 2026-12-20 and 21, whose folders are not kept.*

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

**Since (2026-12-21): what was found and changed, and what it costs now.** Runs and slices in
docs/tables/quad_cost.md. On the present core, before these changes, a run at tt, 700 MHz took
628.7 ns of simulated time (32 709 time points) and 16.6 minutes of user CPU at a load of about
20 (20.2 of wall). Found on the way: the presets' means were ngspice's `avg`, several millivolts
off (docs/failures/quad-meas-avg.md); re-presets chased the drivers' cycle-to-cycle numerical
noise after every alter and the converters' settling tail (docs/failures/quad-alter-noise.md).
Changed: the divider beyond its first clock pair is off the deck (it drove only the PFD, which
the bench does not hold; 3 % fewer iterations in a 30 ns slice); the frequency hold's first step
is taken from the ring's slope (50.4 ns in place of 87.4 at tt, 700 MHz); windows are whole ring
periods from any start, so no cycle is spent waiting for I's next edge; the first window starts
5 ns after a code change (4 before, but a cycle or more later in practice); a preset four code
steps or more from zero is decided without a check (12 to 14 of the 36 decisions); every other is
checked over the next window. A decision now takes about 11 ns at 700 MHz and 400 MHz (11-18 ns
at 700 MHz and 15-20 at 400 before), a run 463-507 ns. At tt, 700 MHz: 481.7 ns, 24 918 time
points, 117 078 Newton iterations, 11.7 minutes of user CPU (16.8 of wall) at a load of 22 to
24; tt, 400 MHz 10.8 minutes; ss 10.7 and 10.9; ff 12.8 at 400 MHz and 14.5 at 700 MHz. That is about 30 % less than before, not the
5-6 minutes asked for.

What the rest is: 5 ns of each decision waits for the converters' trims (a 16-code step of ixt
left 12 % of itself in the drivers' one-period means 2.8-4.3 ns after it and 4-5 % at 4.3-5.7 ns,
tt, 700 MHz; at 400 MHz 7 % at 5-7.6 ns, with a tail of 2-3 mV a period for 10 ns after ixt 32 ->
16 at det_chop 1); a trim that settled to 5 % within 2 ns would take about 3 ns off each of the
36 decisions, 22 % of a run. The deck's cost a simulated nanosecond is what the circuit asks: in
the 30 ns slices the three comparators took 24 % of the transient's seconds (the same iterations)
and the two detectors that a search does not read, with their comparators, about 47 % together;
all of them are the circuit's during the calibration. A deck for each search without them would
roughly halve a run's cost, but a run must stay one mismatch sample, and whether separate decks
would draw the same sample for the ring and converters was not checked, so it was not done. The hold (50 ns) and the edges before and after trim (about 20 ns) are
the rest.

**Since (2026-12-21, later): a deck for each search.** A search reads one detector through one
comparator. The draw of the mismatch sample was checked first: ngspice draws each device's
mismatch in the order its instances come in the deck (a scratch deck of three nfets under seed 1
of the sign-off's header: leaving the second out, or adding a fourth at the end, kept the
currents of those before it to the digits printed; the second left out, the third took the
second's draw). So each search now runs in a deck of its own (benches/quad.py): every shared
part first and in one order (ring, bias, converters, the divider's clock pair, the clock-tree
roots), then the other two detectors as stand-ins of their own input devices (the first NAND
gates, whose gates sit on I or Q, with the gates they drive as capacitors), then the read
detector and its comparator whole. Each run checks the draw: Q's duty at the start of the
second deck (qxt still at mid-code) against the first deck's before trim, and I's at the start
of the third against the second's. In runs of the present bench and circuits (signoff sim of
bench quad from snapshots of the working tree, 2026-12-21 from 06:24 UTC, at a load of 6 to 12
on the 8 cores beside other work, docs/tables/quad_cost.md): 3.1 minutes of user CPU at tt,
700 MHz without mismatch (554 ns simulated in three decks, 28 566 time points, 125 389 Newton
iterations; 11.7 minutes and 117 078 iterations for the one deck before), the check within
0.003 % there and within 0.006 % under mismatch seeds 1 and 2 at 400 MHz (a different draw would
move a converter's duty by about its sigma, 1.2-1.8 %). The second and third decks start at the
first deck's band and vctrl and wait 20 ns before they measure the ring (at 8 ns its period
still moved by 3e-4, and the secant then walked vctrl away for 60 ns).
