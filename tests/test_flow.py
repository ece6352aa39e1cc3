"""Readers of the place-and-route flow's reports (flow/run.py), on short snippets in the flow's
own formats (tests/cases/flow_*), and run.py's exits on a stand-in flow."""
import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("qclk_flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)
FlowError = flow.FlowError


def case(name):
    return (CASES / name).read_text()


# ---- detailed route and antennas --------------------------------------------------------------
def test_route_violations_last_count():
    # 949, 77, 3, then after the antenna repair 5 and 2: the route ends with 2
    assert flow.route_violations(case("flow_route.log")) == 2


def test_route_violations_no_end_or_no_count():
    text = case("flow_route.log")
    with pytest.raises(FlowError):
        flow.route_violations(text.replace("Complete detail routing", "detail routing"))
    with pytest.raises(FlowError):
        flow.route_violations("\n".join(ln for ln in text.splitlines()
                                        if "Number of violations" not in ln))
    with pytest.raises(FlowError):
        flow.route_violations(text.replace("Number of violations = 2.",
                                           "Number of violations = two."))


def test_antenna_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == 2


def test_antenna_missing_or_inconsistent():
    text = case("flow_route.log")
    with pytest.raises(FlowError):
        flow.antenna_violations("\n".join(ln for ln in text.splitlines() if "ANT-0002" not in ln))
    with pytest.raises(FlowError):
        flow.antenna_violations(text.replace("Found 3 pin violations", "Found 0 pin violations"))
    with pytest.raises(FlowError):                       # the last check garbled
        flow.antenna_violations(text.replace("Found 2 net violations", "Found two net violations"))


# ---- per-corner slack -------------------------------------------------------------------------
KNOWN = {"slow": {"setup": 0.007, "hold": 0.320}, "fast": {"setup": 1.141, "hold": -0.045}}


def check_known(got):
    for corner, sides in KNOWN.items():
        for side, value in sides.items():
            assert got[corner][side] == pytest.approx(value, abs=1e-9), (corner, side)


def test_corner_slacks_known():
    check_known(flow.corner_slacks(case("flow_corners.rpt")))


def split_report(text):
    head, _, rest = text.partition("==== corner ")
    body = "==== corner " + rest[:rest.index("==== end")]
    corners = ["==== corner " + c for c in body.split("==== corner ")[1:]]
    return head, corners, "==== end\n"


def test_corner_slacks_corners_swapped():
    head, corners, end = split_report(case("flow_corners.rpt"))
    check_known(flow.corner_slacks(head + "".join(reversed(corners)) + end))


def test_corner_slacks_paths_either_order():
    # each corner's sections (and so its two setup paths) in the opposite order
    head, corners, end = split_report(case("flow_corners.rpt"))
    swapped = []
    for c in corners:
        title, _, body = c.partition("\n")
        parts = body.split("max_delay/setup group ")[1:]
        setup = ["max_delay/setup group " + p for p in parts]
        hold_start = setup[-1].index("min_delay/hold group ")
        hold = setup[-1][hold_start:]
        setup[-1] = setup[-1][:hold_start]
        holds = ["min_delay/hold group " + p for p in hold.split("min_delay/hold group ")[1:]]
        swapped.append(title + "\n" + "".join(reversed(holds)) + "".join(reversed(setup)))
    check_known(flow.corner_slacks(head + "".join(swapped) + end))


def test_corner_slacks_garbled():
    text = case("flow_corners.rpt")
    with pytest.raises(FlowError):                       # cut short
        flow.corner_slacks(text.replace("==== end", ""))
    with pytest.raises(FlowError):                       # a corner missing
        flow.corner_slacks(text.replace("==== corner fast", "==== corner typical"))
    with pytest.raises(FlowError):                       # a swapped sign
        flow.corner_slacks(text.replace("0.474   -0.045 (VIOLATED)", "0.474    0.045 (VIOLATED)"))
    with pytest.raises(FlowError):                       # slack that the line does not give
        flow.corner_slacks(text.replace("2.687    0.007", "2.687    0.014"))
    with pytest.raises(FlowError):                       # a section whose path does not parse
        flow.corner_slacks(text.replace("10.766   10.269    0.497 (MET)", "10.766 (MET)"))
    with pytest.raises(FlowError):                       # no hold section at a corner
        head, corners, end = split_report(text)
        corners[0] = corners[0][:corners[0].index("min_delay/hold group ")]
        flow.corner_slacks(head + "".join(corners) + end)
    with pytest.raises(FlowError):
        flow.corner_slacks(text.replace("u_regs.prdata[1]", "No paths found.\nu_regs"))


# ---- final SDC --------------------------------------------------------------------------------
def test_derate_known():
    assert flow.derate_pct(case("flow_final.sdc")) == pytest.approx(5.0)


def test_derate_smaller_of_early_and_late_either_order():
    base = case("flow_final.sdc").replace("set_timing_derate -early 0.9500\n", "") \
        .replace("set_timing_derate -late 1.0500\n", "")
    late_small = ("set_timing_derate -early 0.9500\n"
                  "set_timing_derate -late -cell_delay 1.0500\n"
                  "set_timing_derate -late -net_delay 1.0300\n")
    early_small = ("set_timing_derate -late 1.0500\n"
                   "set_timing_derate -early -net_delay 0.9500\n"
                   "set_timing_derate -early -cell_delay 0.9700\n")
    assert flow.derate_pct(base + late_small) == pytest.approx(3.0)
    assert flow.derate_pct(base + early_small) == pytest.approx(3.0)


def test_derate_swapped_is_negative():
    text = case("flow_final.sdc").replace("-early 0.9500", "-early 1.0500")
    assert flow.derate_pct(text) == pytest.approx(-5.0)


def test_derate_missing_or_garbled():
    text = case("flow_final.sdc")
    with pytest.raises(FlowError):                       # no derate at all
        flow.derate_pct("\n".join(ln for ln in text.splitlines() if "derate" not in ln))
    with pytest.raises(FlowError):                       # no late net derate
        flow.derate_pct(text.replace("set_timing_derate -late 1.0500",
                                     "set_timing_derate -late -cell_delay 1.0500"))
    with pytest.raises(FlowError):
        flow.derate_pct(text.replace("-late 1.0500", "-late 1.05x"))
    with pytest.raises(FlowError):
        flow.derate_pct(text.replace("-late 1.0500", "1.0500"))


def test_clock_mhz_known():
    text = case("flow_final.sdc")
    assert flow.clock_mhz(text, "ref") == pytest.approx(100.0)
    assert flow.clock_mhz(text, "fb") == pytest.approx(400.0)


def test_clock_missing_or_garbled():
    text = case("flow_final.sdc")
    with pytest.raises(FlowError):
        flow.clock_mhz(text, "cmp")
    with pytest.raises(FlowError):
        flow.clock_mhz(text.replace("-period 2.5000", "-period x"), "fb")
    with pytest.raises(FlowError):
        flow.clock_mhz(text.replace("-period 2.5000", "-period 0"), "fb")


# ---- cell usage -------------------------------------------------------------------------------
def test_cell_usage_known():
    cells, area = flow.cell_usage(case("flow_report.log"))
    assert cells == 6800 - 4101 - 600                    # fill and tap cells left out
    assert area == pytest.approx(45283.43 - 23252.30 - 750.72)


def test_cell_usage_garbled():
    text = case("flow_report.log")
    with pytest.raises(FlowError):
        flow.cell_usage(text.replace("Cell type report:", "Cell report:"))
    with pytest.raises(FlowError):                       # a row lost: the total does not add up
        flow.cell_usage(text.replace("  Inverter                                 94     352.84\n",
                                     ""))
    with pytest.raises(FlowError):
        flow.cell_usage(text.replace("  Total ", "  Sum "))


# ---- the reference clock's latency ------------------------------------------------------------
def test_latency_known():
    # rise to rise: slow 1.070-1.211, fast 0.425-0.483 (the fall-to-fall lines are not read)
    got = flow.ref_latency(case("flow_latency.rpt"))
    assert got == {"slow": (1.070, 1.211), "fast": (0.425, 0.483)}


def test_latency_corners_swapped():
    text = case("flow_latency.rpt")
    head, rest = text.split("==== corner slow\n", 1)
    slow, fast = rest.split("==== corner fast\n", 1)
    fast, end = fast.split("==== end", 1)
    swapped = head + "==== corner fast\n" + fast + "==== corner slow\n" + slow + "==== end" + end
    assert flow.ref_latency(swapped) == flow.ref_latency(text)


def test_latency_missing_or_garbled():
    text = case("flow_latency.rpt")
    with pytest.raises(FlowError):                       # cut short
        flow.ref_latency(text.replace("==== end", ""))
    with pytest.raises(FlowError):                       # a corner missing
        flow.ref_latency(text[:text.index("==== corner fast")] + "==== end\n")
    with pytest.raises(FlowError):                       # no rise-to-rise section
        flow.ref_latency(text.replace("rise -> rise", "rise -> fall"))
    with pytest.raises(FlowError):                       # the latency line lost
        flow.ref_latency(text.replace("  1.070   1.211 latency", "  1.070   1.211 lat"))
    with pytest.raises(FlowError):                       # max below min
        flow.ref_latency(text.replace("  0.425   0.483 latency", "  0.483   0.425 latency"))
    with pytest.raises(FlowError):                       # another clock's report
        flow.ref_latency(text.replace("Clock ref", "Clock fb"))


# ---- run.py on a stand-in flow ----------------------------------------------------------------
BASE = "sky130hd/qclk_ctrl/base"
MAKEFILE = """finish:
\tmkdir -p $(WORK_HOME)/logs/{b} $(WORK_HOME)/reports/{b} $(WORK_HOME)/results/{b}
\tcp {c}/flow_route.log $(WORK_HOME)/logs/{b}/5_2_route.log
\tcp {c}/flow_report.log $(WORK_HOME)/logs/{b}/6_report.log
\tcp {c}/flow_corners.rpt $(WORK_HOME)/reports/{b}/6_corners.rpt
\tcp {c}/flow_latency.rpt $(WORK_HOME)/reports/{b}/6_latency.rpt
\tcp {c}/flow_final.sdc $(WORK_HOME)/results/{b}/6_final.sdc
"""


def run_stub(tmp_path, makefile):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(makefile)
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "work"))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                          capture_output=True, text=True)


def test_run_prints_every_figure(tmp_path):
    r = run_stub(tmp_path, MAKEFILE.format(b=BASE, c=CASES))
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    for want in ("drc = 2", "route_violations = 2", "antenna_violations = 2", "antenna = 2",
                 "setup_slow_ns = 0.007", "setup_fast_ns = 1.141", "hold_slow_ns = 0.320",
                 "hold_fast_ns = -0.045", "derate_pct = 5.00", "clock_mhz = 100.00",
                 "fb_clock_mhz = 400.00", "cells = 2099", "area_um2 = 21280.4",
                 "ref_latency_slow_min_ns = 1.070", "ref_latency_slow_max_ns = 1.211",
                 "ref_latency_fast_min_ns = 0.425", "ref_latency_fast_max_ns = 0.483"):
        assert want in lines, want
    assert any(ln.startswith("bench time: ") and ln.endswith(" s CPU") for ln in lines)


def test_run_fails_when_make_fails(tmp_path):
    r = run_stub(tmp_path, "finish:\n\tfalse\n")
    assert r.returncode != 0
    assert "make failed" in r.stdout


def test_run_fails_on_missing_report(tmp_path):
    makefile = MAKEFILE.format(b=BASE, c=CASES).replace(
        f"\tcp {CASES}/flow_corners.rpt $(WORK_HOME)/reports/{BASE}/6_corners.rpt\n", "")
    r = run_stub(tmp_path, makefile)
    assert r.returncode != 0
    assert "6_corners.rpt" in r.stdout
    assert "setup_slow_ns" not in r.stdout
