* qclk_pfd: tri-state phase-frequency detector with a delay in its reset (no dead band).
* J. G. Maneatis, Precise Delay Generation Using Coupled Oscillators, section 4.6.1, Figure 4-16:
* two resettable flip-flops with D = 1, clocked by ref and fb, reset together by the AND of
* their outputs through a delay, so that in phase both outputs give equal, non-zero pulses.
*
* A reset pin rst (the reset chain's last inverter is a NOR with it) lets qclk_core hold the PFD
* reset and the pump idle while the filter is preset (hold), so that the closed loop starts from
* the circuit's own reset; the NOR is sized so that the minimum pulse and the gain near zero are
* those of the chain without the pin (figures below). Wire-load estimates on the reset path (n0,
* dl0, rst); the internal reset node is rsti.
*
* Ports: ref fb rst up upb dn dnb vdd vss
*   ref, fb: CMOS clocks (from qclk_refbuf and qclk_div); rising edges count.
*   rst: reset (static CMOS level; qclk_core drives it from hold, which the logic holds high
*     whenever en is low): high holds both flops reset and disarmed, so up = dn = 0 (the pump
*     idle) with both clocks running; released, each side arms once its input is low and sets
*     at its next rising edge, as after the internal reset (a side whose input is high at the
*     release waits for its next rising edge).
*   up (upb): high (low) from a ref rising edge until the reset; up is wider when ref leads fb.
*   dn (dnb): high (low) from a fb rising edge until the reset.
*   up/upb and dn/dnb are complementary with matched edges (both drive qclk_cp: up and dnb its
*   switches, upb and dn its dummies).
*
* Topology (static CMOS, every node driven at all times):
*   input buffers: two inverters on each input (0.84/1.68), so the outside sees one small gate.
*   flip-flop (one clocked by ref_i, one by fb_i), D = 1, asynchronous reset rst / rstb:
*     master  ma  = NOT(rst + clk . mab),  mab = NOT(ma): ma is set while clk is low, holds
*             while clk is high, and is cleared by rst;
*     slave   qb  = NOT((clk . ma + q) . rstb),  q = NOT(qb): q rises at the clock edge once ma
*             is set, holds, and is cleared by rstb.
*     After a reset with clk still high, ma stays cleared, so the flop waits for the next edge.
*     The state is held in qu/qbu (ref side) and qd/qbd (fb side). With rst high the DC
*     solution is the reset state (qu = qd = 0, mau = mad = 0), so a bench starts the PFD from
*     its own reset by holding rst high at t = 0 and releasing it; no .ic is needed.
*   reset: n0 = NAND(qu, qd) (two series stacks in parallel with the inputs in swapped order,
*     so that neither input is faster), dl0 = NOT(n0), rstb = NOR(dl0, rst), rsti = NOT(rstb)
*     (rstb low and rsti high reset the flops). The NAND, the inverter, the NOR and the flop's
*     reset path make the reset delay; rst's PMOS sits at the vdd end of the NOR's stack, so in
*     normal operation the stack acts as one PMOS switched by dl0.
*   outputs: up = two inverters after qu; upb = an always-on transmission gate and one inverter
*     after qu (the gate matches the first inverter's delay); dn/dnb the same after qd, with the
*     last stages 1.5 times larger (they drive the PMOS switches and dummies of the pump): NMOS
*     2.52 against 1.68, PMOS 5.1 against 3.36 (1.52 times: 5.04 um lay 0.8 % above the kit's
*     model-bin edge at W = 5 um; 5.1 um lies 2 % inside the bin above it, W 5-7 um, the bin
*     that 5.04 um was in, tests/test_bins.py; the figures below were simulated with 5.04 um and
*     were not re-run for the 1.2 % width; bench loop after it: docs/failures/kit-bin-edges.md).
*
* Sizes and reasons:
*   Reset delay: the minimum pulse (both outputs, in phase) was set from a scratch PFD + pump
*     bench (not kept). With the reset taken straight from the NAND the minimum pulse was 165 ps
*     at tt, and the detector's gain within +/- 20 ps of zero was 1.56 nA/ps against the nominal
*     0.98 nA/ps of the 9.8 uA pump used there (the later pulse is cut while its buffers are
*     still switching, and the pump's nodes have not settled); two inverters more (about 210 ps
*     at tt) bring it to 1.13 nA/ps, and 270 ps to 1.03 nA/ps. 210 ps is kept as the compromise
*     with the ripple and noise of the overlap; it is a little above the 100-200 ps first aimed
*     at, for the linearity of the gain.
*   Slave reset pull-up 2.52 um, q inverter 1.26/2.52, NAND 1.68: fast reset path, so that the
*     pulse width is set by the inserted delay rather than by slow edges.
*   rst pin (the NOR that was the chain's last inverter, 1.26/2.52): dl0's NMOS 1.47, rst's
*     NMOS 0.84, PMOS stack 2.52 + 2.52. The NOR's falling edge (the reset's assertion) sets the
*     minimum pulse; its rising edge (the release) only re-arms the flops, so its PMOS stack
*     keeps the old inverter's gate load on dl0 and has half its pull-up. Tried at tt on the
*     PFD-and-pump deck (below): PMOS 5.04 + 5.04 with NMOS 1.26 + 1.26 gave a minimum pulse of
*     235 ps and a gain near zero of 1.08 (dl0 more loaded); PMOS 2.52 + 2.52 with NMOS 1.26 +
*     1.26, 217 ps and 1.15; NMOS 1.68 + 0.84, 206 ps and 1.20; NMOS 1.47 + 0.84 (kept), 210 ps
*     and 1.20, as before the pin (209 ps, 1.20).
*   Other gates near minimum (0.42-0.84 NMOS, 0.84-1.68 PMOS): the PMOS of the kit is about
*     2-3 times weaker, so PMOS are 2 times the NMOS (docs/tables/inverter_fo4.md: FO4 about
*     70 ps at tt, 90 ps at ss).
*
* Figures with the rst pin (schematic, scratch runs of 2026-12-20 18:18-18:23 UTC, their folders
* not kept, against the design before the pin started by .ic as before: the PFD-and-pump deck
* of qclk_decks/blockparams.py, pfd_deck and pfd_gain, code 3
* pump of analog/qclk_cp.spice as committed then, out held at vdd - 0.9 V, ref and fb at 100 MHz
* with 100 ps edges behind 200 ohm, offsets -10 and +10 ps, rst released at 1 ns):
*   corner                 minimum pulse   gain near zero (of nominal)   static offset   delay
*   tt 1.8 V 25 C          210.0 ps        1.197                         +36.9 ps        282 ps
*   ss 1.71 V 105 C        280.9 ps        1.132                         +80.0 ps        367 ps
*   ff 1.89 V -20 C        167.1 ps        1.251                         -15.0 ps        225 ps
*   before the pin: tt 208.7 ps, 1.203, +36.9 ps; ss 279.8 ps, 1.142, +79.1 ps; ff 166.1 ps,
*   1.242, -15.0 ps (the same deck). The static offsets differ from the scratch benches' figures
*   below (other bench, offsets and pump).
* rst (schematic, scratch runs of 2026-12-20, tt ended 18:25 UTC, ss and ff 19:07 UTC, their
* folders not kept: four PFD + pump copies on one ref and fb, fb 3 ns after ref, rst high
* for the first 4 cycles from the DC point with both clocks running, then released in one copy
* each with ref high and fb low, fb high and ref low, both high, both low): while rst is high,
* up and dn stay below 22 uV and upb and dnb within 0.3 mV of vdd at tt, ss and ff, and the
* pump's net charge is 0.0004 fC a cycle at tt (0.015 at ss, 0.0001 at ff); after the release
* no up (dn) pulse starts before the next rising edge of ref (fb): at tt the first up rises
* 281-283 ps after ref's next edge and the first dn 296-298 ps after fb's (ss 367-369 / 388-390
* ps, ff 225-226 / 235-237 ps). Released with ref high and fb low, fb's edge comes first and the
* PFD reads fb leading by 7 ns (dn 7.2 ns wide, up at the minimum pulse, 208 ps at tt), as a
* tri-state PFD does after any reset at that phase; in the other three copies up leads by
* 3.2 ns and dn is the minimum pulse (198-199 ps at tt).
*
* Figures of the design before the rst pin (scratch benches, not kept, ngspice, trap; code 3
* pump as load; not re-run with the pin):
*   Minimum pulse (in phase, at the pump's switch gates, vdd/2): up 216 ps, dnb low 209 ps at tt;
*     288 / 280 ps at ss 1.71 V 105 C; 172 / 163 ps at ff 1.89 V -20 C.
*   Gain, PFD + pump at code 3 (10 uA), mean pump current versus ref-to-fb offset dt
*     (dt > 0: ref leads), from -500 to +500 ps: tt 0.954 nA/ps (nominal 10 uA / 10 ns =
*     1 nA/ps); within +/- 20 ps of zero 1.14 nA/ps, +/- 5 ps 1.15 nA/ps: no dead band, and the
*     small-signal gain is about 1.2 times the large-signal one. ss 0.946 and 1.08 nA/ps; ff
*     0.965 and 1.19 nA/ps. The up - dn width difference follows dt with a slope of 1.0 for
*     large offsets and about 1.13 near zero.
*   Static offset (dt at which the mean pump current is zero): about +1 ps at tt, +55 ps at ss,
*     -60 ps at ff (charge exchanged by the pump's intermediate nodes, see qclk_cp).
*   Works from 20 MHz to 250 MHz (tt; at 250 MHz: pulses 313 / 200 ps for dt = 100 ps, gain
*     2.6 nA/ps against 2.5 nominal), and detects frequency: ref 100 MHz against fb 80 MHz gives
*     a mean pump current of -4.8 uA (up), 80 against 100 MHz +4.7 uA.
*   Supply current at 100 MHz, in phase, driving the pump: 49.7 uA at tt
*     (89 uW), 48.5 uA at ss, 51.7 uA at ff.
*   Bench sources: PULSE with 50 ps edges behind 200 ohm on ref and fb; pump output held at 0.9 V.
*
* Junction areas: every MOS finger has ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (contacted
* diffusion 0.29 um long). Wire loads are estimates (0.1 fF per um of first metal), named Cw*.

.subckt qclk_pfd ref fb rst up upb dn dnb vdd vss
* input buffers
XMIR1N refb_i ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIR1P refb_i ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIR2N ref_i refb_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIR2P ref_i refb_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIF1N fbb_i fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIF1P fbb_i fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIF2N fb_i fbb_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIF2P fb_i fbb_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* flip-flop clocked by ref (up)
XMA1Nu mau rsti vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2Nu mau ref_i a1u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3Nu a1u mabu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1Pu a2u rsti vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2Pu mau ref_i a2u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3Pu mau mabu a2u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBuN mabu mau vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBuP mabu mau vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1Nu qbu ref_i s1u vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2Nu s1u mau s2u vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS3Nu qbu qu s2u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4Nu s2u rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS1Pu qbu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMS2Pu s3u ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3Pu s3u mau vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4Pu qbu qu s3u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQuN qu qbu vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMQuP qu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* flip-flop clocked by fb (dn)
XMA1Nd mad rsti vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2Nd mad fb_i a1d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3Nd a1d mabd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1Pd a2d rsti vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2Pd mad fb_i a2d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3Pd mad mabd a2d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBdN mabd mad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBdP mabd mad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1Nd qbd fb_i s1d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2Nd s1d mad s2d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS3Nd qbd qd s2d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4Nd s2d rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS1Pd qbd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMS2Pd s3d fb_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3Pd s3d mad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4Pd qbd qd s3d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQdN qd qbd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMQdP qd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset: NAND(qu, qd), delay chain, rstb/rst
XMR1N n0 qu r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2N r1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR3N n0 qd r2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR4N r2 qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1P n0 qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMR2P n0 qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDL0N dl0 n0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMDL0P dl0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* rstb = NOR(dl0, rst): the external reset rst (high) holds rstb low, both flops reset
XMDL1N rstb dl0 vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
XMDL2N rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDL1P rstb dl0 dlp vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMDL2P dlp rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMRIN rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRIP rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* outputs
XMO1uN o1u qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1uP o1u qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO2uN up o1u vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO2uP up o1u vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMTNu o2u vdd qu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPu o2u vss qu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO3uN upb o2u vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO3uP upb o2u vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMO1dN o1d qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1dP o1d qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO2dN dn o1d vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMO2dP dn o1d vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XMTNd o2d vdd qd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPd o2d vss qd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO3dN dnb o2d vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMO3dP dnb o2d vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
* estimated wire loads (0.1 fF per um of first metal)
Cwup up vss 5f
* up: 50 um from the PFD to the pump's switch row
Cwupb upb vss 5f
* upb: 50 um, routed beside up
Cwdn dn vss 5f
* dn: 50 um
Cwdnb dnb vss 5f
* dnb: 50 um
Cwrstb rstb vss 2f
* rstb: 20 um, spans both flip-flops
Cwrsti rsti vss 2f
* rsti: 20 um
Cwn0 n0 vss 0.5f
* n0: 5 um, the NAND to the first delay inverter
Cwdl0 dl0 vss 0.5f
* dl0: 5 um, the first delay inverter to the NOR
Cwrst rst vss 1f
* rst: 10 um, the pin to the NOR
Cwrefi ref_i vss 1f
* ref_i: 10 um
Cwfbi fb_i vss 1f
* fb_i: 10 um
.ends qclk_pfd
