## Operating conditions

| | condition | as the benches hold it |
|---|---|---|
| supply `vdd` | 1.8 V +/- 5 % (1.71-1.89 V), one supply for the core and the logic | ss at 1.71 V, tt at 1.80 V, ff at 1.89 V |
| temperature | -20 to 105 C | ss at 105 C, tt at 25 C, ff at -20 C |
| process | SKY130 (sky130A), the kit's tt, ss and ff corners | the rows; the skew corners sf and fs are not run yet |
| reference | 100 MHz, CMOS levels (0 to vdd), about 50 % duty | a pulse source with 100 ps edges (10-90 %) behind 100 Ohm, 50 fF of pad and wire at `refin` |
| `iref` | 10 uA sunk into the pin from a current source outside the IP, with an output resistance of 10 MOhm or more | 10 uA from vdd beside 10 MOhm |
| load on `i` and `q` | each: one sky130_fd_sc_hd__clkbuf_16 (the root of the PHY's clock tree) through 100 fF of wire | the same, the buffers on a supply of their own, so that the IP's power is its own `vdd`'s |
| output frequency | N x 100 MHz, N = 4, 5, 6, 7 (CTRL.ratio = N - 4) | 400 and 700 MHz at every corner |

## Pins

The pins of the IP, that is of `qclk_core` and `qclk_ctrl` together. Levels are CMOS, 0 to vdd,
unless the row says otherwise.

| pin | block | dir | type | what it does |
|---|---|---|---|---|
| `refin` | core | in | clock | the 100 MHz reference, buffered (qclk_refbuf) into the PFD |
| `clk` | ctrl | in | clock | the same reference: the logic's clock and the register bus's clock |
| `rst_n` | ctrl | in | reset, active low | asserted asynchronously (every flop clears at once), released through a 2-flop synchroniser on `clk` |
| `iref` | core | in | analog current | the pump's reference, 10 uA sunk into the pin; Icp = iref (1 + code) / 4 |
| `i`, `q` | core | out | clock | I and Q, N x 100 MHz; Q lags I by 90 degrees |
| `psel penable pwrite paddr[3:0] pwdata[7:0]` | ctrl | in | bus | register bus, APB subset, no wait states, synchronous to `clk` (control logic: register bus) |
| `prdata[7:0]` | ctrl | out | bus | read data |
| `locked` | ctrl | out | status | the lock detector's verdict (STATUS[0]) |
| `lost_lock` | ctrl | out | status | sticky: lock was lost in CAL or RUN (STATUS[1], write 1 to clear) |
| `lock_fail` | ctrl | out | status | the sequencer gave up after 3 lock attempts (STATUS[7]) |
| `cal_done`, `cal_fail` | ctrl | out | status | the calibration ended; a trim reached an end of its range (STATUS[2], [3]) |
| `ref_lost` | ctrl | out | status | high while the reference is found absent (a flop of the fb domain) |
| `vdd`, `vss` | both | supply | power | 1.8 V and ground |

Wired between the two blocks (the integrator joins them; each output of `qclk_ctrl` comes
straight from a flop):

| `qclk_ctrl` | dir | `qclk_core` | what it carries |
|---|---|---|---|
| `fb` | in | `fb` | the divided feedback clock (the logic's second clock: the lock detector's counter and the reference monitor) |
| `en` | out | `en` | low parks the ring (the bias off) |
| `hold` | out | `hold` | high presets the filter and holds the PFD reset (the pump idle) |
| `band[2:0]` | out | `band0..band2` | the ring's band |
| `ratio[1:0]` | out | `ratio0 ratio1` | the divider's ratio, N = 4 + ratio |
| `icp[3:0]` | out | `ic0..ic3` | the pump's code (the pump table's entry for the ratio) |
| `ixt[5:0]` | out | `ixt0..ixt5` | I's crossing trim (duty), mid-code 32 |
| `qxt[5:0]`, `qdt[5:0]` | out | `qxt0..qxt5`, `qdt0..qdt5` | Q's crossing trim (duty) and delay trim (spacing), mid-code 32 |
| `det_en` | out | `det_en` | the detectors and comparators on (during calibration only) |
| `det_chop` | out | `chop` | the detectors' chop: each trim is searched at both states and set to the mean |
| `cmp_clk` | out | `cmpclk` | the comparators' clock, the reference divided by 8 (12.5 MHz), during calibration |
| `cmp_duty_i`, `cmp_duty_q`, `cmp_quad` | in | `cmpi`, `cmpq`, `cmpqd` | the comparators' decisions (each through a 2-flop synchroniser) |
