# qclk: the design block by block, and the output path's benches

For a designer: what each block is, the ports of the blocks, and how the output path's
calibration is measured, bench by bench and run by run. An integrator reads the datasheet
(docs/datasheet.md); each bench's and study's own docstring gives its method.

## The blocks

| block | what it is (schematic, in analog/) |
|---|---|
| qclk_stage, qclk_ring | NMOS pair (LVT, 2 x 2/0.3 um a side), symmetric loads of 2 x 2.2/0.15 um diode PMOS beside 2 x 2.2/0.15 um PMOS biased at vbp, a tail of 16 x 3.3/0.9 um at vbn (long for its flicker noise); four stages, one twist; drawn (layout/qclk_ring.py), the tail in four rows |
| qclk_bias | replica-feedback bias: half-stage replica whose load is biased at vbp, a one-stage amplifier setting vbn so that the replica's output sits at vctrl, vbp buffered by a diode-loaded half-stage (control-voltage buffering); band legs switch the replica's tail units; a res_high_po beside the replica's load adds a current linear in vdd - vctrl, which lowers the ring's gain to about 1.0 GHz/V at 700 MHz; the replica's tail units are the ring tail's finger, and the replica and the amplifier are sized for flicker noise (the replica 48 units and legs of 16, 32 and 64, its current eight times the first sizes', a long mirror): about 1.1 mA at 700 MHz, tt |
| qclk_d2s, qclk_d2s_i, qclk_d2s_fb, qclk_d2s_dum | one input stage (NMOS pair with resistor loads and cross-coupled restoring inverters) on every ring stage, so that each sees the same load; Q's converter (qclk_d2s) with a 6-bit crossing trim (xt: a current-starved inverter whose pull-up and pull-down currents come from one PMOS steering DAC, every unit always on and steered between the two mirrors' diodes by saturated switches, so that a code change does not kick its reference, which comes mostly from the ring's tail bias vbn so that the trim's step follows the ring's period) and a 6-bit delay trim (dt: switched transmission-gate loads on the output stage's inner node, each bit's gates held by local inverters scaled with the bit); I's (qclk_d2s_i) with the crossing trim and a fixed load built of Q's delay-trim parts at mid-code; the feedback converter (qclk_d2s_fb) with a plain inverter to the divider; the dummy (qclk_d2s_dum) the input stage alone; 192 MOS for the four |
| qclk_div | two cascaded divide-by-2/3 cells, static transmission-gate flops, LVT NMOS in the first cell: N = 4 + ratio |
| qclk_pfd | tri-state PFD of two static flip-flops with a delayed reset (no dead band) and a reset input `rst` (the core drives it from hold: the PFD is reset and the pump idle while the filter is preset, and the loop starts from the circuit's own reset) |
| qclk_cp | cascoded pump with the current sources at the output and the switches at the rails, unit cells of iref / 4: Icp = iref (1 + code) / 4; its inner nodes share charge with the output after each pulse (gain near zero about 1.2 of nominal, static offset -15 to +87 ps over the corners); the repairs tried are in docs/failures/cp-intermediate-node-charge.md, none adopted |
| qclk_lpf | R1 8.0 kOhm (res_high_po) in series with C1 24.4 pF, and C2 1.03 pF (cap_mim_m3_1), returned to vdd (zero 0.82 MHz; sizes from the model's filter scan, docs/tables/filter_scan.md); hold presets C1's plate through an LVT pass device with a charge-cancelling dummy, and vctrl follows through R1, so that hold's fall leaves vctrl where it was |
| qclk_refbuf, qclk_detdec, qclk_ddet, qclk_qdet, qclk_cmp | reference buffer; the duty detectors' enable and chop decode; two duty detectors (no gate reads the clock: its own three-section low-pass of kit resistors and MIM capacitors, slow mode about 35 ns at tt, against the same ladder from a divider whose two units exchange their rails with the chop, the two ladders exchanged at the comparator; the reading is the clock's mean, which lies off its duty at vdd/2 by how unlike its rising and falling edges are) and an XOR quadrature detector with a low-pass of its own, enabled by det_en (calibration only) and chopped ahead of its first gates (i and q exchanged, one side's rails exchanged: the signal inverts, every offset after the exchange and the comparator's keep their sign, so the calibration's mean of the two searches cancels them); StrongARM comparator with a NOR latch, its tail and internal nodes held at vdd while its clock is low; 208 MOS for the detector block |

qclk_core wires them: 739 MOS instances flattened (`python3 -m qclk_meas.netlist qclk_core analog/*.spice`
counts them; tests/test_netlist.py holds the core to at most 780). The
pump table (one code per ratio, the register table's reset values in rtl/qclk_pump_table.svh)
is chosen by the loop model from block parameters simulated at tt, ss and ff (`make pump-table`:
bench model at each corner, then `python3 -m qclk_model.pump_table --write`; the table names
those runs by their commit and time; docs/loop-design.md), so that bandwidth and phase margin hold
in every band and ratio at every corner; the filter's values are in docs/loop-design.md. Each
block's header gives its topology, its sizes and their reasons; the gm/ID and delay tables are
in docs/tables/ (`make tables`). Design failures met on the way, with cause and fix, are in
docs/failures/.

## Ports of the blocks

| block | ports (signals, then `vdd vss`; bus bits LSB first) |
|---|---|
| `qclk_d2s` | `inp inn vbn xt0..xt5 dt0..dt5 out vdd vss` (Q's converter; 6-bit trims, mid-code 32; vbn: the ring's tail bias, the crossing trim's reference) |
| `qclk_d2s_i` | `inp inn vbn xt0..xt5 out vdd vss` (I's converter; the delay trim's mid-code load fixed) |
| `qclk_d2s_fb` | `inp inn out vdd vss` (the feedback converter, to the divider) |
| `qclk_d2s_dum` | `inp inn vdd vss` (the dummy's input stage on stage 4) |
| `qclk_pfd` | `ref fb rst up upb dn dnb vdd vss` (`rst` high: both flops reset, up = dn = 0) |
| `qclk_detdec` | `en chop s0b s1b chopb vdd vss` (s0b = not (en and not chop), s1b = not (en and chop): the duty detectors' dividers, from nor gates and inverters; chopb = not chop) |
| `qclk_ddet` | `clk s0b s1b chop chopb outp outn vdd vss` (the clock's low-pass on outp and the reference's on outn at chop 0, exchanged at chop 1; s0b = s1b = 1: the divider off, no static current) |
| `qclk_qdet` | `i q en chop outp outn vdd vss` (en: the core's det_en on the first gates; chop: i and q exchanged ahead of the first gates and side b's rails exchanged, no output exchange) |
| `qclk_core` | `refin iref ratio0 ratio1 band0..2 ic0..3 en hold det_en chop ixt0..5 qxt0..5 qdt0..5 cmpclk i q fb cmpi cmpq cmpqd vdd vss` (hold presets the filter and resets the PFD; det_en enables the detectors) |
| `qclk_ctrl` | as the block table, with `ixt[5:0] qxt[5:0] qdt[5:0]`, the output `det_chop` (to the core's `chop`) and the status outputs `lock_fail` and `ref_lost` (high while the reference is found absent) |

The other blocks keep the ports of the block table. `fb` is a second clock into `qclk_ctrl`: over
the control range that the band search and the locked loop use (`vctrl` at 0.5 V and above), the
ring's highest frequency (1381.1 MHz: ff, band 7, `vctrl` at 0.5 V) over the smallest ratio 4
gives at most 345.3 MHz, and flow/constraint.sdc times the fb domain at 400 MHz. Below 0.5 V,
with the control pulled nearer ground (the loop does not do this in normal operation), the ring
runs faster and fb can exceed 400 MHz (the datasheet's control-logic section, Clocks).
It clocks a 6-flop self-correcting Johnson counter, whose state is sampled on the falling edge of
the reference and crosses through 2-flop synchronisers, and the reference monitor
(rtl/qclk_refmon.sv): a 4-bit Gray count of the reference (falling edge) crosses into the fb
domain through 2 flops, and 16 fb edges in a row without a change raise `ref_lost`, which at
once (with no reference edge) clears `locked` and `det_en` and sets `hold` (the loop held at the
preset) through a chain that releases synchronously to the reference; once the reference has
returned, the sequencer restarts. The comparators' decisions cross through 2-flop synchronisers;
`rst_n` is asserted asynchronously and released through a 2-flop synchroniser. en, hold, det_en,
det_chop, band, ratio, icp and ref_lost come from flops; band, ratio and icp load only while hold
is high. The bus is synchronous to the reference (APB's PCLK is the reference clock); its timing,
the lock detector's resolution and the reference monitor's are in the datasheet's control-logic
section (docs/datasheet.md).

## The output path's calibration, run by run

Bench quad is in the sign-off, and runs bench det's measurement inside each run. Bench quad
(benches/quad.py) first measures the detectors' balance points on bench det's deck
(qclk_decks/detdeck.py: the detector block in transistors, fed through copies of the converters' output
inverters from sine sources: for each detector and chop state, the detector's own reading, at
which its comparator flips once the low-pass has settled: a duty detector's clock mean, the
quadrature detector's drivers' reading at their inputs, qclk_meas/detread.py), then runs the output path in transistors as qclk_core wires it (bias, ring, the four
converters, the filter's network on vctrl, the detectors and comparators; every pin the logic
drives from a kit inverter; no bench element on an IP net), with the calibration's search in the
model (held equal to rtl/qclk_cal.sv over every decision sequence of each search by
tests/test_cal_equivalence.py), each decision taken from the IP's own detector reading the
converters' own edges in the output path, at the same nodes, against its balance point; the
figures after trim are taken with det_en low and the comparators idle. A balance point taken as
a duty at vdd/2 on bench det's pulse sources, as before, did not carry to the converters'
slower edges (docs/failures/det-balance-stimulus-edges.md). `make det-check` replays each of the
calibration's searches on the output path with the IP's own detectors and comparators clocked
at the logic's timing (the extracted ring, bench quad's runs in a checkout of ceab87a, the
replay 2026-12-24 00:33-01:58 UTC, docs/tables/det_check.md): at tt and ss, 700 MHz without
mismatch, under the rows' first sample at tt and at the kit's sf corner, 1.8 V, 25 C, 700 MHz,
22 of the 24 searches end on the IP's end code and 2 one code away, where bench quad decided on
a value 0.008 deg and 0.044 % from its balance point. Both lie within what bench quad knows of
that balance point: bench det's stage brackets the comparator's threshold between its four
decisions and takes the bracket's middle, so the balance point stands within half the bracket
over the back end's gain. From the stage's trace of the same two runs in the clean-clone .ci/run
of a4cf38a (device lines and benches those of ceab87a, no mismatch, so the same runs): the
quadrature detector at tt, 700 MHz bracketed between -1.72 and -0.17 mV, +-0.039 deg at its
nominal 20 mV per deg; Q's duty detector at ss, 700 MHz between -0.93 and +4.11 mV, +-0.15 %
at its nominal 17.1 mV per % at 1.71 V. The first lies within a cycle's scatter of the
quadrature detector's reading too (about 0.04 deg, benches/quad.py's CROSS_MARGIN); the second
is 15 times the duty reading's scatter of 0.003 % rms, so there the end code rests on the
balance point's bracket, not on the reading. Bench quad's runs at the sign-off's points, outside
the sign-off (the extracted ring, `make quad-samples` and `make quad-pvt` in a checkout of
4344d24, 2026-12-24 03:54-04:09 UTC; docs/tables/quad_samples.md and quad_pvt.md): under the
locked rows' 8 mismatch samples at tt, quadrature error after trim 0.011-0.362 deg at 400 MHz and
0.098-0.389 deg at 700 MHz, duties 49.85-50.23 %; without mismatch at tt, ss and ff
0.007-0.568 deg and 49.69-50.16 %; cal_fail 0 in every run. `make quad-beyond` (12 draws each at
ss and ff, 400 and 700 MHz, the same checkout, 2026-12-24 03:18-03:54 UTC,
docs/tables/quad_beyond.md): all 52 runs finished, at most 0.593 deg and 49.40-50.20 %. Its four
failed runs in the checkout of ceab87a were the benches' own faults, each mended with a failure
note: bench det's servo taking a gain from a confounded move (docs/failures/det-servo-gain.md),
a decision that a two-cycle pattern kept from settling (docs/failures/quad-two-cycle-pattern.md)
and the frequency hold's secant through points too close (docs/failures/quad-hold-steps.md).
Side by side with the bench before on one machine (docs/tables/quad_cost.md) a run at tt, 700
MHz took 59 % of its CPU and 44 % of its time points: bench det's measurement in four
comparator clocks in place of ten, on a deck without breakpoints.

The detectors themselves (make det-pvt, docs/tables/det.md, in a checkout of 4344d24,
2026-12-24 04:19-04:23 UTC): balance points within 0.20 % and 0.20 deg of their centres as
readings at chop 0 and chop 1, and settling within 0.1 mV in 4-6 comparator clocks from det_en
rising and 2-3 after a code step, against the logic's wait of 8 (the rows det_settle_enable and
det_settle_step, read in bench quad's runs). What the chop's mean leaves in the output path,
where the detectors read the converters' edges (the residual, the project's own target a tenth
of the specification's limits, 0.1 % and 0.2 deg; make quad-pvt and make quad-samples in the
checkout of 4344d24, docs/tables/quad_pvt.md and quad_samples.md): within 0.090 % for both duty
detectors without mismatch at tt, ss and ff (the rows met), up to 0.103 % (I) and 0.139 % (Q)
under the rows' samples at tt, 400 MHz; the duty detectors read the clock's mean, which lies off
its duty at vdd/2 by how unlike its rising and falling edges are (qclk_ddet's header). The
quadrature detector exchanges i and q ahead of its first gates and one side's rails (qclk_qdet's
header): 0.209 deg at most without mismatch (ss, 700 MHz) and up to 0.250 deg under the samples
(1.36 deg with the detector before; docs/attempts/det-resid.md, which also records a third attempt,
not adopted). The kit's skew corners are make quad-skew's (docs/tables/quad_skew.md, the same
checkout, 2026-12-24 04:09-04:19 UTC): all 12 points meet the duty and quadrature rows, at most
0.215 deg and 49.50-50.20 % after trim. signoff/pending lists each row with its figure.

The converters' spread before trim (bench conv_spread, 24 samples at each corner,
docs/tables/conv_spread.md): duty sigma 1.2-2.2 % and I-to-Q spacing sigma 2.0-2.8 deg. The
trims, code by code (make trim-sweep, schematic, checkout of 456cc1f, 2026-12-22 10:25-11:25
UTC, docs/tables/trim_sweep.md; no mismatch): at tt the crossing trim runs 38.6-62.4 % at 400 MHz
and 32.5-72.5 % at 700 MHz (0.18 and 0.25 % a code), the delay trim 77.1-101.0 deg and
69.3-106.1 deg (0.38 and 0.59 deg a code), every step positive at every corner; both reach four
sigma of each corner's own spread plus a code at every corner at 400 and 700 MHz (at ff the
sweep steps at 10 ps: at 20 ps it had stopped at code 34 at 700 MHz on its settling tolerance,
docs/failures/trim-settle-step-ff.md). Under 2 mismatch samples at tt, ss and ff, 700 MHz (the
make target's second part, the same checkout) the crossing trims ran through every code;
I's falls from code 31 to 32 in sample 2 at every corner (by 0.24-0.36 %, against a step of
+0.25-0.27 % without mismatch): the binary DAC's middle carry, on signoff/pending as
xt_carry_mismatch (docs/failures/d2s-crossing-trim-carry-mismatch.md). Their settling after a step of
1, 8 or 16 codes (make trim-settle in a checkout of 931ce81, 2026-12-22 05:36-05:42 UTC,
docs/tables/trim_settle.md): within 11.1 ns at every corner, 400 and 700 MHz, against the
logic's wait of 640 ns (at ff the bench steps at 10 ps: at 20 ps its runs there had failed on
the integration's tail, not the circuit's).

