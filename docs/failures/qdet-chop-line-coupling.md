# qclk_qdet: 0.52 deg left by the chop through its own chop lines

**Seen.** With the exchange gates' gates on the decode's chopb (NMOS 0.42 / PMOS 0.42 um, then 1 /
2) and the logic's chop, scratch runs of the detector on bench det's stimulus (tt, 700 MHz, with
the sign-off's .spiceinit) left 0.520 deg after the mean of the two chop states without
mismatch, and under 7 mismatch draws a mean of +0.398 deg (sigma 0.079).

**Cause.** i's and q's edges couple through the gates' overlap capacitances onto chop and chopb,
which are weakly driven and routed to three detectors; the bump on a gate's gate moves the
on-resistance of every exchange gate on that line at the moment an edge passes, the same way at
both chop states, so the chop does not cancel it.

**Fix.** Local chop lines inside the detector, two inverters of NMOS 2 / PMOS 4 um from chop
(cbl, cl), for its exchange gates only: 0.017 deg without mismatch, a mean of +0.087 deg and a
sigma of 0.110 deg over 7 draws (other draws, since the device list changed). Inverters of
NMOS 4 / PMOS 8 moved each draw by at most 0.010 deg. The decode's chopb serves the duty
detectors only.
