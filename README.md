# qclk: quadrature clock generator for SKY130

qclk is product IP for the PHY of a wide stacked-memory interface: a charge-pump PLL that makes
I and Q clocks, 90 degrees apart, at 400 to 700 MHz from a 100 MHz reference (divide ratio N = 4
to 7), on SKY130 at 1.8 V +/- 5 % from -20 to 105 C. I and Q centre the data strobes on hundreds
of pins, so an output calibration trims their duty cycle and their spacing after lock. It finds
the trims at the temperature and supply where it runs, and they are then held: held codes do not
keep the duty within 50 +/- 1 % as the temperature moves across -20 to 105 C, so the calibration
is to be run again (CMD cal_start) after the temperature or supply has moved, and the outputs'
duty and spacing step while it runs (the datasheet's Calibration, under Sequences).

What sets it apart is the oscillator: a ring of four differential stages with Maneatis'
symmetric loads (a source-coupled pair loaded by a diode-connected PMOS beside a PMOS biased at
the control voltage), fed by a self-biased replica-feedback bias with switched legs for bands
(J. G. Maneatis, *Precise Delay Generation Using Coupled Oscillators*, sections 3.3 and 4.2.1).
I comes from stage 1 and Q from stage 3. The IP is the analog core `qclk_core` (hand-written
SPICE; the ring drawn) and the control logic `qclk_ctrl` (SystemVerilog, placed and routed).

```
 refin -> refbuf -> ref --+
                          PFD(rst = hold) -> up/dn -> CP(icp code, iref) -> vctrl -> LPF(hold)
              fb ---------+                                                 |
              ^                                                      BIAS(band, en) -> vbn, vbp
             DIV(ratio) <- D2S fb (no trims) <- stage 2                     |
                                     RING: stage1 stage2 stage3 stage4 (twist)
          I <- D2S I (xtrim) <- stage 1        stage 4 -> D2S dummy (input stage only)
          Q <- D2S Q (xtrim, dtrim) <- stage 3
          I, Q -> DDET x2 -> CMP x2 ;  I, Q -> QDET -> CMP   (enabled by det_en, chopped by chop;
                                                               comparators clocked by the logic)
          CTRL (SystemVerilog, on ref): sequencer, lock detect, registers, band search, calibration;
               reference monitor (on fb)
```

An integrator reads the datasheet (docs/datasheet.md: pins, operating conditions, every row at
every corner with its source and run, power by block, registers, pump table, sequences, plots).
A designer reads docs/design.md and docs/loop-design.md, each block's header in analog/, each
bench's docstring and docs/tables/; design failures with cause and fix are in docs/failures/,
attempts at unmet rows in docs/attempts/, and what is not met or not built in signoff/pending.

## Results

The table is written by scripts/results_table.py (`make results`) from the report of a whole
`signoff run signoff/qclk.toml` (build/signoff/qclk/report.json, with the values and run
folders beside it); its first line names the report's time, its verdict and the commit of the
checkout that ran it. It is of the clean-clone `.ci/run` of commit c7e6eb9 (empty HOME,
2026-12-24 04:24-05:20 UTC, 56.1 minutes: tests 513 passed; SIGNOFF OPEN with every failure on
signoff/pending; signoff/qclk_ring.toml SIGNOFF PASS; the runs' times and counts in
signoff/pending under ci_time, and the earlier runs' in docs/attempts/ci-time.md).

The rows after trim (quad_error, quad_error_pvt, quad_error_fine, spacing_rise, spacing_fall,
duty_i, duty_q, duty_i_pvt, duty_q_pvt) are each of a calibration that bench quad ran at that
corner, at its supply and temperature. Each row's source says what was simulated. "extracted
ring": the ring as drawn (layout/qclk_ring.py), extracted by signoff from its GDS (capacitance
only), with every other block as its schematic. "schematic": the blocks' schematics alone, each
with junction areas and estimated wire loads. "model": the loop model (qclk_model/), fed by the
block simulations that bench model made in the same run at that corner. "estimate (model)":
device noise from `.noise` and simulated sensitivities carried through the model; a noiseless
transient holds no random jitter, so this is never a simulated jitter. "RTL / flow": the logic's
benches (cocotb around the model, the Icarus reset test) and its place and route on the kit's
stock OpenROAD flow.

<!-- results:start -->
From `signoff run signoff/qclk.toml`, report of 2026-12-24 05:15 UTC, verdict OPEN, on commit c7e6eb9.

| row | limit | unit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|---|
| lock_tt | >= 1 |  | 1 | - | - | extracted ring | pass: 1 (at least 1) at tt fout_mhz=700 |
| lock_pvt | >= 1 |  | 1 | 1 | 1 | extracted ring | pass: 1 (at least 1) at tt fout_mhz=700; 3 values from 1 to 1 |
| lock_400 | >= 1 |  | 1 | 1 | 1 | extracted ring | pass: 1 (at least 1) at tt fout_mhz=400; 3 values from 1 to 1 |
| power | <= 10 | mW | 6.52 | - | - | extracted ring | pass: 6.5196 mW (at most 10) at tt fout_mhz=700 |
| model_agreement | <= 20 | % | 14.76 | 10.86 | 15.47 | extracted ring | pass: 15.4678 % (at most 20) at ff fout_mhz=700; 3 values from 10.86 to 15.468 |
| reference_spur | <= -35 (stretch) | dBc | -48.5 | - | - | extracted ring | met on the schematic: -48.4961 dBc (at most -35) at tt fout_mhz=700 |
| range_low | <= 400 | MHz | 116.7 | 115.7 | 176.7 | extracted ring | pass: 176.688 MHz (at most 400) at ff; 3 values from 115.65 to 176.69 |
| range_high | >= 700 | MHz | 1049 | 881.8 | 1381 | extracted ring | pass: 881.805 MHz (at least 700) at ss; 3 values from 881.8 to 1381 |
| band_overlap | >= 5 | % | 82.82 | 70.41 | 84.84 | extracted ring | pass: 70.4082 % (at least 5) at ss; 3 values from 70.408 to 84.839 |
| supply_sensitivity | <= 0.2 | %/% | 0.05248 | 0.08576 | 0.1097 | extracted ring | pass: 0.109719 %/% (at most 0.2) at ff; 3 values from 0.052478 to 0.10972 |
| bias_start | <= 1 | us | 0.2639 | 0.3808 | 0.1452 | extracted ring | pass: 0.380787 us (at most 1) at ss; 3 values from 0.14518 to 0.38079 |
| route_violations | <= 0 |  | 0 | - | - | RTL / flow | pass: 0 (at most 0) at tt |
| antenna_violations | <= 0 |  | 0 | - | - | RTL / flow | pass: 0 (at most 0) at tt |
| setup_slow | >= 0 | ns | 0.059 | - | - | RTL / flow | pass: 0.059 ns (at least 0) at tt |
| setup_fast | >= 0 | ns | 1.096 | - | - | RTL / flow | pass: 1.096 ns (at least 0) at tt |
| hold_slow | >= 0 | ns | 0.146 | - | - | RTL / flow | pass: 0.146 ns (at least 0) at tt |
| hold_fast | >= 0 | ns | 0.097 | - | - | RTL / flow | pass: 0.097 ns (at least 0) at tt |
| flow_derate | >= 5 | % | 5 | - | - | RTL / flow | pass: 5 % (at least 5) at tt |
| flow_clock | >= 100 | MHz | 100 | - | - | RTL / flow | pass: 100 MHz (at least 100) at tt |
| divider_margin | >= 10 | % | 277.6 | 228.2 | 280 | extracted ring | pass: 228.198 % (at least 10) at ss; 3 values from 228.2 to 279.95 |
| quad_error | <= 2 | deg | 0.01284 / 0.01141 / 0.3622 / 0.0502 / 0.3537 / 0.04149 / 0.04005 / 0.01686 / 0.3894 / 0.1004 / 0.2388 / 0.1227 / 0.281 / 0.2185 / 0.1278 / 0.0977 | - | - | extracted ring | pass: 0.389435 deg (at most 2) at tt fout_mhz=700 sample 1; 16 values from 0.011411 to 0.38943 |
| quad_error_pvt | <= 2 | deg | 0.007506 / 0.007755 | 0.00749 / 0.5683 | 0.3233 / 0.08512 | extracted ring | pass: 0.568254 deg (at most 2) at ss fout_mhz=700; 6 values from 0.0074904 to 0.56825 |
| quad_error_fine | <= 1 (stretch) | deg | 0.01284 / 0.01141 / 0.3622 / 0.0502 / 0.3537 / 0.04149 / 0.04005 / 0.01686 / 0.3894 / 0.1004 / 0.2388 / 0.1227 / 0.281 / 0.2185 / 0.1278 / 0.0977 | - | - | extracted ring | met on the schematic: 0.389435 deg (at most 1) at tt fout_mhz=700 sample 1; 16 values from 0.011411 to 0.38943 |
| quad_error_raw | reported (stretch) | deg | 1.576 / 1.477 / 2.308 / 0.4842 / 3.447 / 0.7822 / 0.4404 / 0.01554 / 1.562 / 1.374 / 2.359 / 0.05147 / 3.802 / 0.8339 / 0.9975 / 0.01568 | - | - | extracted ring | measured on the schematic: 1.57617 deg (no limit) at tt fout_mhz=400 sample 1; 16 values from 0.015536 to 3.8022 |
| spacing_rise | reported (stretch) | deg | 89.87 / 90.41 / 89.97 / 89.99 / 90.24 / 90.15 / 90.24 / 90.11 / 90.4 / 89.75 / 89.82 / 90.04 / 90.56 / 89.78 / 90.04 / 90.21 | - | - | extracted ring | measured on the schematic: 89.8678 deg (no limit) at tt fout_mhz=400 sample 1; 16 values from 89.751 to 90.563 |
| spacing_fall | reported (stretch) | deg | 90.14 / 89.61 / 90.75 / 90.11 / 90.46 / 89.77 / 89.84 / 89.86 / 90.38 / 90.45 / 90.66 / 90.21 / 90 / 89.79 / 90.21 / 89.6 | - | - | extracted ring | measured on the schematic: 90.1424 deg (no limit) at tt fout_mhz=400 sample 1; 16 values from 89.599 to 90.751 |
| duty_i | >= 49 and <= 51 | % | 49.92 / 50.07 / 49.93 / 49.9 / 50.05 / 50.05 / 50.08 / 50.03 / 50.01 / 49.91 / 49.86 / 50.03 / 50.06 / 50.08 / 49.87 / 50.23 | - | - | extracted ring | pass: 50.2282 % (at least 49, at most 51) at tt fout_mhz=700 sample 8; 16 values from 49.855 ... |
| duty_q | >= 49 and <= 51 | % | 50 / 49.85 / 50.15 / 49.93 / 50.11 / 49.94 / 49.97 / 49.96 / 50 / 50.11 / 50.09 / 50.08 / 49.91 / 50.09 / 49.92 / 50.06 | - | - | extracted ring | pass: 49.8497 % (at least 49, at most 51) at tt fout_mhz=400 sample 2; 16 values from 49.85 t... |
| duty_i_pvt | >= 49 and <= 51 | % | 50.11 / 49.91 | 49.83 / 49.69 | 50.02 / 50.16 | extracted ring | pass: 49.6935 % (at least 49, at most 51) at ss fout_mhz=700; 6 values from 49.694 to 50.164 |
| duty_q_pvt | >= 49 and <= 51 | % | 50.06 / 49.87 | 49.8 / 49.97 | 49.94 / 49.85 | extracted ring | pass: 49.7985 % (at least 49, at most 51) at ss fout_mhz=400; 6 values from 49.798 to 50.057 |
| cold_start | <= 50 | us | 30.8 | 31.12 | 30.8 | model | pass: 31.12 us (at most 50) at ss; 3 values from 30.8 to 31.12 |
| bandwidth_min | >= 1 | MHz | 3.078 | 3.512 | 2.655 | model | pass: 2.65483 MHz (at least 1) at ff; 3 values from 2.6548 to 3.5124 |
| bandwidth_max | <= 5 | MHz | 4.492 | 4.738 | 3.881 | model | pass: 4.73789 MHz (at most 5) at ss; 3 values from 3.8812 to 4.7379 |
| phase_margin | >= 50 | deg | 61.4 | 63.02 | 53.55 | model | pass: 53.5545 deg (at least 50) at ff; 3 values from 53.554 to 63.018 |
| jitter | <= 10 | ps rms | 8.815 | - | - | estimate (model) | pass: 8.81523 ps rms (at most 10) at tt |
| jitter_pvt | <= 10 (stretch) | ps rms | 8.815 | 9.303 | 9.13 | estimate (model) | met on the schematic: 9.30283 ps rms (at most 10) at ss; 3 values from 8.8152 to 9.3028 |
| logic_bench | <= 0 |  | 0 | - | - | RTL / flow | pass: 0 (at most 0) at tt |
| logic_cases | >= 6 |  | 26 | - | - | RTL / flow | pass: 26 (at least 6) at tt |
| reset_unknown | <= 0 |  | 0 | - | - | RTL / flow | pass: 0 (at most 0) at tt |
| reset_checked | >= 16 |  | 46 | - | - | RTL / flow | pass: 46 (at least 16) at tt |
<!-- results:end -->

**Release.** `make release` (`signoff run --release` on each configuration, outside CI) was
last run in a clean clone of d797c2b, 2026-12-23 05:55-06:45 UTC: signoff/qclk.toml **SIGNOFF
FAIL** on the spec check's seven open rows then, `jitter` (an estimate of 32.3 ps rms against
10) and the project's own rows on the detectors' residual (`det_resid_duty_i`,
`det_resid_duty_q`, `det_resid_quad` and their `_pvt` rows, against a tenth of the duty and
quadrature limits; no attempt yet); the four faults caught; signoff/qclk_ring.toml **SIGNOFF
PASS**. The jitter row is met since (the table above: 8.82 ps rms at tt, an estimate, with the
tails and the bias sized for flicker, docs/attempts/jitter.md), and so are the duty detectors'
rows without mismatch (`det_resid_duty_i_pvt`, `det_resid_duty_q_pvt`); `make release` was not
run again, so the four detector rows the table shows missed are what stands in its way.

**Supply step** (the project's own figure, outside CI): `make supply-step` (studies/supply_step.py)
runs bench loop's closed loop at tt, 700 MHz, locked, and steps the IP's supply from 1.80 to
1.75 V in 5 ns. On bench loop's run of the circuit of 06d3b6f (the extracted ring, the other
blocks schematics; the study's run 2026-12-23 10:54-11:14 UTC, a noiseless transistor run,
docs/tables/supply_step.md) the feedback's phase peaks +93.6 ps and I's +77.2 ps, and both stay
within 10 ps of their final phase after 57 and 58 reference cycles. The project's target of a
50 ps peak is missed and listed in signoff/pending.

## Using it

Two commands do all set-up on a fresh machine:

- `make loop`: the main job. It installs the Python packages and runs the whole transistor loop
  at the typical corner at 700 MHz (`signoff sim signoff/qclk.toml loop --corner tt --at
  fout_mhz=700`), 15-60 minutes as the machine's speed goes (14.4 minutes in the clean-clone
  `.ci/run` of 54e77ae, 48.7 in that of 456cc1f, both 2026-12-22, eight runs at once on 8 cores),
  showing the bench's stages as they pass, then plots the lock transient to
  build/plots/lock_tt_700.png.
- `make test`: the tests of the project's own measurement code (`python3 -m pytest -q tests`).

`make signoff` runs the whole sign-off and `make release` the release bars (`signoff run
--release`, outside CI); after a whole sign-off `make plots`, `make results` and `make datasheet`
redraw the plots, this table and the datasheet from its report. The head of the Makefile lists
every target: one bench at one corner (`make model`, `make quad`, ...) and the studies outside
CI, each of which records its results in docs/tables/. CI (`.ci/run`) runs the tests, then
`signoff run` on each configuration in signoff/, prints each bench's time with its ngspice time
points and Newton iterations (scripts/bench_times.py), and prints signoff/pending.

## Tools this project needs

`signoff`, the project's sign-off tool (installed on the machine; `signoff help`): it judges the
benches against the specification's rows, and only its last line `SIGNOFF PASS` is signed off
(`SIGNOFF OPEN`: every failure is on signoff/pending). ngspice (one thread a run), the SKY130 kit
under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys (read_slang built in), OpenROAD with its flow
under `$FLOW_HOME`, Magic, netgen and KLayout on PATH; g++ and make (from Debian where missing);
Python 3 with numpy, scipy, matplotlib, pytest, python-control, cocotb 2 and gdstk (from PyPI,
by `.ci/setup`).

## Layout of the project

Each folder holds one kind of file.

| folder | what is there |
|---|---|
| analog/ | the circuits: one block a file, hand-written SPICE subcircuits whose headers give topology and sizes; `qclk_core.spice` wires them |
| layout/ | the ring's layout script (`qclk_ring.py`, gdstk; writes build/gds/qclk_ring.gds, never committed) and its picture (`plot_ring.py`) |
| rtl/ | the logic: `qclk_ctrl` with `qclk_seq`, `qclk_lockdet`, `qclk_refmon`, `qclk_regs`, `qclk_band`, `qclk_cal`; the generated pump table |
| flow/ | the logic's place and route on the stock OpenROAD flow: `config.mk`, `constraint.sdc` and `run.py`, which is bench `flow` |
| benches/ | what `signoff run` runs, one file a bench: `loop.py`, `ring.py`, `div.py`, `model.py`, `quad.py`, `ringcell.py` (signoff/qclk_ring.toml) and `logic/` (bench `logic`, `run.py`; bench `reset`, `reset_test.py`; the cold start that bench model runs; the cocotb cases and harness) |
| studies/ | what only make targets (or a person) run: `conv_spread.py`, `trim_sweep.py`, `det.py` (bench det: make det-pvt), `det_check.py`, `loop_margin.py`, `step_study.py`, `power_blocks.py`, `tables.py` (gm/ID and delay tables), `oppoint.py` |
| qclk_decks/ | the ngspice decks and block simulations that benches and studies share: `decks.py` (corner files, sources, loads), `outpath.py` (the output path's deck), `detdeck.py` (the detectors' deck and balance points), `blockparams.py` (the model's block parameters), `jitter.py` (the jitter estimate), `loop_codes.py` |
| qclk_meas/ | measurement code: ngspice runs and logs, edges, lock criterion, power, step error, spur, quadrature, the detectors' readings, run provenance |
| qclk_model/ | the loop model: parameters, sampled loop, event loop, pump table, noise, the output path's model and the calibration's search (`quad_search.py`, held equal to rtl/qclk_cal.sv) |
| scripts/ | generators of committed docs from run folders (results table, datasheet, plots, the studies' tables) and CI's bench times |
| signoff/ | `qclk.toml` with the locked `qclk.limits.toml`; `qclk_ring.toml` with the locked `qclk_ring.limits.toml`; `pending` |
| docs/ | the datasheet (`datasheet.md`, generated; its hand-written parts in `datasheet/`), design notes (`design.md`, `loop-design.md`), `tables/`, `plots/`, `failures/` (design failures, cause and fix), `attempts/` (attempts at unmet rows) |
| tests/ | pytest tests of the project's own code; `cases/` inputs the project writes, `faults/` the planted bugs (patches) |
