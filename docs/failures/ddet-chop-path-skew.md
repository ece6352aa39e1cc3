# qclk_ddet: what the chop does not cancel (the chop path's extra gate, the input threshold)

**Seen.** Bench quad saw both duties end about 0.5 % high after the calibration at ss, 700 MHz
(50.46 % without mismatch). Scratch runs of the detector alone (pulse sources behind 300 ohm into
copies of the converters' output inverters, I and Q on their clock-tree loads, 2026-12-21)
measured the duty of each gate of the front end at chop 0 and chop 1 with the stimulus held: the
residual after the chop's mean, (b0 + b1) / 2 - 50 %, came to +0.35 % at tt, +0.87 % at ss and
+0.15 % at ff, 700 MHz (+0.22 % and +0.51 % at tt and ss, 400 MHz). So the detector was the
cause.

**Cause.** The chop inverts the clock before every stage after the input nands, so those stages'
skews cancel in the mean of the two searches. Three parts of the front end do not:
1. gb = nand(gc, s1), the one gate that only the chop-1 path passes through (its NMOS stack of
   two 1.0 um devices against one 1.0 um PMOS): a skew of about -1 % of the period, half of it
   in the residual (+0.49 % at tt, +0.34 % at ss, +0.48 % at ff, 700 MHz);
2. x = nand(ga, gb) read ga on the top of its NMOS stack at chop 0 and gb on the bottom at chop
   1 (about -0.1 % in the residual);
3. the input nands read the duty at their switching threshold, not at vdd/2, and the threshold
   does not follow vdd/2 over the corners (ss is 1.71 V at 105 C, ff 1.89 V at -20 C): the
   nands' reading moved the residual by +0.015 % at tt, +0.62 % at ss and -0.24 % at ff
   (700 MHz). The chop does not cancel this part at all: both states read at the same threshold,
   and the mean of the two searches sets the duty at that threshold to 50 %.

**Fix.** Both paths now pass through equal gates up to one: chop 0 through p0 = nand(ga, s0)
and a0 = nand(p0, s0), chop 1 through a1 = nand(gc, s1); p0, a0, a1 and each input of x are the
same nand (PMOS 2.1, NMOS 1.1 um), so that ga and gc carry equal loads and only a0's skew is
left; x has split NMOS half branches, so that both its inputs act alike; the PMOS width of these
nands (1.6 / 2.2 / 2.8 / 3.5 um tried, with the input nands' NMOS at 1.15 and 1.4 um) balances
a0's skew against the threshold's part at tt and spreads the rest evenly over ss and ff. Bench
det's residual of the design adopted: the block header's table (about -0.06 % at tt, +0.25 % at
ss, -0.25 % at ff at 700 MHz; about half at 400 MHz).

**Still open.** Part 3 cannot be cancelled by a chop of a single-ended input: a CMOS gate's
threshold tracks neither vdd/2 nor itself over the corners (static inverters of four P/N ratios
moved by +22 to +41 mV against vdd/2 between tt and ss, and by -20 to -41 mV at ff). A reading
against a reference (docs/failures/ddet-pair-front-end.md) was tried and not adopted. With the
nands kept, the linear model of the widths tried gives no pair of widths that holds the residual
within about 0.2 % at all three corners at 700 MHz.
