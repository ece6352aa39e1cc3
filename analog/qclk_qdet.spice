* qclk_qdet: XOR quadrature detector of the output path, chopped ahead of its first gates
*
* Ports: i q   the I and Q converter outputs (full CMOS)
*        en    the core's det_en (high during the calibration only; static CMOS level), on the
*              first gates.  en low: ac = bc = 1, so at = bt = 0 and every later node is static
*              (xo = 0 and yo = 1 at chop 0, xo = 1 and yo = 0 at chop 1): the block draws leakage
*              only and outp and outn settle to the rails.  The input exchange still passes i and
*              q to the first gates' inputs, which load i and q alike in both chop states.
*        chop  the logic's det_chop (static CMOS level), through the local lines cl and cbl
*              (the decode's chopb is not used here: see the sizes).  Chop high exchanges
*              i and q ahead of the first gates and exchanges side b's true and complement rails:
*              the detector then reads the XOR of q and not-i, whose duty is (180 deg - phi) / 180
*              for a spacing phi of q after i, so that its output inverts about 90 deg while
*              every offset after the exchange keeps its sign
*        outp  low-passed XOR of the lines, outn  low-passed XNOR (chop = 0: XOR(i, q)):
*              outp - outn = vdd*(2*phi/180 - 1) at chop 0, zero at 90 deg; outp > outn when q
*              lags i by more than 90 deg (chop = 0; the opposite at chop = 1), phi the mean of
*              the rising-edge and falling-edge spacings.  About 20 mV per degree.
*        vdd vss
*
* Topology.  Local chop lines: cbl = not chop, cl = not cbl (Mc1*, Mc2*).  Input exchange: four
* equal transmission gates (Mx*) put i on side a and q on side b at chop 0, q on side a and i on
* side b at chop 1.  Each side: a nand with en (Mna*, Mnb*: ac = not a, bc = not b), a rail
* inverter (Mta*, Mtb*: at, bt), transmission gates onto two line inputs (side a: Mk1, Mk2 held
* on; side b: Mr1, Mr2 at chop 0, Mr3, Mr4 at chop 1, which exchange its rails), and two line
* inverters (Mla*, Mlab*,
* Mlb*, Mlbb*) onto the lines (ax, axb) and (bx, bxb).  Static CMOS XOR (xo) and XNOR (yo) of the
* four lines: every series pair of the pull-up and pull-down networks is split into two half
* branches with the order of its two gates swapped (suffix a: side a's gate next to the output,
* b: side b's), so both sides and both edges act alike; each line drives the same gates in XOR
* and XNOR.  No output exchange: xo goes through an inverter (Mbp*, dpb) to a driver (Mdp*, dp =
* xo), yo likewise (Mbn*, dnb, Mdn*, dn), each into a three-section RC low-pass (R 7, 6 and
* 19 kohm, C 0.99, 0.52 and 0.52 pF).
*
* Chopping.  A delay t_a on side a and t_b on side b (each from the exchange's output on: the
* nand, the rail inverter, the rail gates, the line inverter, its gates in the XOR network) shift
* the spacing the XOR reads by t_b - t_a at chop 0.  At chop 1 side a carries q and side b carries
* not-i, so the XOR reads 180 deg - phi + (t_b - t_a): the signal inverts about 90 deg and the
* sides' offset keeps its sign, as do the offsets of the output inverters, the drivers, the RC
* sections and the comparator, which carry the same function in both states.  The mean of the
* qdt codes found at chop 0 and 1 cancels them.  Side b's rails enter the XOR exchanged at chop 1,
* so the edge that a rising input makes on side b's lines is falling there: each side's rising-
* and falling-edge delays still add up alike in both states, since the XOR's duty is the sum of
* its rising-edge and falling-edge spacings.  What the chop does not cancel:
*   - the input transmission gates: i reaches side a through Mxia at chop 0 and side b through
*     Mxib at chop 1 (q through Mxqb and Mxqa): half the difference of the two pairs' delays
*     (about 20 ps each at tt, 700 MHz, i's or q's crossing to a's or b's) stays;
*   - side b's rail gates: Mr1, Mr2 at chop 0 and Mr3, Mr4 at chop 1 (about 30 ps each);
*   - the first gates read i and q at their switching threshold, not at vdd/2: where I's and Q's
*     edges differ in rate, the spacing read at the threshold differs from that at vdd/2 by the
*     threshold's offset from vdd/2 times the difference of the two clocks' inverse edge rates,
*     in both states alike (the rising-edge and falling-edge parts opposite in sign, so that
*     only the difference of I's and Q's rise-to-fall asymmetry is left);
*   - coupling between the two sides (through the idle exchange gates and the XOR networks): it
*     pulls the two sides' edges towards each other at both chop states, which reads as a
*     spacing shifted towards 0 at chop 0 and, inverted, the same way at chop 1.
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.1.2, removes an
* output channel's DC offset with a feedback loop of two buffers and 10 pF capacitors; chopping
* needs no large capacitor and fits a calibration that already searches each trim.
*
* Sizes and reasons.  Scratch runs (with the sign-off's .spiceinit): bench det's stimulus (i and q
* from copies of the converters' output inverters behind 300 ohm, each on 100 fF and a
* clkbuf_16), tt, 700 MHz, the detector and the decode alone, the reading (the drivers' inputs'
* shares, qclk_meas/detread.py) at chop 0 and chop 1 against the spacing at i and q at vdd/2 over
* 8 periods; the residual is what the mean of the two states' balance points leaves; mismatch
* from the kit's models with fixed seeds 1-7 (a variant with the same device list draws the
* same devices, so its draws compare one for one).
*   local chop lines Mc1*, Mc2* NMOS 2 / PMOS 4 (84 MOS in all): with the exchange gates' gates on
*       the decode's chopb and the logic's chop (80 MOS), i's and q's edges, coupled through the
*       gates' overlaps onto those weakly driven lines, left a residual of 0.520 deg without
*       mismatch (seeds 1-7: mean +0.398, sigma 0.079 deg); with these lines 0.017 deg (mean
*       +0.087, sigma 0.110; other draws, since the device list changed).  NMOS 4 / PMOS 8 moved
*       each draw by at most 0.010 deg (docs/failures/qdet-chop-line-coupling.md).
*   input exchange gates Mx* NMOS 4.5 / PMOS 3.8: their junctions and channels shape i's and q's
*       edges, which the duty detectors read by area (their clock mean); their NMOS-to-PMOS ratio
*       sets that shape's asymmetry.  i's mean less its duty at vdd/2 on the same stimulus at tt,
*       700 MHz: -0.326 % with no quadrature detector on i, -0.336 % with this detector's version
*       before (input nands), -0.414 % with gates NMOS 2 / PMOS 4, -0.344 % with 2 / 2, -0.288 %
*       with 4 / 2 and -0.328 % with 4.5 / 3.8; at ss (1.71 V, 105 C) -0.277, -0.250 and -0.233 %
*       (none, before, 4.5 / 3.8), at ff (1.89 V, -20 C) -0.310, -0.300 and -0.308 %.  NMOS 6 /
*       PMOS 5 moved each draw's residual by at most 0.022 deg (sigma 0.101 against 0.110);
*       NMOS 2.2 / PMOS 1.9 raised the sigma to 0.129 against 0.095 (12 draws of another batch).
*   first gates Mna*, Mnb* PMOS 4, NMOS 2.8 (in series with en's): they see I's and Q's slow edges
*       and drive a rail inverter and two rail gates; the same nand reads one side in both states.
*   rail inverters Mt* NMOS 2 / PMOS 4.5; rail gates Mk*, Mr* NMOS 1.5 / PMOS 2.9: each drives one
*       line inverter's gate (about 6.5 um).  With NMOS 3.1 / PMOS 5.8 each draw moved by at most
*       0.053 deg (mean +0.112 against +0.087, sigma 0.087 against 0.110).
*   line inverters Ml* NMOS 2 / PMOS 4.5: each drives its line's eight XOR and XNOR gates (6.2 um
*       of gate) and keeps its rail's edges sharp.  With the rail gates driving the lines
*       directly (no line inverters, 68 MOS), side b ran 71 ps behind side a at tt, 700 MHz (the
*       gates' channels on the rails), a per-state offset of 17 deg that the chop had to cancel
*       (docs/failures/qdet-rail-exchange-load.md).
*   XOR/XNOR devices NMOS 0.45, PMOS 1.1 per half branch: with PMOS 0.6 (an earlier version) the
*       XOR outputs' duty at vdd/2 was about 35 % against 50 %, which put the outputs' common
*       mode at 0.48 V through the drivers, where the comparator's NMOS pair does not decide
*       (docs/failures/qdet-output-common-mode.md); with 1.1 um the XOR outputs' duty is 47 %.
*   Mbp*, Mbn* inverters NMOS 0.9 / PMOS 1.4 and drivers Mdp*, Mdn* NMOS 1.5 / PMOS 3.5 (the
*       duty detector's drivers of an earlier version, for the first resistor of 7 kohm): the
*       inverters' ratio sets the drivers' duty and so the outputs' common mode.
*   In these runs the reading sat 4.25 deg above the spacing at both chop states without
*   mismatch (the XOR outputs' edge shapes against the drivers' thresholds), the part the chop's
*   mean cancels: in bench quad's output path without mismatch the two states' balance points
*   lie 3.7-10.8 deg apart and the chop-0 and chop-1 searches end 11-17 codes apart, within the
*   delay trim's range (make quad-pvt, docs/tables/quad_pvt.md).
* Figures: bench det at every corner, docs/tables/det.md (make det-pvt); the residual in the
* output path, docs/tables/quad_pvt.md, quad_samples.md, quad_skew.md and quad_beyond.md, each
* naming its run.
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal, 5-10 um nets); chop and en
* are routed from the core's pins.
.subckt qclk_qdet i q en chop outp outn vdd vss
* local chop lines: cbl = not chop, cl = not cbl
XMc1n cbl chop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1p cbl chop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2n cl cbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2p cl cbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input exchange: a = i, b = q at chop 0; a = q, b = i at chop 1 (four equal transmission gates)
XMxian i cbl a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMxiap i cl a vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMxqan q cl a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMxqap q cbl a vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMxqbn q cbl b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMxqbp q cl b vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XMxibn i cl b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMxibp i cbl b vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
* first gates: ac = nand(a, en), bc = nand(b, en); rails at = not ac, bt = not bc
XMna1p ac a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna2p ac en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMna1n ac a sna vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMna2n sna en vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMnb1p bc b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb2p bc en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb1n bc b snb vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMnb2n snb en vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMtan at ac vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtap at ac vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMtbn bt bc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtbp bt bc vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* side a's rails through transmission gates held on: pa = at, pab = ac
XMk1n at vdd pa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk1p at vss pa vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMk2n ac vdd pab vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMk2p ac vss pab vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
* side b's rails exchanged by the chop: pb = bt, pbb = bc at chop 0; pb = bc, pbb = bt at chop 1
XMr1n bt cbl pb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr1p bt cl pb vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMr2n bc cbl pbb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr2p bc cl pbb vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMr3n bc cl pb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr3p bc cbl pb vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMr4n bt cl pbb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr4p bt cbl pbb vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
* line inverters onto the XOR lines: ax = not pab, axb = not pa, bx = not pbb, bxb = not pb
XMlan ax pab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlap ax pab vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMlabn axb pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlabp axb pa vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMlbn bx pbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlbp bx pbb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMlbbn bxb pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlbbp bxb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* XOR (xo) and XNOR (yo) of the lines (ax, axb) and (bx, bxb), each series pair in two half branches
XMxp1a1 xo ax xp1a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp1a2 xp1a bxb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp1b1 xo bxb xp1b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp1b2 xp1b ax vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2a1 xo axb xp2a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2a2 xp2a bx vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2b1 xo bx xp2b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2b2 xp2b axb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxn1a1 xo ax xn1a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn1a2 xn1a bx vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn1b1 xo bx xn1b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn1b2 xn1b ax vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2a1 xo axb xn2a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2a2 xn2a bxb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2b1 xo bxb xn2b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2b2 xn2b axb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyp1a1 yo ax yp1a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp1a2 yp1a bx vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp1b1 yo bx yp1b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp1b2 yp1b ax vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2a1 yo axb yp2a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2a2 yp2a bxb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2b1 yo bxb yp2b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2b2 yp2b axb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyn1a1 yo ax yn1a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn1a2 yn1a bxb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn1b1 yo bxb yn1b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn1b2 yn1b ax vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2a1 yo axb yn2a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2a2 yn2a bx vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2b1 yo bx yn2b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2b2 yn2b axb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* output buffers: dpb = not xo, dp = not dpb; dnb = not yo, dn = not dnb
XMbpn dpb xo vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMbpp dpb xo vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbnn dnb yo vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMbnp dnb yo vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMdpn dp dpb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdpp dp dpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdnn dn dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdnp dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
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
Cwa a vss 1f
Cwb b vss 1f
Cwac ac vss 1f
Cwat at vss 1f
Cwax ax vss 1f
Cwaxb axb vss 1f
Cwbc bc vss 1f
Cwbt bt vss 1f
Cwbx bx vss 1f
Cwbxb bxb vss 1f
Cwpa pa vss 0.5f
Cwpab pab vss 0.5f
Cwpb pb vss 0.5f
Cwpbb pbb vss 0.5f
Cwxo xo vss 1f
Cwyo yo vss 1f
Cwdpb dpb vss 0.5f
Cwdnb dnb vss 0.5f
.ends qclk_qdet
