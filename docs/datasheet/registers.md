## Register map

APB subset: 4-bit address, 8-bit data, no wait states (the bus's timing: control logic, register
bus). Reset values in parentheses; the pump codes' reset values are the pump table above.

| addr | name | bits (reset) |
|---|---|---|
| 0x0 | CTRL | [1:0] ratio, N = 4 + ratio (3); [2] band_ovr (0); [3] trim_ovr (0); [4] auto_cal (1); [7:5] read 0, writes ignored. Writing another ratio restarts the sequence; changing band_ovr restarts a running loop; setting trim_ovr during a calibration aborts it |
| 0x1 | STATUS (r) | [0] locked, [1] lost_lock (write 1 to clear), [2] cal_done, [3] cal_fail, [6:4] state (0 off, 1 preset, 2 band, 3 lock, 4 cal, 5 run, 6 fail), [7] lock_fail (the sequencer gave up after 3 lock attempts; cleared by a relock or a ratio change) |
| 0x2 | BAND | write [2:0] override value (4); read [2:0] band in use, [6:4] override value. Another value while band_ovr is set restarts a running loop |
| 0x3-0x6 | PUMP4-PUMP7 | [3:0] pump code for N = 4..7 (reset values from rtl/qclk_pump_table.svh). Another code in the entry of the ratio in use restarts a running loop |
| 0x7, 0x8, 0x9 | IXT, QXT, QDT | write [5:0] override value (32); read [5:0] trim in use (the calibration's result while trim_ovr = 0) |
| 0xA | SETTLE | [7:0] comparator-clock cycles waited after each trim change (8; 0 acts as 1) |
| 0xB | CALRES (r) | [0] ixt, [1] qxt, [2] qdt out of range (the mean of the trim's two chop searches at an end of the range); [3] calibration busy |
| 0xC | CMD (w) | [0] cal_start (write 1: calibrate now, in RUN without trim_ovr; the trims hold only at the temperature and supply where a calibration found them, so write it again once either has moved; the outputs' duty and spacing step while it runs: Sequences, Calibration), [1] relock (write 1: restart the sequence from any state); reads 0 |
| 0xD | LOCKS (r) | [7:0] locks since cleared (entries into CAL or RUN), held at 255; a write clears it |
| 0xE | LOSSES (r) | [7:0] losses of lock since cleared (by the lock detector or a reference loss, in CAL or RUN), held at 255; a write clears it |
| 0xF | REFMON | [0] ref_lost: the reference was found absent (write 1 to clear); [7:1] read 0 |

The requests (CMD, a ratio change, a write that changes a running loop's band or pump code) are
flops set at the edge that ends the write: they act one edge later. A restart that a write asks
for does not set lost_lock. The loop's codes in use never change while hold is low.
