# CI: 45 runs at once on 8 cores cost twice the CPU

**Seen.** The clean-clone `.ci/run` of 6847a16 (empty HOME, the machine otherwise idle, started
2026-12-21 20:35 UTC) ran `signoff run -j 48`: all 45 runs of the spec group at once, the loop's
six at nice 0, benches ring, divider, model and det at nice 10, bench quad's 22 at nice 19. After
80 minutes the loops had ended (closed-loop runs of 2.13-2.43 us in 2616-3775 s: 92 190 time
points in 2894 s at tt, 700 MHz, 31 ms a point), benches ring, divider, model and logic had
ended, bench det's six runs had taken 58-60 minutes of wall each, and none of bench quad's 22 had
passed its first stage: bench det's measurement had taken 8.5-8.9 minutes of CPU in each, where
the same stage alone took 4.7 minutes of one core at a load of 4 to 6 (docs/tables/quad_cost.md).
At that rate the run would have ended after more than 120 minutes, CI's hard limit, with well
over 650 minutes of CPU; it was stopped at 21:57 UTC and its figures are not used.

**Cause.** CPU time per time point grows with the number of simulations that share the cores
and their memory (docs/tables/loop_cost.md: 1.7 times from a load of 1-3 to 6-7). nice shares the
cores out but keeps every run resident and switching: with 22 quad runs of some 300-600 MB each
waiting beside the loops, the load stood at 40-44 on 8 cores.

**Tried.** `.ci/run` runs `signoff run -j 8`: no more runs at once than cores. In its clean-clone
run (b162ab5, 2026-12-21 from 21:57 UTC) bench quad's runs took 12-14 minutes each with bench
det's measurement at 4.2-5.1 minutes, but the loop's six runs, which start once the 31 runs
before them in the locked rows' order have started, still cost about 31 ms a time point, and
they began 40 minutes in: the whole run stayed above 100 minutes (signoff/pending, ci_time).
Not fixed: the sign-off's work (about 800 minutes of one core at this load) is more than 8
cores do in 100 minutes. The loop's cost a time point, twice that of the run of 2fc1f30, is not
the circuits': the loop's first-edge deck with 2fc1f30's analog/ files and with the present ones,
run side by side, took 21.7 s and 24.0 s (docs/attempts/ci-time.md, which holds the attempts at
the bound and where the CPU goes).
