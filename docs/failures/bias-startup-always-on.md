# qclk_bias: the start-up drew 1.4 uA at all times

**Seen.** While the ring ran, the start-up's weak pull-up Xsul (0.42/8, its gate at enb, on
whenever en was high) carried 1.4 uA into the detector Xsud, which held the start-up's node sy at
4.5 mV (python3 studies/oppoint.py, tt, band 5, vctrl 0.819 V; qclk_bias's earlier header).

**Cause.** The start-up sensed vbn with a ratioed pair (the detector against a constant pull-up):
once the bias was up the detector held sy low against the pull-up for as long as en stayed high.

**Fix.** The start-up latches itself off. While en is low, Xsup presets sy high (and Xsul, now
gated by syb, the inverse of sy, is on too) while Xsue, in series with the follower Xsui, is off
and Xapd holds vbn at vss: nothing flows. At en rising Xsue turns on, Xsui lifts vbn; once Xsud
pulls sy down, syb turns Xsul off and sy stays low until en falls. Bench ring: the start-up's
supply current (the drain currents of Xsul, Xsup, Xsyp and Xsue) once the bias is up is at most
0.06 nA at tt, 0.21 nA at ss and 0.06 nA at ff over every sweep point (every band, the whole
control range), and 0.10, 0.26 and 0.07 nA over the last 50 ns of the start-up run in band 7, after
a peak of 322, 210 and 454 uA as it charged vbn (`signoff sim signoff/qclk.toml ring` at tt, ss and
ff, 2026-12-22 19:38-19:51 UTC). The start study (`signoff sim` of bench ring with start_study = 1,
every band at tt, ss and ff, 2026-12-22 19:45-19:58 UTC): every band starts, and the start-up's
current over each run's last 50 ns is 0.05-0.26 nA. The start in band 7 is 18 and 33 ns later at tt
and ss (0.261 against 0.243 us, 0.375 against 0.342 us), mostly from the MIM now on vbn, and
unchanged at ff (0.155 against 0.156 us). The bias's loop has no stable zero-current state inside
the control range, so a start-up that does not fire again once latched leaves none to be stuck in.
