# qclk_qdet: up to 1.4 deg left after the chop's mean under mismatch

**Seen.** Bench det's measurement in bench quad's runs (schematic, tt, 400 and 700 MHz, the
locked rows' 8 mismatch samples; make quad-samples in a checkout of 3135119, 2026-12-21
19:51-20:31 UTC, docs/tables/quad_samples.md) put the quadrature detector's balance points at
chop 0 and chop 1 0.10 to 2.33 deg apart at 400 MHz and 0.96 to 3.51 deg at 700 MHz (twice the
offset that the chop cancels), and their mean -0.18 to +0.81 deg from 90 deg at 400 MHz and
-0.23 to +1.39 deg at 700 MHz, where the runs without mismatch read -0.06 to +0.22 deg (make
det-pvt, docs/tables/det.md). The calibration carries it into the spacing after trim: 1.49 deg
in the sample whose residual is 1.39 deg (tt, 700 MHz, sample 1), against the row's 2 deg. Runs of
bench det itself on the same samples, before its last change of sequence, had read 0.2 to 1.5
deg (this note's first version; those runs are not kept).

**Cause.** The chop exchanges the detector's two sides and its two outputs, which cancels what
lies on a side (the rails, the output inverters and drivers, the RC sections, the comparator).
The four input nands, the XOR and XNOR networks and the output transmission gates read i or q
with a different device at chop 0 and at chop 1 (the header's Chopping paragraph), so their
mismatch adds to the mean of the two searches. The XOR networks' devices are small (0.45 / 1.1
um half branches) and the input nands see I's and Q's slow edges, so their mismatch is large
against the 0.2 deg the project's own row asks.

**Beyond the rows' samples.** make quad-beyond (checkout of e26f7bd, 2026-12-22 01:56-03:34
UTC, 12 draws each at ss and ff, 400 and 700 MHz; docs/tables/quad_beyond.md): the residual
reached +2.29 deg at ss, 700 MHz (draw 1), and that draw ended at 2.515 deg after trim, past the
row's 2 deg; over the 48 draws the residual's largest magnitude was 1.35 deg at 400 MHz and
2.29 deg at 700 MHz. The row's 2 deg is not held at four sigma of this spread.

**Not fixed.** A chop that exchanges sides cannot cancel the gate that reads each clock first,
since no gate reads both at once. What would lower it is area (larger input nands and XOR
devices, which load I and Q and the rails more: docs/failures/qdet-rail-skew.md found larger
XOR devices moving the zero at ss) or a calibration of the detector itself; neither was tried.
