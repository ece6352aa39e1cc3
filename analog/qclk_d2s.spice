* qclk_d2s: differential-to-single-ended converter of the output path (I, Q, feedback, dummy)
*
* Ports: inp inn   ring stage output pair (symmetric-load swing from vdd down to about vctrl)
*        xt0..xt4  crossing (duty) trim, 5-bit binary, LSB first; mid-code 16 (xt4 = 1) is centre;
*                  a higher code raises the duty cycle of out
*        dt0..dt4  delay trim, 5-bit binary, LSB first; mid-code 16 is centre; a higher code adds delay
*        out       full CMOS clock, in phase with inp - inn (high while inp > inn)
*        vdd vss
*
* Topology (after J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.1.1
* and Figure 4-17, differential-to-single-ended converter; the figure itself is not in the text
* held here, so the circuit below is this design's, in the same spirit: a source-coupled pair of
* the ring's kind with PMOS diode loads, whose two currents are mirrored onto one output node,
* then CMOS inverters):
*   M1/M2   NMOS source-coupled pair, gates on inp/inn, tail Mt (mirrored from a local reference).
*   M3/M4   diode-connected PMOS loads on na/nb: both input devices see the same low-impedance
*           drain node, so the input capacitance is small and equal on both inputs.
*   M5      mirrors the inp-side current (na) onto x as pull-up.
*   M6->M7->M8  mirror the inn-side current (nb) through an NMOS diode onto x as pull-down.
*           x swings nearly rail to rail; four inverters (Mi1..Mi4) square it and drive the load.
*   Bias    XRb (res_high_po, about 118 kohm) into diode Mb: about 9.5 uA at tt; the tail is 4x.
*   xt      binary current sinks (1, 2, 4, 8, 16 units of about 0.33 uA, Mxi*, switched by NMOS
*           Mxs* on xt) on na add pull-up current at x; a fixed sink of 23 units on nb (Mxif, Mxsf
*           always on) adds pull-down.  16 of the 23 units balance the mid-code; the 7 more
*           cancel the extra mirror delay of the pull-down path (x falling later than rising),
*           which set the mid-code duty 1.9 % high at tt 700 MHz without them.
*   dt      binary NMOS switches (1..16 x 0.5/0.15, Mdg*) on o3 (the input of the last inverter),
*           each connecting its own drain diffusion and channel as a load; a higher code adds load.
*
* Sizes and reasons (scratch sizing runs in this design's run folder, bench d2s with a
* differential sine of the ring's swing behind 300 ohm, 700 and 400 MHz; clkbuf_16 + 100 fF load):
*   M1/M2 2/0.15: input capacitance about 1.2-2.4 fF small-signal (ac at 100 MHz, tt) over the
*           states of the pair; L minimum for speed; area 0.3 um^2 sets the offset (see below).
*   Mt 32 x 1/1 (38 uA at tt): with M3..M8 at 2/0.15 and 1/0.15 this gives x slews of about
*           6 V/ns; a larger tail buys delay for power (the four converters share a 2.5 mW budget).
*   M3..M6 2/0.15, M7/M8 1/0.15: ratio 1:1 mirrors; the smallest that carry 40 uA with the
*           diode nodes at 0.8-1.0 V (pair and tail stay saturated at the crossing).
*   Mb 8 x 1/1 with XRb: 1.2 uA per 1/1 unit; trim units 0.42/2 give about 0.33 uA.
*   xt unit: 0.27 % of duty per step at tt 700 MHz (0.16 % at 400 MHz; the trim acts as a time
*           shift of about 1.9 ps per edge per step).
*   Mi1 0.5/1.0, Mi2 1/2.5, Mi3 2.5/6.5, Mi4 2 x 3/8: fan-out about 3 per stage up to the 125 fF
*           load (100 fF wire, 7.4 fF clkbuf_16 input, detectors); edges about 105 ps rise and 87 ps
*           fall at tt.
*   dt unit 0.5/0.15: 0.68 ps per step at tt 700 MHz, -11.0/+10.1 ps range.
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um
* (contacted diffusion 0.29 um long); parallel fingers by mult/m.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal; x, o3 and out 10-20 um).
* First version: corners and the trim curves are being characterised; figures above are tt.
.subckt qclk_d2s inp inn xt0 xt1 xt2 xt3 xt4 dt0 dt1 dt2 dt3 dt4 out vdd vss
XRb vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=126
XMb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XMt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XM1 na inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 nb inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 na na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 x na vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 nc nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 x nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxs0 na xt0 xs0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxi0 xs0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxs1 na xt1 xs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMxi1 xs1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMxs2 na xt2 xs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMxi2 xs2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMxs3 na xt3 xs3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMxi3 xs3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
XMxs4 na xt4 xs4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMxi4 xs4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
XMxsf nb vdd xsf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=23 m=23
XMxif xsf nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=23 m=23
XMi1n o1 x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p o1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMi3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMi3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMi4n out o3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMi4p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XMdg0n dl0 dt0 o3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdg1n dl1 dt1 o3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XMdg2n dl2 dt2 o3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
XMdg3n dl3 dt3 o3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
XMdg4n dl4 dt4 o3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
Cwx x vss 1f
Cwo1 o1 vss 0.5f
Cwo2 o2 vss 1f
Cwo3 o3 vss 1.5f
Cwout out vss 2f
Cwna na vss 0.5f
Cwnb nb vss 0.5f
.ends qclk_d2s
