"""Harness of the logic bench: drives qclk_ctrl (cocotb on Verilator) with the reference, closes
its loop through qclk_model.sim.LoopSim and answers its comparators from qclk_model.outpath.

One coroutine steps the whole bench in time order, one reference cycle at a time:
- reference rising edge at t_k (integer picoseconds): clk = 1, then LoopSim.ref_edge(t_k)
  gives the feedback rising edges of [t_k, t_k + T); each is driven on fb (high for half the
  feedback period);
- reference falling edge at t_k + T/2: clk = 0; the logic's outputs (updated at the rising
  edge) are read, handed to LoopSim.set_codes (they act from the loop's next cycle on); the
  output path's detectors follow the trims and det_chop for one period (while det_en is low
  they sit at their disabled reading); when cmp_clk rose at this cycle's rising edge, the
  comparator decisions are driven on cmp_duty_i, cmp_duty_q, cmp_quad.
The bus (APB) is driven at falling edges. A stopped reference leaves a gap without clk edges:
the harness steps LoopSim through it in slices of a quarter of the reference period
(LoopSim.run_until), drives each slice's feedback edges on fb (the fb-domain logic runs on
them), and after each slice reads en, hold, band, ratio and icp again and hands them to LoopSim
(the logic's reference monitor sets hold with no reference edge). LoopSim's period T is set to
the bench's integer-picosecond period (and set again on a frequency step), since the bench's
edges must fall one T apart.
"""
import dataclasses
import heapq
import math
import pathlib
import re

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from qclk_model.outpath import OutPath
from qclk_model.params import LoopParams
from qclk_model.sim import LoopSim

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# sequencer states (STATUS[6:4])
S_OFF, S_PRESET, S_BAND, S_LOCK, S_CAL, S_RUN, S_FAIL = range(7)
# registers
A_CTRL, A_STATUS, A_BAND, A_PUMP4, A_PUMP5, A_PUMP6, A_PUMP7 = range(7)
A_IXT, A_QXT, A_QDT, A_SETTLE, A_CALRES, A_CMD = 7, 8, 9, 10, 11, 12
A_LOCKS, A_LOSSES, A_REFMON = 13, 14, 15
CMD_CAL, CMD_RELOCK = 0x01, 0x02     # CMD bits: calibrate now, restart the sequence
WB = 32          # band search window (reference cycles), as qclk_band


def pump_table():
    """Reset values of the pump table as rtl/qclk_pump_table.svh gives them (N = 4..7)."""
    text = (ROOT / "rtl" / "qclk_pump_table.svh").read_text()
    out = {}
    for n, v in re.findall(r"PUMP_CODE_N([4-7])\s*=\s*4'd(\d+)\s*;", text):
        out[int(n)] = int(v)
    if sorted(out) != [4, 5, 6, 7]:
        raise RuntimeError("rtl/qclk_pump_table.svh: PUMP_CODE_N4..N7 not all found")
    return out


def load_params(corner_or_path, f_ref=None):
    p = pathlib.Path(corner_or_path)
    if not p.suffix:
        p = CASES / f"params_{corner_or_path}.json"
    params = LoopParams.from_json(p)
    if f_ref is not None:
        params = dataclasses.replace(params, f_ref=float(f_ref))
    return params


def expected_bands(params, n, f_ref=None, slack=1.5):
    """Bands the search may choose by its rule: counts over WB reference cycles at the hold
    voltage nearest WB; every band within `slack` counts of the nearest is accepted (the
    count is an integer and the sampling of an edge next to a reference edge is ambiguous)."""
    f_ref = params.f_ref if f_ref is None else f_ref
    d = {b: abs(WB * float(params.freq(b, params.hold_v)) / n / f_ref - WB)
         for b in params.tuning}
    best = min(d.values())
    return sorted(b for b, x in d.items() if x <= best + slack), d


class Harness:
    def __init__(self, dut, params, outpath=None, vctrl0=None):
        self.dut = dut
        self.p = params
        self.T = int(round(1e12 / params.f_ref))   # reference period, ps
        self.sim = LoopSim(params, vctrl0=vctrl0)
        self.sim.T = self.T * 1e-12
        self.op = outpath if outpath is not None else OutPath(seed=None)
        self.now = 0                # ps, time of the last applied event
        self.next_rise = None
        self.fb_events = []         # heap of (t_ps, value)
        self.cmp_prev = 0
        self.det_on = False
        self.cycles = 0
        self.dropped_fb = 0
        self.last_edges = []
        self.cal_trace = []         # (ixt, qxt, qdt, det_chop) at each change while calibrating
        self.cmp_rises = []         # times (ps) of the reference edges that raised cmp_clk
        self.gap_trace = []         # (t_ps, hold, ref_lost, locked, vctrl) at each gap slice
        self.fb_skip = None         # fb_drop: the first fb pulse from this time (ps) is dropped
        self.fb_skip_fall = False
        self.dropped_pulses = 0
        self.fb_log = None          # a list: the times (ps) of the fb rising edges driven
        self.code_changes_unheld = []   # (t_ps, (band, ratio, icp) before, after) with hold low
        self.after_cycle = []       # functions called with no argument at the end of each cycle
        self.log = dut._log

    # ---- time ----------------------------------------------------------------------------------
    async def _goto(self, t):
        if t > self.now:
            await Timer(t - self.now, unit="ps")
            self.now = t

    async def _fb_until(self, t_end, inclusive):
        while self.fb_events and (self.fb_events[0][0] < t_end
                                  or (inclusive and self.fb_events[0][0] == t_end)):
            t, v = heapq.heappop(self.fb_events)
            if t < self.now:
                continue
            if v == 1 and self.fb_skip is not None and t >= self.fb_skip:
                # fb_drop: this pulse does not reach the logic (its falling edge neither)
                self.fb_skip = None
                self.fb_skip_fall = True
                self.dropped_pulses += 1
                continue
            if v == 0 and self.fb_skip_fall:
                self.fb_skip_fall = False
                continue
            await self._goto(t)
            self.dut.fb.value = v
            if v == 1 and self.fb_log is not None:
                self.fb_log.append(t)

    async def start(self, reset_cycles=4):
        """Time zero: every input at rest, reset asserted for a few cycles, then released."""
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.fb.value = 0
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        d.cmp_duty_i.value = 0
        d.cmp_duty_q.value = 0
        d.cmp_quad.value = 0
        await Timer(1, unit="ns")
        self.now = int(get_sim_time(unit="ps"))
        self.next_rise = self.now + self.T
        await self.run(reset_cycles)
        d.rst_n.value = 1
        self.t_release = self.now
        await self.run(2)           # the logic's reset synchroniser releases after 2 edges

    async def reset(self, cycles=3):
        """Assert rst_n for some cycles (from a falling edge) and release it."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.t_release = self.now
        await self.run(2)

    # ---- feedback edges, the codes, and a stopped reference --------------------------------------
    def _push_fb(self, edges, t_min):
        nd = self.sim.n_div
        f = self.sim.freq
        half = int(round(0.5e12 * nd / f)) if f > 0 else self.T // 2
        for x in edges:
            t = int(round(x * 1e12))
            if t < t_min:
                self.dropped_fb += 1
                continue
            heapq.heappush(self.fb_events, (t, 1))
            heapq.heappush(self.fb_events, (t + max(half, 1), 0))

    def _codes(self):
        d = self.dut
        self.en = int(d.en.value)
        self.hold = int(d.hold.value)
        self.band = int(d.band.value)
        self.ratio = int(d.ratio.value)
        self.icp = int(d.icp.value)
        self.sim.set_codes(self.en, self.hold, self.band, self.ratio, self.icp)

    async def _gap(self, t_rise):
        """The loop from the time LoopSim has reached to t_rise without a reference edge, in
        slices of T/4: each slice's fb edges are driven, then the codes are read again."""
        if self.sim.t is None:
            return
        step = max(self.T // 4, 1)
        t = int(round(self.sim.t * 1e12))
        while t < t_rise:
            t_next = min(t + step, t_rise)
            self._push_fb(self.sim.run_until(t_next * 1e-12), self.now)
            await self._fb_until(t_next, inclusive=False)
            await self._goto(t_next)
            self._codes()
            self.gap_trace.append((t_next, self.hold, self.sig("ref_lost"), self.sig("locked"),
                                   self.sim.vctrl))
            t = t_next

    # ---- one reference cycle -------------------------------------------------------------------
    async def cycle(self):
        d = self.dut
        t_rise = self.next_rise
        prev = (getattr(self, "hold", 1), getattr(self, "band", None),
                getattr(self, "ratio", None), getattr(self, "icp", None))
        if self.sim.t is not None and t_rise - int(round(self.sim.t * 1e12)) > 1:
            await self._gap(t_rise)
        await self._fb_until(t_rise, inclusive=False)
        await self._goto(t_rise)
        d.clk.value = 1
        edges = self.sim.ref_edge(t_rise * 1e-12)
        self.last_edges = list(edges)
        self._push_fb(edges, t_rise)
        await self._fb_until(t_rise, inclusive=True)
        t_fall = t_rise + self.T // 2
        await self._fb_until(t_fall, inclusive=False)
        await self._goto(t_fall)
        d.clk.value = 0
        await self._fb_until(t_fall, inclusive=True)
        # outputs as the rising edge left them
        self._codes()
        if prev[0] == 0 and prev[1:] != (self.band, self.ratio, self.icp):
            # a loop code changed at an edge before which hold was low
            self.code_changes_unheld.append((t_rise, prev[1:], (self.band, self.ratio,
                                                                 self.icp)))
        ixt, qxt, qdt = int(d.ixt.value), int(d.qxt.value), int(d.qdt.value)
        chop = int(d.det_chop.value)
        det_en = int(d.det_en.value)
        cmp_now = int(d.cmp_clk.value)
        if cmp_now and not self.cmp_prev:
            self.cmp_rises.append(t_rise)
            di, dq, dd = self.op.decisions()
            d.cmp_duty_i.value = di
            d.cmp_duty_q.value = dq
            d.cmp_quad.value = dd
        self.cmp_prev = cmp_now
        if det_en:
            codes = (ixt, qxt, qdt, chop)
            if int(d.u_cal.busy.value) and (not self.cal_trace or self.cal_trace[-1] != codes):
                self.cal_trace.append(codes)
            self.op.advance(self.T * 1e-12, ixt, qxt, qdt, chop)
        else:
            self.op.disable()
        self.cycles += 1
        self.next_rise = t_rise + self.T
        for f in self.after_cycle:
            f()

    async def run(self, n=1, until=None, max_cycles=None):
        """Run n cycles; or, with until (a function of the harness), up to max_cycles cycles
        until it holds. Returns the cycles run, or None when until never held."""
        if until is None:
            for _ in range(n):
                await self.cycle()
            return n
        for k in range(max_cycles):
            await self.cycle()
            if until(self):
                return k + 1
        return None

    # ---- disturbances of the logic's fb input ---------------------------------------------------
    def fb_glitch(self, at_ps, width_ps=500):
        """An extra pulse on the logic's fb input (not in the loop: LoopSim's PFD does not see
        it), from at_ps picoseconds after the current time: the fb counter counts one edge
        more, a slip as the lock detector sees it. At lock fb is low from about the falling
        edge of clk to the next rising edge, so a pulse T/4 after a falling edge is a whole
        pulse of its own."""
        t = self.now + int(at_ps)
        heapq.heappush(self.fb_events, (t, 1))
        heapq.heappush(self.fb_events, (t + int(width_ps), 0))

    def fb_drop(self, at_ps=0):
        """The first fb pulse from at_ps picoseconds after the current time on does not reach
        the logic's fb input (LoopSim's PFD still sees its edge): the fb counter counts one edge
        fewer, a slip of the other sign."""
        self.fb_skip = self.now + int(at_ps)

    # ---- reference disturbances ----------------------------------------------------------------
    async def stop_ref(self, ps):
        """No reference edge for ps picoseconds (from the current falling edge on)."""
        self.next_rise += int(ps)

    def set_period(self, f_ref):
        self.T = int(round(1e12 / f_ref))
        self.sim.T = self.T * 1e-12

    # ---- bus -------------------------------------------------------------------------------------
    async def write(self, addr, data):
        d = self.dut
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = 1
        d.paddr.value = addr
        d.pwdata.value = data
        await self.cycle()
        d.penable.value = 1
        await self.cycle()
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0

    async def read(self, addr):
        d = self.dut
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = addr
        await self.cycle()
        d.penable.value = 1
        await self.cycle()
        v = int(d.prdata.value)
        d.psel.value = 0
        d.penable.value = 0
        return v

    # ---- status ----------------------------------------------------------------------------------
    def sig(self, name):
        return int(getattr(self.dut, name).value)

    def state(self):
        return int(self.dut.u_seq.st.value) if hasattr(self.dut, "u_seq") else None

    def status_now(self):
        """STATUS as the register map defines it, from the status outputs and the sequencer's
        state now: what a read started at this point must return (a read captures at the
        rising edge that begins it, from the values the last edge left)."""
        return ((self.sig("lock_fail") << 7) | (self.state() << 4) | (self.sig("cal_fail") << 3)
                | (self.sig("cal_done") << 2) | (self.sig("lost_lock") << 1)
                | self.sig("locked"))

    def us_since_release(self):
        return (self.now - self.t_release) * 1e-6

    async def wait_cal_done(self, max_us=50.0):
        n = int(math.ceil(max_us * 1e6 / self.T))
        return await self.run(until=lambda h: h.sig("cal_done") == 1, max_cycles=n)

    async def wait_locked(self, max_us=50.0):
        n = int(math.ceil(max_us * 1e6 / self.T))
        return await self.run(until=lambda h: h.sig("locked") == 1, max_cycles=n)
