# qclk_d2s: 5-bit trims too narrow at 400 MHz, and 6-bit DACs of small units slow to settle

**Seen.** With the 5-bit trims, the Q delay trim covered about +/-3 deg at 700 MHz but only
+/-1.6 deg (+/-11 ps) at 400 MHz, against a spacing error before trim of -4.3 to +3.7 deg on nine
mismatch seeds at tt, 700 MHz (ring, bias and four converters at mid-code, I and Q loaded as in
the loop); the crossing trim covered -2.9/+2.3 % at 400 MHz against duties of 49.0 to 53.3 % at
mid-code on the same seeds. Widened to 6 bits on the same DAC units, a code change then took
about 5 ns (3.5 cycles at 700 MHz) to settle (32 -> 16: 49.9, 49.3, 48.7, 48.0, 47.4 ... 46.2 %
cycle by cycle), too slow for a search that the bench steps inside one transient.

**Cause.** Both trims are fixed in picoseconds (the crossing trim through the starved inverter's
currents, the delay trim through switched load capacitance), so their range in degrees and in %
falls with the frequency. The crossing trim's DACs ran on units of 0.42/4 (NMOS) and 0.42/3
(PMOS) into single 2/0.5 and 1/0.5 diodes, whose small currents charge the mirror gates slowly.

**Fix.** 6-bit trims with ranges set for 400 MHz: crossing DACs of 63 units on a base of 22 units,
with units of four times the current (0.42/1, 0.42/0.75) into diodes four times wider (the output
mirrors unchanged); delay loads of transmission gates (NMOS and PMOS 0.42/0.15 per unit) instead
of NMOS switches, and the o2 -> o3 inverter's NMOS widened from 2.5 to 3.3 um, so that the delay
trim hardly moves the duty (figures of that version: bench quad's deck, tt, scratch runs of
2026-12-20).

**Since.** That DAC still switched its units' drains between a rail and the mirror, so a code
change kicked the DAC's reference and left a tail of about 5 % of the step with a time constant
near 7 ns; the steering DAC of docs/failures/d2s-crossing-trim-settling.md replaced it. The
present trims' sizes, reach and settling are in the converter's header and in
docs/tables/trim_sweep.md and trim_settle.md.
