"""Tests of bench det's deck (qclk_decks/detdeck.py, circuit): the detector block first and in
order, as qclk_core has it; no ideal element in the deck and no source on a net of the IP; the
stimulus's output stage is the converter's own lines."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT]
from qclk_decks import decks, detdeck  # noqa: E402

D2S = os.path.join(ROOT, "analog", "qclk_d2s.spice")


def deck(tmp_path, f=700e6, vdd=1.8):
    env = {"dir": tmp_path, "header": "h.spice", "netlist": D2S, "vdd": vdd}
    stim = detdeck.Stimulus(f, vdd)
    text, saves = detdeck.circuit(env, f, stim, 80e-9)
    return text, saves


def elements(text):
    """The deck's element lines (not comments, not dot lines, not inside a .subckt)."""
    out, inside = [], False
    for ln in text.splitlines()[1:]:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = True
        elif w[0].lower().startswith(".ends"):
            inside = False
        elif not inside and not w[0].startswith("."):
            out.append(w)
    return out


def test_the_detector_block_comes_first_and_in_the_cores_order(tmp_path):
    text, _ = deck(tmp_path)
    els = elements(text)
    block = [ln.split() for ln in decks.core_lines(decks.DETECTOR_BLOCK).splitlines()]
    assert els[:len(block)] == block
    assert [w[0] for w in els[:len(block)]] == list(decks.DETECTOR_BLOCK)
    # nothing before it in the deck but the title and the includes
    head = text.split(block[0][0] + " ")[0].splitlines()[1:]
    assert all(ln.startswith(".include ") for ln in head if ln.strip())


def test_no_ideal_element_and_no_source_on_an_ip_net(tmp_path):
    text, _ = deck(tmp_path)
    els = elements(text)
    assert not [w for w in els if w[0][0].upper() in "SWBEGFH"]
    block = [ln.split() for ln in decks.core_lines(decks.DETECTOR_BLOCK).splitlines()]
    ip_nets = {n for w in block for n in w[1:-1]} - {"vdd", "vss"}
    assert {"i", "q", "det_en", "chop", "cmpclk", "ddip", "qdp"} <= ip_nets
    for w in els:
        if w[0][0].upper() in "VI":
            nodes = set(w[1:3])
            assert not nodes & ip_nets, w
    # the inputs reach the IP through kit transistors: the logic's inverters and the stages
    drivers = {w[-2] for w in els if w[0].startswith("X_lg_")}
    assert drivers == {"det_en", "chop", "cmpclk"}
    stages = {w[2] for w in els if w[0].startswith("X_st_")}
    assert stages == {"i", "q"}


def test_the_stage_is_the_converters_own_output_inverters(tmp_path):
    text, _ = deck(tmp_path)
    sub = re.search(r"^\.subckt det_outstage .*?^\.ends det_outstage", text, re.M | re.S).group(0)
    own = open(D2S).read()
    for name in ("XMi3n", "XMi3p", "XMi4n", "XMi4p", "Cwo3", "Cwout"):
        line = next(ln for ln in sub.splitlines() if ln.startswith(name + " "))
        assert re.search(rf"^{re.escape(line)}$", own, re.M), name
    # a netlist without the converter's back end fails
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt qclk_other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(detdeck.spice.SimulationError):
        detdeck.stage_lines(bad)


def test_the_comparator_clock_is_a_logic_driver_with_a_pulse_source(tmp_path):
    text, _ = deck(tmp_path)
    lines = text.splitlines()
    src = next(ln for ln in lines if ln.startswith("V_lg_cmpclk "))
    # the source is high while the clock is low: pulse from vdd to 0, period 8 N / fout
    m = re.search(r"pulse\(1\.8000 0 \S+ \S+ \S+ \S+ (\S+)\)", src)
    assert m and float(m.group(1)) == pytest.approx(8 * 7 / 700e6)
    assert any(ln.startswith("X_lg_cmpclk lgi_cmpclk 0 0 vddl vddl cmpclk ") for ln in lines)
    text4, _ = deck(tmp_path, f=400e6)
    src4 = next(ln for ln in text4.splitlines() if ln.startswith("V_lg_cmpclk "))
    assert float(src4.split()[-1].rstrip(")")) == pytest.approx(8 * 4 / 400e6)


def test_bench_det_reads_and_saves_the_nodes_that_bench_quad_reads(tmp_path):
    from qclk_decks import outpath
    assert detdeck.DRIVERS == outpath.DRIVERS
    assert detdeck.INPUTS == outpath.INPUTS == {"ddi": "i", "ddq": "q"}
    assert detdeck.KIND == outpath.DET_KIND
    # the duty detectors are read at their inputs (the clock's mean), the quadrature detector at
    # its drivers' inputs; every detector by one of the two
    assert set(detdeck.INPUTS) | set(detdeck.DRIVERS) == {t for t, *_ in detdeck.DETS}
    assert not set(detdeck.INPUTS) & set(detdeck.DRIVERS)
    _, saves = deck(tmp_path)
    for pair in detdeck.DRIVERS.values():
        for node in pair:
            assert f"v({node})" in saves
    for node in detdeck.INPUTS.values():
        assert f"v({node})" in saves
    # the stimulus is sine sources: no pulse source, whose corners would be breakpoints
    text, _ = deck(tmp_path)
    assert all("pulse(" not in ln for ln in text.splitlines() if ln.startswith("V_st_"))
    assert sum(ln.startswith("V_st_") and " sin(" in ln for ln in text.splitlines()) == 2


class _IntegSession:
    """A session whose INTEG measures give a clock of mean `mean` V over any window."""

    def __init__(self, mean):
        self.mean = mean
        self.specs = []

    def meas(self, name, spec):
        self.specs.append(spec)
        w = dict(x.split("=") for x in spec.split() if "=" in x)
        return self.mean * (float(w["to"]) - float(w["from"]))


def test_a_duty_detectors_reading_is_its_inputs_mean_at_the_runs_chop(tmp_path):
    env = {"dir": tmp_path, "header": "h.spice", "netlist": D2S, "vdd": 1.71}
    r = detdeck.Run(env, 700e6, tmp_path)
    r.s = _IntegSession(0.8208)                   # 48 % of 1.71 V
    t1 = 300e-9
    assert r.reading("ddi", t1) == pytest.approx(48.0)
    t0 = t1 - detdeck.READ_PERIODS / 700e6
    assert r.s.specs[-1] == f"integ v(i) from={t0:.9e} to={t1:.9e}"
    assert r.reading("ddq", t1) == pytest.approx(48.0)
    assert r.s.specs[-1].startswith("integ v(q) ")
    r.chop = 1
    assert r.reading("ddi", t1) == pytest.approx(52.0)
    # the back end's nominal gain: vdd / 100 per %
    assert r.g["ddi"] == pytest.approx(0.0171)
    r.s.mean = -0.1
    with pytest.raises(detdeck.spice.SimulationError):
        r.reading("ddi", t1)
