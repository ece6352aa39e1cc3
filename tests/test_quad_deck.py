"""Tests of bench quad's deck (benches/quad.py, circuit): the output path wired as qclk_core
wires it, with the detectors' shared decode on det_en and chop."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]
import quad  # noqa: E402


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


def deck(tmp_path, vdd=1.8, read=0, codes=(32, 32, 32)):
    env = {"dir": tmp_path, "header": "h.spice", "netlist": "n.spice", "vdd": vdd}
    return quad.circuit(env, 3, 6, 0.93, read, codes)


def standin_ports(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M)
    return m.group(1).split()


def test_every_instance_matches_its_subcircuits_ports(tmp_path):
    for read in range(3):
        text = deck(tmp_path, read=read)
        for name, (nodes, sub) in instances(text).items():
            want = standin_ports(text, sub) if sub.endswith("_in") else ports(sub)
            assert len(nodes) == len(want), (read, name, sub)
    # a garbled instance (a node left out) is caught by the same comparison
    nodes, sub = instances(deck(tmp_path, read=2))["Xqdet"]
    assert len(nodes[:-1]) != len(ports(sub))


def test_each_deck_has_its_searchs_detector_and_comparator_whole_and_last(tmp_path):
    whole = {0: ("Xddi", "qclk_ddet", "Xcmpi"), 1: ("Xddq", "qclk_ddet", "Xcmpq"),
             2: ("Xqdet", "qclk_qdet", "Xcmpqd")}
    for read, (det, sub, cmp) in whole.items():
        text = deck(tmp_path, read=read)
        inst = instances(text)
        assert inst[det][1] == sub
        cmps = [k for k, (_, s) in inst.items() if s == "qclk_cmp"]
        assert cmps == [cmp]
        # the other two are stand-ins
        for other, (odet, osub, _) in whole.items():
            if other != read:
                assert inst[odet][1] == osub + "_in"
        # the read detector and its comparator are the deck's last two project instances
        assert list(inst)[-2:] == [det, cmp]
        # its presets and saves name the read detector only
        tag = quad.DETS[read][0]
        pres = [ln.split()[0] for ln in text.splitlines() if ln.startswith("Spre")]
        assert len(pres) == 4 and all(p.startswith(f"Spre{tag}") for p in pres)


def test_decks_share_their_first_part_in_one_order(tmp_path):
    """ngspice draws each device's mismatch in the order of the instances: the part that the
    three decks share (ring, bias, converters, clock-tree roots) must come first and alike."""
    texts = [deck(tmp_path, read=r).splitlines() for r in range(3)]
    cut = [t.index("Xdetdec det_en chop dets0 dets1 chopb vdd vss qclk_detdec") for t in texts]
    assert cut[0] == cut[1] == cut[2]
    assert texts[0][:cut[0]] == texts[1][:cut[1]] == texts[2][:cut[2]]
    head = texts[0][:cut[0]]
    for name in ("Xbias", "Xring", "Xd2si", "Xd2sq", "Xd2sf", "Xd2sd", "Xtreei", "Xtreeq"):
        assert any(ln.startswith(name + " ") for ln in head), name
    # codes other than mid-code reach the code sources (the later decks start at the codes found)
    t = deck(tmp_path, read=1, codes=(20, 32, 32)).splitlines()
    assert "Vixt2 ixt2 0 1.8000" in t and "Vixt4 ixt4 0 1.8000" in t
    assert "Vixt5 ixt5 0 0" in t


def test_standins_carry_the_detectors_own_input_devices(tmp_path):
    text = deck(tmp_path, read=2)
    for name, real, devices in (("qclk_ddet_in", "qclk_ddet", quad.DDET_INPUT),
                                ("qclk_qdet_in", "qclk_qdet", quad.QDET_INPUT)):
        body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
        own = quad.subckt_lines(real)
        lines = body.splitlines()
        for d in devices:
            assert own[d] in lines, d
        # every device whose gate is on a clock input of the detector is in the stand-in
        clk_ports = {"qclk_ddet": {"clk"}, "qclk_qdet": {"i", "q"}}[real]
        for inst, ln in own.items():
            w = ln.split()
            if inst.startswith("XM") and w[2] in clk_ports:
                assert inst in devices, inst
    with pytest.raises(quad.spice.SimulationError):
        quad.subckt_lines("qclk_nosuch")


def test_detectors_share_one_decode_on_det_en_and_chop(tmp_path):
    for read in range(3):
        text = deck(tmp_path, vdd=1.71, read=read)
        inst = instances(text)
        decs = [k for k, (_, s) in inst.items() if s == "qclk_detdec"]
        assert decs == ["Xdetdec"]
        dec = dict(zip(ports("qclk_detdec"), inst["Xdetdec"][0]))
        assert dec["en"] == "det_en" and dec["chop"] == "chop"
        for name, clk in (("Xddi", "i"), ("Xddq", "q")):
            sub = inst[name][1]
            pl = standin_ports(text, sub) if sub.endswith("_in") else ports(sub)
            p = dict(zip(pl, inst[name][0]))
            assert p["clk"] == clk
            assert (p["s0"], p["s1"]) == (dec["s0"], dec["s1"])
        sub = inst["Xqdet"][1]
        pl = standin_ports(text, sub) if sub.endswith("_in") else ports(sub)
        p = dict(zip(pl, inst["Xqdet"][0]))
        assert (p["i"], p["q"], p["s0"], p["s1"]) == ("i", "q", dec["s0"], dec["s1"])
        if read == 2:
            assert (p["chop"], p["chopb"]) == ("chop", dec["chopb"])
        # det_en high (the calibration), chop low at the start
        assert "Vdet_en det_en 0 1.71000" in text.splitlines()
        assert "Vchop chop 0 0" in text.splitlines()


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
    for read, name in enumerate(("Xcmpi", "Xcmpq", "Xcmpqd")):
        inst = instances(deck(tmp_path, read=read))
        inp, inn, out = want[name]
        p = dict(zip(ports("qclk_cmp"), inst[name][0]))
        assert (p["clk"], p["inp"], p["inn"], p["out"]) == ("cmpclk", inp, inn, out)
        assert quad.CMP_OUT[read] == out
        # the detector's outputs that the presets and the comparator use are the same nodes
        tag, det, outp, outn = quad.DETS[read]
        p = dict(zip(ports(inst["X" + det[1:]][1]), inst["X" + det[1:]][0]))
        assert (p["outp"], p["outn"]) == (outp, outn)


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
    assert "Cwfbclk fbclk 0 3f" in lines
