# qclk_d2s: duty spread under mismatch from a mirror-driven output node

**Seen.** The first converter (NMOS pair with PMOS diode loads, the two currents mirrored onto
one node x as pull-up and, through an NMOS mirror, pull-down; then inverters) met its nominal
aims at tt 700 MHz (duty 50.2 %, trim -4.3/+4.7 %). Under the kit's mismatch models (fixed seeds,
tt, 700 MHz, 1.0 V swing) the duty at mid-code came out 57.6, 46.3 and 46.7 % on the first three
seeds, beyond the trim's reach. A 5 % width change of one device of a mirror moved the duty by
0.7-1.9 %.

**Cause.** x slewed rail to rail on the mirrored currents, about 130 ps from a rail to the first
inverter's threshold, so a current error e moved each edge by about e times that slew time.
The mirrors were minimum-length devices (sigma of the current ratio of order 15-20 %). Longer
mirrors matched better but slowed the slew and made it worse (40-70 % on six seeds); clamping x
with a self-biased inverter made the threshold mismatch of the clamp and the next inverter
dominate.

**Fix.** A new conversion path with no signal node driven by a mirror: resistor-loaded pair,
PMOS-heavy restoring inverters cross-coupled so that they switch at the crossing of the two
drain nodes, then a current-starved inverter whose pull-up and pull-down currents are set by
binary DACs in its bias (DC only) as the duty trim. Duty at mid-code on 12 seeds: 49.0-51.0 %,
sigma 0.65 %; delay sigma 5 ps.

**Since.** The conversion path is unchanged in principle; its trims' DACs are now a steering DAC
(docs/failures/d2s-crossing-trim-settling.md). The converters' duty spread before trim on the
output path's deck at tt, ss and ff is in docs/tables/conv_spread.md (make conv-spread).
