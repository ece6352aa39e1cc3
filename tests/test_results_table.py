"""Tests of the README table's source column (scripts/results_table.py): source_of,
extracted_benches."""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, ROOT)
import results_table as rt  # noqa: E402
from qclk_meas import runinfo  # noqa: E402


def test_extracted_benches(tmp_path):
    for bench, runs in (("ring", {"tt": True, "ss": True}), ("div", {"tt": True, "ff": False}),
                        ("logic", {})):
        for run, ext in runs.items():
            d = tmp_path / bench / run
            d.mkdir(parents=True)
            head = runinfo.RING_EXTRACTED if ext else "* qclk_ring"
            (d / "cells.spice").write_text(f"* The cells\n{head}\n.subckt qclk_ring a\n.ends\n")
        (tmp_path / bench).mkdir(exist_ok=True)
    # every run of ring holds the extraction; one of div's does not; logic has no cells
    assert rt.extracted_benches(tmp_path) == {"ring"}


def test_source_of():
    ring = {"figure": "ring.fmax_mhz"}
    assert rt.source_of(ring, {"schematic"}, {"ring"}) == "extracted ring"
    assert rt.source_of(ring, {"schematic"}, {"div"}) == "schematic"
    assert rt.source_of({"figure": "model.pm_min_deg"}, set(), {"model"}) == "model"
    assert rt.source_of({"figure": "logic.failures"}, set(), {"logic"}) == "RTL / flow"
    # an estimate's row, binding or stretch, says so by its about
    est = {"figure": "model.jitter_ps", "about": "stretch: the same jitter estimate at every corner"}
    assert rt.source_of(est, set(), set()) == "estimate (model)"
    assert rt.source_of({"figure": "model.jitter_ps", "about": "estimate: jitter"}, set(),
                        set()) == "estimate (model)"
