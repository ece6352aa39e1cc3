"""Reader of cocotb's results file (benches/logic/results.py) and the reset test's figures
(benches/logic/reset_test.py)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import reset_test  # noqa: E402
from results import ResultsError, read_results, summary  # noqa: E402

XML = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_tt" classname="test_ctrl" time="4.1" sim_time_ns="31000"/>
    <testcase name="band_lowest" classname="test_ctrl" time="3.0">
      <failure message="band 3 chosen, not 0"/>
    </testcase>
    <testcase name="cold_start_from_params" classname="test_ctrl" time="0">
      <skipped/>
    </testcase>
    <testcase name="registers" classname="test_ctrl" time="1.0"/>
    <testcase name="crashed" classname="test_ctrl" time="1.0"><error message="boom"/></testcase>
  </testsuite>
</testsuites>
"""


def test_results_known(tmp_path):
    p = tmp_path / "r.xml"
    p.write_text(XML)
    res = read_results(p)
    assert [r[:2] for r in res] == [("cold_start_tt", "pass"), ("band_lowest", "fail"),
                                    ("cold_start_from_params", "skip"),
                                    ("registers", "pass"), ("crashed", "fail")]
    assert res[1][2] == "band 3 chosen, not 0"
    assert summary(res) == (4, 2)          # the skipped case is not run


def test_results_order_does_not_matter(tmp_path):
    p = tmp_path / "r.xml"
    lines = XML.splitlines()
    # the failing case moved to the end
    i = next(k for k, x in enumerate(lines) if "band_lowest" in x)
    moved = lines[i:i + 3]
    rest = lines[:i] + lines[i + 3:]
    j = next(k for k, x in enumerate(rest) if "</testsuite>" in x)
    p.write_text("\n".join(rest[:j] + moved + rest[j:]))
    assert summary(read_results(p)) == (4, 2)


def test_results_missing(tmp_path):
    with pytest.raises(ResultsError):
        read_results(tmp_path / "none.xml")


def test_results_garbled(tmp_path):
    p = tmp_path / "r.xml"
    p.write_text(XML[:200])
    with pytest.raises(ResultsError):
        read_results(p)


def test_results_empty(tmp_path):
    p = tmp_path / "r.xml"
    p.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(ResultsError):
        read_results(p)
    p.write_text("<html/>")
    with pytest.raises(ResultsError):
        read_results(p)


RESET_OUT = "unknown output bit 3\nunknown output bit 17\nchecks = 707\nx_bits = 2\nbits = 44\n"


def test_reset_parse_known():
    figs, bad = reset_test.parse(RESET_OUT)
    assert figs == {"x_bits": 2, "bits": 44, "checks": 707}
    assert bad == [3, 17]


@pytest.mark.parametrize("text", [
    "checks = 707\nbits = 44\n",                       # no x_bits
    "checks = 707\nx_bits = two\nbits = 44\n",         # garbled
    "checks = 707\nx_bits = 1\nbits = 44\n",           # count without its bit
    "checks = 0\nx_bits = 0\nbits = 44\n",             # nothing checked
    "",
])
def test_reset_parse_bad(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse(text)


def _copy_rtl(tmp_path):
    d = tmp_path / "rtl"
    d.mkdir()
    for p in (ROOT / "rtl").iterdir():
        (d / p.name).write_text(p.read_text())
    return d


def test_reset_bench_clean(tmp_path):
    figs, bad = reset_test.run(ROOT / "rtl", tmp_path / "w")
    assert figs["x_bits"] == 0 and bad == []
    assert figs["bits"] == 46


def test_reset_bench_catches_unreset_flop(tmp_path):
    """A copy of the logic whose calibration leaves ixt without a reset value: its 6 bits
    must count as unknown."""
    d = _copy_rtl(tmp_path)
    p = d / "qclk_cal.sv"
    text = p.read_text()
    line = "            ixt_r     <= 6'd32;\n"
    assert line in text
    p.write_text(text.replace(line, "", 1))         # the first: the reset branch
    figs, bad = reset_test.run(d, tmp_path / "w")
    assert figs["x_bits"] == 6
    # ixt sits above prdata (8 bits), cmp_clk, en, hold, band (3), ratio (2), icp (4): 20..25
    assert bad == list(range(20, 26))
