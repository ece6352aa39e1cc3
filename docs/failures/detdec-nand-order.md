# qclk_detdec: a two-nand decode moved the duty detectors' chop-dependent balance at ss

**Seen.** With the quadrature detector no longer taking s0 and s1, the decode was cut to two
nands (s0b = nand(en, chopb), s1b = nand(en, chop)) and an inverter for chopb, 12 MOS against
16. Bench det at ss, 700 MHz (signoff sim det, 2026-12-23, the new quadrature detector in both
runs) put I's duty detector's chop-dependent balance (yoff, half the difference of its balance
readings at chop 0 and 1) at -0.042 % with the nands and at -0.017 % with the decode before
(nor gates and inverters); with the nands the same with the first move's gain 6 % off (-0.043 %,
another landing of both aims) and with chopb's inverter at its old 0.42 / 0.42 um (-0.046 %).
Bench quad's residual of I's duty detector without mismatch at ss, 700 MHz was -0.114 % (make
quad-pvt in a checkout of 07ad8ae), past the project's 0.1 %, where the decode before had given
-0.081 %.

**Cause.** Not isolated. The decodes' static levels are the same; what differs is the order in
which the duty detectors' divider ends change at chop's rise: with the nands eb starts one stage
after chop and ea stops at two, with the nor gates and inverters ea stops at two and eb starts
at three. The detectors' low-passes carry the kick of that change into the readings at chop 1,
and a kick of the reference ladder's first node settles along its slow modes.

**Fix.** The decode before, with s0 and s1 as inner nodes (16 MOS; the detector block 208 MOS,
fewer than the 244 before the duty detectors were rebuilt, four more than with the nands).
