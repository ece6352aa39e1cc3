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
*   the control range. (With the present qclk_d2s load: 85.7 uA a stage at 700 MHz; below.)
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 benches/oppoint.py (from the repository root). The ring bench's circuit
*   (qclk_bias, qclk_ring, a qclk_d2s at mid-code trims on every stage output), band 5, vctrl =
*   0.819 V: 699.7 MHz in the script's 30-cycle transient. With the present converters 700 MHz
*   needs 0.819 V; vctrl = 0.857 V gives 662 MHz (same command with --vctrl 0.857). Figures are
*   stage 1's at the ring's balance point (.op: both outputs at 1.074 V), the tightest point of
*   the cycle for the tail. Tables: docs/tables/gmid_tt.md (|VDS| = 0.9 V, VSB = 0).
*   pair 4/0.3 (lvt): gm/ID 12.3 /V, 10.0 uA/um (40 uA each): docs/tables/gmid_tt.md,
*           nfet_01v8_lvt L = 0.3 um, the gm/ID = 12 row (10.4 uA/um at this gm/ID there):
*           saturated (VDS 0.74 V, vdsat 0.13 V). Moderate inversion for gain: gm/gds 57, and
*           the stage gain at the balance point, gm(pair) / (gm + gds of the loads + gds of the
*           pair), is 3.85 (a four-stage ring needs 2). Speed is not the limit here: the row's
*           fT is about 10 GHz against a stage delay of 179 ps at 700 MHz.
*   tail 16/0.3: gm/ID 14.5 /V, 5.0 uA/um (80 uA): docs/tables/gmid_tt.md, nfet_01v8 L = 0.3 um,
*           the gm/ID = 15 row (6.0 uA/um there at VSB = 0): chosen for headroom. vdsat 0.106 V
*           (the row's 0.102 V) against VDS 0.333 V at the balance point (0.23 V to spare;
*           0.33-0.64 V over the running cycle, whose mean tail current is 85.6 uA). The cost of
*           weak-to-moderate inversion: for its current the tail's gm, and so its noise current
*           and its current's sensitivity to a threshold offset, are about twice those of a tail
*           at the gm/ID = 8 row; gm/gds 42 at this VDS (the row's 71 is at 0.9 V).
*   load diode 4/0.15 (Xml1, Xml3): gm/ID 13.6 /V, 1.36 uA/um (5.4 uA): docs/tables/gmid_tt.md,
*           pfet_01v8 L = 0.15 um, the gm/ID = 15 row (1.4 uA/um): near weak inversion at the
*           balance point, where the biased device carries 86 % of the side's current (the vbp
*           buffer's 10 % wider diode, qclk_bias), so the diode adds little conductance there;
*           saturated (|VDS| 0.73 V, vdsat 0.10 V).
*   load biased 4/0.15 (Xml2, Xml4): gm/ID 7.9 /V, 8.6 uA/um (34.5 uA): docs/tables/gmid_tt.md,
*           pfet_01v8 L = 0.15 um, the gm/ID = 8 row (9.7 uA/um): saturated (|VDS| 0.72 V, vdsat
*           0.21 V). gm/gds 7.7 (the row's 8.6): the short PMOS's low output resistance, the
*           largest conductance on the output node after the diode's gm, is the price of the
*           threshold reason above.
*   Running (same transient): s1p from 0.880 to 1.687 V; ring 343 uA (85.7 uA a stage).
*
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
