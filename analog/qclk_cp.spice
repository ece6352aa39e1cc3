* qclk_cp: cascoded charge pump with a 4-bit current code.
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.6.1, Figure 4-18:
* the current-source devices connect to the output and the switches sit on the far side, at the
* rails; the NMOS and PMOS sources are both switched on in every reference cycle (the PFD's
* minimum pulse, about 210 ps at tt), so that the pump has no dead band. Their charge injection
* and the charge that the legs' inner nodes give back to out after each pulse do not cancel:
* the pump's own static offset (fb late; the crossing of zero net charge, code 3, out = vdd -
* 0.9 V, Figures below) is +46.8 ps at tt, +89.9 ps at ss and -8.0 ps at ff, and in the closed
* loop bench loop's static offset is +21.0 ps at tt, 700 MHz (+22.8 ps at 400 MHz; +72.0 ps at
* ss, -19.2 / -36.5 ps at ff, 400 / 700 MHz: the README's results table, from the clean-clone
* .ci/run of a671599, 2026-12-22 17:02-17:30 UTC).
*
* Changed: wire-load estimates on the legs' inner nodes (nxn, nyn, pxp, pyp), which had none;
* the figures below are re-run with iref's 10 Mohm output resistance (the outside source of the
* benches, decks.iref_source; this header assumed 300 kohm) and with qclk_pfd as it now is (rst
* pin); the resistors are checked against the kit at their own bias. Topology and sizes are
* unchanged: the steering pumps tried in its place (switches at the cascodes' drains, or a
* steering pair that is also the cascode, with a dump node held at out) missed the aims set for
* a replacement (static offset within 20 ps, gain 1.0 +/- 0.1 at tt, ss, ff, codes 0, 3, 15,
* out 0.5 V to vdd - 0.6 V, within about 12 MOS more), docs/failures/cp-intermediate-node-charge.md.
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
*   NMOS reference (4 units, 10 uA): iref - XRBN (res_high_po_0p35, l = 29.2 um, 30 kohm; see the
*     figures) - vbn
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
* Sizes and reasons (gm/ID from docs/tables/gmid_tt.md, the L = 0.5 um tables, |VDS| = 0.9 V;
* unit current 2.5 uA):
*   MNS nfet 0.5/0.51: 5 uA/um, gm/ID about 12.5 (VDSsat about 0.13 V, fT about 3 GHz).
*   MNC nfet 1.02/0.51: 2.45 uA/um, gm/ID about 16; with gm/gds about 130 at L = 0.5 (table)
*     the cascoded unit's output resistance is estimated near 100 Mohm (measured below).
*   MPS pfet 1.5/0.51: 1.7 uA/um, gm/ID about 11; MPC pfet 2/0.51: 1.25 uA/um, gm/ID about 12.
*   L = 0.51 um on both: the charge that the intermediate nodes exchange with out after each
*     pulse grows with their capacitance (as L^2 for a given overdrive); the cascodes, not a
*     long L, give the output resistance.
*   Kit bins: L = 0.5 um and W = 1 um (MNC) lie exactly on edges of the kit's model bins, where
*     the sign-off's ngspice takes the bin above (L 0.5-1 um, W 1-3 um); the sources and
*     cascodes have L = 0.51 um and MNC W = 1.02 um, 2 % inside those bins (tests/test_bins.py).
*     Every unit and the reference and mirror legs changed alike, so the legs' weights (counts
*     of identical units) and the reference's ratio to them stay. The figures below were
*     simulated with L = 0.5 um and MNC 1/0.5; they were not re-run on the pump's own decks.
*     With the moved sizes, bench loop's own PFD-and-pump measurement at tt (code 3, its runs of
*     2026-12-22 18:57-19:11 UTC) gave a gain near zero of 1.211 of nominal and a static offset
*     of +43.1 ps, and the closed loop +22.5 / +22.2 ps at 400 / 700 MHz
*     (docs/failures/kit-bin-edges.md).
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
* Figures (schematic; scratch runs of 2026-12-20, run folders under pump/, ngspice, trap; iref
* 10 uA from vdd with 10 Mohm beside it; corners as signed off: tt 1.8 V 25 C, ss 1.71 V 105 C
* res and cap high, ff 1.89 V -20 C res and cap low):
*   Resistors alone at their own bias (pump/res, .op, 18:20 UTC): XRBN and XRBP 29.99 kohm at
*     10.07 uA (0.302 V) at tt, 34.57 kohm at ss, 25.94 kohm at ff (the kit's model has no
*     voltage dependence). The cascode gates sit 0.302 V above vbn at tt (0.348 ss, 0.262 ff).
*   DC (pump/runs/dcn_<corner>, 19:21 UTC, and .op runs of each code, 20:07 UTC: out swept by a
*     source or held, one side on at a time):
*     tt: Icp at 0.9 V = 2.519, 5.038, 7.557, 10.076, 12.595, 15.115, 17.634, 20.153, 22.672,
*     25.191, 27.710, 30.229, 32.748, 35.267, 37.786, 40.305 uA (up) for codes 0..15 (the
*     10 Mohm adds 0.07 uA to iref); dn is 0.35 % lower at every code. Up/down mismatch
*     (Iup - Idn) / mean at out = 0.5 V and at vdd - 0.6 V, code 3 (every code the same to
*     0.01 % at tt, codes 0 and 15 checked):
*       tt 1.8 V 25 C:   +0.12 % and +0.49 %
*       ss 1.71 V 105 C: +0.85 % and +1.24 %
*       ff 1.89 V -20 C: -0.04 % and +0.42 %
*     1 % compliance (code 3, against the current at vdd - 0.9 V): up side down to 0.33 V (tt),
*     0.39 V (ss), 0.29 V (ff); dn side up to vdd - 0.32 V (tt), vdd - 0.36 V (ss),
*     vdd - 0.29 V (ff). The iref pin sits at 1.074 V (tt), 1.131 V (ss), 1.016 V (ff).
*   Transient with qclk_pfd (with its rst pin, md5 46b87f58 of 19:22 UTC; pump/runs/fin_*,
*     19:22-20:05 UTC: one PFD and pump for each ref-to-fb offset of -50, -20, -10, 0, +10, +20,
*     +50 ps, ref and fb at 100 MHz with 100 ps edges behind 200 ohm, rst released at 1 ns, out
*     held by a source, 10 ps maximum step, the net charge a cycle over cycles 5 and 6). Static
*     offset (fb late; the crossing of zero net charge) at out = vdd - 0.9 V, codes 0 / 3 / 15:
*       tt +51.6 / +46.8 / +41.8 ps; ss +94.3 / +89.9 / +84.5 ps; ff -2.0 / -8.0 / -13.8 ps;
*     at out = 0.5 V up to 4.9 ps later and at vdd - 0.6 V up to 1.5 ps earlier than that (tt
*     +52.4 / +47.7 / +43.3, ss +98.0 / +93.8 / +89.4, ff -1.7 / -7.6 / -13.1 ps at 0.5 V).
*     Gain (slope of the charge against offset over -20..+20 ps, of nominal Icp a ps), codes
*     0 / 3 / 15: tt 1.24 / 1.21 / 1.18, ss 1.16 / 1.13 / 1.11, ff 1.27 / 1.23 / 1.19 (within
*     0.002 over out); within 20 ps of the static offset tt 1.16 / 1.14 / 1.11, ss 1.10 / 1.07 /
*     1.05, ff 1.25 / 1.20 / 1.09. At code 15 the net charge still moved 0.03-0.07 fC a cycle
*     in the last cycle (about 1-2 ps of offset); at codes 0 and 3 under 0.01 fC. The PFD's own
*     width difference (mean of up and upb less mean of dn and dnb) is +1.3 ps at zero offset and
*     has a slope of 1.13 near zero (tt), so most of the offset and of the gain's excess is the
*     pump's: the intermediate nodes do not settle within the 210 ps minimum pulse and give back
*     their charge through the cascodes over the following nanoseconds, and on this bench the
*     two sides' excesses do not cancel at tt (code 3, out 0.9 V: +38.5 ps with qclk_pfd before
*     its rst pin, started by .ic, and this pump before the new wire loads, run
*     pump/runs/orighead_tt_c3_0.9). The dummies were balanced
*     on an earlier bench (pfdcp/quick.py: 50 ps edges, an ideal iref, the PFD of then), which
*     gave +1 ps at tt, +55 ps at ss and -60 ps at ff.
*   On bench model's own PFD-and-pump deck (qclk_decks/blockparams.py pump_dc and pfd_gain, called
*     from a scratch script on the corner headers: code 3, out vdd - 0.9 V, offsets -10 and
*     +10 ps, 5 cycles; run folders pump/runs/bp_<corner>, 20:08-20:10 UTC), the figures the
*     loop model is given: gain near zero 1.198 / 1.133 / 1.253 of nominal and static offset
*     +44.7 / +87.5 / -7.8 ps at tt / ss / ff. Without the inner nodes' wire loads (the same
*     deck, pump/runs/bporig_tt) tt gave 1.197 and +36.9 ps: the loads add about 8 ps.
*   Supply current at 100 MHz, code 3, in phase (pfdcp/power.py, before these changes; not re-run):
*     10.2 uA from vdd (the PMOS reference leg and the pulses) plus the 10 uA of iref.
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
XMNSb nynb vbn nxnb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNCb out iref nynb vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMNG0 gn0 ic0 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK0 gn0 icb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN0 gn0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
XMNW0 nxn0 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND0 nxn0 upb nxn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS0 nyn0 gn0 nxn0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC0 out iref nyn0 vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMNG1 gn1 ic1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK1 gn1 icb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN1 gn1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=2 m=2
XMNW1 nxn1 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND1 nxn1 upb nxn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS1 nyn1 gn1 nxn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC1 out iref nyn1 vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 mult=2 m=2 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMNG2 gn2 ic2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK2 gn2 icb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN2 gn2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=4 m=4
XMNW2 nxn2 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 nxn2 upb nxn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2 nyn2 gn2 nxn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC2 out iref nyn2 vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 mult=4 m=4 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMNG3 gn3 ic3 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK3 gn3 icb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN3 gn3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=8 m=8
XMNW3 nxn3 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND3 nxn3 upb nxn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS3 nyn3 gn3 nxn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC3 out iref nyn3 vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 mult=8 m=8 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
* output legs, PMOS side (dn sources current into out): vdd-en-sw-src-casc-out
XMPWb pxpb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPDb pxpb dn pxpb vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPSb pypb vbp pxpb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.51 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPCb out vcp pypb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG0 gp0 ic0 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK0 gp0 ic0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP0 gp0 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
XMPW0 pxp0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD0 pxp0 dn pxp0 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS0 pyp0 gp0 pxp0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.51 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC0 out vcp pyp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1 gp1 ic1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK1 gp1 ic1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP1 gp1 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=2 m=2
XMPW1 pxp1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=2 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD1 pxp1 dn pxp1 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 mult=2 m=2 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS1 pyp1 gp1 pxp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.51 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC1 out vcp pyp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2 gp2 ic2 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK2 gp2 ic2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP2 gp2 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=4 m=4
XMPW2 pxp2 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD2 pxp2 dn pxp2 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 mult=4 m=4 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS2 pyp2 gp2 pxp2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.51 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC2 out vcp pyp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3 gp3 ic3 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK3 gp3 ic3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP3 gp3 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=8 m=8
XMPW3 pxp3 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=8 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD3 pxp3 dn pxp3 vdd sky130_fd_pr__pfet_01v8 w=1.17 l=0.15 mult=8 m=8 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XMPS3 pyp3 gp3 pxp3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.51 mult=8 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC3 out vcp pyp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS reference: iref -> Rbn -> vbn; replica leg x4 (en and sw replicas on)
XRBN iref vbn vss sky130_fd_pr__res_high_po_0p35 l=29.2
XMRW rxn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRS ryn vbn rxn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRC vbn iref ryn vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 mult=4 m=4 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
* vcn is the iref pin itself (cascode gates)
* NMOS mirror leg x4 (10 uA) feeding the PMOS reference
XMMW mxn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMS myn vbn mxn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.51 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMC vcp iref myn vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 mult=4 m=4 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
* PMOS reference: vbp -> Rbp -> vcp; replica leg x4
XRBP vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=29.2
XMQW qxp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQS qyp vbp qxp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.51 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQC vbp vcp qyp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* inner nodes of the switched legs: a leg's units stand in one row, about 3 um a unit on the NMOS
* side and 4 um on the PMOS side, and each inner node runs along its leg (3 m - 1 um, 4 m - 1 um)
Cwnxnb nxnb vss 0.2f
Cwnynb nynb vss 0.2f
Cwnxn0 nxn0 vss 0.2f
Cwnyn0 nyn0 vss 0.2f
Cwnxn1 nxn1 vss 0.5f
Cwnyn1 nyn1 vss 0.5f
Cwnxn2 nxn2 vss 1.1f
Cwnyn2 nyn2 vss 1.1f
Cwnxn3 nxn3 vss 2.3f
Cwnyn3 nyn3 vss 2.3f
* nxn, nyn: 2, 2, 5, 11, 23 um (base, legs 0-3)
Cwpxpb pxpb vss 0.3f
Cwpypb pypb vss 0.3f
Cwpxp0 pxp0 vss 0.3f
Cwpyp0 pyp0 vss 0.3f
Cwpxp1 pxp1 vss 0.7f
Cwpyp1 pyp1 vss 0.7f
Cwpxp2 pxp2 vss 1.5f
Cwpyp2 pyp2 vss 1.5f
Cwpxp3 pxp3 vss 3.1f
Cwpyp3 pyp3 vss 3.1f
* pxp, pyp: 3, 3, 7, 15, 31 um (base, legs 0-3)
.ends qclk_cp
