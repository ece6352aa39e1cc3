# Loop bench: at 28.57 ps a step the 400 MHz runs carried numerical jitter

Seen: in the clean-clone `.ci/run` of commit 02af84f (2026-12-19 from 18:56 UTC; schematic) the
400 MHz runs of bench loop stepped at 28.57 ps (350 steps a reference period, for CI's time).
ff, 400 MHz printed locked = 0: the reference-to-feedback offset moved 11.76 ps peak to peak
over the last 100 reference cycles, against the row's 10 ps; tt, 400 MHz moved 8.18 ps
(locked), ss, 400 MHz 1.84 ps. The 700 MHz runs of the same CI run, at 25 ps, moved 3.45 ps
(tt) and 0.04 ps (ss).

Cause: the simulator's, not the loop's. In the ff run the offset jumped by 4-6 ps from one
reference edge to the next about a flat mean (-46 ps from 0.9 us on, where the model's response
was flat within 0.1 ps), with 6397 rejected time points of 81 432 (tt 400 MHz: 4354 of 70 368;
ss 400 MHz at 25 ps in an earlier run: 411 of 84 316). The step study had shown 0.18 ps of wander
at 28.57 ps near 400 MHz, but open loop at tt only: closed, with the pump's packets on vctrl each
cycle, the same step left tens of times more.

Fix: every run steps at 25 ps again (benches/loop.py, max_step). Not yet run whole at tt and ff,
400 MHz, at 25 ps when this was written; ss, 400 MHz at 25 ps moved 1.32 ps (run of 17:15 UTC,
5 ps bound). The step study holds no closed-loop figure; a closed-loop step study is what would
tell the step's margin at each corner.

Then: at 25 ps the landing CI run of a69d055 missed the row at ff, 400 MHz again, and `signoff
sim` of the same commit at that corner (2026-12-19 from 23:31 UTC) moved 11.58 ps in the window,
edge to edge jumps of up to 7 ps about a flat mean (-40.8 ps). The step study run at ff from that
run's folder (docs/tables/loop_cost.md) showed what the tt study had not: at ff, 25 ps leaves
5.93 ps of wander open loop near 400 MHz (tt: 0.017), 20 ps 0.17, for 4 % more time. Fix: the ff,
400 MHz run steps at 20 ps (benches/loop.py, STEP_BY_CORNER); the other runs keep 25 ps. The
numerical error arises in the converters: the ring's differential crossings varied by 0.07 ps
rms at 25 ps where the feedback converter's output varied by 1.1 ps.

The step settings' history, as the bench's comments held it (benches/loop.py, MAX_STEP_CI and
STEP_BY_CORNER): 25 ps was taken because six runs at 20 ps came near CI's 120 minutes
(docs/tables/loop_cost.md). In the step study (open loop, tt; docs/tables/step_jitter.md, run
of 2026-12-20 from 00:46 UTC) 25 ps left 0.017 ps of wander peak to peak near 400 MHz and
0.73 ps near 700 MHz (28.57 ps: 1.8 and 4.0 ps; 20 ps: 1.5 and 1.5 ps); these figures move from
one run to the next with the ring's exact frequency against the step (an earlier run at tt gave
0.04 ps at 20 ps near 400 MHz). Closed-loop runs at 25 ps (2026-12-19, present filter, 2 ps
settling bound): offset movement in the window 3.45 ps at tt, 700 MHz, 0.04 ps at ss, 700 MHz,
and 1.32 ps at ss, 400 MHz (5 ps bound); in the clean-clone run of af10fd0, 3.41, 0.04 and
6.99 ps, and 4.45 ps at tt, 400 MHz. At ff, 400 MHz (band 0, 1.125 V) 25 ps left 2.06 ps rms
in the divided clock's period and 5.93 ps of wander open loop, 20 ps 0.058 ps rms and 0.17 ps.
At ff, 700 MHz, 25 ps left 2.33 ps open loop and 4.36 ps closed (clean-clone run of 02af84f);
20 ps would cost 19 % more there, so that run keeps 25 ps.
