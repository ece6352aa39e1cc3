# Loop bench: hold's fall kicks vctrl by 5-7 mV at the closed loop's start

Seen: bench loop's closed loop starts from the PFD's own reset: hold is high at the operating
point (the core drives the PFD's rst from it) and falls within 20 ps of the transient's start
(benches/loop.py, hold_source). The bench's 15 ns first-edge deck at 700 MHz, with the reference
placed as the bench places it (schematic; scratch runs on the cells of `signoff sim` run folders
at tt and ff, from two snapshots of the working tree of 2026-12-20, 18:19 and 19:27 UTC, whose
PFD, converters and detectors differ; the figures below agree to the digits given in both),
moved vctrl from its .ic preset by -4.7 mV at tt (preset 0.9500 V, band 6) and -6.5 mV at ff
(0.9657 V, band 3) within the fall. The preset network's pull alone (about 2 kohm on the
1.08 pF at vctrl, from 0.950 V toward the hold voltage 0.922 V at tt) moves it by about 0.1 mV
in 20 ps: with a 10 ps and a 100 ps fall at tt (first snapshot) the step was -4.6 and -5.0 mV.

Cause: the gates of the preset's pass devices (qclk_lpf: MNP1 on vctrl and MNP2 on C1's plate,
nfet_01v8_lvt 8/0.15 um, gate on hold): hold's fall couples through their gate overlap and
channel charge, about 5 fC onto the 1.08 pF at vctrl, whatever the edge's length. R1 then
shares it with C1 (R1 C2 about 8.6 ns): at the first feedback edge (9.15 ns at tt, 9.35 ns at
ff) vctrl stood 1.8 mV (ff: 1.9 mV) below the preset, and C1's plate, where the charge ends,
0.34 mV (ff: 0.50 mV) below: 0.05 % of the ring's frequency at tt.

up and dn stayed low until the first edges at both corners: dn rose 0.31 ns (ff 0.24 ns) after
the first feedback edge, up 0.28 ns (ff 0.23 ns) after the first reference edge, and both fell
together 0.17-0.24 ns after up rose (the reset pulse; the two PFD versions differ there).

Nothing was changed in the bench: the transistors start from what the circuit does when hold
falls, and the model from the preset, so the difference showed in step_err_pct.

## Fix (in qclk_lpf)

The pass device on vctrl (MNP1) is gone: the preset reaches only C1's plate nc1, through MNP2,
and vctrl follows through R1. MNP2's gate charge now lands on the 25.4 pF at nc1 instead of the
1.08 pF at vctrl, and a dummy beside it (MDP2, nfet_01v8_lvt 7.5/0.15, drain = source = nc1, gate
on holdb from an inverter inside the filter) takes it back. Without the direct path the preset
came within 10 mV later (0.253 against 0.231 us at tt, 0.289 against 0.251 us at ss with res and
cap nominal, from 0.3 V), so MNP2 is 12 um wide (was 8) and the divider's resistors are 0.92 of
their length (in the ratio that keeps the preset): 0.227 and 0.253 us. The filter has 6 MOS
(was 4); qclk_core 714.

Tried first (scratch kick deck below, tt): a half-width dummy (4 um) beside each of the two 8 um
pass devices, holdb from an inverter of 1/0.5 um. On nc1 it cancels, but on vctrl the pass device
releases during hold's fall and the dummy only after the inverter, so vctrl still dipped by
4.8 mV, stood 1.7 mV below where it was 0.1 ns after the fall and 0.31 mV below after 1 ns. A dummy of half the width also left too little on nc1: nc1's capacitor is a much lower
impedance than the tap, so it takes more than half of the channel charge (0.625 of the width
gives the smallest worst case).

Figures of the repaired filter (schematic; scratch decks on the corner files of `signoff sim` run
folders made from a snapshot of the working tree of 2026-12-20 20:23 UTC, runs of 20:24-20:47
UTC; the filter before the fix in the same decks in brackets; the header of analog/qclk_lpf.spice
has the rest):

| deck | tt | ss | ff |
|---|---|---|---|
| filter, pump and bias; preset settled: vctrl's largest move in 60 ns after a 20 ps fall (mV) | +0.059 (-4.85) | +0.057 (-3.87) | +0.049 (-6.52) |
| same, preset moved to about 0.5 V / 1.2 V: vctrl at 59 ns (mV) | -0.043 / +0.060 (-0.73 / -0.33) | -0.003 / +0.052 (-0.58 / -0.28) | -0.090 / +0.075 (-0.94 / -0.40) |
| first-edge deck of bench loop, 700 MHz: vctrl before the first feedback edge (mV) | +0.039 (-1.844) | +0.034 (-2.821) | +0.037 (-1.874) |
| same: nc1 before the first feedback edge (mV) | +0.061 (-0.338) | +0.057 (-0.255) | +0.049 (-0.497) |
| filter alone: preset (V) | 0.9216 (0.9217) | 0.8800 (0.8797) | 0.9646 (0.9649) |
| filter alone, res and cap nominal: within 10 mV after hold rises from 0.3 V (us) | 0.227 (0.231) | 0.253 (0.251) | 0.218 (0.224) |
| filter alone: leakage into vctrl, hold low, vctrl 0.5-1.2 V (pA) | 1.5-3.6 (1.0-2.4) | 33.9-35.8 (39.0-40.2) | 1.5-3.9 (1.0-2.6) |

nc1 still dips for about 0.1 ns while the dummy follows (-0.32 mV at tt, -0.42 mV at ff with the
preset settled, -0.72 mV at ff with it at 0.53 V); behind R1, vctrl moves by less than 0.01 mV
in that time.

## Bench loop after the fix

`signoff sim signoff/qclk.toml loop --corner tt|ff --at fout_mhz=700` on a snapshot of the
working tree of 2026-12-20 20:46 UTC (schematic; both at once, 20:46-21:42 UTC), and the same
snapshot with the filter before the fix (21:45-22:41 UTC), run folders not kept; every figure
the bench prints on its lock and model rows:

| figure | tt, fixed | tt, before | ff, fixed | ff, before |
|---|---|---|---|---|
| band / preset (V) | 6 / 0.95001 | 6 / 0.95001 | 4 / 1.0222 | 4 / 1.0222 |
| locked | 0 | 1 | 0 | 0 |
| offset_pp_ps (row: < 10) | 10.46 | 8.11 | 17.43 | 13.55 |
| step_err_pct (row model_agreement: <= 20) | 12.97 | 16.04 | 14.67 | 18.46 |
| static_offset_ps | 30.20 | 30.24 | -29.92 | -28.61 |
| model_static_offset_ps | 44.52 | 44.52 | -7.39 | -7.39 |
| settle_ns | 1140.6 | 1120.5 | 1280.8 | 1040.8 |
| freq_err_ppm | -7.67 | -7.37 | -13.56 | -12.68 |
| power_mw | 3.5105 | 3.5105 | 3.8651 | 3.8651 |
| vctrl_final_v | 0.95012 | 0.95012 | 1.0223 | 1.0223 |
| spur_dbc | -51.14 | -51.17 | -54.38 | -54.37 |
| closed-loop run (s) / whole bench (min) | 2825 / 49.6 | 2812 / 50.1 | 3195 / 56.0 | 3154 / 55.8 |

The fix brings step_err_pct down by 3.1 points at tt and 3.8 at ff. The lock rows are decided
elsewhere: in all four runs the transistors' offset still moves through the window's first
reference cycles (the slow rise of docs/failures/loop-window-tail.md). At tt it rose from
21.4 ps (fixed; 24.0 ps before) at the window's first edge, 1030.6 ns, to 31.7 ps about 35
cycles later in both runs; from 0.8 us on the two records differ by at most 1.0 ps at 95 % of
the edges and by up to 3.0 ps at 1020-1030 ns, the window's start. At ff both runs step from
about -36 ps to -28 ps inside the window, at about 1.05 us before the fix and 1.2 us after it.
The tail is not the filter's (it is the same with both), but at tt the fixed filter's run misses
the 10 ps row where the run before the fix met it, by where its window's first edge fell.
