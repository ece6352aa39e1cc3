* qclk_detdec: the detectors' enable and chop decode, one for the three detectors of the output
* path (qclk_ddet on I, qclk_ddet on Q, qclk_qdet)
*
* Ports: en    the detectors' enable (the core's det_en, from the logic: high during the output
*              calibration only; static CMOS level)
*        chop  chop (the core's chop, from the logic's det_chop; static CMOS level)
*        s0    en and not chop: the detectors read their inputs directly
*        s1    en and chop: the detectors read them exchanged (qclk_qdet) or inverted (qclk_ddet)
*        chopb not chop, for qclk_qdet's output exchange (its transmission gates take chop and
*              chopb)
*        vdd vss
*        With en low, s0 = s1 = 0: every gate of the three detectors is static and they draw
*        leakage only (see their headers).
*
* Topology: enb = not en, chopb = not chop (inverters); s0 = nor(enb, chop), s1 = nor(enb,
* chopb).  Until this block, each detector carried this decode itself (12 MOS in each of the
* three); one decode serves all three with the same functions.
*
* Sizes and reasons: static levels only (they change only when the logic steps chop or det_en,
* then the detectors' RC low-passes take 330-370 ns to settle), so near-minimum devices:
* inverters NMOS 0.42 / PMOS 0.42, nor NMOS 0.42 and PMOS stack 0.84 + 0.84 (as the decode each
* detector had).  s0 drives about 19 um of gate (an input nand of 2 + 1.15 um in each qclk_ddet,
* two of 4 + 2.3 um in qclk_qdet), s1 about 23 um (in each qclk_ddet also gb's 1 + 1 um), chopb
* 4 um (qclk_qdet's transmission gates), besides their routes: with the nor's 0.84 um PMOS stack
* s0 and s1 settle within about a nanosecond (an estimate from the load and the devices' drive,
* not simulated on its own), against the 330-370 ns that the detectors' RC low-passes take.
*
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal): s0 and s1 run to the three
* detectors (about 80 um each), chopb to qclk_qdet (about 30 um), enb inside the block (5 um).
.subckt qclk_detdec en chop s0 s1 chopb vdd vss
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
Cws0 s0 vss 8f
Cws1 s1 vss 8f
Cwchopb chopb vss 3f
Cwenb enb vss 0.5f
.ends qclk_detdec
