* qclk_div: programmable feedback divider, N = 4 + ratio (ratio = 2*ratio1 + ratio0: N = 4, 5, 6, 7)
*
* Ports: clk ratio0 ratio1 out vdd vss
*   clk     full-swing CMOS clock from the feedback converter (qclk_d2s), at the ring frequency
*   ratio0  ratio1   static CMOS code bits from the logic (LSB first)
*   out     divided clock to the PFD's feedback input; one rising edge every N clk periods
*
* Topology: two cascaded divide-by-2/3 cells (the modular prescaler of C. S. Vaucher et al.,
* "A Family of Low-Power Truly Modular Programmable Dividers in Standard 0.35-um CMOS
* Technology", IEEE Journal of Solid-State Circuits, July 2000): N = 4 + p0 + 2*p1.
* Each cell holds two positive-edge flops and one gate in front of each:
*   cell 1, clocked by clk:    Q1' = NOR(Q1, Q2)     Q2' = Q1 & p0 & L    (flop stores Q2b)
*   cell 2, clocked by Q1:     R1' = NOR(R1, R2)     R2' = R1 & p1        (flop stores R2b)
* With its swallow input low a cell runs 10 -> 00 -> 10 (divide by 2); high, it runs
* 10 -> 01 -> 00 -> 10 (divide by 3). Q1 is high for one clk period per cell-1 cycle and
* clocks cell 2 on its rising edge. L is cell 2's enable for cell 1 (Vaucher's mod signal):
* cell 1 swallows one clk period in the one cell-2 cycle in which R1 is high. L is taken from
* the master latch of the R1 flop, which holds R1' while Q1 is high and follows it while Q1 is
* low, so L is settled before Q1 rises and is held over the Q1-high period at whose end cell 1
* samples it. The path from cell 2 back into cell 1 therefore has two or more clk periods; the
* only path that must close in one clk period is cell 1's own flop -> NOR2 (or NAND3) -> flop
* loop. Each cell works at its own input rate with local logic only.
* out = R1 through two inverters: it rises once per division cycle, always by the same
* clk -> Q1 -> R1 path. Duty cycle of out (R1 high): N=4 50 %, N=5 60 %, N=6 33 %, N=7 43 %.
* Start-up (no reset pin): the four flops have 16 states; by the equations above every one of
* them enters the cycle within one cell-2 cycle, and L is rewritten in every Q1-low phase.
* A scratch start-up bench forced each of the 16 flop states (and both L values for N=7, by
* .ic) for every ratio: at most one wrong output period, then the cycle, at tt 1.5 GHz,
* ss 2 GHz and ff 3 GHz.
*
* Flop (qclk_div_dff): static transmission-gate master-slave flop. Master: TG (open while ck
* low) -> inverter -> clocked-inverter keeper (closed while ck high); slave the same on the
* other phase; output inverter q, and a second inverter qb. No dynamic storage: both latches
* hold through their keepers at any clock rate down to DC.
* Clocks: cell 1 gets ckb1 = inv(clk), ck1 = inv(ckb1), so clk sees one inverter. Cell 2 gets
* ckb2 = the qb inverter of the Q1 flop and ck2 = inv(ckb2). The skew inside a pair (one
* inverter, about 30 ps at tt) is well under the hold margin (clk-to-Q plus one gate, about
* 90 ps at ff).
*
* Devices: all l = 0.15. NMOS sky130_fd_pr__nfet_01v8_lvt in the clk inverters and in cell 1
* (gates and flops, with the Q1 flop's qb inverter that drives ckb2): cell 1's loop sets the
* highest input frequency. Cell 2, the tap of L and the output buffer run at a half or a
* third of the clk rate and use sky130_fd_pr__nfet_01v8 (the *_s copies below): with LVT
* there too the limit in the ss scan rose only from 2.875 to 3.0 GHz. PMOS sky130_fd_pr__pfet_01v8.
* Junctions: one contacted diffusion 0.29 um long a side, ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29), for every device (internal series nodes included).
*
* Sizes and why. Flop figures from a scratch run "flop-char" (one flop, clocked through two
* 0.84/1.68 inverters with a second flop on the same pair, D from a NOR2, Q loaded as Q1 is:
* NOR2, NAND3, a 0.5/1.0 inverter and 1 fF). Divider figures from the div bench (a pulse with
* 50 ps edges through a kit inverter 0.5/1.3 into clk, giving 10-90 % edges of 50-90 ps
* (rise/fall at 700 MHz: tt 71/63, ss 80/88, ff 69/51 ps); 8 fF on
* out; a ratio divides right when the last five output periods are N clk periods within 0.05)
* and from scratch scans of the same circuit in 125-250 MHz steps while sizing.
*   flop TGs 0.5 um n and p; master inverter 0.51/1.02; output inverter 0.6/1.2 (drives the
*     NOR2, the NAND3, its own keeper and the qb inverter); keepers minimum 0.42/0.42 (they
*     never fight a TG, so only their load counts); qb inverter 0.42/0.84, 0.51/1.02 in the Q1
*     flop where it drives ckb2 (8 clock gates of cell 2, the ck2 inverter and 2 fF).
*     Kit bins: the 0.51/1.02 inverters (master, the Q1 flop's qb, ck2) were 0.5/1.0, whose
*     PMOS lay exactly on the kit's model-bin edge at W = 1 um, where the sign-off's ngspice
*     takes the bin above (W 1-3 um); both devices are 2 % wider, so the PMOS lies 2 % inside
*     that bin and the switching point stays (tests/test_bins.py,
*     docs/failures/kit-bin-edges.md). The flop figures below and those at ss and ff were
*     simulated with 0.5/1.0; the tt figures of the div bench are given for both.
*     flop-char, clk-to-Q (ck rising to Q at vdd/2) / setup (D at vdd/2 before ck that
*     pushes clk-to-Q out by 10 %), worst of D rising and falling:
*       LVT flop:       tt 95 / 89 ps    ss 133 / 131 ps    ff 79 / 74 ps
*       standard flop:  tt 113 / 106 ps  ss 157 / 148 ps    ff 87 / 86 ps
*     Cell-1 loop = clk-to-Q + NOR2 (or NAND3) + setup: 235-255 ps at tt and 325-345 ps at
*     ss, as the divider limits below show (one clk period at fmax). A wider NOR2
*     (0.5/2.0) and Q1 output inverter (0.8/1.6) gave no higher limit in the ss scan
*     (3.0 GHz either way): self-loading.
*   NOR2 0.42 n, 1.68 p (two PMOS in series); NAND2 0.6/0.84; NAND3 0.84/0.84 (three NMOS in
*     series): rise and fall about equal into one flop input.
*   clk inverters 0.84/1.68: each drives 8 clock gates of cell 1 (4 a flop) and 2 fF of wire;
*     the first is the only load on clk (about 3 fF).
*   ck2 inverter 0.51/1.02: cell 2 runs at a half or a third of the clk rate.
*   out inverter 0.84/1.68: the PFD input (about 5 fF) plus wire.
* Highest input frequency at which each ratio divides right (div bench, benches/div.py:
* sqrt(2) grid from 0.4 GHz, then five bisection steps, about 1 %), MHz:
*          N=4    N=5    N=6    N=7    all
*   tt    4269   3957   4269   3957   3957
*   ss    3084   2890   3084   2890   2890
*   ff    5596   5187   5596   5187   5187
* Ratios 5 and 7 (cell 1 swallowing, through the NAND3) end first. The same runs, with the
* ring schematic as it stood, gave the ring's highest frequency (band 7, fast end) as
* tt 1677, ss 1407, ff 2170 MHz: divider margin 136 %, 105 %, 139 %.
* Supply power at 700 MHz input (div bench, worst ratio): tt 113 uW, ss 103 uW, ff 123 uW.
* clk -> out delay (clk rising at vdd/2 to out rising at vdd/2) at 700 MHz: tt 0.50 ns,
* ss 0.66 ns, ff 0.41 ns.
* The figures above are of the inverters at 0.5/1.0 and the bench's search then. With the
* inverters at 0.51/1.02, bench div at tt (the bench's present search: a grid from 400 MHz
* and six bisection steps, 50 periods at 25 steps a period; runs ended 2026-12-22 18:52 UTC, and
* 18:46 UTC for the same bench on the tree with 0.5/1.0): N = 4..7 divide right up to 4272 /
* 4003 / 4272 / 3960 MHz (4272 / 3960 / 4272 / 3960 with 0.5/1.0), all ratios up to 3960 MHz
* either way; power at 700 MHz 113.6 uW (113.2), clk -> out delay 0.537 ns (0.538) at 25 steps
* a period.
* Transistors: 100 (four flops of 18, NOR2 x2, NAND2, NAND3, five inverters).
*
* Operating point and gm/ID (tt, from the tables)
*   Command: python3 studies/oppoint.py (from the repository root): qclk_div at N = 7 with clk
*   held at the switching point of its first clock inverter (0.810 V, from a self-biased copy
*   of that inverter), so that both clock inverters sit at theirs; self-biased copies of the
*   other inverter sizes; and four copies with clk and Q1 held low or high (static states set
*   by .nodeset and checked at the rails) for the Q1 flop's clocked-on devices.
*   Tables: docs/tables/gmid_tt.md (|VDS| = 0.9 V, VSB = 0) and docs/tables/inverter_fo4.md
*   (nfet_01v8, not LVT, with Wp = 2 Wn).
*   clk inverters XCK1, XCK2 0.84/1.68 at their switching point: n (lvt) gm/ID 8.8 /V,
*     38 uA/um: docs/tables/gmid_tt.md, nfet_01v8_lvt L = 0.15 um, the gm/ID = 8 row
*     (40.6 uA/um, fT 46 GHz); p gm/ID 5.4 /V, 19 uA/um: pfet_01v8 L = 0.15 um, the gm/ID = 5
*     row (fT 16 GHz); both saturated (|VDS| 0.80 and 0.98 V, vdsat 0.15 and 0.30 V). The
*     switching point is below vdd/2 because the LVT n is the stronger side.
*     Delay: docs/tables/inverter_fo4.md, tt, the Wn = 0.65 and 1.0 um rows (0.84 lies between):
*     FO4 delay 69.9 and 67.5 ps, edges (20-80 %) 52-55 ps falling and 68-70 ps rising. Here
*     the fan-out is below 4: XCK1 drives XCK2 (2.52 um of gate), the ckb gates of two flops
*     (2 x 1.84 um) and 2 fF, XCK2 the ck gates (3.68 um) and 2 fF; with this inverter's input
*     capacitance of 1.24 fF per um of gate (3.13 fF, scratch run sizing/cg.sp: charge into a
*     0.84/1.68 input over a full swing, tt) that is a fan-out of about 3.1 and 2.1. In place
*     (scratch run sizing/ckd.sp: qclk_div at 700 MHz, clk from the div bench's 0.5/1.3 driver,
*     tt) XCK1 takes 41 ps (falling output) and 55 ps (rising), XCK2 32 and 37 ps; ck1 edges
*     (20-80 %) are 25-32 ps, ckb1 35-53 ps: faster and sharper than the table's FO4 figures,
*     for a load on clk of 3.13 fF (the "about 3 fF" above).
*   flop and gate inverters at their switching points (self-biased copies, of 0.5/1.0 where
*     the inverters are now 0.51/1.02, which keeps the ratio and the density): lvt 0.5/1.0,
*     0.6/1.2, 0.42/0.84: n gm/ID 8.8-8.9 /V, 38-39 uA/um (nfet_01v8_lvt L = 0.15 um, the
*     gm/ID = 8 row), p gm/ID 5.3 /V, 19 uA/um (pfet_01v8 L = 0.15 um, the gm/ID = 5 row),
*     switching points 0.814-0.821 V; standard-NMOS XCK4 0.5/1.0 and XO 0.84/1.68: n gm/ID
*     9.1-9.4 /V, 26 uA/um (nfet_01v8 L = 0.15 um, the gm/ID = 10 row), p gm/ID 6.4-6.6 /V,
*     13 uA/um, switching points 0.872-0.881 V. All saturated at the switching point.
*   flop TGs 0.5 n (lvt) / 0.5 p, clocked on: switches in triode, as they should be. Passing a 0
*     the n conducts alone (on resistance x W 0.66 kohm um: 1.3 kohm), passing a 1 the p alone
*     (3.19 kohm um: 6.4 kohm): with equal widths the p side has 4.8 times the n side's
*     resistance, so a rising D ends on the p alone. Into the next inverter's gate (0.51/1.02,
*     about 1.9 fF at 1.24 fF/um, with diffusion about 2.5 fF) that is an RC of about 16 ps
*     (an estimate from these figures, not a simulation), small beside the flop's clk-to-Q
*     above (95 ps at tt).
*   keepers 0.42/0.42, clocked on: triode; n stack 0.69 kohm um (1.6 kohm), p 3.16 kohm um
*     (7.5 kohm): minimum size, they only hold a node that no TG drives.
*
* Wire loads (estimates, not drawn; about 0.1 fF per um of first metal): clock nets 2 fF
* (about 20 um across two flops), flop outputs 1 fF (about 10 um), L 2 fF (about 20 um from
* cell 2 back to cell 1), out 1 fF inside the block.

.subckt qclk_div_inv a y vdd vss wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_inv

* y = !(a & b & c), a next to the output
.subckt qclk_div_nand3 a b c y vdd vss wn=0.84 wp=0.84
XN1 y a n1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 n1 b n2 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3 n2 c vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_nand3

* y = !(a | b), a next to the output
.subckt qclk_div_nor2 a b y vdd vss wn=0.42 wp=1.68
XN1 y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 y b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1 y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_nor2

* static TG master-slave flop, positive edge: d in; mb = master inverter output (!d held while
* ck high); q, qb out
.subckt qclk_div_dff d ck ckb mb q qb vdd vss wt=0.5 wi=0.51 wo=0.6 wq=0.42
* master: TG open while ck low
XTN1 d ckb m vss sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XTP1 d ck m vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XI1 m mb vdd vss qclk_div_inv wn={wi} wp={2*wi}
* master keeper: clocked inverter mb -> m, on while ck high
XF1P1 f1p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P2 m ckb f1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N2 m ck f1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N1 f1n mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: TG open while ck high
XTN2 mb ck s vss sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XTP2 mb ckb s vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XI2 s q vdd vss qclk_div_inv wn={wo} wp={2*wo}
* slave keeper: clocked inverter q -> s, on while ck low
XF2P1 f2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2P2 s ck f2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2N2 s ckb f2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2N1 f2n q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3 q qb vdd vss qclk_div_inv wn={wq} wp={2*wq}
.ends qclk_div_dff

* ---- the same gates and flop with standard-threshold NMOS, for cell 2 (half or a third of the
* clk rate), the latch tap and the output buffer

.subckt qclk_div_inv_s a y vdd vss wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_inv_s

.subckt qclk_div_nand2_s a b y vdd vss wn=0.6 wp=0.84
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_nand2_s

.subckt qclk_div_nor2_s a b y vdd vss wn=0.42 wp=1.68
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1 y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_nor2_s

.subckt qclk_div_dff_s d ck ckb mb q qb vdd vss wt=0.5 wi=0.51 wo=0.6 wq=0.42
XTN1 d ckb m vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XTP1 d ck m vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XI1 m mb vdd vss qclk_div_inv_s wn={wi} wp={2*wi}
XF1P1 f1p mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P2 m ckb f1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N2 m ck f1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N1 f1n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN2 mb ck s vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XTP2 mb ckb s vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
XI2 s q vdd vss qclk_div_inv_s wn={wo} wp={2*wo}
XF2P1 f2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2P2 s ck f2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2N2 s ckb f2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2N1 f2n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3 q qb vdd vss qclk_div_inv_s wn={wq} wp={2*wq}
.ends qclk_div_dff_s


.subckt qclk_div clk ratio0 ratio1 out vdd vss
* ---- cell 1 clock pair, from clk
XCK1 clk ckb1 vdd vss qclk_div_inv wn=0.84 wp=1.68
XCK2 ckb1 ck1 vdd vss qclk_div_inv wn=0.84 wp=1.68
* wire: about 20 um each over two flops
Cwck1 ck1 vss 2f
Cwckb1 ckb1 vss 2f
* ---- cell 1: Q1' = NOR(Q1, Q2); Q2b' = NAND(Q1, ratio0, L)
XD1 q1 q2 d1 vdd vss qclk_div_nor2
XD2 q1 ratio0 lat d2 vdd vss qclk_div_nand3
XF1 d1 ck1 ckb1 f1mb q1 ckb2 vdd vss qclk_div_dff wq=0.51
XF2 d2 ck1 ckb1 f2mb q2b q2 vdd vss qclk_div_dff
* wire: about 10 um each
Cwq1 q1 vss 1f
Cwq2 q2 vss 1f
* ---- cell 2 clock pair, from Q1: ckb2 is the qb output of the Q1 flop
XCK4 ckb2 ck2 vdd vss qclk_div_inv_s wn=0.51 wp=1.02
* wire: about 20 um each over two flops
Cwck2 ck2 vss 2f
Cwckb2 ckb2 vss 2f
* ---- cell 2: R1' = NOR(R1, R2); R2b' = NAND(R1, ratio1)
XE1 r1 r2 e1 vdd vss qclk_div_nor2_s
XE2 r1 ratio1 e2 vdd vss qclk_div_nand2_s
XF3 e1 ck2 ckb2 f3mb r1 r1b vdd vss qclk_div_dff_s
XF4 e2 ck2 ckb2 f4mb r2b r2 vdd vss qclk_div_dff_s
* wire: about 10 um each
Cwr1 r1 vss 1f
Cwr2 r2 vss 1f
* ---- L = R1' held in the R1 flop's master latch while Q1 is high (f3mb = !R1')
XL f3mb lat vdd vss qclk_div_inv_s wn=0.42 wp=0.84
* wire: about 20 um from cell 2 back to cell 1
Cwlat lat vss 2f
* ---- output buffer: out = R1
XO r1b out vdd vss qclk_div_inv_s wn=0.84 wp=1.68
* wire: about 10 um to the block edge
Cwout out vss 1f
.ends qclk_div
