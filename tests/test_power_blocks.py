"""Tests of the power-by-block study's deck edits and its figures (studies/power_blocks.py)."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "studies"), str(ROOT / "benches")]
import power_blocks as pb  # noqa: E402
from qclk_meas.spice import SimulationError  # noqa: E402

CORE = """* a core
.subckt qclk_core a b
+ vdd vss
Xone a n1 vdd vss cell_a
Xtwo n1 b vdd vss cell_b
Cw n1 vss 2f
.ends qclk_core
"""


def core_file(tmp_path, text):
    path = tmp_path / "qclk_core.spice"
    path.write_text(text)
    return path


def test_split_core_known_answer(tmp_path):
    text, blocks = pb.split_core(core_file(tmp_path, CORE))
    assert blocks == ["xone", "xtwo"]
    lines = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert lines == [".subckt qclk_core_split a b vdd vss", "+ vdd_xone vdd_xtwo",
                     "Xone a n1 vdd_xone vss cell_a", "Xtwo n1 b vdd_xtwo vss cell_b",
                     "Cw n1 vss 2f", ".ends qclk_core_split"]


def test_split_core_refuses_a_core_it_cannot_split(tmp_path):
    for bad in (CORE.replace("Xtwo n1 b vdd vss", "Xtwo n1 b vss vss"),    # no vdd node
                CORE.replace("Xone a n1 vdd vss", "Xone vdd n1 vdd vss"),  # two
                CORE.replace(".ends qclk_core\n", ""),                     # no .ends
                CORE + CORE,                                               # two cores
                "* nothing\n",
                CORE.replace("Xone a n1 vdd vss cell_a\nXtwo n1 b vdd vss cell_b\n", "")):
        with pytest.raises(SimulationError):
            pb.split_core(core_file(tmp_path, bad))


def test_split_core_of_the_core_itself():
    """analog/qclk_core.spice: every block instance split, the pins as bench loop wires them."""
    text, blocks = pb.split_core(ROOT / "analog" / "qclk_core.spice")
    assert "xring" in blocks and "xd2si" in blocks and len(blocks) == 18
    first = text.splitlines()[1].split()
    assert first[:2] == [".subckt", "qclk_core_split"] and first[-2:] == ["vdd", "vss"]


def test_split_deck_known_answer():
    deck = (".include /x/qclk_core.spice\nVdd vdd 0 1.8000\nXcore refin i vdd 0 qclk_core\n"
            ".end\n")
    out = pb.split_deck(deck, "/x/qclk_core.spice", "/w/split.spice", ["xone", "xtwo"], 1.8)
    assert out.splitlines() == [".include /w/split.spice", "Vdd vdd 0 1.8000",
                                "Xcore refin i vdd 0 vdd_xone vdd_xtwo qclk_core_split",
                                "Vdd_xone vdd_xone 0 1.8000", "Vdd_xtwo vdd_xtwo 0 1.8000",
                                ".end"]
    with pytest.raises(SimulationError):
        pb.split_deck(deck, "/y/qclk_core.spice", "/w/split.spice", ["xone"], 1.8)
    with pytest.raises(SimulationError):
        pb.split_deck(deck.replace("Xcore", "Xother"), "/x/qclk_core.spice", "/w/s.spice",
                      ["xone"], 1.8)


def test_block_powers_signs_and_sizes():
    t = np.linspace(0, 10e-9, 101)
    # a source's current flows into its + node: a block drawing 1 mA reads -1 mA
    data = {"time": t, "i(vdd_xone)": np.full_like(t, -1e-3), "i(vdd_xtwo)": np.full_like(t, -3e-3),
            "i(vdd)": np.full_like(t, -1e-5)}
    p = pb.block_powers(data, ["xone", "xtwo"], 1.8, 2e-9, 8e-9)
    assert p["xone"] == pytest.approx(1.8e-3)
    assert p["xtwo"] == pytest.approx(5.4e-3)
    assert p["vdd"] == pytest.approx(1.8e-5)
    del data["i(vdd_xtwo)"]
    with pytest.raises(SimulationError):
        pb.block_powers(data, ["xone", "xtwo"], 1.8, 2e-9, 8e-9)


def test_table_groups_and_sum():
    powers = {"xring": 3e-3, "xd2si": 0.5e-3, "xd2sq": 0.5e-3, "xnew": 0.1e-3, "vdd": 0.0}
    text = pb.table(powers, 4.1e-3, "run A", "run B", "Extracted ring", "tt", 700)
    assert "| ring | xring | 3000.0 | 73.2 % |" in text
    assert "| converters (I, Q, feedback, dummy) | xd2si, xd2sq | 1000.0 | 24.4 % |" in text
    assert "| xnew | xnew | 100.0 | 2.4 % |" in text          # an instance of no group is listed
    assert "| sum | | 4100.0 | 100 % |" in text
    assert "+0.00 %" in text


def test_table_gives_a_mean_that_rounds_to_zero_without_its_sign():
    text = pb.table({"xring": 1e-3, "xlpf": -2e-11, "vdd": 0.0}, 1e-3, "a", "b", "E", "tt", 700)
    assert "| loop filter | xlpf | 0.0 | 0.0 % |" in text
