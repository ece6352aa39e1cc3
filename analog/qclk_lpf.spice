* qclk_lpf: passive second-order loop filter with a hold preset.
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.6.1 (Figure 4-15:
* R1 in series with C1 gives the zero, C2 in shunt gives the higher-order roll-off).
*
* hold's fall does not kick vctrl: there is no switch on vctrl. The preset reaches only C1's
* plate nc1, through MNP2, and vctrl follows it through R1; MNP2's charge goes onto the 24.4 pF
* at nc1 and is cancelled by a dummy (MDP2: drain = source = nc1, gate on holdb from an inverter
* inside the filter, MIP / MIN). MNP2 is 12 um wide and the divider's resistors are l = 14.68
* and 14.61 um, so that the preset's approach is as fast as the earlier filter's, which had a
* second pass device (MNP1) from the tap to vctrl whose gate charge kicked vctrl when hold fell
* (docs/failures/loop-hold-release-kick.md, cause and fix; "before this change" below is that
* earlier filter). 6 MOS. Figures under Hold preset, Release of hold and Preset, approach and
* leakage. (The resistors and capacitors were checked against the kit at their own bias and at
* the signed-off corners before that change, which left R1, C1 and C2 as they were; figures
* under Topology.)
*
* Ports: vctrl hold vdd vss
*   vctrl: the pump output and the ring bias's control input. The filter returns to vdd, because
*          the ring's control voltage is referenced to vdd (analog/CONVENTIONS.md).
*   hold:  CMOS level from the logic. High: the C1 plate is pulled to the preset (about
*          vdd/2 = vdd - 0.9 V at tt), and vctrl follows it through R1, for the band search.
*          Low: the preset network is disconnected and the filter is left alone. It drives the
*          gates of MNF, MPK, MNP2 and the holdb inverter.
*
* Topology:
*   XR1  vctrl - nc1   res_high_po_1p41, l = 33.5 um: R1 = 7.99 kohm at tt (kit: 230.3 ohm per um
*        of length plus 278 ohm of heads for the 1.41 um variant, a scratch run at tt, not kept).
*        To change R1: l = (R1 - 278) / 230.3 um. Checked against the kit (schematic; .op of the
*        resistor alone with 10 mV across it at 0.5 V, vdd - 0.9 V and vdd - 0.6 V, a scratch
*        run of 2026-12-20 18:20 UTC, not kept): 7.985 kohm at tt 25 C at all three (the kit's
*        model has no voltage dependence); res high +12.9 % and res low -14.0 % at 25 C; at the
*        signed-off corners 9.44 kohm at ss (res high, 105 C: +18.2 %) and 6.73 kohm at ff (res
*        low, -20 C: -15.7 %).
*   XC1  nc1 - vdd     cap_mim_m3_1, unit 20 x 20 um, m = 30 units: C1 = 24.4 pF (one unit is
*        (20 + 0.15)^2 um^2 x 2 fF/um^2 = 0.812 pF in the kit model at cap nominal, +12.6 % at
*        cap high and -11.8 % at cap low). To change C1: m = C1 / 0.812 pF. Checked (schematic,
*        .ac at 1 MHz of the capacitors alone at 0.9 V, a scratch run of 2026-12-20 20:06 UTC,
*        not kept): one unit 0.812 pF and C1 24.36 pF at tt; C1 27.42 pF at ss (cap high)
*        and 21.48 pF at ff (cap low), the same at 25 C (the kit's model has no temperature
*        dependence).
*   XC2  vctrl - vdd   cap_mim_m3_1, unit 10 x 10 um, m = 5 units: C2 = 1.03 pF (0.206 pF a unit;
*        the same runs: 1.030 pF at tt, 1.170 pF at ss, 0.900 pF at ff).
*        To change C2: m = C2 / 0.206 pF.
*   MIM terminals: c0 is the top plate (capm, contacted from met4 through via3), c1 the bottom
*   plate (met3), as in the Magic extraction rule of the kit's tech file (device
*   sky130_fd_pr__cap_mim_m3_1 *mimcap *m3). The bottom plates, which carry the larger parasitic
*   to substrate, are on vdd; the top plates are on vctrl and nc1.
*   The kit's `mult` parameter does not make parallel copies (it only scales the mismatch
*   term); parallel units are ngspice `m`, and `mult` is given the same value so that a
*   mismatch run sees the area of all the units.
*   Values: from the loop model's scan of R1, C1, C2 and the pump code (qclk_model/filter_scan.py,
*   table docs/tables/filter_scan.md; model, on the example parameters of tests/cases, whose
*   delays, gains and filter corners are those bench model measured at tt, ss and ff). The
*   earlier filter (R1 7.69 kohm, C1 52.0 pF, C2 3.30 pF, zero at 0.40 MHz) met the bandwidth
*   and phase margin rows, but its zero's tail (R1 C1 = 400 ns) set the settling of a 1.25 ns
*   phase step: 191 reference cycles to 5 ps in the slowest band and corner, so each closed-loop
*   run of bench loop was about 2.5-3.2 us long. The scan keeps 10 % inside the bandwidth rows
*   (1.1-4.5 MHz) and a phase margin of at least 54 deg in every band, ratio and corner, and
*   ranks by the worst settling. R1 8.0 kohm, C1 24.4 pF (30 units), C2 1.03 pF (5 units) at
*   pump code 3 gives 2.81-4.15 MHz, >= 55.0 deg and 98 cycles (the earlier filter on the same
*   parameters: 2.49-3.93 MHz, >= 55.8 deg, 191 cycles). It was taken over the scan's fastest
*   (R1 7.0 kohm, 30 and 4 units, code 4: 87 cycles at 4.48 MHz, on the 10 % spare) to keep the
*   pump table's code 3 at every ratio with room under the 5 MHz row, and over 28 and 4 units
*   (96 cycles, 54.4 deg) for the phase margin. C1/C2 = 24 keeps the phase peak broad.
*   Zero at 1/(2 pi R1 C1) = 0.82 MHz; pole at (C1 + C2)/(2 pi R1 C1 C2) = 20 MHz, about 19 MHz
*   with the 35-50 fF of wire and the pump's and bias's input on vctrl.

* Hold preset (mid-rail; no static current while hold is low):
*   vdd - XRT (res_high_po_1p41, l = 14.68 um, 3.66 kohm) - tap - XRB (l = 14.61 um, 3.64 kohm) -
*   foot - MNF - vss. Rt / (Rb + MNF's 0.20 kohm) = 0.953 at tt, as in the divider of two 16 um
*   resistors (3.96 kohm) before this change, so the preset at tt is unchanged (0.9216 V, was
*   0.9217 V); Thevenin source 1.87 kohm at tt (was 2.02). (.op of the filter with hold high,
*   scratch probe deck, same runs as Release of hold: Rt 3.655, Rb 3.639 and MNF 0.196 kohm at
*   tt; from vdd 240 uA at tt, 192 uA at ss, 300 uA at ff, against 222, 178 and 277 uA before.
*   The 16 um resistors alone, before: 3.959 kohm at tt, 4.673 kohm at ss, 3.341 kohm at ff.)
*   MNF (nfet_01v8 4/0.15, gate hold) closes the divider only while hold is high; while hold is
*   low it carries none.
*   MNP2 (nfet_01v8_lvt 12/0.15, two fingers of 6 um with the nc1 diffusion between them, gate
*   hold) connects the tap to the C1 plate nc1, so that C1 is charged directly and not through
*   R1 (R1 C1 = 195 ns alone would take too long); C2, and vctrl, follow through R1 (R1 C2 =
*   8.2 ns). There is no switch on vctrl: the gate charge of a pass device there went onto the
*   1.08 pF at vctrl when hold fell. A transmission gate of standard devices does not conduct at
*   mid-rail here: the pfet_01v8 threshold is about 1 V and the nfet_01v8 with 0.9 V of
*   source-body bias is close to 0.9 V; the LVT NMOS has about 0.2 V of overdrive left at ss,
*   1.71 V. Width: alone, MNP2 also carries C2's charge, and from above the preset it works near
*   threshold, most at ss. From vctrl = nc1 = 0.3 V (approach deck below, tt and ss with res and
*   cap nominal) vctrl came within 10 mV of the preset after 0.253 / 0.289 us with 8 um and the
*   16 um divider, 0.243 / 0.269 us with 12 um, 0.238 / 0.259 us with 16 um, and 0.227 /
*   0.253 us with 12 um and the divider at 0.92 of its length (the filter before this change:
*   0.231 / 0.251 us): 12 um with the shorter divider restores the time with less gate charge
*   and diffusion on nc1 than 16 um, for 8 % more current while hold is high.
*   MDP2 (nfet_01v8_lvt 7.5/0.15, drain = source = nc1, gate holdb; two fingers of 3.75 um, all
*   three diffusions on nc1): charge-cancelling dummy. When hold falls, MNP2's gate overlap
*   couples hold's swing into nc1 and its channel charge splits between nc1 and the tap; holdb's
*   rise puts the opposite charge into nc1 through both of MDP2's overlaps and its channel. A
*   dummy of half the width assumes an even split of the channel charge, but nc1 (24.4 pF) is a
*   much lower impedance than the tap (1.9 kohm), so it takes more than half. Kick deck (below),
*   vctrl 59 ns after the fall, over tt, ss, ff and the preset at about 0.5 V, mid-rail and
*   1.2 V: an 8 um pass device with a 4 um dummy left -0.145 to -0.001 mV, with 5 um -0.066 to
*   +0.041 mV; a 12 um one with 7 um -0.131 to +0.049 mV and with 7.5 um -0.090 to +0.075 mV.
*   7.5 um (0.625 of MNP2) gives the smallest worst case.
*   MIP / MIN (pfet_01v8 2/0.15, nfet_01v8 1.02/0.15): the inverter that makes holdb from hold,
*   beside the dummy. It drives MDP2's gate (about 15 fF with the overlaps, estimated) so the dummy
*   follows MNP2 within about 0.1 ns: 0.1 ns after a 20 ps fall (ff, preset at 0.53 V) nc1 stood
*   0.23 mV below where it was with an inverter of 1/0.5 um, 0.11 mV with 2/1 um and 0.10 mV with
*   4/2 um; vctrl, behind R1, moved by less than 0.01 mV with each. MIN was 1.00 um, exactly on
*   the kit's model-bin edge at W = 1 um, where the sign-off's ngspice takes the bin above (W 1-3
*   um); 1.02 um lies 2 % inside that bin (tests/test_bins.py). The figures of this header were
*   simulated with 1.00 um and were not re-run for the 2 % width (bench loop after it:
*   docs/failures/kit-bin-edges.md).
*   MPK (pfet_01v8 0.84/0.15, gate hold) parks the tap at vdd while hold is low, so that MNP2 sees
*   Vgs = -nc1 <= -0.5 V and stays deeply off; with the footer off the divider carries no current.
*
* Release of hold (schematic; scratch decks, ngspice, 2026-12-20 20:24-22:38 UTC, on the corner
* files (header.spice, cells.spice with this filter in place of the one in it) that `signoff
* sim` wrote at tt, ss and ff from a snapshot of the working tree of 20:23 UTC; signoff's tt, ss
* 1.71 V 105 C, ff 1.89 V -20 C; the filter before this change in the same decks for
* comparison; decks and run folders not kept):
*   Kick deck: qclk_lpf with qclk_cp idle (code 3, up and dn low) and qclk_bias (band 6) on
*   vctrl and 6 fF of wire, hold falling from vdd to 0 in 20 ps from the .op.
*   Preset settled (0.922, 0.880, 0.965 V at tt, ss, ff): vctrl moved by at most +0.059, +0.057
*   and +0.049 mV in the 60 ns after the fall (before: -4.85, -3.87, -6.52 mV at 20 ps, and
*   -0.42, -0.34, -0.56 mV at 59 ns); nc1 ends +0.06, +0.06, +0.05 mV from where it was, after a
*   dip of -0.32, -0.26, -0.42 mV that lasts about 0.1 ns (MNP2 releases during the fall, the
*   dummy after the inverter).
*   Preset at the ends of the control range (divider resistors of the scratch copy set so that
*   the preset, and with it MNP2's charge, is that of 0.50 / 0.48 / 0.53 V and of 1.20 / 1.15 /
*   1.26 V at tt / ss / ff, with about the same Thevenin source): vctrl within -0.090 to
*   +0.075 mV at every corner (before: down to -8.3, -6.4 and -11.0 mV at the low end); the dip
*   on nc1 reaches -0.72 mV for about 0.1 ns at ff, 0.53 V.
*   Longer falls (tt, preset settled): +0.036 mV with 200 ps and -0.013 to +0.030 mV with 1 ns
*   (before: -5.17 and -4.97 mV).
*   Bench loop, 700 MHz (`signoff sim signoff/qclk.toml loop --corner tt|ff --at fout_mhz=700`,
*   snapshot of the working tree of 20:46 UTC, runs of 20:46-21:42 UTC; the same snapshot with
*   the filter before this change, 21:45-22:41 UTC; run folders not kept): step_err_pct
*   12.97 % at tt and 14.67 % at ff (before: 16.04 and 18.46 %); static offset 30.2 and
*   -29.9 ps (30.2, -28.6), power 3.51 and 3.87 mW (the same).
*   locked 0 at tt (offset movement 10.46 ps; before: 1, 8.11 ps) and 0 at ff (17.43 ps; before:
*   0, 13.55 ps): in all four runs the transistors' offset still moves in the window's first
*   cycles (docs/failures/loop-window-tail.md), and the two filters' records agree within
*   1.0 ps at 95 % of the tt edges from 0.8 us on (docs/failures/loop-hold-release-kick.md).
*   First-edge deck of bench loop (benches/loop.py closed_loop_deck, 700 MHz, 15 ns, the
*   reference placed as the bench places it; vctrl and nc1 set by .ic to the bench's own preset,
*   tt band 6 at 0.9500 V, ss band 6 at 0.7983 V, ff band 3 at 0.9657 V): vctrl stood +0.039,
*   +0.034 and +0.037 mV from the preset just before the first feedback edge and within -0.003
*   to +0.040 mV before it throughout (before: -1.844, -2.821 and -1.874 mV, after -4.70, -4.18
*   and -6.53 mV at 20 ps); nc1 +0.061, +0.057, +0.049 mV (before: -0.338, -0.255, -0.497 mV);
*   up and dn stayed low until the first edges.
*
* Preset, approach and leakage (scratch decks of qclk_lpf alone, not kept, the same corner files and
* dates, and the same with the kit's res and cap nominal at the ss and ff fet corners, as the
* figures before this change were made; the filter before this change in the same decks in
* brackets):
*   preset 0.9216 / 0.8800 / 0.9646 V at tt / ss / ff (0.9217 / 0.8797 / 0.9649); with res and
*   cap nominal 0.8837 V at ss and 0.9614 V at ff (0.8831, 0.9620).
*   Approach: .op with hold low and vctrl = nc1 = 0.3 V by .ic, hold rising in 20 ps; vctrl is
*   within 10 mV of the preset, and stays there, 0.227 us after the rise at tt, 0.253 us at ss and
*   0.218 us at ff with res and cap nominal (0.231, 0.251, 0.224 us), 0.315 and 0.167 us at
*   signoff's ss and ff (0.315, 0.171). From 0.5 V: 0.208 / 0.230 / 0.200 us (0.209 / 0.227 /
*   0.205); from 1.2 V: 0.222 / 0.311 / 0.178 us (0.227 / 0.310 / 0.181). nc1 arrives 9-12 ns
*   before vctrl.
*   Bench model's measurement (qclk_decks/blockparams.py hold_preset on the same files): 0.9216 V
*   and 124 ns at tt, 0.8800 V and 206 ns at ss, 0.9646 V and 73 ns at ff (127, 207, 75 ns). Its
*   deck starts with `uic`, from which vctrl starts near 2.07 V rather than at 0.3 V, so its time
*   constant is the approach from above.
*   Leakage into vctrl while hold is low (.op, vctrl forced at 0.5 V, vdd - 0.9 V, vdd - 0.6 V):
*   1.5 / 2.7 / 3.6 pA at tt, 33.9 / 34.9 / 35.8 pA at ss 105 C, 1.5 / 3.0 / 3.9 pA at ff (1.0 /
*   1.8 / 2.4, 39.0 / 39.6 / 40.2, 1.0 / 2.0 / 2.6 pA): the dummy's diffusions add about 1 pA at
*   25 C and below; at 105 C, where the leakage is largest, the folded MNP2 and the missing MNP1
*   take away more than the dummy adds. 36 pA on 24.4 pF is a drift of 1.5 mV/ms.
*   |Z(vctrl)| (hold low; R1, C1 and C2 are unchanged, not re-run): 63.1 kohm at 100 kHz,
*   9.9 kohm at 1 MHz, 7.9 kohm at 3 MHz, 6.9 kohm at 10 MHz, 1.49 kohm at 100 MHz at tt.
*
* Operating point and gm/ID (tt, from the tables)
*   Command: the filter part of python3 studies/oppoint.py, run as a scratch copy with MDP2 in place
*   of MNP1 in its device list (2026-12-20 22:37 UTC, on the working tree's snapshot of 20:46 UTC;
*   the copy is not kept, and studies/oppoint.py now lists MDP2): qclk_lpf with hold high, .op
*   (nothing loads vctrl at DC, so the preset has settled: vctrl = nc1 = tap = 0.9216 V), and the
*   first point of the preset from vctrl = nc1 held at either end of the control range (0.5 V and
*   vdd - 0.6 V = 1.2 V, by .ic). Table: docs/tables/gmid_tt.md (|VDS| = 0.9 V, VSB = 0).
*   MNP2 12/0.15 (lvt), settled: triode with VDS = 0 and no current, as a pass device should be;
*     VGS 0.878 V over a threshold of 0.674 V (raised by 0.92 V of source-body bias): 0.20 V of
*     overdrive at tt; on resistance x W 3.38 kohm um, 0.28 kohm, small beside the divider's
*     1.87 kohm.
*   MNP2 at the start from 0.5 V: triode, 215 uA (17.9 uA/um, |VDS| 17 mV, on resistance x W
*     0.98 kohm um): the divider sets the pull.
*   MNP2 at the start from 1.2 V: saturated near threshold (VGS 0.75 V with the tap lifted to
*     1.05 V): gm/ID 18.7 /V, 5.6 uA/um (67 uA), at the top row (gm/ID = 18, 6.2 uA/um) of
*     docs/tables/gmid_tt.md, nfet_01v8_lvt L = 0.15 um: weak inversion. From above, the pull
*     starts on the pass device rather than on the divider; at tt it costs no time (0.222 us from
*     1.2 V against 0.227 us from 0.3 V, approach deck above), at ss with res and cap nominal
*     0.06 us (0.311 against 0.253 us; before this change 0.310 against 0.251 us).
*   MDP2 7.5/0.15 (lvt) while hold is high: gate (holdb) at 0 below drain and source at nc1, off;
*     while hold is low its gate is at vdd and its channel is on, with no current (drain =
*     source).
*   MNF 4/0.15 (hold high): triode, 39 mV at 240 uA (60 uA/um, on resistance x W 0.68 kohm um):
*     a footer switch. MPK 0.84/0.15 (gate hold, high): off (VSG 0), 23 pA.
*
* Junction areas: every diffusion is contacted and 0.29 um long: a single finger of width W has
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29). MNP2 and MDP2 are two fingers each, and a diffusion
* between two fingers counts once: MNP2 (fingers of 6 um) has its nc1 diffusion between them
* (ad = 0.29 x 6, pd = 2 (6 + 0.29)) and its two tap diffusions outside (as = 0.29 x 12,
* ps = 4 (6 + 0.29)); MDP2 (fingers of 3.75 um) has all three of its diffusions on nc1,
* 3 x 0.29 x 3.75 = 3.26 um^2 and 3 x 2 (3.75 + 0.29) = 24.2 um, split evenly between ad and as.
* Wire loads are estimates (0.1 fF per um of first metal), named Cw*.

.subckt qclk_lpf vctrl hold vdd vss
* loop filter: R1 in series with C1, and C2, from vctrl to vdd (c0 = top plate, c1 = bottom plate on vdd)
XR1 vctrl nc1 vss sky130_fd_pr__res_high_po_1p41 l=33.5
XC1 nc1 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=30 m=30
XC2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=5 m=5
* preset divider for hold: vdd - Rtop - tap - Rbot - foot - NMOS footer (hold) - vss
XRT vdd tap vss sky130_fd_pr__res_high_po_1p41 l=14.68
XRB tap foot vss sky130_fd_pr__res_high_po_1p41 l=14.61
XMNF foot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap parked at vdd while hold is low, so the pass device sees Vgs <= -0.5 V
XMPK tap hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* LVT NMOS pass device from the tap to the C1 plate only (no switch on vctrl): 2 fingers of 6 um,
* the nc1 diffusion between them
XMNP2 nc1 hold tap vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=1.74 as=3.48 pd=12.58 ps=25.16
* its charge-cancelling dummy on nc1 (drain = source = nc1, gate on holdb): 2 fingers of 3.75 um,
* all three diffusions on nc1, split between ad and as
XMDP2 nc1 holdb nc1 vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 ad=1.631 as=1.631 pd=12.12 ps=12.12
* holdb, hold's complement, for the dummy's gate
XMIP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
* estimated wire loads (0.1 fF per um of first metal)
Cwvctrl vctrl vss 10f
* vctrl: 100 um from the pump to the filter and on to the bias
Cwnc1 nc1 vss 10f
* nc1: 100 um across the C1 array
Cwholdb holdb vss 2f
* holdb: 20 um from the inverter to the dummy's gate
.ends qclk_lpf
