* qclk_detdec: the detectors' enable and chop decode for the two duty detectors of the output
* path (qclk_ddet on I and on Q); the quadrature detector (qclk_qdet) takes det_en and chop itself
*
* Ports: en    the detectors' enable (the core's det_en, from the logic: high during the output
*              calibration only; static CMOS level)
*        chop  chop (the core's chop, from the logic's det_chop; static CMOS level)
*        s0b   not (en and not chop): low while the duty detectors' dividers run from ea
*        s1b   not (en and chop): low while they run from eb (qclk_ddet's header)
*        chopb not chop, for the duty detectors' exchange at the comparator
*        vdd vss
*        With en low, s0b = s1b = 1: both ends of each duty detector's divider are at vss and it
*        draws no current (see the detectors' headers).
*
* Topology: enb = not en, chopb = not chop (inverters); s0 = nor(enb, chop), s1 = nor(enb, chopb)
* (inner nodes); s0b = not s0, s1b = not s1.  At chop's rise s0b rises two stages after chop
* (nor, inverter) and s1b falls three stages after it (chopb, nor, inverter), so ea stops
* before eb starts; at chop's fall ea starts two stages after chop, before eb stops at three.  A
* decode of two nands (s0b = nand(en, chopb), s1b = nand(en, chop), 12 MOS), in which eb starts
* one stage after chop's rise and ea stops at two, moved the duty detectors' chop-dependent
* balance at ss, 700 MHz by -0.03 % (bench det; docs/failures/detdec-nand-order.md).
*
* Sizes and reasons: static levels only (they change only when the logic steps chop or det_en,
* after which the detectors' RC low-passes take a few hundred ns to settle), so near-minimum
* devices: inverters NMOS 0.42 / PMOS 0.42 (enb, chopb) and 0.42 / 0.84 (s0b, s1b), nors NMOS
* 0.42 and PMOS stack 0.84 + 0.84.  s0b and s1b each drive the gates of one divider end in each
* duty detector (NMOS 4 + PMOS 16 um, two of them: about 40 um of gate, 60 fF with the routes),
* chopb the duty detectors' transmission gates (about 16 um of gate): with these devices they
* settle within a few nanoseconds (an estimate from the load and the devices' drive, not
* simulated on its own), against the hundreds of nanoseconds that the detectors' low-passes take.
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal): s0b and s1b run to the two
* duty detectors (about 80 um each), chopb to them (about 80 um), s0, s1 and enb inside the block
* (5-10 um).
.subckt qclk_detdec en chop s0b s1b chopb vdd vss
XMien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMicn chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMicp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0n1 s0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0n2 s0 chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0p1 s0x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs0p2 s0 chop s0x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1n1 s1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1n2 s1 chopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1p1 s1x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1p2 s1 chopb s1x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s0b = not s0, s1b = not s1: the duty detectors' divider ends
XMi0n s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi0p s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cws0 s0 vss 1f
Cws1 s1 vss 1f
Cws0b s0b vss 8f
Cws1b s1b vss 8f
Cwchopb chopb vss 8f
Cwenb enb vss 0.5f
.ends qclk_detdec
