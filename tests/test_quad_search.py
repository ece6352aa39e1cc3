"""Tests of the calibration search (qclk_model/quad_search.py) against known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_model import quad_search as qs  # noqa: E402


def plant(x_i, x_q, x_d, off_i=0.0, off_q=0.0, off_d=0.0):
    """A linear output path: each trim's decision crosses at x (in codes), with a detector
    offset o (in codes) that keeps its sign under chop; the raw comparator reads
    [e + o > 0] at chop 0 and [-e + o > 0] at chop 1, with e = code - x."""
    def decide(ixt, qxt, qdt, chop):
        out = []
        for code, x, o in ((ixt, x_i, off_i), (qxt, x_q, off_q), (qdt, x_d, off_d)):
            e = code - x
            out.append(int((e + o) > 0) if chop == 0 else int((-e + o) > 0))
        return tuple(out)
    return decide


def test_finds_each_crossing_without_offset():
    state, trace = qs.run(plant(20.5, 40.5, 10.5))
    assert state.codes()[:3] == (20, 40, 10)
    assert not state.fail
    assert len(trace) == 36


def test_order_is_ixt_then_qxt_then_qdt_and_chop_0_before_1():
    _, trace = qs.run(plant(20.5, 40.5, 10.5))
    moving = []
    for (ixt, qxt, qdt, chop), _ in trace:
        moving.append(("ixt" if qxt == 32 and qdt == 32 and ixt != 20 else
                       "qxt" if qdt == 32 and ixt == 20 else "qdt", chop))
    assert [m[1] for m in moving[:12]] == [0] * 6 + [1] * 6
    assert trace[0][0] == (32, 32, 32, 0)
    assert trace[12][0][:3] == (20, 32, 32)      # qxt starts with ixt set
    assert trace[24][0][:3] == (20, 40, 32)      # qdt starts with both set


def test_offset_is_cancelled_by_the_mean():
    # an offset of +6 codes on every detector: chop 0 alone would land 6 codes low
    state, trace = qs.run(plant(30.5, 25.5, 44.5, 6, -6, 6))
    assert state.codes()[:3] == pytest.approx((30, 25, 44), abs=1)
    chop0_ixt = [c for c, _ in trace[:6]]
    assert min(abs(c[0] - 24) for c in chop0_ixt[-2:]) <= 1


def test_first_trial_is_mid_code_and_bits_go_msb_first():
    _, trace = qs.run(plant(0.5, 0.5, 0.5))
    assert [c[0] for c, _ in trace[:6]] == [32, 16, 8, 4, 2, 1]


def test_out_of_range_fails_high_and_low():
    state, _ = qs.run(plant(80, 30.5, 30.5))          # I never reaches its crossing
    assert state.fail and ("ixt", 0) in state.failed and state.codes()[0] == 63
    state, trace = qs.run(plant(30.5, -10, 30.5))     # Q's crossing below code 0
    assert state.fail and ("qxt", 1) in state.failed and state.codes()[1] == 0
    assert len(trace) == 38                           # a check at code 0 in each qxt search
    assert trace[18][0] == (30, 0, 32, 0)


def test_a_search_out_of_range_with_the_mean_inside_is_no_failure():
    # crossing at 58.5 with an offset of -8 codes: the chop-0 search reads "too low" up to 63
    # (58.5 + 8 = 66.5 lies beyond the range) and ends there, the chop-1 search finds 50; the
    # mean (63 + 50 + 1) // 2 = 57 lies inside, so the trim is set there and nothing fails
    state, _ = qs.run(plant(58.5, 30.5, 30.5, off_i=-8))
    assert ("ixt", 0) in state.failed and not state.fail and state.fail_trims == ()
    assert state.codes()[0] == 57
    # the same low: crossing at 4.5, offset +8: chop 0 runs out at 0, chop 1 finds 12, mean 6
    state, _ = qs.run(plant(30.5, 4.5, 30.5, off_q=8))
    assert ("qxt", 0) in state.failed and not state.fail and state.codes()[1] == 6
    # a mean at the end code after a search ran out is a failure, on that trim only
    state, _ = qs.run(plant(30.5, 30.5, 70.5, off_d=-2))
    assert state.fail and state.fail_trims == ("qdt",) and state.codes()[2] == 63


def test_a_crossing_just_above_code_0_is_no_failure():
    state, trace = qs.run(plant(0.5, 30.5, 30.5))
    assert not state.fail and state.codes()[0] == 0
    assert [c[0] for c, _ in trace[:7]] == [32, 16, 8, 4, 2, 1, 0]


def test_decision_polarity_matters():
    # a path whose decisions are inverted drives every code to the wrong end
    def inverted(ixt, qxt, qdt, chop):
        return tuple(1 - d for d in plant(20.5, 40.5, 10.5)(ixt, qxt, qdt, chop))
    state, _ = qs.run(inverted)
    assert state.codes()[:3] != (20, 40, 10)


def test_mean_code_rounds_halves_up():
    assert qs.mean_code(20, 21) == 21
    assert qs.mean_code(21, 20) == 21
    assert qs.mean_code(20, 24) == 22


def test_garbled_decisions_fail():
    s = qs.start()
    with pytest.raises(ValueError):
        qs.step(s, 2, 0, 0)
    state, _ = qs.run(plant(20.5, 40.5, 10.5))
    with pytest.raises(ValueError):
        qs.step(state, 0, 0, 0)


def test_bench_replays_the_codes_found_from_its_trace():
    import quad
    _, trace = qs.run(plant(20.5, 40.5, 10.5, 3, -2, 1))
    rows = [list(c) + list(d) + ["0", 1, "0"] for c, d in trace]
    found = quad.codes_found(rows)
    assert found["ixt", 0] == 17 and found["ixt", 1] == 23       # offset +3 codes each way
    assert found["qxt", 0] == 42 and found["qxt", 1] == 38
    assert found["qdt", 0] == 9 and found["qdt", 1] == 11


def test_a_trace_marks_the_unread_comparators_and_replays_the_same_codes():
    import quad
    _, trace = qs.run(plant(20.5, 40.5, 10.5, 3, -2, 1))
    rows = [list(c) + list(d) + ["0", 1, "0"] for c, d in trace]
    # the same trace with the comparators that each decision did not read marked unread
    state = qs.start()
    marked = []
    for r in rows:
        read = qs.READS[qs.TRIMS[state.trim]]
        marked.append(r[:4] + [r[4 + k] if k == read else quad.UNREAD for k in range(3)]
                      + r[7:])
        state = qs.step(state, *r[4:7])
    assert quad.codes_found(marked) == quad.codes_found(rows)
    assert quad.trace_decisions(["", "", "", "", "-", "1", "-"]) == (0, 1, 0)
    with pytest.raises(ValueError):
        quad.trace_decisions(["", "", "", "", "x", "1", "-"])
