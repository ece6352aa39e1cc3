# qclk_d2s: trims sized for 8 samples, short of the spread at 400 MHz

**Seen.** Bench quad under a mismatch sample outside the locked 8 (tt, 400 MHz, schematic): duty
of I 57.4 % before trim, the crossing trim at code 0 and the delay trim at 63, cal_fail 1, duty I
51.67 % and quadrature error 2.71 deg after trim. Bench conv_spread (docs/tables/conv_spread.md:
24 mismatch samples at tt, 400 and 700 MHz, trims at mid-code, no calibration) measured the
spread before trim: sigma of the duty 1.39 % (I) and 1.80 % (Q) at 400 MHz, 1.19 % and 1.68 % at
700 MHz; sigma of the I-to-Q spacing 1.79 deg at 400 MHz and 2.65 deg at 700 MHz. Without
mismatch the duty sat at 51.86 % (400 MHz) and 51.79 % (700 MHz) at mid-code, and the crossing
trim reached 46.52-56.2 % at 400 MHz (0.108 % a code), the delay trim -6.0/+5.5 deg there (scratch
code sweeps on the bench's deck, tt, 2026-12-21): 4 sigma of Q's duty (7.2 %) and of the spacing
(7.2 deg) lay outside both at 400 MHz.

**Cause.** Both trims act in picoseconds (the crossing trim through the starved inverter's
currents, the delay trim through switched load on o3), so in % and degrees they are weakest at
400 MHz, and weaker still at ff, where the same codes move the edges less (at 400 MHz the
crossing trim's step was 0.087 % a code at ff against 0.134 % at tt on the same design). The
spread is not mainly the converter's own: on one sample (scratch runs, seed 5 of a hand-made
deck, tt, 400 MHz) with every converter device's mismatch removed (mult raised, m kept) I's duty
still sat 1.6 % above its value without mismatch and the ring's first stage's differential
output had 52.1 % duty; the converter's input stage and restoring inverters gave most of the
rest for Q (-1.5 % and -0.6 % when each was matched alone).

**Tried.** Steering the crossing DACs' idle units to a rail (a switch of the other polarity on
each unit, gated by the same bit: 24 MOS more, 738 in the core) so that the units' gate charge
would not move nbias on a code change: a code change then dumped the units' drain charge into
gp and delayed the next edge of I by 0.66 ns, and large steps still took 4-6 cycles to settle;
not adopted.

**Fix.** A crossing DAC with lower and unequal bases and the output mirrors re-ratioed, so that
the duty at mid-code sits near 50 % at both frequencies and the range grows; wider delay-trim
units. Lower bases widen the range only so far: with bases of 10 and 5 units, and of 12 and 7,
I stopped toggling at code 0 at ss, 700 MHz; with the bases adopted (16 and 9) it stops at code
0 there (8.8 % duty at code 2, code 1 not run), where the version before gave 29.8 % at code 0. What
each trim reaches at each corner and what it does not is in the converter's header.

**The clock at code 0 at ss, 704 MHz (pull-up base).** The pull-up base of 16 units stopped I's
clock at crossing code 0 at ss, 704 MHz: a trim code that stops the clock is not shippable.
Bench conv_spread with the codes set from the start (SIGNOFF_IXT = SIGNOFF_QXT = the code, no
mismatch, schematic; scratch runs 2026-12-21 02:57-03:19 UTC), code 0
at ss, 704 MHz against the pull-up base (Mrb; pull-down base 9, Msn 22): 18 units, I does not run;
20 units, 20.6 %; 22 units, 26.0 %. The base that restores the clock costs the reach down at
400 MHz: at tt, 400 MHz code 0 gives 45.5 % with base 22 against 42.3 % with 16 (a code sweep in one transient, the header's earlier figures; the version of
2026-12-20 also had 22 and reached 46.1 %), 5.8 % below mid-code against about 8.4-8.6 % needed
(4 sigma of the spread plus one code, from the mid-code point).

**Cause.** The duty at code 0 and the reach down both come from the smallest pull-up current (the
base alone): at ss, 704 MHz its edge at o2 is slow against a short period and the output pulse
collapses (the o2 waveform was not saved; 26.0 % at code 0, 28.1 % at 1, 29.8 % at 2 with base 22: the duty falls faster than
linearly near the end), while at tt, 400 MHz the same current must still move the edge by about
8 % of a longer period. The pull-down side mirrors it at code 63: with Msn 22 the duty at code 63
at ss, 704 MHz is 88.8 % (base 22) and 88.5 % (base 16; the earlier sweep's 79.0 % had not
settled in 8 cycles).

**Tried.** A lower base with a stronger mirror (Mrb 6, Mgp 2, Msp 18; Mnb 3, Mgn 2, Msn 37; the wire estimates on vp and vn 2 fF), so
that the code-0 current stays and mid-code's grows: 38.2 % at code 0 at ss, 704 MHz, but at tt,
400 MHz mid-code at 53.2 % and only 4.4 % down to code 0: at those currents the duty no
longer follows 1/I (probably the starved inverter's own devices, Mtip and Mtin, and the charge
on vp and vn shaping the edges; not measured). A stronger pull-down mirror with base 22: Msn 26 gave 73.3 % at code 63 at
ss, 704 MHz but only 5.65 % up at tt, 400 MHz against 6.39 % needed; Msn 24 gave 78.6 % there
and 6.30 % up against 6.22 %.

**Fix (a compromise).** Pull-up base 22, pull-down mirror Msn 24: a running clock at every code
run at every corner and both frequencies (25.8 % at code 0 at ss, 704 MHz, the lowest; 78.6 %
at code 63 there, the highest), the reach up met at tt at both
frequencies and the reach down at tt, 704 MHz; the reach down at tt, 400 MHz is not met (5.70 %
against 8.38 %), nor at ff (400 MHz: 5.67 % short down, 1.14 % up; 704 MHz: 1.87 % down). No base among those run gives both a clock of about 25 % duty at code 0 at ss, 704 MHz and
4 sigma down at tt, 400 MHz. What each corner reaches is in the converter's header. A DAC
reference that tracks the ring's current (and so the period) would take most of the corner
spread out of the trim's step; it needs a bias port that the converters do not have.

**The trim's reference from the ring's bias (2026-12-21, later).** Tried: the crossing DACs'
reference taken from the ring's tail bias vbn (a new port of qclk_d2s and qclk_d2s_i, wired in
analog/qclk_core.spice and qclk_decks/decks.py converters()): Mrq, an NMOS of the ring's tail
length (0.3 um) with its gate on vbn, into the PMOS diode Mgq (vq, the pull-down DAC's gate),
and through Mqr (Mgq's size) into a new NMOS diode Mgr (16 units of 0.42/1; vr, the pull-up
DAC's gate, in place of nbias). The ring's period is its swing times its load over its tail
current, so a trim current that follows the tail current moves the edges by about a fixed part
of the period. Bench conv_spread with the codes set from the environment (no mismatch; scratch
runs on copies of the working tree, 2026-12-21 06:17-06:50 UTC; the need is 4 sigma of Q's duty, 7.19 %
at 400 MHz and 6.74 % at 704 MHz, plus one step, from the mid-code point):
- All on vbn, Mrq 1.34/0.3 (its current at tt, 704 MHz that of the earlier Mrq on nbias, 7.2 uA),
  bases 22 and 9: the reach went from short to about twice the need everywhere (13.8-21.8 %),
  but the duty at mid-code spread over 45.66-50.98 %.
- All on vbn, Mrq 1.74/0.3, pull-down base 10 (variant A): every reach met (9.93 % the least,
  tt 400 MHz up, against 7.37 %), 0.185 % a code near mid-code at tt, 704 MHz, 41.1 % at code 0 at
  ss, 704 MHz; but the duty at mid-code spread over 47.52-52.59 %, 1.9-3.5 % higher at 704 MHz
  than at 400 at every corner (tt 48.72 / 51.21 %). **Cause** (inferred from these figures, not measured
  apart): the converter's offset outside the trim's currents is fixed in picoseconds, so in % it grows with
  the frequency; the fixed reference's trim offset, also in picoseconds, had cancelled it at both
  frequencies (51.08 / 50.46 % at tt), a tracking one can't.
- A fixed part beside Mrq: Mrn, units of 0.42/1 on nbias, in parallel into Mgq. With 6 units
  (a third of the current at tt, 704 MHz; variant C, bases 22 and 10) the mid-code duty lay within
  49.63-51.98 %, but the reach fell short at ff, 400 MHz (5.89 / 5.70 % against 7.37 %), where
  nbias gives the larger part of the current (the ring's tail current is lowest there), and just
  short at tt, 400 MHz; with 3 units (D) ff, 400 MHz up was 7.05 % against 7.43 %; with 2 (E) all
  were met, mid-code 49.12-52.42 %. Lower bases with stronger mirrors (Mrb 10, Mnb 4, Msn 26; F)
  widened the range too far (23.8-77.0 % at tt, 704 MHz) and stopped I's clock at code 63 at ss,
  704 MHz.

- Mrq 1.22/0.3 with Mrn 6 x 0.42/1, bases 16 (pull-up) and 7 (pull-down) (G): without mismatch
  every reach met and mid-code within 49.01-51.20 %, but under mismatch (bench conv_spread, 24
  samples at tt, trims at mid-code) the I-to-Q spacing's sigma grew
  to 2.65 / 3.67 deg at 400 / 704 MHz against 1.79 / 2.65 deg in docs/tables/conv_spread.md.
  **Cause:** the reference's own mismatch (Mrq has 0.37 um^2 of gate) sets both DAC currents of
  one converter and so its mean delay, independently in I and Q: with the reference devices'
  mismatch taken out (mult raised, m kept; Gd_mc) the sigma at 704 MHz was 2.54 deg; Mrq four
  times as wide, with four times the reference current (H_mc), gave 3.08 deg.

**Fix.** Mrq 1.84/1.2 on vbn (the same current as G's at tt, 704 MHz, six times the gate area)
with Mrn 12 x 0.42/3 on nbias (six times G's area), bases 16 and 7, the mirrors as before
(variant J; scratch runs 07:13-07:26 UTC). Duty of I (Q within 0.02 %) at codes
0 / 32 / 63, the step, and the reach down and up against the need:

| point | code 0 | code 32 | code 63 | step (% a code) | down: have / need | up: have / need |
|---|---:|---:|---:|---:|---:|---:|
| tt 400 MHz | 39.15 | 49.77 | 60.24 | 0.163 (28-36) | 10.62 / 7.35 | 10.47 / 7.35 |
| tt 704 MHz | 32.53 | 50.22 | 69.16 | 0.241 (28-36) | 17.70 / 6.98 | 18.94 / 6.98 |
| ss 400 MHz | 35.59 | 49.18 | 63.48 | 0.443 (0-63) | 13.59 / 7.63 | 14.30 / 7.63 |
| ss 704 MHz | 26.68 | 50.70 | 78.44 | 0.822 (0-63) | 24.01 / 7.56 | 27.75 / 7.56 |
| ff 400 MHz | 41.48 | 50.31 | 58.19 | 0.265 (0-63) | 8.83 / 7.46 | 7.87 / 7.46 |
| ff 704 MHz | 34.65 | 50.47 | 65.79 | 0.494 (0-63) | 15.82 / 7.23 | 15.32 / 7.23 |

Every reach is met (the tightest ff, 400 MHz up, 0.41 % spare); the mid-code duty lies within
49.18-50.70 % (48.92-52.42 % before); the clock runs at every code run (ss, 704 MHz: 26.68,
29.20, 31.30 % at codes 0, 1, 2 and 69.73, 73.23, 78.44 % at 61, 62, 63); the step near mid-code at
tt, 704 MHz is 0.241 % a code. The ring's frequency at a held vctrl (0.94669 V, tt, trims at
mid-code, no mismatch) is 703.73 MHz against 703.66 MHz with the version before (+0.01 %). After a
code change at tt, 704 MHz (codes stepped 32 -> 16 -> 48 -> 0 -> 32 -> 63 -> 32 in one transient,
scratch decks of bench conv_spread's circuit, this variant and the version before) I's duty is within 0.05 % of its
settled value from cycle 6-9; the version before took 6-11 cycles and after 48 -> 0 and
32 -> 63 still drifted 0.13-0.18 % over the 9th-12th cycles (the DAC units' gate charge on
nbias, which no longer carries them). Under mismatch (J_mc, 24 samples at tt): sigma of the duty
1.37 / 1.60 % (I / Q) at 400 MHz and 1.29 / 1.49 % at 704 MHz (the table's 1.39 / 1.80 and
1.19 / 1.68 %), so the crossing trim's need stands; sigma of the spacing 2.02 / 2.87 deg (the
table's 1.79 / 2.65).

**Still open.** The spacing's 4 sigma plus a code at tt, 400 MHz is now 8.32 deg against the delay
trim's +7.88 / -8.55 deg there (of the version with the pull-up base of 16, not rerun): short
upwards by about 0.4 deg; at 704 MHz 11.9 deg against -14.95 / +13.07. A larger reference area
(longer Mrq, at more load on vbn) or one reference shared by I and Q (its mismatch then moves
both alike) would take the rest of the spacing's growth out; neither was tried. The mid-code
duty still rises from 400 to 704 MHz (tt +0.45 %, ss +1.52 %, ff +0.16 %): the fixed part is a
compromise between that and the reach at ff, 400 MHz. Figures and sizes in analog/qclk_d2s.spice's
header; the benches' runs of the version adopted are at the end of this note.

**The delay trim against the larger spacing spread (2026-12-21, later).** Seen: with variant J the
I-to-Q spacing's sigma at tt is 2.02 / 2.87 deg (400 / 704 MHz, J_mc), and the delay trim with
units of 0.65/0.15 reached +8.23 deg up at tt, 400 MHz against 8.32 deg (4 sigma plus one code;
bench conv_spread, `SIGNOFF_QDT=K`, no mismatch, scratch runs 2026-12-21 07:37-07:48 UTC). The
spread at ss and ff (bench conv_spread, 24 samples, trims at mid-code, scratch runs of
2026-12-21 morning, units of 0.65):

| point | sigma duty I (%) | sigma duty Q (%) | sigma spacing (deg) |
|---|---:|---:|---:|
| tt 400 MHz | 1.37 | 1.60 | 2.02 |
| tt 704 MHz | 1.29 | 1.49 | 2.87 |
| ss 400 MHz | 1.05 | 1.29 | 2.72 |
| ss 704 MHz | 1.31 | 1.47 | 3.34 |
| ff 400 MHz | 1.76 | 2.00 | 2.03 |
| ff 704 MHz | 1.48 | 1.72 | 2.19 |

Units tried (same bench, codes 0, 28, 32, 36, 63 at the six points; copies of the working tree):
the reach grows more slowly than the unit (0.65 -> 0.90 um: tt 400 MHz up +8.23 -> +10.36 deg),
and the extra load on o3 moves the duty where o3 is slowest: at ss, 704 MHz I's mid-code duty
50.70 / 50.95 / 51.08 / 51.31 / 51.56 / 51.83 % and Q's duty at delay code 63 +1.35 / +1.78 /
+1.99 / +2.34 / +2.69 / +3.05 % above mid-code for 0.65 / 0.72 / 0.75 / 0.80 / 0.85 / 0.90 um.
The delay trim is searched last, so that shift stays in Q's duty after trim. Only 0.90 reaches
ff, 400 MHz against ff's own spread (+8.37 against 8.35 deg).

**Fix (a compromise).** Units of 0.75/0.15 in Q and in I's fixed load (runs w075_*):

| point | down / up (deg) | need: tt's / own spread | step 28-36 (deg) |
|---|---:|---:|---:|
| tt 400 MHz | -10.06 / +9.10 | 8.34 / 8.34 | 0.260 |
| tt 704 MHz | -16.08 / +14.04 | 11.88 / 11.88 | 0.391 |
| ss 400 MHz | -12.48 / +11.50 | 8.39 / 11.18 | 0.305 |
| ss 704 MHz | -18.82 / +15.60 | 11.87 / 13.75 | 0.378 |
| ff 400 MHz | -8.23 / +7.37 | 8.29 / 8.32 | 0.215 |
| ff 704 MHz | -13.65 / +12.03 | 11.84 / 9.10 | 0.346 |

Met at tt with 0.76 deg to spare at 400 MHz up, at ss and ff, 704 MHz against their own spread;
not met at ff, 400 MHz (0.09 deg short down, 0.95 up). I's and Q's mid-code duty within 0.012 %
and the spacing at mid-code 89.91-89.97 deg at the six points. The crossing trim's reach (codes 0 /
32 / 63 at the six points, runs w075_CF_xtK) still meets J's need everywhere (mid-code duty moved
-0.08 to +0.38 %); against ff's own Q spread it is short up at ff, 400 MHz (+8.20 against 8.28 %).

**Still open: the step at ss, 704 MHz and a non-monotonic bit 5.** The mean step over codes 28-36
hides a step back at 31 -> 32 (ss, 704 MHz: 91.082 -> 89.947 deg with 0.75, 90.804 -> 89.964 with
0.65); away from bit 5 the step there is 0.59-0.61 deg a code with 0.75 (0.57-0.58 with 0.70,
0.54-0.55 with 0.65, which misses tt, 400 MHz), over the 0.55 asked: no unit among those run gives
both. Weighting the bit inverters' NMOS (XMdi3n/4n/5n 2/4/8 units, I's XMdi5n 8; copy
a copy of the working tree, not adopted, reach at codes 0 and 63 not run) made it monotonic there
(+0.585 deg at 31 -> 32), which points at the single 0.42/0.15 inverter holding bit 5's 32 PMOS
gates against o3's swing; it also moved I's mid-code duty at tt by +0.14-0.16 %. Figures in
analog/qclk_d2s.spice's header.

**The benches on the version adopted (J with 0.75 um units, commit 2fc1f30).** Bench quad's 22
runs outside CI (docs/tables/quad_samples.md, quad_pvt.md) and the clean-clone .ci/run of
2fc1f30 (2026-12-21 08:33-09:15 UTC, README's results table): every quad and duty row met
(after trim 0.010-1.171 deg under the 8 samples, 0.039-0.164 deg at the corners without
mismatch, duties 49.68-50.46 %, cal_fail 0 in every run); every ring, divider, model and loop
row as before or met (supply sensitivity 0.110 / 0.072 / 0.103 %/% at tt / ss / ff against
0.121 / 0.076 / 0.116 before; the six loops locked, offset movement 0.44-6.42 ps p-p). The
converters' spread before trim at tt with this version: docs/tables/conv_spread.md.
