"""decks.merge_fingers: a kit cell's equal parallel fingers merged into one instance each."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import decks  # noqa: E402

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
