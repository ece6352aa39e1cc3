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
* clocks cell 2 on its rising edge. L is cell 2's "enable" for cell 1: cell 1 swallows one clk
* period in the one cell-2 cycle in which R1 is high. L is taken from the master latch of
* the R1 flop (it holds R1' while Q1 is high, and follows it while Q1 is low), so L is settled
* before Q1 rises and is held over the whole Q1-high period in which cell 1 samples it: the
* path from cell 2 back into cell 1 has two or more clk periods, and the only path that has to
* close in one clk period is cell 1's own flop -> NOR2/NAND3 -> flop loop (local logic only).
* out = R1, buffered: it rises once per division cycle, one clk -> Q1 -> R1 path after a clk
* rise. Duty cycle of out (R1 high): N=4 50 %, N=5 60 %, N=6 33 %, N=7 43 %.
* Start-up: every one of the 16 states of the four flops enters the cycle within one cell-2
* cycle (exhaustive cycle-level check of the equations above; the transistor bench also
* starts from forced states), and the master latch L is rewritten every Q1-low phase: no reset.
*
* Flop (qclk_div_dff): static transmission-gate master-slave flop. Master: TG (open while
* ck low) -> inverter -> clocked-inverter feedback (closed while ck high); slave the same on
* the other phase; output inverter q and a small second inverter qb. No dynamic storage: both
* latches hold through their feedback inverters at any clock rate down to DC.
* Clocks: cell 1 gets ckb1 = inv(clk), ck1 = inv(ckb1); cell 2 gets ckb2 = inv(Q1),
* ck2 = inv(ckb2). A clock pair's skew (one inverter, about 30 ps at tt) is shorter than the
* hold margin (clk-to-Q plus one gate, over 120 ps at ff).
*
* Devices: NMOS sky130_fd_pr__nfet_01v8_lvt everywhere (speed: the cell-1 loop sets the
* highest input frequency; LVT NMOS needs l >= 0.15 and w >= 0.42), PMOS sky130_fd_pr__pfet_01v8,
* all at l = 0.15. Junctions: one contacted diffusion 0.29 um long a side,
* ad = as = 0.29*W, pd = ps = 2*(W + 0.29), for every device.
*
* Sizes and why (scratch runs in the divider's run folder: flop-char bench, one flop clocked
* through the cell-1 clock inverters, loaded as Q1 is; divider bench, 8 fF on out):
*   flop TGs 0.5 um n and p, master inverter 0.5/1.0, output inverter 0.6/1.2 (drives the
*     NOR2, the NAND3, cell 2's clock inverter and its own feedback), feedback clocked
*     inverters minimum 0.42/0.42 (they never fight the TG, so only their load counts).
*     Simulated clk-to-Q (ck rising to Q at vdd/2) and setup (D at vdd/2 before ck, 10 %
*     push-out) at tt / ss / ff: 95 / 128 / 74 ps and 85 / 126 / 67 ps (worst of D rising and
*     falling). Cell-1 loop = clk-to-Q + NOR2 + setup, about 210 ps at tt, 290 ps at ss.
*   NOR2 0.42 n, 1.68 p (two PMOS in series); NAND2 0.6/0.84; NAND3 0.84/0.84 (three NMOS in
*     series): about equal rise and fall into one flop input.
*   clk inverters 0.84/1.68: they drive 16 clock gates of cell 1 plus 2 fF of wire each; the
*     first is the only load on clk (about 3 fF).
*   cell-2 clock inverters 0.5/1.0: cell 2 runs at a half or a third of the clk rate.
*   out inverter 0.84/1.68: the PFD input (about 5 fF) plus wire.
* Divider bench (pulse through a kit inverter into clk, 8 fF on out), highest input frequency
* at which every ratio divides right: tt > 4 GHz, ss 2.5 GHz, ff > 5 GHz; supply current at
* 700 MHz tt about 62 uA (0.11 mW); clk -> out delay at tt about 470 ps.
*
* Wire loads (estimates, not drawn; about 0.1 fF per um of first metal): clock nets 2 fF
* (about 20 um across two flops), flop outputs 1 fF, L 2 fF (crosses from cell 2 to cell 1),
* out 1 fF inside the block.

.subckt qclk_div_inv a y vdd vss wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_inv

* y = !(a & b)
.subckt qclk_div_nand2 a b y vdd vss wn=0.6 wp=0.84
XN1 y a n1 vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 n1 b vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends qclk_div_nand2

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
.subckt qclk_div_dff d ck ckb mb q qb vdd vss wt=0.5 wi=0.5 wo=0.6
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
XI3 q qb vdd vss qclk_div_inv wn=0.42 wp=0.84
.ends qclk_div_dff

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
XF1 d1 ck1 ckb1 f1mb q1 q1b vdd vss qclk_div_dff
XF2 d2 ck1 ckb1 f2mb q2b q2 vdd vss qclk_div_dff
* wire: about 10 um each
Cwq1 q1 vss 1f
Cwq2 q2 vss 1f
* ---- cell 2 clock pair, from Q1
XCK3 q1 ckb2 vdd vss qclk_div_inv wn=0.5 wp=1.0
XCK4 ckb2 ck2 vdd vss qclk_div_inv wn=0.5 wp=1.0
* wire: about 20 um each over two flops
Cwck2 ck2 vss 2f
Cwckb2 ckb2 vss 2f
* ---- cell 2: R1' = NOR(R1, R2); R2b' = NAND(R1, ratio1)
XE1 r1 r2 e1 vdd vss qclk_div_nor2
XE2 r1 ratio1 e2 vdd vss qclk_div_nand2
XF3 e1 ck2 ckb2 f3mb r1 r1b vdd vss qclk_div_dff
XF4 e2 ck2 ckb2 f4mb r2b r2 vdd vss qclk_div_dff
* wire: about 10 um each
Cwr1 r1 vss 1f
Cwr2 r2 vss 1f
* ---- L = R1' held in the R1 flop's master latch while Q1 is high (f3mb = !R1')
XL f3mb lat vdd vss qclk_div_inv wn=0.42 wp=0.84
* wire: about 20 um from cell 2 back to cell 1
Cwlat lat vss 2f
* ---- output buffer: out = R1
XO r1b out vdd vss qclk_div_inv wn=0.84 wp=1.68
* wire: about 10 um to the block edge
Cwout out vss 1f
.ends qclk_div
