# qclk_pfd: the first NOR for the reset pin lengthened the minimum pulse and cut the gain

**Seen.** The PFD's reset pin rst (added so that qclk_core holds the PFD reset while the filter
is preset and the closed loop starts from the circuit's own reset, where benches had set the
flops' state nodes by .ic; the internal reset node, rst before, became rsti) turns the reset
chain's last inverter (dl0 to rstb, NMOS 1.26, PMOS 2.52) into a NOR with rst. Sized first as
the inverter's equal (NMOS 1.26 on dl0 and 1.26 on rst in parallel, a PMOS stack of 5.04 + 5.04
for the inverter's pull-up), with wire-load estimates added on n0, dl0 and rst, the minimum
pulse grew from 208.7 ps to 234.8 ps at tt and the gain near zero (PFD and pump at code 3,
offsets -10 and +10 ps) fell from 1.203 to 1.081 of nominal. Schematic, scratch runs on the
PFD-and-pump deck of qclk_decks/blockparams.py (pfd_deck, pfd_gain), 2026-12-20 18:18 UTC, the new
design against the old one on the same deck (folders not kept).

**Cause.** The reset's assertion runs n0 falling, dl0 rising, rstb falling. The doubled PMOS
stack doubled the PMOS gate load on dl0 (6.3 um of gate against 3.8), which slows dl0's rise
through the 2.52 um PMOS of the first inverter; the second NMOS adds drain capacitance on
rstb. The minimum pulse follows the assertion, and the gain near zero follows the minimum
pulse closely here (pfd-short-reset-gain.md): about 0.05 of nominal for 10 ps.

**Fix.** The NOR's rising edge only releases the reset, so its PMOS stack is 2.52 + 2.52 (the
old gate load on dl0, half the old pull-up); that alone gave 216.7 ps and 1.151. The NMOS on
dl0 is 1.47 (faster fall of rstb) and the one on rst 0.84 (static input, less drain on rstb):
210.0 ps and 1.197 at tt, 280.9 ps and 1.132 at ss, 167.1 ps and 1.251 at ff, against 208.7 /
1.203, 279.8 / 1.142 and 166.1 / 1.242 before the pin (the same deck, the same pump). With the
NMOS at 1.68 the pulse was 205.8 ps (1.204); adding 3.36 um to dl0's own PMOS, 202.2 ps.
