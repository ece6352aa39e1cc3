* qclk_cp (first version; header to be completed)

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
XCGN0 gn0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XMNW0 nxn0 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND0 nxn0 upb nxn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS0 nyn0 gn0 nxn0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC0 out iref nyn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG1 gn1 ic1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK1 gn1 icb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN1 gn1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XMNW1 nxn1 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND1 nxn1 upb nxn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS1 nyn1 gn1 nxn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC1 out iref nyn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG2 gn2 ic2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK2 gn2 icb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN2 gn2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XMNW2 nxn2 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 nxn2 upb nxn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2 nyn2 gn2 nxn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC2 out iref nyn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG3 gn3 ic3 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK3 gn3 icb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN3 gn3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XMNW3 nxn3 up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND3 nxn3 upb nxn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS3 nyn3 gn3 nxn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNC3 out iref nyn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output legs, PMOS side (dn sources current into out): vdd-en-sw-src-casc-out
XMPWb pxpb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPDb pxpb dn pxpb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPSb pypb vbp pxpb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPCb out vcp pypb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG0 gp0 ic0 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK0 gp0 ic0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP0 gp0 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XMPW0 pxp0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD0 pxp0 dn pxp0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPS0 pyp0 gp0 pxp0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC0 out vcp pyp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG1 gp1 ic1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK1 gp1 ic1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP1 gp1 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XMPW1 pxp1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD1 pxp1 dn pxp1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPS1 pyp1 gp1 pxp1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC1 out vcp pyp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2 gp2 ic2 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK2 gp2 ic2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP2 gp2 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
XMPW2 pxp2 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD2 pxp2 dn pxp2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPS2 pyp2 gp2 pxp2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC2 out vcp pyp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3 gp3 ic3 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK3 gp3 ic3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGP3 gp3 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XMPW3 pxp3 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD3 pxp3 dn pxp3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPS3 pyp3 gp3 pxp3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC3 out vcp pyp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS reference: iref -> Rbn -> vbn; replica leg x4 (en and sw replicas on)
XRBN iref vbn vss sky130_fd_pr__res_high_po_0p35 l=29.2
XMRW rxn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRS ryn vbn rxn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRC vbn iref ryn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcn is the iref pin itself (cascode gates)
* NMOS mirror leg x4 (10 uA) feeding the PMOS reference
XMMW mxn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMMS myn vbn mxn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMC vcp iref myn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS reference: vbp -> Rbp -> vcp; replica leg x4
XRBP vbp vcp vss sky130_fd_pr__res_high_po_0p35 l=29.2
XMQW qxp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQS qyp vbp qxp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQC vbp vcp qyp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
