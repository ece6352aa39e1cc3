# qclk_bias: the extracted ring missed the supply row at the slow end of the high bands

**Seen.** With the drawn ring (capacitance-only extraction, about 14.9 fF of wiring a net) and the
replica of 6 base units with legs of 2, 4 and 8, bench ring's supply sensitivity at ff reached
0.224 %/% (band 6, vctrl = vdd - 0.6 V, 489 MHz) and 0.222 (band 7, 599 MHz); tt 0.179 (band 7,
vdd - 0.6 V). On the schematic ring those slow ends lay above 700 MHz and were not judged.

**Cause.** Measured at ff, band 6, vctrl = vdd - 0.6 V, vdd 1.89 V +/- 1 % (scratch runs of the
bias, the extracted ring and the four converters with the sign-off's header and .spiceinit,
2026-12-22 20:28-20:37 UTC; 0.212 %/% there in the scratch, against the bench's 0.224):
- With vbn and vbp held from sources (vbp at a fixed offset below vdd), the ring alone moves
  0.58 %/%: its tails' drains, the stages' common-source nodes (0.43-0.75 V over the cycle),
  follow the outputs, which hang from vdd, and the tails' output conductance raises the ring's
  current 0.41 %/%. The loop lowers vbn by 0.39 mV because the replica's tails see their drains
  rise as well, but they sit at 1.06 V, where their relative output conductance is about 0.6 of
  the ring tails' (0.16 against 0.27 /V), so it takes back only part of the current.
- Of the 0.21 %/% left: about 0.09 at constant ring current (vbn set so that the current stays
  the same: the swing falls 0.4 %; the pairs' drain junctions and body), about 0.06 from the
  amplifier (rep sits 30 mV above vctrl where Xaa is near its threshold, and the offset moves
  0.9 mV with vdd, raising the replica's current 0.16 %), about 0.05 from the tails' drain
  mismatch. The converters on their own supply: -0.013.
- Tried, not enough: replica pair units 0.42/0.45 (0.211), regular-threshold replica pair
  (0.215; its tails' drains 0.11 V lower), ring and replica tails 1.1/0.45 (0.251, worse). An
  amplifier pair of pfet_01v8_lvt 1.1/0.35 took its offset to 3.5 mV and the point to 0.166
  (band 7: 0.177), but leaves little margin and is outside the devices the bin check reads.

**Fix.** A leak Xfrx (res_high_po 0.35 x 400) from rep to vss. Its current follows rep in
absolute terms, so as vdd rises the replica's tails carry less and the loop lowers vbn further;
relative to the replica's current it matters most at the slow end (about 3 uA of some 40 uA
at vdd - 0.6 V) and little at the fast end (rep = 0.5 V). Scratch, ff band 7, vdd - 0.6 V:
0.220 -> 0.085 with 0.35 x 300; the ring's current there about 10 % lower. Bench ring after the
fix (signoff sim of bench ring at tt, ff and ss, 2026-12-22 20:38-20:53 UTC): worst
supply sensitivity 0.088 %/% at tt, 0.131 at ff (band 7, vctrl 1.29 V), 0.052 at ss (-0.045 at
ss's fast end, band 1); fmin 156, 224, 137 MHz; fmax 1116, 1470, 932 MHz; overlap at least
64 %; start 0.27, 0.16, 0.39 us; no peaking.
