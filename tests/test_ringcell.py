"""Tests of bench ringcell's own measurement (benches/ringcell.py): spacing, spacing_error."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import ringcell  # noqa: E402
from qclk_meas import wave  # noqa: E402

F = 700e6


def pair(t, lag_deg, duty=0.5):
    """Stage 1's differential signal, and stage 3's lagging it by lag_deg. duty != 0.5 puts an
    offset on stage 3's signal, which moves its rising and falling crossings apart."""
    w = 2 * np.pi * F
    d1 = np.sin(w * t)
    off = np.cos(np.pi * duty)          # sin(x) + off crosses zero away from 0 and pi
    d3 = np.sin(w * t - np.radians(lag_deg)) + off
    return d1, d3


def test_known_spacing():
    t = np.linspace(0, 40e-9, 200001)
    d1, d3 = pair(t, 93.0)
    rise, fall, n = ringcell.spacing(t, d1, d3, 5e-9)
    assert rise == pytest.approx(93.0, abs=0.02) and fall == pytest.approx(93.0, abs=0.02)
    assert n >= 20
    assert ringcell.spacing_error(rise, fall) == pytest.approx(3.0, abs=0.02)


def test_leading_stage_three_reads_below_ninety():
    # a sign swapped: stage 3 at 87 degrees reads 87, not 93
    t = np.linspace(0, 40e-9, 200001)
    rise, fall, _ = ringcell.spacing(t, *pair(t, 87.0), 5e-9)
    assert rise == pytest.approx(87.0, abs=0.02) and fall == pytest.approx(87.0, abs=0.02)


def test_rise_and_fall_apart_and_their_mean():
    # a positive offset on stage 3 moves its rising crossing earlier and its falling one later,
    # by the same angle (asin(cos(0.45 pi)) = 9 degrees): the mean keeps the spacing
    t = np.linspace(0, 40e-9, 200001)
    rise, fall, _ = ringcell.spacing(t, *pair(t, 90.0, duty=0.45), 5e-9)
    assert rise == pytest.approx(81.0, abs=0.05) and fall == pytest.approx(99.0, abs=0.05)
    assert ringcell.spacing_error(rise, fall) == pytest.approx(0.0, abs=0.02)
    assert ringcell.spacing_error(80.0, 90.0) == pytest.approx(5.0)
    assert ringcell.spacing_error(95.0, 96.0) == pytest.approx(5.5)


def test_no_oscillation_fails():
    t = np.linspace(0, 40e-9, 2001)
    with pytest.raises(wave.MeasurementError):
        ringcell.spacing(t, np.full_like(t, 0.3), np.full_like(t, -0.3), 5e-9)
    d1, _ = pair(t, 90.0)
    with pytest.raises(wave.MeasurementError):
        ringcell.spacing(t, d1, np.full_like(t, 0.5), 5e-9)
