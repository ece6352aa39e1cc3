# Bench ring: the supply runs read the compensated bias before it had settled

**Seen.** With the MIM on vbn (docs/failures/bias-loop-peaking.md), the supply sensitivity that
bench ring's supply runs give after their 25 ns of settling rose well above the settled value at
the slow end of the control range: 0.204 against 0.143 %/% at tt, band 6, and 0.247 against 0.149
%/% at ff, band 7 (vctrl vdd - 0.6 V, bench ring's supply deck with the four converters, windows
from 25 ns against 110 ns; scratch runs, 2026-12-22 19:20-19:35 UTC). Without the MIM the same runs
gave 0.149 and 0.142 %/% at 25 ns.

**Cause.** Each run starts from the operating point with the ring at its balance point; as the ring
starts, its tails' and loads' capacitance kicks vbn (about 12 mV down at tt, band 5, vctrl vdd -
0.6 V, without the MIM; 4 mV with it), and the bias loop takes the kick back at its own speed. The
MIM slows the loop most where the amplifier's current is smallest: its closed-loop bandwidth at
vctrl = vdd - 0.6 V is about 16 MHz (tt, band 7), so after 25 ns the frequency was still 0.3 % low,
by an amount that differs between the -1 % and +1 % runs.

**Fix.** The supply runs settle 60 ns (VSUP_SETTLE), within 0.002 %/% of the 110 ns window at those
points, and the sweep points at least 40 ns (SETTLE_MIN, was 10 ns), within 0.05 % of their settled
frequency. Bench ring's time points rose from 120444 to 171119 and its Newton iterations from
415341 to 604242 at tt, from 119825 to 174689 and 390397 to 593584 at ss, from 112126 to 168889 and
422887 to 637557 at ff (`signoff sim signoff/qclk.toml ring` of the earlier ring and bias in a
checkout of fa6141b, 2026-12-22 18:38-18:50 UTC, against the runs of this one, 19:38-19:51 UTC, one
corner at a time). Benches that step vctrl and read the frequency a few cycles later see the same
slower response at the slow end of the range.
