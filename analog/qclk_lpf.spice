* qclk_lpf: passive second-order loop filter with a hold preset.
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.6.1 (Figure 4-15:
* R1 in series with C1 gives the zero, C2 in shunt gives the higher-order roll-off).
*
* Ports: vctrl hold vdd vss
*   vctrl: the pump output and the ring bias's control input. The filter returns to vdd, because
*          the ring's control voltage is referenced to vdd (analog/CONVENTIONS.md).
*   hold:  CMOS level from the logic. High: vctrl and the C1 plate are pulled to the preset
*          (about vdd/2 = vdd - 0.9 V at tt) for the band search. Low: the preset network is
*          disconnected and the filter is left alone.
*
* Topology:
*   XR1  vctrl - nc1   res_high_po_1p41, l = 32.2 um: R1 = 7.69 kohm at tt (kit: 230.3 ohm per um
*        of length plus 278 ohm of heads for the 1.41 um variant, scratch run pfdcp/t3, tt).
*        To change R1: l = (R1 - 278) / 230.3 um. res corners: about +14 % (high), -15 % (low).
*   XC1  nc1 - vdd     cap_mim_m3_1, unit 20 x 20 um, m = 64 units: C1 = 52.0 pF (one unit is
*        (20 + 0.15)^2 um^2 x 2 fF/um^2 = 0.812 pF in the kit model at cap nominal, +/- 11 % at
*        cap high/low). To change C1: m = C1 / 0.812 pF.
*   XC2  vctrl - vdd   cap_mim_m3_1, unit 10 x 10 um, m = 16 units: C2 = 3.30 pF (0.206 pF a unit).
*        To change C2: m = C2 / 0.206 pF.
*   MIM terminals: c0 is the top plate (capm, contacted from met4 through via3), c1 the bottom
*   plate (met3), as in the Magic extraction rule of the kit's tech file (device
*   sky130_fd_pr__cap_mim_m3_1 *mimcap *m3). The bottom plates, which carry the larger parasitic
*   to substrate, are on vdd; the top plates are on vctrl and nc1.
*   The kit's `mult` parameter does not make parallel copies (it only scales the mismatch
*   term); parallel units are ngspice `m`, and `mult` is given the same value so that a
*   mismatch run sees the area of all the units.
*   Values: the loop design note (docs/loop-design.md) asks R1 = 7.7 kohm, C1 = 51.6 pF,
*   C2 = 3.4 pF for the ring's measured gain (0.9-1.0 GHz/V at 700 MHz, 0.6 GHz/V at 400 MHz, tt)
*   with the pump at 10 uA: about 2.4-2.6 MHz of bandwidth and 62 deg of phase margin; C2 is
*   0.1 pF short of it for the wire, pump and bias input on vctrl.
*   Zero at 1/(2 pi R1 C1) = 0.40 MHz; pole at (C1 + C2)/(2 pi R1 C1 C2) = 6.7 MHz.
*
* Hold preset (mid-rail; no static current while hold is low):
*   vdd - XRT (res_high_po_1p41, l = 16 um, 3.96 kohm) - tap - XRB (same) - foot - MNF - vss.
*   MNF (nfet_01v8 4/0.15, gate hold) closes the divider only while hold is high: 220 uA at tt
*   while hold is high, none while it is low. Thevenin source of about 2 kohm.
*   MNP1 / MNP2 (nfet_01v8_lvt 8/0.15, gate hold) connect the tap to vctrl and to the C1 plate nc1,
*   so that C1 is charged directly and not through R1 (R1 C1 = 240 ns alone would take too
*   long). A transmission gate of standard devices does not conduct at mid-rail here: the
*   pfet_01v8 threshold is about 1 V and the nfet_01v8 with 0.9 V of source-body bias is close
*   to 0.9 V; the LVT NMOS has about 0.2 V of overdrive left at ss, 1.71 V.
*   MPK (pfet_01v8 0.84/0.15, gate hold) parks the tap at vdd while hold is low, so that the pass
*   devices see Vgs = -vctrl <= -0.5 V and stay deeply off; with the footer off the divider
*   carries no current.
*
* Figures (scratch bench pfdcp/lpftb.py, ngspice, corner as named):
*   preset 0.922 V at tt (vdd - 0.878), 0.884 V at ss 1.71 V (vdd - 0.826), 0.965 V at ff 1.89 V
*   (vdd - 0.925); from vctrl = nc1 = 0.3 V it is within 10 mV of the preset 0.87 us after hold
*   rises at tt, 1.13 us at ss (res and cap high), 0.53 us at ff. Supply current while hold is
*   high: 221 uA at tt, 202 uA at ss, 276 uA at ff; while hold is low: leakage only.
*   |Z(vctrl)| at tt: 37.5 kohm at 100 kHz, 6.6 kohm at 1 MHz, 5.4 kohm at 3 MHz, 3.8 kohm at
*   10 MHz, 0.51 kohm at 100 MHz.
*   hold low: leakage into vctrl 1.0 pA (vctrl 0.5 V) and 2.4 pA (1.2 V) at tt, 39-40 pA at ss
*   105 C; with 43 pF that is a drift under 1e-3 mV/us (0.9 mV/ms) at ss.
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 benches/oppoint.py (from the repository root): qclk_lpf with hold high,
*   .op (nothing loads vctrl at DC, so the preset has settled: vctrl = nc1 = tap = 0.922 V), and
*   the first point of the preset from vctrl = nc1 held at either end of the control range
*   (0.5 V and vdd - 0.6 V = 1.2 V, by .ic). Table: docs/tables/gmid_tt.md (|VDS| = 0.9 V,
*   VSB = 0).
*   MNP1, MNP2 8/0.15 (lvt), settled: triode with VDS = 0 and no current, as a pass device
*     should be; VGS 0.878 V over a threshold of 0.674 V (raised by 0.92 V of source-body bias):
*     0.20 V of overdrive at tt; on resistance x W 3.39 kohm um, 0.42 kohm each, small beside
*     the divider's 2 kohm.
*   MNP1, MNP2 at the start from 0.5 V: triode, 100 uA each (12.6 uA/um, |VDS| 12 mV, on
*     resistance x W 0.97 kohm um): the divider sets the pull.
*   MNP1, MNP2 at the start from 1.2 V: saturated near threshold (VGS 0.74 V with the tap lifted
*     to 1.06 V): gm/ID 19.6 /V, 4.3 uA/um (34 uA each), above the top row (gm/ID = 18,
*     6.2 uA/um) of docs/tables/gmid_tt.md, nfet_01v8_lvt L = 0.15 um: weak inversion. From
*     above, the pull starts on the pass devices rather than on the divider; it costs no time
*     at tt: in a scratch run (sizing/lpfset.sp: three qclk_lpf with hold high, no pump and no
*     bias input, tt) vctrl came within 10 mV of the preset in 0.50 us from 0.3 V, 0.45 us from
*     0.5 V and 0.49 us from 1.2 V.
*   MNF 4/0.15 (hold high): triode, 36 mV at 222 uA (55 uA/um, on resistance x W 0.68 kohm um):
*     a footer switch. MPK 0.84/0.15 (gate hold, high): off (VSG 0), 23 pA.
*
* Junction areas: every MOS finger has ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (contacted
* diffusion 0.29 um long). Wire loads are estimates (0.1 fF per um of first metal), named Cw*.

.subckt qclk_lpf vctrl hold vdd vss
* loop filter: R1 in series with C1, and C2, from vctrl to vdd (c0 = top plate, c1 = bottom plate on vdd)
XR1 vctrl nc1 vss sky130_fd_pr__res_high_po_1p41 l=32.2
XC1 nc1 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=64 m=64
XC2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=16 m=16
* preset divider for hold: vdd - Rtop - tap - Rbot - foot - NMOS footer (hold) - vss
XRT vdd tap vss sky130_fd_pr__res_high_po_1p41 l=16
XRB tap foot vss sky130_fd_pr__res_high_po_1p41 l=16
XMNF foot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap parked at vdd while hold is low, so the pass devices see Vgs <= -0.5 V
XMPK tap hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* LVT NMOS pass devices from the tap to vctrl and to the C1 plate
XMNP1 vctrl hold tap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNP2 nc1 hold tap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* estimated wire loads (0.1 fF per um of first metal)
Cwvctrl vctrl vss 10f
* vctrl: 100 um from the pump to the filter and on to the bias
Cwnc1 nc1 vss 10f
* nc1: 100 um across the C1 array
.ends qclk_lpf
