* qclk_lpf (first version; header to be completed)

.subckt qclk_lpf vctrl hold vdd vss
* loop filter: R1 in series with C1, and C2, from vctrl to vdd (c0 = top plate, c1 = bottom plate on vdd)
XR1 vctrl nc1 vss sky130_fd_pr__res_high_po_1p41 l=24.85
XC1 nc1 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=49
XC2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=15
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
