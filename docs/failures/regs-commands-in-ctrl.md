# qclk_regs: the commands shared CTRL with the ratio

**Seen.** A reading of qclk_regs: cal_start and relock were CTRL bits 5 and 6, so a write that
started a calibration also wrote the ratio and the overrides: a calibration command written as
0x20 set N = 4 and relocked. On a copy with the old decode restored, case
command_register_keeps_ratio missed: a CTRL write of bits 7:5 with the same ratio moved the
sequence (scratch run of bench logic on that copy, 2026-12-20 18:31 UTC, its folder not kept).

**Cause.** Commands and settings in one register.

**Fix.** A command register CMD at 0xC (write 1 to act, reads 0): bit 0 cal_start, bit 1 relock;
CTRL bits 7:5 read 0 and do nothing. The case passes since (a run of bench logic, 2026-12-20
18:32 UTC, its folder not kept).
