# A clean-clone run of .ci/run that took half the machine: nice does not reach across sessions

**Seen.** The clean-clone `.ci/run` of 20c2b3e (2026-12-21, from 00:36 UTC) ran its sign-off for
8357 s (139 minutes) and failed: bench div at tt had not finished after its 120 minutes
(divider_margin: "2 of 3 runs gave no value"). The six closed loops took 114-136 minutes each,
where the same six decks, run alone at once the day before, took 56-65. At 02:23 UTC each loop's
ngspice had 51 minutes of CPU in 106 minutes of wall, while other simulations started on the
machine at `nice -n 19`, outside the run, had 12 minutes of CPU in 17.

**Cause.** The kernel groups processes by session (sched_autogroup_enabled = 1 here; /proc/PID/
autogroup names the group): the scheduler shares the cores between the groups first, and a
process's nice value weighs only inside its own group. The CI run was one group; the other
simulations ran in three more, each of which got about as much of the machine as the whole CI
run, whatever their nice value. Inside the CI run the nice values of benches/ring.py, div.py and
model.py (10) against the loops (0) still worked as meant.

**Fix.** The run's figures are not a measure of the sign-off's cost and are not used as one
(the loop's lock figures, which do not depend on time, are its own). A timed CI run needs the
machine to itself, or every other session's group set to nice 19 (`echo 19 >
/proc/PID/autogroup` for a process of that session) for as long as it runs.
