# Loop design: the loop model, the filter and the pump table

The loop's figures here come from the project's loop model, the Python package `qclk_model`,
fed by block simulations that bench `model` makes at each corner (`qclk_decks/blockparams.py`,
schematic with junction areas and estimated wire loads). Each figure names the run that made
it; their source is "model" unless it says otherwise. The specification's rows on the loop
(bandwidth_min, bandwidth_max, phase_margin, cold_start, jitter) are judged by bench `model`
(`signoff sim signoff/qclk.toml model --corner C`, or `make model` at tt).

Runs named below (each `signoff sim signoff/study/qclk_study.toml model --corner C --out
build/s_model_C` in a clone of commit e9a30b0, the present filter; started together at
17:15 UTC with four runs of bench loop beside them on this machine's 8 cores):

| run | corner | wall time | pump table it used |
|---|---|---|---|
| tt run of 17:15-17:32 UTC | tt | 1029 s | codes 3, 3, 3, 3 |
| ss run of 17:15-17:31 UTC | ss | 956 s | codes 3, 3, 3, 3 |
| ff run of 17:15-17:37 UTC | ff | 1330 s | codes 3, 3, 3, 3 |

The first filter's figures (the runs of 11:31-12:20 UTC the same day) are given where they are
compared. Where a figure below is "with the table", it is the model's (qclk_model.linear and
.sampled, as bench model computes them) on that run's parameters with the table's codes.

## Loop and signs

100 MHz reference -> tri-state PFD with a reset delay -> pump of current Icp (`up` pulls charge
out of vctrl toward vss, `dn` pushes it in) -> passive filter returned to vdd (R1 in series with
C1 from vctrl to vdd, C2 from vctrl to vdd) -> bias and ring, whose frequency rises as vctrl falls
-> feedback converter and divider by N = 4..7 -> feedback. The pump law is
Icp = 10 uA (1 + code)/4, code 0..15 (2.5 to 40 uA). Phase errors are time offsets,
e = t_fb - t_ref at a reference edge (e > 0: fb lags, up wins, vctrl falls, the ring speeds up).

## The model's equations

**Block parameters** (`qclk_model.params.LoopParams`, one JSON file a corner, written by bench
model into its run folder as `params.json`): the ring's tuning table f(band, vctrl) (5 control
voltages a band from 0.5 V to vdd - 0.6 V, interpolated by PCHIP through log f), Kvco = |df/dvctrl|
at each N x 100 MHz a band reaches (the slope of that interpolation: within 1.1 % of secants
over +/- 20 mV simulated around 11 points in a scratch check at tt), the pump's up and dn currents per code at the
operating point vdd - 0.9 V, the PFD and pump's small-signal gain near zero offset
(pd_gain: the slope of the net charge per cycle against the ref-ahead offset over +/- 10 ps, as
a share of Icp x offset) and its static offset (where that charge is zero), R1, C1 and C2 from an
.ac of qclk_lpf alone (C2 with the pump's output and the bias's input added), the divider's delay
(stage 2's crossing to fb, through the converter and the divider), the PFD's delay and minimum
pulse, the hold preset and its time constant, the pump's compliance. `qclk_decks/blockparams.py`
says how each is simulated.

**Sampled loop** (`qclk_model.linear`; F. M. Gardner, Charge-Pump Phase-Lock Loops, IEEE
Transactions on Communications, November 1980). One charge packet a reference cycle,
q_k = -Kpd e_k with Kpd = pd_gain Icp, pfd_delay after the reference edge, taken as an impulse.
With the filter's nodes v2 = vctrl and v1 (C1's plate) and the output's time offset theta,

    C2 dv2/dt = i - (v2 - v1)/R1,   C1 dv1/dt = (v2 - v1)/R1,   dtheta/dt = (Kvco / (N f_ref)) v2

(dz/dt = A z), a packet raises v2 by q/C2, and fb's edge shows the ring's phase
D = div_delay + pfd_delay before the packet. Sampled over a cycle T just after each packet:

    w_k = Ad w_(k-1) + Bq q_k,   Ad = expm(A T),   Bq = [1/C2, 0, 0]
    theta_fb,k = C A1 w_(k-1),   A1 = expm(A (T - D)),   C = [0, 0, 1]
    L(z) = Kpd C A1 (z I - Ad)^-1 Bq,   H(z) = L/(1 + L)

The bandwidth is the -3 dB frequency of H (reference offset to output offset), the phase margin
180 deg + arg L where |L| falls through 1, stability the closed loop's poles (python-control).
For T -> 0 and D = 0, L tends to the continuous loop G(s) = Icp Kvco Z(s)/(N s) with
Z(s) = (1 + s R1 C1)/(s (C1 + C2)(1 + s R1 C1 C2/(C1 + C2))), and with C2 -> 0 its stability
edge is Gardner's wn^2 < wi^2/(pi (pi + wi R1 C1)), wn^2 = Icp Kvco/(N C1), wi = 2 pi/T; tests
check both (tests/test_model_linear.py). The transfers of the noise sources (reference, ring,
a voltage at the ring's control, pump current, R1's noise voltage) to the output's time offset
are H, 1/(1 + L), and the continuous paths through Z and Kvco/(N f_ref s) times 1/(1 + L).

**Phase step** (`qclk_model.sampled`): the same loop stepped edge by edge from both filter
nodes at a preset voltage and a starting error; the error settles to the static offset.
`settling_cycles` counts the reference cycles until it stays within a bound.

**Event model** (`qclk_model.sim.LoopSim`, for the logic bench and the cold start): the
tri-state PFD and pump edge by edge, the filter solved exactly between events
(d = v2 - v1 decays as e^(-lambda h), lambda = (C1 + C2)/(R1 C1 C2), the charge-weighted mean
rises by i h/(C1 + C2)), the ring's phase integrated over that exact vctrl(t) from the tuning
table, the divider's N-th cycle found by Newton's method, the static offset as a delay on one
side, hold as an exponential approach to the preset with the PFD held reset and the pump idle
(as the core holds its PFD reset from hold), the pump stopping at its compliance. On the
example parameters its 1.25 ns phase-step response agrees with the sampled model's within
5.4 ps at every corner (tests/test_model_linear.py holds it to 2 % of the step).

## Block parameters by corner

From each run's params.json (schematic, model's inputs; bench model in the clean-clone .ci/run of 2fc1f30, 2026-12-21, whose figures here are those of the run of 221b4b3 to the digits shown):

| figure | tt | ss | ff |
|---|---|---|---|
| vdd, temperature | 1.8 V, 25 C | 1.71 V, 105 C | 1.89 V, -20 C |
| R1 (kohm) | 7.985 | 9.439 | 6.730 |
| C1 (pF) | 24.40 | 27.46 | 21.51 |
| C2 with the loads on vctrl (pF) | 1.076 | 1.426 | 0.943 |
| Icp code 3, up / dn (uA) | 10.076 / 10.042 | 10.057 / 9.946 | 10.094 / 10.070 |
| PFD and pump gain near zero (of nominal) | 1.198 | 1.133 | 1.236 |
| static offset, ref ahead (ps) | +44.7 | +88.2 | -6.8 |
| PFD delay / minimum pulse (ps) | 282 / 210 | 367 / 281 | 224 / 167 |
| divider delay, stage 2 to fb (ps) | 873 | 1115 | 667 |
| hold preset (V) / time constant (ns) | 0.922 / 95 | 0.880 / 154 | 0.965 / 57 |
| pump compliance (V) | 0.33-1.48 | 0.39-1.35 | 0.29-1.60 |
| band 0 / band 7 (MHz, vdd - 0.6 V to 0.5 V) | 213-621 / 643-1587 | 185-499 / 584-1330 | 290-939 / 854-2064 |

The ring, bias, pump, PFD and divider did not change with the filter, and these runs gave the
same figures for them as the first filter's runs (the Kvco at 400-700 MHz is 0.60-1.05 GHz/V at
every corner). The hold
preset's time constant is the filter's: about half of what it was with the first filter's 55 pF.

The divider's delay (stage 2's crossing through the feedback converter and the divider to fb)
is 0.67-1.1 ns, about a 700 MHz cycle or more, and with the PFD's delay makes the loop delay D
of 0.9-1.5 ns: about 1.3 deg of phase margin at 3 MHz. The static offset at the PFD (+45 ps at
tt) is not the pump's header's +1 ps at tt (a scratch bench of its own); the transistor loop's
offset at the core's pins, which include the reference buffer's delay, was +23 ps at tt, 700 MHz
(bench loop in the same run).

## The pump table

`python3 -m qclk_model.pump_table --write` (qclk_model/pump_table.py) writes
rtl/qclk_pump_table.svh and qclk_model/pump_table.json from the three corners' parameter files.
The logic can't know the corner, so one code serves each ratio at every corner. A code qualifies
for a ratio N when in every band that reaches N x 100 MHz at tt, ss and ff the sampled loop is
stable, its bandwidth lies within the specification's 1-5 MHz and its phase margin is at least the
specification's 50 deg. Among the qualifying codes the table prefers the fastest settling of a
1.25 ns phase step (fb leading, as bench loop starts) to 2 ps, taken among the codes that keep
10 % inside every row (1.1-4.5 MHz, >= 55 deg) in every band and corner. Where no code keeps
that spare, it takes the qualifying code with the most room to its nearest limit (each figure
as a ratio to its limit), not the fastest. In the present table code 3 keeps that spare at every
ratio (the reasons in qclk_model/pump_table.json); at N = 7 its phase margin of 55.0 deg at ff is
the figure nearest its bound. The rows themselves are not changed.

| N | code | codes meeting the rows at every corner | their slowest settling (cycles) | codes with 10 % spare | bandwidth, all corners (MHz) | phase margin, all corners (deg) |
|---:|---:|---|---|---|---|---|
| 4 | 3 | 2-3 | 133, 112 | 3 | 3.37-4.07 | >= 58.1 |
| 5 | 3 | 2-3 | 138, 111 | 3 | 3.11-3.96 | >= 57.4 |
| 6 | 3 | 2-4 | 145, 111, 112 | 3 | 2.96-3.86 | >= 56.3 |
| 7 | 3 | 2-4 | 152, 125, 112 | 3 | 2.85-3.72 | >= 55.0 |

Inputs: bench model's runs at tt, ss and ff by `make pump-table` in a checkout of d065453, their
logs ended 2026-12-21 14:14, 14:18 and 14:24 UTC (the generated files, qclk_model/pump_table.json
and rtl/qclk_pump_table.svh, name them by command, commit and time; the table above is read from
the first one's reasons). With the first filter
the same table was code 3 at every ratio too, settling in 220-224 cycles. The table does not
weigh jitter: at tt, 700 MHz, the jitter estimate through the model is 41.7 ps rms with this
filter and code 3 (tt run above; 50.1 ps with the first filter), far above the specification's
10 ps; a wider loop suppresses more of the ring's and bias's noise.

## Bandwidth, phase margin and settling by corner

The figures of bench model at each corner with the table above (the smallest and largest over
every band that reaches N x 100 MHz). Settling: reference cycles from a 1.25 ns phase step (fb
leading) until the error stays within 2 ps of the static offset, in us, slowest band.

| N | tt BW (MHz) | ss BW (MHz) | ff BW (MHz) | tt PM (deg) | ss PM (deg) | ff PM (deg) | tt settling (us) | ss settling (us) | ff settling (us) |
|---:|---|---|---|---|---|---|---|---|---|
| 4 | 3.39-3.56 | 3.88-4.13 | 3.37-3.47 | 62.3-62.7 | 63.2-63.2 | 57.9-58.4 | 0.90 | 1.11 | 0.90 |
| 5 | 3.13-3.40 | 3.64-4.03 | 3.21-3.47 | 61.4-62.3 | 63.1-63.2 | 57.1-58.4 | 1.04 | 1.11 | 0.93 |
| 6 | 3.00-3.31 | 3.46-3.94 | 3.09-3.31 | 60.9-62.1 | 63.0-63.2 | 56.4-57.6 | 1.08 | 1.11 | 0.95 |
| 7 | 2.99-3.28 | 3.41-3.78 | 2.84-3.15 | 60.9-62.0 | 63.0-63.2 | 54.8-56.8 | 1.08 | 1.10 | 1.25 |

| row figure | tt | ss | ff | first filter (tt / ss / ff) |
|---|---|---|---|---|
| bw_min_mhz (bandwidth_min, >= 1) | 2.99 | 3.41 | 2.84 | 2.80 / 3.24 / 2.46 |
| bw_max_mhz (bandwidth_max, <= 5) | 3.56 | 4.13 | 3.47 | 3.41 / 3.84 / 3.14 |
| pm_min_deg (phase_margin, >= 50) | 60.9 | 63.0 | 54.8 | 60.4 / 55.0 / 60.7 |
| cold_start_us (cold_start, <= 50) | 30.8 | 30.8 | 33.4 | 30.8 / 30.8 / 33.4 |
| jitter_ps (jitter, <= 10 at tt, estimate) | 41.7 | 38.3 | 44.7 | 50.1 / 46.7 / 52.7 |

The settling to 2 ps is 0.90-1.25 us in the slowest band (1.18-2.24 us with the first filter).
Bench loop runs the transistor loop from such a start, for the model's settling to its own
2 ps bound (benches/loop.py, SETTLE_BOUND_S) and then the row's 100-cycle window.

## Filter values and their reasons

The first filter (R1 7.69 kohm, C1 52.0 pF, C2 3.30 pF) was sized before the model existed, by
the continuous-time closed forms above: with b = C1/C2 the phase margin peaks at
wc = sqrt(wz wp), wz = 1/(R1 C1), wp = wz (1 + b), at PMmax = atan(sqrt(1 + b)) -
atan(1/sqrt(1 + b)), and |G(j wc)| = 1 gives wc^2 = Icp Kvco sqrt(1 + b)/(N (C1 + C2)),
R1 = sqrt(1 + b)/(wc C1). It met the bandwidth and phase margin rows at every corner (the tables
above), but its zero sat at 0.40 MHz, a seventh of the closed-loop bandwidth, and the slow pole that the
closed loop puts near that zero set the settling of a phase step: the tail of R1 C1 = 400 ns.
From 1.25 ns of phase error it took 149 reference cycles at tt, 700 MHz, to come within 5 ps
(bench loop's model_settle_us in a run started 2026-12-19 17:00 UTC, `signoff sim signoff/qclk.toml loop --corner tt --at fout_mhz=700`), and every closed-loop run of
bench loop, the longest runs of the sign-off, was that tail plus the row's 100-cycle window.

The filter now comes from the model's scan (`python3 -m qclk_model.filter_scan --write`,
docs/tables/filter_scan.md; source: model, on the example parameters of tests/cases, which
carry bench model's measured delays, gains and filter corners): R1, C1 and C2 over a grid of
whole MIM units and resistor lengths, each with pump codes 2-4, every band, ratio and corner;
kept where the bandwidth stays within 1.1-4.5 MHz (10 % inside the rows) and the phase margin at
54 deg or more, ranked by the slowest settling of a 1.5 ns step to 5 ps in the bands that reach
400 and 700 MHz.

| part | value at tt | reason |
|---|---|---|
| R1 | 8.0 kohm (res_high_po_1p41, 33.5 um) | with code 3, puts the closed-loop bandwidth near 3-4 MHz at the ring's gain of about 1 GHz/V (the open-loop gain's crossover, where the loop gain falls through 1, lies at 2.1-2.3 MHz at tt: model, qclk_model.linear.Loop.crossover_hz on the example parameters of tests/cases, code 3) |
| C1 | 24.4 pF (30 units of 20 x 20 um) | zero at 0.82 MHz, a quarter of the closed-loop bandwidth (0.4 of the crossover at tt): the slow pole's tail settles about twice as fast |
| C2 | 1.03 pF (5 units of 10 x 10 um), about 1.08 pF with the loads on vctrl | C1/C2 = 24: the phase peak stays broad, the third pole near 19 MHz |

On the scan's parameters the filter gives 2.81-4.15 MHz and >= 55.0 deg over every band, ratio
and corner at code 3, and a slowest settling of 98 cycles; the first filter on the same
parameters 2.49-3.93 MHz, >= 55.8 deg and 191 cycles. The scan's fastest candidate (R1 7.0
kohm, C1 30 and C2 4 units, code 4: 87 cycles at up to 4.48 MHz) was not taken: it sits on the
10 % spare under the 5 MHz row, and code 4 would leave the pump table's code 3. The capacitors
take 30 + 1.25 units of area in place of 64 + 4: less than half the MIM area. A smaller C2 lets
the pump's packet move vctrl more within a cycle (more ripple, a larger reference spur: bench
loop's spur_dbc measures it).

The block-parameter, pump-table and bandwidth tables above are of the present filter.

## The fault that moves a row of the model

tests/faults/lpf_c1_units.patch (a deliberate test bug; its [[fault]] entry stands out of
signoff/qclk.toml for CI's time, listed in signoff/pending) gives C1 8 units, 6.5 pF in place of
24.4 pF. On the example parameters the model gives a smallest phase margin of 32 deg at tt, 38
at ss and 27 at ff (61, 64 and 55 deg unpatched), against the specification's 50. With the first
filter the same kind of slip (C1 given C2's 16 units, 13.0 pF in place of 52.0) was run through
bench model at tt on a patched copy of the tree (run of 12:17 UTC): pm_min_deg = 35.5 deg
against the clean run's 60.4; the present patch has not been run through bench model.

## Not done here

- The model is linear about lock apart from LoopSim: the sampled model does not hold the pump's
  compliance, the PFD's non-linearity or the tuning curve's curvature over a large step.
- The PFD and pump gain is measured at code 3 and used for every code; its static offset too.
- No pump output resistance, leakage or mismatch other than up against dn.
- No extracted ring: the gain will fall after extraction (an extracted ring may run at 0.45 to
  0.8 of its schematic frequency), and the table must then be made again from the extracted
  blocks.
- Noise and jitter are the jitter estimate's (qclk_decks/jitter.py, qclk_model.noise); the model
  gives it the transfers only.
