* qclk_bias: self-biased replica-feedback bias with control-voltage buffering, band legs and
* enable (first version). J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators,
* section 3.3.5 (Figures 3-5 to 3-8) and section 4.2.1 (Figure 4-10).
*
* Ports: vctrl en band0 band1 band2 vbn vbp vdd vss
*   feedback replica: half stage (pair device on, tail at vbn, load as the ring's with its biased
*     PMOS at vbp) plus a res_high_po from vdd in parallel with its load; the amplifier sets vbn
*     so that the replica's output equals vctrl. The resistor adds a current linear in
*     (vdd - vctrl) that flattens the tuning curve; both parts are referenced to vdd.
*   vbp buffer (Figure 3-8): half stage at vbn with a diode-connected load gives vbp, so that
*     the ring's load gates do not load the filter.
*   bands: three binary-weighted tail legs of the feedback replica, each on when its band bit is
*     0; a larger replica tail gives the ring a smaller share of the replica's current (lower band).
*   amplifier: PMOS pair from the supply through a switch, NMOS mirror load, output vbn.
*   en low: amplifier switched off and vbn pulled to vss; the vbp buffer's pair device off and
*     vbp pulled to vdd; no switch in series with vbn or vbp.
*   start-up: lifts vbn while it is below an NMOS threshold.
* First version: sizes from scratch runs (ring/tb.py, tt); corners not yet run.

.subckt qclk_bias vctrl en band0 band1 band2 vbn vbp vdd vss
* enable: enb = not en, enh = en restored to the local rails
Xie1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xie1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xie2p enh enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xie2n enh enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* band bits: a replica tail leg k is on when band bit k is 0 (lower band, larger replica tail)
Xib0ap lon0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib0an lon0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib0bp loff0 lon0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib0bn loff0 lon0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib1ap lon1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib1an lon1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib1bp loff1 lon1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib1bn loff1 lon1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib2ap lon2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib2an lon2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib2bp loff2 lon2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib2bn loff2 lon2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* feedback replica (half stage): pair device on, tail at vbn (base plus band legs), load as the ring's
Xfrp rep vdd frs vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfrt frs vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfrl0 frs lg0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtgn0 vbn lon0 lg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp0 vbn loff0 lg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlgd0 lg0 loff0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl1 frs lg1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtgn1 vbn lon1 lg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp1 vbn loff1 lg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlgd1 lg1 loff1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl2 frs lg2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtgn2 vbn lon2 lg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp2 vbn loff2 lg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlgd2 lg2 loff2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrld rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfrlb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfrr vdd rep vdd sky130_fd_pr__res_high_po w=0.35 l=16
* vbp buffer replica (Figure 3-8): half stage with both load devices diode-connected
Xbrp vbp enh brs vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrt brs vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrl vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbru vbp enh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* amplifier: PMOS pair from the supply (switched), NMOS mirror; output vbn
Xasw asrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaa vbn vctrl asrc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xab nd rep asrc vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xand nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xano vbn nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xapd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up: while vbn is below an NMOS threshold, sy is high and Xsui lifts vbn
Xsul sy enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsud sy vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsuo sy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsui vdd sy vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwrep rep vss 2f
.ends qclk_bias
