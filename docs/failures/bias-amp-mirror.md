# qclk_bias: amplifier offset of 80 mV at the fast end

**Seen.** With the amplifier's PMOS pair widened to 1/0.15 (for a faster start), rep settled
80 mV below vctrl at vctrl = 0.5 V (tt), against 20-30 mV before.

**Cause.** The NMOS mirror load (1/1) needed a gate-source voltage of about 1.1 V for the
pair's 80 uA, while its output side sits at vbn (about 0.75 V): the output device was in triode
and the mirror ratio was far from 1.

**Fix.** Mirror 2 x 2/0.5: its diode voltage is near vbn at the amplifier's current over the
range; the offset is -12 to +24 mV over 0.5-1.2 V at tt.
