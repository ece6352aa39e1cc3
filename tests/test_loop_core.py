"""Tests of bench loop's closed-loop deck on qclk_core (benches/loop.py): the core instantiated
as its netlist's pin list has it, the logic's levels while it waits for lock, the start from the
PFD's own reset (hold high at the operating point, no .ic on the PFD), and the corner's step."""
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]
import loop  # noqa: E402
from qclk_decks import loop_codes  # noqa: E402
from qclk_meas import spice  # noqa: E402

CORE = os.path.join(ROOT, "analog", "qclk_core.spice")


def netlist_pins(path=CORE):
    """The pin list of the .subckt qclk_core line and its + lines, read here on its own."""
    text = open(path).read()
    m = re.search(r"^\.subckt qclk_core ((?:.*\n)(?:\+.*\n)*)", text, re.M)
    assert m, f"{path}: no .subckt qclk_core line"
    return m.group(1).replace("\n+", " ").split()


def deck(tmp_path, corner="tt", vdd=1.8, **kw):
    env = {"dir": tmp_path, "header": "h.spice", "netlist": "c.spice", "vdd": vdd,
           "corner": corner}
    return loop.closed_loop_deck(env, 6, 3, 3, 0.95, 12e-9, 700e6, loop_codes.LPF_NODES,
                                 2e-6, **kw)


def lines_of(text, prefix):
    return [ln for ln in text.splitlines() if ln.startswith(prefix)]


def test_bench_wires_the_pins_of_the_netlist():
    pins = netlist_pins()
    assert len(pins) == 42 and pins[:2] == ["refin", "iref"] and pins[-2:] == ["vdd", "vss"]
    assert list(loop.core_pins()) == pins
    assert list(loop.CORE_PINS) == pins


def test_core_instantiated_as_the_netlist_has_it(tmp_path):
    text = deck(tmp_path)
    xcore = lines_of(text, "Xcore ")
    assert len(xcore) == 1
    words = xcore[0].split()
    assert words[-1] == "qclk_core"
    assert words[1:-1] == ["0" if p == "vss" else p for p in netlist_pins()]
    # the project's core itself is included, not a copy written by the bench
    assert f".include {loop.decks.CORE}" in text.splitlines()
    assert "qclk_core_loop" not in text


def test_logic_levels_while_waiting_for_lock(tmp_path):
    text = deck(tmp_path, vdd=1.71)
    src = {ln.split()[0]: ln.split()[1:] for ln in text.splitlines() if ln.startswith("V")}
    for name, node in (("Vdet_en", "det_en"), ("Vchop", "chop"), ("Vcmpclk", "cmpclk")):
        assert src[name] == [node, "0", "0"]
    assert src["Ven"] == ["en", "0", "1.7100"]
    # the trims at mid-code 32: bit 5 high, bits 0-4 low
    for t in ("ixt", "qxt", "qdt"):
        assert [src[f"V{t}{k}"][2] for k in range(6)] == ["0"] * 5 + ["1.7100"]


def test_comparator_outputs_carry_only_the_logic_input(tmp_path):
    text = deck(tmp_path)
    for n in ("cmpi", "cmpq", "cmpqd"):
        on = [ln.split() for ln in text.splitlines()
              if ln[:1] in "RCLrcl" and n in ln.split()[1:3]]
        assert len(on) == 1 and on[0][0].startswith("C"), on      # no resistor to ground
        assert 2e-15 <= float(on[0][3]) <= 8e-15                  # a few fF


def pwl_points(line):
    m = re.search(r"pwl\(([^)]*)\)", line)
    vals = [float(v) for v in m.group(1).split()]
    return list(zip(vals[0::2], vals[1::2]))


def test_hold_high_at_the_operating_point_and_falls_at_once(tmp_path):
    for vdd in (1.71, 1.89):
        text = deck(tmp_path, vdd=vdd)
        hold = lines_of(text, "Vhold ")
        assert len(hold) == 1 and hold[0].split()[1:3] == ["hold", "0"]
        pts = pwl_points(hold[0])
        assert pts[0] == (0.0, pytest.approx(vdd))               # reset at the operating point
        assert pts[-1][1] == 0.0                                 # released
        t_low = pts[-1][0]
        assert 0 < t_low <= 20e-12                               # within the first 20 ps
        assert all(t1 > t0 for (t0, _), (t1, _) in zip(pts, pts[1:]))


def test_no_ic_on_the_pfd(tmp_path):
    text = deck(tmp_path, vdd=1.89)
    ic = lines_of(text, ".ic ")
    assert len(ic) == 1
    entries = ic[0].split()[1:]
    assert not [e for e in entries if "xpfd" in e]
    assert sorted(entries) == sorted(["v(xcore.vctrl)=0.95000", "v(xcore.xlpf.nc1)=0.95000",
                                      "v(xcore.s1p)=1.8900", "v(xcore.s1n)=1.2900"])
    assert "pfd_reset_ics" not in dir(loop) and "PFD_STATE" not in dir(loop.decks)


def test_core_with_other_pins_fails(tmp_path):
    src = open(CORE).read()
    # I and Q exchanged: the same names in another order
    swapped = re.sub(r"^\+ cmpclk i q fb\b", "+ cmpclk q i fb", src, count=1, flags=re.M)
    assert swapped != src
    (tmp_path / "swap.spice").write_text(swapped)
    with pytest.raises(spice.SimulationError):
        loop.core_line(tmp_path / "swap.spice")
    # a pin fewer (no det_en), as the core was before
    old = re.sub(r"^(\.subckt qclk_core .*) hold det_en chop", r"\1 hold chop", src, count=1,
                 flags=re.M)
    assert old != src
    (tmp_path / "old.spice").write_text(old)
    with pytest.raises(spice.SimulationError):
        loop.core_line(tmp_path / "old.spice")
    (tmp_path / "none.spice").write_text("* no core here\n.subckt qclk_core_loop a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        loop.core_line(tmp_path / "none.spice")
    with pytest.raises(OSError):                                  # no netlist at all
        loop.core_line(tmp_path / "missing.spice")
    (tmp_path / "two.spice").write_text(src + src)
    with pytest.raises(spice.SimulationError):
        loop.core_line(tmp_path / "two.spice")
    assert loop.core_line().split()[1:-1] == ["0" if p == "vss" else p for p in netlist_pins()]


def test_step_is_finer_only_where_the_study_showed_wander():
    assert loop.max_step(0, "ff") == pytest.approx(20e-12)
    for corner, ratio in (("tt", 0), ("ss", 0), ("ff", 3), ("tt", 3), ("ss", 3)):
        assert loop.max_step(ratio, corner) == pytest.approx(25e-12)
    # a whole number of steps in each reference period at every corner and ratio
    for corner in ("tt", "ss", "ff"):
        for ratio in range(4):
            n = (1 / loop.F_REF) / loop.max_step(ratio, corner)
            assert abs(n - round(n)) < 1e-6


def test_closed_loop_deck_steps_at_the_corner_step(tmp_path):
    for corner, ratio, step in (("ff", 0, "2.0000e-11"), ("ff", 3, "2.5000e-11"),
                                ("tt", 0, "2.5000e-11")):
        env = {"dir": tmp_path, "header": "h.spice", "netlist": "c.spice", "vdd": 1.89,
               "corner": corner}
        text = loop.closed_loop_deck(env, 0, ratio, 3, 1.1, 12e-9, 400e6,
                                     loop_codes.LPF_NODES, 1e-8)
        assert lines_of(text, "tran ") == [f"tran {step} 1.0000e-08 0 {step}"]
