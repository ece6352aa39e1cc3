# qclk_qdet: output common mode at 0.48 V, the comparator never flipped

**Seen.** In the first run of bench det (tt, 700 MHz) the quadrature detector's comparator read 0
at every clock, with outp - outn between -105 and +65 mV; its outputs sat at about 0.48 V.

**Cause.** For the new low-pass the drivers became 1.5 / 3.5 um inverters after a small
inverter, one inversion more than before, so the transmission gates were turned round to keep
the polarity. The XOR and XNOR outputs switch at twice the clock frequency with a slow pull-up
(PMOS stacks of two 0.6 um devices): their duty at vdd/2 was about 35 %, and through two
inverters the drivers' duty was about 27 % (before, through one inverter, about 65 %, which put
the outputs near 1.17 V). At 0.48 V the comparator's NMOS input pair does not conduct.

**Fix.** XOR and XNOR PMOS 1.1 um (the XOR outputs' duty 47 %) and the inverter before each
driver NMOS 0.9 / PMOS 1.4 um: the outputs' common mode about 0.82 V at tt, 0.88 at ss, 0.85 at
ff (drivers' means, 40 ns after start), against the duty detectors' 0.87 V.
