"""Tests of the model bench's own measurements (qclk_decks/blockparams.py, benches/model.py)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from qclk_decks import blockparams as bp  # noqa: E402
from qclk_meas import spice  # noqa: E402


def z_model(f, r1, c1, c2):
    s = 2j * math.pi * np.asarray(f)
    return 1.0 / (s * c2 + s * c1 / (1 + s * r1 * c1))


def test_fit_filter_known_values_and_factor_two():
    f = np.logspace(4, 8, 41)
    r1, c1, c2 = bp.fit_filter(f, z_model(f, 7.69e3, 52e-12, 3.3e-12))
    assert r1 == pytest.approx(7.69e3, rel=1e-4)
    assert c1 == pytest.approx(52e-12, rel=1e-4)
    assert c2 == pytest.approx(3.3e-12, rel=1e-4)
    r1b, c1b, c2b = bp.fit_filter(f, z_model(f, 7.69e3, 104e-12, 3.3e-12))
    assert c1b == pytest.approx(2 * c1, rel=1e-3) and r1b == pytest.approx(r1, rel=1e-3)


def test_fit_filter_rejects_garbage():
    f = np.logspace(4, 8, 41)
    with pytest.raises(spice.SimulationError):
        bp.fit_filter(f[:3], z_model(f[:3], 7.69e3, 52e-12, 3.3e-12))
    with pytest.raises(spice.SimulationError):           # a plain resistor is no such filter
        bp.fit_filter(f, np.full(f.shape, 1e3 + 0j))
    z = z_model(f, 7.69e3, 52e-12, 3.3e-12)
    z[5] = np.nan
    with pytest.raises(spice.SimulationError):
        bp.fit_filter(f, z)


def test_kvco_points_exponential_curve():
    """f = f0 exp(-a v): the slope at f is a f, at the voltage where f = N x 100 MHz."""
    a, f0 = 1.4, 1.3e9
    grid = np.linspace(0.5, 1.2, 5)
    pts = bp.kvco_points(grid, f0 * np.exp(-a * grid))
    assert sorted(pts) == [4, 5, 6]                    # 7 x 100 MHz is above the band
    for n, e in pts.items():
        ft = n * 100e6
        assert e["vctrl"] == pytest.approx(math.log(f0 / ft) / a, abs=2e-3)
        assert e["kvco"] == pytest.approx(a * ft, rel=0.01)


def test_kvco_points_rejects_rising_curve():
    grid = np.linspace(0.5, 1.2, 5)
    with pytest.raises(spice.SimulationError):
        bp.kvco_points(grid, 1e8 * np.exp(1.4 * grid))


def test_line_fit_gain_offset_and_sign():
    icp = 10e-6
    offs = [-10e-12, 10e-12]
    # ideal detector: q = -icp (x - x0); x0 = +30 ps; gain 1.2
    q = [-1.2 * icp * (x - 30e-12) for x in offs]
    g, x0 = bp.line_fit(offs, q, icp)
    assert g == pytest.approx(1.2, rel=1e-9)
    assert x0 == pytest.approx(30e-12, rel=1e-9)
    # the same in the other order
    g2, x02 = bp.line_fit(offs[::-1], q[::-1], icp)
    assert (g2, x02) == pytest.approx((g, x0))
    with pytest.raises(spice.SimulationError):          # swapped sign: charge rising
        bp.line_fit(offs, [-x for x in q], icp)
    with pytest.raises(spice.SimulationError):
        bp.line_fit(offs[:1], q[:1], icp)


def converter_cells(bits=6, drop=None, q_ports=None):
    """A netlist of the four converters' .subckt lines, trims `bits` wide; `drop` leaves one
    out, `q_ports` gives qclk_d2s other ports (continuation lines as the kit's netlists)."""
    xt = " ".join(f"xt{k}" for k in range(bits))
    dt = " ".join(f"dt{k}" for k in range(bits))
    cells = {"qclk_d2s": q_ports or f"inp inn vbn {xt}\n+ {dt} out vdd vss",
             "qclk_d2s_i": f"inp inn vbn {xt} out vdd vss",
             "qclk_d2s_fb": "inp inn out vdd vss",
             "qclk_d2s_dum": "inp inn vdd vss"}
    return "* cells\n" + "".join(f".subckt {n} {p}\nR1 inp inn 1k\n.ends {n}\n"
                                   for n, p in cells.items() if n != drop)


def test_converters_checks_the_netlist_ports(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(converter_cells())
    lines = bp.converters({"netlist": str(net)}).splitlines()
    mid = "vss vss vss vss vss vdd"
    assert lines == [f"Xd2si s1p s1n vbn {mid} i vdd vss qclk_d2s_i",
                     f"Xd2sq s3p s3n vbn {mid} {mid} q vdd vss qclk_d2s",
                     "Xd2sf s2p s2n fbclk vdd vss qclk_d2s_fb",
                     "Xd2sd s4p s4n vdd vss qclk_d2s_dum"]
    # on other supply nodes (the ring bench's own converter supply)
    assert " vddc vss qclk_d2s_fb" in bp.converters({"netlist": str(net)}, vdd="vddc")


def test_converters_refuse_other_netlists(tmp_path):
    bad = {"five_bit": converter_cells(bits=5),
           "no_dummy": converter_cells(drop="qclk_d2s_dum"),
           "no_fb": converter_cells(drop="qclk_d2s_fb"),
           "gap": converter_cells(q_ports="inp inn vbn xt0 xt2 xt3 xt4 xt5 xt1 dt0 dt1 dt2 dt3 "
                                  "dt4 dt5 out vdd vss"),
           "no_bias": converter_cells(q_ports="inp inn xt0 xt1 xt2 xt3 xt4 xt5 dt0 dt1 dt2 dt3 "
                                      "dt4 dt5 out vdd vss"),
           "old_four": ".subckt qclk_d2s inp inn xt0 xt1 xt2 xt3 xt4 xt5 dt0 dt1 dt2 dt3 dt4 "
                       "dt5 out vdd vss\n.ends\n"}
    for name, text in bad.items():
        net = tmp_path / f"{name}.spice"
        net.write_text(text)
        with pytest.raises(spice.SimulationError):
            bp.converters({"netlist": str(net)})
    with pytest.raises(spice.SimulationError):
        bp.converters({"netlist": str(tmp_path / "none.spice")})


def test_tuning_loads_feedback_converter_and_input_stages(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(converter_cells())
    lines = bp.tuning_loads({"netlist": str(net)}).splitlines()
    assert lines == ["Xd2si s1p s1n vdd vss qclk_d2s_dum",
                     "Xd2sq s3p s3n vdd vss qclk_d2s_dum",
                     "Xd2sf s2p s2n fbclk vdd vss qclk_d2s_fb",
                     "Xd2sd s4p s4n vdd vss qclk_d2s_dum"]
    # the netlist's converters are still checked: a five-bit Q or a missing one fails
    for text in (converter_cells(bits=5), converter_cells(drop="qclk_d2s_i")):
        net.write_text(text)
        with pytest.raises(spice.SimulationError):
            bp.tuning_loads({"netlist": str(net)})


def test_ring_deck_holds_the_tuning_loads(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(converter_cells())
    env = {"netlist": str(net), "header": "h.spice", "vdd": 1.8}
    text, windows = bp.ring_deck(env, 3, [0.5, 0.8], lambda v: 500e6, lambda v: 800e6, "o.txt",
                                 1.0)
    assert "qclk_d2s_i" not in text and text.count("qclk_d2s_dum") == 3
    assert "Cdivin fbclk 0" in text and "Xdiv" not in text
    assert len(windows) == 2 and windows[0][1] <= windows[1][0]
    text, _ = bp.ring_deck(env, 3, [0.5], lambda v: 500e6, lambda v: 800e6, "o.txt", 1.0,
                           with_div=True)
    assert "Xdiv fbclk ratio0 ratio1 fb vdd vss qclk_div" in text and "Cdivin" not in text


def test_extra_capacitance_of_loads():
    f = np.logspace(4, 8, 41)
    za = z_model(f, 7.69e3, 52e-12, 3.3e-12)
    zb = 1.0 / (1.0 / za + 2j * math.pi * f * 0.2e-12)
    assert bp.extra_capacitance(f, za, zb) == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(spice.SimulationError):            # loads taking capacitance away
        bp.extra_capacitance(f, zb, za)


def test_pfd_gain_deck_starts_each_pfd_from_its_reset():
    # no .ic: each PFD's rst is high at the operating point and falls before the first edge
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": 1.8}
    offsets = (-10e-12, 10e-12)
    deck = bp.pfd_deck(env, offsets, 3, "pd")
    assert not [ln for ln in deck.splitlines() if ln.startswith(".ic")]
    pfds = [ln.split() for ln in deck.splitlines() if ln.startswith("Xpfd")]
    assert len(pfds) == 2 and all(w[3] == "prst" and w[-1] == "qclk_pfd" for w in pfds)
    src = [ln for ln in deck.splitlines() if ln.startswith("Vprst prst 0 pwl(")]
    assert len(src) == 1
    pts = [float(x) for x in src[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = pts[0::2], pts[1::2]
    assert levels[0] == pytest.approx(1.8) and levels[-1] == 0.0          # high, then released
    release = times[levels.index(0.0)]
    first_edge = 0.25 / bp.F_REF + min(offsets)
    assert 0 < release < first_edge


def _approach(v0, hv, tau, t_start=10e-9, stop=2e-6, n=4001):
    t = np.linspace(0, stop, n)
    v = np.where(t < t_start, v0, hv + (v0 - hv) * np.exp(-(t - t_start) / tau))
    return t, v


def test_hold_time_constant_known_approach_from_below_and_above():
    for v0, tau in ((0.3, 60e-9), (1.8, 120e-9)):
        t, v = _approach(v0, 0.92, tau)
        t10, got = bp.hold_time_constant(t, v, 0.92, 10e-9, v0)
        assert got == pytest.approx(tau, rel=0.02)
        assert t10 == pytest.approx(tau * math.log(abs(0.92 - v0) / 0.01), rel=0.02)
    # twice the time constant reads twice
    t, v = _approach(0.3, 0.92, 120e-9)
    assert bp.hold_time_constant(t, v, 0.92, 10e-9, 0.3)[1] == pytest.approx(120e-9, rel=0.02)


def test_hold_time_constant_fails_on_what_it_cannot_judge():
    t, v = _approach(0.3, 0.92, 60e-9, stop=0.1e-6)          # never within 10 mV
    with pytest.raises(spice.SimulationError):
        bp.hold_time_constant(t, v, 0.92, 10e-9, 0.3)
    t, v = _approach(0.925, 0.92, 60e-9)                     # starts inside the band
    with pytest.raises(spice.SimulationError):
        bp.hold_time_constant(t, v, 0.92, 10e-9, 0.925)
    t, v = _approach(0.3, 0.92, 60e-9)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(spice.SimulationError):
        bp.hold_time_constant(t, v, 0.92, 10e-9, 0.3)
    t, v = _approach(0.3, 0.92, 1e-12, t_start=0.0)          # within the band before hold rose
    with pytest.raises(spice.SimulationError):
        bp.hold_time_constant(t, v, 0.92, 1e-6, 0.3)


def test_hold_preset_takes_the_slower_start_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(bp.spice, "run", lambda *a, **k: None)
    env = {"vdd": 1.8, "dir": tmp_path, "header": "h", "netlist": "n"}
    for tau_lo, tau_hi in ((60e-9, 130e-9), (130e-9, 60e-9)):
        t, lo = _approach(0.3, 0.92, tau_lo)
        _, hi = _approach(1.8, 0.92, tau_hi)
        (tmp_path / "hold_op.txt").write_text("v(vctrl) = 9.200000e-01\n")
        rows = "\n".join(f"{a:.9e} {b:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, lo, hi))
        (tmp_path / "hold_tran.txt").write_text(
            "time v(vctrl) v(xlpf.nc1) v(vctrlu)\n" + rows + "\n")
        hv, tau = bp.hold_preset(env)
        assert hv == pytest.approx(0.92) and tau == pytest.approx(130e-9, rel=0.02)
    (tmp_path / "hold_op.txt").write_text("no operating point here\n")
    with pytest.raises(spice.SimulationError):
        bp.hold_preset(env)
