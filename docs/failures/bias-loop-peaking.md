# qclk_bias: the replica feedback loop peaked 8.5 dB, up to 14 dB

**Seen.** vctrl's small signal to vbn rose 8.5 dB at 316 MHz at tt, band 5 (vctrl 0.819 V) and 6.7
dB at 299 MHz at ff, band 1 (vctrl 0.8633 V below vdd), with the earlier ring and bias (scratch AC
runs of bench ring's circuit, 2026-12-22 19:00 UTC); with the resized ring and the bias's devices
moved off the model-bin edges, up to 12.7 dB at tt, 14.0 dB at ss and 9.8 dB at ff, worst in band 3
at vctrl 0.5 V (scratch AC runs of bench ring's circuit over every band at vctrl 0.5 V, the middle
of the range and vdd - 0.6 V, 2026-12-22 19:00-19:30 UTC). A loop-gain run (a 0 V source carrying
the signal at Xab's gate, a scratch design analysis) gave 36 deg of phase margin at tt, band 5: a
loop gain of 53 at DC, its dominant pole at 6.7 MHz, unity at 257 MHz.

**Cause.** No compensation: the header took the amplifier's output at vbn as the dominant pole (as
the reference's section 3.3.5 does), but with about 0.29 pF on vbn that pole sits only about 40
times below the crossing, and the second pole, the replica's output (rep and the replica tails'
drains, about 9 kohm against about 60 fF), lies near 300 MHz. In bands 0-3 the band legs'
transmission gates (NMOS 0.46/0.15 and PMOS 0.42/0.15) added a third: at vbn's mid-rail level the
NMOS is 0.2 V over its threshold (0.85 V with its body effect) and the PMOS below its own, so 8.9
kohm (tt, band 3, vctrl 0.5 V) fed leg 2's 12 gates, a pole near 400 MHz.

**Fix.** A MIM from vbn to vss (3 units of 10 x 10 um, 0.618 pF at tt) lowers the dominant pole 3.2
times, and the legs' transmission gates are 2.2/0.15 (1.3 kohm on, their pole about seven times
higher): 66 deg at tt, band 5, and 62 deg at the fast end. Bench ring's AC runs (each band at its
700 MHz point or the range's middle; `signoff sim signoff/qclk.toml ring` at tt, ss and ff,
2026-12-22 19:38-19:51 UTC): at most 0.69 dB at tt (band 1), 0.12 dB at ss (band 4) and 0.33 dB at
ff (band 0), against the project's own 1 dB; qclk_bias's header (section Compensation) gives the
scan that sized it. The cost is speed at the slow end of the control range, where the amplifier's
current is about 15 times lower: the bias's closed-loop bandwidth there is about 16 MHz, and the
benches that start the ring from its balance point settle longer
(docs/failures/bias-mim-settling.md).
