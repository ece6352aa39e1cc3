* qclk_qdet: XOR quadrature detector of the output path, chopped
*
* Ports: i q   the I and Q converter outputs (full CMOS)
*        s0 s1 the decoded enable and chop from qclk_detdec (static CMOS levels; one decode
*              serves the three detectors): s0 = en and not chop, s1 = en and chop, where en is
*              the core's det_en (high during the calibration only).  s0 = s1 = 0 (det_en
*              low): every gate is static (ip = qp = 0, ic = qc = 1, it = qt = 0, xo = 0,
*              yo = 1) and the block draws leakage only (outp and outn settle to the rails)
*        chop chopb  chop (the logic's det_chop) and its complement (from qclk_detdec), for the
*              output exchange: chop high exchanges the detector's inputs (the i side reads q,
*              the q side reads i, through s1) and its two XOR outputs, so that it reads the
*              spacing of not-i after q, 180 deg - phi: its output (and the comparator's
*              decision) inverts while the offsets of its i and q sides keep their sign
*        outp  low-passed XOR(i, q), outn  low-passed XNOR(i, q) (chop = 0):
*              outp - outn = vdd*(2*phi/180 - 1) for a spacing phi (0..180 deg) of q after i;
*              zero at 90 deg; outp > outn when q lags i by more than 90 degrees (chop = 0;
*              the opposite at chop = 1).  About 20.6 mV per degree at tt.
*        vdd vss
*
* Topology.  The chop and enable decode (s0, s1, chopb) is qclk_detdec, shared with the two
* qclk_ddet (it was in each detector, 12 MOS each).
* Input exchange of four equal nand paths: ip = nand(nand(i, s0), nand(q, s1)) (Mai0*, Maq1*,
* Mip*) is i at chop 0 and q at chop 1; qp = nand(nand(q, s0), nand(i, s1)) (Maq0*, Mai1*,
* Mqp*) is q at chop 0 and i at chop 1; both are 0 while s0 = s1 = 0.  Then each side is split
* into complement and true rails: ic = not ip (Mgi*), it = not ic (Mti*), the same for qp.  (The
* detector gated each side here with nand(ip, en) before; with the input exchange in front,
* ip = qp = 0 whenever the detector is disabled, so that nand's en input did nothing and it is an
* inverter now.)  Static CMOS XOR (node xo) and XNOR (node yo) from the four rails: every series
* pair of the pull-up and pull-down networks is split into two half branches with the order of
* its two gates swapped (suffix a: i-side gate next to the output, b: q-side gate next to the
* output), so both sides and both edges act alike; each rail drives the same gates in XOR and
* XNOR.  Output exchange: transmission gates (Msw1-4) take yo to the output inverter of dp and
* xo to that of dn at chop 0, and the other way round at chop 1; dp, dn = those inverters'
* outputs.  Two-section RC low-pass as in qclk_ddet: R1 = R2 = res_high_po 0.35 x 64 um
* (64.6 kohm at tt, 74.5 at ss, 55.8 at ff: the kit's model alone, DC, as in qclk_ddet's header;
* it said "about 60 kohm" before), C1 = cap_mim_m3_1 10 x 10 um (0.2 pF), C2 = 16 x 16 um
* (0.52 pF).
*
* Chopping.  A delay t_i on the i side and t_q on the q side shift the spacing the XOR reads by
* t_q - t_i.  At chop 1 the i side carries q and the q side carries i, so the XOR (symmetric in its
* inputs) reads phi - (t_q - t_i); exchanging the two outputs turns that into the reading of
* 180 deg - phi + (t_q - t_i): the signal inverts about 90 degrees and the sides' offset keeps its
* sign, as do the output inverters', the RC sections' and the comparator's.  The mean of the qdt
* codes found at chop 0 and 1 cancels them.  What does not cancel: the four first input nands
* (a different pair reads i and q in each chop state), the XOR/XNOR networks (each carries the
* other's function at chop 1) and the transmission gates.  J. G. Maneatis, Precise Delay
* Generation Using Coupled Oscillators, section 4.1.2, removes an output channel's DC offset with
* a feedback loop of two buffers and 10 pF capacitors; chopping needs no large capacitor and fits a
* calibration that already searches each trim.
*
* Sizes and reasons (scratch runs of the unchopped detector, bench qdet: i and q with 90 ps edges
* behind 200 ohm, q delayed by 85/90/95 deg, 700 and 400 MHz, tt/ss/ff; mismatch from the kit's
* models with fixed seeds 1-8 at tt 700 MHz):
*   first input nands Mai*/Maq* PMOS 4/0.15, NMOS 2.3/0.15: they see I's and Q's slow edges
*       (115/89 ps) and are not cancelled by the chop, so they take the input nand's size of the
*       unchopped design, whose input nand was among its largest mismatch terms.
*   Mip*/Mqp* PMOS 2/0.15, NMOS 1.15/0.15: drive the rail inverters from sharp edges.
*   Mg* complement-rail inverters PMOS 4/0.15, NMOS 1.5/0.15 (they replace nands of PMOS 4,
*       NMOS stack 2 x 2.3: 1.5 um is the single device whose zero came nearest the nand's, see
*       below) and Mt* true-rail inverters 2.52/6: the skew between a
*       signal's true and complement rails shifts the zero; with 0.42/1.0 rails the zero sat
*       0.51 deg off at ss 700 MHz, and larger XOR devices (more rail load) made it worse.
*       Unchopped systematic zero with these sizes: +0.04 (tt), +0.10 (ss), +0.01 (ff) deg at
*       700 MHz, the same at 400 MHz; unchopped spread under mismatch sigma 0.87 deg (8 seeds,
*       -1.6 .. +1.1 deg), largest terms the input nand, the rail inverters and the output
*       inverters (0.2-0.5 deg per 10 % of a device's width), all but the first now chopped.
*   XOR/XNOR devices NMOS 0.42/0.15, PMOS 0.6/0.15 per half branch (light rail load).
*   Output transmission gates 1.0/1.0 (NMOS/PMOS): they drive only an inverter's gate.
*   Output inverters 0.42/1.0: larger ones (1.68/4.0) loaded xo/yo and moved both duties by
*       about 10 % (common mode), with no clear gain in spread.
*   Gain: 20.6 mV/deg (tt 700 MHz), 20.0 (ss), 21.5 (ff); 20.2, 18.9, 21.2 at 400 MHz.
*   Ripple of outp - outn at 90 deg: 0.7 mV pp (tt 700 MHz), 1.0 (ss), 0.5 (ff).
* Figures of the chopped detector: bench quad (the offset that the chop cancels shows as half the
* difference of the qdt codes found at chop 0 and 1, offset_qdt_codes).  At tt, 700 MHz without
* mismatch: codes 32 (chop 0) and 31 (chop 1), an offset of -0.5 code (about -0.16 deg at 0.33 deg
* a code); spacing after trim 90.013 deg (rising edges) and 90.016 deg (falling edges) (run
* build/signoff/qclk.sim.quad.tt700b).  Its spread under mismatch after chop was not run.
* Changed (the core's det_en): the enable and chop decode moved into qclk_detdec, shared with
* the two qclk_ddet (12 MOS), and the gating nands on en became inverters (4 MOS): 92 MOS here
* before, 76 now.  Figures of the changed detector, schematic, scratch runs of 2026-12-20 in
* /tmp/det/runs (not a project bench):
*   Zero (qz_<variant>_<corner>, 18:24-18:32 UTC): i and q from pulse sources with 90 ps edges
*     behind 200 ohm at 704.2 MHz, q 90 and 93 deg after i, at chop 0 and chop 1, the RC
*     sections preset to vdd/2 by .ic; the reading is the mean of dp - dn over 10 cycles after
*     20 ns, the zero where the line through the two phases crosses 0.  Zero at chop 0 / chop 1
*     / their mean (deg):
*       before (nands on en, decode inside)     tt 90.112 / 90.162 / 90.137   ss 90.337 /
*                                               90.420 / 90.379   ff 90.052 / 90.085 / 90.068
*       decode outside, nands kept (en at vdd)  tt 90.090 / 90.164 / 90.127
*       inverters NMOS 1.15                     tt 90.071 / 90.134 / 90.102
*       inverters NMOS 1.5 (kept)               tt 90.086 / 90.154 / 90.120   ss 90.310 /
*                                               90.397 / 90.353   ff 90.023 / 90.079 / 90.051
*     so the change moves the zero by less than 0.03 deg.  These sources' sharp edges and the
*     preset RC make the slope of this reading 22-30 mV/deg (not the gain above); only the
*     comparison between designs is meant.
*   Idle (idle_tt, 18:48 UTC, tt; as in qclk_ddet's header): with s0 = s1 = 0 and I and Q
*     running, every node is static (ip, qp within 2 mV of vss, ic, qc within 0.2 mV of vdd,
*     xo, yo, dpi, dni, dp, dn at their rails) but for the first input nands' outputs (1.77-1.84
*     V, the clocks' coupling) and their inner stack nodes (0.91-1.25 V); the three detectors
*     and their decode draw 0.023 uA together (leakage); outp and outn sit at the rails (outp at
*     vss at chop 0, at vdd at chop 1).
*   Bench quad (the run named in qclk_ddet's header, tt, 700 MHz, no mismatch, 2026-12-20
*     18:50-19:03 UTC, /tmp/det/runs/quad_tt700): the qdt searches found 32 at chop 0 and at
*     chop 1 (offset 0 codes; before: 32 and 31), qdt 32 after the mean; spacing after trim
*     89.368 deg (rising edges) and 90.215 deg (falling edges), quad error 0.208 deg (0.284 deg
*     in docs/tables/quad_pvt.md's tt, 700 MHz run before these changes, whose converters
*     differ too).
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal, 10 um nets); s0, s1 and
* chopb are routed from qclk_detdec, whose header carries their estimates.
.subckt qclk_qdet i q s0 s1 chop chopb outp outn vdd vss
* input exchange: ip = i, qp = q at chop 0; ip = q, qp = i at chop 1 (four equal nand paths)
XMai01p ai0o i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMai02p ai0o s0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMai01n ai0o i sai0 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMai02n sai0 s0 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMaq11p aq1o q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaq12p aq1o s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaq11n aq1o q saq1 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMaq12n saq1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMip1p ip ai0o vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMip2p ip aq1o vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMip1n ip ai0o sip vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMip2n sip aq1o vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMaq01p aq0o q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaq02p aq0o s0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaq01n aq0o q saq0 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMaq02n saq0 s0 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMai11p ai1o i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMai12p ai1o s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMai11n ai1o i sai1 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMai12n sai1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMqp1p qp aq0o vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMqp2p qp ai1o vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMqp1n qp aq0o sqp vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMqp2n sqp ai1o vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMgi1p ic ip vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgi1n ic ip vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtin it ic vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMtip it ic vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMgq1p qc qp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgq1n qc qp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtqn qt qc vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMtqp qt qc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMxp1a1 xo it xp1a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp1a2 xp1a qc vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp1b1 xo qc xp1b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp1b2 xp1b it vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2a1 xo ic xp2a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2a2 xp2a qt vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2b1 xo qt xp2b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxp2b2 xp2b ic vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMxn1a1 xo it xn1a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn1a2 xn1a qt vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn1b1 xo qt xn1b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn1b2 xn1b it vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2a1 xo ic xn2a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2a2 xn2a qc vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2b1 xo qc xn2b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMxn2b2 xn2b ic vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyp1a1 yo it yp1a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp1a2 yp1a qt vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp1b1 yo qt yp1b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp1b2 yp1b it vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2a1 yo ic yp2a vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2a2 yp2a qc vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2b1 yo qc yp2b vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyp2b2 yp2b ic vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMyn1a1 yo it yn1a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn1a2 yn1a qc vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn1b1 yo qc yn1b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn1b2 yn1b it vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2a1 yo ic yn2a vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2a2 yn2a qt vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2b1 yo qt yn2b vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMyn2b2 yn2b ic vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMbpn dpb dpi vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMbpp dpb dpi vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMbnn dnb dni vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMbnp dnb dni vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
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
Cwic ic vss 1f
Cwit it vss 1f
Cwqc qc vss 1f
Cwqt qt vss 1f
Cwxo xo vss 1f
Cwyo yo vss 1f
* output exchange: dpi = xo, dni = yo at chop 0; dpi = yo, dni = xo at chop 1 (dp = dpi and
* dn = dni through two inverters each)
XMsw1n xo chopb dpi vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw1p xo chop dpi vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw2n yo chop dpi vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw2p yo chopb dpi vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw3n yo chopb dni vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw3p yo chop dni vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw4n xo chop dni vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMsw4p xo chopb dni vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Cwip ip vss 1f
Cwqp qp vss 1f
Cwdpi dpi vss 0.5f
Cwdni dni vss 0.5f
Cwdpb dpb vss 0.5f
Cwdnb dnb vss 0.5f
.ends qclk_qdet
