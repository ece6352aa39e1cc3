"""Tests of the output path's deck (qclk_decks/outpath.py, deck), which bench quad runs: the
blocks wired as qclk_core wires them, with the detectors' shared decode on det_en and chop."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT]
from qclk_decks import outpath  # noqa: E402


def ports(name):
    """The port list of a subcircuit of analog/ (continuation lines joined)."""
    for fn in os.listdir(os.path.join(ROOT, "analog")):
        text = open(os.path.join(ROOT, "analog", fn)).read().replace("\n+", " ")
        m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M)
        if m:
            return m.group(1).split()
    raise KeyError(name)


def instances(deck):
    """{instance name: (nodes, subcircuit)} of the deck's X lines of project subcircuits."""
    out = {}
    for ln in deck.splitlines():
        w = ln.split()
        if w and w[0].startswith("X") and w[-1].startswith("qclk_"):
            out[w[0]] = (w[1:-1], w[-1])
    return out


def deck(tmp_path, vdd=1.8, codes=(32, 32, 32)):
    env = {"dir": tmp_path, "header": "h.spice", "netlist": "n.spice", "vdd": vdd}
    return outpath.deck(env, 6, 0.93, codes=codes)


def test_every_instance_matches_its_subcircuits_ports(tmp_path):
    text = deck(tmp_path)
    inst = instances(text)
    assert len(inst) == 14                  # 7 detector-block parts, filter, bias, ring, 4 converters
    for name, (nodes, sub) in inst.items():
        if sub == "qclk_div_inv":
            continue                          # parameters after the nodes
        assert len(nodes) == len(ports(sub)), (name, sub)
    # a garbled instance (a node left out) is caught by the same comparison
    nodes, sub = inst["Xqdet"]
    assert len(nodes[:-1]) != len(ports(sub))


def test_duty_detectors_share_one_decode_and_the_quadrature_detector_reads_det_en_and_chop(tmp_path):
    text = deck(tmp_path, vdd=1.71)
    inst = instances(text)
    decs = [k for k, (_, s) in inst.items() if s == "qclk_detdec"]
    assert decs == ["Xdetdec"]
    dec = dict(zip(ports("qclk_detdec"), inst["Xdetdec"][0]))
    assert dec["en"] == "det_en" and dec["chop"] == "chop"
    for name, clk in (("Xddi", "i"), ("Xddq", "q")):
        p = dict(zip(ports("qclk_ddet"), inst[name][0]))
        assert p["clk"] == clk
        assert (p["s0b"], p["s1b"]) == (dec["s0b"], dec["s1b"])
        assert (p["chop"], p["chopb"]) == ("chop", dec["chopb"])
    p = dict(zip(ports("qclk_qdet"), inst["Xqdet"][0]))
    assert (p["i"], p["q"], p["en"], p["chop"]) == ("i", "q", "det_en", "chop")
    # det_en and chop come from the logic's drivers (kit inverters), low at the start
    assert "V_lg_det_en lg_det_en 0 1.7100" in text.splitlines()
    assert "V_lg_chop lg_chop 0 1.7100" in text.splitlines()


def test_converters_carry_the_trims_and_the_dummy_has_no_output(tmp_path):
    inst = instances(deck(tmp_path))
    assert inst["Xd2si"] == (["s1p", "s1n", "vbn"] + [f"ixt{k}" for k in range(6)]
                             + ["i", "vdd", "vss"], "qclk_d2s_i")
    assert inst["Xd2sq"][0][2] == "vbn"              # the ring's tail bias, the trims' reference
    assert inst["Xd2sq"][0][3:15] == [f"qxt{k}" for k in range(6)] + [f"qdt{k}" for k in range(6)]
    assert inst["Xd2sq"][0][15] == "q"
    assert inst["Xd2sf"] == (["s2p", "s2n", "fbclk", "vdd", "vss"], "qclk_d2s_fb")
    assert inst["Xd2sd"] == (["s4p", "s4n", "vdd", "vss"], "qclk_d2s_dum")
    assert not any(" dum " in f" {ln} " for ln in deck(tmp_path).splitlines())


def test_comparators_read_the_detectors_they_are_named_for(tmp_path):
    want = {"Xcmpi": ("ddip", "ddin", "cmpi"), "Xcmpq": ("ddqp", "ddqn", "cmpq"),
            "Xcmpqd": ("qdp", "qdn", "cmpqd")}
    dets = {"Xcmpi": "Xddi", "Xcmpq": "Xddq", "Xcmpqd": "Xqdet"}
    inst = instances(deck(tmp_path))
    for name, (inp, inn, out) in want.items():
        p = dict(zip(ports("qclk_cmp"), inst[name][0]))
        assert (p["clk"], p["inp"], p["inn"], p["out"]) == ("cmpclk", inp, inn, out)
        d = inst[dets[name]]
        q = dict(zip(ports(d[1]), d[0]))
        assert (q["outp"], q["outn"]) == (inp, inn)


def test_missing_subcircuit_is_an_error():
    with pytest.raises(KeyError):
        ports("qclk_nosuch")


def test_feedback_converter_drives_the_dividers_own_clock_pair(tmp_path):
    text = deck(tmp_path)
    lines = text.splitlines()
    # no whole divider (it drives only the PFD, which the bench does not hold)
    assert not any(ln.split()[-1:] == ["qclk_div"] for ln in lines if ln.startswith("X"))
    ck = [ln.split() for ln in lines if ln.startswith("Xdivck")]
    assert len(ck) == 2
    # fbclk -> inverter -> inverter, qclk_div's XCK1/XCK2 cell and sizes
    (n1, a1, y1, *_), (n2, a2, y2, *_) = ck
    assert a1 == "fbclk" and a2 == y1 and y2 != y1
    div = open(os.path.join(ROOT, "analog", "qclk_div.spice")).read()
    for w in ck:
        assert w[5] == "qclk_div_inv" and "wn=0.84" in w and "wp=1.68" in w
        assert f"XCK1 clk ckb1 vdd vss qclk_div_inv wn=0.84 wp=1.68" in div
    # each node of the pair carries its wire and the flops' clock gates
    for node in (y1, y2):
        caps = [ln for ln in lines if ln.startswith("C") and ln.split()[1] == node]
        assert len(caps) == 2
    assert "Cwfbclk fbclk vss 3f" in lines
