"""Tests of the schematic-against-extracted table's reading of an extraction
(scripts/ring_extracted_table.py): value_f, wiring_ff."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ring_extracted_table as rt  # noqa: E402

NETS = ("s1p", "s1n")


def test_values_and_units():
    assert rt.value_f("1.5f") == pytest.approx(1.5e-15)
    assert rt.value_f("2.0e-15") == pytest.approx(2e-15)
    assert rt.value_f("0.5p") == pytest.approx(5e-13)
    assert rt.value_f("3fF") == pytest.approx(3e-15)
    for bad in ("", "f", "1.2x", "abc"):
        with pytest.raises(ValueError):
            rt.value_f(bad)


def test_known_wiring():
    text = ("* extracted\nC0 s1p VSUBS 2.5f\nC1 s1n vss 1.0f\nC2 s1p s1n 0.5f\n"
            "C3 s1n\n+ vss 1e-15\nX1 s1p s1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    caps = rt.wiring_ff(text, NETS)
    # the coupling capacitor counts for both nets; the continuation line is joined
    assert caps["s1p"] == pytest.approx(3.0)
    assert caps["s1n"] == pytest.approx(2.5)
    assert caps["s1p"] != caps["s1n"]


def test_garbled_or_bare_fails():
    with pytest.raises(ValueError):
        rt.wiring_ff("C0 s1p\nC1 s1n vss 1f\n", NETS)
    with pytest.raises(ValueError):
        rt.wiring_ff("C0 s1p vss 1f\n", NETS)          # no capacitor on s1n
    with pytest.raises(ValueError):
        rt.wiring_ff("C0 s1p vss one\nC1 s1n vss 1f\n", NETS)
