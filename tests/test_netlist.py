"""Tests of the flattened device count (qclk_meas.netlist) and of the core's size."""
import glob
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from qclk_meas import netlist  # noqa: E402

CELLS = """* two levels
.subckt inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.3 ps=2.3 m=4
.ends inv
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
Cw m vss 1f
XR y vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends buf
"""


def test_counts_a_known_netlist(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(CELLS)
    c = netlist.flat_counts([f], "buf")
    # m does not make instances: two inverters, two MOS each
    assert c["sky130_fd_pr__nfet_01v8"] == 2 and c["sky130_fd_pr__pfet_01v8"] == 2
    assert c["sky130_fd_pr__res_high_po_0p35"] == 1 and c["C"] == 1
    assert netlist.mos_count(c) == 4
    assert netlist.mos_count(netlist.flat_counts([f], "inv")) == 2


def test_garbled_or_missing_input_fails(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(CELLS.replace(".ends buf\n", ""))
    with pytest.raises(netlist.NetlistError):
        netlist.flat_counts([f], "buf")
    f.write_text(CELLS.replace("Xi2 m y vdd vss inv", "Xi2 m y vdd vss nosuchcell"))
    with pytest.raises(netlist.NetlistError):
        netlist.flat_counts([f], "buf")
    f.write_text(CELLS)
    with pytest.raises(netlist.NetlistError):
        netlist.flat_counts([f], "qclk_core")
    with pytest.raises(netlist.NetlistError):
        netlist.flat_counts([tmp_path / "none.spice"], "buf")


def test_core_flattens_to_at_most_780_mos():
    # 740 until the converters' trims were rebuilt: the crossing trims' steering DAC (a local
    # complement for each bit, +6 MOS in each of I and Q) and the delay trim's bit buffers (two
    # inverters a bit in Q, their mid-code copy in I's fixed load: +19) made 751
    # (analog/qclk_d2s.spice's header); the detectors' three-section low-pass and matched chop
    # paths (analog/qclk_ddet.spice, qclk_qdet.spice) made 771, later 775; the duty detectors'
    # RC low-pass of the clock itself against a chopped divider (12 MOS a detector against 34)
    # and the decode's complements for the dividers' ends (14 MOS against 12) made 733; the
    # quadrature detector's exchange ahead of its first gates (84 MOS against 80) made 739 (735
    # before it)
    files = sorted(glob.glob(os.path.join(ROOT, "analog", "*.spice")))
    n = netlist.mos_count(netlist.flat_counts(files, "qclk_core"))
    assert 400 < n <= 780, f"qclk_core flattens to {n} MOS instances"
