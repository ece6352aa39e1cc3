# Bench det's measurement: a front-end gain taken from a move that other moves confounded

**Seen.** make quad-beyond in a checkout of ceab87a (2026-12-23 23:15 to 2026-12-24 01:02 UTC):
bench quad at ss, 700 MHz under draw 5 failed in bench det's measurement with "qd's reading
before 5.130357e-07 s: xqdet.dpb over [...]: no crossing in the window: the signal does not
switch". The same draw run again by itself (signoff sim quad --corner ss --at fout_mhz=700
--samples 5, in a checkout of 23da120, 2026-12-24 02:42 UTC) failed in the same way, and a
scratch run of bench det's session from that run's files, with each aim and move printed,
showed why. The quadrature detector's stimulus (Q's phase) went from 90 deg to 86.5 deg (its
first aim), then to -39.7, 3295 and 17174 deg: Q swept through many cycles between readings, and
the drivers' inputs did not switch over the last reading's window.

**Cause.** servo() takes the front end's gain (reading per unit of the stimulus) from each move
and moves once more by what the reading still lacks. At the first aim, the duty detectors' plans
moved I's and Q's duties from 50 % to 38.4 and 39.0 % (at ss the low-pass's slow mode, 52 ns
under that draw, leaves about 107 mV of det_en's step at the first clock, which the aim
cancels), in the same instant as Q's phase moved by 3.5 deg. The quadrature detector's reading
then moved by 0.14 deg, not the 3.2 deg that its phase move alone gives: a gain of 0.04 deg per
deg, which had the right sign and so was taken. The next move, the reading's shortfall over
that gain, was 126 deg, and each later gain came from a move as confounded.

**Fix.** front_gain_update() (qclk_decks/detdeck.py) takes a move's gain only where its size
lies within K_WINDOW, half to twice the one-for-one gain that the readings have (1.04
for a duty detector and 0.93 for the quadrature detector at tt, 700 MHz); else the gain stays as
it was. The same scratch run then ended with the balance points at 89.68 and 89.64 deg (chop 0
and 1) and the duty detectors' at 49.91 / 49.95 % and 50.34 / 50.37 %. The duty detectors'
first aim, which moves both duties by 6-12 % in every run (bench det's trace), is not changed.

The scratch run above and the run of bench quad below took the window at a quarter to four
times; it was narrowed to half and twice, the window that gain_update() keeps, once a run at ff,
700 MHz without mismatch showed gains of 5.4 and 3.0 taken. Bench quad on that draw with the
first window (benches/quad.py run again in a copy of the failed run's folder, with the
environment that signoff sim had set for it, in a checkout of 23da120 with the fix, 2026-12-24
02:47-02:50 UTC): cal_fail 0, the quadrature error after trim 0.164 deg (rising 90.49, falling
89.84 deg), duties after trim 49.83 / 49.65 %, the residuals +0.171 deg and -0.082 / -0.066 %.
make quad-beyond in a checkout of 4344d24 (2026-12-24 03:18-03:54 UTC, the final window, with the
two other faults of that run mended, docs/failures/quad-two-cycle-pattern.md and
quad-hold-steps.md): all 52 runs finished, this draw at 0.164 deg after trim, the quadrature
residual +0.163 deg (docs/tables/quad_beyond.md).
