# qclk_qdet: 0.26 deg left by the chop through its own chop lines

**Seen.** With the exchange gates' gates on the decode's chopb (NMOS 0.42 / PMOS 0.42 um, then 1 /
2) and the logic's chop, scratch runs of the detector on bench det's stimulus (tt, 700 MHz) left
0.256 deg after the mean of the two chop states without mismatch, and under 16 mismatch draws a
mean of +0.259 deg (sigma 0.137). Wider input exchange gates raised the mean (+0.35 deg with
NMOS 6 / PMOS 5 um over 7 draws); narrower ones lowered it.

**Cause.** i's and q's edges couple through the gates' overlap capacitances onto chop and chopb,
which are weakly driven and routed to three detectors; the bump on a gate's gate moves the
on-resistance of every exchange gate on that line at the moment an edge passes, the same way at
both chop states, so the chop does not cancel it.

**Fix.** Local chop lines inside the detector, two inverters of NMOS 2 / PMOS 4 um from chop
(cbl, cl), for its exchange gates only: 0.016 deg without mismatch, a mean of +0.046 deg and a
sigma of 0.093 deg over 16 draws (other draws, since the device list changed). Inverters of
NMOS 4 / PMOS 8 moved each draw by under 0.02 deg. The decode's chopb serves the duty detectors
only.
