"""decks.merge_fingers: a kit cell's equal parallel fingers merged into one instance each."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from qclk_decks import decks  # noqa: E402

CELL = """.subckt cellx A VGND VNB VPB VPWR X
X0 VPWR n1 X VPB pmos_a w=1e+06u l=150000u
X1 X n1 VGND VNB nmos_a w=420000u l=150000u
X2 X n1 VPWR VPB pmos_a w=1e+06u l=150000u
X3 n1 A VPWR VPB pmos_a w=1e+06u l=150000u
X4 VGND n1 X VNB nmos_a w=420000u l=150000u
X5 VPWR n1 X VPB pmos_a w=2e+06u l=150000u
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx"]


def test_equal_fingers_merge_with_drain_and_source_in_either_order():
    out = instances(decks.merge_fingers(CELL))
    by_name = {p[0]: p for p in out}
    # X0 and X2: the same PMOS with drain and source swapped; X1 and X4 likewise for the NMOS
    assert sorted(by_name) == ["X0", "X1", "X3", "X5"]
    assert by_name["X0"][-2:] == ["mult=2", "m=2"]
    assert by_name["X1"][-2:] == ["mult=2", "m=2"]
    # a finger alone, and one of another width, stay as they were
    assert not any(t.startswith("m=") for t in by_name["X3"] + by_name["X5"])
    assert "w=2e+06u" in by_name["X5"]


def test_header_and_ends_kept():
    text = decks.merge_fingers(CELL)
    assert text.splitlines()[0] == ".subckt cellx A VGND VNB VPB VPWR X"
    assert text.strip().splitlines()[-1] == ".ends"


@pytest.mark.parametrize("bad", [
    "X9 a b c",                                       # too few fields
    "R1 a b 10k",                                     # not a device instance
    "X9 a b c d pmos_a w=1 l=0.15 m=2",               # already multiplied
    "X9 a b c d pmos_a w=1 l=0.15 ad=0.29 as=0.29",   # junction areas: d and s not swappable
])
def test_lines_it_cannot_merge_fail(bad):
    text = CELL.replace(".ends", bad + "\n.ends")
    with pytest.raises(ValueError):
        decks.merge_fingers(text)


@pytest.mark.skipif(not decks.KIT_HD.is_file(), reason="the kit's cell library is not here")
def test_clkbuf_16_keeps_every_finger(tmp_path):
    kit = decks.KIT_HD.read_text()
    orig = re.search(r"^\.subckt sky130_fd_sc_hd__clkbuf_16 .*?^\.ends", kit, re.M | re.S)
    fingers = instances(orig.group(0))
    assert len(fingers) == 40
    merged = instances(decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", tmp_path).read_text())
    assert len(merged) == 4
    counts = sorted(int(p[-1].split("=")[1]) for p in merged)
    assert counts == [4, 4, 16, 16]
    # each merged device's gate, model and size, counted over the kit's fingers
    for p in merged:
        n = int(p[-1].split("=")[1])
        same = [f for f in fingers if f[2] == p[2] and f[4] == p[4] and f[5:] == p[5:-2]
                and {f[1], f[3]} == {p[1], p[3]}]
        assert len(same) == n


def test_core_lines_are_the_cores_own_in_the_order_asked(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("* a core\n.subckt qclk_core a b vdd vss\nXb b n1 vdd vss blk_b\n"
                    "Xa a\n+ n1 vdd vss blk_a\nCwn1 n1 vss 3f\n.ends qclk_core\n")
    assert decks.core_lines(["Xa", "Cwn1", "Xb"], core) == (
        "Xa a n1 vdd vss blk_a\nCwn1 n1 vss 3f\nXb b n1 vdd vss blk_b\n")
    with pytest.raises(ValueError):
        decks.core_lines(["Xc"], core)
    core.write_text(".subckt other a\nXa a blk\n.ends\n")
    with pytest.raises(ValueError):
        decks.core_lines(["Xa"], core)


def test_detector_block_comes_from_the_core_with_each_detector_and_comparator_once():
    text = decks.core_lines(decks.DETECTOR_BLOCK)
    names = [line.split()[0] for line in text.splitlines()]
    assert names == list(decks.DETECTOR_BLOCK)
    models = [line.split()[-1] for line in text.splitlines()]
    assert models.count("qclk_ddet") == 2 and models.count("qclk_cmp") == 3


def test_logic_driver_inverts_its_source_and_set_logic_moves_it():
    text = decks.logic_drivers({"en": 1, "chop": 0}, 1.8)
    lines = text.splitlines()
    # the driven level 1 comes from a source held low, through the kit inverter onto the node
    assert lines[0] == "V_lg_en lg_en 0 0"
    assert lines[2].split()[-2:] == ["en", decks.LOGIC_CELL]
    assert lines[3] == "V_lg_chop lg_chop 0 1.8000"
    assert decks.set_logic("chop", 1, 1.8) == "alter v_lg_chop dc = 0"
    assert decks.set_logic("chop", 0, 1.8) == "alter v_lg_chop dc = 1.8000"
    with pytest.raises(ValueError):
        decks.logic_drivers({"en": 2}, 1.8)
    with pytest.raises(ValueError):
        decks.set_logic("en", "1", 1.8)


def test_code_levels_lsb_first_and_range():
    assert decks.code_levels("x", 37, 6) == {"x0": 1, "x1": 0, "x2": 1, "x3": 0, "x4": 0,
                                             "x5": 1}
    with pytest.raises(ValueError):
        decks.code_levels("x", 64, 6)
    with pytest.raises(ValueError):
        decks.code_levels("x", -1, 6)


def test_netlist_source(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text("* The cells of bench ring\n* qclk_ring, extracted by Magic\n.subckt qclk_ring a\n"
                 ".ends\n* qclk_bias\n.subckt qclk_bias a\n.ends\n")
    assert decks.netlist_source({"netlist": str(f)}).startswith("the ring as extracted")
    f.write_text("* The cells of bench ring\n* qclk_ring\n.subckt qclk_ring a\n.ends\n")
    assert decks.netlist_source({"netlist": str(f)}).startswith("schematics")
    with pytest.raises(OSError):
        decks.netlist_source({"netlist": str(tmp_path / "missing.spice")})
