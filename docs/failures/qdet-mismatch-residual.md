# qclk_qdet: 0.2 to 1.5 deg left after the chop's mean under mismatch

**Seen.** Bench det (schematic, tt, 700 and 400 MHz, the locked rows' mismatch samples) put the
quadrature detector's balance points at chop 0 and chop 1 some tenths of a degree to 1.75 deg
apart (the offset that the chop cancels), and their mean 0.2 to 1.5 deg from 90 deg
(docs/tables/det.md), where the runs without mismatch read 0.005 to 0.24 deg.

**Cause.** The chop exchanges the detector's two sides and its two outputs, which cancels what
lies on a side (the rails, the output inverters and drivers, the RC sections, the comparator).
The four input nands, the XOR and XNOR networks and the output transmission gates read i or q
with a different device at chop 0 and at chop 1 (the header's Chopping paragraph), so their
mismatch adds to the mean of the two searches. The XOR networks' devices are small (0.45 / 1.1
um half branches) and the input nands see I's and Q's slow edges, so their mismatch is large
against the 0.2 deg the project's own row asks.

**Not fixed.** A chop that exchanges sides cannot cancel the gate that reads each clock first,
since no gate reads both at once. What would lower it is area (larger input nands and XOR
devices, which load I and Q and the rails more: docs/failures/qdet-rail-skew.md found larger
XOR devices moving the zero at ss) or a calibration of the detector itself; neither was tried.
