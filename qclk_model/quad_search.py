"""The output calibration's search, as a pure function: comparator decisions in, next codes out.

This is the search that the logic's calibration (qclk_cal) makes, written out so that bench
`quad` can drive the transistor output path with it and the logic's bench can compare the two
decision by decision. It holds no timing: after every change of codes the caller waits until the
detectors have settled, clocks the comparators once and passes the three decisions in.

Codes and polarity (interfaces between the parts):
- Three trims, 6 bits each, 0..63, mid-code 32 at the start: ixt (I converter's crossing trim),
  qxt (Q converter's crossing trim), qdt (Q converter's delay trim). A higher ixt (qxt) raises
  I's (Q's) duty cycle; a higher qdt delays Q.
- Comparator decisions at det_chop = 0: cmp_duty_i = 1 when I's duty is above 50 %, cmp_duty_q
  likewise for Q, cmp_quad = 1 when the I-to-Q spacing is above 90 degrees (Q late). With
  det_chop = 1 the detectors' input signals are exchanged, so the decision is inverted apart from
  the offsets; the search inverts it back (d = cmp xor det_chop). Then in both chop states d = 1
  means "this trim's code is too high".

Steps (the order is fixed):
1. Search ixt with det_chop = 0, reading cmp_duty_i; then again with det_chop = 1. ixt is then
   set to the mean of the two codes found, rounded to nearest with halves rounded up:
   (c0 + c1 + 1) // 2. The chop-0 code sits where the detector's true error plus its offset
   crosses zero, the chop-1 code where the error minus the offset does; their mean cancels the
   detector's and comparator's offset to within a code step.
2. The same for qxt, reading cmp_duty_q (ixt stays at its result).
3. The same for qdt, reading cmp_quad (ixt and qxt stay at their results).
Each search is a 6-step successive approximation from code 0: for bit 5 down to bit 0, the trial
code is the code so far with that bit set; the trial code is applied, the decision d read; if
d = 0 (the trial code is not too high) the bit is kept, else cleared. The code found is the code
so far after bit 0: the highest code whose decision read 0 (or 0 if none did). When every
decision read 1 (the code found is 0), one more decision is taken at code 0 itself, in the same
chop state: if it still reads 1, the search ran out of range low. A search whose six decisions
all read 0 ends at code 63 with the decision at 63 still 0: out of range high. An out-of-range
search (its decision never flipped) still gives its end code as the code found, and the trim is
set from the two codes found (the codes nearest balance that the range allows). A trim is out of
range, and the calibration's fail flag raised when it is done, only when one of its searches ran
out and the rounded mean of its two codes is the end code itself (0 or 63), as qclk_cal judges
it: a search that ran out counts at the end code, so the true mean lies at or beyond the mean
found, and the mean is what the trim sets (failed lists the (trim, chop) of each search that ran
out; fail_trims the trims out of range; results the code each search found).
In all, 36 decisions (3 trims x 2 chop states x 6 bits), plus one for each search that ends at
code 0; the other trims keep their codes while one is searched. The codes found sit on the low
side of each crossing (the highest code that reads "not too high"), so the result lies within
one code below the crossing of the mean.

API: start() gives the first state; state.codes() the codes (ixt, qxt, qdt, det_chop) to apply
before the next decision; step(state, cmp_duty_i, cmp_duty_q, cmp_quad) the next state; a state
with done = True holds the final codes (codes()) and fail. The functions never change a state in
place. This follows the logic's qclk_cal (rtl/qclk_cal.sv) step for step, its check at code 0
included; its timing (the settle count of comparator clocks) is not modelled here, nor is abort.

tests/test_cal_equivalence.py holds it equal to rtl/qclk_cal.sv over every decision sequence of
each search: the logic compiled with Verilator and run from reset (settle = 1), each trim through
every pair of its chop-0 and chop-1 searches' decision sequences (65 x 65) with the other trims'
searches held to each of two fixed sequences, 25350 whole calibrations, on the same trial codes in
the same order, det_chop at every decision, the final codes, fail and fail_bits (fail_trims here).
That test runs calibrations started with every trim at 32, as after reset. A calibration started
again without a reset (read from rtl/qclk_cal.sv, not run by that test) differs in the codes of
the trims not yet searched: qclk_cal leaves qxt and qdt at their codes of the last calibration
until their own searches begin (it sets a trim to 32 when its search begins), where this model
shows 32.
"""
from dataclasses import dataclass, replace

WIDTH = 6
MID = 1 << (WIDTH - 1)          # 32
TOP = (1 << WIDTH) - 1          # 63
TRIMS = ("ixt", "qxt", "qdt")   # the calibration's order
READS = {"ixt": 0, "qxt": 1, "qdt": 2}   # which decision each trim reads: duty_i, duty_q, quad


@dataclass(frozen=True)
class State:
    trims: tuple = (MID, MID, MID)   # ixt, qxt, qdt: current (or final) codes
    trim: int = 0                    # index into TRIMS of the trim being searched
    chop: int = 0                    # det_chop of this search
    bit: int = WIDTH - 1             # the bit being tried
    found: int = 0                   # the code so far in this search
    first: int = -1                  # the chop-0 code found for this trim (-1 before it)
    done: bool = False
    fail: bool = False
    zero_check: bool = False         # the extra decision at code 0 is due
    failed: tuple = ()               # (trim name, chop) of every search that ran out of range
    fail_trims: tuple = ()           # trims whose mean lies at an end after a search ran out
    results: tuple = ()              # (trim name, chop, code found) of every finished search

    def trial(self):
        return 0 if self.zero_check else self.found | (1 << self.bit)

    def codes(self):
        """(ixt, qxt, qdt, det_chop) to apply now."""
        trims = list(self.trims)
        if not self.done:
            trims[self.trim] = self.trial()
        return trims[0], trims[1], trims[2], (0 if self.done else self.chop)


def start():
    return State()


def mean_code(c0, c1):
    """Mean of two codes, rounded to nearest, halves up."""
    return (c0 + c1 + 1) // 2


def step(state, cmp_duty_i, cmp_duty_q, cmp_quad):
    """The state after one comparator clock: the three raw decisions (0 or 1) in."""
    if state.done:
        raise ValueError("the calibration is done: no more decisions")
    raw = (cmp_duty_i, cmp_duty_q, cmp_quad)
    for r in raw:
        if r not in (0, 1, True, False):
            raise ValueError(f"a decision is 0 or 1, not {r!r}")
    d = int(raw[READS[TRIMS[state.trim]]]) ^ state.chop
    name = TRIMS[state.trim]
    failed = state.failed
    if state.zero_check:
        found = 0
        if d:
            failed = failed + ((name, state.chop),)
    else:
        found = state.found if d else state.trial()
        if state.bit > 0:
            return replace(state, bit=state.bit - 1, found=found)
        if found == 0:
            return replace(state, found=0, zero_check=True)
        if found == TOP:
            failed = failed + ((name, state.chop),)
    # the search of this trim in this chop state is over
    results = state.results + ((name, state.chop, found),)
    if state.chop == 0:
        return replace(state, chop=1, bit=WIDTH - 1, found=0, zero_check=False, first=found,
                       failed=failed, results=results)
    trims = list(state.trims)
    mean = mean_code(state.first, found)
    trims[state.trim] = mean
    fail_trims = state.fail_trims
    if any(f[0] == name for f in failed) and mean in (0, TOP):
        fail_trims = fail_trims + (name,)
    if state.trim + 1 < len(TRIMS):
        return State(trims=tuple(trims), trim=state.trim + 1, failed=failed,
                     fail_trims=fail_trims, results=results)
    return State(trims=tuple(trims), trim=state.trim, done=True, fail=bool(fail_trims),
                 failed=failed, fail_trims=fail_trims, results=results)


def run(decide, state=None):
    """Run the whole search with decide(ixt, qxt, qdt, det_chop) -> (cmp_duty_i, cmp_duty_q,
    cmp_quad); returns the final state and the list of (codes, decisions) in order."""
    state = state or start()
    trace = []
    while not state.done:
        codes = state.codes()
        dec = decide(*codes)
        trace.append((codes, tuple(int(x) for x in dec)))
        state = step(state, *dec)
    return state, trace
