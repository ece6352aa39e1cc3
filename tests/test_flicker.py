"""The flicker table's interpolation of the gate voltage that carries a given current."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "studies"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import flicker  # noqa: E402
from qclk_meas import spice  # noqa: E402


def test_crossing_known_answer():
    v = np.linspace(0.2, 1.5, 1301)
    i = 1e-4 * (v - 0.5) * (v > 0.5)          # 100 uA/V above 0.5 V
    assert flicker.crossing(v, i, 30e-6) == pytest.approx(0.8, abs=1e-6)
    assert flicker.crossing(v, i, 60e-6) == pytest.approx(1.1, abs=1e-6)


def test_crossing_never_reached_fails():
    v = np.linspace(0.2, 1.5, 50)
    with pytest.raises(spice.SimulationError):
        flicker.crossing(v, 1e-6 * v, 1e-3)


def test_crossing_already_above_at_start_fails():
    v = np.linspace(0.2, 1.5, 50)
    with pytest.raises(spice.SimulationError):
        flicker.crossing(v, 1e-3 + 0 * v, 1e-4)
