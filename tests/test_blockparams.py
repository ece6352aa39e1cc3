"""Tests of the model bench's own measurements (benches/blockparams.py, benches/model.py)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import blockparams as bp  # noqa: E402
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


def test_d2s_mid_reads_trim_width(tmp_path):
    for width in (5, 6):
        xt = " ".join(f"xt{k}" for k in range(width))
        dt = " ".join(f"dt{k}" for k in range(width))
        net = tmp_path / f"cells{width}.spice"
        net.write_text(f"* cells\n.subckt qclk_d2s inp inn {xt}\n+ {dt} out vdd vss\n.ends\n")
        mid = bp.d2s_mid({"netlist": str(net)}).split()
        assert len(mid) == 2 * width
        assert mid[width - 1] == "vdd" and mid[-1] == "vdd"
        assert mid.count("vdd") == 2
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt qclk_d2s inp inn xt0 xt2 dt0 out vdd vss\n.ends\n")
    with pytest.raises(spice.SimulationError):
        bp.d2s_mid({"netlist": str(bad)})
    with pytest.raises(spice.SimulationError):
        bp.d2s_mid({"netlist": str(tmp_path / "cells5.spice").replace("cells5", "none")})


def test_extra_capacitance_of_loads():
    f = np.logspace(4, 8, 41)
    za = z_model(f, 7.69e3, 52e-12, 3.3e-12)
    zb = 1.0 / (1.0 / za + 2j * math.pi * f * 0.2e-12)
    assert bp.extra_capacitance(f, za, zb) == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(spice.SimulationError):            # loads taking capacitance away
        bp.extra_capacitance(f, zb, za)


def test_pfd_gain_deck_starts_each_pfd_reset_and_disarmed():
    # the same start as the closed loop (decks.PFD_STATE), on each of the deck's own PFDs
    env = {"header": "h.spice", "netlist": "c.spice", "vdd": 1.8}
    deck = bp.pfd_deck(env, (-10e-12, 10e-12), 3, "pd")
    ics = [ln.split()[1:] for ln in deck.splitlines() if ln.startswith(".ic ")]
    assert len(ics) == 2
    for k, entries in enumerate(ics):
        got = dict(e[len(f"v(xpfd{k}."):].split(")=") for e in entries)
        assert got == {"qu": "0.0000", "qd": "0.0000", "qbu": "1.8000", "qbd": "1.8000",
                       "mau": "0.0000", "mad": "0.0000", "mabu": "1.8000", "mabd": "1.8000"}
