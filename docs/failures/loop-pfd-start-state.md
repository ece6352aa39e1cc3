# Loop: the first closed-loop run slipped cycles at the start

Seen: bench loop at tt, 700 MHz, first run with every block in transistors. The control voltage
fell by 30 mV in the first 40 ns although the feedback led the reference, the edge offset grew
past half a reference period and slipped a cycle, and the loop took 1.8 us to settle instead of
about 1.1 us.

Cause: the DC solution at t = 0 left the PFD's up flip-flop set. The pump then sank current from
t = 0, the first feedback edge only reset that stale state, and the first reference edge set up
again for a whole 8 ns: the PFD saw the reference 8 ns ahead instead of the feedback 1.5 ns ahead.

Fix: the bench starts the loop with the PFD reset (`.ic` of up and dn low, upb and dnb high), so
that the first pair of edges carries the preset phase error of the row. The PFD has no reset pin
of its own; its state before the first edges is not defined in the product either, and the loop
recovers from it, but the row asks for a start from a preset phase error.
