* qclk_core: the analog top of the quadrature clock generator, wiring the leaf blocks.
*
* Pins: refin iref ratio0 ratio1 band0 band1 band2 ic0 ic1 ic2 ic3 en hold det_en chop
*       ixt0..ixt5 qxt0..qxt5 qdt0..qdt5 cmpclk i q fb cmpi cmpq cmpqd vdd vss
*       (trims 6-bit, LSB first, mid-code 32; hold: the filter's preset and the PFD's reset,
*       from the logic's hold, which is high whenever en is low; det_en: the detectors' enable,
*       from the logic's det_en, high during calibration only; chop: the detectors' chop input,
*       from the logic's det_chop: high exchanges the detectors' input signals)
*
*   refin -> qclk_refbuf -> ref --+
*                                 qclk_pfd (reset by hold) -> up/dn -> qclk_cp (ic code on iref) -> vctrl
*   fb (divider output) ----------+                                              |
*                                                       qclk_lpf (R, C1, C2 to vdd; hold)
*                                                       qclk_bias (band, en) -> vbn, vbp
*                                                       qclk_ring: s1 s2 s3 s4 (one twist)
*   s1 -> qclk_d2s_i (ixt crossing trim; the delay trim's mid-code load, fixed) -> i
*   s3 -> qclk_d2s (qxt crossing trim, qdt delay trim)                        -> q
*   vbn -> qclk_d2s_i, qclk_d2s: the crossing trims' DAC reference (one gate in each, Mrq),
*         so that the trims' currents follow the ring's tail current
*   s2 -> qclk_d2s_fb (no trims) -> fbclk -> qclk_div (ratio) -> fb
*   s4 -> qclk_d2s_dum (the converters' input stage, its outputs loaded as in the others), so
*         that every ring stage sees the same converter load and the four phases stay evenly
*         spaced
*   i -> qclk_ddet, q -> qclk_ddet, (i, q) -> qclk_qdet, enabled by det_en and chopped by chop
*         (the duty detectors through qclk_detdec: dets0b, dets1b, chopb); each read by
*         a qclk_cmp on cmpclk (cmpi: I's duty above 50 %, cmpq: Q's, cmpqd: spacing above 90 deg,
*         at chop = 0; at chop = 1 the signal each comparator sees is inverted, the offsets not)
*
* The detectors run only while det_en is high (calibration); outside it they and the
* comparators (whose clock the logic holds low) are static.
* Mid-code of a 6-bit trim is 32: bit 5 at vdd, bits 0-4 at vss.
* Wire loads (estimated until drawn, about 0.1 fF per um of first metal): the routes from the
* ring to the four converters and across the core are inside the leaf blocks' estimates; the
* longer core routes are below.

.subckt qclk_core refin iref ratio0 ratio1 band0 band1 band2 ic0 ic1 ic2 ic3 en hold det_en chop
+ ixt0 ixt1 ixt2 ixt3 ixt4 ixt5 qxt0 qxt1 qxt2 qxt3 qxt4 qxt5 qdt0 qdt1 qdt2 qdt3 qdt4 qdt5
+ cmpclk i q fb cmpi cmpq cmpqd vdd vss

Xrefbuf refin ref vdd vss qclk_refbuf
Xpfd ref fb hold up upb dn dnb vdd vss qclk_pfd
Xcp up upb dn dnb ic0 ic1 ic2 ic3 iref vctrl vdd vss qclk_cp
Xlpf vctrl hold vdd vss qclk_lpf
Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias
Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring

* I and Q converters with their trims; the feedback converter and the dummy without.
Xd2si s1p s1n vbn ixt0 ixt1 ixt2 ixt3 ixt4 ixt5 i vdd vss qclk_d2s_i
Xd2sq s3p s3n vbn qxt0 qxt1 qxt2 qxt3 qxt4 qxt5 qdt0 qdt1 qdt2 qdt3 qdt4 qdt5 q vdd vss qclk_d2s
Xd2sf s2p s2n fbclk vdd vss qclk_d2s_fb
Xd2sd s4p s4n vdd vss qclk_d2s_dum

Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div

* the duty detectors' enable and chop decode: dets0b = not (det_en and not chop), dets1b = not
* (det_en and chop), chopb = not chop; the quadrature detector takes det_en and chop itself
Xdetdec det_en chop dets0b dets1b chopb vdd vss qclk_detdec
Xddi i dets0b dets1b chop chopb ddip ddin vdd vss qclk_ddet
Xddq q dets0b dets1b chop chopb ddqp ddqn vdd vss qclk_ddet
Xqdet i q det_en chop qdp qdn vdd vss qclk_qdet
Xcmpi cmpclk ddip ddin cmpi vdd vss qclk_cmp
Xcmpq cmpclk ddqp ddqn cmpq vdd vss qclk_cmp
Xcmpqd cmpclk qdp qdn cmpqd vdd vss qclk_cmp

* Estimated core routes: vctrl from the filter to the bias (about 60 um), vbn and vbp along the
* ring (about 80 um each; vbn's branches to I's and Q's converters are in qclk_d2s, 2 fF
* each), ref and fb to the PFD (about 50 um each), fbclk to the divider (about 30 um).
Cwvctrl vctrl vss 6f
Cwvbn vbn vss 8f
Cwvbp vbp vss 8f
Cwref ref vss 5f
Cwfb fb vss 5f
Cwfbclk fbclk vss 3f
.ends qclk_core
