# qclk_d2s_i: I's fixed mid-code load must be Q's trim at mid-code, gate drivers and all

**Seen (first).** The I converter's delay trim, fixed at mid-code, was first replaced by its load
alone: the 32 transmission-gate units of bit 5 on (NMOS gate at vdd, PMOS gate at vss) and the 31
units of bits 0-4 off, their far diffusions on o3 as in Q. On the open-loop deck (qclk_bias,
qclk_ring, the four converters as qclk_core wires them, qclk_div on fbclk, I and Q each on 100 fF
and a clkbuf_16; tt, band 6, vctrl 0.950 V, 700.6 MHz, trims at mid-code; trap, 5 ps maximum
step; scratch runs of 2026-12-20, schematic) I no longer matched Q at mid-code: duty 51.78 %
against Q's 51.54 %, I-to-Q spacing 89.36 deg (rising edges 89.79, falling 88.94) against
90.00 deg with four full converters. With I built as Q itself (qclk_d2s, dt at mid-code) the same
deck gave 51.55 % and 89.97 deg, so the ring's loading was not the cause.

**Cause.** In Q at mid-code the bit-5 PMOS gates were not a rail: they were held low by the
0.42/0.15 NMOS of that bit's inverter, so through the channel capacitance of the 32 units they
followed o3 part of the way, and o3 charged less gate capacitance. Tied to vss, the same gates
loaded o3 fully and slowed its edges, the falling one most.

**First fix.** The fixed load kept that NMOS (its gate at vdd) to hold the on units' PMOS gates
as in Q: I then gave 51.54 % against Q's 51.54 % and 89.97 deg on the same deck.

**Seen (second).** That match held only with Q's delay bits from ideal sources: Q's NMOS gates
sat on its dt pins, held by whatever drove them, while I's sat at the rail. On the output path's
deck, with every trim bit from the logic's kit inverter (qclk_decks/outpath.py; tt, 700 MHz, no
mismatch; scratch runs 2026-12-21 13:40-13:45 UTC on a copy of the working tree at commit
8fb4ce6), the spacing at mid-code read 86.71 deg and Q's duty 50.67 % against I's 50.23 %
(docs/failures/d2s-delay-trim-gates.md).

**Fix (this version).** Q's units now take their gates from two local inverters a bit (dt to the
PMOS gates, then to the NMOS gates), 2^k fingers each, and I's fixed load is built of the same
parts with their inputs at the rails: the 32 on units with bit 5's two inverters (input at
vdd), the 31 off units with the five lower bits' inverters merged (31 fingers each, input at
vss). Both inverters of each are kept, the one that is off too, so that every gate node carries
in I what it carries in Q at mid-code. On the output path's deck at tt, 700 MHz (scratch run
2026-12-21 13:53 UTC, the first version of the fix) I and Q read 51.422 / 51.420 % and
89.97 deg with the bits from the kit inverters, and the same to 0.001 % and 0.001 deg from ideal
sources. tests/test_converter_cells.py holds I's parts equal to Q's. Figures at every corner:
docs/tables/trim_sweep.md (code 32).
