# The drawn ring's bands: 700 MHz at the fast end of the top band at ss

**Seen.** With the ring drawn and every bench on its extraction (capacitance only: about 13 fF of
wiring a ring net in the first layout, 14.9 fF with the cross-quad pair), the ring ran at 0.53-0.69
of its bare schematic at a given bias, as an extracted ring does. With the replica's count of
8 + 3, 6, 12 units against the ring tail's 16 fingers, bench ring on the extraction (each corner,
the repaired bias, 2026-12-22 20:05-20:12 UTC) gave 123-912 MHz at tt, 107-763 MHz at ss and
179-1217 MHz at ff: the rows held (fmax at least 700, fmin at most 400), but at ss 700 MHz lay in
band 7 within 9 % of its fast end (vctrl 0.57 V against the range's 0.5), and the range below
400 MHz was mostly unused.

**Fix.** The replica's count cut to 6 + 2, 4, 8 units (qclk_bias, Bands): at a given vctrl the ring
gets 1.33 (band 7) to 1.45 (band 0) times the current, and the bands moved up to 168-1124 MHz at
tt, 147-939 at ss and 243-1479 at ff, overlap at least 59 % (bench ring, 20:18-20:24 UTC); bench
loop's presets at 700 MHz then lie at vctrl 0.875 V (tt, band 7), 0.744 V (ss, band 7) and 0.994 V
(ff, band 6), and at 400 MHz in bands 4, 5 and 1 (its runs at every corner, 20:25-20:48 UTC, all
six locked). The pump table was made again from bench model on the extracted ring (make
pump-table's three runs, 20:16-20:23 UTC): N = 4 keeps code 3, N = 5-7 take code 4, since the
extracted ring's gain at the lock points is lower (0.67-0.95 GHz/V) and code 3 left the phase
margin at 49.9 deg at ff. At a given frequency the ring's current and vbn do not depend on the
band, so the count moves only where on the control range each frequency lies.
