# Bench quad: a decision that a two-cycle pattern kept from settling

**Seen.** make quad-beyond in a checkout of ceab87a (2026-12-23 23:15 to 2026-12-24 01:02 UTC):
at ff, 700 MHz, draws 2 and 5 failed with "duty_q still moved 0.02736 over 1 cycles after 40
cycles at codes (38, 40, 32, 1), its detector's reading 0.04883 from its balance point" and
"duty_i still moved 0.008222 ... after 40 cycles at codes (30, 32, 32, 0), its detector's
reading 0.02049 from its balance point". Draw 2 run again by itself (signoff sim quad --corner ff
--at fout_mhz=700 --samples 2, a checkout of 23da120, 2026-12-24 02:49 UTC) failed the same way;
a scratch run of its bench with each cycle's figures printed showed Q's duty at those codes as
50.155, 50.121, 50.155, 50.122, ... for 40 cycles, the spacing (88.005 and 88.023 deg) and I's
duty (50.008 and 50.015 %) alternating with it, the pattern's mean drifting by 0.0003 % a cycle.

**Cause.** decide() takes a quantity as settled when it lies within TOL (0.008 % of duty, 0.04
deg) of its value one cycle before, or decides early where the reading lies far from its
balance point. A pattern that repeats every other cycle with a step larger than TOL, near the
balance point, meets neither, and the decision hits the cap of 40 cycles. The output path's
deck has no divider; with the transient's maximum time step halved (10 ps, a scratch run of the
same draw) Q's alternation at a later code was 0.002 % and I's 0.006 %, so most of the pattern
is the transient's step pattern against the edges, which the step's division of the row's
period does not keep the same from one cycle to the next at that draw (a reading of the two
runs, not a measured split).

**Fix.** decide() also takes the quantity as settled when each of its last two cycles lies
within TOL of its value two cycles before (benches/quad.py, alternating()), and then decides on
the mean of the last two cycles' readings. Run again (signoff sim quad --corner ff --at
fout_mhz=700 --samples 8, a checkout of 23da120 with the fix, 2026-12-24 03:04 UTC): draw 2
decided that code on the new rule at its 6th cycle and ended with the quadrature error after
trim 0.084 deg, duties 50.01 / 50.03 %; draw 5 likewise, 0.319 deg, 50.10 / 49.97 %; the rule
fired once in each of those two runs and in no other run of that batch (bench det's servo then
took gains within a quarter to four times one for one, docs/failures/det-servo-gain.md). make
quad-beyond in a checkout of 4344d24 (2026-12-24 03:18-03:54 UTC, every fix in): draws 2 and 5
at 0.092 and 0.319 deg after trim (docs/tables/quad_beyond.md), all 52 runs finished.
