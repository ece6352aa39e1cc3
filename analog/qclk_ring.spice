* qclk_ring: four-stage differential ring oscillator of symmetric-load cells (first version).
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, sections 3.2, 3.3.1-3.3.4.
*
* qclk_stage inp inn outp outn vbn vbp vdd vss
*   NMOS source-coupled pair (inp drives outn, inn drives outp), NMOS tail at vbn; each output has
*   a symmetric load: a diode-connected PMOS in parallel with an equal PMOS whose gate is vbp.
* qclk_ring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
*   stage K+1 is driven by stage K; stage 1 by stage 4 crossed (the one twist). sK = stage K's output.
*
* Sizes (first cut, section 3.3.1 ratios): tail 2 x 2 um, pair 2 um each (pair sum = tail),
* loads 2 um each (load sum 8 um = 2 x tail). Tail and pair at L = 0.3 um (twice minimum, for
* flicker noise); the loads are at L = 0.15 um: the kit's pfet_01v8 threshold is 0.54 V at
* 0.15 um but 0.88 V at 0.3 um (tt, 25 C, scratch run ring/s1 pch.sp), which would leave no swing
* over the control range. Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) per finger.
* Wire loads are estimates (about 0.1 fF per um of first metal) and go when the ring is drawn.

.subckt qclk_stage inp inn outp outn vbn vbp vdd vss
Xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire: about 40 um of first metal on each output: 4 fF
Cwoutp outp vss 4f
Cwoutn outn vss 4f
Cwtail tail vss 1f
.ends qclk_stage

.subckt qclk_ring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
* stage 1 is driven by stage 4 crossed: the ring's one twist
Xs1 s4n s4p s1p s1n vbn vbp vdd vss qclk_stage
Xs2 s1p s1n s2p s2n vbn vbp vdd vss qclk_stage
Xs3 s2p s2n s3p s3n vbn vbp vdd vss qclk_stage
Xs4 s3p s3n s4p s4n vbn vbp vdd vss qclk_stage
.ends qclk_ring
