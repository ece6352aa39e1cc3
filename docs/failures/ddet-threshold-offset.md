# qclk_ddet: 1 % offset from the input gate's switching threshold

**Seen.** The first duty detector (nand with PMOS 1.0 um and a stack of two 0.84 um NMOS) read
a clock of exactly 50 % (crossings at vdd/2, 90 ps edges) as 51.1 % at tt, 700 MHz
(outp - outn = +39 mV at 36 mV per %).

**Cause.** The detector measures the duty at its first gate's switching threshold, not at vdd/2.
With input edges of about 100 ps, a threshold off vdd/2 by dV moves the two crossings of a period
in opposite directions: a duty error of about 2*(dV/vdd)*(edge time/period). The strong NMOS stack
put the threshold well below vdd/2; halving it overshot to -1.6 %.

**Fix.** The nand sized PMOS 2.0 / NMOS 1.15 (from a width sweep: zero near 1.15). Residual
reading of a true 50 % clock +0.05 % at tt, -0.28 % at ss, +0.19 % at ff (700 MHz); the corner spread is the threshold
moving with process, supply and temperature, and is stated in the block header.
