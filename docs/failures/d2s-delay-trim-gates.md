# qclk_d2s: the delay trim's gates were held by whatever drove them

**Seen.** On the output path's deck (qclk_decks/outpath.py: every pin the logic drives from a kit
inverter, sky130_fd_sc_hd__inv_1, as the logic's flops drive them; tt, 700 MHz, no mismatch,
schematic; scratch runs on copies of the working tree at commit 8fb4ce6, 2026-12-21 13:40-13:45
UTC) the I-to-Q spacing at mid-code read 86.71 deg and Q's duty 50.67 % (I's 50.23 %); with Q's
delay bits from ideal sources in place of the inverters, 89.95 deg and 50.23 %. The crossing
bits from the kit inverters moved both duties by about +0.05 %. The delay code was not
monotonic at its carry to bit 5: 89.10 deg at code 31 and 86.72 deg at 32 at tt, 700 MHz on that
deck (+0.6 deg a code elsewhere), and at ss, 704 MHz on bench conv_spread's earlier deck (trim
bits from ideal sources) 91.08 deg at 31 and 89.95 deg at 32.

**Cause.** Each delay unit is a transmission gate from o3 to a floating diffusion node, and o3
swings rail to rail through the channel capacitance of every unit that is on. The NMOS gates sat
on dt itself, held only by the on-resistance of whatever drove the pin, and the PMOS gates on a
local 0.42/0.15 inverter: a gate held through a resistance follows o3 part of the way, and a
unit whose gate follows o3 loads it less. Bit 5's 32 units sat behind the same 0.42 um inverter
as bit 0's one unit, so per unit bit 5 loaded o3 the least and the step from code 31 to 32 went
backwards; the NMOS gates followed the driver's impedance, so the trim read differently with
the logic's inverter than with a source. I's fixed mid-code load had its NMOS gates at the rail,
unlike Q's.

**Fix.** Each bit drives its units' gates from two local inverters, dt to db (the PMOS gates)
and db to dn (the NMOS gates), sized with the bit (2^k fingers each, the same per unit in every
bit), so that every unit's gates are held by the same resistance whatever drives dt: dt itself
only drives the first inverter's gate. I's fixed load is Q's at mid-code built alike: the 32 on
units with bit 5's two inverters, the 31 off units with the inverters of bits 0-4 merged (31
fingers each), their inputs at the rails. On the same deck the spacing at mid-code then read
89.97 deg and both duties 51.42 % with the bits from the kit inverters, and the same to
0.001 % and 0.001 deg with them from ideal sources (first version of the fix, 13:53 UTC); the
delay code stepped 0.60-0.62 deg a code over 28-36 at ss, 700 MHz, +0.60 deg at 31 to 32. Every
corner: docs/tables/trim_sweep.md (make trim-sweep).
