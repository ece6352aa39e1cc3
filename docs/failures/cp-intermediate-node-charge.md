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

(scratch runs swap/w4, swap/t_old6.) The DC currents match: 7.558 uA up and 7.530 uA dn at
vctrl = 0.950 V, code 2 (0.4 %), so DC mismatch is worth about 1 ps.

**Measurement that shows it** (swap `pump`, run swap/w4: qclk_cp at code 2, output held at
0.950 V, up/upb and dn/dnb driven by complementary pulses with 50 ps edges behind 500 ohm):
the charge of one pulse is not I x width. A 200 ps pulse of up alone takes 2.08 fC out of vctrl
and one of dn alone gives 3.94 fC, where I x width is 1.51 fC. Over 200 to 600 ps the charge is
7.33 uA x width + 0.61 fC (up) and 7.16 uA x width + 2.51 fC (dn): the up pulse acts 84 ps wider
than it is and the dn pulse 351 ps wider. Equal 200 ps pulses leave +1.86 fC in vctrl every period
(the same at 400 and 600 ps), and the loop answers with up pulses 254 ps wider than dn, which is
the +259 ps of the pump alone. In the dn pulse's waveform only 0.14 fC of the 3.9 fC arrives
while the switch is closed; the rest follows over about 8 ns, while pxp (switch to source
device) falls from 1.81 to 1.57 V and pyp (source to cascode) from 1.43 to 1.35 V. The NMOS side
does the same from nxn and nyn, with less charge.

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

**Fix proposed** (not made here; qclk_cp is its designer's). Trials on scratch copies (run folder
swap/fix; devices of md5 9b5ed565af changed as said), pump characterisation and pump-alone loop:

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
