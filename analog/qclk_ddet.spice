* qclk_ddet: RC duty detector of the output path (one on I, one on Q)
*
* Ports: clk   the converter's output clock (full CMOS)
*        en    enable (static CMOS level); low: the gate holds n1 high, every node is static and
*              the block draws no supply current (outp settles to vss, outn to vdd)
*        outp  low-passed clock, outn  low-passed complement: outp - outn = vdd*(2*duty - 1),
*              about 36 mV per % of duty at tt (positive when the duty is above 50 %)
*        vdd vss
*
* Topology: n1 = nand(clk, en) (Mg*), n2 = not n1 (Mc*); two matched drivers dp = not n1 (the
* clock) and dn = not n2 (its complement) (Mp*, Mn*), with a dummy inverter (Md*) on n2 so that
* n1 and n2 carry equal loads.  Each driver feeds a two-section RC low-pass of the kit's parts:
* R1 = R2 = res_high_po 0.35 x 64 um (about 60 kohm), C1 = cap_mim_m3_1 10 x 10 um (about 0.2 pF),
* C2 = 16 x 16 um (about 0.52 pF).  The DC of an RC low-pass does not depend on R or C, so their
* mismatch does not enter the reading; a driver's on-resistance drop is common to both sides.
*
* Sizes and reasons (scratch runs of this design, bench ddet: a clock with 90 ps edges behind
* 200 ohm, duty 48/50/52 %, 700 and 400 MHz, tt/ss/ff):
*   Mg* nand: PMOS 2/0.15, NMOS 1.15/0.15 (stack of two): its switching threshold sets where the
*       duty is read.  With NMOS 0.84 the reading was 1.1 % high at tt 700 MHz; a sweep of the
*       NMOS width (0.42 to 1.6) at PMOS 2.0 put the zero at 1.15.  Reading of a true 50 %
*       clock ((outp - outn) / gain): tt +0.05 %, ss -0.28 %, ff +0.19 % at 700 MHz; tt +0.03 %,
*       ss -0.15 %, ff +0.11 % at 400 MHz.
*       Under the kit's mismatch (seeds 1-8, tt 700 MHz): offset mean +0.17 %, sigma 0.31 %.
*       Input capacitance on clk about 5 fF.
*   Mc, Mp, Mn, Md 0.42/1.0: balanced inverters (equal rise/fall delay at fan-out 2, inverter
*       sweep at tt); they drive only the 60 kohm resistors.
*   RC: time constants about 12 ns and 31 ns: ripple of outp - outn at 50 % duty 0.5 mV pp at
*       700 MHz and 1.5 mV pp at 400 MHz (tt), 2.7 mV pp at ff 400 MHz; a duty step of 4 %
*       (146 mV) settles to within 1 mV in 370 ns, a step of 1.7 % (63 mV) in 330 ns (tt).
*   Gain: 35.9 mV/% (tt 700 MHz), 33.5 (ss), 38.0 (ff): 2*vdd per unit of duty.
*   Supply: 36 uA at 700 MHz with en high (tt); 0.11 uA with en low.
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal, 5 um nets).
.subckt qclk_ddet clk en outp outn vdd vss
XMg1p n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2p n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg1n n1 clk sg vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMg2n sg en vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XMcn n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcp n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn dp n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpp dp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnn dn n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnp dn n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn dd n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp dd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1p dp mp vss sky130_fd_pr__res_high_po_0p35 l=64
XC1p mp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2p mp outp vss sky130_fd_pr__res_high_po_0p35 l=64
XC2p outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR1n dn mn vss sky130_fd_pr__res_high_po_0p35 l=64
XC1n mn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2n mn outn vss sky130_fd_pr__res_high_po_0p35 l=64
XC2n outn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cwn1 n1 vss 0.5f
Cwn2 n2 vss 0.5f
.ends qclk_ddet
