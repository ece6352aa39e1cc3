"""Tests of the checks that a bench's netlist holds the four converters that its deck wires
(benches/div.py has_ring, benches/step_study.py run_env), on known netlists."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import div  # noqa: E402
import step_study  # noqa: E402
from qclk_meas import spice  # noqa: E402

XT = "xt0 xt1 xt2 xt3 xt4 xt5"
DT = "dt0 dt1 dt2 dt3 dt4 dt5"
CELLS = {
    "qclk_ring": "vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss",
    "qclk_bias": "vctrl en band0 band1 band2 vbn vbp vdd vss",
    "qclk_d2s": f"inp inn {XT} {DT} out vdd vss",
    "qclk_d2s_i": f"inp inn {XT} out vdd vss",
    "qclk_d2s_fb": "inp inn out vdd vss",
    "qclk_d2s_dum": "inp inn vdd vss",
    "qclk_div": "clk ratio0 ratio1 out vdd vss",
}


def netlist(folder, names, name="cells.spice"):
    path = folder / name
    path.write_text("* cells\n" + "".join(f".subckt {n} {CELLS[n]}\n.ends {n}\n" for n in names))
    return path


def test_div_has_ring_needs_all_or_none(tmp_path):
    every = netlist(tmp_path, CELLS, "all.spice")
    assert div.has_ring({"netlist": str(every)}) is True
    alone = netlist(tmp_path, ["qclk_div"], "div.spice")
    assert div.has_ring({"netlist": str(alone)}) is False
    # the ring with the old converter alone, or without the dummy: a margin left out would
    # pass unseen, so it fails
    for drop in ("qclk_d2s_i", "qclk_d2s_fb", "qclk_d2s_dum", "qclk_bias"):
        part = netlist(tmp_path, [n for n in CELLS if n != drop], f"no_{drop}.spice")
        with pytest.raises(spice.SimulationError):
            div.has_ring({"netlist": str(part)})
    with pytest.raises(OSError):
        div.has_ring({"netlist": str(tmp_path / "missing.spice")})


def test_step_study_run_needs_the_four_converters(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    netlist(run, CELLS)
    env = step_study.run_env(run, tmp_path / "work", "tt")
    assert env["vdd"] == pytest.approx(1.8) and env["netlist"].endswith("cells.spice")
    netlist(run, [n for n in CELLS if n != "qclk_d2s_fb"])
    with pytest.raises(spice.SimulationError):
        step_study.run_env(run, tmp_path / "work", "tt")
    (run / "cells.spice").unlink()
    with pytest.raises(spice.SimulationError):
        step_study.run_env(run, tmp_path / "work", "tt")
