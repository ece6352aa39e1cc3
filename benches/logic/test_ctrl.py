"""Cases of the logic bench (cocotb 2 on Verilator): qclk_ctrl closed around LoopSim and the
output-path model. Each case is one cocotb test and starts from a reset of the logic and a new
loop. run.py runs them and prints the counts; cold_start.py runs `cold_start_from_params`.

The cases after loss_during_calibration each hold one repair of the logic: the fb counter's
upset (counter_upset_recovers), the outputs to the analog core from flops (outputs_from_flops),
the lock attempts' limit (lock_never_gives_up), the bound of BAND (band_override_cleared), the
command register (command_register_keeps_ratio), the lock detector's leak (slips_leak), the
range judged on the mean (cal_edge_mean), and a reset between clock edges
(reset_between_edges). Each of those up to cal_edge_mean misses on a copy of the logic with its
repair undone. The last three, and loss_ref_stopped as it stands now, hold the repairs of the
reference monitor's version of the logic: the bus's requests from flops
(bus_requests_from_flops), writes to a locked loop (writes_to_locked_loop), a steady frequency
error and the counts of lock and loss (steady_error_flagged), the reference loss seen while the
reference is stopped (loss_ref_stopped). They were not run on the logic before those repairs,
whose ports and registers differ (the pin ref_lost, the registers LOCKS, LOSSES and REFMON).
Trim errors and offsets are given in codes of the converters' steps (qclk_model.outpath)."""
import os
import pathlib

import cocotb

from harness import (A_BAND, A_CALRES, A_CMD, A_CTRL, A_IXT, A_LOCKS, A_LOSSES, A_PUMP4,
                     A_QDT, A_QXT, A_REFMON, A_SETTLE, A_STATUS, CMD_CAL, CMD_RELOCK, S_BAND,
                     S_CAL, S_FAIL, S_LOCK, S_OFF, S_PRESET, S_RUN, Harness, expected_bands,
                     load_params, pump_table)
from qclk_model.outpath import OutPath, duty_step_pct, spacing_step_deg
from timeline import write_timeline

COLD_LIMIT_US = 50.0
SD700 = duty_step_pct(700.0)        # duty (%) a crossing code at 700 MHz
SQ700 = spacing_step_deg(700.0)     # spacing (degrees) a delay code at 700 MHz


def check(cond, msg):
    if not cond:
        raise AssertionError(msg)


def trims(h):
    return h.sig("ixt"), h.sig("qxt"), h.sig("qdt")


def check_trims(h, op, tol=1):
    """Every trim within tol codes of the code whose true error is smallest."""
    got = dict(zip(("duty_i", "duty_q", "quad"), trims(h)))
    for name, code in got.items():
        best = op.best_code(name)
        check(abs(code - best) <= tol,
              f"{name}: trim {code}, best code {best} (error before trim {op.err[name]:+.2f}, "
              f"offset {op.off[name]:+.2f}; error after trim {op.error(name, code):+.3f})")
    return got


STATE_NAMES = {S_OFF: "OFF", S_PRESET: "PRESET", S_BAND: "BAND", S_LOCK: "LOCK", S_CAL: "CAL",
               S_RUN: "RUN", S_FAIL: "FAIL"}
TRIM_NAMES = ("ixt", "qxt", "qdt")


class ColdTimeline:
    """Records a cold start's events into rows (t_us, cycles, event) from the release of reset:
    each state the sequencer enters (and a restart into PRESET from PRESET, seen as its timer
    starting again), `locked` rising, each of the calibration's six searches beginning (qclk_cal's
    trim and chop phase), a search's check of code 0, and cal_done rising. It is one of the
    harness's after_cycle functions: after each reference cycle it reads signals and drives
    nothing, so the run is the one it would be without it. An event's time is that of
    the falling edge after the rising edge at which it took effect (the time
    us_since_release() gives there), its count the rising edges since the release."""

    def __init__(self, h, rows):
        self.h = h
        self.rows = rows
        self.st = S_OFF                  # the state in reset
        self.tmr = 0
        self.locked = 0
        self.cal_done = 0
        self.search = None
        self.zero = False
        rows.append((0.0, 0, "reset release (OFF)"))
        h.after_cycle.append(self.mark)
        self.mark()                      # the reset synchroniser's cycles inside h.start()

    def stop(self):
        self.h.after_cycle.remove(self.mark)

    def mark(self):
        h = self.h
        d = h.dut
        t_us = h.us_since_release()
        cycles = int(round((h.now - h.t_release) / h.T))
        ev = []
        st = h.state()
        tmr = int(d.u_seq.tmr.value)
        if st != self.st:
            ev.append(STATE_NAMES.get(st, f"state {st}"))
        elif st == S_PRESET and tmr < self.tmr:
            ev.append("PRESET (restart)")
        self.st, self.tmr = st, tmr
        locked = h.sig("locked")
        if locked and not self.locked:
            ev.append("locked")
        self.locked = locked
        if int(d.u_cal.busy.value):
            search = (int(d.u_cal.trim.value), int(d.u_cal.phase.value))
            if search != self.search:
                ev.append(f"search {TRIM_NAMES[search[0]]} chop {search[1]}")
            zero = int(d.u_cal.st.value) == 2          # qclk_cal's ST_ZERO
            if zero and not self.zero:
                ev.append(f"search {TRIM_NAMES[search[0]]} chop {search[1]}: code 0 tried")
            self.search, self.zero = search, zero
        else:
            self.search, self.zero = None, False
        cal_done = h.sig("cal_done")
        if cal_done and not self.cal_done:
            ev.append("cal_done")
        self.cal_done = cal_done
        self.rows.extend((t_us, cycles, e) for e in ev)


async def cold_start(dut, corner_or_path, n=7, seed=1, f_ref=None, op=None, timeline=None):
    """From reset to cal_done. timeline: a list, which receives the cold start's events
    (ColdTimeline) when given; the run is the same either way."""
    params = load_params(corner_or_path, f_ref)
    op = op or OutPath(seed=seed, f_mhz=n * params.f_ref / 1e6)
    h = Harness(dut, params, op)
    await h.start()
    rec = ColdTimeline(h, timeline) if timeline is not None else None
    if n != 7:
        # the ratio is written right after reset: the sequence restarts from PRESET
        await h.write(A_CTRL, 0x10 | (n - 4))
    cyc = await h.wait_cal_done(COLD_LIMIT_US + 20)
    if rec is not None:
        rec.stop()
    check(cyc is not None, f"no cal_done within {COLD_LIMIT_US + 20} us "
                           f"(state {h.state()}, locked {h.sig('locked')})")
    t_us = h.us_since_release()
    dut._log.info("cold start %s N=%d: cal_done %.2f us after reset release, band %d, "
                  "vctrl %.3f V, trims %s", params.corner, n, t_us, h.band, h.sim.vctrl,
                  trims(h))
    return h, op, params, t_us


async def check_locked_run(h, n, params, f_ref=None):
    ok, d = expected_bands(params, n, f_ref)
    check(h.sig("locked") == 1, "not locked at cal_done")
    check(h.sig("cal_fail") == 0, "cal_fail set")
    check(h.band in ok, f"band {h.band} chosen, expected one of {ok} (distances "
                        + ", ".join(f"{b}: {x:.1f}" for b, x in sorted(d.items())) + ")")
    # the loop is really at N x f_ref: the feedback period over 64 cycles
    edges = []
    for _ in range(64):
        await h.cycle()
        edges += h.last_edges
    f_fb = (len(edges) - 1) / (edges[-1] - edges[0])
    f_want = params.f_ref if f_ref is None else f_ref
    check(abs(f_fb / f_want - 1) < 1e-3, f"feedback at {f_fb / 1e6:.4f} MHz, reference "
                                         f"{f_want / 1e6:.4f} MHz")
    check(h.sig("locked") == 1, "lock fell while running")


# ---- cold starts at each corner ------------------------------------------------------------------
@cocotb.test()
async def cold_start_tt(dut):
    """Cold start, tt parameters, N = 7: band, lock, calibration within 50 us."""
    h, op, params, t_us = await cold_start(dut, "tt", seed=11)
    check(t_us <= COLD_LIMIT_US, f"cold start took {t_us:.2f} us")
    check_trims(h, op)
    await check_locked_run(h, 7, params)


@cocotb.test()
async def cold_start_ss(dut):
    """Cold start, ss parameters, N = 7."""
    h, op, params, t_us = await cold_start(dut, "ss", seed=12)
    check(t_us <= COLD_LIMIT_US, f"cold start took {t_us:.2f} us")
    check_trims(h, op)
    await check_locked_run(h, 7, params)


@cocotb.test()
async def cold_start_ff(dut):
    """Cold start, ff parameters, N = 7."""
    h, op, params, t_us = await cold_start(dut, "ff", seed=13)
    check(t_us <= COLD_LIMIT_US, f"cold start took {t_us:.2f} us")
    check_trims(h, op)
    await check_locked_run(h, 7, params)


@cocotb.test(skip=os.environ.get("QCLK_PARAMS") is None)
async def cold_start_from_params(dut):
    """Cold start with the parameters file QCLK_PARAMS (cold_start.py): writes the time to
    QCLK_COLD_OUT and the timeline of its events to QCLK_COLD_TIMELINE (timeline.py's format)."""
    n = int(os.environ.get("QCLK_N", "7"))
    rows = []
    h, op, params, t_us = await cold_start(dut, os.environ["QCLK_PARAMS"], n=n, seed=1,
                                           timeline=rows)
    out = os.environ.get("QCLK_COLD_OUT")
    if out:
        with open(out, "w") as f:
            f.write(f"{t_us:.4f}\n")
    tl = os.environ.get("QCLK_COLD_TIMELINE")
    if tl:
        write_timeline(tl, rows)
    check(h.sig("locked") == 1, "not locked at cal_done")


# ---- band edges ------------------------------------------------------------------------------------
@cocotb.test()
async def band_lowest(dut):
    """ff parameters, N = 4 (400 MHz): the search must choose band 0."""
    params = load_params("ff")
    ok, _ = expected_bands(params, 4)
    check(ok == [0], f"premise: ff at 400 MHz should need band 0 alone, rule gives {ok}")
    h, op, params, t_us = await cold_start(dut, "ff", n=4, seed=14)
    check(h.band == 0, f"band {h.band} chosen, not 0")
    await check_locked_run(h, 4, params)


@cocotb.test()
async def band_highest(dut):
    """tt parameters, 130 MHz reference, N = 7 (910 MHz): the search must choose band 7."""
    params = load_params("tt", f_ref=130e6)
    ok, _ = expected_bands(params, 7)
    check(ok == [7], f"premise: tt at 910 MHz should need band 7 alone, rule gives {ok}")
    h, op, params, t_us = await cold_start(dut, "tt", n=7, seed=15, f_ref=130e6)
    check(h.band == 7, f"band {h.band} chosen, not 7")
    await check_locked_run(h, 7, params)


# ---- ratio change -----------------------------------------------------------------------------------
@cocotb.test()
async def ratio_change_relock(dut):
    """Locked at N = 7, the ratio is written to N = 4: a new band search, lock and calibration,
    without lost_lock."""
    h, op, params, _ = await cold_start(dut, "tt", seed=16)
    band7 = h.band
    h.op = OutPath(seed=17, f_mhz=400.0)
    await h.write(A_CTRL, 0x10 | 0)
    await h.run(2)
    check(h.state() == S_PRESET, f"state {h.state()} after the ratio write, not PRESET")
    check(h.sig("ratio") == 0, "ratio output did not follow the register")
    check(h.sig("cal_done") == 0, "cal_done not cleared by the relock")
    t0 = h.now
    cyc = await h.wait_cal_done(60)
    check(cyc is not None, "no cal_done after the ratio change")
    dut._log.info("relock at N=4: %.2f us, band %d (was %d)", (h.now - t0) * 1e-6, h.band, band7)
    check(h.sig("lost_lock") == 0, "lost_lock set by a commanded relock")
    check_trims(h, h.op)
    await check_locked_run(h, 4, params)


# ---- loss of lock ---------------------------------------------------------------------------------
async def wait_lost(h, max_us):
    n = int(max_us * 1e6 / h.T)
    return await h.run(until=lambda x: x.sig("lost_lock") == 1, max_cycles=n)


@cocotb.test()
async def loss_ref_stopped(dut):
    """Locked at N = 7, the reference stops for 3 us. The reference monitor, on fb, must find it
    absent within MISS + 5 = 21 fb edges of the last reference edge (and not before its count
    of 16) and then, with no reference edge: ref_lost high, locked low, hold high (the loop
    held at the preset), so that vctrl ends the gap within 10 mV of the hold voltage (without
    the monitor it ran to 1.311 V against 0.947 V). When the reference returns: ref_lost falls, the
    sequence restarts within 4 reference cycles, lost_lock and REFMON's ref_lost are set,
    LOSSES counts 1, and the loop relocks and recalibrates; the flags stay until cleared."""
    h, op, params, _ = await cold_start(dut, "tt", seed=18)
    v_locked = h.sim.vctrl
    losses0 = await h.read(A_LOSSES)
    t_stop = h.next_rise                 # the first reference edge that does not come
    h.gap_trace = []
    h.fb_log = []
    await h.stop_ref(3_000_000)
    await h.cycle()                      # the gap, then the first edge after it
    tr = h.gap_trace
    check(tr, "no gap was simulated")
    lost_at = next((t for t, hold, rl, lk, v in tr if rl), None)
    check(lost_at is not None, "ref_lost never rose while the reference was stopped")
    # fb edges from the last reference edge (its falling edge, T/2 before t_stop, changed the
    # monitor's Gray count last) to the slice in which ref_lost was seen
    t_last = t_stop - h.T // 2
    n_fb = sum(1 for t in h.fb_log if t_last < t <= lost_at)
    check(n_fb <= 21, f"ref_lost {n_fb} fb edges after the last reference edge, bound 21")
    check(n_fb >= 16, f"ref_lost after {n_fb} fb edges, before the monitor's count of 16")
    after = [(hold, lk) for t, hold, rl, lk, v in tr if t >= lost_at]
    check(all(hold == 1 and lk == 0 for hold, lk in after),
          "hold low or locked high while ref_lost was set")
    v_end = tr[-1][4]
    check(abs(v_end - params.hold_v) < 0.010,
          f"vctrl {v_end:.3f} V at the end of the gap, hold voltage {params.hold_v:.3f} V "
          f"(locked at {v_locked:.3f} V)")
    v_peak = max(v for t, hold, rl, lk, v in tr)
    dut._log.info("reference stopped: ref_lost %.1f ns (%d fb edges) after the last edge, "
                  "vctrl at most %.3f V before the hold, %.3f V at the end of the gap (hold "
                  "%.3f V, locked %.3f V)", (lost_at - t_last) / 1e3, n_fb, v_peak, v_end,
                  params.hold_v, v_locked)
    h.fb_log = None
    seen, cyc = await run_states(h, 3, stop=lambda x: x.state() == S_PRESET)
    check(h.state() == S_PRESET, f"no restart within 4 cycles of the return (states {seen})")
    await h.run(5)
    check(h.sig("ref_lost") == 0, "ref_lost still high 6 reference cycles after the return")
    check(h.sig("lost_lock") == 1, "lost_lock not set by the reference loss")
    refmon = await h.read(A_REFMON)
    check(refmon == 0x01, f"REFMON {refmon:#04x} after the loss, expected 0x01")
    losses = await h.read(A_LOSSES)
    check(losses == losses0 + 1, f"LOSSES {losses}, was {losses0}: one loss expected")
    cyc = await h.wait_cal_done(60)
    check(cyc is not None, "no relock and calibration after the loss")
    check(h.sig("lost_lock") == 1, "lost_lock did not stay set")
    await check_locked_run(h, 7, params)
    await h.write(A_REFMON, 0x01)
    refmon = await h.read(A_REFMON)
    check(refmon == 0x00, f"REFMON {refmon:#04x} after writing 1 to clear")
    # STATUS is read-only but for lost_lock's write-1-to-clear: a write of every other bit
    # (0xfd) changes nothing, a write of bit 1 clears lost_lock alone
    await h.write(A_STATUS, 0xFD)
    want = h.status_now()
    st = await h.read(A_STATUS)
    check(h.sig("lost_lock") == 1 and st == want,
          f"after writing 0xfd: STATUS {st:#04x}, expected {want:#04x} with lost_lock still set "
          f"(lost_lock {h.sig('lost_lock')})")
    await h.write(A_STATUS, 0x02)
    want = h.status_now()
    st = await h.read(A_STATUS)
    check(st & 0x02 == 0 and h.sig("lost_lock") == 0,
          f"lost_lock not cleared by writing 1 (STATUS {st:#04x})")
    check(st == want, f"STATUS {st:#04x} after the clear, expected {want:#04x}")
    check(st & 0x05 == 0x05, f"STATUS {st:#04x}: locked and cal_done expected")


@cocotb.test()
async def loss_frequency_step(dut):
    """Locked at N = 7 on 100 MHz, the reference steps to 80 MHz: loss of lock, a new band
    search and lock at 560 MHz."""
    h, op, params, _ = await cold_start(dut, "tt", seed=19)
    band0 = h.band
    h.set_period(80e6)
    h.op = OutPath(seed=20, f_mhz=560.0)
    cyc = await wait_lost(h, 5.0)
    check(cyc is not None, "no lost_lock within 5 us of the frequency step")
    dut._log.info("lost_lock %d cycles after the step", cyc)
    cyc = await h.wait_cal_done(70)
    check(cyc is not None, "no relock after the frequency step")
    ok, _ = expected_bands(params, 7, f_ref=80e6)
    dut._log.info("relocked at 80 MHz: band %d (was %d), expected %s", h.band, band0, ok)
    await check_locked_run(h, 7, params, f_ref=80e6)


# ---- registers ------------------------------------------------------------------------------------
@cocotb.test()
async def registers(dut):
    """Reset values, writes and read-back of every register, the overrides and icp."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    pt = pump_table()
    errs = []

    async def expect(addr, want, what):
        got = await h.read(addr)
        if got != want:
            errs.append(f"{what}: read {got:#04x} at {addr:#x}, expected {want:#04x}")

    await expect(A_CTRL, 0x13, "CTRL reset")
    await expect(A_BAND, 0x44, "BAND reset (override 4, band 4 before the search)")
    for n in range(4, 8):
        await expect(A_PUMP4 + n - 4, pt[n], f"PUMP{n} reset")
    for a, nm in ((A_IXT, "IXT"), (A_QXT, "QXT"), (A_QDT, "QDT")):
        await expect(a, 32, f"{nm} reset")
    await expect(A_SETTLE, 8, "SETTLE reset")
    await expect(A_CALRES, 0, "CALRES reset")
    await expect(A_CMD, 0, "CMD reads 0")
    for a, nm in ((A_LOCKS, "LOCKS"), (A_LOSSES, "LOSSES"), (A_REFMON, "REFMON")):
        await expect(a, 0, f"{nm} reset")
    if h.sig("icp") != pt[7]:
        errs.append(f"icp {h.sig('icp')} at reset, pump code for N=7 is {pt[7]}")
    # pump table
    codes = {4: 5, 5: 9, 6: 12, 7: 15}
    for n, c in codes.items():
        await h.write(A_PUMP4 + n - 4, 0xF0 | c)
    for n, c in codes.items():
        await expect(A_PUMP4 + n - 4, c, f"PUMP{n} written")
    for r in range(4):
        await h.write(A_CTRL, 0x10 | r)
        await h.run(1)
        if h.sig("ratio") != r or h.sig("icp") != codes[4 + r]:
            errs.append(f"ratio {r}: outputs ratio {h.sig('ratio')} icp {h.sig('icp')}")
        await expect(A_CTRL, 0x10 | r, f"CTRL ratio {r}")
    # band override
    await h.write(A_BAND, 0x05)
    await h.write(A_CTRL, 0x14 | 3)
    await h.run(1)
    if h.sig("band") != 5:
        errs.append(f"band override: band output {h.sig('band')}, not 5")
    await expect(A_BAND, 0x55, "BAND with override 5")
    # trim override
    for a, v in ((A_IXT, 10), (A_QXT, 50), (A_QDT, 63)):
        await h.write(a, 0xC0 | v)
    await h.write(A_CTRL, 0x1C | 3)
    await h.run(1)
    if (h.sig("ixt"), h.sig("qxt"), h.sig("qdt")) != (10, 50, 63):
        errs.append(f"trim override: trims {(h.sig('ixt'), h.sig('qxt'), h.sig('qdt'))}")
    for a, v, nm in ((A_IXT, 10, "IXT"), (A_QXT, 50, "QXT"), (A_QDT, 63, "QDT")):
        await expect(a, v, f"{nm} override read-back")
    await expect(A_CTRL, 0x1F, "CTRL with both overrides")
    # CTRL's bits 7:5 hold nothing (the commands are in CMD), and read-only registers
    await h.write(A_CTRL, 0xFF)
    await expect(A_CTRL, 0x1F, "CTRL after writing bits 7:5 (they read 0)")
    await h.write(A_SETTLE, 0x2A)
    await expect(A_SETTLE, 0x2A, "SETTLE written")
    await h.write(A_CALRES, 0xFF)
    await expect(A_CALRES, 0x00, "CALRES is read-only")
    for a, nm in ((A_LOCKS, "LOCKS"), (A_LOSSES, "LOSSES"), (A_REFMON, "REFMON")):
        await h.write(a, 0xFF)
        await expect(a, 0x00, f"{nm} after a write of 0xff (counts cleared, no flag set)")
    await h.write(A_CMD, 0xFC)
    await expect(A_CMD, 0x00, "CMD after writing its unused bits")
    # STATUS: each bit as the status outputs and the sequencer's state give it, before and
    # after writes of ones: here locked, lost_lock, cal_done, cal_fail and lock_fail are 0
    # (a written 1 that stuck would show), and only lost_lock is writable (1 clears it)
    for wv in (None, 0xFF, 0xFD, 0x00):
        if wv is not None:
            await h.write(A_STATUS, wv)
        want = h.status_now()
        if want & 0x8F:
            errs.append(f"premise: status bits {want:#04x} not all clear in this case")
        got = await h.read(A_STATUS)
        if got != want:
            errs.append(f"STATUS read {got:#04x} after writing "
                        f"{'nothing' if wv is None else hex(wv)}, the status is {want:#04x}")
    # with trims overridden the sequence runs to RUN without calibrating
    await h.write(A_CTRL, 0x1B)        # band search again, trims overridden
    await h.write(A_CMD, CMD_RELOCK)
    cyc = await h.run(until=lambda x: x.state() == S_RUN, max_cycles=4000)
    if cyc is None:
        errs.append("trim override: the sequence did not reach RUN")
    if h.sig("det_en") != 0 or h.sig("cal_done") != 0:
        errs.append("trim override: calibration ran")
    check(not errs, "; ".join(errs))


# ---- calibration -------------------------------------------------------------------------------
async def recalibrate(h, op, max_us=40):
    h.op = op
    await h.write(A_CMD, CMD_CAL)
    cyc = await h.run(until=lambda x: x.state() == S_CAL, max_cycles=10)
    check(cyc is not None, "cal_start did not start a calibration")
    t0 = h.now
    cyc = await h.wait_cal_done(max_us)
    check(cyc is not None, "calibration did not finish")
    return (h.now - t0) * 1e-6


@cocotb.test()
async def calibration_offsets(dut):
    """Calibration under seeded errors and large detector offsets (2-3 % and 3 degrees, which
    the chop must cancel): every trim within one code of the best code."""
    h, op, params, _ = await cold_start(dut, "tt", seed=21)
    check_trims(h, op)
    cases = [
        OutPath(seed=22, f_mhz=700.0, off={"duty_i": 2.5, "duty_q": -2.0, "quad": 3.0}),
        OutPath(seed=23, f_mhz=700.0, off={"duty_i": -3.0, "duty_q": 2.2, "quad": -2.6}),
        # errors of 26, 24 and 29 codes, most of the trims' half range (32 codes)
        OutPath(seed=24, f_mhz=700.0, err={"duty_i": -26 * SD700, "duty_q": 24 * SD700,
                                           "quad": 29 * SQ700}),
    ]
    for op2 in cases:
        t = await recalibrate(h, op2)
        got = check_trims(h, op2)
        dut._log.info("calibration %.2f us: trims %s, best %s", t, got,
                      {n: op2.best_code(n) for n in got})
        check(h.sig("cal_fail") == 0, "cal_fail set on a calibration in range")


@cocotb.test()
async def calibration_fails(dut):
    """Errors past the trim range (I duty +10 %, 48 codes; spacing -42 codes, -13.9 degrees):
    cal_fail, the failing trims at their best codes (the range ends), the other trim
    calibrated."""
    h, op, params, _ = await cold_start(dut, "tt", seed=25)
    op2 = OutPath(seed=26, f_mhz=700.0, err={"duty_i": 10.0, "quad": -42 * SQ700})
    check(not op2.in_range("duty_i") and not op2.in_range("quad") and op2.in_range("duty_q"),
          "premise: duty_i and quad out of range, duty_q in range")
    await recalibrate(h, op2)
    check(h.sig("cal_fail") == 1, "cal_fail not set")
    res = await h.read(A_CALRES)
    check(res & 0x07 == 0x05, f"CALRES {res:#04x}: expected ixt and qdt out of range")
    st = await h.read(A_STATUS)
    check(st & 0x08, f"STATUS {st:#04x}: cal_fail bit not set")
    ixt, qxt, qdt = trims(h)
    check(ixt == op2.best_code("duty_i") == 0, f"ixt {ixt}, best {op2.best_code('duty_i')}")
    check(qdt == op2.best_code("quad") == 63, f"qdt {qdt}, best {op2.best_code('quad')}")
    check(abs(qxt - op2.best_code("duty_q")) <= 1, f"qxt {qxt}, best {op2.best_code('duty_q')}")
    check(h.sig("locked") == 1 and h.state() == S_RUN, "not locked in RUN after the failure")


# ---- reset in the middle ----------------------------------------------------------------------------
RESET_VALUES = {"en": 0, "hold": 1, "band": 4, "ratio": 3, "ixt": 32, "qxt": 32, "qdt": 32,
                "det_en": 0, "det_chop": 0, "cmp_clk": 0, "locked": 0, "lost_lock": 0,
                "lock_fail": 0, "cal_done": 0, "cal_fail": 0, "prdata": 0, "ref_lost": 0}


@cocotb.test()
async def reset_mid_sequence(dut):
    """Reset during the band search and again during the calibration: every output back at
    its reset value, and a full cold start follows each release."""
    params = load_params("tt")
    op = OutPath(seed=27, f_mhz=700.0)
    h = Harness(dut, params, op)
    await h.start()
    for where, st in (("band search", 2), ("calibration", S_CAL)):
        cyc = await h.run(until=lambda x, s=st: x.state() == s, max_cycles=6000)
        check(cyc is not None, f"state {st} not reached")
        await h.run(150)
        check(h.state() == st, f"left state {st} too early")
        h.dut.rst_n.value = 0
        await h.run(2)
        bad = {k: h.sig(k) for k, v in RESET_VALUES.items() if h.sig(k) != v}
        check(not bad, f"reset during the {where}: outputs not at reset values: {bad}")
        h.dut.rst_n.value = 1
        h.t_release = h.now
        cyc = await h.wait_cal_done(60)
        check(cyc is not None, f"no cal_done after the reset during the {where}")
        dut._log.info("after the reset during the %s: cal_done %.2f us after release",
                      where, h.us_since_release())
        check_trims(h, op)
        await check_locked_run(h, 7, params)
        await h.reset(3)


# ---- the same search in Python (qclk_model/quad_search.py, bench quad's) -------------------------
def split_zero_trials(trace):
    """The logic's calibration trace without its range-check trials at code 0 (a search that
    read "too high" at every step tries code 0 itself): such an entry follows a trial at code
    1 with the same chop and differs from it only in that trim, now 0. Returns (the rest, the
    code-0 trials)."""
    rest, extra = [], []
    for i, codes in enumerate(trace):
        prev = trace[i - 1] if i else None
        diff = [j for j in range(3) if prev is not None and prev[j] != codes[j]]
        if prev is not None and codes[3] == prev[3] and len(diff) == 1 and \
                prev[diff[0]] == 1 and codes[diff[0]] == 0:
            extra.append(codes)
        else:
            rest.append(codes)
    return rest, extra


@cocotb.test()
async def search_matches_quad_search(dut):
    """qclk_cal against quad_search.run on the same decisions (settled detectors): the codes
    applied before each decision, the final codes and the fail flag must agree. Both try code
    0 itself where a search reads "too high" at every step, so the two traces have the same
    length. One known difference is allowed for: the trims not yet searched sit at 32 in
    quad_search but keep their codes in qclk_cal until their search begins, so each entry is
    compared on the trim under search (quad_search's state at that entry), the trims already
    done and det_chop."""
    from harness import ROOT
    path = ROOT / "qclk_model" / "quad_search.py"
    check(path.is_file(), "qclk_model/quad_search.py is not there")
    from qclk_model import quad_search
    params = load_params("tt")
    cases = [OutPath(seed=31, f_mhz=700.0, tau_s=1e-12),
             OutPath(seed=32, f_mhz=700.0, tau_s=1e-12,
                     err={"duty_i": -48 * SD700, "duty_q": 6 * SD700,
                          "quad": 42 * SQ700})]
    h = None
    for op in cases:
        if h is None:
            h = Harness(dut, params, op)
            await h.start()
            h.cal_trace = []
            cyc = await h.wait_cal_done(60)
        else:
            h.cal_trace = []
            await recalibrate(h, op)
            cyc = 1
        check(cyc is not None, "no cal_done")

        def decide(ixt, qxt, qdt, chop, op=op):
            return (op.settled_decision("duty_i", ixt, chop),
                    op.settled_decision("duty_q", qxt, chop),
                    op.settled_decision("quad", qdt, chop))
        st, trace = quad_search.run(decide)
        py = [c for c, _ in trace]
        rtl = list(h.cal_trace)
        # quad_search's state before each decision: which trim is under search
        states, s = [], quad_search.start()
        for _, dec in trace:
            states.append(s)
            s = quad_search.step(s, *dec)
        extra = [st for st in states if st.zero_check]

        def seen(seq):
            # each entry: the trim under search, those before it, and det_chop
            return [tuple(c[:st.trim + 1]) + (c[3],) for c, st in zip(seq, states)]
        check(len(rtl) == len(py) and seen(rtl) == seen(py),
              f"code sequences differ: logic {seen(rtl)} python {seen(py)}")
        final_rtl = trims(h)
        check(final_rtl[:3] == st.codes()[:3], f"final codes: logic {final_rtl[:3]}, "
                                               f"python {st.codes()[:3]}")
        check(h.sig("cal_fail") == int(st.fail), f"fail: logic {h.sig('cal_fail')}, "
                                                 f"python {st.fail}")
        dut._log.info("quad_search agrees: %d decisions, %d of them code-0 range checks, "
                      "final %s, fail %s", len(py), len(extra), final_rtl[:3], st.fail)


# ---- comparator clock and settle count --------------------------------------------------------
@cocotb.test()
async def settle_and_cmp_clock(dut):
    """cmp_clk runs at the reference / 8 during calibration only; with SETTLE = 12 a
    calibration takes 3 x 2 x 6 decisions x 12 x 8 cycles (34.56 us at 100 MHz) and still
    trims every trim to within one code of its best."""
    h, op, params, _ = await cold_start(dut, "tt", seed=41)
    h.cmp_rises = []
    await h.run(200)
    check(not h.cmp_rises, "cmp_clk runs outside calibration")
    await h.write(A_SETTLE, 12)
    op2 = OutPath(seed=42, f_mhz=700.0)
    t_cal = await recalibrate(h, op2, max_us=50)
    periods = {b - a for a, b in zip(h.cmp_rises, h.cmp_rises[1:])}
    check(periods == {8 * h.T}, f"cmp_clk periods {sorted(periods)} ps, not {8 * h.T}")
    want = 3 * 2 * 6 * 12 * 8 * h.T * 1e-6
    want += len(split_zero_trials(h.cal_trace)[1]) * 12 * 8 * h.T * 1e-6
    check(abs(t_cal - want) < 0.05, f"calibration took {t_cal:.3f} us, expected {want:.3f} us")
    check_trims(h, op2)
    dut._log.info("settle 12: calibration %.3f us, cmp_clk period %d ps", t_cal, 8 * h.T)


# ---- loss of lock during calibration -------------------------------------------------------------
@cocotb.test()
async def loss_during_calibration(dut):
    """The reference stops in the middle of the calibration: the calibration is aborted (the
    trim under search back to its code before the search), lost_lock is set, and the whole
    sequence relocks and calibrates again."""
    h, op, params, _ = await cold_start(dut, "tt", seed=43)
    before = trims(h)
    await h.write(A_CMD, CMD_CAL)                   # calibrate again
    cyc = await h.run(until=lambda x: x.state() == S_CAL, max_cycles=10)
    check(cyc is not None, "no calibration started")
    await h.run(300)                                # into the ixt search
    check(h.sig("det_en") == 1, "calibration not running")
    await h.stop_ref(3_000_000)
    cyc = await wait_lost(h, 2.0)
    check(cyc is not None, "no lost_lock after the reference returned")
    await h.run(3)
    check(h.state() == S_PRESET, f"state {h.state()}, not PRESET, after the loss")
    check(h.sig("det_en") == 0 and h.sig("cmp_clk") == 0 and h.sig("det_chop") == 0,
          "detectors, comparator clock or chop still on after the abort")
    check(trims(h) == before, f"trims {trims(h)} after the abort, were {before}")
    cyc = await h.wait_cal_done(60)
    check(cyc is not None, "no relock and calibration after the loss")
    check_trims(h, op)
    await check_locked_run(h, 7, params)


# ---- helpers of the cases below -------------------------------------------------------------
async def run_states(h, n, stop=None):
    """Run up to n cycles, recording each state entered; stop(h) ends the run early. Returns
    (the states entered in order, the cycles run)."""
    seen, prev = [], h.state()
    for k in range(n):
        await h.cycle()
        st = h.state()
        if st != prev:
            seen.append(st)
            prev = st
        if stop is not None and stop(h):
            return seen, k + 1
    return seen, n


async def to_run_trims_held(h, ratio=3, max_cycles=3000):
    """From reset: trims held by the registers (trim_ovr, so no calibration), the sequence on
    to RUN with the loop locked."""
    await h.write(A_CTRL, 0x18 | ratio)
    cyc = await h.run(until=lambda x: x.state() == S_RUN and x.sig("locked") == 1,
                      max_cycles=max_cycles)
    check(cyc is not None, f"not locked in RUN within {max_cycles} cycles (state {h.state()})")


def johnson_valid(v, bits=6):
    """A state of the 6-bit Johnson counter's count: at most one change between adjacent bits."""
    b = [(v >> i) & 1 for i in range(bits)]
    return sum(b[i] != b[i + 1] for i in range(bits - 1)) <= 1


# ---- the fb counter's upset -----------------------------------------------------------------
@cocotb.test()
async def counter_upset_recovers(dut):
    """Locked in RUN, the fb-domain Johnson counter is forced into a state outside its count
    (000010, on one of the five other cycles of a plain Johnson counter, which only reset
    leaves): it must be back in its count within 19 fb edges, and the sequence locked in RUN
    again (through a loss and a relock, if the jump in the count drops lock)."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await to_run_trims_held(h)
    dut.u_lockdet.jc.value = 0b000010
    # fb runs at 100 MHz at lock: 19 edges within 20 reference cycles
    await h.run(20)
    jc = int(dut.u_lockdet.jc.value)
    check(johnson_valid(jc), f"counter still outside its count 20 cycles after the upset: "
                             f"{jc:06b}")
    # the lock detector judges the window the jump fell in, at most 32 cycles on
    seen, _ = await run_states(h, 3 * 32)
    seen2, cyc = await run_states(h, 4000, stop=lambda x: x.state() == S_RUN
                                  and x.sig("locked") == 1)
    seen += seen2
    cyc += 3 * 32
    check(h.state() == S_RUN and h.sig("locked") == 1,
          f"not locked in RUN 4000 cycles after the upset (states {seen}, now {h.state()})")
    seen3, _ = await run_states(h, 10 * 32)
    check(not seen3 and h.sig("locked") == 1, f"lock not held after the recovery ({seen3})")
    dut._log.info("upset: counter %s after 20 cycles, locked in RUN %d cycles after that "
                  "(states passed %s, lost_lock %d)", f"{jc:06b}", cyc, seen, h.sig("lost_lock"))


# ---- outputs to the analog core straight from flops ------------------------------------------
@cocotb.test()
async def outputs_from_flops(dut):
    """en, hold, det_en, det_chop and cmp_clk switch the analog core's state, and band, ratio
    and icp are the loop's codes: in the logic synthesised (Yosys, flattened, generic cells),
    every bit of each, and of the status pin ref_lost, comes from a flop's Q with no gate
    between (a decode of the state could glitch, e.g. en low on LOCK -> CAL)."""
    import netcheck
    from simrun import ROOT, RTL, TOP, sources
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "netcheck"
    net = netcheck.synth_json(sources(), work, TOP, includes=[RTL])
    ports = ["en", "hold", "det_en", "det_chop", "cmp_clk", "band", "ratio", "icp", "ref_lost"]
    drv = netcheck.port_drivers(net, TOP, ports)
    bad = {p: d for p, d in drv.items()
           if not all(netcheck.is_flop(t) and pin == "Q" for t, pin in d)}
    check(not bad, "outputs not driven by a flop: " + ", ".join(f"{p} by {d}"
                                                               for p, d in bad.items()))
    dut._log.info("flop-driven outputs: %s", ", ".join(f"{p} {d[0][0]}" for p, d in drv.items()))


# ---- a loop that never locks ------------------------------------------------------------------
@cocotb.test()
async def lock_never_gives_up(dut):
    """A 15 MHz reference at N = 7 wants 105 MHz, below band 0 at the pump's upper compliance:
    the loop never locks. After 3 attempts (the first and 2 retries) the sequencer gives up:
    state FAIL, lock_fail set (STATUS[7]), the ring parked (en low), hold high, detectors off,
    and it stays there. The relock command (with the reference back at 100 MHz) starts again,
    clears lock_fail and locks."""
    params = load_params("tt", f_ref=15e6)
    f_low = float(params.freq(0, params.vctrl_hi))
    check(f_low > 7 * 15e6, f"premise: band 0 reaches {f_low / 1e6:.1f} MHz at "
                            f"{params.vctrl_hi} V, not above 105 MHz")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    attempt = 2562                          # PRESET 128 + BAND 386 + LOCK_TO 2048 cycles
    seen, cyc = await run_states(h, 3 * attempt + 200, stop=lambda x: x.state() == S_FAIL)
    check(h.state() == S_FAIL, f"no FAIL within {3 * attempt + 200} cycles (states {seen})")
    check(seen.count(S_LOCK) == 3 and S_RUN not in seen and S_CAL not in seen,
          f"states {seen}: expected 3 attempts (PRESET, BAND, LOCK) and then FAIL")
    check(abs(cyc - 3 * attempt) <= 10, f"gave up after {cyc} cycles, expected about "
                                        f"{3 * attempt}")
    cyc_fail = cyc
    outs = {k: h.sig(k) for k in ("lock_fail", "en", "hold", "det_en", "locked", "cmp_clk")}
    check(outs == {"lock_fail": 1, "en": 0, "hold": 1, "det_en": 0, "locked": 0, "cmp_clk": 0},
          f"outputs in FAIL: {outs}")
    want = h.status_now()
    st = await h.read(A_STATUS)
    check(st == want and st & 0xF0 == 0x80 | (S_FAIL << 4),
          f"STATUS {st:#04x} in FAIL, expected lock_fail and state 6 ({want:#04x})")
    seen2, _ = await run_states(h, 300)
    check(not seen2 and h.sig("en") == 0, f"left FAIL by itself: {seen2}")
    # back to a reachable reference, then the relock command
    h.set_period(100e6)
    await h.write(A_CTRL, 0x18 | 3)
    await h.write(A_CMD, CMD_RELOCK)
    await h.run(1)                                  # the request flop acts one edge later
    check(h.state() == S_PRESET and h.sig("lock_fail") == 0,
          f"relock from FAIL: state {h.state()}, lock_fail {h.sig('lock_fail')}")
    cyc = await h.run(until=lambda x: x.state() == S_RUN and x.sig("locked") == 1,
                      max_cycles=3000)
    check(cyc is not None, "no lock after the relock command")
    ok, _ = expected_bands(params, 7, f_ref=100e6)
    check(h.band in ok, f"band {h.band} after the relock, expected one of {ok}")
    dut._log.info("gave up after %d cycles (states %s); relocked in %d cycles, band %d",
                  cyc_fail, seen, cyc, h.band)


# ---- the band state is bounded ---------------------------------------------------------------
@cocotb.test()
async def band_override_cleared(dut):
    """band_ovr set from reset, and cleared while the sequencer waits in BAND on the override:
    no search was started, so no band_done comes. BAND must end within its bound (512 cycles)
    as a failed attempt, and the next attempt's search finds the band and locks."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await h.write(A_CTRL, 0x1C | 3)                  # band_ovr, trim_ovr, auto_cal, N = 7
    cyc = await h.run(until=lambda x: x.state() == S_BAND, max_cycles=200)
    check(cyc is not None, "BAND not reached")
    await h.write(A_CTRL, 0x18 | 3)                  # band_ovr cleared, within the 16 cycles
    check(h.state() == S_BAND, f"premise: still in BAND after the write (state {h.state()})")
    seen, cyc = await run_states(h, 600, stop=lambda x: x.state() != S_BAND)
    check(h.state() != S_BAND, "still in BAND 600 cycles after band_ovr was cleared")
    check(h.state() == S_PRESET, f"BAND ended in state {h.state()}, not PRESET")
    cyc2 = await h.run(until=lambda x: x.state() == S_RUN and x.sig("locked") == 1,
                       max_cycles=3000)
    check(cyc2 is not None, "no lock after the band time-out")
    ok, _ = expected_bands(params, 7)
    check(h.band in ok, f"band {h.band} chosen, expected one of {ok}")
    dut._log.info("BAND left after %d cycles; locked %d cycles later in band %d", cyc, cyc2,
                  h.band)


# ---- the command register ----------------------------------------------------------------------
@cocotb.test()
async def command_register_keeps_ratio(dut):
    """Locked at N = 5: a write of CTRL's bits 7:5 with the same ratio is no command (before,
    bits 5 and 6 were cal_start and relock); CMD's cal_start calibrates with the ratio, the
    lock and CTRL untouched; CMD's relock restarts from PRESET with the ratio kept."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=53, f_mhz=500.0))
    await h.start()
    await to_run_trims_held(h, ratio=1)
    await h.write(A_CTRL, 0x10 | 1)                  # trims from the calibration again
    await h.write(A_CTRL, 0xF0 | 1)
    seen, _ = await run_states(h, 20)
    check(not seen and h.state() == S_RUN, f"a CTRL write of bits 7:5 moved the sequence: "
                                           f"states {seen}, now {h.state()}")
    await h.write(A_CMD, CMD_CAL)
    check(h.state() == S_RUN, f"state {h.state()} at the write's own edge: the request acts "
                              "one edge later")
    await h.run(1)
    check(h.state() == S_CAL, f"state {h.state()} after CMD cal_start, not CAL")
    seen, cyc = await run_states(h, 4000, stop=lambda x: x.sig("cal_done") == 1)
    check(h.sig("cal_done") == 1, f"calibration did not finish (states {seen})")
    check(seen == [S_RUN], f"states during the calibration: {seen}, expected CAL then RUN")
    check(h.sig("ratio") == 1 and h.sig("locked") == 1 and h.sig("lost_lock") == 0,
          f"ratio {h.sig('ratio')}, locked {h.sig('locked')}, lost_lock {h.sig('lost_lock')}")
    ctrl = await h.read(A_CTRL)
    check(ctrl == 0x11, f"CTRL {ctrl:#04x} after the calibration, expected 0x11")
    check_trims(h, h.op)
    await h.write(A_CMD, CMD_RELOCK)
    await h.run(1)
    check(h.state() == S_PRESET, f"state {h.state()} after CMD relock, not PRESET")
    check(h.sig("ratio") == 1, f"ratio {h.sig('ratio')} after the relock")
    cmd = await h.read(A_CMD)
    check(cmd == 0, f"CMD reads {cmd:#04x}")
    dut._log.info("calibration by CMD: %d cycles, ratio kept", cyc)


# ---- slips and the lock detector's leak ----------------------------------------------------
async def slip(h):
    """One extra pulse on the logic's fb input, T/4 after this falling edge."""
    h.fb_glitch(h.T // 4)


@cocotb.test()
async def slips_leak(dut):
    """Locked in RUN, single extra pulses on the logic's fb input (each a slip of one cycle as
    the lock detector counts): two slips 68 windows apart (21.8 us, more than the leak's 64
    windows) keep lock, and a third 68 windows later too; then two slips 8 windows apart
    (2.6 us) drop it."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await to_run_trims_held(h)
    await h.run(4 * 32)
    far = 68 * 32
    for k in range(3):
        await slip(h)
        await h.run(far)
        check(h.sig("locked") == 1 and h.sig("lost_lock") == 0,
              f"lock dropped after slip {k + 1}, each {far} cycles after the last "
              f"(accumulator {int(dut.u_lockdet.acc.value.to_signed())})")
    acc_far = int(dut.u_lockdet.acc.value.to_signed())
    await slip(h)
    await h.run(8 * 32)
    check(h.sig("locked") == 1, "lock dropped by a single slip after the leak")
    await slip(h)
    cyc = await h.run(until=lambda x: x.sig("lost_lock") == 1, max_cycles=2 * 32 + 8)
    check(cyc is not None, "two slips 8 windows apart did not drop lock")
    dut._log.info("slips %d cycles apart kept lock (accumulator %d after the leak); two 8 "
                  "windows apart dropped it %d cycles after the second", far, acc_far, cyc)


# ---- the calibration's range judged on the mean ------------------------------------------------
def search_codes(op, name):
    """The codes the chop-0 and chop-1 searches end at on settled decisions (the highest code
    whose decision reads "not too high"; the end code when the decision never flips), whether
    each ran out, and the rounded mean."""
    ends, out = [], []
    for chop in (0, 1):
        high = [op.settled_decision(name, c, chop) ^ chop for c in range(64)]   # "too high"
        if high[63] == 0:
            ends.append(63)
            out.append(True)
        elif high[0] == 1:
            ends.append(0)
            out.append(True)
        else:
            ends.append(max(c for c in range(64) if high[c] == 0))
            out.append(False)
    return ends, out, (ends[0] + ends[1] + 1) // 2


@cocotb.test()
async def cal_edge_mean(dut):
    """Trims near the ends of their range, with offsets that take one chop search past the end
    while the mean of the two lies inside: no cal_fail, each trim at the mean (I: balance at
    code 61.6, offset +4.5 codes; Q: at code 2.4, offset -4.5 codes). Then I's balance beyond
    the end (code 63.6) and the spacing's below it (code -0.6, offset +1 code: one search
    still in range, the mean at 0): cal_fail with those two trims' bits."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await to_run_trims_held(h)
    await h.write(A_CTRL, 0x10 | 3)                  # trims from the calibration
    s, q = SD700, SQ700
    inside = OutPath(f_mhz=700.0, err={"duty_i": -29.6 * s, "duty_q": 29.6 * s, "quad": 0.3 * q},
                     off={"duty_i": 4.5 * s, "duty_q": -4.5 * s, "quad": 0.2 * q})
    beyond = OutPath(f_mhz=700.0, err={"duty_i": -31.6 * s, "duty_q": 0.3 * s, "quad": 32.6 * q},
                     off={"duty_i": 0.5 * s, "duty_q": 0.2 * s, "quad": 1.0 * q})
    for op, want_fail, want_res in ((inside, 0, 0x0), (beyond, 1, 0x5)):
        exp = {n: search_codes(op, n) for n in ("duty_i", "duty_q", "quad")}
        await recalibrate(h, op)
        got = dict(zip(("duty_i", "duty_q", "quad"), trims(h)))
        res = await h.read(A_CALRES)
        dut._log.info("edge calibration: trims %s, searches %s, CALRES %#04x", got, exp, res)
        for n, (ends, out, mean) in exp.items():
            check(got[n] == mean, f"{n}: trim {got[n]}, the mean of the searches' codes {ends} "
                                  f"is {mean}")
        if op is inside:
            check(exp["duty_i"][1] == [False, True] and exp["duty_q"][1] == [False, True],
                  f"premise: one search of each duty trim runs out ({exp})")
        check(h.sig("cal_fail") == want_fail and res & 0x7 == want_res,
              f"cal_fail {h.sig('cal_fail')}, CALRES {res:#04x}: expected {want_fail} and "
              f"{want_res:#x}")


# ---- reset between clock edges ----------------------------------------------------------------
@cocotb.test()
async def reset_between_edges(dut):
    """rst_n falls 1.7 ns after a falling edge of clk, 3.3 ns before the next rising edge: 0.8 ns
    later, with no clock edge between, every output is at its reset value and the fb counter
    is clear (the reset is asynchronous). The release, 2.1 ns after a falling edge, acts
    through the reset synchroniser: the sequencer stays in OFF for the two rising edges after
    it, and the sequence then starts and locks."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await to_run_trims_held(h)
    await h._goto(h.now + 1700)
    dut.rst_n.value = 0
    await h._goto(h.now + 800)
    bad = {k: h.sig(k) for k, v in RESET_VALUES.items() if h.sig(k) != v}
    check(not bad, f"0.8 ns after rst_n fell between edges, outputs not at reset: {bad}")
    check(int(dut.u_lockdet.jc.value) == 0, "fb counter not cleared")
    await h.run(3)
    await h._goto(h.now + 2100)
    dut.rst_n.value = 1
    h.t_release = h.now
    sts = []
    for _ in range(3):
        await h.cycle()
        sts.append(h.state())
    check(sts[:2] == [S_OFF, S_OFF] and sts[2] in (S_OFF, S_PRESET),
          f"states after the release {sts}: OFF for two rising edges expected")
    await to_run_trims_held(h)


# ---- the bus: synchronous to the reference, requests from flops ----------------------------
# Q nets of the register block's flops (qclk_regs, as qclk_ctrl names them once flattened)
REGS_NETS = {"ratio_reg", "band_ovr", "band_val", "trim_ovr", "auto_cal", "ixt_val",
             "qxt_val", "qdt_val", "settle", "relock_req", "cal_req", "code_req", "lost_lock",
             "prdata"}
BUS_PINS = ["psel", "penable", "pwrite", "paddr", "pwdata"]


@cocotb.test()
async def bus_requests_from_flops(dut):
    """The bus is synchronous to the reference and its requests come from flops. In the logic
    synthesised (Yosys, flattened, generic cells) the bus pins reach through gates alone only
    the register block's flops (registers, request flops, sticky flags, counts and prdata),
    none of the sequencer's, the calibration's or another block's, and the request flops
    relock_req, cal_req and code_req are among them. In simulation the relock command acts one
    edge after the edge that ends the write: the sequencer is still in RUN at that edge and in
    PRESET at the next."""
    import netcheck
    from simrun import ROOT, RTL, TOP, sources
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "netbus"
    net = netcheck.synth_json(sources(), work, TOP, includes=[RTL])
    cone = netcheck.input_cone_flops(net, TOP, BUS_PINS)
    names = {n for ns in cone.values() for n in ns}
    bad = {c: ns for c, ns in cone.items()
           if not any(n in REGS_NETS or n.startswith("u_regs.") for n in ns)}
    check(not bad, "bus pins reach flops outside the register block through gates: "
          + ", ".join(f"{c} ({'/'.join(ns) or 'unnamed'})" for c, ns in bad.items()))
    need = {"relock_req", "cal_req", "code_req"}
    check(need <= names, f"premise: the request flops {sorted(need - names)} not in the bus "
                         f"pins' cone ({len(cone)} flops)")
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await to_run_trims_held(h)
    await h.write(A_CMD, CMD_RELOCK)
    at_write = h.state()
    await h.run(1)
    check(at_write == S_RUN and h.state() == S_PRESET,
          f"states {at_write} at the write's closing edge and {h.state()} one edge later: "
          f"RUN then PRESET expected")
    dut._log.info("bus pins reach %d flops, all of the register block", len(cone))


# ---- writes to a locked loop ---------------------------------------------------------------
async def expect_restart(h, what):
    """The write just made must restart the sequence one edge after its closing edge, without
    lost_lock; then the loop locks again in RUN."""
    at_write = h.state()
    await h.run(1)
    check(at_write in (S_LOCK, S_CAL, S_RUN) and h.state() == S_PRESET,
          f"{what}: states {at_write} at the write and {h.state()} one edge later, expected a "
          f"restart to PRESET")
    check(h.sig("lost_lock") == 0, f"{what}: lost_lock set by a restart that a write asked for")
    cyc = await h.run(until=lambda x: x.state() == S_RUN and x.sig("locked") == 1,
                      max_cycles=3000)
    check(cyc is not None, f"{what}: no lock within 3000 cycles of the restart "
                           f"(state {h.state()})")


async def expect_no_restart(h, what, n=64):
    seen, _ = await run_states(h, n)
    check(not seen and h.state() == S_RUN and h.sig("locked") == 1,
          f"{what}: the sequence moved ({seen}, now {h.state()}), locked {h.sig('locked')}")


@cocotb.test()
async def writes_to_locked_loop(dut):
    """Locked in RUN at N = 7 (trims held by the registers): no loop code (band, ratio, icp)
    ever changes at an edge before which hold was low, all through the case. Writes that leave
    the loop's codes alone don't move it: another ratio's pump entry (PUMP4), BAND while
    band_ovr is clear, the same pump code again. Writes that change them restart it (PRESET one
    edge after the write, no lost_lock) and the new code reaches the loop only while hold is
    high: another pump code for N = 7; band_ovr set (BAND holding the band in use); another
    BAND value while band_ovr is set; band_ovr cleared. Then trim_ovr set during a calibration
    aborts it: the detectors off and RUN one edge later, cal_done low, the trims from the
    registers."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=61, f_mhz=700.0))
    await h.start()
    await to_run_trims_held(h)
    pt = pump_table()
    band0 = h.sig("band")
    h.code_changes_unheld = []
    await h.write(A_PUMP4, (pt[4] + 1) % 16)
    await expect_no_restart(h, "PUMP4 written")
    await h.write(A_BAND, (band0 + 1) % 8)
    await expect_no_restart(h, "BAND written with band_ovr clear")
    await h.write(A_PUMP4 + 3, pt[7])
    await expect_no_restart(h, "PUMP7 written with its own code")
    await h.write(A_PUMP4 + 3, pt[7] + 1)
    check(h.sig("icp") == pt[7], f"icp {h.sig('icp')} at the write's edge, not {pt[7]}")
    await expect_restart(h, "PUMP7 written with another code")
    check(h.sig("icp") == pt[7] + 1, f"icp {h.sig('icp')} after the relock, not {pt[7] + 1}")
    await h.write(A_BAND, band0)
    await expect_no_restart(h, "BAND written with band_ovr clear")
    await h.write(A_CTRL, 0x1C | 3)                  # band_ovr set, trims held, N = 7
    await expect_restart(h, "band_ovr set")
    check(h.sig("band") == band0, f"band {h.sig('band')} under the override, not {band0}")
    other = band0 - 1 if band0 > 0 else band0 + 1
    await h.write(A_BAND, other)
    at_write = h.state()
    await h.run(1)
    check(at_write == S_RUN and h.state() == S_PRESET,
          f"BAND {other} written under band_ovr: states {at_write}, {h.state()}")
    await h.run(200)                                 # the override's band reaches the loop
    check(h.sig("band") == other, f"band {h.sig('band')} under the override, not {other}")
    await h.write(A_BAND, band0)
    cyc = await h.run(until=lambda x: x.state() == S_RUN and x.sig("locked") == 1,
                      max_cycles=9000)
    check(cyc is not None and h.sig("band") == band0,
          f"no lock in band {band0} after BAND was written back (state {h.state()}, band "
          f"{h.sig('band')})")
    await h.write(A_CTRL, 0x18 | 3)                  # band_ovr cleared: a new search
    await expect_restart(h, "band_ovr cleared")
    check(not h.code_changes_unheld, "loop codes changed with hold low: "
          + ", ".join(f"{b} -> {a} at {t} ps" for t, b, a in h.code_changes_unheld))
    # trim_ovr set during a calibration
    await h.write(A_CTRL, 0x10 | 3)                  # trims from the calibration
    await h.write(A_CMD, CMD_CAL)
    cyc = await h.run(until=lambda x: x.state() == S_CAL, max_cycles=10)
    check(cyc is not None, "no calibration started")
    await h.run(400)
    check(h.sig("det_en") == 1 and h.state() == S_CAL, "calibration not running")
    for a, v in ((A_IXT, 20), (A_QXT, 40), (A_QDT, 44)):
        await h.write(a, v)
    await h.write(A_CTRL, 0x18 | 3)                  # trim_ovr set
    at_write = h.state()
    await h.run(1)
    check(at_write == S_CAL and h.state() == S_RUN, f"trim_ovr set in CAL: states {at_write}, "
                                                     f"{h.state()}: RUN expected")
    await h.run(2)
    outs = {k: h.sig(k) for k in ("det_en", "cmp_clk", "cal_done", "det_chop", "locked")}
    check(outs == {"det_en": 0, "cmp_clk": 0, "cal_done": 0, "det_chop": 0, "locked": 1},
          f"after trim_ovr aborted the calibration: {outs}")
    check(trims(h) == (20, 40, 44), f"trims {trims(h)} under trim_ovr, not (20, 40, 44)")
    await expect_no_restart(h, "after the abort", n=200)
    dut._log.info("writes to the locked loop: band %d, restarts as expected, no code change "
                  "with hold low", band0)


# ---- a steady frequency error, and lock and loss counted ------------------------------------
async def run_counting(h, n):
    """Run n cycles; returns (rises, falls) of `locked` seen on the pin."""
    rises = falls = 0
    prev = h.sig("locked")
    for _ in range(n):
        await h.cycle()
        now = h.sig("locked")
        rises += int(now and not prev)
        falls += int(prev and not now)
        prev = now
    return rises, falls


@cocotb.test()
async def steady_error_flagged(dut):
    """Locked in RUN at N = 7 (trims held), the logic's fb input runs 0.1 % fast: an extra
    pulse every 1000 reference cycles (the loop itself stays locked: LoopSim's PFD does not see
    them). The lock detector (resolution 1/2048 = 0.049 %) must flag it within 1100 cycles of
    the first extra pulse (at its second slip), and lock and loss then cycle: over 12 000
    cycles LOCKS and LOSSES, cleared at the start, read the rises and falls of `locked` on the
    pin, at least 3 of each. Then the same with the fb input 0.1 % slow (a pulse dropped every
    1000 cycles), and an error of 0.0625 % (a pulse every 1600 cycles), flagged at its second
    slip too."""
    params = load_params("tt")
    h = Harness(dut, params, OutPath(seed=None))
    await h.start()
    await to_run_trims_held(h)
    for sign in (+1, -1):
        check(h.state() == S_RUN and h.sig("locked") == 1, f"premise: locked in RUN ({sign:+d})")
        await h.write(A_STATUS, 0x02)
        await h.write(A_LOCKS, 0)
        await h.write(A_LOSSES, 0)
        rises = falls = 0
        flagged = None
        for k in range(12):
            if sign > 0:
                h.fb_glitch(h.T // 4)
            else:
                h.fb_drop(0)
            r, f = await run_counting(h, 1000)
            rises += r
            falls += f
            if flagged is None and h.sig("lost_lock"):
                flagged = k
        locks = await h.read(A_LOCKS)
        losses = await h.read(A_LOSSES)
        dut._log.info("fb %+.1f %%: lost_lock after extra pulse %s, locked rose %d and fell %d "
                      "times; LOCKS %d, LOSSES %d (pulses dropped %d)", 0.1 * sign,
                      None if flagged is None else flagged + 1, rises, falls, locks, losses,
                      h.dropped_pulses)
        check(flagged == 1, f"fb {0.1 * sign:+.1f} %: lost_lock "
                            + ("never set" if flagged is None else
                               f"set in the 1000 cycles after pulse {flagged + 1}, not the 2nd"))
        check(locks == rises and losses == falls and rises >= 3 and falls >= 3,
              f"fb {0.1 * sign:+.1f} %: LOCKS {locks} and LOSSES {losses} against {rises} rises "
              f"and {falls} falls of locked (at least 3 of each expected)")
        # the error removed: the loop locks again
        cyc = await h.run(until=lambda x: x.state() == S_RUN and x.sig("locked") == 1,
                          max_cycles=4000)
        check(cyc is not None, f"no lock after the error was removed ({sign:+d})")
    # an error of 0.0625 % (a pulse every 1600 cycles, 50 windows), above the resolution: it
    # is flagged too, at its second slip
    await h.write(A_STATUS, 0x02)
    flagged = None
    for k in range(3):
        h.fb_glitch(h.T // 4)
        await h.run(1600)
        if flagged is None and h.sig("lost_lock"):
            flagged = k
    check(flagged == 1, "fb +0.0625 %: lost_lock "
                        + ("never set" if flagged is None else f"after pulse {flagged + 1}"))
