<!-- The plain words for each row of signoff/pending, one entry a key: "- `KEY`: words".
scripts/datasheet.py fails where a key of signoff/pending has no entry here or an entry names a
key that signoff/pending does not hold; signoff/pending keeps the figures and the runs. -->
- `qclk:spec:det_resid_duty_i`: under mismatch, I's duty detector reads its balance up to about 0.10 % away from 50 % (the project's own target is a tenth of the duty limit, 0.1 %); without mismatch it is within 0.1 %. The duty after trim still meets the specification's 50 +/- 1 %, at the kit's skew corners too.
- `qclk:spec:det_resid_duty_q`: the same for Q's duty detector, up to about 0.14 % under mismatch.
- `qclk:spec:det_resid_quad`: under mismatch, the quadrature detector reads its balance up to about 0.25 degrees away from 90 (the project's target is 0.2 degrees). The spacing after trim still meets the specification's 2 degrees.
- `qclk:spec:det_resid_quad_pvt`: without mismatch, the quadrature detector reads up to about 0.21 degrees from 90 at the slow corner, 700 MHz (target 0.2 degrees).
- `xt_carry_mismatch`: under one of two mismatch samples, I's crossing trim steps backwards at its middle code (31 to 32), so the trim is not monotonic there; it was seen on the schematic ring and not run again on the drawn one.
- `det_resid_4sigma`: at four standard deviations of the mismatch spread, the detectors' balance errors exceed the project's own targets (about 0.12-0.25 % for the duty detectors and 0.4-0.9 degrees for the quadrature detector, against 0.1 % and 0.2 degrees); every draw, beyond the rows' own samples too, still meets the specification after trim.
- `second_pair`: the second output pair, which the register block shifts by an eighth of a cycle, is not built.
- `loop_margin`: started about 5 % slow in frequency, the transistor loop does not settle within the loop bench's run; a longer run was not affordable in CI's time.
- `ci_time`: CI's whole run takes longer than its aim of 30 minutes, and on a slow day longer than the 80 minutes a slow host's run should keep (still within CI's hard limit of 120).
- `supply_step`: when the supply steps from 1.80 to 1.75 V in 5 ns while locked (tt, 700 MHz), the output's phase moves by up to about 94 ps before the loop pulls it back within about 57 reference cycles; the project's own target is 50 ps. A noiseless transistor run of the closed loop.
- `run_stamp_commit`: some generated tables name the commit that held the checkout when the table was written rather than the one the runs ran in; the circuits simulated are the same, but the named commit can be a later one.
