# qclk_qdet: zero off 90 degrees at the slow corner from true/complement rail skew

**Seen.** The first XOR detector (true rails it/qt from 0.42/1.0 um inverters) read zero
at 90.5 deg at ss, 700 MHz (0.07 deg at tt); making the XOR devices larger moved it to 1.7 deg.

**Cause.** Each input is split into a complement (nand output) and a true rail one inverter later.
Depending on the state of the other input, an XOR transition is started by the true or by the
complement rail, so the skew between them, which differs for rising and falling inputs and grows
with the rails' load and at the slow corner, does not cancel completely between XOR and XNOR.

**Fix.** Stronger gating nands (4/2.3) and true-rail inverters (2.52/6) and minimum XOR PMOS
(0.6 um), which shorten the skew: zero within 0.10 deg at tt, ss and ff, at 700 and 400 MHz.

**Still open.** Under the kit's mismatch models the zero spreads with a sigma of 0.87 deg
(8 seeds, tt, 700 MHz); the sizes tried so far moved it between 0.7 and 1.4 deg.
