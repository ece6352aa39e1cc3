* qclk_d2s: the differential-to-single-ended converters of the output path, one on each ring
* stage, as qclk_core wires them: Q (qclk_d2s, on s3), I (qclk_d2s_i, on s1), the feedback
* converter (qclk_d2s_fb, on s2, into qclk_div) and the dummy (qclk_d2s_dum, on s4).
*
* Ports:
*   qclk_d2s      inp inn xt0..xt5 dt0..dt5 out vdd vss   (Q: crossing and delay trims)
*   qclk_d2s_i    inp inn xt0..xt5 out vdd vss            (I: crossing trim)
*   qclk_d2s_fb   inp inn out vdd vss                     (feedback: no trims, drives the divider)
*   qclk_d2s_dum  inp inn vdd vss                         (dummy: input stage only, no output)
*   inp inn   a ring stage's output pair (symmetric-load swing from vdd down to about vctrl)
*   xt0..xt5  crossing (duty) trim, 6-bit binary, LSB first; mid-code 32 (xt5 = 1) is the
*             centre; a higher code raises the duty cycle of out
*   dt0..dt5  delay trim, 6-bit binary, LSB first; mid-code 32 is the centre; a higher code adds
*             delay
*   out       full CMOS clock, in phase with inp - inn (high while inp > inn)
* Shared children (one definition each, so that every ring stage sees the same converter input):
*   qclk_d2s_in  inp inn na nb nbias vdd vss   bias, tail, pair, load resistors (every variant)
*   qclk_d2s_rs  na nb pa pb vdd vss           restoring inverters, cross-coupled (Q, I, feedback)
*   qclk_d2s_bk  nbias pa pb xt0..xt5 o3 out vdd vss   crossing trim and output inverters (Q, I)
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
*            current (Msp, 10 x 2/0.5) mirrors the PMOS diode Mgp (4 x 2/0.5), whose current is
*            an NMOS DAC on nbias: 22 base units (Mrb) + xt code units (Mru*, 0.42/1, switched by
*            Mrs* on xt).  Its pull-down current (Msn, 24 x 1/0.5) mirrors the NMOS diode Mgn
*            (4 x 1/0.5), fed by a PMOS DAC on vq (Mgq 4 x 2/0.5 diode on Mrq, 16 units on
*            nbias): 9 base units (Mnb) + units switched on where an xt bit is 0 (Mnu*, 0.42/0.75,
*            Mns*).  A higher code makes o2 rise faster and fall slower: the duty moves, the mean
*            delay less.  The DACs carry only DC; no trim device sits on a signal node.
*   Mi3, Mi4  inverters o2 -> o3 -> out (Mi4: 2 x 3/8, for the clkbuf_16 + 100 fF load).
*   Mda      dummy inverter on pa, equal to T's input.
*   Bias     XRb (res_high_po 0.35 x 126 um) into Mb (8 x 1/1).
* The variants:
*   Q (qclk_d2s)  input stage, restoring pair, T, Mi3, Mi4, and the delay trim dt: binary-weighted
*            loads on o3 (units of 0.65/0.15 NMOS and PMOS), each a transmission gate (Mdn* NMOS
*            on dt, Mdp* PMOS on its local complement dtb from Mdi*) from o3 to a floating
*            diffusion node dl*: when on, the two channels and the far diffusions load o3 over
*            the whole swing (an NMOS alone loads only the lower part, which moved the duty with
*            the code).
*   I (qclk_d2s_i)  as Q, with the delay trim's mid-code load on o3 in place of the trim: the 32
*            units of bit 5 on (XMdnon, gate at vdd; XMdpon, gate dtb5 held low by XMdi5n, the
*            pull-down of Q's bit-5 inverter) and the 31 units of bits 0-4 off (XMdnoff, gate at
*            vss; XMdpoff, gate at vdd), their far diffusions on dlon and dloff.  In Q at
*            mid-code the five off bits' nodes dl0..dl4 each carry NMOS and PMOS units in the same
*            proportion, so they sit at one voltage and one node stands for them.  The on PMOS's
*            gate is held through the NMOS, not tied to vss: its gate follows o3 through the
*            channel capacitance in Q, and a gate tied to vss loaded o3 more
*            (docs/failures/d2s-i-fixed-load.md).
*   feedback (qclk_d2s_fb)  input stage and restoring pair, then one inverter on pb (Mon/Mop)
*            to out: fbclk, high while inp > inn, into qclk_div.
*   dummy (qclk_d2s_dum)  input stage, with MOS gates of the restoring inverters' sizes on na and
*            nb (Mgan/Mgap, Mgbn/Mgbp: drain and source at their rail) and no back end: nothing
*            in it switches rail to rail.
*
* What changed (2026-12-21).  The trims were sized for the locked rows' 8 mismatch samples, and a
* sample outside them ran the crossing trim to its end at 400 MHz.  Bench conv_spread (24 mismatch
* samples at tt, 400 and 700 MHz, trims at mid-code; docs/tables/conv_spread.md) measured the
* spread before trim: sigma of the duty 1.39 % (I) and 1.80 % (Q) at 400 MHz, 1.19 % and 1.68 % at
* 700 MHz; sigma of the I-to-Q spacing 1.79 deg at 400 MHz and 2.65 deg at 700 MHz.  At 400 MHz
* 4 sigma of Q's duty (7.2 %) and of the spacing (7.2 deg) lay beyond both trims (46.5-56.2 %,
* -6.0/+5.5 deg) and the duty at mid-code sat at 51.86 % (51.79 % at 700 MHz).  Now: the crossing
* DACs' bases are 22 units (pull-up, Mrb; as before) and 9 units (pull-down, Mnb; 22 before) and
* the pull-down mirror Msn is 24 x 1/0.5 (16 before): the duty at mid-code is 51.08 % at 400 MHz
* and 50.46 % at 704 MHz, and the crossing trim reaches 45.4-57.4 % at 400 MHz; the delay trim's
* units are 0.65/0.15 (0.42/0.15 before), in I's fixed load too: -8.6/+7.9 deg at 400 MHz,
* -15.0/+13.1 deg at 700 MHz, 1.64-1.70 ps a code at tt.  A pull-up base of 16 reached further
* down at 400 MHz (42.3 % at code 0) but stopped I's clock at code 0 at ss, 704 MHz; 18 units
* stopped it too, 20 gave 20.6 % and 22 gave 26.0 % there (bench conv_spread, code 0, figures
* below), so the base stays at 22 and the reach down at tt, 400 MHz is short of 4 sigma.  The
* input stage (qclk_d2s_in), the restoring pair and the MOS count are unchanged, so the ring's
* load is the same for every bench.  What the trims reach at each corner, and where they fall
* short of 4 sigma of the spread (tt and ff at 400 MHz, ff at 704 MHz), is under "Figures, this
* version" below; docs/failures/d2s-trim-reach-spread.md has the cause, a one-sample breakdown
* of the spread (the ring's own mismatch is a large part of it), the pull-up bases and mirrors
* tried for the clock at code 0, and a steering DAC that was tried and not adopted.
*
* What changed (2026-12-20).  Every ring stage drove a full qclk_d2s (76 MOS instances each, 304
* for the four): I's delay trim sat fixed at mid-code and the feedback and dummy converters'
* trims at mid-code, and the dummy's full back end switched rail to rail every cycle for
* nothing, at the cost of Newton iterations in every deck with the ring.  Now Q keeps the whole
* converter (76), I keeps its crossing trim and carries the delay trim's mid-code load as fixed
* devices (57), the feedback converter is the input stage, the restoring pair and one inverter
* (14), and the dummy the input stage with its gate loads (8): 155 in all, one input stage shared
* by the four.  Wire loads were added where the converter had none: nbias, gp, gn, vq, vp, vn
* (below).  Q's function and sizes are unchanged.
*
* Sizes and reasons (figures from scratch runs on the quad bench's deck of earlier versions of
* this file: ring, bias and four converters held at 700 or 400 MHz at tt, I and Q loaded as in
* the loop; except where a run of this version is named):
*   M1/M2 3/0.15: sigma(Vth) about 8 mV per device from the kit's figure; input capacitance
*         3.9 fF large-signal on each input (charge per cycle, tt 700 MHz, 1.0 V swing; run of an
*         earlier version of this file, not repeated).
*   XRb 0.35 x 126 um: 126.2 kohm, XRla/XRlb 0.35 x 21.8 um: 22.63 kohm (each resistor alone on
*         the kit at tt, 25 C, a DC sweep of 0.05-1.3 V across it with its body at 0 V: the same
*         to 7 digits over the sweep; scratch decks /tmp/conv/t/res.sp and res2.sp, 2026-12-20).
*         The earlier header gave 118 and 21 kohm.  At tt (.op, scratch deck /tmp/conv/t/op.sp,
*         2026-12-20): XRb carries 8.94 uA into Mb (nbias 0.672 V), Mt 48/1 units mirror it to
*         52.9 uA (the earlier header gave about 9 and about 70 uA), and na falls to 0.603 V with
*         the pair fully switched: a swing of 1.20 V (52.9 uA x 22.63 kohm); at balance na = nb =
*         1.203 V.  The load's time constant with na's capacitance was not measured here.
*   Mra/Mrb 0.84/3.4, Mka/Mkb 0.42/1.7: 0.6/2.4 and 0.42/1.2 saved 30 uW but widened the
*         duty spread from 0.65 % to 0.98 % (sigma, 12 seeds) and the delay spread from 5 to
*         7.7 ps (5-bit version); kept larger.
*   T DACs: the duty moves with 1/I of each edge's current, so the range is set by the ratio of
*         the largest to the smallest current (base + 63 units against base) and the step by the
*         base: base 14 units gave 24..68 % at tt 700 MHz with 0.31-0.33 % a code near mid-code;
*         base 22 (the version of 2026-12-20) traded that for finer steps, and fell short of the
*         spread at 400 MHz.  This version: base 22 on the pull-up DAC, 9 on the pull-down DAC,
*         Msn 24 (figures under "Figures, this version"): a lower base on the side whose current is
*         smallest at the far code widens that side's reach most, but the pull-up base sets the
*         duty at code 0 at ss, 704 MHz, where the slow edge collapses the output pulse: base 16
*         and 18 stopped I's clock at code 0 there, 20 gave 20.6 %, 22 gave 26.0 % (with Msn 22);
*         bases 10/5 and 12/7 stopped it too (scratch runs c5_ss700, c6_ss700, 2026-12-21).  On
*         the pull-down side Msn sets code 63 at ss, 704 MHz against the reach up at tt, 400 MHz:
*         Msn 22 gave 88.8 % there and 7.10 % up, Msn 24 78.6 % and 6.30 %, Msn 26 73.3 % and
*         5.65 % (6.2-6.4 % needed).  A lower base with a stronger mirror (Mrb 6, Msp 18 on Mgp
*         2; Mnb 3, Msn 37 on Mgn 2) kept the clock (38.2 % at code 0, ss, 704 MHz) but reached
*         only 4.4 % down at tt, 400 MHz: at larger currents the duty no longer follows 1/I
*         (docs/failures/d2s-trim-reach-spread.md).  The offset at mid-code does not scale with
*         the frequency, while a current ratio moves the duty about 1.8-1.9 times as much at
*         700 MHz as at 400 MHz, so no ratio centres both: this version leaves +1.08 % at 400 MHz
*         and +0.46 % at 704 MHz (tt).  Unit length 1 um (NMOS)
*         and 0.75 um (PMOS), four times the current of the 5-bit version's 4 um and 3 um units,
*         with diodes four times wider and the output mirrors at the same size: a code change
*         then settles with a time constant of about one cycle at 700 MHz (32 -> 16, duty within
*         0.05 % after 3 cycles) against about 3.5 cycles (5 ns) before (that figure is of an
*         earlier version: the settling of this one is under "Figures, this version").
*   Mi3 3.3/6.5 (NMOS 2.5 before): with 2.5 the delay trim's load slowed o3's falling edge more
*         than its rising one and the Q duty fell by 1.7 % over the delay trim's range; with 3.3,
*         0.2 % between codes 24 and 40 and 0.6 % from code 0 to 32.
*   Mi4 2 x 3/8: out edges about 115 ps rise / 89 ps fall (10-90 %) at tt.
*   dt unit 0.65/0.15 NMOS + 0.65/0.15 PMOS (0.42/0.15 before, 1.2-1.3 ps a code, -6.0/+5.5 deg
*         at tt, 400 MHz, short of 4 sigma of the spacing there, 7.2 deg): 1.70 ps a code at tt,
*         400 MHz (0.244 deg) and 1.64 ps at 700 MHz (0.415 deg, under 0.5 deg); the step grows
*         at ss and shrinks at ff with the o3 driver's strength, so one 6-bit range can't give
*         both 4 sigma at ff, 400 MHz and under 0.5 deg a code at ss, 700 MHz (figures under
*         "Figures, this version").
*   I's fixed load: Q's mid-code load, units of 0.65/0.15 (32 on, 31 off; tests/
*         test_converter_cells.py holds the two alike).  XMdi5n 0.42/0.15: the size of Q's bit-5
*         inverter NMOS, which holds Q's dtb5 low at mid-code; with it I's duty and delay at
*         mid-code equal Q's (figures below; this version: I 50.788 % against Q 50.787 % and
*         89.97 deg at tt, 400 MHz, 49.852 % against 49.840 % and 89.96 deg at 700 MHz); its
*         PMOS, off at mid-code, is left out (with it: the same to 0.002 %).
*   Feedback Mon/Mop 1.0/4.0: T's input size, so that pb carries the same gate load as in I and
*         Q (pa lacks Mda's 1.0/4.0 there); it drives fbclk, 3 fF of wire and qclk_div's
*         0.84/1.68 clock inverter (about 3 fF): fbclk edges 48 ps rise, 41 ps fall (10-90 %) at
*         tt, 700 MHz (figures below).
*   Dummy Mgan/Mgbn 0.84/0.15, Mgap/Mgbp 3.4/0.15: the restoring inverters' gates.  The
*         inverters' drain overlap, which in the others swings against na, is not there; the
*         four stages' crossings stay within 0.05 deg of 45 deg apart (figures below).
*
* Figures, trims, of the version of 2026-12-20 (scratch runs on the quad bench's deck of the
* version before that one: ring,
* bias and four full converters at 700 or 400 MHz, tt, I and Q loaded as in the loop; codes
* stepped in one transient, duty and spacing from the edges of I and Q over 4 cycles after 4 ns;
* code steps near mid-code are the mean over codes 28-36 (xt) and 24-40 (dt).  Not rerun with the
* wire loads added here, which moved the duty at mid-code by +0.1-0.26 %, below):
*   crossing trim xt (others at mid-code 32):
*     700 MHz: duty 51.56 % at code 32; 0.21 % a code near mid-code (50.71 % at 28, 52.38 % at
*              36); 47.52 % at 16, 54.86 % at 48; range 38.04 % (code 0) .. 59.57 % (code 63)
*     400 MHz: duty 51.74 % at code 32; 0.11 % a code near mid-code (51.29 % at 28, 52.16 % at
*              36); 49.75 % at 16, 53.47 % at 48; range 46.07 % (code 0) .. 55.90 % (code 63)
*     (a crossing code also moves I's rising edge, so the mean spacing moves with ixt: -0.2 deg a
*     code near mid-code at 700 MHz; the delay trim, searched last, takes that up)
*   delay trim dt (Q against I; others at mid-code):
*     700 MHz: spacing 90.0 deg at code 32; 0.33 deg (1.3 ps) a code near mid-code (87.47 deg at
*              24, 92.67 at 40); range 78.63 deg (code 0) .. 100.02 deg (code 63), -45/+39 ps;
*              Q's duty 51.70 % at 24, 51.51 % at 32, 51.48 % at 40, 52.11 % at 0, 51.47 % at 63
*     (run with the earlier crossing DAC base of 14 units; the delay loads are the same)
*     400 MHz: not simulated; the trim is a fixed load, so its step in picoseconds should stay
*              about 1.3 ps (0.19 deg a code, +/-6 deg over the range) - an estimate, not a run
*   After a code change the duty of I settled within 0.05 % in 3 cycles (32 -> 16, bench quad's
*   deck, tt 700 MHz, with the earlier DAC base of 14 units), but the detectors' drivers on that
*   deck still moved by several millivolts 4-8 ns after a change (bench quad's presets).
*
* Figures, the version of 2026-12-20 against the one before it (schematic; scratch runs of
* /tmp/conv/meas.py on
* snapshot /tmp/conv/snap3, 2026-12-20 18:35-18:58 UTC, run folders /tmp/conv/scratch/A_* (this
* version) and B_* (the version before, four qclk_d2s at mid-code, the dummy's output on 8 fF):
* qclk_bias, qclk_ring and the four converters as qclk_core wires them, qclk_div (N = 7) on
* fbclk with 3 fF of wire, I and Q each on 100 fF and a clkbuf_16 (benches/decks.py iq_loads),
* vctrl behind 1 kohm, trims at mid-code; trap, 5 ps maximum step, 12 ns to settle, then 114 ns
* measured; the converters on a supply of their own; the loop's lock points of README's bench
* loop table):
*   corner, vctrl    ring (MHz)       duty I (%)     duty Q (%)     I-to-Q (deg)   stages (deg)
*   tt b6 0.950 V  700.72 / 700.64  51.54 / 51.74  51.55 / 51.74  90.00 / 89.97  0.003 / 0.022
*   tt b2 0.931 V  399.97 / 400.14  51.75 / 51.85  51.75 / 51.86  90.00 / 89.97  0.004 / 0.031
*   ss b6 0.815 V  683.67 / 683.43  50.52 / 50.78  50.52 / 50.78  90.00 / 89.95  0.004 / 0.042
*   ff b4 1.022 V  728.41 / 728.29  53.18 / 53.30  53.19 / 53.30  90.00 / 89.95  0.007 / 0.044
*   (before / after; bK: band K; I-to-Q: the mean of the rising and the falling edges' spacing,
*   each within 0.01 deg of the mean; stages: the largest distance in deg of the eight differential
*   crossings of s1..s4 (rising and falling) from 45 deg apart.)  s1's differential crossing to I's
*   rising edge: 591.1 / 588.0 ps at tt, 700 MHz, and the same to 0.2 ps for s3 to Q (I and Q
*   alike, as before).  A run of this version without the added wire loads (snapshot
*   /tmp/conv/snap2, folder /tmp/conv/scratch/v_iA2, 57 ns measured) gave 51.54 % and 591.2 ps: the
*   wire loads of nbias, gp, gn, vq, vp and vn together, not separated, moved the duty at mid-code
*   by +0.20 % and the delay by -3.1 ps at tt, 700 MHz.
*   Supply of the four converters: 1.92 / 1.30 mA at tt, 700 MHz; 1.36 / 0.94 mA at 400 MHz;
*   1.68 / 1.13 mA at ss and 2.27 / 1.53 mA at ff, 700 MHz.
*   fbclk (10-90 %): 53 / 48 ps rise, 37 / 41 ps fall at tt; 69 / 54 and 49 / 56 ps at ss;
*   42 / 51 and 30 / 36 ps at ff; the divider divides by 7 in every run.
*   Cost of the same deck at the loop's 25 ps maximum step, 100 ns, tt, 700 MHz (rusage all;
*   both runs at once on a loaded machine, folders /tmp/conv/scratch/C_B_tt700, C_A_tt700):
*   Newton iterations 20427 / 19192 (-6.0 %) over 4353 / 4215 time points (4.69 / 4.55 a point);
*   transient time 51.1 / 28.1 s (-45 %), of it device load 38.8 / 20.8 s.  At the 5 ps step
*   (the runs above, tt, 700 MHz): 81457 / 79815 iterations over 25266 points each.
*
* Figures, this version, crossing trim (schematic; bench conv_spread with the codes set from the
* start, no mismatch: `SIGNOFF_IXT=K SIGNOFF_QXT=K signoff sim signoff/study/conv_scratch.toml
* conv_spread --corner C --at fout_mhz=F --out /tmp/hconv2/runs/c22n24_CF_xK` with F 400 or 700
* (the ring held within 0.1 % of 400 or 704 MHz), on snapshot /tmp/hconv2/snap_c22n24 (this
* file's devices; the configuration a scratch copy of signoff/study/qclk_study.toml with the bench
* entry added), 2026-12-21, started 03:13, ended 03:13-03:19 UTC; each run one code for I and Q
* together, duty over 6 whole cycles of I after the bench's hold; step: the mean of codes 28-36
* where run, else the mean over 0-63; reach: down and up from mid-code, each against 4 sigma of
* Q's duty in docs/tables/conv_spread.md (7.19 % at 400 MHz, 6.74 % at 704 MHz) plus one step,
* from the mid-code point; I's duty, Q's within 0.03 % of it in every run):
*              duty at  duty at code       step a code     down (%):      up (%):
*              32 (%)   0 .. 63 (%)        (%)             have / need    have / need
*   tt 400 MHz  51.08   45.38 ..  57.38  0.110 (28-36)   5.70 /  8.38    6.30 /  6.22
*   tt 704 MHz  50.46   37.85 ..  65.02  0.214 (28-36)  12.60 /  7.41   14.56 /  6.49
*   ss 400 MHz  49.78   40.95 ..  59.75  0.298 (0-63)    8.83 /  7.27    9.97 /  7.71
*   ss 704 MHz  48.92   25.82 ..  78.63  0.838 (0-63)   23.10 /  6.50   29.71 /  8.65
*   ff 400 MHz  52.12   48.35 ..  56.18  0.124 (0-63)    3.77 /  9.43    4.07 /  5.20
*   ff 704 MHz  52.42   44.88 ..  60.56  0.249 (0-63)    7.54 /  9.40    8.15 /  4.57
*   (tt 400 MHz: 50.64 % at 28, 51.51 % at 36; tt 704 MHz: 49.59 % at 28, 51.30 % at 36; ss,
*   704 MHz: 27.83 % at code 1, 29.55 % at 2.)  The clock runs at every code run, at every corner
*   and both frequencies; the lowest duty is 25.82 % (code 0, ss, 704 MHz) and the highest
*   78.63 % (code 63 there).  The step near mid-code at tt, 704 MHz is 0.214 % a code (under
*   0.3 %).  4 sigma of the spread plus one code is reached at tt, 704 MHz and at ss (both
*   frequencies) both ways, and up at tt, 400 MHz (6.30 % against 6.22 %); NOT reached down at
*   tt, 400 MHz (5.70 % against 8.38 %: 2.68 % short), at ff, 400 MHz (down 5.67 % short, up
*   1.14 % short; with the pull-up base of 16 it was 4.0 % and 0.61 % short) and down at ff,
*   704 MHz (1.87 % short; met with the base of 16).
*   The same bench and commands on snapshots with other sizes (folders /tmp/hconv2/runs/VARIANT_*,
*   2026-12-21 02:57-03:19 UTC): Mrb 16 (the version before): code 63 at ss, 704 MHz 88.49 %;
*   Mrb 18: I does not run at code 0 at ss, 704 MHz; Mrb 20: 20.62 %; Mrb 22, Msn 22: 26.04 % at
*   code 0 and 88.82 % at code 63 at ss, 704 MHz, at tt 400 MHz 45.49 / 51.32 / 58.42 % at codes
*   0 / 32 / 63 (down 5.83 % against 8.63 %, up 7.10 % against 5.99 %), at ff, 400 MHz 3.84 %
*   down and 4.58 % up; Mrb 22, Msn 26: 25.65 % at code 0, 73.32 % at 63 (ss, 704 MHz), at tt,
*   400 MHz 5.61 % down and 5.65 % up against 8.20 % and 6.39 %.
* Figures, the delay trim (of the version with the pull-up base of 16 and Msn 22; its devices are
* the same here, not rerun: scratch runs of /tmp/hconv/sweep.py on bench conv_spread's deck,
* snapshot /tmp/hconv/snap3, 2026-12-21 01:50-02:16 UTC, folders /tmp/hconv/scratch/c4_*; codes
* stepped in one transient, each held 8 cycles; the I-to-Q spacing at codes 0 and 63 less its
* value at 32, and the step near 32): tt 400 MHz -8.55 / +7.88 deg, 0.244 deg (1.70 ps) a code;
* tt 704 MHz -14.95 / +13.07, 0.415 deg (1.64 ps); ss 400 MHz -11.31 / +10.41, 0.318 deg
* (2.21 ps); ss 704 MHz -18.59 / +14.99, 0.473 deg (1.87 ps); ff 400 MHz -6.49 / +6.03, 0.186 deg
* (1.29 ps); ff 704 MHz -11.56 / +10.49, 0.327 deg (1.29 ps).  Against 4 sigma of the spacing
* (7.15 deg at 400 MHz, 10.58 deg at 704 MHz) plus one code: reached at tt and at ss, not at ff
* (400 MHz: -6.49 / +6.03 against 7.34 deg; 704 MHz: +10.49 against 10.91 deg).  At ss, 704 MHz
* the delay trim also moved Q's duty: 48.39 % at code 0, 49.20 % at 63, against 48.00 % at 32.
*   Both trims act in picoseconds and are weakest where the edges are fastest against the period
*   (ff, 400 MHz) and strongest where they are slowest (ss, 700 MHz), a ratio of about 2.3 in
*   the crossing trim's step between ff, 400 MHz and ss, 400 MHz alone; a 6-bit binary range can't
*   give 4 sigma at the one and a clock at every code and a fine step at the other.  A DAC
*   reference that tracks the ring's current (and so the period) would take most of that ratio
*   out; it needs a bias port that the converters do not have.
*   Of the version with the pull-up base of 16 and Msn 22, not rerun here: settling after a
*   code change (duty within 0.05 % of its value over the last 4 cycles, from
*   the cycle named, the first after the change counted 1; bench quad's search steps from 32):
*   tt 400 MHz: 32 -> 16 from cycle 4 (3 for Q), 16 -> 24 from 3, 24 -> 20 from 3, 32 -> 28 from
*   3, 28 -> 36 from 2, 63 -> 32 from 5; tt 704 MHz: 32 -> 16 from 3 (4 for Q), 16 -> 24 from 2,
*   24 -> 20 from 3, 20 -> 32 and 28 -> 36 from 4; ss 400 MHz: 3-4; ff 704 MHz: 4-5; a step to
*   code 0 or 63 had not settled after 8 cycles.  The slow part follows nbias: a code change moves
*   the gate charge of the DAC units on nbias (-7 mV after 32 -> 0, back by about 5 mV over 6
*   cycles, in the version before at tt, 704 MHz: /tmp/hconv/scratch/base_tt700), which also
*   biases the input stage's tail; it recovers through Mb's 1/gm against the node's gate load
*   (about 100 um^2 of gate: an estimate).  A delay-trim
*   change settles in the first cycle (Q's duty from cycle 1-2).  The version before: 63 -> 32
*   still 0.1 % away after 7 cycles at tt, 400 MHz (/tmp/hconv/scratch/base_tt400, 10 ps step).
*   Of the version with the pull-up base of 16 and Msn 22: supply of the four converters at
*   bench ring's 700 MHz operating point (its op700_id2s_ua,
*   tt; `signoff sim signoff/qclk.toml ring --corner tt` on snapshot /tmp/hconv/snap4, folder
*   /tmp/hconv/runs/ring_tt, ended 2026-12-21 02:45 UTC): 1148.9 uA, against 1079.5 uA in a run of
*   the same bench with the version before (folder /tmp/hcost/runs/base_ring_tt, a snapshot whose
*   qclk_d2s.spice is the version before; its other files not compared).  That run met
*   every row of bench ring at tt: range_low 212.93 MHz, range_high 1613.8 MHz, band_overlap
*   66.43 %, supply_sensitivity 0.1244 %/%, bias_start 0.244 us.
*   Bench quad with the version with the pull-up base of 16 and Msn 22 (`signoff sim
*   signoff/study/qclk_study.toml quad --corner tt --at fout_mhz=400 --samples 0`,
*   snapshot /tmp/hconv/snap4 with the committed benches, folder /tmp/hconv/runs/quad_tt400,
*   ended 2026-12-21 02:54 UTC; no mismatch): duty 50.75 % (I) and 50.76 % (Q) and quadrature
*   error 0.04 deg before trim; codes ixt 25, qxt 26, qdt 30, cal_fail 0; after trim duty
*   49.75 % and 50.02 %, quadrature error 0.41 deg.  Not run under mismatch or at 700 MHz, ss or
*   ff.  Neither bench ring nor bench quad has run with this version's sizes.
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um
* (contacted diffusion 0.29 um long); parallel fingers by mult (mismatch area) and m (current).
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal): na, nb, pa, pb, o2 10 um,
* o3 15 um, out 20 um; nbias 15 um in the input stage (XRb, Mb, Mt) and 45 um more along the
* DACs (Mrb, Mru*, Mrq); gp, gn and vq about 40 um each (the 85-unit DACs' drains or gates and
* their mirrors); vp and vn about 10 um (Msp, Msn to the starved inverter).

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

.subckt qclk_d2s_bk nbias pa pb xt0 xt1 xt2 xt3 xt4 xt5 o3 out vdd vss
XMgp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMrb gp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=22 m=22
XMru0 ru0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrs0 gp xt0 ru0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMru1 ru1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMrs1 gp xt1 ru1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMru2 ru2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMrs2 gp xt2 ru2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMru3 ru3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMrs3 gp xt3 ru3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMru4 ru4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMrs4 gp xt4 ru4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMru5 ru5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMrs5 gp xt5 ru5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMsp vp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XMgq vq vq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMrq vq nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMnb gn vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=9 m=9
XMnu0 nu0 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMns0 gn xt0 nu0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnu1 nu1 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMns1 gn xt1 nu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMnu2 nu2 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMns2 gn xt2 nu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMnu3 nu3 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMns3 gn xt3 nu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMnu4 nu4 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMns4 gn xt4 nu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMnu5 nu5 vq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMns5 gn xt5 nu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
XMgn gn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMsn vn gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=24 m=24
XMtin o2 pb vn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtip o2 pb vp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdan pad pa vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdap pad pa vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMi3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMi4n out o3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMi4p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
Cwo2 o2 vss 1f
Cwo3 o3 vss 1.5f
Cwout out vss 2f
Cwnbias nbias vss 4.5f
Cwgp gp vss 4f
Cwgn gn vss 4f
Cwvq vq vss 4f
Cwvp vp vss 1f
Cwvn vn vss 1f
.ends qclk_d2s_bk

.subckt qclk_d2s inp inn xt0 xt1 xt2 xt3 xt4 xt5 dt0 dt1 dt2 dt3 dt4 dt5 out vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
Xrs na nb pa pb vdd vss qclk_d2s_rs
Xbk nbias pa pb xt0 xt1 xt2 xt3 xt4 xt5 o3 out vdd vss qclk_d2s_bk
XMdn0 dl0 dt0 o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMdp0 dl0 dtb0 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMdi0n dtb0 dt0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi0p dtb0 dt0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn1 dl1 dt1 o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=2 m=2
XMdp1 dl1 dtb1 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=2 m=2
XMdi1n dtb1 dt1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi1p dtb1 dt1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn2 dl2 dt2 o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=4 m=4
XMdp2 dl2 dtb2 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=4 m=4
XMdi2n dtb2 dt2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi2p dtb2 dt2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn3 dl3 dt3 o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=8 m=8
XMdp3 dl3 dtb3 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=8 m=8
XMdi3n dtb3 dt3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi3p dtb3 dt3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn4 dl4 dt4 o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=16 m=16
XMdp4 dl4 dtb4 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=16 m=16
XMdi4n dtb4 dt4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi4p dtb4 dt4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdn5 dl5 dt5 o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=32 m=32
XMdp5 dl5 dtb5 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=32 m=32
XMdi5n dtb5 dt5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdi5p dtb5 dt5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends qclk_d2s

.subckt qclk_d2s_i inp inn xt0 xt1 xt2 xt3 xt4 xt5 out vdd vss
Xin inp inn na nb nbias vdd vss qclk_d2s_in
Xrs na nb pa pb vdd vss qclk_d2s_rs
Xbk nbias pa pb xt0 xt1 xt2 xt3 xt4 xt5 o3 out vdd vss qclk_d2s_bk
XMdnon dlon vdd o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=32 m=32
XMdpon dlon dtb5 o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=32 m=32
XMdi5n dtb5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdnoff dloff vss o3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=31 m=31
XMdpoff dloff vdd o3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=31 m=31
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
