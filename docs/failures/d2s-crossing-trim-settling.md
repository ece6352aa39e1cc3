# qclk_d2s: the crossing trim's switched DAC units kicked their own reference

**Seen.** On the output path's deck (qclk_decks/outpath.py: the output path as qclk_core wires it,
every pin the logic drives from a kit inverter; tt, 700 MHz, no mismatch, det_en high, schematic;
scratch runs on copies of the working tree at commit 8fb4ce6, 2026-12-21 13:40-13:47 UTC) I's
duty cycle by cycle after a step of ixt from 32 to 16 went 47.99, 45.38, 45.06 (undershoot),
45.16, 45.23 ... 45.32 % and came within 0.01 % of its end only about 14 cycles (20 ns) after the
step: a tail of about 5 % of the step with a time constant near 7 ns. A one-code step at the
carry (31 to 32) overshot: 51.30 % in the first cycle against 50.32 % at the end, still
0.17 % away after 4 cycles and within 0.01 % after about 10. At 400 MHz the same (32 to 16:
47.26, 46.27, 46.37, 46.43 ... 46.46 %). The I-to-Q spacing followed I's rising edge with the
same tail (80.66 deg two cycles after the step, 81.00 deg at the end). The delay trim settled in
the first cycle.

**Cause.** Each DAC unit (NMOS 0.42/1 on vr for the pull-up, PMOS 0.42/0.75 on vq for the
pull-down) sat behind a series switch to its mirror's diode; a switched-off unit's drain
collapsed to its source rail (the NMOS units' drains 0.68 V when on, 0 V when off; the PMOS
units' 0.89 V and 1.80 V), so at each code change the units that moved crossed between triode
and saturation and their gate charge went into vr and vq, the DACs' shared gates. The nodes'
values averaged over a cycle after 32 to 16: vr 0.677 V before, 0.672 V at 0.6 ns, back within
0.1 mV after about 12 ns; vq 0.745 V before, 0.733 V at 0.1 ns, back after about 10 ns: diodes of
9 uA (1/gm of 7-9 kohm) against 0.3-0.4 pF of unit gates, a time constant of 3-4 ns each, and
vr follows vq through Mqr. The ring's tail bias vbn, the input stage's nbias and the diodes of
the output mirrors (gp, gn) were not the slow part: vbn and nbias moved less than 0.05 mV, gp and
gn settled with the DACs' references.

**Fix.** A steering DAC: one PMOS DAC on vq for both directions, each unit always on, steered by
a pair of PMOS switches in saturation (gates xt and its local complement) to the pull-up's NMOS
diode gy (mirrored 1:1 into the PMOS diode gp, as before) or to the pull-down's diode gn. The
switch that conducts works as a cascode (its source sits at its own Vsg whatever the diode's
voltage), so a unit's drain does not move when its bit changes and the units draw the same
current from vq at every code: vq moved less than 0.05 mV after the same step. The reference
diode is 16 units of the DAC's own unit, so that a unit's current is a sixteenth of the
reference at every corner. After the same step I's duty read 46.78 % from the 5th cycle on
(within 0.001 % of its end; scratch run 2026-12-21 13:57 UTC); the settling at every corner is in
docs/tables/trim_settle.md (make trim-settle) and the converter's header.

**Tried.** The steering DAC with the reference diode of the version before (Mgq, 4 x 2/0.5): the
DAC's unit current against the reference then followed the units' and the diode's different
geometry, 6.5 % of the reference a unit at tt and 5.6 % at ss, so that at ss, 105 C the pull-up
current at code 0 fell 17 % below the version before's (7.1 against 8.6 uA) and I's duty at code
0 at 700 MHz to 5.0 % (25 % before): the pulse collapses steeply as the pull-up's smallest
current falls. With the diode made of the DAC's units the code-0 duty there is 25.4 %.
