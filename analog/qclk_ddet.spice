* qclk_ddet: duty detector of the output path (one on I, one on Q): the clock's own low-pass
* against a chopped mid-supply reference, exchanged at the comparator by the chop
*
* Ports: clk   the converter's output clock (full CMOS)
*        s0b   not (en and not chop), s1b  not (en and chop), from qclk_detdec (static CMOS
*              levels; one decode serves the three detectors), where en is the core's det_en
*              (high during the calibration only) and chop the logic's det_chop
*        chop chopb  the chop and its complement (static levels)
*        outp outn   to the comparator: at chop 0 outp is the clock's low-pass and outn the
*              reference, at chop 1 the other way round, so that outp - outn = vdd (duty - 1/2)
*              at chop 0 and vdd (1/2 - duty) at chop 1 (18 mV per % of duty, positive at chop 0
*              when the duty is above 50 %), duty here the clock's mean over vdd
*        vdd vss
*
* Topology (this version).  No gate reads the clock: the clock drives a three-section RC low-pass
* of the kit's parts (the signal ladder: R1p two units of 0.35 x 88.83 um in parallel, 44.6
* kohm at 0.9 V across at tt, C1p cap_mim_m3_1 10 x 10 um (0.206 pF), R2p 0.35 x 16.92 um (about
* 20 kohm), C2p 8.5 x 8.5 um (0.150 pF), R3p 0.35 x 16.92 um, and the last section's capacitor
* Cop 12 x 12 um (0.295 pF) at the comparator's input, after the exchange), whose node pp settles
* at the clock's mean.  The reference ladder is the same ladder with its
* two first units taken to the two ends ea and eb of a divider instead of to the clock: ea = not
* s0b and eb = not s1b (inverters Mea*, Meb*), so that at chop 0 the unit R1a runs from vdd and
* R1b to vss, at chop 1 R1a to vss and R1b from vdd; its output pn settles at the divider's tap.
* Four transmission gates (Mt1..Mt4, on chop and chopb) take pp to outp and pn to outn at chop 0
* and the other way round at chop 1; outp and outn each carry the last section's capacitor (Cop,
* Con), so that the comparator's inputs sit on 0.3 pF, not behind a gate's resistance.  With
* det_en low (s0b = s1b = 1) both ends of the divider are at vss, so pn settles to vss and no
* static current flows; the signal ladder stays on the
* clock, whose load is the same in calibration and in use.
*
* Why the reading does not rest on the ratio of PMOS to NMOS strength.  An RC low-pass with no
* DC load settles at its input's mean whatever its R and C: pp is the clock's mean (area), read
* by no threshold.  The divider's two units R1a and R1b exchange their rails with the chop: their
* mismatch moves pn by +delta at chop 0 and -delta at chop 1, and the exchange at the comparator
* inverts the signal while the comparator's offset keeps its sign, so that the mean of the codes
* found at chop 0 and 1 cancels both (the rule of J. G. Maneatis, Precise Delay Generation Using
* Coupled Oscillators, section 4.1.2, that an offset which keeps its sign while the signal
* inverts is removed by the mean of the two states).  The kit's resistors are nonlinear in the
* voltage across them only through its magnitude (the res_high_po model's vc1_body, vc2_body
* terms in |v(r0, r1)|): each unit of the signal ladder sees about vdd/2 across it, one way in
* each half of the period, as the divider's units do, so the nonlinearity moves pp and pn alike.
* The transmission gates carry no DC current (the comparator's inputs are gates).  What does not
* cancel:
*   - the clock's area against its duty at vdd/2: the mean equals vdd times the duty at vdd/2
*     only for rising and falling edges that mirror each other; an inverter's edges do not (the
*     PMOS's slow approach to vdd against the NMOS's to vss, the Miller kick at each edge's
*     start), so the detector reads the duty by area, which lies below the duty at vdd/2 by
*     0.03 to 0.35 % in the scratch runs below (the most at the kit's sf corner, whose NMOS is
*     the fast one and PMOS the slow one); this is the detector's residual in the output path;
*   - the divider's ends: the end at vdd goes through a PMOS, the end at vss through an NMOS,
*     at both chop states, so the difference of their on-resistances (r_p - r_n) moves pn by
*     vdd (r_n - r_p) / (2 (R1a + R1b)) at both: -0.07 mV at tt (0.004 % of duty), -0.19 mV
*     at sf, +0.14 mV at ss (scratch runs below), through the PMOS 16 um and NMOS 4 um;
*   - the converter's output resistance against the ladder's current (about +-20 uA at the
*     plateaus through R1p = 44.6 kohm): the plateaus sag by that current times the PMOS's or
*     the NMOS's on-resistance (about 100 and 60 ohm in the output inverter Mi4), a change of the
*     clock's mean of about 0.25 vdd / R1p (r_n - r_p), -0.4 mV (0.02 %), which is part of the
*     clock's own waveform (the reading includes it).
*
* Sizes and reasons:
*   R1p (two units): the ladder's current loads the clock (about 16 uW from the converter at
*       any duty, vdd^2 / (4 R1p)); its size against the converter's output resistance sets the
*       last item above.  Units of 0.35 x 88.83 um: the same unit four times per detector, two on
*       the clock and two in the divider, so that both ladders have the same first section
*       (the divider's two units in parallel from the supply rails as the signal's two from the
*       clock) and the same time constants.
*   C1p, C2p, Cop, R2p, R3p: a state-space study of the ladder from an ideal source (a scratch
*       script, 2026-12-23) put its slow mode at 39.2 ns and the ripple at the output, the square
*       wave's first four odd harmonics, at 0.85 mV peak to peak at 400 MHz (the ripple's value
*       at the comparator's sampling phase is not cancelled by the chop: up to half of it, 0.02 %
*       of duty).  The logic waits 8 comparator clocks (640 ns) after det_en rises and after each
*       code: the reference's step from vss to vdd/2 settles within 0.1 mV in 9 slow time
*       constants, about 350 ns at tt.  Cop and Con at the comparator's inputs: with the last
*       capacitor (0.21 pF) before the transmission gates (0.84 um), the comparator's kickback
*       (outp - outn jumping 26-38 mV within 3 ns of its clock edge) reached its inputs through
*       the gates' resistance, and under the kit's mismatch its own share of it set the
*       detectors' thresholds more than 10 mV off in 14 of the rows' 16 samples, where bench
*       det's measurement could not bracket them (docs/failures/ddet-kick-behind-gate.md).
*   Mea*, Meb* NMOS 4/0.15, PMOS 16/0.15: static (they change only with chop and det_en); wide
*       so that their on-resistances (about 100 and 150 ohm at tt with 0.1 mV across) are small
*       against the divider's 178 kohm (second item above).
*   Mt1..Mt4 2/2 um (NMOS/PMOS): they carry the comparator's kickback and recharge Cop and Con
*       after the chop changes (about 1 kohm against 0.3 pF).
*
* Figures (this version):
*   the clock's mean less its duty at vdd/2 on bench det's stimulus (the clock from a sine behind
*   300 ohm into a copy of the converter's output inverters Mi3 and Mi4, on 100 fF of wire and a
*   clkbuf_16 with 200 fF behind it, its duty near 52 %, the quadrature detector on the same
*   clock; scratch runs with the sign-off's .spiceinit, 8 periods after 43 ns, 2026-12-23):
*   -0.328 % at tt (1.80 V, 25 C), -0.233 % at ss (1.71 V, 105 C), -0.308 % at ff (1.89 V,
*   -20 C), 700 MHz;
*   the residual in the output path, where the detector reads the converters' own edges: bench
*   quad, docs/tables/quad_pvt.md (tt, ss and ff), quad_samples.md (the rows' samples),
*   quad_skew.md (the kit's sf and fs corners); its balance points and settling on bench det's
*   stimulus: docs/tables/det.md.
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal; ea, eb 10 um, pp, pn, outp,
* outn 10 um).  s0b, s1b, chop and chopb are routed from qclk_detdec, whose header carries their
* estimates.
.subckt qclk_ddet clk s0b s1b chop chopb outp outn vdd vss
* signal ladder: the clock's own low-pass
XR1pa clk c1p vss sky130_fd_pr__res_high_po_0p35 l=88.83
XR1pb clk c1p vss sky130_fd_pr__res_high_po_0p35 l=88.83
XC1p c1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2p c1p c2p vss sky130_fd_pr__res_high_po_0p35 l=16.92
XC2p c2p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XR3p c2p pp vss sky130_fd_pr__res_high_po_0p35 l=16.92
* divider ends: ea = not s0b (high at en and not chop), eb = not s1b (high at en and chop)
XMean ea s0b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMeap ea s0b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMebn eb s1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMebp eb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reference ladder: the divider's two units into the same sections
XR1na ea c1n vss sky130_fd_pr__res_high_po_0p35 l=88.83
XR1nb eb c1n vss sky130_fd_pr__res_high_po_0p35 l=88.83
XC1n c1n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2n c1n c2n vss sky130_fd_pr__res_high_po_0p35 l=16.92
XC2n c2n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XR3n c2n pn vss sky130_fd_pr__res_high_po_0p35 l=16.92
* exchange at the comparator: chop 0 outp = pp, outn = pn; chop 1 outp = pn, outn = pp
XMt1n pp chopb outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1p pp chop outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2n pn chopb outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt2p pn chop outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3n pn chop outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt3p pn chopb outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4n pp chop outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt4p pp chopb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwea ea vss 1f
Cweb eb vss 1f
Cwpp pp vss 1f
Cwpn pn vss 1f
Cwop outp vss 1f
Cwon outn vss 1f
* the last section's capacitors at the comparator's inputs, after the exchange
XCop outp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCon outn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends qclk_ddet
