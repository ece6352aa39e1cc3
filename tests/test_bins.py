"""Tests of the model-bin reading (qclk_meas.bins): the kit's bin table as the sign-off loads it,
parameters resolved through subcircuits, and every MOS of analog/*.spice off the shared edges."""
import glob
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from qclk_meas import bins  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# A model file of the kit's form: the device's subcircuit holds one M element that names the
# binned model; four cards in metres make a 2 x 2 grid, W 0.42-1-7 um, L 0.15-0.5-2 um.
MODELS = """* a small binned model
.subckt dev d g s b
+ mult=1
.param l = 1 w = 1
Mdev d g s b dmodel l = {l} w = {w}
.model dmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 vth0 = 0.5
.model dmodel.2 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 4.2E-7 wmax = 1E-6
.model dmodel.3 nmos lmin = 1.5e-07 lmax = 5e-07 wmin = 1e-06 wmax = 7e-06
.model dmodel.4 nmos lmin = 5.0e-07 lmax = 2.0e-06 wmin = 1.0e-06 wmax = 7.0e-06
.ends dev
"""

CELLS = """* parameterised cells, two levels
.subckt inv a y vdd vss wn=0.42 wp={2*wn}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} m=2
.ends inv
.subckt flop d q vdd vss wi=0.6
Xi1 d m vdd vss inv wn={wi} wp={2*wi}
Xi2 m q vdd vss inv
XT d vdd m vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.3
.ends flop
.subckt top d q vdd vss
Xf1 d n vdd vss flop wi=0.55
Xf2 n q vdd vss flop
.ends top
"""


@pytest.fixture(scope="module")
def kit():
    return bins.signoff_tables()


def test_signoff_tables_are_the_combined_librarys_and_one_for_every_corner(kit):
    t = kit["tt"]
    for d in bins.MOS_DEVICES:
        assert "libs.tech/combined/continuous/models_fet.spice" in t[d].source, t[d].source
        for c in ("ss", "ff"):
            assert kit[c][d].same_as(t[d]), f"{d}'s bins differ at {c}"
    # the nfet's table as the file gives it (metres read as um): 6 W by 8 L bins
    ws, ls = t[NFET].limits()
    assert ws == [0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0]
    assert ls == [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2]
    assert len(t[NFET].bins) == 48 and len(t[LVT].bins) == 40 and len(t[PFET].bins) == 48
    assert t[LVT].limits()[0] == [0.42, 1.0, 3.0, 5.0, 7.0, 1010.0]


def test_known_answers_at_the_kits_edges(kit):
    t = kit["tt"][NFET]
    # W = 1.0 um lands in the bin above the edge, as ngspice's `show` named it under the
    # sign-off's .spiceinit (nshort_model.30: W 1-3 um, L 0.25-0.5 um)
    b = t.bin_of(1.0, 0.3)
    assert b.name.lower() == "nshort_model.30"
    assert (b.wmin, b.wmax, b.lmin, b.lmax) == pytest.approx((1.0, 3.0, 0.25, 0.5))
    assert t.bin_of(0.999, 0.3).name.lower() == "nshort_model.38"
    assert [(a, e) for a, e, _ in t.near_edges(1.0, 0.3)] == [("w", pytest.approx(1.0))]
    assert t.near_edges(0.99, 0.3) and t.near_edges(1.01, 0.3)
    assert t.near_edges(1.1, 0.3) == [] and t.near_edges(1.02, 0.3) == []
    assert t.near_edges(0.98, 0.3) == []
    # the least W and L are the table's outer limits, shared by no other bin
    assert t.near_edges(0.42, 0.15) == []
    # L = 0.5 um is an edge; 0.51 um is 2 % inside the bin above it
    assert [(a, e) for a, e, _ in t.near_edges(2.0, 0.5)] == [("l", pytest.approx(0.5))]
    assert t.near_edges(2.0, 0.51) == []
    assert kit["tt"][PFET].near_edges(5.04, 0.15) and not kit["tt"][PFET].near_edges(5.1, 0.15)
    # a size outside the table is in no bin
    with pytest.raises(bins.BinError):
        t.bin_of(0.3, 0.15)
    with pytest.raises(bins.BinError):
        t.near_edges(1.1e-6, 0.3e-6)


def test_a_model_file_read_and_its_edges(tmp_path):
    f = tmp_path / "models.spice"
    f.write_text(MODELS)
    t = bins.read_device(f, "dev")
    assert sorted(b.name for b in t.bins) == ["dmodel.1", "dmodel.2", "dmodel.3", "dmodel.4"]
    assert t.limits() == ([0.42, 1.0, 7.0], [0.15, 0.5, 2.0])
    assert t.shared_edges(2.0, 1.0) == {"w": [pytest.approx(1.0)], "l": [pytest.approx(0.5)]}
    assert t.bin_of(1.0, 0.5).name == "dmodel.4" and t.bin_of(0.99, 0.49).name == "dmodel.1"
    assert t.near_edges(0.42, 0.15) == [] and t.near_edges(6.9, 1.9) == []
    near = t.near_edges(1.015, 0.495)
    assert sorted((a, round(e, 6), round(r, 4)) for a, e, r in near) == [
        ("l", 0.5, 0.01), ("w", 1.0, 0.015)]


def test_a_garbled_model_file_fails(tmp_path):
    f = tmp_path / "models.spice"
    for bad in (MODELS.replace("+ wmax = 1E-6 vth0", "+ vth0"),            # a card without wmax
                MODELS.replace("lmin = 5E-7 lmax = 2E-6", "lmin = 5E-7x lmax = 2E-6"),
                MODELS.replace("dmodel.4", "dmodel.3"),                   # a name twice
                MODELS.replace("lmin = 1.5e-07 lmax = 5e-07", "lmin = 5e-07 lmax = 1.5e-07"),
                MODELS.replace("Mdev d g s b dmodel", "Mdev d g s b"),      # no model name
                MODELS.replace("dmodel.", "other.")):                     # no cards of dmodel
        f.write_text(bad)
        with pytest.raises(bins.BinError):
            bins.read_device(f, "dev")
    f.write_text(MODELS)
    with pytest.raises(bins.BinError):
        bins.read_device(f, "nosuchdevice")
    with pytest.raises(bins.BinError):
        bins.read_device(tmp_path / "none.spice", "dev")


def test_parameters_resolve_through_subcircuits(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(CELLS)
    got = {(d.path, d.device): (d.w, d.l, d.m) for d in bins.mos_instances([f])}
    assert len(got) == 10
    # Xf1 overrides the flop's wi, whose Xi1 passes it on; Xi2 keeps the inverter's defaults
    assert got[("top.Xf1.Xi1.XN", NFET)] == pytest.approx((0.55, 0.15, 1.0))
    assert got[("top.Xf1.Xi1.XP", PFET)] == pytest.approx((1.1, 0.15, 2.0))
    assert got[("top.Xf2.Xi1.XN", NFET)] == pytest.approx((0.6, 0.15, 1.0))
    assert got[("top.Xf2.Xi2.XP", PFET)] == pytest.approx((0.84, 0.15, 2.0))
    assert got[("top.Xf1.XT", LVT)] == pytest.approx((1.1, 0.3, 1.0))


def test_a_garbled_netlist_fails(tmp_path, kit):
    f = tmp_path / "cells.spice"
    for bad in (CELLS.replace("wn={wi} wp={2*wi}", "wn={wx} wp={2*wi}"),     # undefined name
                CELLS.replace("w={wn} l=0.15 ad", "l=0.15 ad"),               # no w
                CELLS.replace("XN y a vss vss", "XN y a vss"),                # three nodes
                CELLS.replace("Xi2 m q vdd vss inv", "Xi2 m q vdd inv"),      # a port short
                CELLS.replace("Xi2 m q vdd vss inv", "Xi2 m q vdd vss nosuchcell"),
                CELLS.replace("wp={2*wi}", "wp={2*}"),                        # no expression
                CELLS.replace("wp={2*wi}", "wp={__import__('os')}"),
                CELLS.replace("w=1.1 l=0.3", "w=1.1q l=0.3"),                 # not a number
                CELLS.replace(".ends flop\n", ""),
                CELLS + "XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n",   # outside a subckt
                CELLS.replace("XT d vdd m vss sky130_fd_pr__nfet_01v8_lvt", "MT d vdd m vss lvt")):
        f.write_text(bad)
        with pytest.raises(bins.BinError):
            bins.mos_instances([f])
    # a size in metres where um are meant lies in no bin: it fails, it is not passed
    f.write_text(CELLS.replace("w=1.1 l=0.3", "w=1.1u l=0.3u"))
    with pytest.raises(bins.BinError):
        bins.check(bins.mos_instances([f]), kit)


def test_known_cells_are_flagged_and_cleared(tmp_path, kit):
    f = tmp_path / "cells.spice"
    f.write_text(CELLS.replace("wi=0.55", "wi=0.5"))      # Xf1.Xi1.XP: pfet W = 1.0
    flags = bins.check(bins.mos_instances([f]), kit)
    assert {(fl.mos.path, fl.axis) for fl in flags} == {("top.Xf1.Xi1.XP", "w")}
    assert {fl.corner for fl in flags} == {"tt", "ss", "ff"}
    f.write_text(CELLS.replace("wi=0.55", "wi=0.51"))
    assert bins.check(bins.mos_instances([f]), kit) == []


def test_the_projects_mos_are_off_the_kits_bin_edges(kit):
    files = sorted(glob.glob(os.path.join(ROOT, "analog", "*.spice")))
    devices = bins.mos_instances(files)
    assert len(devices) > 400
    # a parameterised instance of the divider, resolved: the first clock inverter's NMOS
    xck1 = [d for d in devices if d.path == "qclk_core.Xdiv.XCK1.XN"]
    assert [(d.device, d.w, d.l) for d in xck1] == [(LVT, 0.84, 0.15)]
    flags = bins.check(devices, kit)
    if flags:
        pytest.fail("MOS within 2 % of a shared model-bin edge:\n" + "\n".join(
            bins.summary(flags)), pytrace=False)
