* qclk_qdet: XOR quadrature detector of the output path
*
* Ports: i q   the I and Q converter outputs (full CMOS)
*        en    enable; low: ic = qc = 1, it = qt = 0, every node static, 0.12 uA (leakage)
*              (outp settles to vss, outn to vdd)
*        outp  low-passed XOR(i, q), outn  low-passed XNOR(i, q):
*              outp - outn = vdd*(2*phi/180 - 1) for a spacing phi (0..180 deg) of q after i;
*              zero at 90 deg; outp > outn when q lags i by more than 90 degrees.
*              About 20.6 mV per degree at tt.
*        vdd vss
*
* Topology: each input is gated and split into complement and true rails: ic = nand(i, en)
* (Mgi*), it = not ic (Mti*), the same for q.  Static CMOS XOR (node xo) and XNOR (node yo) from
* the four rails it, ic, qt, qc: every series pair of the pull-up and pull-down networks is split
* into two half branches with the order of its two gates swapped (suffix a: i-side gate next to
* the output, b: q-side gate next to the output), so i and q sit in the same positions and both
* edges of i and q act alike; each rail drives the same gates in XOR and XNOR.  Output inverters
* dp = not yo (= XOR), dn = not xo (= XNOR).  Two-section RC low-pass as in qclk_ddet:
* R1 = R2 = res_high_po 0.35 x 64 um (about 60 kohm), C1 = cap_mim_m3_1 10 x 10 um (0.2 pF),
* C2 = 16 x 16 um (0.52 pF).  Gate asymmetries common to XOR and XNOR cancel in outp - outn.
*
* Sizes and reasons (scratch runs of this design, bench qdet: i and q with 90 ps edges behind
* 200 ohm, q delayed by 85/90/95 deg, 700 and 400 MHz, tt/ss/ff; mismatch from the kit's models
* with fixed seeds 1-8 at tt 700 MHz):
*   Mg* nand PMOS 4/0.15, NMOS 2.3/0.15 and Mt* true-rail inverters 2.52/6: the skew between a
*       signal's true and complement rails shifts the zero; with 0.42/1.0 rails the zero sat
*       0.51 deg off at ss 700 MHz, and larger XOR devices (more rail load) made it worse.
*       Systematic zero with these sizes: +0.04 (tt), +0.10 (ss), +0.01 (ff) deg at 700 MHz;
*       +0.04, +0.10, +0.01 deg at 400 MHz.
*   Under mismatch the zero spreads with sigma 0.87 deg (8 seeds, -1.6 .. +1.1 deg); the first
*       version (nand 2/1.15, rails 1.26/3.0) gave 1.03 deg.  A width sweep at tt shows the
*       input nand, the rail inverters and the output inverters as the largest terms (0.2-0.5
*       deg per 10 % of a device's width); four times larger XOR devices made it worse (1.36 deg
*       on 4 seeds, heavier rails), as did a second buffer stage.  This spread is not within the
*       budget of a 2 deg quadrature error after trim, and is stated as open.
*   XOR/XNOR devices NMOS 0.42/0.15, PMOS 0.6/0.15 per half branch (light rail load).
*   Output inverters 0.42/1.0: larger ones (1.68/4.0) loaded xo/yo and moved both duties by
*       about 10 % (common mode), with no clear gain in spread.
*   Gain: 20.6 mV/deg (tt 700 MHz), 20.0 (ss), 21.5 (ff); 20.2, 18.9, 21.2 at 400 MHz.
*   Ripple of outp - outn at 90 deg: 0.7 mV pp (tt 700 MHz), 1.0 (ss), 0.5 (ff); 3-5 mV pp at
*       5 deg from 90 deg.
*   Supply: 152 uA at 700 MHz with en high (tt); 0.12 uA with en low.
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal, 10 um nets).
.subckt qclk_qdet i q en outp outn vdd vss
XMgi1p ic i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgi2p ic en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgi1n ic i ig vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMgi2n ig en vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMtin it ic vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMtip it ic vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMgq1p qc q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgq2p qc en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgq1n qc q qg vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMgq2n qg en vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMtqn qt qc vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMtqp qt qc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMxp1a1 xo it xp1a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp1a2 xp1a qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp1b1 xo qc xp1b vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp1b2 xp1b it vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp2a1 xo ic xp2a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp2a2 xp2a qt vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp2b1 xo qt xp2b vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxp2b2 xp2b ic vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxn1a1 xo it xn1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn1a2 xn1a qt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn1b1 xo qt xn1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn1b2 xn1b it vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn2a1 xo ic xn2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn2a2 xn2a qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn2b1 xo qc xn2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn2b2 xn2b ic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyp1a1 yo it yp1a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp1a2 yp1a qt vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp1b1 yo qt yp1b vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp1b2 yp1b it vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp2a1 yo ic yp2a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp2a2 yp2a qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp2b1 yo qc yp2b vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyp2b2 yp2b ic vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMyn1a1 yo it yn1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn1a2 yn1a qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn1b1 yo qc yn1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn1b2 yn1b it vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn2a1 yo ic yn2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn2a2 yn2a qt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn2b1 yo qt yn2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMyn2b2 yn2b ic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpn dp yo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbpp dp yo vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbnn dn xo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbnp dn xo vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1p dp mp vss sky130_fd_pr__res_high_po_0p35 l=64
XC1p mp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2p mp outp vss sky130_fd_pr__res_high_po_0p35 l=64
XC2p outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR1n dn mn vss sky130_fd_pr__res_high_po_0p35 l=64
XC1n mn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2n mn outn vss sky130_fd_pr__res_high_po_0p35 l=64
XC2n outn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cwic ic vss 1f
Cwit it vss 1f
Cwqc qc vss 1f
Cwqt qt vss 1f
Cwxo xo vss 1f
Cwyo yo vss 1f
.ends qclk_qdet
