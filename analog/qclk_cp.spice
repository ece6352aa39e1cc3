* qclk_cp: cascoded charge pump with a 4-bit current code.
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.6.1, Figure 4-18:
* the current-source devices connect to the output and the switches sit on the far side, at the
* rails; the NMOS and PMOS sources are both switched on in every reference cycle (the PFD's
* reset pulse), so that their charge injection cancels to first order.
*
* Ports: up upb dn dnb ic0 ic1 ic2 ic3 iref out vdd vss
*   up/upb: from qclk_pfd. up high turns the NMOS side on: current is pulled OUT of `out`
*           (vctrl falls, the ring speeds up). upb drives the NMOS dummies.
*   dn/dnb: dnb low turns the PMOS side on: current is pushed INTO `out` from vdd. dn drives the
*           PMOS dummies.
*   ic0..ic3: current code (ic0 = LSB), static CMOS levels. Icp = iref * (1 + code) / 4, that is
*           2.5 uA (code 0) to 40 uA (code 15) for iref = 10 uA.
*   iref:   10 uA sunk into the pin from an outside source. The pin is the gate of the NMOS
*           cascodes and the top of the diode-connected reference leg (self-biased cascode).
*   out:    vctrl (the filter node).
*
* Topology (every leg is made of unit cells of 2.5 uA; a leg of weight w is m = w units):
*   NMOS unit, from out: MNC cascode (gate iref) - nyn - MNS source (gate vbn or gn_k) - nxn -
*     MNW switch (gate up) - vss; MND dummy (gate upb, drain = source = nxn).
*   PMOS unit, from out: MPC cascode (gate vcp) - pyp - MPS source (gate vbp or gp_k) - pxp -
*     MPW switch (gate dnb) - vdd; MPD dummy (gate dn, drain = source = pxp).
*   legs: base (weight 1, always on) and ic0..ic3 (weights 1, 2, 4, 8). A leg that is off has
*     its source devices' gates tied to the rail (MNK to vss, MPK to vdd); when on, an LVT NMOS
*     pass (MNG, MPG, gate ic_k) connects them to vbn / vbp, and a MIM (XCGN, XCGP, 4 x 4 um a
*     unit) holds them against the switching kicks. The switch and the dummy of an off leg still
*     toggle, so the load on up/upb/dn/dnb does not depend on the code.
*   NMOS reference (4 units, 10 uA): iref - XRBN (res_high_po_0p35, l = 29.2 um, 30 kohm) - vbn
*     = drain of MRC (cascode, gate iref) - MRS (gate vbn) - MRW (switch replica, gate vdd) -
*     vss. The resistor puts the cascode gates 0.30 V above vbn (iref x 30 kohm), so the source
*     devices sit at VDS = 0.28 V and the output keeps its current down to 0.4 V.
*   NMOS mirror leg (4 units, 10 uA): MMW/MMS/MMC, as the reference, draws the PMOS reference
*     current from vcp.
*   PMOS reference (4 units, 10 uA): vdd - MQW (switch replica, gate vss) - MQS (gate vbp) - MQC
*     (cascode, gate vcp) - vbp - XRBP (30 kohm) - vcp.
*   bias decoupling: MIM 10 x 10 um (0.21 pF) on vbn and iref to vss and on vbp and vcp to vdd.
*   code inverters MIVN/MIVP make icb_k for the pull-downs of the NMOS legs.
*
* Sizes and reasons (gm/ID from docs/tables/gmid_tt.md, |VDS| = 0.9 V; unit current 2.5 uA):
*   MNS nfet 0.5/0.5: 5 uA/um, gm/ID about 12.5 (VDSsat about 0.13 V, fT about 3 GHz).
*   MNC nfet 1/0.5: 2.5 uA/um, gm/ID about 15.5; with gm/gds about 130 at L = 0.5 (table) the
*     cascoded unit's output resistance is estimated near 100 Mohm (measured below).
*   MPS pfet 1.5/0.5: 1.7 uA/um, gm/ID about 11; MPC pfet 2/0.5: 1.25 uA/um, gm/ID about 12.
*   L = 0.5 um on both: the charge that the intermediate nodes exchange with out after each
*     pulse grows with their capacitance (as L^2 for a given overdrive); the cascodes, not a
*     long L, give the output resistance.
*   MNW nfet 0.84/0.15, MPW pfet 1.68/0.15: drop under 15 mV at 2.5 uA, replicated in the
*     reference legs.
*   MND nfet 0.84/0.15 and MPD pfet 1.17/0.15: dummies on the complementary phase. Their kick
*     at turn-off pushes the intermediate node past the source device's cut-off, which shortens
*     the current tail; their widths set the balance of the NMOS and PMOS charge per cycle, and
*     were chosen for zero net charge at zero phase error at tt (PFD + pump bench,
*     pfdcp/quick.py). They also give up/upb and dn/dnb equal loads.
*   MNG/MPG nfet_01v8_lvt 0.84/0.15: they pass 0.7-0.8 V with gate at vdd; LVT for overdrive at ss.
*   XRBN/XRBP: 30 kohm at 10 uA, for 0.28 V of source-device VDS (vs 0.13 V VDSsat).
*   The kit's `mult` parameter does not make parallel copies (it only scales the mismatch
*   term); parallel units are ngspice `m`, and `mult` is given the same value so that a
*   mismatch run sees the area of all the units.
*
* Figures (scratch benches in the run folder pfdcp, ngspice, trap):
*   DC (pfdcp/cpcode.py: out swept by a source, one side on at a time, iref an ideal 10 uA):
*     tt: Icp at 0.9 V = 2.501, 5.002, 7.503, 10.004, 12.505, 15.006, 17.506, 20.007, 22.508,
*     25.009, 27.510, 30.011, 32.512, 35.013, 37.514, 40.015 uA (up) for codes 0..15; dn is
*     0.3 % lower. Up/down mismatch (Iup - Idn) / mean at out = 0.5 V and at vdd - 0.6 V:
*       tt 1.8 V 25 C:   +0.10 % and +0.48 % (every code)
*       ss 1.71 V 105 C: +0.80 % and +1.18 %
*       ff 1.89 V -20 C: -0.04 % and +0.42 %
*     1 % compliance: up side down to 0.33 V (tt), 0.39 V (ss), 0.29 V (ff); dn side up to
*     vdd - 0.32 V (tt), vdd - 0.36 V (ss), vdd - 0.29 V (ff).
*     With the outside source's 300 kohm output resistance the iref pin sits at 1.06 V (tt).
*   Transient with qclk_pfd (pfdcp/quick.py, code 3, out held at 0.9 V): see qclk_pfd for the
*     gain. The intermediate nodes do not settle within the 200 ps minimum pulse; they give back
*     their charge through the cascodes over the following nanoseconds, so the charge of each
*     side is about twice I x width, and the two excesses cancel at tt (net +1 ps of static
*     offset at codes 0, 3, 15 and at out = 0.5, 0.9, 1.2 V) but not at the corners: +55 ps at
*     ss, -60 ps at ff (+66 / -59 ps at code 0, +45 / -76 ps at code 15). Temperature alone
*     (tt models at 105 C and -20 C) accounts for +30 / -15 ps of it.
*   Supply current at 100 MHz, code 3, in phase (pfdcp/power.py): 10.2 uA from vdd (the PMOS
*     reference leg and the pulses) plus the 10 uA of iref, at every corner.
*
* Junction areas: every MOS finger has ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (contacted
* diffusion 0.29 um long); ngspice `m` multiplies them with the device. Wire loads are estimates
* (0.1 fF per um of first metal), named Cw*.

.subckt qclk_cp up upb dn dnb ic0 ic1 ic2 ic3 iref out vdd vss
* code inverters (PMOS enables need the complement)
XMIVN0 icb0 ic0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVP0 icb0 ic0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIVN1 icb1 ic1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVP1 icb1 ic1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIVN2 icb2 ic2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVP2 icb2 ic2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIVN3 icb3 ic3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVP3 icb3 ic3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output legs, NMOS side (up sinks current from out): vss-en-sw-src-casc-out
XMNWb nxnb up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNDb nxnb upb nxnb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNSb nynb vbn nxnb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNCb out iref nynb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG0 gn0 ic0 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK0 gn0 icb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN0 gn0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
XMNW0 nxn0 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND0 nxn0 upb nxn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS0 nyn0 gn0 nxn0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC0 out iref nyn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG1 gn1 ic1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK1 gn1 icb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN1 gn1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=2 m=2
XMNW1 nxn1 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND1 nxn1 upb nxn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS1 nyn1 gn1 nxn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC1 out iref nyn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG2 gn2 ic2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK2 gn2 icb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN2 gn2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=4 m=4
XMNW2 nxn2 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 nxn2 upb nxn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2 nyn2 gn2 nxn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC2 out iref nyn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG3 gn3 ic3 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK3 gn3 icb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN3 gn3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=8 m=8
XMNW3 nxn3 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND3 nxn3 upb nxn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS3 nyn3 gn3 nxn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC3 out iref nyn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output legs, PMOS side (dn sources current into out): vdd-en-sw-src-casc-out
XMPWb pxpb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPDb pxpb dn pxpb vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPSb pypb vbp pxpb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPCb out vcp pypb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG0 gp0 ic0 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK0 gp0 ic0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP0 gp0 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
XMPW0 pxp0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD0 pxp0 dn pxp0 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS0 pyp0 gp0 pxp0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC0 out vcp pyp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1 gp1 ic1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK1 gp1 ic1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP1 gp1 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=2 m=2
XMPW1 pxp1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=2 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD1 pxp1 dn pxp1 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 mult=2 m=2 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS1 pyp1 gp1 pxp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC1 out vcp pyp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2 gp2 ic2 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK2 gp2 ic2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP2 gp2 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=4 m=4
XMPW2 pxp2 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD2 pxp2 dn pxp2 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 mult=4 m=4 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS2 pyp2 gp2 pxp2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC2 out vcp pyp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3 gp3 ic3 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK3 gp3 ic3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP3 gp3 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=8 m=8
XMPW3 pxp3 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=8 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD3 pxp3 dn pxp3 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 mult=8 m=8 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS3 pyp3 gp3 pxp3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 mult=8 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC3 out vcp pyp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS reference: iref -> Rbn -> vbn; replica leg x4 (en and sw replicas on)
XRBN iref vbn vss sky130_fd_pr__res_high_po_0p35 l=29.2
XMRW rxn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRS ryn vbn rxn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRC vbn iref ryn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcn is the iref pin itself (cascode gates)
* NMOS mirror leg x4 (10 uA) feeding the PMOS reference
XMMW mxn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMS myn vbn mxn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMC vcp iref myn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS reference: vbp -> Rbp -> vcp; replica leg x4
XRBP vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=29.2
XMQW qxp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQS qyp vbp qxp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQC vbp vcp qyp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias decoupling (MIM, bottom plate c1 to the rail the gates refer to)
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN iref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCP vcp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire loads (0.1 fF per um of first metal)
Cwout out vss 5f
* out: 50 um along the cascode drains to the filter pin
Cwvbn vbn vss 6f
* vbn: 60 um gate bus over the 16 NMOS source units
Cwvbp vbp vss 6f
* vbp: 60 um gate bus over the 16 PMOS source units
Cwiref iref vss 6f
* iref (NMOS cascode gates): 60 um
Cwvcp vcp vss 6f
* vcp (PMOS cascode gates): 60 um
.ends qclk_cp
