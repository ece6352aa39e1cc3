"""The output-path model of the logic bench (qclk_model/outpath.py)."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk_model.outpath import OutPath, duty_step_pct, spacing_step_deg  # noqa: E402


def test_path_known_values():
    # the converter's steps at 700 MHz: 0.21 % of duty and 0.33 degree a code
    op = OutPath(f_mhz=700.0, err={"duty_i": 0.84, "duty_q": -1.68, "quad": 3.96},
                 off={"duty_i": 0.0, "duty_q": 0.0, "quad": 0.0})
    assert op.step == pytest.approx({"duty_i": 0.21, "duty_q": 0.21, "quad": 0.33})
    assert op.duty_i_pct(32) == pytest.approx(50.84)
    assert op.duty_i_pct(36) == pytest.approx(51.68)       # higher code, more duty
    assert op.duty_q_pct(24) == pytest.approx(46.64)
    assert op.spacing_deg(20) == pytest.approx(90.0)       # 3.96 - 12 x 0.33 = 0: Q less late
    assert op.best_code("duty_i") == 28
    assert op.best_code("duty_q") == 40
    assert op.best_code("quad") == 20


def test_step_from_the_converter_figures():
    """0.21 % and 0.11 % a code at 700 and 400 MHz, the straight line between (0.16 % at
    550 MHz); the delay trim a fixed 1.3 ps: 0.33 degree at 700 MHz, 4/7 of it at 400."""
    z = {"duty_i": 0, "duty_q": 0, "quad": 0}
    a = OutPath(f_mhz=700.0, err=z)
    b = OutPath(f_mhz=400.0, err=z)
    c = OutPath(f_mhz=550.0, err=z)
    assert a.error("duty_i", 42) == pytest.approx(2.1)
    assert b.error("duty_i", 42) == pytest.approx(1.1)
    assert c.error("duty_q", 22) == pytest.approx(-1.6)
    assert a.error("quad", 40) == pytest.approx(2.64)
    assert b.error("quad", 40) == pytest.approx(2.64 * 4 / 7)
    assert duty_step_pct(700.0) == pytest.approx(0.21)
    assert spacing_step_deg(350.0) == pytest.approx(0.165)
    for f in (150.0, 1200.0):
        with pytest.raises(ValueError):
            OutPath(f_mhz=f)


def test_chop_decisions():
    # error +1 %, offset +0.5 %: chop 0 sees +1.5 (1), chop 1 sees -0.5 (0)
    op = OutPath(err={"duty_i": 1.0, "duty_q": -1.0, "quad": 0.0},
                 off={"duty_i": 0.5, "duty_q": 0.5, "quad": -0.2})
    assert op.settled_decision("duty_i", 32, 0) == 1
    assert op.settled_decision("duty_i", 32, 1) == 0
    # error -1, offset +0.5: chop 0 -0.5 (0), chop 1 +1.5 (1)
    assert op.settled_decision("duty_q", 32, 0) == 0
    assert op.settled_decision("duty_q", 32, 1) == 1
    # the offset alone decides where the error is zero, the same at both chops
    assert op.settled_decision("quad", 32, 0) == op.settled_decision("quad", 32, 1) == 0


def test_detector_lag():
    op = OutPath(err={"duty_i": 2.0, "duty_q": 0.0, "quad": 0.0},
                 off={"duty_i": 0.0, "duty_q": 0.0, "quad": 0.0}, tau_s=75e-9)
    assert op.reading["duty_i"] == -50.0                    # disabled: 0 % duty
    op.advance(75e-9, 32, 32, 32, 0)                        # one time constant
    assert op.reading["duty_i"] == pytest.approx(2.0 - 52.0 * math.exp(-1))
    assert op.decisions()[0] == 0                           # not settled yet: still negative
    op.advance(1e-6, 32, 32, 32, 0)
    assert op.reading["duty_i"] == pytest.approx(2.0, abs=1e-3)
    assert op.decisions()[0] == 1
    op.advance(1e-6, 32, 32, 32, 1)                         # chop: the reading turns over
    assert op.decisions()[0] == 0
    op.disable()
    assert op.decisions() == (0, 0, 0)


def test_range():
    # 700 MHz: the crossing trim reaches -6.72 / +6.51 %, the delay trim -10.56 / +10.23 deg
    op = OutPath(err={"duty_i": 10.0, "duty_q": 0.0, "quad": -11.0})
    assert not op.in_range("duty_i") and op.in_range("duty_q") and not op.in_range("quad")
    assert op.best_code("duty_i") == 0 and op.best_code("quad") == 63


def test_seeded():
    a, b, c = OutPath(seed=5), OutPath(seed=5), OutPath(seed=6)
    assert a.err == b.err and a.off == b.off
    assert a.err != c.err
    assert OutPath().err == {"duty_i": 0.0, "duty_q": 0.0, "quad": 0.0}


def test_bad_inputs():
    op = OutPath()
    with pytest.raises(ValueError):
        op.error("duty_i", 64)
    with pytest.raises(ValueError):
        op.error("duty_i", -1)
    with pytest.raises(ValueError):
        OutPath(err={"duty": 1.0})
    with pytest.raises(ValueError):
        OutPath(f_mhz=0)
    with pytest.raises(ValueError):
        OutPath(f_mhz=700.0, step_duty_pct=-0.2)
    with pytest.raises(ValueError):
        op.advance(-1e-9, 32, 32, 32, 0)
