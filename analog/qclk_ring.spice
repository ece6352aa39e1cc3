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
*   loads   4 devices of 2 x 2.2/0.15 each (W = 2.2 lies inside a bin of the sign-off's models
*           and of the kit's finer tables, whose edge at 2 um the loads' 2/0.15 fingers sat on). L is the kit minimum: the pfet_01v8 threshold is 0.54 V
*           at L = 0.15 but 0.72 V at 0.18, 0.83 V at 0.25 and 0.88 V at 0.30 (tt, 25 C, |Vds| =
*           1.8 V; scratch device table, ring run folder, pch.sp and pl.sp); with 0.88 V the loads
*           would carry nothing over most of the control range (vctrl up to vdd - 0.6 V). Width:
*           the swing at 700 MHz tt is about 0.8 V (0.9-1.7 V) at about 80 uA a stage.
*   pair    2 x 2/0.3 each, nfet_01v8_lvt. L = 0.3 (twice minimum, for flicker noise). The lvt
*           pair (threshold 0.47 V against 0.59 V) lifts the common-source node by about 0.1 V,
*           keeping the tail in saturation at the crossing: the supply sensitivity at constant
*           bias fell from 0.20 to 0.12 %/% at 625 MHz tt (scratch runs t_lvt, t_wide, t_wl).
*   tail    16 fingers of 3.3/0.9 (52.8/0.9 um), for flicker noise: the ring's frequency follows
*           its tails' current, so each tail's drain current noise relative to its current is
*           what the ring's phase noise sees of it. The flicker table (docs/tables/flicker_tt.md,
*           make flicker-table; 150 uA, drain at 0.25 V): 208 ppb/rtHz at 1 MHz for 16 x 1.1/0.3
*           (the tail before), 130 for 2.2/0.6, 99.5 for 3.3/0.9, 84 for 4.4/1.2, 71 for
*           6.6/1.8: at a given current the kit's flicker falls with L, not with W (2.2/0.9, a
*           third less W, gives the same 99.4), so W/L stays that of 1.1/0.3 (3.67 a finger) to
*           keep vdsat (0.137 V against 0.131) and the headroom at the crossing; 0.9 is where
*           the gain flattens against the gate area (9 times 1.1/0.3's) and the layout's width
*           (layout/qclk_ring.py draws the tail in four rows). The output conductance falls with
*           L as well (gds/I 0.35 /V against 0.53 at 0.25 V, 0.14 against 0.27 at 0.45 V): the
*           ring alone moves less with the supply (qclk_bias, Supply compensation, for what that
*           does to the replica's share). The finger is the bias's unit: qclk_bias builds its
*           replica's tail and its vbp buffer's tail of the same 3.3/0.9 finger, so that each
*           ring-to-replica current ratio is a count of identical fingers, at one model bin.
*           Bins: W 3.3 lies 10 % above the edge at 3 um (the sign-off's models and the kit's
*           finer tables), L 0.9 10 % below the edge at 1 um (docs/failures/kit-bin-edges.md).
*           The width is about twice section 3.3.1's ratio (pair sum = tail, load sum = 2 x
*           tail, all minimum length): a wider tail has a lower saturation voltage at the larger
*           swings (lower vctrl), which lowered the supply sensitivity at 1.2-1.4 GHz tt from
*           0.35 to 0.19 %/% (16 um against 8, fingers of 2/0.3, before the layout).
*   Ring currents (tt, 700 MHz on the extracted ring): about 185 uA a stage at the balance
*   point, about twice the schematic's at the same frequency, since the layout's wiring nearly
*   doubles each output's capacitance (Operating point, below; docs/tables/ring_extracted.md).
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 studies/oppoint.py --band 7 --vctrl 0.787 (from the repository root,
*   2026-12-23 10:38 UTC): the ring bench's circuit (qclk_bias, qclk_ring, the four converters
*   at mid-code trims) in band 7 at vctrl = 0.787 V, where bench model's tuning puts the
*   extracted ring at 700 MHz at tt (its run of 2026-12-23 10:29 UTC). The script simulates the
*   schematic, which holds no wiring: its DC operating point is the extracted ring's (the
*   extraction adds capacitance only), its transient is not (the schematic runs at 1344 MHz
*   there). Figures are stage 1's at the ring's balance point (.op: both outputs at 1.013 V),
*   the tightest point of the cycle for the tail. Tables: docs/tables/gmid_tt.md (|VDS| = 0.9
*   V, VSB = 0) and docs/tables/flicker_tt.md (the tail).
*   pair 4/0.3 (lvt): gm/ID 8.1 /V, 23.0 uA/um (92.2 uA each): nfet_01v8_lvt L = 0.3 um, the
*           gm/ID = 8 row (24.2 uA/um at this gm/ID there, fT 15.1 GHz): saturated (VDS
*           0.80 V, vdsat 0.18 V). Moderate inversion for gain: gm/gds 48, and the stage gain at
*           the balance point, gm(pair) / (gm + gds of the loads + gds of the pair), is 3.01 (a
*           four-stage ring needs more than 2). Speed is not the limit: fT 15.1 GHz against a
*           stage delay of 179 ps at 700 MHz.
*   tail 52.8/0.9: gm/ID 10.9 /V, 3.49 uA/um (184 uA): nfet_01v8 (no gm/ID table at L = 0.9;
*           the flicker table's row at 150 uA, 0.25 V: vdsat 0.137 V, gds/I 0.35 /V): saturated,
*           vdsat 0.150 V against VDS 0.207 V at the balance point (0.057 V to spare; the
*           tail's |VDS| - vdsat runs from 0.26 to 0.45 V over the schematic's running cycle).
*           The extracted ring's wiring costs headroom here: at 700 MHz the tail carries more
*           current than the schematic's would (184 uA against 149 uA with the tail of 1.1/0.3
*           in two rows, whose ring ran 700 MHz at a higher vctrl). gm/gds 16.7 at this VDS:
*           the tail's output conductance is what moves the ring with the supply (qclk_bias,
*           Supply compensation).
*   load diode 4.4/0.15 (Xml1, Xml3): gm/ID 11.4 /V, 3.1 uA/um (13.6 uA): pfet_01v8 L = 0.15 um,
*           the gm/ID = 12 row (3.5 uA/um): at the balance point the biased device carries
*           85 % of the side's current (the vbp buffer's wider diode, qclk_bias), so the diode
*           adds little conductance there; saturated (|VDS| 0.79 V, vdsat 0.14 V).
*   load biased 4.4/0.15 (Xml2, Xml4): gm/ID 5.6 /V, 17.9 uA/um (78.6 uA): pfet_01v8 L = 0.15
*           um, the gm/ID = 5 row (20.2 uA/um): saturated (|VDS| 0.78 V, vdsat 0.29 V); gm/gds
*           7.4: the short PMOS's low output resistance, the largest conductance on the output
*           node after the diode's gm, is the price of the threshold reason above.
*
* Junction areas: each finger of width W has ad = as = 0.29*W um^2 and pd = ps = 2*(W+0.29) um
* (a contacted diffusion 0.29 um long on each side); parallel fingers by mult = m.
* Drawn: layout/qclk_ring.py draws this netlist (its sizes read from the lines below), and every
* bench that holds the ring simulates the extraction of that layout (capacitance only, signoff's
* Magic extraction; signoff/qclk.toml's layout key), so the schematic carries no wire loads:
* each output net has about 16.0 fF of wiring in the extraction (the eight within 0.05 fF;
* docs/tables/ring_extracted.md).

.subckt qclk_stage inp inn outp outn vbn vbp vdd vss
Xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.9 mult=16 m=16 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xml1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xml2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xml3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xml4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends qclk_stage

.subckt qclk_ring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
* stage 1 is driven by stage 4 crossed: the ring's one twist
Xs1 s4n s4p s1p s1n vbn vbp vdd vss qclk_stage
Xs2 s1p s1n s2p s2n vbn vbp vdd vss qclk_stage
Xs3 s2p s2n s3p s3n vbn vbp vdd vss qclk_stage
Xs4 s3p s3n s4p s4n vbn vbp vdd vss qclk_stage
.ends qclk_ring
