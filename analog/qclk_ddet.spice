* qclk_ddet: RC duty detector of the output path (one on I, one on Q), chopped
*
* Ports: clk   the converter's output clock (full CMOS)
*        s0 s1 the decoded enable and chop from qclk_detdec (static CMOS levels; one decode
*              serves the three detectors): s0 = en and not chop, s1 = en and chop, where en is
*              the core's det_en (high during the calibration only) and chop the logic's
*              det_chop.  s0 high, the detector reads clk; s1 high, it reads the complement of
*              clk, so its output (and the comparator's decision) inverts while its offsets
*              after the input gates keep their sign.  s0 = s1 = 0 (det_en low): every gate is
*              static (ga = gc = gb = 1, x = 0, n1 = 1, n2 = 0, dp = 0, dn = 1) and the block
*              draws leakage only; outp settles to vss and outn to vdd, the comparator's inputs
*              at the rails
*        outp  low-passed clock (complement at chop = 1), outn  low-passed complement:
*              outp - outn = vdd*(2*duty - 1) at chop = 0, vdd*(1 - 2*duty) at chop = 1,
*              about 36 mV per % of duty at tt (at chop = 0 positive when the duty is above 50 %)
*        vdd vss
*
* Topology: chop front end, then the detector as before.  The decode of s0 and s1 (it was in
* this block, 12 MOS, and again in the other two detectors) is qclk_detdec, shared by the three
* detectors.  Two equal input nands read clk:
* ga = nand(clk, s0) (Mga*), gc = nand(clk, s1) (Mgc*); gb = nand(gc, s1) (Mgb*) restores the
* polarity on the chop path; x = nand(ga, gb) (Mgx*) is clk at chop = 0 and not clk at chop = 1
* (low while s0 = s1 = 0); n1 = not x (Mg1*).  From n1 on as the unchopped detector: n2 = not n1
* (Mc*); two matched drivers dp = not n1 and dn = not n2 (Mp*, Mn*), a dummy inverter (Md*) on n2
* so that n1 and n2 carry equal loads.  Each driver feeds a two-section RC low-pass of the kit's
* parts: R1 = R2 = res_high_po 0.35 x 64 um (64.6 kohm at tt, 74.5 at ss, 55.8 at ff: the kit's
* model of the resistor alone at its bias, below; the header said "about 60 kohm" before), C1 =
* cap_mim_m3_1 10 x 10 um (about 0.2 pF), C2 = 16 x 16 um (about 0.52 pF).  The DC of an RC
* low-pass does not depend on R or C.
*
* Chopping (J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.1.2,
* cancels a converter's offset by a feedback circuit; here the offsets are cancelled by the
* logic's two searches instead): with chop = 1 the clock is inverted before every stage after
* the input nands, so the duty errors of those stages (rise/fall skew of x, n1, n2, the drivers'
* on-resistance mismatch, the two RC sections) and the comparator's offset keep their sign while
* the signal inverts; the mean of the codes found at chop 0 and 1 cancels them.  What does not
* cancel: the input nands (the duty each reads at its own switching threshold: ga at chop 0, gc
* at chop 1, equal devices, so only their mismatch is left) and gb's skew (one extra gate on the
* chop path, driven by gc's sharp edges).
*
* Sizes and reasons:
*   Mga*, Mgc* nand PMOS 2/0.15, NMOS 1.15/0.15 (stack of two), clk on the top NMOS: the duty is
*       read at this gate's switching threshold; with NMOS 0.84 the reading was 1.1 % high at tt
*       700 MHz, a width sweep of the NMOS (0.42 to 1.6) at PMOS 2.0 put the zero at 1.15
*       (scratch runs of the unchopped detector, bench ddet: a clock with 90 ps edges behind
*       200 ohm, duty 48/50/52 %, 700 and 400 MHz, tt/ss/ff).  Unchopped, the detector's zero
*       spread with sigma 0.31 % under the kit's mismatch (seeds 1-8, tt 700 MHz), mean +0.17 %.
*       Input capacitance on clk about 10 fF (two nands).
*   Mgb*, Mgx* PMOS 1.0, NMOS 1.0 (stacks): they see the sharp edges of ga/gc; Mg1 0.5/1.2 as the
*       old input nand's drive into n2's inverter and the driver.
*   Mc, Mp, Mn, Md 0.42/1.0: balanced inverters; they drive only the 65 kohm resistors.
*   RC: time constants about 13 ns and 34 ns at tt (64.6 kohm with the capacitors' nominal
*       values; the figures that follow were simulated with the same parts): ripple of
*       outp - outn at 50 % duty 0.5 mV pp at 700 MHz and 1.5 mV pp at 400 MHz (tt), 2.7 mV pp
*       at ff 400 MHz; a duty step of 4 % (146 mV) settles to within 1 mV in 370 ns, a step of
*       1.7 % (63 mV) in 330 ns (tt).
*   Gain: 35.9 mV/% (tt 700 MHz), 33.5 (ss), 38.0 (ff): 2*vdd per unit of duty.
* Figures of the chopped detector: bench quad (the offsets that the chop cancels show as half the
* difference of the codes found at chop 0 and 1, offset_ixt_codes and offset_qxt_codes).  At tt,
* 700 MHz without mismatch the crossing searches found codes 28 (chop 0) and 19 (chop 1) on both
* I and Q: an offset of -4.5 codes, about -0.95 % of duty at 0.21 % a code, which the mean (24)
* cancels; at 400 MHz the I search found 21 and 13 (-4 codes, about -0.44 % at 0.11 % a code):
* in time, 11-14 ps at both frequencies (runs build/signoff/qclk.sim.quad.tt700, tt700b, tt400).
* The unchopped detector read a clean 50 % clock (90 ps edges) within 0.05 % on its own
* bench; whether the -0.95 % comes from this front end or from I's and Q's edges on the clock-tree
* load was not separated.  It kept its sign under chop, as intended (bench quad run
* build/signoff/qclk.sim.quad.tt700, stopped by its 30-minute guard after 35 of 36 decisions;
* the duty searches were complete).
* Changed (the core's det_en): the enable and chop decode moved into qclk_detdec, one for the
* three detectors (38 MOS here before, 26 now; the gates from the input nands on are the same
* devices).  Figures of the changed detectors, schematic, scratch runs of 2026-12-20 (in
* /tmp/det/runs; not a project bench):
*   Idle (idle_tt, 18:48 UTC, tt): the three detectors and their decode with det_en low, I and Q
*     running at 704 MHz (pulse sources with 90 ps edges behind 200 ohm), comparator clock low:
*     the detectors' and decode's supply carries 0.023 uA on average over 14 whole cycles
*     (leakage; 326 uA enabled), at chop 0 and at chop 1.  Every node is static but for the
*     input nands' outputs ga, gc (1.76-1.84 V: the clock's coupling through the nand's gates,
*     held at vdd by the s0/s1 PMOS) and their inner stack nodes sga, sgc (0.90-1.24 V, which
*     follow clk through the clk NMOS into a stack whose s0/s1 NMOS is off); x, n1, n2 and the
*     drivers stay within 2 mV of their rails.  outp sits at vss and outn at vdd (at both chop
*     states), so the comparator reads defined levels.
*   Resistor (res_tt, res_ss, res_ff, 18:37 UTC): the res_high_po 0.35 x 64 um alone, .dc,
*     one end at vdd/2, the other swept from vss to vdd, body at vss: 64.6 kohm (tt), 74.5 kohm
*     (ss, 105 C, high resistors), 55.8 kohm (ff, -20 C, low resistors), the same small-signal
*     at vdd/2 and as a chord to either rail (the kit's model of it has no voltage dependence
*     here).
*   Bench quad with the shared decode, the new converters (qclk_d2s_i, _fb, _dum) and qclk_cmp's
*     tail precharge: `signoff sim signoff/study/qclk_study.toml quad --corner tt --at
*     fout_mhz=700 --samples 0 -j 1 --out /tmp/det/runs/quad_tt700`, 2026-12-20 18:50-19:03 UTC,
*     in a snapshot of the working tree (/tmp/det/snap2) whose study configuration listed
*     qclk_detdec and the three new converters as cells; schematic, no mismatch.  The crossing
*     searches found 27 (chop 0) and 19 (chop 1) on I, 28 and 19 on Q (offsets -4 and -4.5
*     codes; -4.5 on both in the run above); codes 23 / 24 after the mean; duty before trim 51.73 / 51.72 %, after
*     49.71 / 49.94 % (docs/tables/quad_pvt.md's tt, 700 MHz run before these changes:
*     49.70 / 49.83 %, codes 24 / 24); quad error after trim 0.208 deg (0.284 before); cal_fail
*     0; 763 s of wall time for the run.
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
XMgxan x a0 sgxa vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMgxbn sgxa a1 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMgxcn x a1 sgxc vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMgxdn sgxc a0 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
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
