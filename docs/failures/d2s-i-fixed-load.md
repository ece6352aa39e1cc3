# qclk_d2s_i: the fixed mid-code load with its PMOS gates tied to vss loaded o3 more than Q's trim

**Seen.** The I converter's delay trim, fixed at mid-code, was first replaced by its load alone:
the 32 transmission-gate units of bit 5 on (NMOS gate at vdd, PMOS gate at vss) and the 31 units
of bits 0-4 off, their far diffusions on o3 as in Q. On the open-loop deck (qclk_bias, qclk_ring,
the four converters as qclk_core wires them, qclk_div on fbclk, I and Q each on 100 fF and a
clkbuf_16; tt, band 6, vctrl 0.950 V, 700.6 MHz, trims at mid-code; trap, 5 ps maximum step;
scratch runs of 2026-12-20, schematic) I no longer matched Q at mid-code: duty 51.78 % against
Q's 51.54 %, I-to-Q spacing 89.36 deg (rising edges 89.79, falling 88.94) against 90.00 deg
with four full converters. With I built as Q itself (qclk_d2s, dt at mid-code) the same deck gave
51.55 % and 89.97 deg, so the ring's loading was not the cause.

**Cause.** In Q at mid-code the bit-5 PMOS gates (dtb5) are not a rail: they are held low by the
0.42/0.15 NMOS of that bit's inverter, so through the channel capacitance of the 32 units they
follow o3 part of the way, and o3 charges less gate capacitance. Tied to vss, the same gates
loaded o3 fully and slowed its edges, the falling one most.

**Fix.** The fixed load keeps that NMOS: XMdi5n (0.42/0.15, gate at vdd) holds the on units'
PMOS gates (dtb5) low as in Q; the bit's inverter PMOS, off at mid-code, is left out (with it the
duty was the same to 0.002 %). I then gave 51.54 % against Q's 51.54 % and 89.97 deg on the same
deck; I has 57 MOS instances instead of 76. Figures in the converter's header.
