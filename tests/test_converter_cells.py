"""Tests of the checks that a bench's netlist holds the four converters that its deck wires
(benches/div.py has_ring, studies/step_study.py run_env), on known netlists."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "studies"))
import div  # noqa: E402
import step_study  # noqa: E402
from qclk_meas import spice  # noqa: E402

XT = "xt0 xt1 xt2 xt3 xt4 xt5"
DT = "dt0 dt1 dt2 dt3 dt4 dt5"
CELLS = {
    "qclk_ring": "vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss",
    "qclk_bias": "vctrl en band0 band1 band2 vbn vbp vdd vss",
    "qclk_d2s": f"inp inn vbn {XT} {DT} out vdd vss",
    "qclk_d2s_i": f"inp inn vbn {XT} out vdd vss",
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


def _subckts(path):
    """{subckt name: [instance lines]} of a SPICE file (continuation lines not used here)."""
    out, cur = {}, None
    for line in open(path).read().splitlines():
        if line.startswith(".subckt"):
            cur = line.split()[1]
            out[cur] = []
        elif line.startswith(".ends"):
            cur = None
        elif cur and line[:1] in "XxCc":
            out[cur].append(line)
    return out


def _param(line, key):
    for word in line.split():
        if word.startswith(key + "="):
            return float(word.split("=", 1)[1])
    return None


def test_i_fixed_load_matches_q_delay_trim_at_mid_code():
    """I's fixed delay-trim load is Q's at mid-code: the same unit width and length on o3, 32
    units on (bit 5) and 31 off (bits 0-4), for NMOS and PMOS alike; a unit resized in one
    converter and not the other moves I against Q."""
    cells = _subckts(os.path.join(ROOT, "analog", "qclk_d2s.spice"))
    q = {ln.split()[0]: ln for ln in cells["qclk_d2s"]}
    i = {ln.split()[0]: ln for ln in cells["qclk_d2s_i"]}
    for kind in ("n", "p"):
        units = [q[f"XMd{kind}{k}"] for k in range(6)]
        assert [_param(u, "m") or 1 for u in units] == [1, 2, 4, 8, 16, 32]
        w = {_param(u, "w") for u in units}
        ln = {_param(u, "l") for u in units}
        assert len(w) == 1 and len(ln) == 1
        on, off = i[f"XMd{kind}on"], i[f"XMd{kind}off"]
        assert _param(on, "m") == 32 and _param(off, "m") == 31
        for dev in (on, off):
            assert (_param(dev, "w"), _param(dev, "l")) == (next(iter(w)), next(iter(ln)))
            # junction areas follow the width (ad = 0.29 W)
            assert _param(dev, "ad") == pytest.approx(0.29 * _param(dev, "w"), rel=1e-3)


def test_crossing_trim_reference_is_on_the_ring_bias():
    """The crossing DACs' reference: Mrq on the back end's vbn port (the ring's tail bias, as
    qclk_core wires it), the one gate there (the ring's bias sees no DAC unit); no DAC unit or
    base on nbias (their gate charge moved the input stage's tail bias on a code change); Q and
    I pass their vbn port to the back end, and qclk_core wires both to the ring's vbn."""
    cells = _subckts(os.path.join(ROOT, "analog", "qclk_d2s.spice"))
    bk = {ln.split()[0]: ln for ln in cells["qclk_d2s_bk"] if ln.split()}
    on_vbn = [n for n, ln in bk.items() if n.startswith("XM") and ln.split()[2] == "vbn"]
    assert on_vbn == ["XMrq"] and (_param(bk["XMrq"], "m") or 1) == 1
    for name, ln in bk.items():
        if name.startswith(("XMu", "XMub", "XMnb")):
            assert ln.split()[2] == "vq", ln
    assert [n for n, ln in bk.items() if n.startswith("XM") and ln.split()[2] == "nbias"] == ["XMrn"]
    for conv in ("qclk_d2s", "qclk_d2s_i"):
        xbk = next(ln for ln in cells[conv] if ln.split()[0] == "Xbk").split()
        assert xbk[1] == "vbn" and xbk[-1] == "qclk_d2s_bk"
    core = [ln for ln in _subckts(os.path.join(ROOT, "analog", "qclk_core.spice"))["qclk_core"]
            if ln.split()]
    for inst in ("Xd2si", "Xd2sq"):
        assert next(ln for ln in core if ln.split()[0] == inst).split()[3] == "vbn"
    assert next(ln for ln in core if ln.split()[0] == "Xring").split()[1] == "vbn"


def _mos(line):
    """(drain, gate, source, model, w, l, m) of a MOS instance line."""
    w = line.split()
    return w[1], w[2], w[3], w[5], _param(line, "w"), _param(line, "l"), _param(line, "m") or 1


def test_crossing_dac_steers_every_unit_through_cascode_switches():
    """The crossing DAC steers each bit's units (PMOS on vq, 2^k of them) to the pull-up's
    diode gy or to the pull-down's gn, never off: two PMOS switches from the bit's drain node,
    to gy gated by the bit's local complement and to gn gated by the bit; the complement is a
    local inverter on the bit. The reference diode is the DAC's own unit (a unit carries a
    fixed share of the reference at every corner), and gy is mirrored 1:1 into gp."""
    cells = _subckts(os.path.join(ROOT, "analog", "qclk_d2s.spice"))
    bk = {ln.split()[0]: ln for ln in cells["qclk_d2s_bk"] if ln.split()}
    unit = _mos(bk["XMu0"])[3:6]
    for k in range(6):
        d, g, s, model, w, l, m = _mos(bk[f"XMu{k}"])
        assert (g, s, m) == ("vq", "vdd", 1 << k) and (model, w, l) == unit
        up = [_mos(x) for n, x in bk.items() if n.startswith("XM") and _mos(x)[2] == d
              and _mos(x)[0] == "gy"]
        dn = [_mos(x) for n, x in bk.items() if n.startswith("XM") and _mos(x)[2] == d
              and _mos(x)[0] == "gn"]
        assert len(up) == 1 and len(dn) == 1
        assert up[0][1] == f"xb{k}" and dn[0][1] == f"xt{k}"
        assert up[0][3:] == dn[0][3:] and "pfet" in up[0][3]      # the same switch each way
        inv = [_mos(x) for x in bk.values() if x.split()[0].startswith("XM")
               and _mos(x)[0] == f"xb{k}"]
        assert sorted(i[1] for i in inv) == [f"xt{k}", f"xt{k}"] and len(inv) == 2
    gq = _mos(bk["XMgq"])
    assert (gq[0], gq[1]) == ("vq", "vq") and gq[3:6] == unit and gq[6] == 16
    gy, ym = _mos(bk["XMgy"]), _mos(bk["XMym"])
    assert (gy[0], gy[1], ym[0], ym[1]) == ("gy", "gy", "gp", "gy")
    assert gy[3:] == ym[3:]


def test_delay_trim_bits_drive_their_gates_through_scaled_buffers():
    """Each delay bit k: 2^k transmission-gate units on o3, their PMOS gates on db<k> from a
    local inverter on dt<k> and their NMOS gates on dn<k> from a second inverter on db<k>, both
    of 2^k fingers (the same per unit in every bit); dt<k> drives nothing but the first
    inverter. I's fixed load: the same units and inverters, the 32 on with bit 5's inverters
    (input at vdd), the 31 off with the inverters of bits 0-4 together (input at vss)."""
    cells = _subckts(os.path.join(ROOT, "analog", "qclk_d2s.spice"))
    q = {ln.split()[0]: ln for ln in cells["qclk_d2s"] if ln.split()}
    i = {ln.split()[0]: ln for ln in cells["qclk_d2s_i"] if ln.split()}
    for k in range(6):
        n, p = _mos(q[f"XMdn{k}"]), _mos(q[f"XMdp{k}"])
        assert (n[1], p[1], n[2], p[2]) == (f"dn{k}", f"db{k}", "o3", "o3")
        assert n[6] == p[6] == 1 << k
        for dev, inp, out in (("Man", f"dt{k}", f"db{k}"), ("Map", f"dt{k}", f"db{k}"),
                              ("Mbn", f"db{k}", f"dn{k}"), ("Mbp", f"db{k}", f"dn{k}")):
            x = _mos(q[f"X{dev}{k}"])
            assert (x[0], x[1], x[6]) == (out, inp, 1 << k), q[f"X{dev}{k}"]
            assert x[3:6] == _mos(q[f"X{dev}0"])[3:6]
        on_dt = [nm for nm, ln in q.items() if nm.startswith("XM") and _mos(ln)[1] == f"dt{k}"]
        assert sorted(on_dt) == [f"XMan{k}", f"XMap{k}"]
    for tag, inp, m in (("on", "vdd", 32), ("off", "vss", 31)):
        assert _mos(i[f"XMdn{tag}"])[1:3] == (f"dn{tag}", "o3")
        assert _mos(i[f"XMdp{tag}"])[1:3] == (f"db{tag}", "o3")
        for dev, g in (("Man", inp), ("Map", inp), ("Mbn", f"db{tag}"), ("Mbp", f"db{tag}")):
            x = _mos(i[f"X{dev}{tag}"])
            assert x[1] == g and x[3:6] == _mos(q[f"X{dev}0"])[3:6] and x[6] == m
