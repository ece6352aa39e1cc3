# qclk_pfd: the PMOS switch drive dnb lags the NMOS switch drive up by 27 ps

**Seen.** In the scaffold with the oscillator, reference buffer and PFD in transistors and an
ideal pump reading the signals that the pump's switches see (up for the NMOS side, dnb for the
PMOS side), the loop locked with the feedback 15.7 ps early (static offset -15.7 ps), where the
ideal PFD gave -0.3 ps. Schematic, tt, 700 MHz; benches/scaffold/swaps.py, swap 2, scratch run
swap/w4 (qclk_pfd md5 daffc095b4).

**Cause.** In lock, from the vdd/2 crossing of each input to the vdd/2 crossing of the switch
drive, ref to up rising takes 281 ps and fb to dnb falling 309 ps: the feedback path is 27 ps
slower, and the two pulses are 225 ps (up) and 220 ps (dnb low) wide. The paths differ: up is two
inverters after qu, dnb a transmission gate and one inverter after qd, and the dnb driver
(2.52/5.04) drives the PMOS switches (16 units of 1.68/0.15, about twice the gate area that up
drives, 16 units of 0.84/0.15). The header matches up with upb and dn with dnb, but the pump turns
its two sides on with up and dnb, and those two are not matched to each other. The loop moves the
feedback earlier until the two switch drives carry equal pulses.

**Fix proposed** (not made here; qclk_pfd is its designer's): give up and dnb the same kind of
path (both a transmission gate and one inverter, or both two inverters, from qbu/qd) with each
last stage sized to its own load, so that ref-to-up and fb-to-dnb delays match within a few ps;
check it with the same swap (static offset within +/-3 ps) and at ss and ff, which were not run
here. The skew is small beside the pump's share (see cp-intermediate-node-charge.md) but adds to
it at every corner where the two do not cancel.
