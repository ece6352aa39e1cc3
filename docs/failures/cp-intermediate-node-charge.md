# qclk_cp: charge of the switched legs' inner nodes sets the loop's static offset

**Seen.** The whole transistor loop (bench loop, tt, 700 MHz, pump code 6, the blocks of the first
cut) locked with the feedback 391 ps late. In the scaffold with one block swapped in at a time
(benches/scaffold/swaps.py, schematic, tt, 700 MHz; docs/loop-design.md, "Swapping in the
transistor blocks") the offset comes with the pump and with no other block:

| blocks in transistors | pump | static offset |
|---|---|---:|
| oscillator (bias, ring, converters, divider) | ideal | -0.3 ps |
| + reference buffer and PFD | ideal | -15.7 ps |
| + pump | qclk_cp, code 2 (md5 9b5ed565af) | +19.9 ps |
| + pump, first cut | qclk_cp and qclk_pfd of the first cut, code 6 (this oscillator) | +397.8 ps |
| pump alone, symmetric drive, ideal PFD | qclk_cp, code 2 | +259.2 ps |
| pump alone, symmetric drive, ideal PFD | qclk_cp first cut, code 6 | +510.9 ps |

(scratch runs, not kept.) The DC currents match: 7.558 uA up and 7.530 uA dn at vctrl = 0.950 V,
code 2 (0.4 %), so DC mismatch is worth about 1 ps.

**Measurement that shows it** (swap `pump`, the same scratch run: qclk_cp at code 2, output held
at 0.950 V, up/upb and dn/dnb driven by complementary pulses with 50 ps edges behind 500 ohm): the
charge of one pulse is not I x width. A 200 ps pulse of up alone takes 2.08 fC out of vctrl and
one of dn alone gives 3.94 fC, where I x width is 1.51 fC. Over 200 to 600 ps the charge is 7.33
uA x width + 0.61 fC (up) and 7.16 uA x width + 2.51 fC (dn): the up pulse acts 84 ps wider than
it is and the dn pulse 351 ps wider. Equal 200 ps pulses leave +1.86 fC in vctrl every period (the
same at 400 and 600 ps), and the loop answers with up pulses 254 ps wider than dn, which is the
+259 ps of the pump alone. In the dn pulse's waveform only 0.14 fC of the 3.9 fC arrives while the
switch is closed; the rest follows over about 8 ns, while pxp (switch to source device) falls from
1.81 to 1.57 V and pyp (source to cascode) from 1.43 to 1.35 V. The NMOS side does the same from
nxn and nyn, with less charge.

**Cause.** J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.6.1:
with the switches at the rails and the current sources on the output, the nodes between switch
and source move only by the source's overdrive, and "since both the NMOS and PMOS current sources
always turn on each cycle, any charge injection will cancel out to first order with equal
current source device sizes". Here the two sides are not equal: per 2.5 uA unit the PMOS side has
a 1.68/0.15 switch, a 1.17/0.15 dummy, a 1.5/0.5 source and a 2/0.5 cascode, the NMOS side
0.84/0.15, 0.84/0.15, 0.5/0.5 and 1/0.5. The PMOS side returns about four times the excess
charge of the NMOS side (2.51 against 0.61 fC), and the cascodes add a second inner node per leg. The legs cannot settle in a 200 ps pulse (the
sources are nearly off between pulses), so each pulse mostly moves the inner nodes' charge, which
then drains into vctrl through the nearly-off source and cascode.

In the present version the dummy widths are tuned so that, with qclk_pfd's own edges, most of the
excess cancels: the held pump of swap 2 leaves +0.39 fC a period (-38.5 nA), and the loop ends at
+19.9 ps (+36 ps from the pump on top of the PFD's -16 ps). That cancellation rests on the timing
of dn and dnb against each other, not on the pump itself: driven by a symmetric source it leaves
+1.86 fC. The block's own header reports +55 ps at ss and -60 ps at ff with the PFD. The slow
return of the charge also raises the ripple on vctrl within a reference cycle from 0.02 mV
(ideal pump, swap 2) to 0.44 mV (swap 3); with the first cut it was 3.3 mV.

**Fixes proposed.** Trials on scratch copies (not kept; devices of md5 9b5ed565af changed as
said), pump characterisation and pump-alone loop:

| trial | equal 200 ps pulses leave | pump alone: static offset |
|---|---:|---:|
| as is | +1.86 fC | +259 ps |
| A: dummy switches removed | +2.57 fC | +349 ps |
| B: NMOS switch, dummy, source, cascode and their reference and mirror legs sized as the PMOS ones (1.68, 1.26, 1.5/0.5, 2/0.5) | +0.59 fC | +80 ps |
| C: as B, without dummy switches | +0.27 fC | +51 ps |
| D: no cascodes, no dummies | +2.37 fC | +319 ps |

1. At least: make the two sides equal, as the dissertation asks (trial C; in the loop with the
   transistor PFD see docs/loop-design.md). Each side then still returns about 5 fC late (about
   680 ps of its own current), so the cancellation is between NMOS and PMOS behaviour and will
   move with the corners; ss and ff were not run here.
2. Better: current steering, so that no inner node moves. Each leg's source and cascode stay on
   and a pair of switches at the cascode's drain steers the current either to vctrl or to a dump
   node held at vctrl by a unity-gain buffer (the dissertation's section 4.6.1 names this choice
   and its cost: the buffer's offset gives an offset that depends on vctrl). The charge of a
   pulse is then I x width, and the vctrl ripple falls to that of the ideal pump.
Either fix is checked with swaps.py: `--swap pump cp 3` (static offset within +/-5 ps, and the
held pump of swap 2 within +/-0.05 fC a period), then at ss and ff.

## Steering pumps tried in its place (2026-12-20; none adopted)

**Bench.** Scratch PFD-and-pump decks (not kept): the PFD with its input buffers (qclk_pfd with
the rst pin, rst held high to 1 ns and released over 100 ps), ref and fb at 100 MHz from pulse
sources with 100 ps edges behind 200 ohm, one PFD and pump a ref-to-fb offset (-50 to +50 ps), the
pump's out held by a source, iref 10 uA from vdd with 10 Mohm beside it (as decks.iref_source),
trap, 10 ps maximum step, 6 reference cycles with the charge taken over the last 2. Static offset:
where the net charge a cycle crosses zero (interpolated); gain: the slope of the charge against
offset divided by the mean of the DC up and dn currents at that code and out. DC: the pump alone
with up (dn) held on, out swept by a source (as qclk_decks/blockparams.py pump_dc). Pulse test: the
pump alone, one side driven by complementary pulses of 200, 400 and 600 ps (50 ps edges behind 200
ohm), the charge a period against width. The variants S1 and S2 were made by scratch scripts; all
ran with qclk_pfd as it stood at 18:26 UTC with its rst pin (md5 7c727ebd08), schematic, at the
corner named (ss: 1.71 V, 105 C, res and cap high; ff: 1.89 V, -20 C, low). The present pump on
this bench (tt, code 3, out 0.9 V): +39.4 ps, gain 1.08.

**S1: steering at the cascodes' drains.** The legs and their cascodes as now (no rail switches, no
dummies, no switch replicas), the cascodes' drains of a side joined (sn, sp), and one pair of
switches a side from there to out or to a dump node. Scratch only: the dump node held at out by a
behavioural follower (E source), to find the best this switching can do.

| variant (MOS, without the dump's follower) | figure | tt | ss | ff |
|---|---|---|---|---|
| S1, switches nfet 1/0.15 and pfet 2/0.15 on up/upb and dnb/dn (54) | code 3, out vdd - 0.9 V | -46.8 ps, gain 1.12 | - | - |
| S1k, each switch gate from a skewed inverter of the complementary signal (fast turn-on, slow turn-off: make-before-break; 62) | code 0 / 3 / 15, out vdd - 0.9 V | -17.3 / +7.4 / +9.4 ps | -5.2 / +14.1 / +12.0 ps | -52.1 / -3.2 / +7.9 ps |
| S1k | gain within 20 ps of the offset, codes 0 / 3 / 15 | 1.00 / 1.09 / 1.09 | 1.06 / 1.02 / 1.04 | 1.23 / 1.11 / 1.06 |
| S1k, dump 2 mV above out | code 0, out 0.9 V | -29.8 ps (-6.9 ps/mV) | - | - |
| S1w, switches 4 times wider (62) | code 0 / 3 | -320 / -92 ps | - | - |
| S1h, switches half as wide (62) | code 0 at out 0.5 / 0.9 / 1.2 V | +83.4 / +22.4 / -59.9 ps | - | +5.3 ps (0.99 V) |
| S1h | code 3 at out 0.5 / 1.2 V | +33.1 / +12.9 ps | - | - |

Why it fails. With full-swing gates the switches at the output's level conduct only near the top
(NMOS) or the bottom (PMOS) of their gate swing (nfet at sn = 0.82 V: threshold about 0.85 V with
its body effect, estimated from the gm/ID table), so complementary drive leaves both switches of a
pair off at the crossing: sn dipped 30 mV each edge in S1. Make-before-break fixes the crossing,
but then the steer node moves when the current is shared by two switches and moves back when one
carries it; sp holds all 16 PMOS cascode drains (about 20 fF) and at 2.5 uA its recovery takes
about 300 ps, longer than the 210-250 ps pulses (pulse test, tt, code 0: the dn side gave +0.061
fC = 25 ps of its current more than I x width, +41 ps at ff). What is left depends on the
switches' operating region, which moves with out (at 0.9 V both sit near the edge of saturation;
the NMOS switch loses overdrive toward vdd - 0.6 V, the PMOS one toward 0.5 V), so code 0 misses
by up to 83 ps across out. And the dump must follow out within about 1 mV at code 0 (6.9 ps/mV,
the steer nodes' capacitance): a 5-transistor follower (LVT pair 4/0.5, PMOS mirror 2/1, 10 uA;
.op, tt) sat 6 mV below out at 0.9 V, 15 mV at 1.1 V and 54 mV at 1.2 V. One cascode a side in
place of the legs' cascodes (m = 4, to shrink sn and sp) cost the currents at code 15: dn 36.7 uA
and up 38.5 uA (mismatch +5.0 %) against 40.2 uA (DC, tt).

**S2: steering pair as the cascode.** The legs' sources (gates as now) drain into one node a side
(tn, tp); a pair of L = 0.5 devices from there, each 4 units of the reference cascodes' geometry
(nfet 1/0.5, pfet 2/0.5), sends the current to out or to the dump node, and is also the cascode:
its on gate sits at the reference cascode's gate (iref, vcp), so tn and tp sit where the
reference's source nodes do. The dump then only needs to stay where the pair stays saturated. DC
(tt, code 3): mismatch +0.08 % at 0.5 V and +0.47 % at vdd - 0.6 V (now +0.12 and +0.49 %), +0.74
/ +1.14 % at ss (now +0.85 / +1.24), -0.06 / +0.42 % at ff (-0.04 / +0.42); compliance 0.34 V and
vdd - 0.34 V at tt (now 0.33 and vdd - 0.32), 0.40 / vdd - 0.39 at ss (0.39 / 0.36), 0.30 / vdd -
0.31 at ff (0.29 / 0.29). A single 4 um (8 um) finger in place of four gave 1.2-1.6 % of mismatch
(the kit's models are binned by width).

| variant (MOS, without the dump's follower) | tt, code 3, out 0.9 V | tt, code 0 |
|---|---|---|
| S2, gates between two rails 0.3 V apart (iref / vbn, vcp / vbp, each through a res_high_po of l = 29.2 with a 0.8 pF MIM), drivers nfet 0.42 and pfet 0.84 with its body at vdd (52) | +320 ps, still moving 0.13 fC a cycle | - |
| the same, drivers nfet_lvt 2 and pfet 4 with its body at the rail, rails through l = 2 um with 1.25 pF MIMs (52) | +64.9 ps, gain 1.45 | - |
| pulse test of the last | each pulse, up or dn, left +0.96 to +0.97 fC in out beyond I x width (less up charge, more dn charge) | - |
| behavioural gate drive (scratch only), the same 0.3 V swing, crossing at mid-swing | +38.5 ps | +23.2 ps |
| behavioural, 0.3 V swing, make-before-break | +44.4 ps | +29.3 ps |
| behavioural, make-before-break, full swing (nfet gates 0 to iref, pfet gates vdd to vcp) | -5.1 ps, gain 1.04 | +0.9 ps |

The last row says that the topology works: with ideal drive the offset is the PFD's own width
difference (the mean of up and upb less the mean of dn and dnb: +3.8 ps at zero offset, tt). The
0.3 V swing is too small for the PMOS pair: the off device leaks 0.5 % of its current (55 nA at
code 3), which the loop answers with about 45 ps. The transistor drivers failed on their own
edges: the NMOS pair's pull-up from a 1.05 V rail has 0.35 V of overdrive and took about 300 ps,
the drivers' input edges kicked the small-swing gates by 0.2 V, and each edge took 5-10 fC from a
rail whose droop moves tn and tp. With full swing a gate would take 18-47 fC an edge (estimated
from the gate areas), so that on a rail of C_r the tail node moves by C_g V / C_r and the pulse's
charge by C_t times that (C_t about 7 fF, tn; estimated): to keep that under 1 % of a code-0 pulse
the rails would need about 25 pF, or a regulated rail fast against a 50 ps edge. Not tried: such
rails, bootstrapped gates.

**Outcome.** None of these met the aims (static offset within 20 ps and gain 1.0 +/- 0.1 at tt, ss
and ff, codes 0, 3 and 15, out 0.5 V to vdd - 0.6 V) within about 12 MOS more than the 73 of the
present pump, so qclk_cp keeps its topology; its header gives its figures with the present PFD.
The most promising is S2 with full-swing, make-before-break drive from rails that hold the gates'
on level within about 1 mV through each edge.
