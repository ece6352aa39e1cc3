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
mismatch, schematic; scratch runs 2026-12-21 02:57-03:19 UTC, folders /tmp/hconv2/runs/*), code 0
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
