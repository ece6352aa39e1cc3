# MOS sizes on the kit's model-bin edges

**Seen.** The kit's MOS models are binned in W and L, and the parameters step where two bins
meet. At ff, band 1, the ring and its bias, with a device of nfet_01v8 at W = 1.000 um, ran at
495.6 MHz under the sign-off's `.spiceinit` (`ngbehavior=hsa`) and at 517.6 MHz in ngspice's
default mode, which looked like a second steady state (docs/failures/ring-bias-second-state-ff.md)
and was the device's bin. qclk_meas/bins.py read the bins and every MOS of
analog/*.spice and found, outside the ring and the bias, 86 instances of the flattened core (51
instance lines, 11 sizes) within 2 % of an edge that two bins share: in qclk_cp the sources and
cascodes of every leg (L = 0.5 um) and the NMOS cascodes (W = 1 um); in qclk_d2s the input
stage's mirror Mb/Mt (1/1), its pair M1/M2 (W = 3 um), the trim's mirrors (2/0.5, 1/0.5), T's
inverter and its dummy, the output inverter's NMOS (3 um) and the feedback converter's NMOS (1
um); in qclk_cmp the input pair (L = 0.5 um) and the PMOS of the inverters sa and sb (1 um); in
qclk_pfd the dn side's last PMOS (5.04 um, 0.8 % above the edge at 5 um); in qclk_lpf the holdb
inverter's NMOS (1 um); in qclk_ddet x's NMOS half branches (0.56 um, 1.8 % above 0.55 um); in
qclk_div the PMOS of the 0.5/1.0 inverters (1 um, through the subcircuits' parameters).

**Which bins.** The sign-off's decks load the corner's section of the kit's combined library
(libs.tech/combined/sky130.lib.spice): its continuous/models_fet.spice defines
sky130_fd_pr__nfet_01v8, _nfet_01v8_lvt and _pfet_01v8 once, on the binned models nshort_model
(48 bins), nlowvt_model (40) and pshort_model (48). The same file serves tt, ss and ff (only the
parameter files differ), so the bins are the same at every corner. Their shared edges: W 0.55,
1, 3, 5 and 7 um (LVT: 1, 3, 5, 7) and L 0.18, 0.25, 0.5, 1, 2, 4 and 8 um; W = 0.42 um and
L = 0.15 um are the tables' least, shared by no other bin. The finer bins of
libs.ref/sky130_fd_pr/spice/*__{tt,ss,ff}.pm3.spice (edges at W 0.39, 0.42, 0.84, 1.26, 1.68,
2 um and more; the same limits in the three corner files) are not loaded by the sign-off (the
combined library's README calls those files orphaned): against them 421 instances would be
within 2 % of an edge, most at W = 0.42 and 0.84 um. They were not moved for that table.

**Which side.** ngspice's `show` of each edge size under the sign-off's `.spiceinit`, and its drain
current (|VGS| = |VDS| = 0.9 V, a deck of one device a size) on the edge and 1 nm either side
(scratch runs, 2026-12-22 18:49 UTC): every size on an edge lands in the bin above it (wmin <= W,
lmin <= L), and its current continues the bin above:

| device, size (um) | bin on the edge | at ff: 1 nm below / on / 1 nm above (uA) | at tt (uA) |
|---|---|---|---|
| nfet 1.0/0.15, W | nshort_model.32 (W 1-3) | 44.78 / 45.70 / 45.77 | 32.71 / 32.74 / 32.79 |
| nfet 1.0/0.5, W | nshort_model.29 (W 1-3) | 19.90 / 20.06 / 20.08 | 16.74 / 16.75 / 16.77 |
| nfet 1.0/0.5, L | nshort_model.29 (L 0.5-1) | 20.27 / 20.06 / 20.04 | 16.78 / 16.75 / 16.74 |
| nfet 0.5/0.5, L | nshort_model.45 (L 0.5-1) | 11.28 / 11.14 / 11.12 | 8.734 / 8.714 / 8.703 |
| nfet 1.0/1.0, W | nshort_model.28 (W 1-3) | 12.81 / 12.93 / 12.95 | 10.99 / 11.01 / 11.02 |
| nfet 1.0/1.0, L | nshort_model.28 (L 1-2) | 12.94 / 12.93 / 12.92 | 11.01 / 11.01 / 11.00 |
| nfet 3.0/0.15, W | nshort_model.24 (W 3-5) | 165.08 / 165.72 / 165.80 | 129.79 / 129.84 / 129.89 |
| nfet 2.0/0.5, L | nshort_model.29 (L 0.5-1) | 41.28 / 40.76 / 40.74 | 36.16 / 36.10 / 36.07 |
| pfet 1.0/0.15, W | pshort_model.32 (W 1-3) | 11.30 / 11.42 / 11.43 | 11.33 / 11.34 / 11.35 |
| pfet 2.0/0.5, L | pshort_model.29 (L 0.5-1) | 0.0462 / 0.0467 / 0.0464 | 0.2070 / 0.2062 / 0.2051 |

At tt the continuous models step little (under 0.1 %); at ff the nfet steps 2.1 % at W = 1 um,
L = 0.15 um.

**Fix.** Each size moved 2 % (of the edge) into the bin that the simulator took, so that the
block keeps its bin under the sign-off and changes by the size alone; matched devices and
ratios moved together and stay counts of identical units; junctions by the headers' rule
(ad = as = 0.29 W, pd = ps = 2 (W + 0.29)):

| block | devices | before (W/L um) | after | bin (sign-off) |
|---|---|---|---|---|
| qclk_cp | MNS* (5 legs), MRS, MMS | 0.5/0.5 | 0.5/0.51 | nshort_model.45 |
| qclk_cp | MNC* (5 legs), MRC, MMC | 1/0.5 | 1.02/0.51 | nshort_model.29 |
| qclk_cp | MPS* (5 legs), MQS | 1.5/0.5 | 1.5/0.51 | pshort_model.29 |
| qclk_cp | MPC* (5 legs), MQC | 2/0.5 | 2/0.51 | pshort_model.29 |
| qclk_d2s | Mb (8), Mt (48) | 1/1 | 1.02/1.02 | nshort_model.28 |
| qclk_d2s | M1, M2 | 3/0.15 | 3.06/0.15 | nshort_model.24 |
| qclk_d2s | Mgp (4), Msp (10) | 2/0.5 | 2/0.51 | pshort_model.29 |
| qclk_d2s | Mgn (4), Msn (24) | 1/0.5 | 1.02/0.51 | nshort_model.29 |
| qclk_d2s | Mtin, Mdan, Mon | 1/0.15 | 1.02/0.15 | nshort_model.32 |
| qclk_d2s | Mi4n (2) | 3/0.15 | 3.06/0.15 | nshort_model.24 |
| qclk_cmp | M1, M2 (4 each) | 2/0.5 | 2/0.51 | nshort_model.29 |
| qclk_cmp | Miap, Mibp | 1.0/0.15 | 1.02/0.15 | pshort_model.32 |
| qclk_pfd | MO2dP, MO3dP | 5.04/0.15 | 5.1/0.15 | pshort_model.16 (W 5-7) |
| qclk_lpf | MIN | 1/0.15 | 1.02/0.15 | nshort_model.32 |
| qclk_ddet | Mgxan, Mgxbn, Mgxcn, Mgxdn | 0.56/0.15 | 0.565/0.15 | nshort_model.40 (W 0.55-1) |
| qclk_div | master inverters (every flop), the Q1 flop's qb inverter, XCK4 | 0.5/1.0 (n/p) | 0.51/1.02 | PMOS pshort_model.32 |

tests/test_bins.py holds every MOS of analog/*.spice 2 % off every shared edge, with the bins
read from the kit's library as the sign-off loads it. The ring and the bias (qclk_ring,
qclk_bias) are another change's; the bias still has devices on edges (W = 1 um, L = 0.5 and
8 um), so the test fails on them until that change is in.

**Before and after.** On two copies of one working tree that differ only in the moved devices
(the ring and the bias as they stood in the tree then, with a change to the ring under way
beside this one, so these figures are not the README's):

Bench div at tt (`signoff sim signoff/qclk.toml div --corner tt`; runs ended 2026-12-22
18:46 UTC before, 18:52 UTC after): the highest frequency at which every ratio divides right
3959.8 MHz both (N = 5: 3959.8 -> 4002.9 MHz, one bisection step), the ring's highest frequency
1922.4 -> 1918.2 MHz (the converters' pair 2 % wider), divider margin 105.98 -> 106.44 %; power
at 700 MHz 113.24 -> 113.55 uW, delay 538.25 -> 536.67 ps.

Bench quad at tt, 400 and 700 MHz, without mismatch (`signoff sim signoff/qclk.toml quad
--corner tt --at fout_mhz=400,700 --samples 0 -j 1`; runs ended 18:47-18:50 UTC before,
18:52-18:55 UTC after):

| figure | 400 MHz before | 400 MHz after | 700 MHz before | 700 MHz after |
|---|---:|---:|---:|---:|
| duty of I before trim (%) | 48.97 | 48.82 | 49.07 | 48.86 |
| codes ixt / qxt / qdt | 36 / 36 / 32 | 36 / 36 / 32 | 34 / 33 / 32 | 34 / 34 / 32 |
| duty I / Q after trim (%) | 49.74 / 49.73 | 49.60 / 49.59 | 49.63 / 49.35 | 49.41 / 49.41 |
| quadrature error after trim (deg) | 0.025 | 0.020 | 0.126 | 0.033 |
| duty detectors' residual I / Q (%) | -0.25 / -0.23 | -0.20 / -0.24 | -0.20 / -0.45 | -0.27 / -0.48 |
| quadrature detector's residual (deg) | +0.0005 | -0.0076 | +0.100 | +0.247 |
| cal_fail, decisions | 0, 36 | 0, 36 | 0, 36 | 0, 36 |

The wider Mi4n lowers the duty before trim by 0.15-0.21 %, which the crossing trims take up
within a code. The quadrature detector's residual at 700 MHz moved from 0.100 to 0.247 deg,
near the +0.250 deg that signoff/pending records at tt, 700 MHz for the row
det_resid_quad_pvt (pending before and after; the ring's change beside this one had moved it).

Bench loop at tt, 400 and 700 MHz (`signoff sim signoff/qclk.toml loop --corner tt -j 2`, on the
copy with the moves; runs 2026-12-22 18:57-19:11 UTC), against the README's table (the
clean-clone .ci/run of a671599, 2026-12-22 17:02-17:30 UTC, with the ring as committed then, so
the bands and powers differ by the ring's change as well as by this one; no run of bench loop on
the copy without the moves was made):

| figure | tt 400 MHz README | tt 400 MHz after | tt 700 MHz README | tt 700 MHz after |
|---|---:|---:|---:|---:|
| locked | 1 | 1 | 1 | 1 |
| frequency error (ppm) | +0.42 | -3.46 | -1.47 | +0.20 |
| offset movement (ps p-p) | 0.71 | 4.87 | 3.33 | 2.30 |
| static offset (ps) | +22.8 | +22.5 | +21.0 | +22.2 |
| settled (us) | 0.73 | 1.07 | 0.81 | 0.77 |
| power (mW) | 2.56 | 2.51 | 3.90 | 3.77 |
| band | 2 | 0 | 6 | 5 |
| vctrl (V) | 0.932 | 0.906 | 0.950 | 0.917 |
| model_agreement (%) | - | - | 12.18 | 12.44 |
| reference spur (dBc) | - | - | -51.57 | -51.23 |

The loop model's block figures in the same runs: PFD and pump gain near zero 1.211 of nominal,
the pump's static offset +43.1 ps (code 3; qclk_cp's header gives 1.198 and +44.7 ps at tt with
the sizes on the edges, bench model's deck, 2026-12-20).
