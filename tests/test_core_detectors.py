"""Tests of qclk_core's wiring of the PFD's reset, the detectors' shared decode and the
comparators (analog/qclk_core.spice): each instance against its subcircuit's ports by name."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
ANALOG = os.path.join(ROOT, "analog")


def subckts():
    """{name: (ports, X lines as token lists)} of every subcircuit in analog/."""
    out = {}
    for fn in sorted(os.listdir(ANALOG)):
        if not fn.endswith(".spice"):
            continue
        text = open(os.path.join(ANALOG, fn)).read().replace("\n+", " ")
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S):
            ports = [p for p in m.group(2).split() if "=" not in p]
            lines = [ln.split() for ln in m.group(3).splitlines()
                     if ln.strip() and ln[0] in "Xx"]
            out[m.group(1)] = (ports, lines)
    return out


def pins(name="qclk_core"):
    """{instance: {port: node}} of a subcircuit's instances of project subcircuits; an instance
    whose node count differs from its subcircuit's port count fails."""
    subs = subckts()
    got = {}
    for w in subs[name][1]:
        sub = [t for t in w[1:] if "=" not in t][-1]
        if sub not in subs:
            continue
        nodes = [t for t in w[1:] if "=" not in t][:-1]
        ports = subs[sub][0]
        if len(nodes) != len(ports):
            raise ValueError(f"{w[0]}: {len(nodes)} nodes for the {len(ports)} ports of {sub}")
        got[w[0]] = (sub, dict(zip(ports, nodes)))
    return got


def test_pfd_reset_is_hold():
    sub, p = pins()["Xpfd"]
    assert sub == "qclk_pfd"
    assert (p["ref"], p["fb"], p["rst"]) == ("ref", "fb", "hold")


def test_one_decode_drives_the_duty_detectors_and_the_quadrature_detector_reads_det_en_and_chop():
    core = pins()
    decs = [k for k, (s, _) in core.items() if s == "qclk_detdec"]
    assert len(decs) == 1
    d = core[decs[0]][1]
    assert (d["en"], d["chop"]) == ("det_en", "chop")
    for inst, clk in (("Xddi", "i"), ("Xddq", "q")):
        sub, p = core[inst]
        assert sub == "qclk_ddet"
        # the dividers' ends from the decode's s0b and s1b, the exchange from chop and chopb
        assert (p["clk"], p["s0b"], p["s1b"], p["chop"], p["chopb"]) == \
            (clk, d["s0b"], d["s1b"], "chop", d["chopb"])
    sub, p = core["Xqdet"]
    assert sub == "qclk_qdet"
    # the quadrature detector's first gates read det_en itself, its exchanges chop (local lines)
    assert (p["i"], p["q"], p["en"], p["chop"]) == ("i", "q", "det_en", "chop")
    # no detector reads en (the loop's enable)
    for inst in ("Xddi", "Xddq", "Xqdet", decs[0]):
        assert "en" not in core[inst][1].values()


def test_comparators_read_their_detectors_on_cmpclk():
    core = pins()
    det = {"Xddi": core["Xddi"][1], "Xddq": core["Xddq"][1], "Xqdet": core["Xqdet"][1]}
    for cmp_, src, out in (("Xcmpi", "Xddi", "cmpi"), ("Xcmpq", "Xddq", "cmpq"),
                           ("Xcmpqd", "Xqdet", "cmpqd")):
        sub, p = core[cmp_]
        assert sub == "qclk_cmp"
        assert (p["clk"], p["inp"], p["inn"], p["out"]) == \
            ("cmpclk", det[src]["outp"], det[src]["outn"], out)


def test_a_node_left_out_fails(tmp_path, monkeypatch):
    # the same reader on a copy of the files whose qdet instance lost a node
    for fn in os.listdir(ANALOG):
        text = open(os.path.join(ANALOG, fn)).read()
        if fn == "qclk_core.spice":
            text = re.sub(r"^(Xqdet \S+ \S+) \S+", r"\1", text, flags=re.M)
        (tmp_path / fn).write_text(text)
    monkeypatch.setattr(sys.modules[__name__], "ANALOG", str(tmp_path))
    with pytest.raises(ValueError):
        pins()
