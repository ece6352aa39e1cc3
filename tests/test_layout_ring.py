"""Tests of the ring layout script's size reader (layout/qclk_ring.py)."""
import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("qclk_ring_layout", os.path.join(ROOT, "layout", "qclk_ring.py"))
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

STAGE = """* a ring stage
.subckt qclk_stage inp inn outp outn vbn vbp vdd vss
Xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2
Xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 mult=2 m=2
Xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
+ mult=16 m=16 ad=0.319 as=0.319
Xml1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2
Xml2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2
Xml3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2
Xml4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 mult=2 m=2
.ends qclk_stage
"""


def test_reads_sizes_with_continuation_lines(tmp_path):
    f = tmp_path / "ring.spice"
    f.write_text(STAGE)
    pair, tail, load = layout.stage_sizes(layout.read_sizes(f))
    assert pair == (2.0, 0.3, 2) and tail == (1.5, 0.5, 16) and load == (2.2, 0.15, 2)


def test_reads_the_project_schematic():
    devices = layout.read_sizes()
    assert set(devices) == set(layout.EXPECTED)
    layout.stage_sizes(devices)


@pytest.mark.parametrize("old, new", [("w=1.5 l=0.5", "w=1.5 l=half"),    # a value it cannot read
                                      ("mult=16 m=16", "mult=16"),         # no m
                                      ("mult=16 m=16", "mult=8 m=16"),     # mult and m differ
                                      ("Xm2 outp inn", "Xm2 outn inn"),    # another topology
                                      ("m=2\nXml4", "m=4\nXml4"),          # loads of two sizes
                                      ("mult=16 m=16", "mult=12 m=12")])   # a tail not in four even rows
def test_fails_loudly(tmp_path, old, new):
    f = tmp_path / "ring.spice"
    f.write_text(STAGE.replace(old, new, 1))
    with pytest.raises(SystemExit):
        layout.stage_sizes(layout.read_sizes(f))
