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
*   M1/M2    NMOS pair on inp/inn, tail Mt (48 units of 1/1 on nbias).
*   XRla/XRlb  res_high_po load resistors (0.35 x 21.8 um): na/nb swing from vdd down to about
*            0.6 V with equal rising and falling time constants.
*   Mra/Mrb  restoring inverters pa = not na, pb = not nb (PMOS-heavy: threshold near the
*            crossing level of na/nb, about 1.2 V), cross-coupled by the weaker Mka/Mkb, so that
*            pa/pb switch at the crossing of na and nb rather than at each one's own threshold.
*   T        crossing (duty) trim: a current-starved inverter pb -> o2 (Mtin/Mtip).  Its pull-up
*            current (Msp, 10 x 2/0.5) mirrors the PMOS diode Mgp (4 x 2/0.5), fed 1:1 through
*            the NMOS mirror Mym/Mgy (21 x 0.5/0.75 each) from the diode gy; its pull-down
*            current (Msn, 24 x 1/0.5) mirrors the NMOS diode Mgn (4 x 1/0.5, gn).  The DAC is
*            one PMOS steering DAC on vq for both: 19 base units always into gy (Mub), 7 always
*            into gn (Mnb), and 63 code units (Mu0..Mu5, 2^k units for bit k, 0.42/0.75 each)
*            each always on, steered by a pair of equal PMOS switches from the bit's drain node
*            du<k>: into gy (Msu<k>, gate xb<k>, the bit's local complement from Mxn/Mxp<k>)
*            where the bit is 1, into gn (Msd<k>, gate xt<k>) where it is 0.  So the pull-up
*            carries 19 + code units and the pull-down 70 - code units, 89 in all at every
*            code: a higher code makes o2 rise faster and fall slower, the duty moves, the mean
*            delay less.  The switch that conducts sits in saturation (its source at its own
*            Vsg, about 1.2 V, whatever the diode's voltage), a cascode: a unit's drain and its
*            current from vq do not move when its bit changes, so a code change does not kick
*            the DAC's reference (docs/failures/d2s-crossing-trim-settling.md).  The DAC
*            carries only DC; no trim device sits on a signal node.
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
*   Mi3, Mi4  inverters o2 -> o3 -> out (Mi3 2.9/6.5; Mi4 2 x 3/8, for the clkbuf_16 + 100 fF
*            load).
*   Mda      dummy inverter on pa, equal to T's input.
*   Bias     XRb (res_high_po 0.35 x 126 um) into Mb (8 x 1/1): nbias, the input stage's tail
*            bias and Mrn's gate.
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
* Sizes and reasons (the input stage, the restoring pair, the feedback converter and the dummy
* are those of the version of 2026-12-20, whose figures are from scratch runs of that date; the
* trims' are this version's, from the make targets' runs under "Figures" and the scratch runs
* named):
*   M1/M2 3/0.15: sigma(Vth) about 8 mV per device from the kit's figure; input capacitance
*         3.9 fF large-signal on each input (charge per cycle, tt 700 MHz, 1.0 V swing).
*   XRb 0.35 x 126 um: 126.2 kohm, XRla/XRlb 0.35 x 21.8 um: 22.63 kohm (each resistor alone on
*         the kit at tt, 25 C, a DC sweep of 0.05-1.3 V across it with its body at 0 V: the same
*         to 7 digits over the sweep).  At tt (.op): XRb carries 8.94 uA into Mb (nbias
*         0.672 V), Mt's 48 units mirror it to 52.9 uA, and na falls to 0.603 V with the pair
*         fully switched: a swing of 1.20 V (52.9 uA x 22.63 kohm); at balance na = nb = 1.203 V.
*   Mra/Mrb 0.84/3.4, Mka/Mkb 0.42/1.7: 0.6/2.4 and 0.42/1.2 saved 30 uW but widened the duty
*         spread from 0.65 % to 0.98 % (sigma, 12 seeds) and the delay spread from 5 to 7.7 ps
*         (a 5-bit version); kept larger.
*   R: Mrq 1.84/1.2 on vbn, Mrn 9 x 0.42/3 on nbias.  Mrq's gate area (2.2 um^2) keeps its own
*         mismatch, which moves each converter's mean delay, below the rest: at the ring tail's
*         length (1.22/0.3) the I-to-Q spacing's sigma over 24 samples at tt was 2.65 / 3.67 deg
*         at 400 / 704 MHz against 2.02 / 2.87 deg with 1.84/1.2
*         (docs/failures/d2s-trim-reach-spread.md).  The fixed share trades the duty at mid-code
*         across frequency against the reach where the ring's tail current is least (ff,
*         400 MHz): with 12 units of Mrn (the version before's) the pull-up's code-0 duty at ff,
*         400 MHz was 41.97 % against the 41.7 % or less that 4 sigma of the spread plus a code
*         asks, with 9 units 40.47 % (scratch runs of this file's variants on the output path's
*         deck, 2026-12-21 15:25-16:20 UTC); the duty at mid-code lies within 48.1-49.9 % over
*         the six points (below).
*   T DACs: the duty follows roughly the ratio of the two edges' currents, so the range is set
*         by the bases against the code units and the step by the bases.  The pull-up base sets
*         the duty at code 0 where o2's rising edge is slowest against the period (ss, 105 C,
*         700 MHz), where the output pulse collapses steeply as the current falls: with a base of
*         16 (and Mrn 12, Mi3n 3.3) 25.4 % at code 0 there, 18.2 % with Mi3n 2.9 and the 0.85 um
*         delay units, 26.3 % with a base of 18 and 24.6 % with 19 and Mrn 9 (this version); the
*         same base sets the reach down at ff, 400 MHz (above).  A pull-down base of 9 in place
*         of 7 moved the mid-code duty by only -0.1 % and took 2.2 % off the reach up at ff,
*         400 MHz.  Units 0.42/0.75 (PMOS), the reference diode Mgq 16 of them: a unit carries
*         about 0.55 uA at tt, 700 MHz.  With the version before's diode (4 x 2/0.5) the unit's
*         share of the reference followed the two geometries (6.5 % at tt, 5.6 % at ss) and the
*         pull-up at code 0 at ss, 700 MHz fell 17 %, I's duty there to 5.0 %.  Steering switches
*         0.42/0.15, 1, 1, 1, 1, 2, 4 fingers for bits 0-5 (bit 5's 32 units, about 18 uA, keep
*         their switch in saturation with about 0.2 V of overdrive); local inverters
*         0.47/0.15 NMOS, 0.42/0.15 PMOS (static: they switch only with the code).  Mgy/Mym 1:1,
*         21 fingers of 0.5/0.75 each (about 9.8 um^2 of gate a side, so that their mismatch adds
*         little to the spread), the diode's time constant against its gate load near 0.1 ns.
*   Mi3 2.9/6.5 (NMOS 3.3 before, 2.5 before that): the delay trim's load on o3 slows o3's edges
*         unequally and moves Q's duty with the delay code most where o3 is slowest (ss, 105 C):
*         with 0.85 um units and Mi3n 3.3 Q's duty at delay code 63 lay 2.63 % above its
*         mid-code value at ss, 700 MHz, with Mi3n 2.9 1.60 %, with Mi3p 7.5 0.91 % but the
*         mid-code duty there fell to 48.07 % (49.29 % with Mi3n 2.9); a weaker Mi3n also adds
*         to the delay trim's reach (ff, 400 MHz up 8.10 -> 8.41 deg with 0.85 um units).
*   Mi4 2 x 3/8: out edges about 115 ps rise / 89 ps fall (10-90 %) at tt.
*   dt unit 0.9/0.15 NMOS + 0.9/0.15 PMOS (0.75 before): the delay trim's reach must cover
*         4 sigma of each corner's I-to-Q spacing spread plus one code; the least reach is up at
*         ff, 400 MHz, where o3's edges are fastest against the period: 7.42 deg with 0.75 um
*         units, 8.43 with 0.90 (and Mi3n 3.3), 8.94 with 0.90 and Mi3n 2.9 (this version),
*         against about 8.4 deg asked there (4 sigma of 2.03 deg, the version before's ff
*         spread, plus a code); the cost is Q's duty moving with the delay code at ss, 700 MHz
*         (+1.89 % at code 63, -0.22 % at 0; under "Figures").
*   dt buffers: Man<k> 0.47/0.15, Map<k> 0.42/0.15, Mbn<k> 0.47/0.15, Mbp<k> 0.8/0.15, each 2^k
*         fingers: about 5 kohm a finger against about 1.5 fF of one unit's channel, the same in
*         every bit, so that each bit's units load o3 as its weight asks and the code is
*         monotonic (with bit 5's 32 units behind one 0.42 um inverter the step from 31 to 32
*         was -1.14 deg at ss, 704 MHz and -2.38 deg at tt, 700 MHz with the logic's inverters on
*         the pins; docs/failures/d2s-delay-trim-gates.md).
*   I's fixed load: Q's mid-code parts (tests/test_converter_cells.py holds the two alike).
*   Feedback Mon/Mop 1.0/4.0: T's input size, so that pb carries the same gate load as in I and
*         Q (pa lacks Mda's 1.0/4.0 there); it drives fbclk, 3 fF of wire and qclk_div's
*         0.84/1.68 clock inverter (about 3 fF): fbclk edges about 48 ps rise, 41 ps fall
*         (10-90 %) at tt, 700 MHz.
*   Dummy Mgan/Mgbn 0.84/0.15, Mgap/Mgbp 3.4/0.15: the restoring inverters' gates.  The
*         inverters' drain overlap, which in the others swings against na, is not there; the
*         four stages' crossings stayed within 0.05 deg of 45 deg apart (version of 2026-12-20).
*   Kit bins: the new devices sit inside the kit's model bins (W 0.42 PMOS is the kit's least
*         width, not a bin edge); the mirrors Mgp/Msp (2/0.5), Mgn/Msn (1/0.5), Mb/Mt (1/1) and
*         Mrn (0.42 NMOS) are at bin edges in W or L, as in the versions before: each matched
*         pair shares one size, so one bin; not changed here.
*
* Figures: under "Figures, this version" once the make targets' runs are in (make conv-spread,
* make trim-sweep, make trim-settle); the scratch runs that chose the sizes are named above.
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
XMb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=48 m=48
XM1 na inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 nb inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
XMgp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMsp vp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XMgn gn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMsn vn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24
XMtin o2 pb vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtip o2 pb vp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdan pad pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdap pad pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMi3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMi4n out o3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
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
XMon out pb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMop out pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends qclk_d2s_fb

.subckt qclk_d2s_dum inp inn vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
XMgan vss na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgap vdd na vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMgbn vss nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgbp vdd nb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
.ends qclk_d2s_dum
