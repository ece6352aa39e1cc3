* qclk_ddet: RC duty detector of the output path (one on I, one on Q), chopped
*
* Ports: clk   the converter's output clock (full CMOS)
*        s0 s1 the decoded enable and chop from qclk_detdec (static CMOS levels; one decode
*              serves the three detectors): s0 = en and not chop, s1 = en and chop, where en is
*              the core's det_en (high during the calibration only) and chop the logic's
*              det_chop.  s0 high, the detector reads clk; s1 high, it reads the complement of
*              clk, so its output (and the comparator's decision) inverts while its offsets
*              after the input nands keep their sign.  s0 = s1 = 0 (det_en low): every gate is
*              static (ga = gc = p0 = a0 = a1 = 1, x = 0, n1 = 1, n2 = 0, dp = 0, dn = 1) and
*              the block draws leakage only; outp settles to vss and outn to vdd, the
*              comparator's inputs at the rails
*        outp  low-passed clock (complement at chop = 1), outn  low-passed complement:
*              outp - outn = vdd*(2*duty - 1) at chop = 0, vdd*(1 - 2*duty) at chop = 1, about
*              36 mV per % of duty (at chop = 0 positive when the duty is above 50 %)
*        vdd vss
*
* Topology (this version).  Two equal input nands read clk: ga = nand(clk, s0) (Mga*), gc =
* nand(clk, s1) (Mgc*).  The chop-0 path is p0 = nand(ga, s0) (Mp0*) and a0 = nand(p0, s0)
* (Ma0*); the chop-1 path is a1 = nand(gc, s1) (Ma1*); x = nand(a0, a1) (Mgx*) is clk at chop 0
* and not clk at chop 1 (the path not in use holds its input of x at 1).  p0, a0, a1 and each
* input of x are the same nand, so that ga and gc carry equal loads and the two paths differ by
* one gate (a0) only; x's NMOS are two half branches with the order of their gates swapped
* (a0 next to the output in one, a1 in the other), so that both its inputs act alike.  From x
* on, as before: n1 = not x (Mg1*), n2 = not n1 (Mc*), two drivers dp = not n1 and dn = not n2
* (Mp*, Mn*), each into a three-section RC low-pass of the kit's parts:
*   R1 = res_high_po 0.35 x 6.1 um (7 kohm at tt), C1 = cap_mim_m3_1 22 x 22 um (0.99 pF),
*   R2 = 0.35 x 5.1 um (6 kohm), C2 = 16 x 16 um (0.52 pF), R3 = 0.35 x 18 um (19 kohm),
*   C3 = 16 x 16 um (0.52 pF, at the comparator's input).
* Every MIM capacitor has its bottom plate (c1, metal3) on vss, so its plate's parasitic to the
* substrate lies across vss; the resistors' own capacitance to their body is in the kit's model.
* The DC of an RC low-pass with no DC load does not depend on its R or C.
*
* Chopping (J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.1.2,
* cancels a converter's offset by a feedback circuit; here the logic's two searches cancel the
* offsets instead): with chop = 1 the clock is inverted before every stage from x on, so the
* duty errors of those stages (rise/fall skew of x, n1, n2, the drivers' on-resistance and its
* mismatch, the RC sections) and the comparator's offset keep their sign while the signal
* inverts, and the mean of the codes found at chop 0 and 1 cancels them.  What does not cancel
* (docs/failures/ddet-chop-path-skew.md):
*   - the input nands' switching threshold: both chop states read the duty at it, not at vdd/2,
*     and the mean of the two searches sets the duty at that threshold to 50 %.  With I's and Q's
*     edges (about 115 / 89 ps, 10-90 %) a threshold dV off vdd/2 moves the reading by about
*     (t_rise + t_fall) / period * dV / vdd: 0.1 % of duty for 10 mV at 700 MHz, 0.06 % at
*     400 MHz.  A CMOS gate's threshold follows neither vdd/2 nor itself over the corners (ss:
*     1.71 V at 105 C, ff: 1.89 V at -20 C), which is most of the residual's spread below;
*   - a0, the one gate that only the chop-0 path has (its skew, half of it in the residual), and
*     the mismatch of the paths' gates (ga against gc, p0 and a1, x's two inputs).
*
* Sizes and reasons:
*   Mga*, Mgc* nand PMOS 2.03/0.15, NMOS 1.15/0.15 (stack of two), clk on the top NMOS: the duty
*       is read at this gate's threshold.  The NMOS from the unchopped design's zero (a sweep put
*       it at 1.15 um at PMOS 2.0); the PMOS centres the residual between ss and ff: bench det at
*       700 MHz read -0.10 / -0.18 % (I / Q) at tt and -0.25 / -0.35 % at ff with 1.95 um,
*       +0.12 / +0.05 % at tt with 2.1 um (runs of the commits before this one).
*   Mp0*, Ma0*, Ma1*, Mgx* PMOS 2.1/0.15 each, NMOS 1.1/0.15 (stacks; x's half branches
*       0.565/0.15, about half of 1.1: 0.56 um lay 1.8 % above the kit's model-bin edge at
*       W = 0.55 um, 0.565 um lies 2.7 % inside the same bin, W 0.55-1 um, tests/test_bins.py;
*       the figures below were simulated with 0.56 um; bench quad before and after the move:
*       docs/failures/kit-bin-edges.md): the PMOS balances a0's skew against the threshold's
*       part of the residual.
*       In scratch runs of the front end alone (the duty of x at chop 0 and 1 with the stimulus
*       held), PMOS 1.6 / 2.2 / 2.8 / 3.5 um left +0.31 / -0.08 / -0.48 / -0.82 % at tt, 700 MHz
*       and spreads (ss - ff) of 0.61 / 0.43 / 0.30 / 0.09 %, and the input nands' NMOS moved all
*       of them (1.4 um: -0.65 % at tt): no pair of widths in that range held the three corners
*       within 0.2 % (a linear fit of those runs).
*   Mg1*, Mc* 1.1/2.6 (NMOS/PMOS): they drive the drivers' gates (1.5 + 3.5 um) and each other
*       with edges of about 30 ps; n1 and n2 carry equal loads (Mc + Mp, Mn); their skews cancel.
*   Mp*, Mn* 1.5/3.5: on-resistance 0.54 kohm (NMOS) and 0.99 kohm (PMOS) at tt, 0.81 / 1.17 at
*       ss, 0.40 / 0.84 at ff (.op at 50 mV across), part of R1: their mismatch is an offset
*       that the chop cancels, and they carry the RC's current: about 55 uA each, on average,
*       from vdd while enabled.
*   RC: three sections for a slow mode of about 25 ns (75 ns with the two sections of 64.6
*       kohm before: docs/failures/det-rc-slow-mode.md), a state-space study of RC ladders
*       with the driver included holding the ripple at 400 MHz and C3 at 0.52 pF (the
*       comparator's kickback lands on C3): R1 small and C1 large, R3 large.  The study put the
*       slow mode at 24.4 ns and the ripple at 1.18 mV pp at 400 MHz (tt).
*
* Figures (schematic; bench det by `make det-pvt` in a checkout of 3e9dfca, runs ended
* 2026-12-22 16:07 to 16:14 UTC, docs/tables/det.md, which gives every figure; the residual from
* bench quad's output path, `make quad-pvt` in a checkout of c0db4cd, 2026-12-22 16:51-16:55 UTC,
* docs/tables/quad_pvt.md; I / Q where the two detectors differ):
*   corner, fout      balance (reading) chop 0 / 1     residual in the output path   slow mode
*   tt 700 MHz        50.03 / 50.02, 50.09 / 50.04 %   -0.41 / -0.46 %               25.0 ns
*   tt 400 MHz        49.94 / 49.97, 50.05 / 50.01 %   -0.24 / -0.22 %               25.1 ns
*   ss 700 MHz        50.00 / 49.98, 50.00 / 49.98 %   +0.10 / +0.12 %               32.7 ns
*   ss 400 MHz        49.94 / 49.94, 49.96 / 49.97 %   +0.05 / +0.05 %               32.5 ns
*   ff 700 MHz        49.97 / 49.96, 50.02 / 50.02 %   -0.52 / -0.58 %               19.0 ns
*   ff 400 MHz        50.01 / 49.95, 50.02 / 49.99 %   -0.27 / -0.27 %               18.9 ns
*   The balance point is the drivers' reading (the share of a period that dp and dn are driven
*   high, at their inputs n1 and n2: qclk_meas/detread.py) at which the comparator flips once
*   the low-pass has settled: the drivers, the low-pass and the comparator alone, which do not
*   see the chop.  The residual is what the calibration's mean of its two searches leaves in the
*   output path, where this detector reads the converters' own edges (156 / 147 ps at I, 10-90 %,
*   at tt, 700 MHz, against 106 / 92 ps behind the pulse sources on which it was taken before,
*   docs/failures/det-balance-stimulus-edges.md): the input nands read the duty at their
*   threshold, and a slower edge moves that reading further (the project's own row holds it to
*   0.1 %, a tenth of the specification's 1 %: missed at tt and ff, see Chopping above and
*   signoff/pending).  Slow mode: the time constant of the slower of the two exponentials fitted
*   to the sampled output from det_en rising.  Settling: from det_en rising (outputs parked at the
*   rails) within 0.1 mV in 4 comparator clocks at tt (5 at ss, 3 at ff), after a code step in 2
*   (3 at ss); at the logic's wait of 8 clocks the fit leaves under 1e-4 mV.  Ripple: peak to
*   peak of outp - outn over a period at the end of the run, 0.22 mV at tt, 700 MHz (2.7 mV at ff,
*   400 MHz).  Kick: the largest jump of outp - outn within 3 ns of a comparator edge, 3-6 mV;
*   what a clock's two edges leave at the next sample is under 0.05 mV (0.006-0.040 mV).
*   Gain: 45.6 mV per % at tt, 700 MHz, chop 0 (the settled mean of outp - outn over
*   20 periods after 250 ns at I's duties 49.98 and 50.52 %; scratch runs of the detector block
*   on the same stimulus, 2026-12-21), against the nominal 2 vdd per unit of duty (36 mV per
*   %): the chain from the input nands to the drivers moves the drivers' duties by about 1.27
*   times I's (bench det's k_ddi reads it against its sine stimulus's setting).  The balance
*   points, as readings, take the back end's gain (about 37 mV per % of reading at tt, g_ddi)
*   for the last millivolt or so only.  Crosstalk: in the same runs Q's delay 1 deg later
*   moved this detector's output by +2.9 mV (0.064 % of I's duty), with the opposite sign at
*   chop 1 (the drivers' duties), so that the chop's mean does not cancel it; it lies before the
*   drivers, so bench quad's readings in the output path carry it as the calibration meets it
*   (the likely path is the shared s0 and s1 of qclk_detdec, which the other detectors' input
*   nands kick at Q's edges; not separated).
*   The three detectors, their decode and the comparators draw 786 / 601 uA (700 / 400 MHz) at
*   tt, 706 / 534 at ss, 881 / 685 at ff while enabled (326 uA at tt, 704 MHz with the RC of
*   64.6 kohm and 0.42 / 1.0 um drivers before).
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal, 5 um nets).  s0 and s1 are
* routed from qclk_detdec, whose header carries their estimates.
.subckt qclk_ddet clk s0 s1 outp outn vdd vss
* input gates: ga = nand(clk, s0), gc = nand(clk, s1), equal devices (they read the duty)
XMga1p ga clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.03 l=0.15 ad=0.5887 as=0.5887 pd=4.64 ps=4.64
XMga2p ga s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.03 l=0.15 ad=0.5887 as=0.5887 pd=4.64 ps=4.64
XMga1n ga clk sga vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMga2n sga s0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMgc1p gc clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.03 l=0.15 ad=0.5887 as=0.5887 pd=4.64 ps=4.64
XMgc2p gc s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.03 l=0.15 ad=0.5887 as=0.5887 pd=4.64 ps=4.64
XMgc1n gc clk sgc vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMgc2n sgc s1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* path of chop 0: p0 = nand(ga, s0), a0 = nand(p0, s0); path of chop 1: a1 = nand(gc, s1)
XMp01p p0 ga vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMp02p p0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMp01n p0 ga sp0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMp02n sp0 s0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMa01p a0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMa02p a0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMa01n a0 p0 sa0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMa02n sa0 s0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMa11p a1 gc vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMa12p a1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMa11n a1 gc sa1 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMa12n sa1 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* x = nand(a0, a1), symmetric: each input drives a PMOS and one NMOS at the top of one half branch
* and at the bottom of the other
XMgx1p x a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMgx2p x a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMgxan x a0 sgxa vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.16385 as=0.16385 pd=1.71 ps=1.71
XMgxbn sgxa a1 vss vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.16385 as=0.16385 pd=1.71 ps=1.71
XMgxcn x a1 sgxc vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.16385 as=0.16385 pd=1.71 ps=1.71
XMgxdn sgxc a0 vss vss sky130_fd_pr__nfet_01v8 w=0.565 l=0.15 ad=0.16385 as=0.16385 pd=1.71 ps=1.71
* n1 = not x (x = clk at chop 0, not clk at chop 1, low while s0 = s1 = 0)
XMg1n n1 x vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMg1p n1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMcn n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMcp n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMpn dp n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpp dp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMnn dn n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnp dn n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XR1p dp c1p vss sky130_fd_pr__res_high_po_0p35 l=6.1
XC1p c1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2p c1p c2p vss sky130_fd_pr__res_high_po_0p35 l=5.1
XC2p c2p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR3p c2p outp vss sky130_fd_pr__res_high_po_0p35 l=18
XC3p outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR1n dn c1n vss sky130_fd_pr__res_high_po_0p35 l=6.1
XC1n c1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2n c1n c2n vss sky130_fd_pr__res_high_po_0p35 l=5.1
XC2n c2n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR3n c2n outn vss sky130_fd_pr__res_high_po_0p35 l=18
XC3n outn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cwn1 n1 vss 0.5f
Cwn2 n2 vss 0.5f
Cwx x vss 0.5f
Cwga ga vss 0.5f
Cwgc gc vss 0.5f
Cwp0 p0 vss 0.5f
Cwa0 a0 vss 0.5f
Cwa1 a1 vss 0.5f
.ends qclk_ddet
