* qclk_ring: four-stage differential ring oscillator of symmetric-load cells.
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, sections 3.2 and
* 3.3.1-3.3.4 (differential buffer stage with symmetric loads).
*
* qclk_stage inp inn outp outn vbn vbp vdd vss
*   Xm1/Xm2  NMOS source-coupled pair: inp drives outn, inn drives outp (the stage inverts).
*   Xmt      NMOS tail, gate vbn (set by qclk_bias's replica feedback).
*   Xml1-4   symmetric load on each output: a diode-connected PMOS (Xml1, Xml3) in parallel with
*            an equal PMOS whose gate is vbp (Xml2, Xml4); the swing runs from vdd down to about
*            the voltage at which the diode and the biased device together carry the tail current.
* qclk_ring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
*   stage K+1 is driven by stage K's output sK; stage 1 by s4 crossed (inp = s4n, inn = s4p),
*   the ring's one twist: four inversions and the twist give the odd count that oscillates.
*   Each output also drives one qclk_d2s (I on s1, feedback on s2, Q on s3, dummy on s4).
*
* Sizes (um) and reasons:
*   loads   4 devices of 2 x 2/0.15 each. L is the kit minimum: the pfet_01v8 threshold is 0.54 V
*           at L = 0.15 but 0.72 V at 0.18, 0.83 V at 0.25 and 0.88 V at 0.30 (tt, 25 C, |Vds| =
*           1.8 V; scratch device table, ring run folder, pch.sp and pl.sp); with 0.88 V the loads
*           would carry nothing over most of the control range (vctrl up to vdd - 0.6 V). Width:
*           the swing at 700 MHz tt is about 0.8 V (0.9-1.7 V) at about 80 uA a stage.
*   pair    2 x 2/0.3 each, nfet_01v8_lvt. L = 0.3 (twice minimum, for flicker noise). The lvt
*           pair (threshold 0.47 V against 0.59 V) lifts the common-source node by about 0.1 V,
*           keeping the tail in saturation at the crossing: the supply sensitivity at constant
*           bias fell from 0.20 to 0.12 %/% at 625 MHz tt (scratch runs t_lvt, t_wide, t_wl).
*   tail    8 x 2/0.3 = 16 um. Twice the width of section 3.3.1's ratio (pair sum = tail, load sum =
*           2 x tail, all minimum length): the wider tail has a lower saturation voltage at the
*           larger swings (lower vctrl), which lowered the supply sensitivity at 1.2-1.4 GHz tt
*           from 0.35 to 0.19 %/%; L = 0.3 (twice minimum) for flicker noise; longer (0.6) raised
*           the supply sensitivity (0.25 %/% against 0.20, its saturation voltage is higher).
*   Ring currents (bench ring, tt): about 80 uA a stage at 700 MHz, 18-300 uA over all bands and
*   the control range.
* Junction areas: each finger of width W has ad = as = 0.29*W um^2 and pd = ps = 2*(W+0.29) um
* (a contacted diffusion 0.29 um long on each side); parallel fingers by mult = m.
* Wire loads (estimates until the ring is drawn, about 0.1 fF per um of first metal): each output
* about 40 um (to the next stage's pair and the tap to its qclk_d2s): Cwoutp, Cwoutn 4 fF; the
* tail node 1 fF.

.subckt qclk_stage inp inn outp outn vbn vbp vdd vss
Xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xml4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
