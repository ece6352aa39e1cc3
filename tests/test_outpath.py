"""The output-path model of the logic bench (qclk_model/outpath.py)."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk_model.outpath import OutPath, duty_step_pct, spacing_step_deg  # noqa: E402


def test_path_known_values():
    # the converter's steps at 700 MHz: 0.25 % of duty and 0.39 degree a code
    op = OutPath(f_mhz=700.0, err={"duty_i": 1.0, "duty_q": -2.0, "quad": 4.68},
                 off={"duty_i": 0.0, "duty_q": 0.0, "quad": 0.0})
    assert op.step == pytest.approx({"duty_i": 0.25, "duty_q": 0.25, "quad": 0.39})
    assert op.duty_i_pct(32) == pytest.approx(51.0)
    assert op.duty_i_pct(36) == pytest.approx(52.0)        # higher code, more duty
    assert op.duty_q_pct(24) == pytest.approx(46.0)
    assert op.spacing_deg(20) == pytest.approx(90.0)       # 4.68 - 12 x 0.39 = 0: Q less late
    assert op.best_code("duty_i") == 28
    assert op.best_code("duty_q") == 40
    assert op.best_code("quad") == 20


def test_step_from_the_converter_figures():
    """0.25 % and 0.17 % a code at 700 and 400 MHz, the straight line between (0.21 % at
    550 MHz); the delay trim 0.39 and 0.26 degree, the straight line too."""
    z = {"duty_i": 0, "duty_q": 0, "quad": 0}
    a = OutPath(f_mhz=700.0, err=z)
    b = OutPath(f_mhz=400.0, err=z)
    c = OutPath(f_mhz=550.0, err=z)
    assert a.error("duty_i", 42) == pytest.approx(2.5)
    assert b.error("duty_i", 42) == pytest.approx(1.7)
    assert c.error("duty_q", 22) == pytest.approx(-2.1)
    assert a.error("quad", 40) == pytest.approx(3.12)
    assert b.error("quad", 40) == pytest.approx(2.08)
    assert duty_step_pct(700.0) == pytest.approx(0.25)
    assert spacing_step_deg(350.0) == pytest.approx(0.26 - 0.13 / 6)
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
    # 700 MHz: the crossing trim reaches -8.0 / +7.75 %, the delay trim -12.48 / +12.09 deg
    op = OutPath(err={"duty_i": 10.0, "duty_q": 0.0, "quad": -14.0})
    assert not op.in_range("duty_i") and op.in_range("duty_q") and not op.in_range("quad")
    assert op.best_code("duty_i") == 0 and op.best_code("quad") == 63
    # just inside the delay trim's reach (-12.0 deg: code 62.8), and unequal errors the other way
    op = OutPath(err={"duty_i": -6.0, "duty_q": 8.5, "quad": -12.0})
    assert op.in_range("duty_i") and not op.in_range("duty_q") and op.in_range("quad")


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
