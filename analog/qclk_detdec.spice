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
* Topology: chopb = not chop (inverter); s0b = nand(en, chopb), s1b = nand(en, chop).  (The nor
* gates that made s0 and s1 for the quadrature detector's input nands, and the inverters that
* made s0b and s1b from them, went with those nands: 12 MOS against 16.)
*
* Sizes and reasons: static levels only (they change only when the logic steps chop or det_en,
* after which the detectors' RC low-passes take a few hundred ns to settle), so small devices:
* nands NMOS 0.84 in series, PMOS 0.84.  s0b and s1b each drive the gates of one divider end in
* each duty detector (NMOS 4 + PMOS 16 um, two of them: about 40 um of gate, 60 fF with the
* routes); chopb, NMOS 1.1 / PMOS 2, drives the duty detectors' transmission gates (about 16 um of
* gate) and one gate of s0b's nand: with these devices they settle within a few nanoseconds (an
* estimate from the load and the devices' drive, not simulated on its own), against the
* hundreds of nanoseconds that the detectors' low-passes take.
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal): s0b and s1b run to the two
* duty detectors (about 80 um each), chopb to them (about 80 um).
.subckt qclk_detdec en chop s0b s1b chopb vdd vss
XMicn chopb chop vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMicp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* s0b = nand(en, chopb), s1b = nand(en, chop): the duty detectors' divider ends
XMs0p1 s0b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs0p2 s0b chopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs0n1 s0b chopb s0x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs0n2 s0x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1p1 s1b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1p2 s1b chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1n1 s1b chop s1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1n2 s1x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cws0b s0b vss 8f
Cws1b s1b vss 8f
Cwchopb chopb vss 8f
.ends qclk_detdec
