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
*              outp - outn = vdd*(2*phi/180 - 1) for a spacing phi (0..180 deg) of q after i
*              (phi the mean of the rising-edge and falling-edge spacings); zero at 90 deg; outp >
*              outn when q lags i by more than 90 degrees (chop = 0; the opposite at chop = 1).
*              About 20 mV per degree.
*        vdd vss
*
* Topology.  The chop and enable decode (s0, s1, chopb) is qclk_detdec, shared with the two
* qclk_ddet.  Input exchange of four equal nand paths: ip = nand(nand(i, s0), nand(q, s1))
* (Mai0*, Maq1*, Mip*) is i at chop 0 and q at chop 1; qp = nand(nand(q, s0), nand(i, s1))
* (Maq0*, Mai1*, Mqp*) is q at chop 0 and i at chop 1; both are 0 while s0 = s1 = 0.  Then each
* side is split into complement and true rails: ic = not ip (Mgi*), it = not ic (Mti*), the same
* for qp.  Static CMOS XOR (node xo) and XNOR (node yo) from the four rails: every series pair of
* the pull-up and pull-down networks is split into two half branches with the order of its two
* gates swapped (suffix a: i-side gate next to the output, b: q-side gate next to the output), so
* both sides and both edges act alike; each rail drives the same gates in XOR and XNOR.  Output
* exchange: transmission gates (Msw1-4) take xo to dpi and yo to dni at chop 0, and the other
* way round at chop 1; each goes through an inverter (Mbp*, Mbn*) to a driver (Mdp*, Mdn*), so
* that dp = dpi and dn = dni, each into the three-section RC low-pass of qclk_ddet (R 7, 6 and
* 19 kohm, C 0.99, 0.52 and 0.52 pF; that header gives its parts and the reasons).
*
* Chopping.  A delay t_i on the i side and t_q on the q side shift the spacing the XOR reads by
* t_q - t_i.  At chop 1 the i side carries q and the q side carries i, so the XOR (symmetric in its
* inputs) reads phi - (t_q - t_i); exchanging the two outputs turns that into the reading of
* 180 deg - phi + (t_q - t_i): the signal inverts about 90 degrees and the sides' offset keeps its
* sign, as do the output inverters', the drivers', the RC sections' and the comparator's.  The
* mean of the qdt codes found at chop 0 and 1 cancels them.  What does not cancel: the four first
* input nands (a different pair reads i and q in each chop state), the XOR/XNOR networks (each
* carries the other's function at chop 1) and the transmission gates.  The input nands read i and
* q at their switching threshold, which moves both edges of i and of q alike, so that the
* spacing, unlike a duty, hardly depends on it.  J. G. Maneatis, Precise Delay Generation Using
* Coupled Oscillators, section 4.1.2, removes an output channel's DC offset with a feedback loop
* of two buffers and 10 pF capacitors; chopping needs no large capacitor and fits a calibration
* that already searches each trim.
*
* Sizes and reasons (the input side from scratch runs of the unchopped detector: i and q with
* 90 ps edges behind 200 ohm, q delayed by 85/90/95 deg, 700 and 400 MHz, tt/ss/ff; mismatch from
* the kit's models with fixed seeds 1-8 at tt 700 MHz; docs/failures/qdet-rail-skew.md):
*   first input nands Mai*/Maq* PMOS 4/0.15, NMOS 2.3/0.15: they see I's and Q's slow edges
*       (115/89 ps) and are not cancelled by the chop.
*   Mip*/Mqp* PMOS 2.1/0.15, NMOS 1.15/0.15: drive the rail inverters from sharp edges.
*   Mg* complement-rail inverters PMOS 4/0.15, NMOS 1.5/0.15 and Mt* true-rail inverters 2.52/6:
*       the skew between a signal's true and complement rails shifts the zero (with 0.42/1.0 rails
*       it sat 0.51 deg off at ss 700 MHz).
*   XOR/XNOR devices NMOS 0.45/0.15, PMOS 1.1/0.15 per half branch: with PMOS 0.6 (the version
*       before) the XOR outputs' duty at vdd/2 was about 35 % against 50 % (the pull-up of two
*       0.6 um devices in series is the slower), which put the outputs' common mode at 0.48 V
*       through the drivers below, where the comparator's NMOS pair does not decide
*       (docs/failures/qdet-output-common-mode.md); with 1.1 um the XOR outputs' duty is 47 %.
*   Output transmission gates 1.1/1.1 (NMOS/PMOS): they drive one inverter's gate.
*   Mbp*, Mbn* inverters NMOS 0.9 / PMOS 1.4 and drivers Mdp*, Mdn* NMOS 1.5 / PMOS 3.5 (the
*       duty detector's drivers, for its first resistor of 7 kohm): the inverters' ratio sets the
*       drivers' duty and so the outputs' common mode, 0.82 V at tt, 0.88 at ss, 0.85 at ff
*       (drivers' means in scratch runs, 40 ns from the start; 0.75 V with PMOS 1.1, 0.70 with
*       1.5).
* Figures (schematic; bench det by `make det-pvt` in a checkout of 3e9dfca, runs ended
* 2026-12-22 16:07 to 16:14 UTC, docs/tables/det.md; the residual from bench quad's output path,
* `make quad-pvt` in a checkout of c0db4cd, 2026-12-22 16:51-16:55 UTC, docs/tables/quad_pvt.md):
*   corner, fout      balance (reading) chop 0 / 1   residual in the output path   slow mode
*   tt 700 MHz        89.93 / 89.85 deg              +0.250 deg                    25.6 ns
*   tt 400 MHz        90.18 / 90.05 deg              +0.150 deg                    25.3 ns
*   ss 700 MHz        89.93 / 89.96 deg              +0.423 deg                    33.9 ns
*   ss 400 MHz        89.96 / 90.02 deg              +0.051 deg                    33.1 ns
*   ff 700 MHz        89.98 / 90.07 deg              +0.185 deg                    19.3 ns
*   ff 400 MHz        90.02 / 90.04 deg              +0.256 deg                    19.1 ns
*   The balance point is the drivers' reading at dpb and dnb (qclk_meas/detread.py) at which the
*   comparator flips once the low-pass has settled; the residual what the calibration's mean of
*   its two searches leaves in the output path, reading the converters' own edges, with I's and
*   Q's duties where their own searches left them.  The project's own row holds the residual to
*   0.2 deg, a tenth of the specification's 2 deg: missed at tt, ss and ff, and under mismatch
*   (docs/tables/quad_samples.md: up to 1.82 deg under the rows' samples at tt, 700 MHz; the
*   non-cancelled parts' mismatch, the four input nands, the XOR networks and the transmission
*   gates, which read i or q with a different device in the two chop states; signoff/pending).
*   Duties: with both I's and Q's duties 0.5 % higher (spacing +0.08 deg) the output moved by
*   -6.8 mV, about -0.31 deg per % of both duties (settled scratch runs of the detector block,
*   tt, 700 MHz, chop 0, 2026-12-21).  Gain: 30.4 mV per deg in the same runs (Q's delay 1 deg
*   later), against the nominal 2 vdd per 180 deg (20 mV per deg).  Settling within 0.1 mV from
*   det_en rising in 4 comparator clocks at tt (5 at ss, 3 at ff).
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
