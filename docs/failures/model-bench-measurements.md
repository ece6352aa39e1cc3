# Bench model: three block measurements that failed on the way

Bench `model`'s block simulations (qclk_decks/blockparams.py), while the bench was being built.

## The PFD and pump charge at a 20 ps step

**Seen.** At ff, the net charge per reference cycle of qclk_pfd driving qclk_cp (code 3) at
-10 and +10 ps of offset gave a gain of 0.571 of nominal with a 20 ps maximum step and 4 cycles
(bench model's run at ff of 11:31 UTC). In scratch runs on the same ff header and cells (without
the sign-off's ngspice compatibility setting) the same offsets moved by up to 0.2 fC when the
deck held four copies in place of two, and a 5 ps step with 6 cycles gave 1.31. With 10 ps and
5 cycles the bench's ff blocks (12:04 UTC, with that setting) gave 1.228.

**Cause.** The net charge is the small difference of two pulses of about 2 fC each; the
simulator's error at a 20 ps step is of that size, and it depends on what else is in the deck
(the step is shared).

**Fix.** 10 ps and 5 cycles (the charge taken over the last 2): in the scratch runs at ff the
slope within 2 % and the zero within 2 ps of the 5 ps, 6-cycle run. The static offset is the zero of the line through
+/- 10 ps, extrapolated where it lies further out (the local slope varied by up to 15 % over
-30..+44 ps).

## The loaded filter's impedance at ss

**Seen.** At ss, the three-element fit (R1, C1, C2) of the impedance at vctrl with the pump's
output and the bias's input attached missed it by 20 %; the filter alone fitted within 0.01 %.

**Cause.** The pump's output with its switches off is not a plain capacitor: the cascodes'
source nodes hang behind their channels, an RC branch that is larger at 105 C.

**Fix.** R1, C1 and C2 come from the filter alone; the loads add the mean of Im(dY)/w over
1-30 MHz to C2 (0.03 pF at tt, 0.23 pF at ss, 0.03 pF at ff).

## The tuning runs over the bench's time limit

**Seen.** The first run of bench model at ff was stopped by its 20-minute limit in the divider's
delay run, after 19 minutes of ring tuning, with the machine's 8 cores all busy; at tt the block
simulations took 11 minutes.

**Cause.** Five plateaus a band, each band a run, at 16 steps a cycle of the fastest point; a
plateau at the slow end that had not settled made the whole band run again with twice the
settling; and every ngspice point cost 20-40 ms on the loaded machine against about 8 ms alone.

**Fix.** An unsettled plateau is run again alone; the bench's limit is 45 minutes. The bench's
one-core time is still over its aim of about 6 minutes when the machine is full (see the loop
design note's figures).
