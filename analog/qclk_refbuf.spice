* qclk_refbuf: reference input buffer.
*
* Ports: refin ref vdd vss
*   refin: the 100 MHz reference from outside the IP (through a source impedance, with edges of
*          50-300 ps).
*   ref:   CMOS clock, same polarity, for qclk_pfd (and the logic's clock).
*
* Topology: two static inverters in a chain, MN1/MP1 (0.84/1.68) then MN2/MP2 (1.68/3.36), all
*   L = 0.15 um. The first stage is small so that refin sees a light load (about 3 fF of gate);
*   the second is 2 times larger and gives ref edges of about 20 ps. PMOS are 2 times the NMOS
*   as in the FO4 table (docs/tables/inverter_fo4.md). A Schmitt trigger was not needed: with a
*   300 ps edge behind 300 ohm the delay grows by only about 45 ps at tt and the output edge
*   stays under 30 ps (figures below); only the rising edge of ref is used by the PFD.
*
* Figures (scratch bench pfdcp/rbtb.py, source PULSE behind the named resistor with 50 fF of pad
* and wire at refin, ref loaded by qclk_pfd; delay at vdd/2, input to output):
*   tt 1.8 V 25 C:   50 ps edge / 200 ohm: rise 59 ps, fall 67 ps; 100 ps / 500 ohm: 73, 83 ps;
*                    300 ps / 300 ohm: 105, 124 ps; ref 20-80 % rise 18-23 ps.
*   ss 1.71 V 105 C: 75, 80 ps; 91, 96 ps; 134, 138 ps; output duty 50.05 %.
*   ff 1.89 V -20 C: 48, 58 ps; 58, 71 ps; 78, 104 ps; output duty 50.1-50.3 %.
*   Supply current at 100 MHz (scratch bench pfdcp/power.py): 2.8 uA at tt (5 uW).
*
* Junction areas: every MOS finger has ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (contacted
* diffusion 0.29 um long). Wire loads are estimates (0.1 fF per um of first metal), named Cw*.

.subckt qclk_refbuf refin ref vdd vss
XMN1 rb1 refin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 rb1 refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 ref rb1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 ref rb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* estimated wire loads (0.1 fF per um of first metal)
Cwref ref vss 3f
* ref: 30 um to the PFD input
.ends qclk_refbuf
