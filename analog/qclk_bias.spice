* qclk_bias: self-biased replica-feedback bias of the ring, with control-voltage buffering,
* band legs, enable and start-up. J. G. Maneatis, Precise Delay Generation Using Coupled
* Oscillators, section 3.3.5 (Figures 3-5 to 3-8) and section 4.2.1 (Figure 4-10).
*
* Changed (this version), for the flicker noise that set the jitter estimate (Noise, below):
* every tail finger is the ring tail's new finger, nfet_01v8 3.3/0.9 (was 1.1/0.3); the replica
* and the amplifier eight times wider (the replica 48 + 16, 32, 64 units with its loads and
* resistors, was 6 + 2, 4, 8; the amplifier's pair 8 x 1.1/0.15), the amplifier's mirror 16 x
* 2.2/1.2 (was 2 x 2.2/0.55), the vbp buffer twice as wide (16 tail fingers, was 8); the band
* legs' transmission gates 16 x 2.2/0.15 for the legs' larger gates; XCvbn 24 MIM units (was 3)
* for the loop's stability; the supply leak Xfrx 16 x (0.35 x 400), twice the eighth-scaled
* leak, for the longer tails' lower output conductance (Supply compensation).
*
* Ports: vctrl  control voltage, referenced to vdd (the loop filter returns to vdd); lower vctrl
*               gives a higher frequency; it drives one PMOS gate only (Xaa).
*        en     high: run; low: park the ring (vbn at vss, vbp at vdd, no current).
*        band0 band1 band2  band code, LSB first; a higher code gives a higher band.
*        vbn vbp  the ring's tail and load bias; vdd vss.
*
* Topology
*   Feedback replica (Figure 3-5/3-6): a half stage whose pair devices are on (gates at vdd),
*     tails at vbn, load as the ring's (diode PMOS Xfrld and PMOS Xfrlb whose gate is vbp) plus
*     a res_high_po Xfrr from vdd in parallel with the load. The amplifier sets vbn so that the
*     replica's output rep equals vctrl. The replica's current is therefore
*     I(load at vdd - vctrl, vbp) + (vdd - vctrl)/R: every part is set by voltages referenced to
*     vdd, so the current, and the ring's share of it through vbn, do not follow the supply.
*     The resistor is this design's addition: the PMOS load alone gives a current that rises
*     about 20 times from vctrl = vdd - 0.6 V to 0.5 V (one band spanning 240-1850 MHz, KVCO
*     3.5 GHz/V at 700 MHz; scratch run ring/s1 sweep1.py); the part linear in (vdd - vctrl)
*     flattens each band to about 2.5:1 and KVCO to about 0.9 GHz/V at 700 MHz.
*   Bands: the replica is built of units, each a pair device (lvt 0.42/0.3) on a tail finger of
*     the ring's tail (nfet_01v8 3.3/0.9; the ring's tail is 16 of them a stage); 48 units always
*     on, legs of 16, 32 and 64 units switched on when band bit 0, 1, 2 is 0. A larger replica
*     takes a larger share of the replica current, so the ring gets less: band 7 (no leg, ring
*     to replica 16:48) is the fastest, band 0 (160 units) the slowest. A leg is switched at its
*     tail gate only (transmission gate to vbn, or pulled to vss): no switch carries current and
*     none is in the ring's bias lines. Pair and tail are split per unit, so the replica's tail
*     sees the same drain voltage in every band. The count: with 8 + 3, 6, 12 units (the count
*     before the ring was drawn) the extracted ring, whose wiring nearly doubles each output's
*     capacitance, reached only 763 MHz at ss (band 7, vctrl 0.5 V) and needed band 7 near the
*     fast end of the range for 700 MHz there; 6 + 2, 4, 8 gives the ring 1.33 (band 7) to 1.45
*     (band 0) times the current at a given vctrl and puts the bands at 147-939 MHz at ss,
*     168-1124 at tt and 243-1479 at ff with at least 59 % overlap (bench ring on the extracted
*     ring at each corner, 2026-12-22 20:18-20:24 UTC, before Xfrx). The replica is now eight
*     times that count, its loads and resistors eight times wider, so that at a given vctrl the
*     ring's share is what it was while the replica's own current is eight times larger (Noise).
*     With the tails of 3.3/0.9 and the drawn ring's four tail rows the bands lie at 115.7-881.8
*     MHz at ss, 116.7-1049.5 at tt and 176.7-1381.0 at ff, overlapping by at least 70.4 % (bench
*     ring, signoff sim at each corner, 2026-12-23 10:27-10:36 UTC). At a given frequency the
*     ring's current and vbn are the same in any band; only vctrl differs.
*   Supply compensation: Xfrx (16 x res_high_po 0.35 x 400, as Xfrr's material) leaks rep to
*     vss. What follows first describes the sizes before the tails of 3.3/0.9 (one 0.35 x 400).
*     The ring's outputs hang from vdd, so its tails' drains (the stages' common-source nodes,
*     0.43-0.75 V over the cycle at the slow end) rise with vdd and, with vbn and vbp held, the
*     extracted ring's current rises 0.41 %/% and its frequency 0.58 %/% (ff, band 6, vctrl vdd -
*     0.6 V). The replica's tails see their drains rise too, but at 1.06 V, where their relative
*     output conductance is about 0.6 of the ring tails', and the amplifier's offset (rep 30 mV
*     above vctrl there, Xaa near its threshold) moves 0.9 mV with vdd: without Xfrx the loop left
*     0.21 %/% (0.06 of it the amplifier, 0.05 the tails' mismatch, 0.09 the ring at constant
*     current; docs/failures/ring-supply-extracted.md; scratch runs of the bias, the extracted
*     ring and the four converters, ff, band 6, vdd 1.89 V +/- 1 %, 2026-12-22 20:28-20:37 UTC).
*     Xfrx's current follows rep in absolute terms while the loads' follows vdd - rep, so as vdd
*     rises the replica's tails carry less and the loop lowers vbn further; its share of the
*     replica's current, and so its effect, is largest at the slow end (about 3 uA of 40 uA at
*     vdd - 0.6 V: the ring's current there about 10 % lower) and small at the fast end (rep =
*     0.5 V). Bench ring's supply row (worst over bands and 400-700 MHz points): 0.088 %/% at tt
*     (band 6, vctrl 0.733 V), 0.131 at ff (band 7, vctrl 1.29 V), 0.052 at ss (band 7, vctrl
*     0.907 V; its fast end -0.045, band 1, 0.5 V), against 0.179, 0.224 and 0.117 without Xfrx
*     (signoff sim of bench ring at tt, ff and ss, 2026-12-22 20:38-20:53 UTC).
*     Longer tails, why the sensitivity rose with their length: with the tails of 3.3/0.9 and
*     the replica eight times wider but Xfrx only scaled with it (8 x 0.35 x 400), bench ring at
*     tt gave 0.149 %/% (band 7, vctrl 0.733 V, 690 MHz; signoff sim, 2026-12-23 10:00 UTC, the
*     ring's tail in two rows). Split at that point (scratch runs of bench ring's supply deck, 160
*     ns, vdd 1.8 V +/- 1 %, vctrl held below vdd; the ring alone with vbn held and vbp held
*     below vdd by sources, a design analysis, no bench; 2026-12-23 10:20 UTC): the ring alone
*     moves 0.242 %/% with the new tails against 0.332 with the old (its tails' gds/I at 0.25 V
*     0.35 against 0.53 /V, the flicker table), but the loop's answer, vbn lowered by 0.186 mV a
*     percent of vdd against 0.366 mV, halved: the replica's tails, whose drains rise with vdd at
*     about 0.9 V, lost more of their output conductance to the length (gds/I 0.07 against 0.16
*     /V there) than the ring's tails did at 0.25 V, so the replica's cancellation fell by more
*     than the ring's own rise (0.149 against 0.145 %/% for the old sizes at that point; the
*     worst point moved to where 700 MHz now lies). Twice the leak (16 x 0.35 x 400) lowers vbn
*     by 0.236 mV a percent there (0.100 %/%; 24 units: 0.284 mV, 0.056 %/%, but -0.016 %/% in
*     band 5 at 0.733 V and more overcompensation at ss). Bench ring's supply row with 16 units
*     and the four-row ring: 0.052 %/% at tt (band 2, vctrl 0.5 V, -0.052), 0.086 at ss (band 2,
*     0.5 V, -0.086) and 0.110 at ff (band 0, vctrl 0.737 V) (signoff sim at each corner,
*     2026-12-23 10:27-10:36 UTC).
*   vbp buffer (Figure 3-8): a half stage at vbn, tail Xbrt 16 ring-tail fingers (a ring
*     stage's 16), with both load devices diode-connected: Xbrl 4 ring-load fingers 2.2/0.15
*     (the 4 fingers of a ring output's two load devices), so that vbp is the load's
*     gate voltage at which a ring output carries its whole tail current, and the ring's load
*     gates do not load the filter. Xbrx (0.46/0.15) widens that load by 10.5 % (as 0.42 did on
*     4 um before), so that a ring load's biased device carries a little less than half the
*     tail current: with exactly half, the short-channel PMOS is in triode at the ring's balance
*     point, the stage gain there is below the 2 that four stages need, and the ring stayed at
*     its balance point at the highest currents (band 7, vctrl 0.5 V, tt; scratch runs v5, v6,
*     v7). At 700 MHz (tt, band 7, the ring at its balance point) the biased device carries
*     43 % of its tail's current (78.6 of 184.4 uA). The buffer was half a stage (8 and 2
*     fingers) before: a whole stage halves its flicker's share (Noise).
*   Amplifier: a PMOS pair (Xaa at vctrl, Xab at rep, 8 x 1.1/0.15 each) from the supply
*     through the switch Xasw, with an NMOS mirror load (16 x 2.2/1.2) on Xab's side, output vbn. The pair has
*     no tail current source: with the kit's PMOS threshold (0.54 V at 0.15 um) a tail leaves no
*     headroom for inputs up to vdd - 0.6 V, and an NMOS pair none for inputs down to 0.5 V.
*     The balance point is rep = vctrl whatever the common mode; the amplifier's current follows
*     vdd - vctrl as the loads' does (self-biased): about 15 times less at vctrl = vdd - 0.6 V
*     (Xaa near its threshold) than at 0.5 V, and the loop's speed with it (Compensation).
*   en (Figure 4-10, adapted): en low opens the amplifier's supply switch and pulls vbn to vss
*     (Xapd), turns off the vbp buffer's pair device (its gate is enh) and pulls vbp to vdd (Xbru),
*     presets the start-up while holding it off, and opens the supply leak's switch Xfrxs: the
*     ring's tails and biased loads are off and no current flows (parked DC current 1.4 nA at tt
*     before Xfrx; the parked current with it in make ring-start's table). Figure 4-10 turns vbn off by
*     supplementing the replica's current; here the amplifier itself is switched off instead,
*     because that supplement would keep the replica loads and the amplifier drawing 0.2-0.5 mA
*     while parked. There is no switch in series with vbn or vbp.
*   Start-up (Figure 3-7, in function), latched: while en is low, Xsup holds sy at vdd (so syb,
*     from the inverter Xsyp/Xsyn, is low and the pull-up Xsul is on as well), while Xsue, in
*     series with the follower Xsui's drain, is off and Xapd holds vbn at vss: nothing flows.
*     When en rises, Xsue turns on and Xsui, its gate sy at vdd, lifts vbn; once vbn passes the
*     lvt detector Xsud's threshold, Xsud pulls sy down against the weak Xsul, syb rises and turns
*     Xsul off, and sy stays low: Xsui is off and the start-up draws leakage only, until en falls
*     and presets it again. Bench ring's start-up run (tt, band 7), for the sizes before this
*     version: vbn at 0.59 V and the latch set within about 10 ns of en, a peak start-up current
*     of 322 uA (charging vbn's 0.9 pF), then 0.10 nA over the run's last 50 ns, and at most 0.06
*     nA at every sweep point (every band and the whole control range; figures
*     startup_off_b7_ua, startup_sweep_b{k}_ua; at ss 0.26 and 0.21 nA, at ff 0.07 and 0.06 nA;
*     the runs of 2026-12-22 19:38-19:51 UTC). This version: a peak of 333 uA at tt (216 at ss,
*     471 at ff), then 0.08 nA (0.25, 0.07) over the run's last 50 ns, at most 0.04 nA (0.19,
*     0.03) at every sweep point (signoff sim of bench ring at each corner, 2026-12-23
*     10:27-10:36 UTC). The loop
*     itself has no stable zero-current state inside the control range (vctrl at most vdd -
*     0.6 V): the amplifier is biased from vctrl, and with vbn forced and swept from 0 to 1.2 V
*     the bias's current into vbn crosses zero once (ff, band 1, vdd + 1 %, vctrl 0.8633 V below
*     vdd, in either simulator mode; scratch runs, 2026-12-22 19:35 UTC). So the start-up only
*     speeds the first charge, and a start-up that does not fire again once latched leaves no
*     state to be stuck in. Above the control range the bias is starved: with vdd - vctrl below
*     the PMOS threshold the amplifier's pair and the replica's loads carry almost nothing, and
*     vbn stays where the start-up left it (0.59 V at tt) while the ring draws a few uA. At
*     power-up vctrl is at vdd (the filter's capacitors return to vdd) and the logic raises en
*     with hold high, so the ring starts as the filter's preset pulls vctrl down. Start from en
*     rising in that state (bench ring's start-up deck with qclk_lpf, vctrl and its C1 plate at
*     vdd; bench ring's start study, signoff sim of bench ring with start_study = 1 at
*     tt, ss and ff, 2026-12-22 19:45-19:58 UTC: every band starts, 0.236-0.261 us at tt,
*     0.324-0.375 us at ss, 0.127-0.155 us at ff, band 7 the slowest at each (the earlier bias and
*     ring: 0.243, 0.342 and 0.156 us in band 7, bench ring 2026-12-22 18:38-18:50 UTC); the
*     start-up's current over each run's last 50 ns 0.07-0.10 nA at tt, 0.25-0.26 nA at ss,
*     0.05-0.07 nA at ff.)
*   Compensation (the figures up to the last two sentences are for the sizes before this version:
*     tails of 1.1/0.3, the replica and the amplifier an eighth as wide, 3 MIM units): the loop
*     (vbn, the replica's tails, rep, Xab, the mirror, vbn) has its dominant pole at vbn, the amplifier's output (about 12 uS at 700 MHz, tt, band 5) against vbn's
*     capacitance (the ring's 64 tail fingers, the replica's and the buffer's: about 0.29 pF), and
*     its second at the replica's output (rep and the replica tails' drains, about 9 kohm against
*     about 60 fF: near 300 MHz at tt, band 5), below the mirror's (about 1 GHz). Without a
*     capacitor the loop gain is 53 at DC, its dominant pole at 6.7 MHz, and it crosses unity at 257
*     MHz with 36 deg of phase margin (tt, band 5, vctrl 0.865 V; scratch loop-gain runs with a 0 V
*     source carrying the signal at Xab's gate, a design analysis, no bench; 2026-12-22 19:00-19:45
*     UTC); vctrl's small signal to vbn peaked 8.5 dB at 316 MHz (tt, band 5, 0.819 V, the earlier
*     ring and bias) and, with the resized ring and these sizes before compensation, up to 14 dB
*     (ss, band 3, vctrl 0.5 V), where the legs' narrow transmission gates (about 9 kohm at vbn's
*     mid-rail level, into up to 12 units' gates) added a third pole near 400 MHz in bands 0-3.
*     XCvbn (MIM, 3 units of 10 x 10 um: 0.618 pF at tt, 0.696 pF at ss, cap high, 0.545 pF at ff,
*     cap low) lowers the dominant pole 3.2 times (to 2.1 MHz at tt, band 5): the loop then crosses
*     at 101 MHz with 66 deg (tt, band 5, 0.865 V), at 175 MHz with 62 deg at the fast end (tt, band
*     1, 0.52 V) and at 12 MHz with 80 deg at the slow end (tt, band 7, vdd - 0.6 V). Size: a scan
*     of vctrl's small signal to vbn in every band at vctrl 0.5 V, the middle of the range and vdd -
*     0.6 V, tt, ss and ff (scratch AC runs, 2026-12-22 19:00-19:30 UTC): with 0.46/0.42 gates, 2
*     units peaked up to 5.5 dB, 4 units 2.3 dB, 6 units 0.7 dB; with the 2.2/0.15 gates 2 units 1.9
*     dB and 3 units 0.69 dB at most (tt, band 1, 0.5 V), their bandwidth at the slow end 15.9 MHz
*     at least (4 units with 1.1/0.15 gates: 0.42 dB, 12.6 MHz). Bench ring's AC runs (vctrl's small
*     signal to vbn in each band at its 700 MHz point or the range's middle): at most 0.69 dB at tt
*     (band 1, vctrl 0.521 V, at 178 MHz), 0.12 dB at ss (band 4, 0.591 V) and 0.33 dB at ff (band
*     0, 0.819 V) (figures peak_b{k}_db, bias_peak_db; signoff sim of bench ring at tt, ss and ff,
*     2026-12-22 19:38-19:51 UTC). The price is speed: the bias's closed-loop bandwidth (vctrl to
*     vbn, -3 dB; bias_bw_b{k}_mhz in the same runs) is 134-382 MHz at the 700 MHz points of bands
*     1-6 at tt (23 MHz at band 7's, vctrl 1.175 V, near the slow end), 62-218 MHz at ss and 100-369
*     MHz at ff over every band's point, but falls to about 16 MHz at the slow end of the range (tt,
*     band 7, vctrl vdd - 0.6 V), where the amplifier's current is small, against the
*     phase-locked loop's bandwidth of 1-5 MHz; the start takes up to 33 ns longer (above), and a ring started from its balance point
*     needs about 40 ns, not 10, before its frequency is within 0.05 %
*     (docs/failures/bias-mim-settling.md). This version: the replica and the amplifier eight
*     times wider keep the loop's gain and poles where they were (every conductance and current
*     eight times larger), but vbn's capacitance is now mostly the tails' gates (64 ring, 48-160
*     replica and 16 buffer fingers of 3.3/0.9, about 2-4 pF) and the longer mirror's gate
*     (35.2/1.2 um a side) brings its pole down towards the crossing: with 16 MIM units the
*     small signal of vctrl to vbn peaked 1.5 dB (band 7, 0.852 V) and 3.0 dB (band 0, 0.5 V),
*     with 24 and the legs' gates 16 x 2.2/0.15 0.36 and 1.41 dB, with 32 0.0 and 1.07 dB (tt,
*     scratch .ac of the bias with the extracted ring of two tail rows, 2026-12-23 10:10 UTC).
*     24 units (about 4.9 pF at tt) it is: bench ring's AC runs at most 1.26 dB at tt (band 3),
*     0.91 dB at ss and 1.02 dB at ff, the bias's bandwidth at least 168, 133 and 169 MHz at the
*     700 MHz points (signoff sim at each corner, 2026-12-23 10:27-10:36 UTC).
*   Noise (the reason for this version's sizes): the replica loop holds the replica's current at
*     what vctrl sets, so a noise current of the replica's own tail moves vbn by what cancels it,
*     and every ring tail's current moves by the same share of its own: the ring's frequency
*     noise follows the replica tail's noise relative to the replica's current, plus the
*     amplifier's input noise, which rep, and so vbn, follows. Both are flicker at the loop's
*     offsets. The kit's flicker at a given current falls with L, not with W (the flicker table,
*     docs/tables/flicker_tt.md), and relative to the current it falls as one over the square
*     root of the current at a given current density. So the finger is longer (3.3/0.9, the same
*     W/L: 690 uA in 48 fingers 52.6 ppb/rtHz at 1 MHz against 116 for 1.1/0.3), the replica
*     and the amplifier eight times wider at the same density, and the mirror longer (its noise
*     falls with L squared at a given current, referred to the input through the pair's gm).
*     The bias's noise at vbn referred to vctrl at 1 MHz (.noise of the bias with the extracted
*     ring at its balance point, tt, band 7; scratch runs, 2026-12-23 10:05-10:38 UTC): 224.5
*     nV/rtHz for the sizes before (the replica's tail 75 %, the mirror 21 %), 143.9 with the
*     tails of 3.3/0.9 alone, 72.5 with the replica and amplifier four times wider, 42.5 eight
*     times with the mirror 16 x 2.2/1.2 (1.8 gave 38.0, but the rep offset at vctrl 0.5 V grew
*     to 75 mV with a narrower 1.1/1.8, and the mirror's pole raised the peaking); this version
*     40.8 nV/rtHz at vctrl 0.787 V (the replica's tail 54 %, the mirror 32 %, the amplifier's
*     pair 8 %, the buffer's tail 2 %). The cost is current: 1.12 mA in the bias at that point
*     against 0.17 mA (oppoint below), within the power row. The estimate's figures are in
*     docs/attempts/jitter.md.
*
* Bin edges: every W and L lies at least 2 % inside its bin of the kit's model tables (the
*   lmin, lmax, wmin and wmax of each sky130_fd_pr model's bins) from every edge that two bins
*   share; L = 0.15 um and W = 0.42 um of pfet_01v8 and nfet_01v8_lvt are their tables'
*   lowest, which no other bin shares. A device exactly on a shared edge lands in either bin by
*   the simulator's mode: with the sign-off's .spiceinit (ngbehavior=hsa) ngspice took the bin
*   above the edge, in its default mode the bin below (ff, -20 C: nfet_01v8 1.000/0.3 Vth 0.6943
*   V as at 1.001 um, 0.6985 V as at 0.999 um; pfet_01v8 1.000/0.15, nfet_01v8 2.2/0.500 and
*   pfet_01v8 0.42/8.000 the same way; scratch device runs, 2026-12-22 18:55 UTC), which made
*   the earlier bias's frequency at ff, band 1 differ 4.2 % between the modes. So each size that
*   sat on an edge moved above it, into the bin the sign-off used. The sign-off's models (the
*   kit's combined continuous set) have fewer edges (nfet_01v8 and pfet_01v8 W 0.42, 0.55, 1, 3
*   um, lvt W 0.42, 1, 3 um, L 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 um), every one among the tables'.
*   The repaired bias at ff, band 1, vdd + 1 %, vctrl 0.8633 V below vdd: 550.12 MHz with the
*   sign-off's .spiceinit, 550.18 MHz in ngspice's default mode (the earlier bias 495.75 and
*   516.67 MHz; scratch runs of bench ring's supply deck, 130 ns, 2026-12-22 19:35 UTC).
*
* Sizes (um, W/L) and reasons
*   enable and band inverters: PMOS 1.1/0.15 (was 1/0.15, on the 1.0 edge; bin 1.0-1.26, 10 %
*     and 13 % inside), NMOS 0.5/0.15 (bin 0.42-0.52, 3.8 % inside): static logic, no speed
*     needed; the PMOS about twice the NMOS for a mid-rail threshold.
*   band legs: transmission gates Xtgn/Xtgp 16 x 2.2/0.15 (bin 2.0-3.0; 16 fingers for the
*     legs' gates, 16-64 fingers of 3.3/0.9, Compensation): at vbn (0.70-0.76 V) the
*     NMOS is only 0.21 V over its threshold (0.85 V with its body effect) and the PMOS below its
*     own (0.93 V; tt, band 5, 0.858 V), and the gate carries the leg's gate charge inside the
*     loop (Compensation): one finger 1.3 kohm on against 8.9 kohm for the earlier 0.46/0.15
*     and 0.42/0.15 (tt, band 3, vctrl 0.5 V, leg 2);
*     pull-downs Xlgd 0.46/0.15 (was 0.42, on the 0.39|0.42 edge; bin 0.42-0.52, 9.5 % and 11.5 %
*     inside): a leg off only needs its gates held at vss.
*   replica: pair units lvt 0.42/0.3 (a switch in triode, so that the replica tail's drain sits
*     about 100 mV under rep, docs/failures/bias-replica-pair.md); tail units 3.3/0.9, the ring
*     tail's finger (W 10 % above the edge at 3 um, L 10 % below the edge at 1 um); the counts
*     48 + 16, 32, 64 (Noise); loads Xfrld/Xfrlb 8 x 0.5/0.15 each (bin 0.42-0.55, 9 % inside);
*     resistor Xfrr 8 x (0.35 x 16.5), each 0.35 x 16.5 being 17.36 kohm at tt, 25 C, 20.00 kohm at ss (res high, 105 C), 15.03 kohm at ff
*     (res low, -20 C): the kit's model of Xfrr alone, body at its vdd end, DC operating points
*     at 0.3 to 1.2 V across it, the same within 0.01 % (scratch deck ring/res, ngspice with
*     the corner headers that signoff sim writes, 2026-12-20).
*   supply leak Xfrx 16 x (0.35 x 400) (res_high_po, the width and material of Xfrr, 24 times its
*     length; the count: Supply compensation),
*     to vss through Xfrxs (nfet_01v8 0.46/0.15, gate enh): without the switch Xfrr and Xfrx
*     drew 4.3 uA from vdd while parked (make ring-start's parked current, 2026-12-22 21:06 UTC;
*     with the switch -0.024 to -0.033 uA, 21:18 UTC);
*     on, Xfrxs is a switch in triode of a few kohm against Xfrx's 26 kohm (16 x 420 kohm) at tt,
*     part of the leak that Supply compensation sized; for one 0.35 x 400 before:
*     scratch runs at ff, band 7, vdd - 0.6 V gave 0.220 %/% without it, 0.085 with 0.35 x 300
*     (the ring's current there 13 % lower); 400 keeps about half that cut and more current.
*   vbp buffer: pair lvt 2 x 2/0.3 (bin 1.65-3.0; a switch at enh); tail 16 x 3.3/0.9 and
*     diodes 4 x 2.2/0.15, Xbrx 2 x 0.46/0.15 (bin 0.42-0.55), Xbru 1.1/0.15: above (a whole
*     ring stage's fingers, Noise).
*   amplifier: pair 8 x 1.1/0.15 (L at the kit's minimum for the PMOS threshold, Topology;
*     eight fingers for its share of the noise); switch Xasw 8 x 2.2/0.15 (in triode, 49 mV at
*     279 uA); mirror Xand/Xano 16 x 2.2/1.2 (bin W 2.0-3.0, L 1.0-2.0, 10 % and 20 % inside), a
*     long mirror for its flicker (Noise) whose diode voltage stays near vbn at the amplifier's
*     current (0.772 V against 0.751 V, oppoint below; docs/failures/bias-amp-mirror.md); Xapd
*     0.46/0.15.
*   compensation: XCvbn 24 x MIM 10 x 10 (Compensation).
*   start-up: Xsup 0.42/0.15 (the PMOS table's lowest W; it only holds sy while parked); Xsul
*     0.42/10 (was 0.42/8, on the 8 edge; bin 8-20, 25 % inside): a weak pull-up, about 1 uA,
*     so that Xsud releases the start-up just above its threshold; Xsud lvt 2/0.3 (unchanged);
*     the inverter Xsyp 0.42/0.15, Xsyn 0.46/0.15; Xsue and Xsui 1.1/0.15 (Xsui was 1/0.15):
*     strong enough to lift vbn and its 0.9 pF of the sizes before this version within a few
*     ns; with this version's 7-9 pF on vbn bench ring's start (bias_start) is 0.264 us at tt,
*     0.381 us at ss and 0.145 us at ff (signoff sim at each corner, 2026-12-23 10:27-10:36 UTC)
*     against 0.267, 0.389 and 0.157 us before.
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 studies/oppoint.py --band 7 --vctrl 0.787 (from the repository root,
*   2026-12-23 10:38 UTC): the ring bench's circuit in band 7 (no leg: 48 replica units) at
*   vctrl = 0.787 V, where bench model's tuning puts the extracted ring at 700 MHz at tt (its
*   run of 2026-12-23 10:29 UTC; the jitter estimate's point); .op with the ring at its balance
*   point. The bias has no DC path from the ring, and the extraction adds capacitance only, so
*   these are its values while the extracted ring runs (apart from ripple). Tables:
*   docs/tables/gmid_tt.md (|VDS| = 0.9 V, VSB = 0; rows at L = 0.15, 0.3, 0.5 and 1 um only) and
*   docs/tables/flicker_tt.md (the tails' finger).
*   vbn 0.751 V, vbp 0.791 V, rep - vctrl = -2.9 mV. Currents: ring 738 uA at the balance point
*   (184 uA a stage), bias 1116 uA (the amplifier 279, the replica 606, the vbp buffer 201).
*   amplifier pair Xaa/Xab 8.8/0.15: gm/ID 5.9 /V, 15.8 uA/um (139 uA each): pfet_01v8 L = 0.15
*       um, the gm/ID = 5 row (18.6 uA/um at this gm/ID there, fT 15.3 GHz): saturated (|VDS|
*       0.97-0.99 V, vdsat 0.29 V). gm/gds 8.1; the gain at vbn, gm(Xaa) / (gds(Xaa) +
*       gds(Xano)), is 7.3.
*   supply switch Xasw 17.6/0.15: triode, 49 mV at 279 uA (on resistance x W 3.2 kohm um).
*   mirror Xand/Xano 35.2/1.2: gm/ID 9.7 /V, 3.97 uA/um: nfet_01v8 (no table at L = 1.2):
*       diode at 0.772 V against vbn 0.751 V on the output side, both saturated (vdsat 0.18 V);
*       gm/gds 125-128.
*   replica pair units Xfrp (48 x 0.42/0.3, lvt): gate at vdd, triode by design (|VDS| 99 mV,
*       30.1 uA/um, on resistance x W 3.9 kohm um).
*   replica tail units Xfrt (48 x 3.3/0.9): gm/ID 11.2 /V, 3.83 uA/um (606 uA): nfet_01v8
*       (no table at L = 0.9; the flicker table's 48 x 3.3/0.9 row at 690 uA: VGS 0.761 V, gds/I
*       0.07 /V): saturated (VDS 0.68 V, vdsat 0.15 V). The ring's tail, the same fingers at the
*       same vbn, runs at 3.49 uA/um at its balance point (VDS 0.21 V).
*   replica loads Xfrld/Xfrlb 4/0.15: gm/ID 5.3 and 5.4 /V, 21.3 and 20.5 uA/um (85 and 82
*       uA) at |VDS| = vdd - rep = 1.00 V: pfet_01v8 L = 0.15 um, the gm/ID = 5 row; saturated.
*       The resistors Xfrr and Xfrx carry the rest of the replica's 606 uA.
*   vbp buffer pair Xbrp 4/0.3 (lvt, gate enh at vdd): triode by design (|VDS| 144 mV).
*   vbp buffer tail Xbrt 52.8/0.9: gm/ID 11.2 /V, 3.81 uA/um (201 uA): saturated (VDS 0.64 V).
*   vbp buffer diodes Xbrl 8.8/0.15 and Xbrx 0.92/0.15: gm/ID 5.3 and 5.5 /V, 20.8 and 19.9
*       uA/um (183 + 18 uA): pfet_01v8 L = 0.15 um, the gm/ID = 5 row (22.8 uA/um): VSG 1.00 V
*       gives vbp; a ring load's biased device at that VSG and its lower |VDS| (0.78 V) carries
*       17.9 uA/um, 78.6 uA, 43 % of its tail's 184 uA.
*   start-up: Xsud 2/0.3 (lvt) at VGS = vbn, 0.20 V over its 0.556 V threshold: triode, holding
*       sy at 0 V; Xsui off; Xsul off (0.4 pA).
*
* Junction areas: each finger of width W has ad = as = 0.29*W um^2 and pd = ps = 2*(W+0.29) um;
* parallel fingers by mult = m. Wire load: Cwrep, the replica output (about 20 um), 2 fF.
* MIM terminals: c0 (top plate) on vbn, c1 (bottom plate, the larger parasitic) on vss.

.subckt qclk_bias vctrl en band0 band1 band2 vbn vbp vdd vss
* enable: enb = not en, enh = en restored to the local rails
Xie1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xie1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xie2p enh enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xie2n enh enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* band bits: a replica tail leg k is on when band bit k is 0 (lower band, larger replica tail)
Xib0ap lon0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xib0an lon0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib0bp loff0 lon0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xib0bn loff0 lon0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib1ap lon1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xib1an lon1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib1bp loff1 lon1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xib1bn loff1 lon1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib2ap lon2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xib2an lon2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib2bp loff2 lon2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xib2bn loff2 lon2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* feedback replica (half stage): pair device on, tail at vbn (base plus band legs), load as the ring's
Xfrp rep vdd frs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=48 m=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrt frs vbn vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.9 mult=48 m=48 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xfrq0 rep vdd fru0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl0 fru0 lg0 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.9 mult=16 m=16 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xtgn0 vbn lon0 lg0 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xtgp0 vbn loff0 lg0 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xlgd0 lg0 loff0 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xfrq1 rep vdd fru1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl1 fru1 lg1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.9 mult=32 m=32 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xtgn1 vbn lon1 lg1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xtgp1 vbn loff1 lg1 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xlgd1 lg1 loff1 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xfrq2 rep vdd fru2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=64 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl2 fru2 lg2 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.9 mult=64 m=64 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xtgn2 vbn lon2 lg2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xtgp2 vbn loff2 lg2 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xlgd2 lg2 loff2 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xfrld rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfrlb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfrr vdd rep vdd sky130_fd_pr__res_high_po w=0.35 l=16.5 mult=8 m=8
* supply compensation: a leak from rep to vss (Supply compensation, above)
Xfrx rep frxs vss sky130_fd_pr__res_high_po w=0.35 l=400 mult=16 m=16
Xfrxs frxs enh vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* vbp buffer replica (Figure 3-8): half stage with both load devices diode-connected
Xbrp vbp enh brs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrt brs vbn vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.9 mult=16 m=16 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xbrl vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=4 m=4 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xbrx vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 mult=2 m=2 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xbru vbp enh vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* amplifier: PMOS pair from the supply (switched), NMOS mirror; output vbn
Xasw asrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=8 m=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xaa vbn vctrl asrc vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 mult=8 m=8 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xab nd rep asrc vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 mult=8 m=8 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xand nd nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1.2 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xano vbn nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1.2 mult=16 m=16 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xapd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* compensation: MIM from vbn to vss (top plate c0 on vbn, bottom plate c1 on vss)
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=24 m=24
* start-up: sy preset high while parked; at en rising Xsui lifts vbn until Xsud pulls sy low,
* then syb turns Xsul off and the start-up stays off (latched) until en falls
Xsup sy enh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsul sy syb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsud sy vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsyp syb sy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsyn syb sy vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xsue sxd enh vdd vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xsui sxd sy vbn vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Cwrep rep vss 2f
.ends qclk_bias
