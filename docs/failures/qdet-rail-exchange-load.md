# qclk_qdet: side b 71 ps behind side a with its rails exchanged straight onto the XOR lines

**Seen.** The first version of the quadrature detector chopped ahead of its first gates (68 MOS)
exchanged side b's true and complement rails with four transmission gates that drove the XOR
and XNOR lines themselves. In a scratch run of bench det's stimulus (tt, 700 MHz, chop 0) side b
reached its lines 71 ps after side a (i rising to side a's true line 129 ps, q rising to side b's
200 ps), and bench det put the two chop states' balance points at 72.9 and 107.3 deg: a
per-state offset of 17 deg, which the chop's mean took down to 0.11 deg. The same version's
input exchange gates (NMOS 2 / PMOS 4 um) moved the clock's mean against its duty at vdd/2 by
-0.09 % on i (scratch runs on bench det's stimulus, tt, 700 MHz), and bench quad's duty
detectors' residual at tt, 700 MHz without mismatch rose from 0.085 to 0.160 %, past the project's 0.1 %.

**Cause.** Each gate's channel and junctions load the rail that drives it: side b's rails carried
an exchange gate that was on and one that was off, and behind the on gate the eight XOR and XNOR
gates of its line, so side b's nand and rail inverter ran slower than side a's. A 17 deg offset
cancels only as well as the two states' delays match, and the gates' own delays are not
cancelled. The input gates' PMOS junctions (4 um, against 2 um of NMOS) made i's and q's edges
slower near vdd than near the ground, which the duty detectors read by area.

**Fix.** Both sides drive their rails through transmission gates into line inverters (side a's
gates held on), so that each gate drives one inverter's gate and the sides match; the per-state
offset fell to 4.3 deg (bench det, 86.0 and 94.2 deg). The input exchange gates are NMOS 4.5 /
PMOS 3.8 um, whose load leaves i's mean against its duty within 0.01 % of i without the detector
at tt, 700 MHz, and within 0.05 % at ss and ff (scratch runs; the header's sizes).
