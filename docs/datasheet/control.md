## Control logic (`qclk_ctrl`)

Every figure of this section is from the RTL (rtl/) or from its place and route on the kit's stock
OpenROAD flow (flow/, bench `flow`), as each line says. The figures of bench logic's cases
(loss_ref_stopped, steady_error_flagged) are from bench logic (`make logic`) in the clean-clone
`.ci/run` of 545688e, 2026-12-23 02:04-03:26 UTC.

### Clocks

| clock | pin | frequency | timed at (flow/constraint.sdc) |
|---|---|---|---|
| reference | `clk` | 100 MHz | 100 MHz |
| divided feedback | `fb` | up to 345.3 MHz while `vctrl` is at 0.5 V or above, the range that the band search and the locked loop use: the ring's highest frequency there (1381.1 MHz: ff, band 7, `vctrl` at 0.5 V) over the smallest ratio, 4. Faster below 0.5 V (under this table) | 400 MHz |

The band search counts at the filter's preset (`vctrl` at vdd - 0.9 V), and the locked loop
sits at 0.676 to 1.007 V in bench loop's six runs (Figures). The 1381.1 MHz is bench div's
ring_fmax_mhz at ff (bench ring's own point run at band 7 and 0.5 V) in the clean-clone `.ci/run`
of 76daf04, 2026-12-24 21:44-22:37 UTC. With the control pulled below 0.5 V, nearer ground (the
loop does not do this in normal operation: lock loss, reference loss and every band search preset
the filter), the ring runs faster and fb can exceed the 400 MHz at which the fb domain is timed.
Scratch runs of the same deck in band 7 (the drawn ring's extraction, the bias as its schematic,
each stage loaded by a converter's input stage; in a checkout of 5d2f5ef, 2026-12-24 UTC; their
configuration is not committed) give the ring's frequency, of which fb is a quarter at N = 4:

- point runs, each started at its control voltage (21:38): at ff 1381.1 MHz at 0.5 V, 1538.9 MHz
  at 0.4 V and 1792.4 MHz at 0.3 V, so fb passes 400 MHz between 0.4 and 0.3 V; at tt 1048.7,
  1183.8, 1418.6 and 1725.0 MHz at 0.5, 0.4, 0.3 and 0.2 V. A ring started at 0.2 V at ff, or at
  0.1 V at tt, did not oscillate in these runs (the runs went no lower);
- the ring started at `vctrl` = 0.5 V, the control then ramped to 0 V over 200 ns and held there
  (21:40-21:41): at 0 V the ring runs 2339.7 MHz at ff, fb 584.9 MHz, and 1841.4 MHz at tt, fb
  460.4 MHz.

The divider divides there: in the same `.ci/run`, bench div's highest clock at which every ratio
divides right is 5247.7 MHz at ff (divider_margin 280 %, Figures).

`rst_n` is asserted asynchronously (every flop clears at once) and released through a 2-flop
synchroniser on `clk`; the fb domain takes the synchronised reset.

### Register bus

APB subset: `psel penable pwrite paddr[3:0] pwdata[7:0]` in, `prdata[7:0]` out, no wait states,
no error response. The bus is **synchronous to the reference**: APB's PCLK is `clk`. The flow
times it with the budgets of flow/constraint.sdc, which count from the reference's edge as the
registers see it: the clock tree's insertion delay L after the edge at pin `clk`. Bench flow
prints L (rise to rise, earliest and latest register): 1.070 to 1.211 ns at the slow corner and
0.425 to 0.483 ns at the fast (bench flow in the clean-clone `.ci/run` named under Place and
route below). At the pins, each figure below takes the L of the corner and register that makes
it strictest:

| | from the edge at the registers | from the edge at pin `clk` |
|---|---|---|
| inputs settled after the edge, at most | 4.0 ns (a setup of 6.0 ns) | 4.0 ns + 0.425 ns = 4.43 ns (a setup of 5.57 ns before the next edge) |
| inputs held after the edge, at least | 0.5 ns | 0.5 ns + 1.211 ns = 1.71 ns |
| `prdata` valid after the edge, at most | 6.0 ns (4.0 ns of the period left to the master) | 6.0 ns + 1.211 ns = 7.21 ns |
| `prdata` held after the edge, at least | 0 ns | 0.43 ns |

A master whose own clock tree has an insertion delay near L meets these with the register-side
figures; one clocked straight from the reference's root must hold its outputs 1.71 ns.
`rst_n`, `cmp_duty_i`, `cmp_duty_q` and `cmp_quad` are timed with the same input budgets (each
enters through a 2-flop synchroniser); the outputs to the analog core and the status outputs
settle within 7.0 ns of the edge at the registers (3.0 ns of the period left for their wires),
`ref_lost` within 1.75 ns of the fb edge at its flop.

A write acts at the edge that ends its access phase. The requests to the sequencer (CMD's relock
and cal_start, a ratio change, a write that changes the band or pump code of a running loop) are
flops set at that edge and act one edge later: a read that follows at once sees the registers
written and the sticky flags and counts cleared, but the sequencer's state of the edge before the
request acted. While the reference is stopped the bus can't be used; REFMON[0], STATUS[1] and the
count LOSSES tell of the loss afterwards, and the pin `ref_lost` while it lasts.

### Writes to a running loop

The loop's codes in use (`band`, `ratio`, `icp`) are flops that load only while the sequencer
holds the loop (`hold` high: OFF, PRESET, BAND, FAIL). A write that changes them restarts the
sequence (preset, band search, lock, calibration), without setting lost_lock:

| write | effect on a running loop (LOCK, CAL, RUN) |
|---|---|
| CTRL with another ratio | restart (from any state, as the relock command) |
| CTRL with band_ovr changed | restart |
| BAND with another value while band_ovr is set | restart |
| PUMPn of the ratio in use with another code | restart |
| PUMPn of another ratio; BAND while band_ovr is clear | none (reaches the loop at the next hold) |
| CTRL with trim_ovr set during CAL | the calibration is aborted (detectors off, RUN without cal_done); trims from IXT, QXT, QDT |
| IXT, QXT, QDT under trim_ovr; auto_cal; SETTLE | at once (SETTLE at a calibration's next wait); the loop is not touched |

### Lock detector (`qclk_lockdet`)

The feedback's rising edges are counted against the reference over windows of 32 reference
cycles (the fb count sampled on the reference's falling edge, exact at lock).

| | figure (RTL) |
|---|---|
| lock entered | 8 windows in a row within +/-1 count and their summed slip within +/-1: a frequency error below 1/256 (0.39 %); 2.56 us |
| loss: gross error | a window off by 3 counts or more (9 % in one window), flagged at that window's end (at most 36 cycles) |
| loss: steady error | two slips of the same sign less than 64 windows (2048 cycles, 20.48 us) apart: an error of 1/2048 (0.049 %) or more is flagged at its second slip; 0.1 % within about 2000 cycles and a window (bench logic's case steady_error_flagged) |
| not flagged | a steady error below 0.049 % |

A loop whose error lies between the two (it locks, then loses lock) cycles through lock and loss;
LOCKS and LOSSES count both.

### Reference monitor (`qclk_refmon`)

Runs on `fb`, which keeps running while the ring does (en high); in OFF and FAIL the ring is
parked and the monitor sees nothing, and nothing acts on the loop either.

| | figure (RTL) |
|---|---|
| reference found absent | 16 fb edges in a row without a change of the reference's Gray count: within 20 fb periods (to within one) of the reference's last falling edge; 200 ns at lock (fb at 100 MHz). Bench logic's case loss_ref_stopped: 20 fb edges, 250 ns (the feedback slowed while vctrl ran up) |
| then, with no reference edge | `ref_lost` high, `locked` low, `det_en` low, `hold` high (the filter preset, the PFD held reset) |
| no false loss | a reference that runs changes the count every period: at most 5 fb edges in a row without a change at 400 MHz of fb against 100 MHz |
| after the reference returns | `ref_lost` falls at the fourth fb edge after its first falling edge; the sequencer restarts at the third rising edge; lost_lock (if it was locked), REFMON[0] and LOSSES record the loss |

### Place and route

From bench flow (`make flow`; flow/run.py on the kit's stock OpenROAD flow, sky130hd, seed 7) in
the clean-clone `.ci/run` of 545688e, 2026-12-23 02:04-03:26 UTC (the run of d0ae0c9 before it,
01:00-01:47 UTC, gave the same figures but the latency, which it did not print yet; the
clean-clone `.ci/run` of bfa50e1, 07:07-08:01 UTC, printed each of its figures unchanged: slack,
latency, 2133 cells, 21 581.9 um2; the table's other lines were read from 545688e's reports and
not read again). The slack is the flow's own,
on its own extraction, worst over both clocks and every path group (setup, recovery and the
crossings' max delay; hold and removal), with a 5 % derate early and late on cells and nets;
slow is the kit's ss 100 C 1.60 V view, fast its ff -40 C 1.95 V view (flow/config.mk gives why
they bound the IP's 1.71-1.89 V and -20 to 105 C).

| figure | value |
|---|---|
| die | 217.6 x 217.6 um (47 365 um2), core 45 576 um2, 49 % used by standard cells |
| standard cells (no fill or tap cells) | 2133, 21 582 um2: 319 flops (8 033 um2), 1429 other logic cells, 87 inverters, 227 repair buffers, 49 clock buffers and 21 clock inverters, 1 antenna diode; 600 tap cells beside them |
| detailed-route violations, antenna violations | 0, 0 |
| worst setup slack, slow / fast | 0.059 ns (the output ref_lost against its fb-domain budget) / 1.096 ns |
| worst hold slack, slow / fast | 0.146 ns / 0.097 ns |
| clocks | reference 100 MHz, feedback 400 MHz; the tree's setup skew 0.21 ns |
| bench's time | 573.7 s of wall, 571.9 s of CPU (one thread; 493.9 s of CPU in the run of d0ae0c9) |

The bus's budgets above count from the registers' mean clock arrival (the clock tree's insertion
delay from `clk` lies between the pin and that point; the flow's reports read here do not print
it, so the setup and hold at the pin itself are not given yet). Not run: a DRC or LVS of the
routed logic outside the router (the drc figure is the detailed router's count), and a sign-off
STA on minimum and maximum RC.
