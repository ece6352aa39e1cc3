# qclk_div: swallow enable tapped with the wrong polarity

**Seen.** With the latched swallow enable, ratio 7 divided by 8 at every input frequency
(1, 2 and 3 GHz at tt) while ratios 4, 5 and 6 were right. Scratch divider bench, tt.

**Cause.** L was taken through an inverter from the master storage node of the R1 flop, which
holds R1's next value itself, so L was its complement. With cell 2 dividing by 2 (ratios 4
and 5) the complement is also high once per cycle, which hid the error; with cell 2 dividing
by 3 it was high in two of its three cycles, and cell 1 swallowed twice.

**Fix.** L is taken through an inverter from the master inverter's output (the complement of
the stored value), so L equals R1's next value. The flop subcircuit now brings that node out
as its `mb` port.
