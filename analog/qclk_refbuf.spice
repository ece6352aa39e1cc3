* qclk_refbuf (first version; header to be completed)

.subckt qclk_refbuf refin ref vdd vss
XMN1 rb1 refin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 rb1 refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 ref rb1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 ref rb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* estimated wire loads (0.1 fF per um of first metal)
Cwref ref vss 3f
* ref: 30 um to the PFD input
.ends qclk_refbuf
