* qclk_d2s: differential-to-single-ended converter of the output path (I, Q, feedback, dummy)
*
* Ports: inp inn   a ring stage's output pair (symmetric-load swing from vdd down to about vctrl)
*        xt0..xt4  crossing (duty) trim, 5-bit binary, LSB first; mid-code 16 (xt4 = 1) is the
*                  centre; a higher code raises the duty cycle of out
*        dt0..dt4  delay trim, 5-bit binary, LSB first; mid-code 16 is the centre; a higher code
*                  adds delay
*        out       full CMOS clock, in phase with inp - inn (high while inp > inn)
*        vdd vss
*
* Topology.  J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.1.1,
* shows how a bandwidth-limited output channel turns small device mismatches into duty-cycle
* errors; Figure 4-17 is the dissertation's differential-to-single-ended converter (the figure
* is not in the text held by the project, only its caption).  This converter keeps the first
* stage of that kind (an NMOS source-coupled pair, as in the ring) and converts to CMOS through a
* symmetric path in which no node slews on a mirrored current, then CMOS inverters:
*   M1/M2    NMOS pair on inp/inn, tail Mt (48 units of 1/1 on nbias, about 70 uA at tt).
*   XRla/XRlb  res_high_po load resistors (0.35 x 21.8 um, about 21 kohm): na/nb swing from vdd
*            to about 0.6 V with equal rising and falling time constants; both input devices
*            see the same drain node, so the input capacitance is small and equal.
*   Mra/Mrb  restoring inverters pa = not na, pb = not nb (PMOS-heavy: threshold near the
*            crossing level of na/nb, about 1.2 V), cross-coupled by the weaker Mka/Mkb, so that
*            pa/pb switch at the crossing of na and nb rather than at each one's own threshold.
*   T        duty trim: a current-starved inverter pb -> o2 (Mtin/Mtip).  Its pull-up current
*            (Msp, 10 x 2/0.5) mirrors the PMOS diode Mgp, whose current is an NMOS DAC on nbias:
*            18 base units (Mrb) + xt code units (Mru*, switched by Mrs* on xt).  Its pull-down
*            current (Msn, 17 x 1/0.5) mirrors the NMOS diode Mgn, fed by a PMOS DAC on vq:
*            18 base units (Mnb) + units switched on where an xt bit is 0 (Mnu*, Mns*).  A higher
*            code makes o2 rise faster and fall slower: the duty moves, the mean delay hardly.
*            The DACs carry only DC; no trim device sits on a signal node.
*   Mi3, Mi4  inverters to out (Mi4: 2 x 3/8, for the clkbuf_16 + 100 fF load).
*   dt       NMOS switches Mdg* (1..16 x 0.42/0.15) on o3, each adding its channel and its
*            drain diffusion as load when on.
*   Bias     XRb (res_high_po 0.35 x 126 um, about 118 kohm) into Mb (8 x 1/1): about 9 uA.
*   Mda      dummy inverter on pa, equal to T's input.
*
* The first version of this block (the symmetric mirror converter, pull-up and pull-down on x
* from PMOS and NMOS current mirrors) met the trim aims but its duty spread 4-8 % (sigma) under
* the kit's mismatch, since x slewed rail to rail on mirrored currents of minimum devices.
*
* Sizes and reasons (scratch sizing runs of this design: bench d2s, a differential sine of the
* ring's swing behind 300 ohm at 400 and 700 MHz, out loaded by clkbuf_16 + 100 fF + 10 fF;
* tt/ss/ff; mismatch from the kit's models with fixed seeds):
*   M1/M2 3/0.15: sigma(Vth) about 8 mV per device from the kit's figure; input capacitance
*         3.9 fF large-signal on each input (charge per cycle, tt 700 MHz, 1.0 V swing).
*   Mt 48/1 units, XRla/XRlb 21 kohm: swing about 1.2 V on na/nb; RC about 150 ps.
*   Mra/Mrb 0.84/3.4, Mka/Mkb 0.42/1.7: 0.6/2.4 and 0.42/1.2 saved 30 uW but widened the
*         duty spread from 0.65 % to 0.98 % (sigma, 12 seeds) and the delay spread from 5 to
*         7.7 ps; kept larger.
*   T: base 18 units each side; 2-3x the DAC units per base set the range: 16 base units gave
*         -10/+6 %, 24 gave -4/+4.5 % with 0.27 % steps only near mid; 18 balances range and step.
*   Mi3 2.5/6.5, Mi4 2 x 3/8: out edges 115 ps rise / 89 ps fall (10-90 %) at tt.
*   dt unit 0.42/0.15: 0.72 ps per step at tt (0.57 ff, 0.90 ss).
*
* Figures (scratch runs above; swing 1.0 V unless named; delay from the input crossing to out at
* vdd/2, mean of both edges; code ranges are xt 0 and 31, dt 0 and 31, against mid-code 16):
*   corner/f    delay   duty@16  xt range      xt step (min..max)  dt range      dt step   P
*   tt 700 MHz  485 ps  50.44 %  44.28..54.99  0.26..0.64 %        -11.9/+10.5   0.72 ps   0.76 mW
*   tt 400 MHz  506 ps  50.39 %  47.52..52.68  0.13..0.27 %        -11.9/+10.5   0.72 ps   0.50 mW
*   ss 700 MHz  623 ps  50.14 %  39.74..58.21  0.44..1.09 %        -14.9/+13.0   0.90 ps   0.66 mW
*   ss 400 MHz  645 ps  50.28 %  45.90..53.74  0.20..0.43 %        -14.9/+13.0   0.90 ps   0.43 mW
*   ff 700 MHz  377 ps  50.63 %  46.69..53.59  0.17..0.39 %        -9.3/+8.3     0.57 ps   0.87 mW
*   ff 400 MHz  394 ps  50.49 %  48.52..52.06  0.09..0.18 %        -9.3/+8.3     0.57 ps   0.58 mW
*   (P: this converter with the I/Q load; with a 10 fF load, as the feedback and dummy
*   converters, 0.51 mW at tt 700 MHz: the four together about 2.5 mW.)
*   Swing 0.6 / 1.3 V at 700 MHz: duty@16 51.26 / 50.10 % (tt), 51.11 / 49.73 (ss), 51.32 / 50.38 (ff).
*   The dt trim moves the duty by -0.18/+0.19 % over its range (tt 700 MHz).
*   Under mismatch (seeds 1-12, tt, mid-code): 700 MHz duty 49.0..51.0 %, sigma 0.65 %, delay
*   sigma 5.1 ps; 400 MHz duty 49.3..50.8 %, delay sigma 4.6 ps.  Every seed's xt range held
*   50 %.  Two converters' delay difference then has a sigma of about 7 ps, against the +/-11 ps
*   of dt at tt.
*   Out edges (10-90 %): 115/89 ps (tt), 145/121 (ss), 95/71 (ff).
*   Input capacitance: 3.9 fF on each input, equal within 0.1 % (tt 700 MHz).
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um
* (contacted diffusion 0.29 um long); parallel fingers by mult (mismatch area) and m (current).
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal; 10 um nets, o3 15, out 20 um).
.subckt qclk_d2s inp inn xt0 xt1 xt2 xt3 xt4 dt0 dt1 dt2 dt3 dt4 out vdd vss
XRb vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=126
XMb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=48 m=48
XM1 na inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 nb inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRla vdd na vss sky130_fd_pr__res_high_po_0p35 l=21.8
XRlb vdd nb vss sky130_fd_pr__res_high_po_0p35 l=21.8
XMran pa na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrap pa na vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMrbn pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrbp pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMkan pb pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkap pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMkbn pa pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkbp pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMgp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb gp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=18 m=18
XMru0 ru0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrs0 gp xt0 ru0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMru1 ru1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMrs1 gp xt1 ru1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMru2 ru2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMrs2 gp xt2 ru2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMru3 ru3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMrs3 gp xt3 ru3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMru4 ru4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMrs4 gp xt4 ru4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMsp vp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XMgq vq vq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrq vq nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMnb gn vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=18 m=18
XMnu0 nu0 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMns0 gn xt0 nu0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnu1 nu1 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMns1 gn xt1 nu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMnu2 nu2 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMns2 gn xt2 nu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMnu3 nu3 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMns3 gn xt3 nu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMnu4 nu4 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMns4 gn xt4 nu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMgn gn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn vn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=17 m=17
XMtin o2 pb vn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtip o2 pb vp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdan pad pa vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdap pad pa vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMi3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMi4n out o3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMi4p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XMdg0n dl0 dt0 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdg1n dl1 dt1 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMdg2n dl2 dt2 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMdg3n dl3 dt3 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMdg4n dl4 dt4 o3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
Cwna na vss 1f
Cwnb nb vss 1f
Cwpa pa vss 1f
Cwpb pb vss 1f
Cwo2 o2 vss 1f
Cwo3 o3 vss 1.5f
Cwout out vss 2f
.ends qclk_d2s
