# qclk_ring: symmetric loads at twice the minimum length carried no current

**Seen.** A first ring with every device at L = 0.3 um, driven from a replica bias with an ideal
amplifier, ran only for vctrl below about 0.65 V at tt (556 MHz at 0.5 V, 358 MHz at 0.6 V,
no oscillation from 0.7 V up); the ring current was 7 uA at 0.9 V.

**Cause.** The kit's pfet_01v8 threshold rises steeply with length: 0.54 V at 0.15 um, 0.72 V at
0.18 um, 0.88 V at 0.30 um (tt, 25 C, |Vds| = 1.8 V). With the swing equal to vdd - vctrl, a
0.88 V threshold leaves the loads off over most of the control range (vctrl up to vdd - 0.6 V).

**Fix.** The load PMOS (and every PMOS whose current follows vdd - vctrl, in the replicas and the
amplifier) are at L = 0.15 um; the NMOS pair and tail stay at 0.3 um for flicker noise.
