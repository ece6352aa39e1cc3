# qclk_div: modulus path from cell 2 into cell 1 closed in one input period

**Seen.** The first divider (two 2/3 cells, cell 1 deciding its swallow from cell 2's flop
output through a NAND2 and an OAI21) divided by 6 instead of 5 and by 8 instead of 7 at 2 GHz
input at tt, while ratios 4 and 6 were right. Scratch divider bench, tt, 1 and 2 GHz.

**Cause.** Cell 2 changes state on the rising edge of cell 1's output, and cell 1 samples the
swallow decision one input period later. That path held two clk-to-Q delays (cell 1's flop,
then cell 2's behind its clock inverters), the inverter to the flop's complement, the NAND2,
the OAI21 and the setup: about 450 ps plus setup at tt, longer than the 500 ps period.

**Fix.** The swallow enable L is now taken from the master latch of cell 2's R1 flop (as in the
end-of-cycle latches of Vaucher's modular divider). That latch holds R1's next value while
cell 1's output is high, so L is settled before the cycle in which cell 1 samples it; the
cross-cell path has two or more input periods. The cell equations became the NOR form
(Q1' = NOR(Q1, Q2), Q2' = Q1 & swallow), which leaves one gate in cell 1's own loop. All four
ratios then divide right beyond 4 GHz at tt and to 2.5 GHz at ss on the same bench.
