# qclk_cmp: hysteresis from the SR latch loading the StrongARM outputs

**Seen.** The first comparator fed the StrongARM outputs xa/xb straight into a NAND SR latch.
On a bench with the input alternating +v/-v every clock cycle (100 MHz, tt), every decision at
+/-1, 2 and 5 mV repeated the previous one (4 of 8 right); from 10 mV up all were right.

**Cause.** A NAND input's capacitance depends on the state of the gate's other input: with the
stacked NMOS on, the input transistor's channel is tied to ground and its full gate capacitance
loads the node; with it off, less. The latch's last state therefore loaded xa and xb unequally,
and the lighter side fell first: a state-dependent offset of 5-10 mV, i.e. hysteresis.

**Fix.** Inverters (sa = not xa, sb = not xb) between the StrongARM and the latch, whose input
capacitance does not depend on the latch state, and a NOR SR latch on sa/sb. Decisions are right
at +/-0.1 mV at tt, ss and ff on the same bench.
