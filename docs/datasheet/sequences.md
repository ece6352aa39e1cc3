## Sequences

Every count here is read from the RTL (rtl/qclk_seq.sv, qclk_band.sv, qclk_lockdet.sv,
qclk_cal.sv, qclk_refmon.sv, qclk_regs.sv, qclk_ctrl.sv) and marked (RTL). Where a run checked a
count, the row names the run; a count with no run named is read from the RTL only. The runs:

- **the cold-start timeline**: `python3 benches/logic/cold_start.py tests/cases/params_tt.json`,
  and the same with params_ss.json and params_ff.json, at commit 23285ea, 2026-12-23 06:10 UTC:
  the logic on Verilator closed around the loop model on those parameter files, N = 7, register
  reset values. The three gave the same timeline, event for event (cold_start_us = 31.120);
  the same at tt with `--n 4` (CTRL written with N = 4 at once after reset), 06:14 UTC.
- **bench logic**: `signoff sim signoff/qclk.toml logic` at commit 23285ea, 2026-12-23
  06:10-06:12 UTC: 26 cases, 0 failures. The cases are named where they are used.

Counts are rising edges of `clk` (the reference, 100 MHz, 10 ns a cycle) after the release of
`rst_n`; "at k" means at the k-th such edge. The comparator clock `cmp_clk` is the reference
divided by 8 in qclk_cal (12.5 MHz, 80 ns; 4 cycles high, 4 low) and runs only while a
calibration does. S is the SETTLE register (reset 8; 0 acts as 1).

### Start-up after reset release

| STATUS[6:4] | state | `en` | `hold` | `det_en` | `band` | trims | lasts, reference cycles (RTL) | then |
|---|---|---|---|---|---|---|---|---|
| 0 | OFF | 0 | 1 | 0 | 4 (reset) | 32 (reset) | 3 after the release: 2 of the reset synchroniser, 1 of OFF | PRESET |
| 1 | PRESET | 1 | 1 | 0 | the last search's (4 after reset) | the last calibration's (32 after reset) | 128 (1.28 us): the ring's bias starts, the filter presets to the hold voltage | BAND |
| 2 | BAND | 1 | 1 | 0 | the trial bands 0 to 7, 48 cycles each (16 to settle, 32 counted), then the one chosen | as in PRESET | 386 (3.86 us): 8 x 48 = 384 of the search and one edge to start it and one to end it; 16 with band_ovr; at most 512 (a time-out, with band_ovr cleared during the state) | LOCK; after a time-out, a failed attempt |
| 3 | LOCK | 1 | 0 | 0 | the band chosen, frozen | as in PRESET | 257 + 32 m: m windows of 32 while the loop pulls in, then the lock detector's 8 good windows of 32 and one edge; lock is taken within 2048 (m <= 55: at most 2017) | CAL (auto_cal and not trim_ovr), else RUN; no lock at 2048, a failed attempt |
| 4 | CAL | 1 | 0 | 1 | frozen | the searches' codes (below) | 2 + 288 S + 8 S z, z the searches that end with a check of code 0 (0 to 6): 2306 at S = 8, z = 0 (23.06 us), at most 2690 | RUN, with cal_done |
| 5 | RUN | 1 | 0 | 0 | frozen | the calibrated codes | until a restart or cal_start | |
| 6 | FAIL | 0 | 1 | 0 | as in PRESET | as in PRESET | until a relock (CMD or a ratio change) or reset | PRESET |

`ratio` and `icp` (CTRL's ratio and its pump entry) and `band` load only while `hold` is high
(OFF, PRESET, BAND, FAIL): with band_ovr set `band` is BAND's value in those states. With
trim_ovr set the trims are IXT, QXT and QDT in every state. `det_chop` and `cmp_clk` are low
outside CAL. A failed attempt goes back to PRESET (the attempt count cleared by a lock and by
every restart); the third in a row goes to FAIL and sets lock_fail (STATUS[7] and its pin).

Cold start, release to cal_done, no override (RTL): 3 + 128 + 386 + (257 + 32 m) + (2306 + 64 z)
= **3080 + 32 m + 64 z** cycles at S = 8 (776 + 288 S + 32 m + 8 S z for any S): 30.80 us at
least, at most 5224 cycles (52.24 us) when the first attempt locks. Each failed attempt before
it adds 2562 cycles (PRESET 128 + BAND 386 + LOCK 2048; 25.62 us), or 640 after a band
time-out. Three failed attempts: FAIL at 3 + 3 x 2562 = 7689 cycles (76.89 us); bench logic's
case lock_never_gives_up: FAIL 7687 cycles after its count began, 2 cycles after the release,
so at 7689. With trim_ovr set or auto_cal cleared before lock there is no CAL: RUN at 774 + 32 m
cycles (7.74 us at least), and cal_done stays low: wait for STATUS[6:4] = 5 and `locked`.

| event | at (RTL) | the cold-start timeline (m = 1, z = 0) |
|---|---|---|
| PRESET | 3 | 3 (0.03 us) |
| BAND | 131 | 131 (1.31 us) |
| LOCK (`hold` falls) | 517 | 517 (5.17 us) |
| `locked` rises | 773 + 32 m | 805 (8.05 us) |
| CAL (`det_en` rises) | 774 + 32 m | 806 (8.06 us) |
| the six searches begin | CAL + 1 + 384 k + 64 (code-0 checks before), k = 0..5 | 807, 1191, 1575, 1959, 2343, 2727 |
| RUN, `cal_done` | 3080 + 32 m + 64 z | 3112 (31.12 us) |

### Calibration

| order | trim | `det_chop` | comparator | begins, cycles after CAL is entered (RTL, S = 8, z = 0) |
|---|---|---|---|---|
| 1 | ixt (I's duty) | 0 | `cmp_duty_i` | 1 |
| 2 | ixt | 1 | `cmp_duty_i` | 385 |
| 3 | qxt (Q's duty) | 0 | `cmp_duty_q` | 769 |
| 4 | qxt | 1 | `cmp_duty_q` | 1153 |
| 5 | qdt (I-to-Q spacing) | 0 | `cmp_quad` | 1537 |
| 6 | qdt | 1 | `cmp_quad` | 1921 |

The cold-start timeline's searches began at these counts after CAL (806). Each part (RTL):

- **Decisions.** A search is binary, MSB first from code 32: 6 decisions; a 7th tries code 0
  when all six read "too high". Each search begins at 32; a trim not yet searched keeps its code
  until its search begins.
- **Wait after each code change.** S rising edges of `cmp_clk`. A code changes 3 cycles after
  a `cmp_clk` rise, so the S-th rise after it comes 8 S - 3 cycles later (61 cycles, 0.61 us at
  S = 8); the comparators' outputs are sampled at the first reference edge after that rise,
  cross 2 flops, and the decision is taken 3 cycles after the rise, at the edge that applies the
  next code. One decision: S comparator-clock cycles = 8 S reference cycles (0.64 us at 8); one
  search 48 S (56 S with the code-0 check). SETTLE's reset value 8 is the wait the detectors'
  settling was sized for (rtl/qclk_cal.sv's header).
- **Comparator clock.** `cmp_clk` comes from a flop, first rises 5 cycles after the calibration
  begins and is low from the edge after it ends; bench logic's case settle_and_cmp_clock: every
  period 80 ns.
- **Mean.** With `det_chop` = 1 the detector's inputs are exchanged and the logic inverts the
  decision; the trim is set to the mean of the two searches' codes, (c0 + c1 + 1) / 2 rounded
  down, at the chop-1 search's last decision, which cancels the detector's and comparator's
  offset to within a code.
- **Out of range.** A search runs out when it ends at 63 still "too low" or at 0 still "too
  high". CALRES[0], [1], [2] (ixt, qxt, qdt) is set when a search of that trim ran out and the
  mean is the end code itself; one search alone running out, with the mean inside, is not.
  CALRES is cleared when a calibration begins; CALRES[3] reads busy.
- **cal_fail** (STATUS[3] and its pin) is cal_done with any CALRES bit set; the sequence still
  goes to RUN with cal_done, the failing trim at its end code.
- **Total.** The calibration runs 288 S + 8 S z reference cycles (36 S + S z comparator-clock
  cycles): 2304 (23.04 us) to 2688 (26.88 us) at S = 8, 290 at S = 1, 73 440 (734.4 us) plus
  2040 z at S = 255; CAL lasts 2 cycles more. Checked: the cold-start timeline's CAL, 806 to
  3112, 2306 cycles; bench logic's cases command_register_keeps_ratio (cal_start by CMD: 2306
  cycles from CAL to cal_done) and settle_and_cmp_clock (S = 12: 34.58 us, 3458 = 2 + 288 x 12).
- **Abort** (a restart in CAL, or trim_ovr set): `det_en` falls at the restart's edge, `det_chop`
  and the trim under search (back to its code when its two searches began) at the next, and
  `cmp_clk` stops by the one after; the trims already searched keep their new codes, cal_done
  stays low (trim_ovr: RUN, trims from the registers).

**Where the trims hold.** The calibration finds the trims at the temperature and supply at which
it runs, and they are then held: it runs once after lock and again only on CMD cal_start, and
nothing in the logic watches the temperature or the supply. The converters' crossing moves with
both while the codes stay put, so held codes do not keep the duty within 50 +/- 1 % as the
temperature moves across -20 to 105 C; the spacing holds. Run the calibration again (CMD
cal_start) once the temperature or the supply has moved. While it runs, the trim under search
steps through the search's codes (from 32 out towards either end of its range), so I's and Q's
duty and their spacing step with it on the live outputs until cal_done.

Held codes where they were not found: bench conv_spread (studies/conv_spread.py, the output path
at set codes: the drawn ring's extraction, the other blocks schematics, I and Q each into 100 fF
and a sky130_fd_sc_hd__clkbuf_16, det_en low and the comparators idle as outside a calibration;
no mismatch) at the kit's tt process with the codes that bench quad's calibration found at 25 C
and 1.80 V (docs/tables/quad_pvt.md: ixt 36, qxt 36, qdt 32 at 700 MHz; 40, 40, 32 at 400 MHz)
set by SIGNOFF_IXT, SIGNOFF_QXT, SIGNOFF_QDT and SIGNOFF_DET_EN = 0, at the temperatures and
supplies below; runs in a checkout of 5d2f5ef, 2026-12-24 21:37-21:40 UTC, from a scratch
configuration of those corners that is not committed. Duty of I / Q, %:

| held codes run at | 700 MHz | 400 MHz |
|---|---|---|
| 25 C, 1.80 V (where they were found) | 49.943 / 49.904 | 50.108 / 50.053 |
| 105 C, 1.80 V | 47.965 / 47.934 | 48.416 / 48.385 |
| -20 C, 1.80 V | 51.357 / 51.310 | 51.589 / 51.511 |
| 25 C, 1.71 V | 51.096 / 51.055 | 50.898 / 50.845 |
| 25 C, 1.89 V | 48.996 / 48.956 | 49.504 / 49.460 |
| 105 C, 1.71 V | 48.841 / 48.809 | 48.841 / 48.822 |
| -20 C, 1.89 V | 50.246 / 50.196 | 50.719 / 50.648 |

Eight of the twelve points away from where the codes were found miss 49-51 %, for I and for Q
alike; across -20 to 105 C at 1.80 V the duty moves 3.39 % at 700 MHz and 3.17 % at 400 MHz.
The I-to-Q spacing (the mean of the rising and falling edges' spacings) stays within 0.023 deg of
90 at every point.

### Reference loss (`qclk_refmon`)

| step | what happens (RTL) |
|---|---|
| found absent | 16 fb edges in a row without a change of the reference's Gray count: `ref_lost` rises 20 fb periods (to within one) after the reference's last falling edge, 200 ns with fb at 100 MHz. Bench logic's case loss_ref_stopped: 20 fb edges, 250 ns |
| at once, with no reference edge | `ref_lost` high; through ref_ok, asynchronously: `hold` high (the filter preset, the PFD held reset), `det_en` low, the lock detector cleared (`locked` low) |
| unchanged while it is away | the sequencer's state, `en` (the ring runs and fb drives the monitor), `band`, `ratio`, `icp`, the trims, `det_chop`, `cmp_clk` and every register: nothing runs on the stopped clock |
| the reference returns | its first falling edge changes the count; `ref_lost` falls at the 4th fb edge after it; at the 3rd rising edge the sequencer restarts to PRESET (from PRESET, BAND, LOCK, CAL or RUN; a calibration aborted) and REFMON[0] is set; from CAL or RUN lost_lock is set and LOSSES counts 1 one edge later; ref_ok rises at the 3rd rising edge after `ref_lost` falls |
| then | the sequence from PRESET: cal_done 3077 + 32 m + 64 z cycles after the restart (S = 8). Bench logic's case loss_ref_stopped: PRESET within 4 cycles of the return, `vctrl` at the hold voltage to within 10 mV at the end of a 3 us gap, relock and calibration |

In OFF and FAIL `en` parks the ring and fb stops: a reference loss is not seen there.

### Restarts

| cause | states | acts (RTL) | recorded | then (RTL) |
|---|---|---|---|---|
| CMD relock, or CTRL with another ratio | any, FAIL included | PRESET at the edge after the write's closing edge; lock_fail and cal_done cleared | nothing (lost_lock not set) | cal_done 3078 + 32 m + 64 z cycles after the closing edge. Bench logic's case ratio_change_relock (N 7 to 4): 31.08 us from 2 cycles after the closing edge, so 3110 (m = 1) |
| a write that changes band_ovr, BAND under band_ovr, or the pump entry in use | LOCK, CAL, RUN (elsewhere the code loads while `hold` is high) | as relock | nothing | as relock |
| CMD cal_start | RUN without trim_ovr; ignored (not kept) elsewhere | CAL at the edge after the closing edge, cal_done cleared, lock kept | nothing | cal_done 2 + 288 S + 8 S z cycles after CAL is entered |
| loss of lock (lock detector) | CAL, RUN | PRESET at the edge after the window that saw it | lost_lock, LOSSES + 1 | as relock from PRESET |
| reference loss | PRESET to RUN | above | REFMON[0]; from CAL or RUN also lost_lock, LOSSES + 1 | as above |

The cold-start timeline with `--n 4`: the write's closing edge at 4, PRESET again at 5 (a
restart from PRESET), cal_done at 3114 = 4 + 3078 + 32 (m = 1).
