# qclk_ring: ring held at its balance point at the highest currents

**Seen.** In band 7 at vctrl = 0.5 V (tt and ff, about 300 uA a stage) the ring did not oscillate:
the operating point had both outputs of every stage about 0.1 V below vdd, and a kick or a
noise current did not start it.

**Cause.** With the vbp buffer's diode load exactly twice a ring load device, the biased load
PMOS carries exactly half the tail current in saturation. At the ring's balance point each side
carries half the current, so the biased device alone carries it and sits in triode at a drop of
about 0.1 V, where its conductance is high: the stage gain at the balance point fell below the
2 that a four-stage ring needs (sec^2(pi/4)). The short-channel PMOS saturates at a small drain
voltage, so the load is far from the square-law symmetric load of the dissertation's section 3.3.4.

**Fix.** The vbp buffer's diode load is 10 % wider than twice a ring load (Xbrx, 0.42/0.15 on
2 x 2 x 2/0.15), so the biased device carries a little less than half the current and the diode
carries the rest at the balance point: the gain there is that of the pair over a diode in
moderate inversion. Bands 0-7 at every sweep point start from the balance point with a 0.6 V kick.
