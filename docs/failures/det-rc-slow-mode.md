# qclk_ddet, qclk_qdet: a 75 ns slow mode that no bench could afford

**Seen.** The detectors' low-pass (two sections of 64.6 kohm, 0.2 pF and 64.6 kohm, 0.52 pF, after
0.42/1.0 um drivers) settled with a slow mode of about 75 ns: from det_en rising (outputs parked
at the rails) some 700 ns to 0.1 mV, and 2 to 4 comparator clocks for each step of a threshold
search. A scratch deck of the detector block, two output stages and the two clock-tree roots
took 302 s of ngspice time for 1 us at a 20 ps step (tt, 700 MHz, an idle machine), so that a
bench of the balance points within the sign-off's time (about 1 us of simulated time a run, 22
runs) could not wait for them.

**Cause.** Two equal sections with the large resistor first: the ripple at 400 MHz was held down
by R1 C1 R2 C2 alone, and the slow mode is close to the Elmore delay (R1 + R2) C2 + R1 C1.

**Fix.** Three sections with a small first resistor and a large first capacitor, found from a
state-space study of RC ladders (driver included) that held the ripple at 400 MHz and the output
capacitance at 0.52 pF: R = 7 kohm (+ about 0.8 kohm of driver), 6 kohm, 19 kohm (res_high_po
0.35 x 6.1, 5.1, 18 um), C = 0.99, 0.52, 0.52 pF (cap_mim_m3_1 22 x 22, 16 x 16, 16 x 16 um);
drivers NMOS 1.5 / PMOS 3.5 um (on-resistance 0.54 / 0.99 kohm at tt) and the gates before them
scaled to drive them. The study put the slow mode at 24.4 ns and the ripple at 1.18 mV pp at
400 MHz; the block headers give the figures measured on the kit's parts by bench det (the slow
mode from det_en rising about 25 ns at tt, 33 ns at ss, 19 ns at ff). The first version (R3 =
16 kohm) read 3.14 mV pp of ripple at ff, 400 MHz against 2.7 mV before; R3 went to 19 kohm.
