# Jitter estimate: the vbp step runs measured over a fixed 12 ns, too few cycles at some phases

**Seen.** Bench model at ss stopped in the jitter estimate's new vbp step runs (the ring's
frequency against a steady -/+3 uA into vbp) with "7 whole cycles found, at least 8 needed"
(signoff sim of bench model at ss from a snapshot of the working tree, ended 2026-12-21 01:56
UTC). Its reference ring ran at 704.8 MHz and the -3 uA run at 718.3 MHz: not a slow ring.

**Cause.** The step runs were measured over a fixed window, 8 to 20 ns: about 8.4 periods at
700 MHz. Whether 9 rising edges (8 whole cycles) fall inside depends on where the first one lands;
in the failing run it came 0.9 of a period into the window. tt had passed by the phase of its
edges alone.

**Fix.** The window follows the reference run's measured period (qclk_decks/jitter.py:
VBP_SETTLE_CYCLES = 6 periods before it, VBP_CYCLES + VBP_SPARE_CYCLES = 10 periods long), so 8
whole cycles fall inside at any phase while a step run's period stays within 10/9 of the
reference's (the step runs moved it by about 2 % at tt and ss and 4 % at ff). Tests in
tests/test_jitter_bench.py give records at 700, 704.8 and 560 MHz with the step runs' shifts at 12
phases each, and a record cut short, which must fail; with the fixed window put back, 4 of the 5
new tests fail. Bench model then ran at tt, ss and ff (jitter 42.5, 39.4 and 50.7 ps, estimates).
