# qclk: quadrature clock generator for SKY130

qclk is product IP for the PHY of a wide stacked-memory interface: a charge-pump PLL that makes
I and Q clocks, 90 degrees apart, from 400 to 700 MHz out of a 100 MHz reference (divide ratio
N = 4 to 7), on SKY130 at 1.8 V +/- 5 % from -20 to 105 C. Its I and Q clocks centre the data
strobes on hundreds of pins, so their duty cycle and spacing are trimmed by an output calibration.

What sets it apart is the oscillator: a ring of four differential stages with Maneatis' symmetric
loads (a source-coupled pair loaded by a diode-connected PMOS in parallel with a PMOS biased at
the control voltage), fed by a self-biased replica-feedback bias with switched legs for bands
(J. G. Maneatis, *Precise Delay Generation Using Coupled Oscillators*, sections 3.3 and 4.2.1).
I comes from stage 1 and Q from stage 3.

```
 refin -> refbuf -> ref --+
                          PFD -> up/dn -> CP(icp code, iref) -> vctrl -> LPF(hold)
              fb ---------+                                       |
              ^                                             BIAS(band, en) -> vbn, vbp
             DIV(ratio) <- D2S(fb) <- stage 2                     |
                                     RING: stage1 stage2 stage3 stage4 (twist)
          I <- D2S(xtrim, dtrim) <- stage 1    stage 4 -> D2S dummy
          Q <- D2S(xtrim, dtrim) <- stage 3
          I, Q -> DDET x2 -> CMP x2 ;  I, Q -> QDET -> CMP    (comparators clocked by the logic)
          CTRL (SystemVerilog, on ref): sequencer, lock detect, registers, band search, calibration
```

## Results

### The clean-clone run of commit 8f0976e (this stop's sign-off run)

The whole `.ci/run` ran on a clean clone of commit 8f0976e with an empty HOME, from 10:20 UTC
on 2026-12-20, alone on this machine: tests 172 passed; `signoff run` printed SIGNOFF OPEN (every
failed item is on signoff/pending); the whole `.ci/run` took 97.2 minutes (5831 s; spec group
5671 s). Its circuits are those of 3651259, the first commit with bench model in the sign-off,
and the benches that CI runs make the same simulations (the commits since changed scripts, docs,
bench quad and an unused name in benches/loop.py); every figure in the generated table is the
same to the digits printed as in 3651259's clean-clone run (99.7 minutes). Every row run in CI is in the
generated table below with its figure at each corner ("schematic" is transistors with junction
areas and estimated wire loads; no block is drawn yet; "model" is the loop model fed by block
simulations that bench model made in the same run at that corner; "estimate" is device noise
from `.noise` and simulated sensitivities through the model, not a simulated random jitter):
bandwidth 2.84-4.13 MHz, phase margin at least 54.8 deg and cold start at most 33.4 us over the
corners, all met; the jitter estimate, 41.7 ps rms at tt against 10, is not. All six closed loops
locked (offset movement in the window 0.04-7.28 ps against 10), and the model's step response
agreed with the transistors' within 9.6-15.5 % at 700 MHz (row: 20 %). Bench times
(scripts/bench_times.py, wall minutes of each bench's longest run): loop 94.5 (the sum of its six
runs 462.3), ring 82.6, model 76.6, div 66.4, logic 15.6, the logic fault 2.4. The commit after
it (b7c7c23) changes docs and a docstring only. The plots docs/plots/tuning.png,
docs/plots/lock_tt_700.png and docs/plots/phase_noise.png come from this run and name its
folders.

Bench quad (the output path's calibration under mismatch) is not in CI's sign-off, for its
cost. `make quad-samples` ran it once at tt in a clone of commit 18fc9fd (2026-12-20 04:03-05:44
UTC): the locked rows' 8 mismatch samples and one run without mismatch at 400 and at 700 MHz,
schematic transistors, with the logic's calibration search stepped inside one transient
(docs/tables/quad_samples.md has every run). Every run's calibration ended inside the trims'
range (cal_fail 0), but at 400 MHz the crossing trims came to code 4 of 0-63 in two samples:
without mismatch the converters' duty before trim is 51.7 % there, so that systematic offset
takes half the range on its side:

| row | limit | tt, 400 MHz | tt, 700 MHz |
|---|---|---|---|
| quad_error, 8 samples (deg) | <= 2 | 0.02-1.14 | 0.03-1.51 |
| quad error before trim, 8 samples (deg) | reported | 0.01-4.64 | 0.93-6.28 |
| duty_i, 8 samples (%) | 49-51 | 49.79-50.13 | 49.46-49.96 |
| duty_q, 8 samples (%) | 49-51 | 49.83-50.21 | 49.44-50.20 |
| quad_error_pvt, no mismatch (deg) | <= 2 | 0.19 | 0.015 |
| quad_error_fine (stretch), 8 samples (deg) | <= 1 | missed: 1.14 (sample 4) | missed: 1.51 and 1.04 (samples 4 and 5) |

`make quad-pvt` ran bench quad without mismatch at tt, ss and ff in a clone of commit 39812c1
(2026-12-20 09:47-10:18 UTC, six runs at once; docs/tables/quad_pvt.md), schematic transistors.
That commit holds the ring within 1e-4 of the frequency whose period is a whole number of time
steps (1e-3 before; at ff, 400 MHz the step pattern slipped every 8 cycles), so its tt figures
differ from the table above by up to 0.27 deg. Five runs met every row; at ff, 400 MHz the bench
stopped at its first decision: its presets of the duty detector drifted 0.3 mV a cycle against
the comparator's 0.2 mV, because in the stopped and resumed transient the detector's drivers read
about 15 mV (0.4 % of duty) above what a free-running scratch run of the same deck settles to
(docs/failures/quad-hold-slip.md; below). At ff, 700 MHz the duty before trim was
53.1 % and the crossing trims came to code 12 of 0-63:

| row | limit | tt, 400 | tt, 700 | ss, 400 | ss, 700 | ff, 400 | ff, 700 |
|---|---|---|---|---|---|---|---|
| quad_error_pvt (deg) | <= 2 | 0.160 | 0.284 | 0.573 | 0.130 | bench failed | 0.523 |
| duty_i_pvt (%) | 49-51 | 49.85 | 49.70 | 50.27 | 50.11 | bench failed | 49.66 |
| duty_q_pvt (%) | 49-51 | 50.08 | 49.83 | 50.25 | 50.47 | bench failed | 49.79 |
| duty I before trim (%) | reported | 51.74 | 51.53 | 50.94 | 50.47 | - | 53.07 |

The failure at ff, 400 MHz looks numerical: scratch variants of the bench with a 10 ps maximum step,
gear integration or trtol=1 pass the decision where it stops, at roughly 2 to 4 times its cost a
decision. The 10 ps and gear variants (not the bench, and not adopted; clones of b7c7c23,
2026-12-20 from 12:00 UTC, docs/failures/quad-hold-slip.md) ran to their ends there:
quad error 0.17 and 0.38 deg, duties 49.84/49.92 and 49.83/49.87 %, from about 52.5 % before trim
with the crossing trims at codes 5-6 of 0-63, five or six codes from the end of their range.

### Generated table

The table below is generated by `scripts/results_table.py` (`make results`) from the report
of a whole `signoff run signoff/qclk.toml` (build/signoff/qclk/report.json, with the values and
run folders beside it); its first line names the report and the commit: here the clean-clone
run of 8f0976e above.

<!-- results:start -->
From `signoff run signoff/qclk.toml`, report of 2026-12-20 11:57 UTC, verdict OPEN, on commit 8f0976e.

| row | limit | unit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|---|
| range_low | <= 400 | MHz | 212.9 | 185.4 | 290.2 | schematic | pass: 290.174 MHz (at most 400) at ff; 3 values from 185.4 to 290.17 |
| range_high | >= 700 | MHz | 1613 | 1351 | 2096 | schematic | pass: 1350.55 MHz (at least 700) at ss; 3 values from 1350.5 to 2096.2 |
| band_overlap | >= 5 | % | 66.4 | 58.96 | 66.35 | schematic | pass: 58.9561 % (at least 5) at ss; 3 values from 58.956 to 66.402 |
| supply_sensitivity | <= 0.2 | %/% | 0.1315 | 0.07378 | 0.1317 | schematic | pass: 0.131726 %/% (at most 0.2) at ff; 3 values from 0.07378 to 0.13173 |
| bias_start | <= 1 | us | 0.04714 | 0.02634 | 0.04466 | schematic | pass: 0.0471356 us (at most 1) at tt; 3 values from 0.026342 to 0.047136 |
| divider_margin | >= 10 | % | 145.5 | 114 | 147.5 | schematic | pass: 113.96 % (at least 10) at ss; 3 values from 113.96 to 147.53 |
| quad_error | <= 2 | deg | - | - | - | schematic | fail: there is no [[bench]] named quad yet |
| quad_error_pvt | <= 2 | deg | - | - | - | schematic | fail: there is no [[bench]] named quad yet |
| quad_error_fine | <= 1 (stretch) | deg | - | - | - | schematic | not run:  |
| quad_error_raw | reported (stretch) | deg | - | - | - | schematic | not run:  |
| spacing_rise | reported (stretch) | deg | - | - | - | schematic | not run:  |
| spacing_fall | reported (stretch) | deg | - | - | - | schematic | not run:  |
| duty_i | >= 49 and <= 51 | % | - | - | - | schematic | fail: there is no [[bench]] named quad yet |
| duty_q | >= 49 and <= 51 | % | - | - | - | schematic | fail: there is no [[bench]] named quad yet |
| duty_i_pvt | >= 49 and <= 51 | % | - | - | - | schematic | fail: there is no [[bench]] named quad yet |
| duty_q_pvt | >= 49 and <= 51 | % | - | - | - | schematic | fail: there is no [[bench]] named quad yet |
| cold_start | <= 50 | us | 30.8 | 30.8 | 33.36 | model | pass: 33.36 us (at most 50) at ff; 3 values from 30.8 to 33.36 |
| bandwidth_min | >= 1 | MHz | 2.99 | 3.406 | 2.839 | model | pass: 2.83917 MHz (at least 1) at ff; 3 values from 2.8392 to 3.406 |
| bandwidth_max | <= 5 | MHz | 3.564 | 4.127 | 3.473 | model | pass: 4.12669 MHz (at most 5) at ss; 3 values from 3.4732 to 4.1267 |
| phase_margin | >= 50 | deg | 60.92 | 62.99 | 54.85 | model | pass: 54.8494 deg (at least 50) at ff; 3 values from 54.849 to 62.991 |
| jitter | <= 10 | ps rms | 41.67 | - | - | estimate (model) | fail: 41.6722 ps rms (at most 10) at tt |
| jitter_pvt | <= 10 (stretch) | ps rms | 41.67 | 38.34 | 44.72 | model | not run:  |
| lock_tt | >= 1 |  | 1 | - | - | schematic | pass: 1 (at least 1) at tt fout_mhz=700 |
| lock_pvt | >= 1 |  | 1 | 1 | 1 | schematic | pass: 1 (at least 1) at tt fout_mhz=700; 3 values from 1 to 1 |
| lock_400 | >= 1 |  | 1 | 1 | 1 | schematic | pass: 1 (at least 1) at tt fout_mhz=400; 3 values from 1 to 1 |
| power | <= 10 | mW | 5.24 | - | - | schematic | pass: 5.24026 mW (at most 10) at tt fout_mhz=700 |
| model_agreement | <= 20 | % | 13.01 | 9.559 | 15.46 | schematic | pass: 15.4588 % (at most 20) at ff fout_mhz=700; 3 values from 9.5586 to 15.459 |
| reference_spur | <= -35 (stretch) | dBc | -51.87 | - | - | schematic | not run:  |
| logic_bench | <= 0 |  | 0 | - | - | RTL / flow | pass: 0 (at most 0) at tt |
| logic_cases | >= 6 |  | 15 | - | - | RTL / flow | pass: 15 (at least 6) at tt |
| reset_unknown | <= 0 |  | 0 | - | - | RTL / flow | pass: 0 (at most 0) at tt |
| reset_checked | >= 16 |  | 44 | - | - | RTL / flow | pass: 44 (at least 16) at tt |
| route_violations | <= 0 |  | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| antenna_violations | <= 0 |  | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| setup_slow | >= 0 | ns | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| setup_fast | >= 0 | ns | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| hold_slow | >= 0 | ns | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| hold_fast | >= 0 | ns | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| flow_derate | >= 5 | % | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |
| flow_clock | >= 100 | MHz | - | - | - | RTL / flow | fail: there is no [[bench]] named flow yet |

Bench loop, the figures under the lock rows (schematic; each run's command.log; the window is the last 100 reference cycles of each run; settled: the last reference edge whose offset lies more than 5 ps from the window's mean offset):

| figure | ff 400 MHz | ff 700 MHz | ss 400 MHz | ss 700 MHz | tt 400 MHz | tt 700 MHz |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| frequency error (ppm) | -3.72 | +1.62 | +7.69 | +1.25 | -1.85 | -2.44 |
| offset movement (ps p-p) | 7.28 | 4.35 | 6.99 | 0.04 | 4.45 | 3.41 |
| static offset (ps) | -26.6 | -22.7 | +59.3 | +58.3 | +15.9 | +15.0 |
| settled (us) | 0.93 | 0.90 | 1.33 | 0.95 | 0.70 | 0.85 |
| power (mW) | 4.17 | 5.90 | 3.09 | 4.62 | 3.56 | 5.24 |
| band | 0 | 4 | 2 | 6 | 2 | 6 |
| vctrl (V) | 1.098 | 1.022 | 0.776 | 0.815 | 0.931 | 0.950 |
| model's settling to 2 ps (us) | 0.89 | 0.94 | 1.14 | 1.13 | 0.74 | 0.99 |
| run (us) | 1.93 | 1.98 | 2.18 | 2.17 | 1.78 | 2.03 |
<!-- results:end -->

## Design summary

| block | what it is (schematic, in analog/) |
|---|---|
| qclk_stage, qclk_ring | NMOS pair (LVT, 2 x 2/0.3 um a side), symmetric loads of 2 x 2/0.15 um diode PMOS beside 2 x 2/0.15 um PMOS biased at vbp, 16/0.3 um tail at vbn; four stages, one twist |
| qclk_bias | replica-feedback bias: half-stage replica whose load is biased at vbp, a one-stage amplifier setting vbn so that the replica's output sits at vctrl, vbp buffered by a diode-loaded half-stage (control-voltage buffering); band legs switch the replica's tail units; a res_high_po beside the replica's load adds a current linear in vdd - vctrl, which lowers the ring's gain to about 0.9-1.0 GHz/V at 700 MHz |
| qclk_d2s | NMOS pair with resistor loads, cross-coupled inverters, a 6-bit duty trim of DC-biased current DACs (xt) and a 6-bit delay trim of transmission-gate switched loads (dt); at tt about 0.21 % a code at 700 MHz (0.11 % at 400 MHz) and 0.33 deg a code at 700 MHz (scratch sweeps on the quad deck) |
| qclk_div | two cascaded divide-by-2/3 cells, static transmission-gate flops, LVT NMOS in the first cell: N = 4 + ratio |
| qclk_pfd | tri-state PFD of two static flip-flops with a delayed reset (no dead band) |
| qclk_cp | cascoded pump with the current sources at the output and the switches at the rails, unit cells of iref / 4: Icp = iref (1 + code) / 4 |
| qclk_lpf | R1 8.0 kOhm (res_high_po) in series with C1 24.4 pF, and C2 1.03 pF (cap_mim_m3_1), returned to vdd (zero 0.82 MHz; sizes from the model's filter scan, docs/tables/filter_scan.md); hold presets vctrl through LVT pass devices |
| qclk_refbuf, qclk_ddet, qclk_qdet, qclk_cmp | reference buffer; RC duty detectors and an XOR quadrature detector, each with a `chop` input that exchanges its input signals (the signal inverts, the detector's and comparator's offsets keep their sign, so the calibration's mean of the two searches cancels them); StrongARM comparator with a NOR latch |

The pump table (one code per ratio, the register table's reset values in rtl/qclk_pump_table.svh)
is chosen by the loop model (`python3 -m qclk_model.pump_table --write`, docs/loop-design.md) from
block parameters simulated at tt, ss and ff, so that bandwidth and phase margin hold in every band
and ratio at every corner; the filter's values are in docs/loop-design.md. Each block's header gives its
topology, its sizes and their reasons; the gm/ID and delay tables are in docs/tables/
(`make tables`). Design failures met on the way, with cause and fix, are in docs/failures/.

## Status

Built: every analog block as transistors (6-bit output trims, chopped detectors), the ring,
divider and whole-loop benches, the SystemVerilog logic (rtl/) with its cocotb bench around the
loop model and its Icarus reset test, the loop model (qclk_model/) with bench model (block
parameters simulated at the corner, bandwidth, phase margin, cold start, jitter estimate; in the
sign-off at every corner), the model's step response against the transistor loop (bench loop's
step_err_pct), and three faults (one in the logic, two in circuits). Built but not in the
sign-off, for CI's time: the output-path bench quad, whose 22 runs cost 20-36 minutes each here
(signoff/study/qclk_study.toml; `make quad` for one run, `make quad-samples` for the locked rows'
mismatch samples at tt and `make quad-pvt` for the corners without mismatch, whose results are
in docs/tables/quad_samples.md and docs/tables/quad_pvt.md; it fails at ff, 400 MHz), and the
two circuit faults' entries (signoff runs the faults after the spec group, and each reruns a
bench at every corner; the patches are in tests/faults, each caught by its bench on a patched
copy at tt). Not
built yet: the ring's layout, the flow script, the datasheet, the second output pair. Missed: the
jitter estimate (41.7 ps rms at tt against 10; three attempts recorded in docs/attempts/jitter.md,
on the first filter). signoff/pending lists each of these with its reason.

CI misses its aim of 30 minutes and stands at its 100-minute mark. The sign-off's length is the
longest closed-loop run of bench loop: about 960 transistors (5383 equations with the comparators
left out) at a 25 ps maximum step (20 ps at ff, 400 MHz), one thread, 4.5-5.7 Newton iterations
a time point. Each run lasts the settling that the loop model predicts at its corner (to 2 ps)
plus the row's 100-cycle window: 1.8-2.2 us. The loop filter's zero was moved from 0.40 to
0.82 MHz for it (docs/loop-design.md, docs/tables/filter_scan.md), which halved the model's
settling; the core had meanwhile doubled the cost of a time point (the 6-bit trims and chopped
detectors). Bench loop runs the core without its three idle comparators, which cost a third of
the Newton iterations at tt for a reason not found (docs/tables/loop_cost.md; their leakage is
not in power_mw; pending row `loop_comparators`), and benches ring, div, model, logic and reset
run under `nice`. In the clean-clone run of af10fd0 (without bench model) the whole `.ci/run`
took 85.6 minutes here, the slowest loop run (ff, 700 MHz) 83.7, and the landing run of its
successor 18fc9fd 87 minutes (5239 s). With bench model's three runs beside them (run of
3651259) the loop runs took 8-16 % longer on the same cores (ff, 700 MHz: 97.1 minutes) and the
whole `.ci/run` 99.7 minutes; the landing run of that work (to fb9be77) took 5782 s, 96.4
minutes. Timed at tt, one run of each started together with runs of bench quad, bench ring
cost 22 minutes of one core, div 11 and model 13, and a run of bench quad costs 20 to 36
(docs/tables/loop_cost.md): the sign-off asks about 660 minutes of one core against the 800 that
8 cores give in 100 minutes, and the quad rows' 22 runs would add about 600 more. ngspice settings
that would cut the work (bypass=1, xmu=0.4) moved the ring's frequency or added wander in the
step study and are not used. A coarser step leaves
numerical jitter that the loop reads as phase wander (docs/failures/loop-step-jitter.md,
loop-step-400.md). `.ci/run` prints each bench's wall time and the sum of its runs' times after
the sign-off (scripts/bench_times.py). signoff/pending carries this as the project's row
`ci_time`.

## Using it

Two commands do all set-up on a fresh machine:

- `make loop`: the main job. It installs the Python packages, runs the whole transistor loop at
  the typical corner at 700 MHz (`signoff sim signoff/qclk.toml loop --corner tt --at fout_mhz=700`)
  and plots its lock transient to docs/plots/lock_tt_700.png (the last line it prints names the
  plot).
- `make test`: the tests. It installs the same packages and runs the tests of the project's own
  measurement code (`python3 -m pytest -q tests`).

`make signoff` runs the whole sign-off (`signoff run signoff/qclk.toml`), `make plots` the tuning
curves, lock transient and phase noise by source, `make tables` the gm/ID and delay tables,
`make step-study` the ring's numerical jitter against the simulator's time step, `make results`
writes the tables above from the last sign-off report. One bench at one corner: `make model`
(bench model at tt), `make logic` (the cocotb bench), `make reset` (the Icarus reset test),
`make quad` (the output path at tt, 700 MHz; not in CI), `make loop-margin` (after `make loop`:
the closed loop started about 5 % slow, not in CI). `make quad-samples` runs bench quad under the
locked rows' 8 mismatch samples at tt, 400 and 700 MHz, six runs at a time (about 100 minutes
here; not in CI) and writes docs/tables/quad_samples.md; `make quad-pvt` runs it without
mismatch at tt, ss and ff, 400 and 700 MHz, six runs at a time (about 30 minutes here; not in
CI), into docs/tables/quad_pvt.md. CI (`.ci/run`) runs the tests and then `signoff run` on each
configuration in signoff/, and prints signoff/pending.

## Tools this project needs

- `signoff`, the project's sign-off tool (installed on the machine; `signoff help`). It judges
  the benches against the specification's rows; only its last line `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason.
- ngspice (one thread a run), the SKY130 kit under `$PDK_ROOT`, Verilator, Icarus Verilog and
  Yosys (with read_slang built in) on PATH, g++ and make (from Debian where missing), Python 3
  with numpy, scipy, matplotlib, pytest, python-control and cocotb 2 (from PyPI, by `.ci/setup`).

## Layout of the project

| folder | what is there |
|---|---|
| analog/ | one block a file, hand-written SPICE subcircuits; `qclk_core.spice` wires them |
| rtl/ | the SystemVerilog logic: `qclk_ctrl` with `qclk_seq`, `qclk_lockdet`, `qclk_regs`, `qclk_band`, `qclk_cal`; the generated pump table |
| qclk_model/ | the loop model: parameters, sampled loop (`linear`, `sampled`), event loop for the logic bench (`sim`), pump table, noise, output-path model |
| benches/ | the benches run by signoff: `ring.py`, `div.py`, `loop.py`, `model.py` (with `blockparams.py`, `jitter.py`), `logic/` (cocotb bench, cold start, reset test), `quad.py` (study only); `tables.py`, `step_study.py`, `loop_margin.py` |
| qclk_meas/ | measurement code of the benches (ngspice runs, edges, lock criterion, power, step error, spur, quadrature) |
| signoff/ | `qclk.toml`, the locked `qclk.limits.toml` and `qclk_ring.limits.toml` (the drawn ring's, for the layout to come), `pending`, `study/qclk_study.toml` (bench quad, not in CI) |
| docs/ | design notes, tables, plots, `failures/` (design failures, cause and fix), `attempts/` |
| tests/ | pytest tests of the measurement code and the model; `cases/` own inputs, `fixtures/` outside files, `faults/` the planted bugs (patches) |

## Pins

| block | ports (signals, then `vdd vss`; bus bits LSB first) |
|---|---|
| `qclk_d2s` | `inp inn xt0..xt5 dt0..dt5 out vdd vss` (6-bit trims, mid-code 32) |
| `qclk_ddet` | `clk en chop outp outn vdd vss` (`chop` high: reads the inverted clock) |
| `qclk_qdet` | `i q en chop outp outn vdd vss` (`chop` high: i and q exchanged at the front, XOR and XNOR outputs exchanged) |
| `qclk_core` | `refin iref ratio0 ratio1 band0..2 ic0..3 en hold ixt0..5 qxt0..5 qdt0..5 cmpclk chop i q fb cmpi cmpq cmpqd vdd vss` |
| `qclk_ctrl` | as the block table, with `ixt[5:0] qxt[5:0] qdt[5:0]` and the output `det_chop` (to the core's `chop`) |

The other blocks keep the ports of the block table. `fb` is a second clock into `qclk_ctrl`
(up to about 530 MHz / N): it clocks only a 6-flop Johnson counter whose state crosses into the
reference's domain through 2-flop synchronisers; the comparators' decisions cross through 2-flop
synchronisers; `rst_n` is asserted asynchronously and released through a 2-flop synchroniser.

## Registers (APB subset: 4-bit address, 8-bit data, no wait states)

| addr | name | bits (reset) |
|---|---|---|
| 0x0 | CTRL | [1:0] ratio, N = 4 + ratio (3); [2] band_ovr (0); [3] trim_ovr (0); [4] auto_cal (1); [5] cal_start (write 1, reads 0); [6] relock (write 1, reads 0). Writing another ratio restarts the sequence |
| 0x1 | STATUS (r) | [0] locked, [1] lost_lock (write 1 to clear), [2] cal_done, [3] cal_fail, [6:4] state (0 off, 1 preset, 2 band, 3 lock, 4 cal, 5 run) |
| 0x2 | BAND | write [2:0] override value (4); read [2:0] band in use, [6:4] override value |
| 0x3-0x6 | PUMP4-PUMP7 | [3:0] pump code for N = 4..7 (reset values from rtl/qclk_pump_table.svh) |
| 0x7, 0x8, 0x9 | IXT, QXT, QDT | write [5:0] override value (32); read [5:0] trim in use (the calibration's result while trim_ovr = 0) |
| 0xA | SETTLE | [7:0] comparator-clock cycles waited after each trim change (8; 0 acts as 1) |
| 0xB | CALRES (r) | [0] ixt, [1] qxt, [2] qdt out of range; [3] calibration busy |
| 0xC-0xF | - | read 0 |
