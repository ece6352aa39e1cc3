# qclk_cal: cal_fail when either chop search reached a range end

**Seen.** A reading of qclk_cal: a trim was flagged out of range when either of its two
searches (chop 0 and chop 1) ran out. The detector's and comparator's offset moves the two
searches' ends apart by twice the offset, so a trim whose balance lay inside the range, within
the offset of an end, was flagged: the usable range shrank by the offset at both ends. On a copy
with the old rule restored, case cal_edge_mean missed: "cal_fail 1, CALRES 0x03" for duty
balances at codes 61.6 and 2.4 with offsets of 4.5 codes (scratch run of bench logic on that
copy, 2026-12-20 18:32 UTC, its folder not kept).

**Cause.** Each search was judged, not what the trim is set to (their mean).

**Fix.** A trim is out of range only when a search ran out and the rounded mean of the two is
the end code itself. The case passes since (a run of bench logic, 2026-12-20 18:32 UTC, its
folder not kept: trims 60 and 3, the means of the searches' codes, no cal_fail; balances
beyond the ends still flagged, CALRES 0x05). qclk_model/quad_search.py, the same search in Python
for bench quad, still flags a search that ran out.
