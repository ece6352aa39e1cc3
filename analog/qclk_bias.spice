* qclk_bias: self-biased replica-feedback bias of the ring, with control-voltage buffering,
* band legs, enable and start-up. J. G. Maneatis, Precise Delay Generation Using Coupled
* Oscillators, section 3.3.5 (Figures 3-5 to 3-8) and section 4.2.1 (Figure 4-10).
*
* Changed: no device; the header gives the resistor Xfrr as the kit simulates it (17.4 kohm at
* tt, not about 16) and the start from the filter's power-up state (vctrl at vdd), which
* bench ring now runs, in place of a start from a held vctrl.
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
*   Bands: the replica is built of units (pair lvt 0.42/0.3 on a tail 1/0.3); 8 units always on,
*     legs of 3, 6 and 12 units switched on when band bit 0, 1, 2 is 0. A larger replica takes
*     a larger share of the replica current, so the ring (whose tail is 16 units' worth) gets
*     less: band 7 (no leg) is the fastest, band 0 (29 units) the slowest. A leg is switched at
*     its tail gate only (transmission gate to vbn, or pulled to vss): no switch carries current
*     and none is in the ring's bias lines. Pair and tail are split per unit, so the replica's
*     tail sees the same drain voltage in every band.
*   vbp buffer (Figure 3-8): a half stage at vbn (tail 4 x 2/0.3 = 8 um, half a ring stage's
*     16 um) with both load devices diode-connected (2 x 2/0.15 = 4 um, half of the 8 um of a
*     ring output's two load devices) gives vbp, so
*     that the ring's load gates do not load the filter. Xbrx (0.42/0.15) widens that load by
*     10 %, so that a ring load's biased device carries a little less than half the tail current:
*     with exactly half, the short-channel PMOS is in triode at the ring's balance point, the
*     stage gain there is below the 2 that four stages need, and the ring stayed at its balance
*     point at the highest currents (band 7, vctrl 0.5 V, tt; scratch runs v5, v6, v7).
*   Amplifier: a PMOS pair (Xaa at vctrl, Xab at rep, 1/0.15) from the supply through the
*     switch Xasw, with an NMOS mirror load (2 x 2/0.5) on Xab's side, output vbn. The pair has
*     no tail current source: with the kit's PMOS threshold (0.54 V at 0.15 um) a tail leaves no
*     headroom for inputs up to vdd - 0.6 V, and an NMOS pair none for inputs down to 0.5 V.
*     The balance point is rep = vctrl whatever the common mode; the amplifier's current follows
*     vdd - vctrl as the loads' does (self-biased); its offset is -12 to +24 mV over the range
*     (tt). The mirror's 0.5 um length puts its diode near vbn at the amplifier's current.
*   en (Figure 4-10, adapted): en low opens the amplifier's supply switch and pulls vbn to vss
*     (Xapd), turns off the vbp buffer's pair device (its gate is enh) and pulls vbp to vdd (Xbru),
*     and holds the start-up off: the ring's tails and biased loads are off and no current flows
*     (parked current about 0.01 uA, tt). Figure 4-10 turns vbn off by supplementing the
*     replica's current; here the amplifier itself is switched off instead, because that
*     supplement would keep the replica loads and the amplifier drawing 0.2-0.5 mA while parked.
*     There is no switch in series with vbn or vbp.
*   Start-up (Figure 3-7, in function): the amplifier is biased from vctrl, so inside the
*     control range (vctrl at most vdd - 0.6 V) the loop has no stable zero-current state; the
*     start-up only speeds the first charge of vbn: while vbn is below the lvt detector's
*     threshold (Xsud), sy is pulled up by the weak Xsul (0.42/8) and the source follower Xsui
*     lifts vbn; above it Xsud holds sy near vss and Xsui is off. Above the control range the
*     bias is starved: with vdd - vctrl below the PMOS threshold the amplifier's pair and the
*     replica's loads carry almost nothing, vbn stays near the detector's threshold (0.53 V
*     at tt) and the ring draws a few uA. At power-up vctrl is at vdd (the filter's capacitors
*     return to vdd) and the logic raises en with hold high, so the ring starts as the filter's
*     preset pulls vctrl down: at tt, band 7, its current rises once vctrl is below about
*     1.23 V, and over the bands and corners its swing is at 90 % of the settled peak at
*     vctrl = 1.07-1.18 V. Start from en rising in that state (schematic; bench ring's start-up
*     deck with qclk_lpf, vctrl and its C1 plate at vdd, every band: signoff sim of bench ring
*     with start_study = 1 as make ring-start runs it, docs/tables/ring_start.md, runs of
*     2026-12-20 ending 22:03 UTC): 0.228-0.248 us at tt, 0.323-0.346 us at ss, 0.136-0.157 us
*     at ff; slowest band 6 at tt and band 7 at ss and ff. The start follows the preset's pull
*     on vctrl (the same runs with the filter before its preset was moved to C1's plate alone:
*     0.143-0.190, 0.185-0.223 and 0.113-0.154 us), so the start-up circuit was left as it is:
*     it has vbn at its threshold within about 10 ns of en (0.47 V at 10 ns, tt, band 7), long
*     before vctrl comes into range. (With vctrl held at vdd - 0.6 V by a source, the earlier
*     bench deck, the ring was at full swing 0.05 us after en rose, tt, band 0.)
*   Compensation: the dominant pole is the amplifier's output at vbn (the ring's 64 um of tail
*     gates plus the replica's), as section 3.3.5 describes; no capacitor is added.
*
* Sizes (um, W/L): enable and band inverters 1/0.15 and 0.5/0.15; band transmission gates and
* pull-downs 0.42/0.15. Feedback replica loads 0.5/0.15 (an eighth of a ring load),
* resistor 0.35 x 16.5: 17.36 kohm at tt, 25 C (it was given as about 16 kohm here before),
* 20.00 kohm at ss (res high, 105 C), 15.03 kohm at ff (res low, -20 C): the kit's model of
* Xfrr alone, body at its vdd end, DC operating points at 0.3 to 1.2 V across it, the same
* within 0.01 % (scratch deck ring/res, ngspice with the corner headers that signoff sim
* writes, 2026-12-20). Currents (bench ring, tt, 700 MHz in band 5 at 0.85 V):
* ring 0.32 mA, bias 0.13 mA. (With the present qclk_d2s load 700 MHz in band 5 needs vctrl =
* 0.819 V: ring 0.343 mA running, bias 0.144 mA; below.)
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 benches/oppoint.py (from the repository root): the ring bench's circuit,
*   band 5 (leg 1 on: 14 replica units), vctrl = 0.819 V (699.7 MHz), .op with the ring at its
*   balance point; the bias has no DC path from the ring, so these are its values while the
*   ring runs (apart from ripple).
*   vbn 0.755 V, vbp 0.898 V, rep - vctrl = +2.9 mV. Tables: docs/tables/gmid_tt.md (|VDS| =
*   0.9 V, VSB = 0).
*   amplifier pair Xaa/Xab 1/0.15: gm/ID 6.2 /V, 14 uA/um (14 uA each): docs/tables/gmid_tt.md,
*       pfet_01v8 L = 0.15 um, the gm/ID = 5 row (16.8 uA/um at this gm/ID there, fT 14.5 GHz):
*       saturated (|VDS| 0.99 V, vdsat 0.28 V). Speed and headroom over gain: gm/gds 8.2, and
*       the gain at vbn, gm(Xaa) / (gds(Xaa) + gds(Xano)), is 7.1: each 0.1 V that vbn moves
*       over the bands and the control range takes about 14 mV between rep and vctrl, the
*       order of the offset range quoted above.
*   supply switch Xasw 2/0.15: triode, 43 mV at 28 uA (on resistance x W 3.2 kohm um): a switch.
*   mirror Xand/Xano 4/0.5: gm/ID 14.1 /V, 3.5 uA/um: docs/tables/gmid_tt.md, nfet_01v8
*       L = 0.5 um, the gm/ID = 15 row (3.7 uA/um): diode at 0.734 V against vbn 0.755 V on the
*       output side, both saturated (vdsat 0.11 V); gm/gds 120: gain and a 1:1 mirror over speed
*       (fT 2.7 GHz, far above the loop's dominant pole at vbn).
*   replica pair units Xfrp (8 x 0.42/0.3, lvt; leg units the same): gate at vdd, triode by
*       design (|VDS| 47 mV, 11.9 uA/um, on resistance x W 4.3 kohm um, below the table's
*       rows): a switch that puts the replica tail's drain about 50 mV under rep.
*   replica tail units Xfrt (8 x 1/0.3; leg units the same): gm/ID 13.9 /V, 5.0 uA/um
*       (40.1 + 30.1 uA): docs/tables/gmid_tt.md, nfet_01v8 L = 0.3 um, the gm/ID = 15 row
*       (6.7 uA/um): saturated (VDS 0.77 V, vdsat 0.10 V). The same density as the ring's tail
*       at the same vbn (4.99 uA/um at its balance point, 5.35 uA/um averaged while running),
*       although its drain sits at 0.77 V against the ring tail's 0.33 V there.
*   replica loads Xfrld/Xfrlb 0.5/0.15: gm/ID 5.8 and 7.2 /V, 17.1 and 10.7 uA/um (8.6 and
*       5.3 uA) at |VDS| = vdd - rep = 0.98 V: docs/tables/gmid_tt.md, pfet_01v8 L = 0.15 um,
*       the gm/ID = 5 and 8 rows; saturated. The resistor Xfrr carries the other 56 uA of the
*       replica's 70 uA (80 %).
*   vbp buffer pair Xbrp 2/0.3 (lvt, gate enh at vdd): triode by design (|VDS| 96 mV, 22 uA/um).
*   vbp buffer tail Xbrt 8/0.3: gm/ID 14.2 /V, 5.6 uA/um (44.7 uA): docs/tables/gmid_tt.md,
*       nfet_01v8 L = 0.3 um, the gm/ID = 15 row (6.2 uA/um): saturated (VDS 0.80 V).
*   vbp buffer diodes Xbrl 4/0.15 and Xbrx 0.42/0.15: gm/ID 7.4 /V, 10.2 uA/um (40.8 + 3.9 uA):
*       docs/tables/gmid_tt.md, pfet_01v8 L = 0.15 um, the gm/ID = 8 row (11.5 uA/um): VSG
*       0.900 V gives vbp; a ring load's biased device at that VSG and its lower |VDS| (0.72 V)
*       carries 8.6 uA/um, 34.5 uA, 43 % of its tail's 80 uA, as the 10 % wider diode intends.
*   start-up: Xsud 2/0.3 (lvt) at VGS = vbn, 0.20 V over its 0.556 V threshold: triode, holding
*       sy at 4.5 mV; Xsui 1/0.15 off (VGS = -0.75 V); Xsul 0.42/8 saturated at 1.4 uA (gm/ID
*       2.3 /V; no table at L = 8 um): the start-up's standing current while the ring runs.
*
* Junction areas: each finger of width W has ad = as = 0.29*W um^2 and pd = ps = 2*(W+0.29) um;
* parallel fingers by mult = m. Wire load: Cwrep, the replica output (about 20 um), 2 fF.

.subckt qclk_bias vctrl en band0 band1 band2 vbn vbp vdd vss
* enable: enb = not en, enh = en restored to the local rails
Xie1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xie1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xie2p enh enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xie2n enh enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* band bits: a replica tail leg k is on when band bit k is 0 (lower band, larger replica tail)
Xib0ap lon0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib0an lon0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib0bp loff0 lon0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib0bn loff0 lon0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib1ap lon1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib1an lon1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib1bp loff1 lon1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib1bn loff1 lon1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib2ap lon2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib2an lon2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xib2bp loff2 lon2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib2bn loff2 lon2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* feedback replica (half stage): pair device on, tail at vbn (base plus band legs), load as the ring's
Xfrp rep vdd frs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrt frs vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfrq0 rep vdd fru0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=3 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl0 fru0 lg0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtgn0 vbn lon0 lg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp0 vbn loff0 lg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlgd0 lg0 loff0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrq1 rep vdd fru1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=6 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl1 fru1 lg1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtgn1 vbn lon1 lg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp1 vbn loff1 lg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlgd1 lg1 loff1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrq2 rep vdd fru2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 mult=12 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrl2 fru2 lg2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 mult=12 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtgn2 vbn lon2 lg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp2 vbn loff2 lg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlgd2 lg2 loff2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfrld rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfrlb rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xfrr vdd rep vdd sky130_fd_pr__res_high_po w=0.35 l=16.5
* vbp buffer replica (Figure 3-8): half stage with both load devices diode-connected
Xbrp vbp enh brs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrt brs vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrl vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrx vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbru vbp enh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* amplifier: PMOS pair from the supply (switched), NMOS mirror; output vbn
Xasw asrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaa vbn vctrl asrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xab nd rep asrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xand nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xano vbn nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xapd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up: while vbn is below an NMOS threshold, sy is high and Xsui lifts vbn
Xsul sy enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsud sy vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsuo sy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsui vdd sy vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwrep rep vss 2f
.ends qclk_bias
