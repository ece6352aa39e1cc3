* qclk_cmp: clocked comparator (StrongARM latch with a NOR SR output latch)
*
* Changed: a PMOS Mtp holds the tail tl at vdd while clk is low (before, tl floated while clk
* was low, held only through M1/M2 at about an input's level less a threshold, so its start at
* each decision followed the detectors' outputs, and in the idle state it was set by leakage).
* Now every internal node has a defined level while clk is low, with no static current (idle
* state below); resolution, offset and delay re-measured (figures below).
*
* Ports: clk  comparator clock from the logic (up to 100 MHz); low: precharge, rising: decide;
*             held low outside the calibration (idle)
*        inp inn  inputs (a detector's outp/outn, common mode about vdd/2)
*        out  1 when inp > inn, held from one clk rising edge to the next
*        vdd vss
*
* Topology: StrongARM latch: NMOS input pair M1/M2 on the clocked tail Mt, cross-coupled NMOS
* M3/M4 and PMOS M5/M6, precharge PMOS M7..M10 on xa, xb, da, db and Mtp on the tail tl while
* clk is low; xa falls first when inp > inn.  Inverters sa = not xa, sb = not xb (Mia*, Mib*)
* feed a NOR SR latch (q = nor(sb, qb), qb = nor(sa, q)); out = not qb through Mo*, with an equal
* dummy Md* on q.
*
* Sizes and reasons (scratch runs of this design, bench cmp: clk 100 MHz with 100 ps edges behind
* 500 ohm; inputs alternating +v/-v every cycle behind 500 ohm, or static behind 60 kohm into
* 500 fF as the detectors present them; offset from a slow input ramp under the kit's mismatch
* models with fixed seeds):
*   M1/M2 4 x 2/0.51 (4.1 um^2 each): for offset.  From the kit's figure (nfet_01v8 Vth
*       3.356 mV*um / sqrt(W*L*mult), with its small-size factors, 1.28 at 2/0.5): sigma Vth
*       about 2.2 mV per device, 3.0 mV for the pair.
*   M3/M4 2/0.3, M5/M6 2/0.3: with 1/0.15 latch devices (their sigma Vth 20 and 36 mV) the
*       offset was 5.3 mV sigma (24 seeds); with 2/0.3 it is 3.3 mV sigma (16 seeds, mean 0.0 mV),
*       i.e. 0.09 % of duty on a duty detector and 0.16 deg on the quadrature detector.
*   Mt 2/0.15, precharge 0.5/0.15 (Mtp on the tail the same), latch and output inverters near
*       minimum (Mia*, Mib* 0.42/1.02).
*   Kit bins: M1/M2 had L = 0.5 um and Miap/Mibp W = 1.0 um, exactly on edges of the kit's model
*       bins, where the sign-off's ngspice takes the bin above (L 0.5-1 um, W 1-3 um); 0.51 and
*       1.02 um lie 2 % inside those bins (tests/test_bins.py).  The figures below were simulated
*       with 0.5 and 1.0 um and were not re-run for the 2 % sizes (bench quad at tt before and
*       after the change: docs/failures/kit-bin-edges.md).
*   A NAND SR latch straight on xa/xb gave 5-10 mV of hysteresis (a NAND input's capacitance
*       depends on its other input); the inverters sa/sb isolate xa/xb.
*   Figures before Mtp (the bench cmp runs of the design): every decision right at +/-0.2 mV
*       (tt, ss, ff) and +/-0.1 mV (tt); delay clk (50 %) to out (50 %) 0.73 ns at 1 mV, 0.55 ns
*       at 50 mV (tt), 0.92/0.70 ns (ss), 0.58/0.44 ns (ff); kickback into the 60 kohm / 500 fF
*       detector outputs +/-2.6 mV transient, under 0.04 mV left at the next sampling instant
*       (tt); about 26 uW at 100 MHz (tt).
* Figures with Mtp (schematic, a scratch bench of the same kind, not committed, 2026-12-20
* 18:21-18:52 UTC; design old = before Mtp, new = this netlist; clk
* 100 MHz, 100 ps edges behind 500 ohm; decisions read 0.3 ns before the next rising edge; the
* delay is the mean over rising and falling out edges, 3 decisions of each):
*   Resolution (inputs alternating +v / -v about vdd/2 every cycle behind 500 ohm, 12
*       decisions): every decision right at +/-0.2 mV at tt, ss and ff and at +/-0.1 mV at tt.
*   Delay at 1 mV / 50 mV: tt 0.731 / 0.546 ns (old 0.709 / 0.514 on this bench), ss 1.002 /
*       0.768 ns (old 0.958 / 0.721), ff 0.533 / 0.400 ns (old 0.510 / 0.375): Mtp adds 22-47 ps,
*       the time Mt takes to pull tl down from vdd before M1/M2 conduct.
*   Offset under the kit's mismatch (MC_MM_SWITCH = 1, seed 1, 16 comparators in one deck, each
*       drawing its own mismatch; a differential ramp from -12 to +12 mV over 160 cycles behind
*       500 ohm; the offset is the input at the single change of the decisions): sigma 3.26 mV,
*       mean -0.25 mV (old, the same deck: sigma 3.38 mV, mean +0.14 mV); every comparator's
*       decisions changed exactly once.
*   Kickback (1 mV static behind 60 kohm into 500 fF on each input): the differential just
*       before each rising edge went from 1.000 to 0.974 mV over 7 decisions (old 0.961); within
*       a cycle 3.3 mV pp differential (old 3.1), common mode -29 / +15 mV (old -25 / +10 mV).
*   Supply at 100 MHz, tt: 14.5 uA mean, 26 uW (old 12.5 uA on this bench): Mtp charges the tail
*       to vdd each cycle.
*   Idle (clk low, inputs at the detectors' disabled levels vss / vdd, I and Q running; the
*       idle_tt run in qclk_ddet's header): tl, da, db, xa, xb at vdd, sa, sb at vss, the latch
*       and out at its last state, all static; 0.009 uA for three comparators (leakage).  Before
*       Mtp, tl sat at 1.387 V there (through M2, whose gate was at vdd).  That deck (idle_tt2
*       against idle_tt_oldcmp, 19:00-19:05 UTC) took the same Newton iterations with either
*       design (42564 for 13007 time points); the cost of the comparators in the closed loop
*       was not measured here.
*   Bench quad with this comparator (tt, 700 MHz; qclk_ddet's header): 36 decisions, cal_fail 0.
* Junction areas: every finger of width W has ad = as = 0.29*W um^2, pd = ps = 2*(W+0.29) um.
* Wire loads Cw* are estimates (about 0.1 fF per um of first metal; out 20 um).
.subckt qclk_cmp clk inp inn out vdd vss
XMt tl clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp tl clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1 da inp tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.51 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XM2 db inn tl vss sky130_fd_pr__nfet_01v8 w=2 l=0.51 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XM3 xa xb da vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 xb xa db vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 da clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 db clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMian sa xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiap sa xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMibn sb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMibp sb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XMsqn1 q sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsqp1 q sb sq vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsqp2 sq qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsqbn1 qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsqbp1 qb sa sqb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsqbp2 sqb q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn qd q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdp qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwxa xa vss 0.5f
Cwxb xb vss 0.5f
Cwsa sa vss 0.5f
Cwsb sb vss 0.5f
Cwq q vss 0.5f
Cwqb qb vss 0.5f
Cwout out vss 2f
.ends qclk_cmp
