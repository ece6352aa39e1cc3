# The detectors' residual rows (the project's own targets; attempts)

The rows det_resid_duty_i, det_resid_duty_q and det_resid_quad (under the locked rows' 8
mismatch samples at tt, 400 and 700 MHz) and their _pvt rows (tt, ss and ff without mismatch)
hold what the calibration's mean of its two chop searches leaves of each detector's error in
the output path: the duty or spacing at which the detector, reading the converters' own edges,
reads its balance point, less 50 % or 90 deg. The targets are the project's own, a tenth of the
specification's duty and quadrature limits: 0.1 % and 0.2 deg. Every figure below is bench
quad's (benches/quad.py) unless it says otherwise: the extracted ring, the other blocks'
schematics.

## Duty detectors

### Attempt 1: input nands sized against the corners (the version before)
The input nands read the duty at their switching threshold, their PMOS sized to centre the
residual between ss and ff (docs/failures/ddet-threshold-offset.md,
docs/failures/ddet-chop-path-skew.md). Clean-clone .ci/run of 979155e (2026-12-23 11:15-11:51
UTC): up to 0.578 % (I) and 0.700 % (Q) under the samples at tt, 700 MHz; without mismatch 0.511
and 0.571 % at ff, 700 MHz. At the kit's sf corner (make quad-skew's configuration, one run at
1.8 V, 25 C, 700 MHz, in a checkout of 9fe3d5a) the residual was -1.080 and -1.036 %, and the
duties after trim 48.97 and 48.90 %: the duty rows' limits were missed there.

### Attempt 2: a differential slicer against vdd/2 (not adopted)
Six variants of an NMOS pair reading the clock against a chopped mid-supply divider, in scratch
runs of the detector alone (tt, 700 MHz, 2026-12-23): the front end's error after the chop's mean
was -6.0 to -28.1 %, since the pair's two saturated states differ when one input swings rail to
rail and the other sits at vdd/2 (docs/failures/ddet-slicer-headroom.md). Not built further.

### Attempt 3: the clock's own low-pass against a chopped divider (adopted)
No gate reads the clock (qclk_ddet's header): its low-pass settles at its mean, against a divider
whose units exchange their rails with the chop, the two exchanged at the comparator. What is left
is the clock's area against its duty at vdd/2, which rests on how unlike the converter's rising
and falling edges are. Runs (no mismatch, 2026-12-23):
- bench quad at tt, ss and ff, 700 MHz, in a checkout of fe38588: +0.060 / +0.070 % (I / Q) at
  tt, -0.070 / -0.043 % at ss, +0.074 / +0.086 % at ff (-0.280 / -0.505, +0.123 / +0.149 and
  -0.511 / -0.571 % in attempt 1's run);
- make quad-skew (the kit's sf and fs corners, 12 runs in a checkout of 075375b, 14:12-14:23 UTC,
  docs/tables/quad_skew.md): -0.067 to +0.198 %, the most at sf, 1.89 V, -20 C, 700 MHz (whose
  NMOS is the fast one); every duty after trim 49.54-50.07 %.
- the clean-clone .ci/run of eeb2703 (2026-12-23, from 16:41 UTC): under the rows' 8 samples at
  tt up to 0.130 / 0.121 % (I / Q) at 400 MHz and 0.085 / 0.089 % at 700 MHz (0.297 / 0.300 and
  0.578 / 0.700 % in attempt 1's run); without mismatch within 0.087 % at tt, ss and ff, so the
  rows without mismatch are met; the duties after trim 49.78-50.14 %.
The rows under mismatch stay missed; the residual is the edges' own asymmetry, which no size of
this detector moves.

## Quadrature detector

### Attempt 1: the two sides exchanged ahead of the rails, the XOR and XNOR outputs exchanged (the version before)
The chop exchanges which side carries i and which q, through four input
nands, and exchanges the XOR and XNOR networks' outputs. It cancels what lies on a side and after
the output exchange; the input nands, the two networks and the output transmission gates read i
or q with a different device at each chop state (docs/failures/qdet-mismatch-residual.md). Up to
1.623 deg under the rows' samples at tt, 700 MHz in the clean-clone .ci/run of 979155e, 0.34 deg
at ss, 700 MHz without mismatch in its last runs. With the duty detectors of attempt 3 beside
it, bench det's measurement of its balance moved by up to 0.3 deg with the duty detectors' own
dynamics, and by up to 2.2 deg under one sample with a change of its s0 and s1 lines' drive: bench
quad at tt, 700 MHz under the rows' sample 4 (signoff sim quad, 2026-12-23) put the spacing after
trim at 2.003 deg with s0 and s1 from inverters of the duty detectors' s0b and s1b (15:21-15:50
UTC) and at 1.198 deg with the nor gates and wire loads that they had before (15:49-15:54 UTC),
which the decode keeps.

### Attempt 2: i and q exchanged ahead of the first gates, one side's rails exchanged (present)
qclk_qdet as it stands (its header): four equal transmission gates exchange i and q ahead of the
first gates, and side b's true and complement rails are exchanged by the chop, so that the XOR
reads XOR(q, not-i) at chop 1 and every device after the exchange carries the same function at
both states; local chop lines for the exchange gates; no output exchange. Not cancelled: the
input exchange gates and side b's rail gates (a different gate carries the signal at each
state), the first gates' reading at their threshold where I's and Q's edges differ, and coupling
between the sides. Steps on the way, each with a failure note: the rails exchanged straight onto
the XOR lines (side b 71 ps behind side a, docs/failures/qdet-rail-exchange-load.md), the
exchange gates on the shared chop lines (0.26 deg without mismatch in scratch runs,
docs/failures/qdet-chop-line-coupling.md), and a two-nand decode beside it
(docs/failures/detdec-nand-order.md). Bench quad under the rows' 8 samples at tt (make
quad-samples in a checkout of ceab87a, 2026-12-23 23:01-23:11 UTC, docs/tables/quad_samples.md):
up to 0.223 deg at 700 MHz (sample 5) and 0.199 deg at 400 MHz (sample 3), 1.358 and 0.835 deg
in attempt 1's clean-clone run; a sigma of 0.135 and 0.097 deg over the 8 draws (|mean| + 4 sigma
0.598 and 0.440 deg); the quadrature error after trim at most 0.389 deg. Without mismatch (make
quad-pvt, the same checkout, 23:00-23:02 UTC, docs/tables/quad_pvt.md): within 0.174 deg at tt
and ff, 0.209 deg at ss, 700 MHz (0.32 deg at tt, 700 MHz in attempt 1's run). make quad-beyond (12 draws each at ss and ff, 400 and 700 MHz, the
same checkout, 2026-12-23 23:15 to 2026-12-24 01:02 UTC, docs/tables/quad_beyond.md): up to
+0.618 deg (ss, 700 MHz), a sigma of 0.089-0.209 deg at its four points, the quadrature error
after trim at most 0.593 deg in the 48 runs that finished (four failed in the bench, listed in
the table). The 4-sigma target (0.2 deg) is missed at every point (signoff/pending,
det_resid_4sigma). The clean-clone .ci/run of a4cf38a (2026-12-23 23:39 to 2026-12-24 00:36 UTC)
gave the same rows' figures as make quad-samples and make quad-pvt. With the benches' three
faults mended (bench det's servo, bench quad's two-cycle decisions and frequency hold; a checkout
of 4344d24, 2026-12-24 03:18-04:09 UTC, the tables above run again): up to 0.250 deg under the
rows' samples at 700 MHz (sample 5; sigma 0.139 deg, |mean| + 4 sigma 0.617) and 0.199 deg at
400 MHz; 0.209 deg at ss, 700 MHz and 0.141 deg at ff, 700 MHz without mismatch; make
quad-beyond's 52 runs all finished, the residual up to +0.618 deg (ss, 700 MHz, sigma 0.199 deg
there), the quadrature error after trim at most 0.593 deg.

### Attempt 3: twice the gate area on what the chop does not reach (not adopted)
qclk_qdet's header names the devices that carry i or q through a different gate at each chop
state: the input exchange gates (Mx*) and side b's rail gates (Mr*). Their widths were doubled
(Mx* NMOS 9 / PMOS 7.6, Mr* and side a's matching Mk* NMOS 3 / PMOS 5.8, lengths kept; the
device list the same, so each draw is the same draw scaled by the kit's area law), with the
junction areas of the wider fingers. Bench quad at tt, 700 MHz, the rows' 8 samples and a run
without mismatch (signoff sim quad --corner tt --at fout_mhz=700 --samples 8, in a checkout of
23da120 with the change, 2026-12-24 02:43-02:51 UTC): the quadrature residual under the samples
+0.04 to +0.390 deg (sample 5; attempt 2: -0.183 to +0.223), a mean of +0.127 and a sigma of
0.114 deg (attempt 2: +0.058 and 0.135), |mean| + 4 sigma 0.583 deg; without mismatch +0.198
deg (attempt 2: +0.030). The duty residuals grew too: up to 0.116 / 0.132 % (I / Q) under the
samples and 0.099 / 0.096 % without mismatch (attempt 2: 0.074 / 0.095 and 0.062 / 0.062 %),
the wider exchange gates' junctions on i and q changing the edges that the duty detectors read
by area. The draws' spread fell by about a sixth, which a mismatch share of the exchange and rail
gates alone would make larger, and the part that all draws share rose by 0.17 deg: the wider
gates' junctions slow the edges at the first gates' inputs, and the first gates read at their
threshold, where a slower edge turns the threshold's offset from vdd/2 and the difference of I's
and Q's edges into a larger spacing error, the same at both chop states. The residual of the rows
is thus set by two parts that pull the exchange gates' size in opposite directions: their
mismatch (larger gates) and the first gates' threshold reading on the edges that they shape
(smaller gates); neither part reaches 0.2 deg at 4 sigma at the present sizes, and the rows
stay missed with attempt 2's figures.
