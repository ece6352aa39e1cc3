"""Tests of make det-check's own code (studies/det_check.py): the searches replayed from a decision
trace, the codes checked, where the IP's readings flip, its end code, bench quad's rule on the
check's readings and the threshold it uses."""
import json
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "studies"), os.path.join(ROOT, "benches")]
import det_check  # noqa: E402
import quad  # noqa: E402
from qclk_model import quad_search as qs  # noqa: E402
from qclk_meas.wave import MeasurementError  # noqa: E402


def plant_rows(balances=(20.5, 40.5, 10.5)):
    """A decision trace of a calibration whose trims balance at the codes given (chop-free)."""
    def decide(ixt, qxt, qdt, chop):
        return tuple(int(c > b) ^ chop for c, b in zip((ixt, qxt, qdt), balances))
    _, trace = qs.run(decide)
    return [list(c) + list(d) + ["0", "0", "0", 2, "settled", "0"] for c, d in trace]


def test_searches_from_a_trace_in_either_form():
    rows = plant_rows()
    s = quad.trace_searches(rows)
    assert sorted(s) == sorted(det_check.SEARCHES)
    assert s["ixt0"]["end"] == 20 and s["qxt1"]["end"] == 40 and s["qdt0"]["end"] == 10
    # qxt's searches run with ixt at its result, qdt's with both
    assert s["qxt0"]["codes"][0] == 20 and s["qdt1"]["codes"][:2] == (20, 40)
    assert len(s["ixt0"]["rows"]) == 6
    # the unread comparators marked as bench quad marks them: the same searches
    marked = []
    state = qs.start()
    for r in rows:
        read = qs.READS[qs.TRIMS[state.trim]]
        marked.append(r[:4] + [r[4 + k] if k == read else quad.UNREAD for k in range(3)] + r[7:])
        state = qs.step(state, *r[4:7])
    assert {k: v["end"] for k, v in quad.trace_searches(marked).items()} == \
        {k: v["end"] for k, v in s.items()}


def test_a_trace_cut_short_or_out_of_order_fails():
    rows = plant_rows()
    with pytest.raises(MeasurementError):
        quad.trace_searches(rows[:-1])
    bad = [list(r) for r in rows]
    bad[3][0] = 7
    with pytest.raises(MeasurementError):
        quad.trace_searches(bad)


def test_check_codes_within_range():
    assert det_check.check_codes(31) == [30, 31, 32]
    assert det_check.check_codes(0) == [0, 1]
    assert det_check.check_codes(63) == [62, 63]


def test_flip_code_between_and_beyond_the_codes():
    assert det_check.flip_code([30, 31, 32], [-6.0, 2.0, 10.0], 0.0) == pytest.approx(30.75)
    assert det_check.flip_code([30, 31, 32], [-6.0, 2.0, 10.0], 4.0) == pytest.approx(31.25)
    # beyond the window: on the line through the two nearest codes
    assert det_check.flip_code([30, 31, 32], [-20.0, -8.0, -4.0], 0.0) == pytest.approx(33.0)
    assert det_check.flip_code([30, 31, 32], [3.0, 7.0, 20.0], 0.0) == pytest.approx(29.25)
    with pytest.raises(MeasurementError):
        det_check.flip_code([30], [1.0], 0.0)
    with pytest.raises(MeasurementError):
        det_check.flip_code([30, 31, 32], [9.0, 5.0, 1.0], 0.0)


def test_ip_end_code():
    rd = lambda ds: [{"code": 30 + k, "d": d} for k, d in enumerate(ds)]  # noqa: E731
    assert det_check.ip_end(rd([0, 0, 1])) == "31"
    assert det_check.ip_end(rd([0, 1, 1])) == "30"
    assert det_check.ip_end(rd([0, 0, 0])) == "32 or above"
    assert det_check.ip_end(rd([1, 1, 1])) == "below 30"


def test_bench_quads_rule_on_the_checks_readings():
    new = {"ybal_ddi_chop0_pct": 50.02, "ybal_ddi_chop1_pct": 49.98}
    # chop 0: a reading above the balance point is a 1, the code too high
    assert det_check.quad_decision(new, "ddi", 0, {"reading": 50.1, "quantity": 0}) == \
        (1, "reading")
    # chop 1: a reading above the point is still the comparator's 1 (the reading holds the
    # chop's inversion), which the search inverts
    assert det_check.quad_decision(new, "ddi", 1, {"reading": 50.1, "quantity": 0}) == \
        (0, "reading")
    assert det_check.quad_decision(new, "ddi", 1, {"reading": 49.9, "quantity": 0}) == \
        (1, "reading")
    old = {"bal_qd_chop0_deg": 90.1, "bal_qd_chop1_deg": 90.3}
    assert det_check.quad_decision(old, "qd", 0, {"reading": 0, "quantity": 90.2}) == \
        (1, "quantity")
    assert det_check.quad_decision(old, "qd", 1, {"reading": 0, "quantity": 90.2}) == \
        (0, "quantity")


def test_threshold_from_the_run_or_the_checks_own_decisions():
    assert det_check.threshold_mv({"thr_ddi_mv": -0.8}, "ddi", []) == (-0.8, "the run's")
    clocks = [{"v_ddi_mv": v, "cmp_ddi": d} for v, d in ((-3.0, 0), (2.0, 1), (-1.0, 0),
                                                       (5.0, 1))]
    thr, how = det_check.threshold_mv({}, "ddi", clocks)
    assert thr == pytest.approx(0.5) and "-1.00..2.00" in how
    with pytest.raises(MeasurementError):
        det_check.threshold_mv({}, "ddi", clocks[:1])


def test_margin_at_the_code_where_the_ends_differ():
    rows = [[str(c), "32", "32", "1", "0", "-", "-", "50.0", f"{y}", "50.016", "3", "settled", "0"]
            for c, y in ((32, 50.46), (48, 47.2), (40, 48.4), (36, 49.5), (34, 50.034), (35, 49.9))]
    search = {"rows": rows}
    # the IP ends lower (33): bench quad's decision at its own end code, 34
    assert det_check.margin_text(search, "ixt", 34, "33") == "code 34: +0.018"
    assert det_check.margin_text(search, "ixt", 34, "below 33") == "code 34: +0.018"
    # the IP ends higher: bench quad's decision one above its end
    assert det_check.margin_text(search, "ixt", 34, "35 or above") == "code 35: -0.116"
    assert det_check.margin_text(search, "ixt", 34, "34") == "-"
    assert det_check.margin_text(search, "ixt", 36, "37") == "-"      # 37 was not tried


def test_the_table_names_the_cases_netlist_and_fails_on_a_mix_or_none(tmp_path):
    def case(name, netlist):
        d = tmp_path / name
        d.mkdir()
        body = {"run": name, "stamp": "s", "figures": {}}
        if netlist is not None:
            body["netlist"] = netlist
        (d / "case.json").write_text(json.dumps(body))
        return d
    a = case("a", "extracted ring, other blocks schematic")
    b = case("b", "extracted ring, other blocks schematic")
    assert det_check.netlist_of([a, b]) == "extracted ring, other blocks schematic"
    c = case("c", "schematic transistors")
    with pytest.raises(ValueError):
        det_check.netlist_of([a, c])
    d = case("d", None)
    with pytest.raises(ValueError):
        det_check.netlist_of([a, d])
