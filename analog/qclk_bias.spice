* qclk_bias: self-biased replica-feedback bias of the ring, with control-voltage buffering,
* band legs, enable and start-up. J. G. Maneatis, Precise Delay Generation Using Coupled
* Oscillators, section 3.3.5 (Figures 3-5 to 3-8) and section 4.2.1 (Figure 4-10).
*
* Changed (this version): the replica's count 6 + 2, 4, 8 units (was 8 + 3, 6, 12) and a leak
* Xfrx for the supply, both for the drawn ring's extraction; every MOS off the kit's model-bin
* edges (Bin edges, below); the replica's and the vbp buffer's tails built from the ring tail's own finger (nfet_01v8 1.1/0.3)
* and the buffer's diodes from the ring load's finger (pfet_01v8 2.2/0.15), so that each current
* ratio between them and the ring is a count of identical fingers; the band legs' transmission
* gates 2.2/0.15 (were 0.46 and 0.42 wide); a MIM on vbn compensates the loop, which peaked
* 8.5 dB; the start-up latches itself off once vbn is up (it drew 1.4 uA at all times).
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
*     the ring's tail (nfet_01v8 1.1/0.3; the ring's tail is 16 of them a stage); 6 units always
*     on, legs of 2, 4 and 8 units switched on when band bit 0, 1, 2 is 0. A larger replica
*     takes a larger share of the replica current, so the ring gets less: band 7 (no leg, ring
*     to replica 16:6) is the fastest, band 0 (20 units) the slowest. A leg is switched at its
*     tail gate only (transmission gate to vbn, or pulled to vss): no switch carries current and
*     none is in the ring's bias lines. Pair and tail are split per unit, so the replica's tail
*     sees the same drain voltage in every band. The count: with 8 + 3, 6, 12 units (the count
*     before the ring was drawn) the extracted ring, whose wiring nearly doubles each output's
*     capacitance, reached only 763 MHz at ss (band 7, vctrl 0.5 V) and needed band 7 near the
*     fast end of the range for 700 MHz there; 6 + 2, 4, 8 gives the ring 1.33 (band 7) to 1.45
*     (band 0) times the current at a given vctrl and puts the bands at 147-939 MHz at ss,
*     168-1124 at tt and 243-1479 at ff with at least 59 % overlap (bench ring on the extracted
*     ring at each corner, 2026-12-22 20:18-20:24 UTC, before Xfrx). At a given frequency the
*     ring's current and vbn are the same in any band; only vctrl differs.
*   Supply compensation: Xfrx (res_high_po 0.35 x 400, as Xfrr's material) leaks rep to vss.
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
*   vbp buffer (Figure 3-8): a half stage at vbn, tail Xbrt 8 ring-tail fingers (half a ring
*     stage's 16), with both load devices diode-connected: Xbrl 2 ring-load fingers 2.2/0.15
*     (half of the 4 fingers of a ring output's two load devices), so that vbp is the load's
*     gate voltage at which a ring output carries its whole tail current, and the ring's load
*     gates do not load the filter. Xbrx (0.46/0.15) widens that load by 10.5 % (as 0.42 did on
*     4 um before), so that a ring load's biased device carries a little less than half the
*     tail current: with exactly half, the short-channel PMOS is in triode at the ring's balance
*     point, the stage gain there is below the 2 that four stages need, and the ring stayed at
*     its balance point at the highest currents (band 7, vctrl 0.5 V, tt; scratch runs v5, v6,
*     v7). At 700 MHz (tt, band 5) the biased device carries 43 % of its tail's current (28.4
*     of 66.0 uA), as before.
*   Amplifier: a PMOS pair (Xaa at vctrl, Xab at rep, 1.1/0.15) from the supply through the
*     switch Xasw, with an NMOS mirror load (2 x 2.2/0.55) on Xab's side, output vbn. The pair has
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
*     and presets it again. Bench ring's start-up run (tt, band 7): vbn at 0.59 V and the latch
*     set within about 10 ns of en, a peak start-up current of 322 uA (charging vbn's 0.9 pF),
*     then 0.10 nA over the run's last 50 ns, and at most 0.06 nA at every sweep point (every band
*     and the whole control range; figures startup_off_b7_ua, startup_sweep_b{k}_ua; at ss 0.26
*     and 0.21 nA, at ff 0.07 and 0.06 nA; the runs of 2026-12-22 19:38-19:51 UTC). The loop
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
*   Compensation: the loop (vbn, the replica's tails, rep, Xab, the mirror, vbn) has its dominant
*     pole at vbn, the amplifier's output (about 12 uS at 700 MHz, tt, band 5) against vbn's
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
*     (docs/failures/bias-mim-settling.md).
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
*   band legs: transmission gates Xtgn/Xtgp 2.2/0.15 (bin 2.0-3.0): at vbn (0.70-0.76 V) the
*     NMOS is only 0.21 V over its threshold (0.85 V with its body effect) and the PMOS below its
*     own (0.93 V; tt, band 5, 0.858 V), and the gate carries the leg's gate charge inside the
*     loop (Compensation): 1.3 kohm on against 8.9 kohm for the earlier 0.46/0.15 and 0.42/0.15
*     (tt, band 3, vctrl 0.5 V, leg 2);
*     pull-downs Xlgd 0.46/0.15 (was 0.42, on the 0.39|0.42 edge; bin 0.42-0.52, 9.5 % and 11.5 %
*     inside): a leg off only needs its gates held at vss.
*   replica: pair units lvt 0.42/0.3 (unchanged; a switch in triode, so that the replica tail's
*     drain sits about 50 mV under rep, docs/failures/bias-replica-pair.md); tail units 1.1/0.3,
*     the ring tail's finger (bin W 1.0-1.26, L 0.25-0.5, 20 % inside; were 1/0.3 on the 1.0
*     edge); loads Xfrld/Xfrlb 0.5/0.15 (bin 0.42-0.55, 9 % inside; unchanged); resistor Xfrr
*     0.35 x 16.5: 17.36 kohm at tt, 25 C, 20.00 kohm at ss (res high, 105 C), 15.03 kohm at ff
*     (res low, -20 C): the kit's model of Xfrr alone, body at its vdd end, DC operating points
*     at 0.3 to 1.2 V across it, the same within 0.01 % (scratch deck ring/res, ngspice with
*     the corner headers that signoff sim writes, 2026-12-20).
*   supply leak Xfrx 0.35 x 400 (res_high_po, the width and material of Xfrr, 24 times its length),
*     to vss through Xfrxs (nfet_01v8 0.46/0.15, gate enh): without the switch Xfrr and Xfrx
*     drew 4.3 uA from vdd while parked (make ring-start's parked current, 2026-12-22 21:06 UTC;
*     with the switch -0.024 to -0.033 uA, 21:18 UTC);
*     on, Xfrxs is a switch in triode of a few kohm against Xfrx's 420 kohm at tt:
*     scratch runs at ff, band 7, vdd - 0.6 V gave 0.220 %/% without it, 0.085 with 0.35 x 300
*     (the ring's current there 13 % lower); 400 keeps about half that cut and more current.
*   vbp buffer: pair lvt 2/0.3 (bin 1.65-3.0, unchanged; a switch at enh); tail 8 x 1.1/0.3 and
*     diodes 2 x 2.2/0.15 (were 4 x 2/0.3 and 2 x 2/0.15, on the 2.0 edges), Xbrx 0.46/0.15 (was
*     0.42/0.15; bin 0.42-0.55), Xbru 1.1/0.15 (was 1/0.15): above.
*   amplifier: pair 1.1/0.15 (was 1/0.15, on the 1.0 edge); switch Xasw 2.2/0.15 (was 2/0.15,
*     on the 2.0 edge); mirror Xand/Xano 2 x 2.2/0.55 (was 2 x 2/0.5, W and L on edges; the same
*     W/L of 4, bin W 2.0-3.0, L 0.5-1.0, 10 % inside), whose diode voltage stays near vbn at the
*     amplifier's current (docs/failures/bias-amp-mirror.md); Xapd 0.46/0.15 (was 0.42).
*   compensation: XCvbn 3 x MIM 10 x 10 (Compensation).
*   start-up: Xsup 0.42/0.15 (the PMOS table's lowest W; it only holds sy while parked); Xsul
*     0.42/10 (was 0.42/8, on the 8 edge; bin 8-20, 25 % inside): a weak pull-up, about 1 uA,
*     so that Xsud releases the start-up just above its threshold; Xsud lvt 2/0.3 (unchanged);
*     the inverter Xsyp 0.42/0.15, Xsyn 0.46/0.15; Xsue and Xsui 1.1/0.15 (Xsui was 1/0.15):
*     strong enough to lift vbn and its 0.9 pF within a few ns.
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 studies/oppoint.py --band 7 --vctrl 0.875 (from the repository root,
*   2026-12-22 21:03 UTC): the ring bench's circuit in band 7 (no leg: 6 replica units) at
*   vctrl = 0.875 V, where bench loop's open-loop preset puts the extracted ring at 700 MHz at tt
*   (qclk_ring's header); .op with the ring at its balance point. The bias has no DC path from
*   the ring, and the extraction adds capacitance only, so these are its values while the
*   extracted ring runs (apart from ripple). Tables: docs/tables/gmid_tt.md (|VDS| = 0.9 V,
*   VSB = 0).
*   vbn 0.806 V, vbp 0.821 V, rep - vctrl = +13.0 mV. Currents: ring 596 uA at the balance point
*   (149 uA a stage), bias 173 uA.
*   amplifier pair Xaa/Xab 1.1/0.15: gm/ID 7.1 /V, 10.3 uA/um (11.3 uA each): pfet_01v8 L = 0.15
*       um, the gm/ID = 8 row (12.3 uA/um at this gm/ID there, fT 12.5 GHz): saturated (|VDS|
*       0.95 V, vdsat 0.24 V). Speed and headroom over gain: gm/gds 8.1, and the gain at vbn,
*       gm(Xaa) / (gds(Xaa) + gds(Xano)), is 7.3.
*   supply switch Xasw 2.2/0.15: triode, 31 mV at 22.6 uA (on resistance x W 3.1 kohm um).
*   mirror Xand/Xano 4.4/0.55: gm/ID 15.1 /V, 2.6 uA/um: nfet_01v8 (no table at L = 0.55; the
*       L = 0.5 table's gm/ID = 15 row gives 3.0 uA/um): diode at 0.711 V against vbn 0.806 V on
*       the output side, both saturated (vdsat 0.11 V); gm/gds 135-145: gain and a 1:1 mirror
*       over speed.
*   replica pair units Xfrp (6 x 0.42/0.3, lvt; leg units the same): gate at vdd, triode by
*       design (|VDS| 112 mV, 25.5 uA/um, on resistance x W 5.6 kohm um, below the table's rows).
*   replica tail units Xfrt (6 x 1.1/0.3; leg units the same): gm/ID 11.2 /V, 9.7 uA/um
*       (64.2 uA): nfet_01v8 L = 0.3 um, the gm/ID = 12 row (11.8 uA/um at this gm/ID):
*       saturated (VDS 0.77 V, vdsat 0.13 V). The ring's tail, the same fingers at the same vbn,
*       runs at 8.5 uA/um at its balance point (VDS 0.25 V).
*   replica loads Xfrld/Xfrlb 0.5/0.15: gm/ID 7.1 and 5.9 /V, 11.1 and 16.7 uA/um (5.5 and
*       8.4 uA) at |VDS| = vdd - rep = 0.90 V: pfet_01v8 L = 0.15 um, the gm/ID = 8 and 5 rows;
*       saturated. The resistors Xfrr and Xfrx carry the rest of the replica's 64.2 uA.
*   vbp buffer pair Xbrp 2/0.3 (lvt, gate enh at vdd): triode by design (|VDS| 132 mV).
*   vbp buffer tail Xbrt 8.8/0.3: gm/ID 11.2 /V, 9.6 uA/um (84.2 uA): the gm/ID = 12 row of
*       nfet_01v8 L = 0.3 um (11.7 uA/um): saturated (VDS 0.68 V).
*   vbp buffer diodes Xbrl 4.4/0.15 and Xbrx 0.46/0.15: gm/ID 5.8 and 6.0 /V, 17.4 and 16.7
*       uA/um (76.5 + 7.7 uA): pfet_01v8 L = 0.15 um, the gm/ID = 5 row (19.4 uA/um): VSG
*       0.975 V gives vbp; a ring load's biased device at that VSG and its lower |VDS| (0.75 V)
*       carries 14.8 uA/um, 64.9 uA, 44 % of its tail's 149 uA.
*   start-up: Xsud 2/0.3 (lvt) at VGS = vbn, 0.25 V over its 0.556 V threshold: triode, holding
*       sy at 0 V; Xsui off (VGS = -0.62 V); Xsul off (0.4 pA).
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
Xfrp rep vdd frs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=6 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrt frs vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 mult=6 m=6 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xfrq0 rep vdd fru0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl0 fru0 lg0 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 mult=2 m=2 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xtgn0 vbn lon0 lg0 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xtgp0 vbn loff0 lg0 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xlgd0 lg0 loff0 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xfrq1 rep vdd fru1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl1 fru1 lg1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 mult=4 m=4 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xtgn1 vbn lon1 lg1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xtgp1 vbn loff1 lg1 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xlgd1 lg1 loff1 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xfrq2 rep vdd fru2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl2 fru2 lg2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 mult=8 m=8 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xtgn2 vbn lon2 lg2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xtgp2 vbn loff2 lg2 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xlgd2 lg2 loff2 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xfrld rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfrlb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfrr vdd rep vdd sky130_fd_pr__res_high_po w=0.35 l=16.5
* supply compensation: a leak from rep to vss (Supply compensation, above)
Xfrx rep frxs vss sky130_fd_pr__res_high_po w=0.35 l=400
Xfrxs frxs enh vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* vbp buffer replica (Figure 3-8): half stage with both load devices diode-connected
Xbrp vbp enh brs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrt brs vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 mult=8 m=8 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xbrl vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xbrx vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
Xbru vbp enh vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* amplifier: PMOS pair from the supply (switched), NMOS mirror; output vbn
Xasw asrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xaa vbn vctrl asrc vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xab nd rep asrc vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xand nd nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.55 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xano vbn nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.55 mult=2 m=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
Xapd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* compensation: MIM from vbn to vss (top plate c0 on vbn, bottom plate c1 on vss)
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=3 m=3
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
