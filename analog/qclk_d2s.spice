* qclk_d2s: the differential-to-single-ended converters of the output path, one on each ring
* stage, as qclk_core wires them: Q (qclk_d2s, on s3), I (qclk_d2s_i, on s1), the feedback
* converter (qclk_d2s_fb, on s2, into qclk_div) and the dummy (qclk_d2s_dum, on s4).
*
* Ports:
*   qclk_d2s      inp inn vbn xt0..xt5 dt0..dt5 out vdd vss   (Q: crossing and delay trims)
*   qclk_d2s_i    inp inn vbn xt0..xt5 out vdd vss            (I: crossing trim)
*   qclk_d2s_fb   inp inn out vdd vss                     (feedback: no trims, drives the divider)
*   qclk_d2s_dum  inp inn vdd vss                         (dummy: input stage only, no output)
*   inp inn   a ring stage's output pair (symmetric-load swing from vdd down to about vctrl)
*   xt0..xt5  crossing (duty) trim, 6-bit binary, LSB first; mid-code 32 (xt5 = 1) is the
*             centre; a higher code raises the duty cycle of out
*   dt0..dt5  delay trim, 6-bit binary, LSB first; mid-code 32 is the centre; a higher code adds
*             delay
*   vbn       the ring's tail bias (qclk_bias's vbn, as qclk_core wires it): the tracking part of
*             the crossing trim's DAC reference; one gate on it in each of Q and I (Mrq,
*             1.84/1.2), none in the feedback converter or the dummy
*   out       full CMOS clock, in phase with inp - inn (high while inp > inn)
*   Every trim pin drives only gates of the converter's own local inverters and switches (no
*   signal node hangs on a pin), so a trim reads the same whatever drives it.
* Shared children (one definition each, so that every ring stage sees the same converter input):
*   qclk_d2s_in  inp inn na nb nbias vdd vss   bias, tail, pair, load resistors (every variant)
*   qclk_d2s_rs  na nb pa pb vdd vss           restoring inverters, cross-coupled (Q, I, feedback)
*   qclk_d2s_bk  vbn nbias pa pb xt0..xt5 o3 out vdd vss   crossing trim and output inverters
*                                                           (Q, I)
*
* Topology.  J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.1.1,
* shows how a bandwidth-limited output channel turns small device mismatches into duty-cycle
* errors; Figure 4-17 is the dissertation's differential-to-single-ended converter (the figure
* is not in the text held by the project, only its caption).  This converter keeps the first
* stage of that kind (an NMOS source-coupled pair, as in the ring) and converts to CMOS through a
* symmetric path in which no node slews on a mirrored current, then CMOS inverters:
*   M1/M2    NMOS pair on inp/inn, tail Mt (48 units of 1.02/1.02 on nbias).
*   XRla/XRlb  res_high_po load resistors (0.35 x 21.8 um): na/nb swing from vdd down to about
*            0.6 V with equal rising and falling time constants.
*   Mra/Mrb  restoring inverters pa = not na, pb = not nb (PMOS-heavy, 4 to 1: switching point
*            0.91 V at tt, inside na/nb's swing and below their crossing level, 1.20 V; under
*            Sizes), cross-coupled by the weaker Mka/Mkb, which hold pa and pb complementary
*            (that this makes pa/pb switch at the crossing of na and nb rather than at each
*            one's own switching point was the design's aim; it is not measured here).
*   T        crossing (duty) trim: a current-starved inverter pb -> o2 (Mtin/Mtip).  Its pull-up
*            current (Msp, 10 x 2/0.51) mirrors the PMOS diode Mgp (4 x 2/0.51), fed 1:1 through
*            the NMOS mirror Mym/Mgy (21 x 0.5/0.75 each) from the diode gy; its pull-down current
*            (Msn, 24 x 1.02/0.51) mirrors the NMOS diode Mgn (4 x 1.02/0.51, gn).  The DAC is one
*            PMOS steering DAC on vq for both: 19 base units always into gy (Mub), 7 always into gn
*            (Mnb), and 63 code units (Mu0..Mu5, 2^k units for bit k, 0.42/0.75 each) each always
*            on, steered by a pair of equal PMOS switches from the bit's drain node du<k>: into gy
*            (Msu<k>, gate xb<k>, the bit's local complement from Mxn/Mxp<k>) where the bit is 1,
*            into gn (Msd<k>, gate xt<k>) where it is 0.  So the pull-up carries 19 + code units
*            and the pull-down 70 - code units, 89 in all at every code: a higher code makes o2
*            rise faster and fall slower, the duty moves, the mean delay less.  The switch that
*            conducts sits in saturation (its source at its own Vsg, about 1.2 V, whatever the
*            diode's voltage), a cascode: a unit's drain and its current from vq do not move when
*            its bit changes, so a code change does not kick the DAC's reference
*            (docs/failures/d2s-crossing-trim-settling.md).  The DAC carries only DC; no trim
*            device sits on a signal node.
*            The code is binary: from 31 to 32 bit 5's 32 units replace bits 0-4's 31, and
*            under mismatch that step fell in one of two draws of make trim-sweep at tt, ss
*            and ff, 700 MHz (I's duty -0.24 to -0.36 %; docs/failures/
*            d2s-crossing-trim-carry-mismatch.md): not monotonic there in every draw.
*   R        the DAC's reference, taken mostly from the ring's bias: vq is the PMOS diode Mgq (16
*            of the DAC's own units, so that a unit carries a sixteenth of the reference at
*            every corner) on two NMOS in parallel, Mrq (1.84/1.2) with its gate on the ring's
*            tail bias vbn, so that its current follows the ring's tail current, and Mrn (9 units
*            of 0.42/3 on the input stage's nbias, a fixed part).  The ring's period is its swing
*            times its load over its tail current, so the tracking part moves the edges by about
*            a fixed part of the period and the trim's step and reach in % follow the frequency
*            and the corner far less than with a fixed reference; the fixed part keeps a share
*            of the trim's offset at mid-code fixed in picoseconds, as the rest of the
*            converter's offset is, so that the duty at mid-code moves less from 400 to 700 MHz.
*   Mi3, Mi4  inverters o2 -> o3 -> out (Mi3 2.9/6.5; Mi4 2 x 3.06/8, for the clkbuf_16 + 100 fF
*            load).
*   Mda      dummy inverter on pa, equal to T's input.
*   Bias     XRb (res_high_po 0.35 x 126 um) into Mb (8 x 1.02/1.02): nbias, the input stage's
*            tail bias and Mrn's gate.
* The variants:
*   Q (qclk_d2s)  input stage, restoring pair, T, Mi3, Mi4, and the delay trim dt: binary-
*            weighted loads on o3, each unit a transmission gate (Mdn<k> NMOS, Mdp<k> PMOS, each
*            0.9/0.15) from o3 to a floating diffusion node dl<k>: when on, the two channels and
*            the far diffusions load o3 over the whole swing.  Each bit holds its units' gates
*            from two local inverters of 2^k fingers, dt<k> -> db<k> (Man/Map<k>: the PMOS gates)
*            and db<k> -> dn<k> (Mbn/Mbp<k>: the NMOS gates): o3's swing reaches every gate
*            through its units' channels, and the gate then follows o3 as far as its holding
*            inverter lets it; with the inverters scaled with the bit every unit's gate is held
*            alike, and dt<k> drives only the first inverter's gates
*            (docs/failures/d2s-delay-trim-gates.md).
*   I (qclk_d2s_i)  as Q, with the delay trim's mid-code load on o3 in place of the trim, built of
*            the same parts: the 32 units of bit 5 on, with bit 5's two inverters (input at
*            vdd), and the 31 units of bits 0-4 off, with those bits' inverters merged (31
*            fingers each, input at vss), both inverters of each kept so that every gate node in
*            I carries what it carries in Q at mid-code (docs/failures/d2s-i-fixed-load.md).  In
*            Q at mid-code the five off bits' nodes each carry NMOS and PMOS units in the same
*            proportion, so one node stands for them.
*   feedback (qclk_d2s_fb)  input stage and restoring pair, then one inverter on pb (Mon/Mop)
*            to out: fbclk, high while inp > inn, into qclk_div.
*   dummy (qclk_d2s_dum)  input stage, with MOS gates of the restoring inverters' sizes on na and
*            nb (Mgan/Mgap, Mgbn/Mgbp: drain and source at their rail) and no back end: nothing
*            in it switches rail to rail.
*
* Sizes and reasons (this version).  gm/ID from docs/tables/gmid_tt.md (`make tables`: |VDS| =
* 0.9 V, VSB = 0, tt).  The operating points are from an .op of qclk_d2s_fb at tt with both
* inputs at 1.43 V (the middle of the ring's swing at 700 MHz) and with them 0.8 V apart, and of
* self-biased copies of its inverters (ngspice with the sign-off's settings, 2026-12-22 18:52 and
* 18:55 UTC); the edges from a 60 ns transient of bench quad's output-path deck at tt, 697 MHz,
* the trims at mid-code (the same settings, 18:53-18:55 UTC); the trims' reach from make
* trim-sweep (docs/tables/trim_sweep.md: runs in a checkout of 456cc1f, 2026-12-22 10:36-11:25
* UTC, before the 2 % moves below).  What each size replaced, and the figures of the versions
* before, are in docs/failures/d2s-sizing-history.md.
*   Mb/Mt 8 and 48 units of 1.02/1.02: a mirror of identical units, 1 to 6.  XRb (0.35 x 126 um,
*         126.2 kohm) from vdd puts 8.95 uA into Mb (nbias 0.671 V), 1.10 uA a unit, 1.08 uA/um:
*         gm/ID 15.5 /V in the .op (the L = 1 um table: gm/ID 15 at 1.55 uA/um, 18 at 0.75):
*         moderate inversion with VDSsat 0.105 V, so that Mt, carrying 53.1 uA, stays saturated
*         with the tail at 0.586 V (0.575 V with the pair switched); the long L for the tail's
*         output resistance, so that the current, not the inputs' common mode, sets the swing.
*   M1/M2 3.06/0.15: at balance each carries 26.5 uA, 8.67 uA/um: gm/ID 14.6 /V (the table's
*         gm/ID = 15 row at L = 0.15 um: 8.3 uA/um, fT 16.5 GHz), gm 0.388 mS against the
*         22.63 kohm load, a gain of 8.8 at balance, so that the ring's 0.8 V swing switches the
*         pair fully (na 0.601 V and nb 1.800 V with the inputs 0.8 V apart); the least L for the
*         least load on the ring.  sigma(Vth) 8.2 mV per device from the kit's mismatch figure
*         (3.356 mV um / sqrt(W L) with its small-size factors, 1.66 at 3.06/0.15).
*   XRla/XRlb 0.35 x 21.8 um: 22.63 kohm (each resistor alone on the kit at tt, 25 C, a DC sweep
*         of 0.05-1.3 V across it, body at 0 V: the same to 7 digits over the sweep); the swing
*         is 53.0 uA x 22.63 kohm = 1.20 V, na = nb = 1.200 V at balance.
*   Mra/Mrb 0.84/3.4, Mka/Mkb 0.42/1.7: the restoring inverters are PMOS-heavy, 4 to 1, so that
*         their switching point lies inside na/nb's swing (0.60-1.80 V): 0.907 V at tt for
*         Mra/Mrb (self-biased copy; NMOS gm/ID 8.1 /V, 35 uA/um there, the table's gm/ID = 8
*         row), 0.918 V for Mka/Mkb.  That is 0.29 V below na/nb's crossing level (1.20 V), not
*         at it: pa and pb switch once na or nb has fallen most of the way, on both sides alike;
*         the cross-coupling by Mka/Mkb (half the width) holds pa and pb complementary.
*   R: Mrq 1.84/1.2 on vbn, Mrn 9 x 0.42/3 on nbias.  Mrq's gate area (2.2 um^2) keeps its own
*         mismatch, which moves each converter's mean delay, below the rest (the spacing's
*         sigma, docs/tables/conv_spread.md); the 9 units of Mrn set the fixed share, which
*         trades the duty at mid-code across frequency against the reach down at ff, 400 MHz,
*         where the ring's tail current is least: 9.40 % down against 9.11 % needed for Q's duty
*         there (7.21 % for I's; trim-sweep).
*   T DACs: the duty follows roughly the ratio of the two edges' currents, so the range is set by
*         the bases against the code units and the step by the bases.  The pull-up base (19 units)
*         sets the duty at code 0 where o2's rising edge is slowest against the period (ss, 105 C,
*         700 MHz: I's duty 24.58 % at code 0, trim-sweep) and the reach down at ff, 400 MHz
*         (above); the pull-down base (7) the reach up (ff, 400 MHz: 11.37 % against 8.77 % needed
*         for Q).  Units 0.42/0.75 (PMOS), the reference diode Mgq 16 of them, so that a unit
*         carries a sixteenth of the reference at every corner.  Steering switches 0.42/0.15, 1, 1,
*         1, 1, 2, 4 fingers for bits 0-5 (so that bit 5's 32 units, twice the reference diode's
*         current, keep their switch in saturation); local inverters 0.47/0.15 NMOS, 0.42/0.15 PMOS
*         (static: they switch only with the code).  Mgy/Mym 1:1, 21 fingers of 0.5/0.75 each
*         (about 9.8 um^2 of gate a side, so that their mismatch adds little to the spread), the
*         diode's time constant against its gate load near 0.1 ns (an estimate).  Mgp/Msp 4 and 10
*         units of 2/0.51 (PMOS), Mgn/Msn 4 and 24 units of 1.02/0.51 (NMOS): the two mirrors'
*         ratios as counts of identical units.
*   T's inverter Mtin/Mtip 1.02/4 and the dummy Mda 1.02/4 on pa, equal to it, so that pa and pb
*         carry equal gate loads.
*   Mi3 2.9/6.5: a weak NMOS, so that the delay trim's load on o3 moves Q's duty little with the
*         delay code where o3 is slowest (ss, 105 C, 700 MHz).
*   Mi4 2 x 3.06/8: into the clock tree's load (100 fF of wire and a clkbuf_16 with 200 fF behind
*         it), I's and Q's edges are 155 ps rising and 144 ps falling (10-90 %) at tt, 697 MHz.
*   dt unit 0.9/0.15 NMOS + 0.9/0.15 PMOS: the delay trim's reach must cover 4 sigma of each
*         corner's I-to-Q spacing spread plus one code; the least reach is up at ff, 400 MHz,
*         where o3's edges are fastest against the period: 8.96 deg against 7.92 deg needed
*         (trim-sweep).
*   dt buffers: Man<k> 0.47/0.15, Map<k> 0.42/0.15, Mbn<k> 0.47/0.15, Mbp<k> 0.8/0.15, each 2^k
*         fingers: about 5 kohm a finger against about 1.5 fF of one unit's channel, the same in
*         every bit, so that each bit's units load o3 as its weight asks and the code is
*         monotonic (docs/failures/d2s-delay-trim-gates.md; the DNL in trim-sweep: -0.35 to
*         +0.36 LSB).
*   I's fixed load: Q's mid-code parts (tests/test_converter_cells.py holds the two alike).
*   Feedback Mon/Mop 1.02/4.0: T's input size, so that pb carries the same gate load as in I and
*         Q (pa lacks Mda's there); it drives fbclk, 3 fF of wire and qclk_div's 0.84/1.68 clock
*         inverter (about 3 fF): fbclk edges 47 ps rising and 40 ps falling (10-90 %) at tt,
*         697 MHz.
*   Dummy Mgan/Mgbn 0.84/0.15, Mgap/Mgbp 3.4/0.15: the restoring inverters' gates, so that the
*         fourth ring stage carries the other stages' converter load.
*   Kit bins: Mb/Mt, M1/M2, Mgn/Msn, Mgp/Msp, Mtin, Mda, Mi4n and Mon lie 2 % inside the bin that
*         the sign-off's ngspice gives their sizes (W 1.02 and 3.06 um, L 0.51 and 1.02 um: the
*         bin above the edges at 1 and 3 um, 0.5 and 1 um; tests/test_bins.py); W = 0.42 um
*         (PMOS and NMOS) is the kit's least width, shared by no other bin.  The trim-sweep and
*         conv-spread figures above and in docs/tables are of the sizes on the edges (1.0, 3.0,
*         0.5 and 1.0 um); bench quad at tt, 400 and 700 MHz, gave codes within one step and
*         duties after trim within 0.22 % of each other before and after the move
*         (docs/failures/kit-bin-edges.md).
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um
* (contacted diffusion 0.29 um long); parallel fingers by mult (mismatch area) and m (current).
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal): na, nb, pa, pb, o2 10 um,
* o3 15 um, out 20 um; nbias 15 um in the input stage (XRb, Mb, Mt; Mrn beside it, no wire of its
* own); vq 60 um along the DAC (Mgq, the 89 units); gy and gn 30 um each (the steering switches'
* drains and the diodes), gp 20 um; vp and vn about 10 um (Msp, Msn to the starved inverter);
* vbn 20 um in each of Q and I, from the core's vbn route to Mrq.  The local nodes of the trims'
* bits (du<k>, xb<k>, db<k>, dn<k>: a few um each, under 0.5 fF) carry no estimate.

.subckt qclk_d2s_in inp inn na nb nbias vdd vss
XRb vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=126
XMb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=1.02 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 mult=8 m=8
XMt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=1.02 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 mult=48 m=48
XM1 na inp tail vss sky130_fd_pr__nfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7
XM2 nb inn tail vss sky130_fd_pr__nfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7
XRla vdd na vss sky130_fd_pr__res_high_po_0p35 l=21.8
XRlb vdd nb vss sky130_fd_pr__res_high_po_0p35 l=21.8
Cwna na vss 1f
Cwnb nb vss 1f
Cwnbias nbias vss 1.5f
.ends qclk_d2s_in

.subckt qclk_d2s_rs na nb pa pb vdd vss
XMran pa na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrap pa na vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMrbn pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrbp pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMkan pb pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkap pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMkbn pa pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkbp pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
Cwpa pa vss 1f
Cwpb pb vss 1f
.ends qclk_d2s_rs

.subckt qclk_d2s_bk vbn nbias pa pb xt0 xt1 xt2 xt3 xt4 xt5 o3 out vdd vss
XMgq vq vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMrq vq vbn vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=1.2 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
XMrn vq nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=9 m=9
XMub gy vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=19 m=19
XMnb gn vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7
XMu0 du0 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsu0 gy xb0 du0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd0 gn xt0 du0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn0 xb0 xt0 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMxp0 xb0 xt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu1 du1 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMsu1 gy xb1 du1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd1 gn xt1 du1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn1 xb1 xt1 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMxp1 xb1 xt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu2 du2 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMsu2 gy xb2 du2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd2 gn xt2 du2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn2 xb2 xt2 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMxp2 xb2 xt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu3 du3 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMsu3 gy xb3 du3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd3 gn xt3 du3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxn3 xb3 xt3 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMxp3 xb3 xt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu4 du4 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMsu4 gy xb4 du4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMsd4 gn xt4 du4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMxn4 xb4 xt4 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMxp4 xb4 xt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu5 du5 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMsu5 gy xb5 du5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMsd5 gn xt5 du5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMxn5 xb5 xt5 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMxp5 xb5 xt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgy gy gy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=21 m=21
XMym gp gy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=21 m=21
XMgp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMsp vp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.51 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XMgn gn gn vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 mult=4 m=4
XMsn vn gn vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.51 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 mult=24 m=24
XMtin o2 pb vn vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMtip o2 pb vp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdan pad pa vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMdap pad pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMi3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMi4n out o3 vss vss sky130_fd_pr__nfet_01v8 w=3.06 l=0.15 ad=0.8874 as=0.8874 pd=6.7 ps=6.7 mult=2 m=2
XMi4p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
Cwo2 o2 vss 1f
Cwo3 o3 vss 1.5f
Cwout out vss 2f
Cwvbn vbn vss 2f
Cwgp gp vss 2f
Cwgy gy vss 3f
Cwgn gn vss 3f
Cwvq vq vss 6f
Cwvp vp vss 1f
Cwvn vn vss 1f
.ends qclk_d2s_bk

.subckt qclk_d2s inp inn vbn xt0 xt1 xt2 xt3 xt4 xt5 dt0 dt1 dt2 dt3 dt4 dt5 out vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
Xrs na nb pa pb vdd vss qclk_d2s_rs
Xbk vbn nbias pa pb xt0 xt1 xt2 xt3 xt4 xt5 o3 out vdd vss qclk_d2s_bk
XMdn0 dl0 dn0 o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMdp0 dl0 db0 o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMan0 db0 dt0 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMap0 db0 dt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn0 dn0 db0 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMbp0 dn0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMdn1 dl1 dn1 o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=2 m=2
XMdp1 dl1 db1 o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=2 m=2
XMan1 db1 dt1 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=2 m=2
XMap1 db1 dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMbn1 dn1 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=2 m=2
XMbp1 dn1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=2 m=2
XMdn2 dl2 dn2 o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=4 m=4
XMdp2 dl2 db2 o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=4 m=4
XMan2 db2 dt2 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=4 m=4
XMap2 db2 dt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMbn2 dn2 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=4 m=4
XMbp2 dn2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=4 m=4
XMdn3 dl3 dn3 o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=8 m=8
XMdp3 dl3 db3 o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=8 m=8
XMan3 db3 dt3 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=8 m=8
XMap3 db3 dt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMbn3 dn3 db3 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=8 m=8
XMbp3 dn3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=8 m=8
XMdn4 dl4 dn4 o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=16 m=16
XMdp4 dl4 db4 o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=16 m=16
XMan4 db4 dt4 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=16 m=16
XMap4 db4 dt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMbn4 dn4 db4 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=16 m=16
XMbp4 dn4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=16 m=16
XMdn5 dl5 dn5 o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=32 m=32
XMdp5 dl5 db5 o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=32 m=32
XMan5 db5 dt5 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=32 m=32
XMap5 db5 dt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMbn5 dn5 db5 vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=32 m=32
XMbp5 dn5 db5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=32 m=32
.ends qclk_d2s

.subckt qclk_d2s_i inp inn vbn xt0 xt1 xt2 xt3 xt4 xt5 out vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
Xrs na nb pa pb vdd vss qclk_d2s_rs
Xbk vbn nbias pa pb xt0 xt1 xt2 xt3 xt4 xt5 o3 out vdd vss qclk_d2s_bk
XMdnon dlon dnon o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=32 m=32
XMdpon dlon dbon o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=32 m=32
XManon dbon vdd vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=32 m=32
XMapon dbon vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMbnon dnon dbon vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=32 m=32
XMbpon dnon dbon vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=32 m=32
XMdnoff dloff dnoff o3 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=31 m=31
XMdpoff dloff dboff o3 vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 mult=31 m=31
XManoff dboff vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=31 m=31
XMapoff dboff vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=31 m=31
XMbnoff dnoff dboff vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 mult=31 m=31
XMbpoff dnoff dboff vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=31 m=31
.ends qclk_d2s_i

.subckt qclk_d2s_fb inp inn out vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
Xrs na nb pa pb vdd vss qclk_d2s_rs
XMon out pb vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMop out pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends qclk_d2s_fb

.subckt qclk_d2s_dum inp inn vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
XMgan vss na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgap vdd na vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMgbn vss nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgbp vdd nb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
.ends qclk_d2s_dum
