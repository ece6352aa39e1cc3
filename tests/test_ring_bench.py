"""Tests of the ring bench's own measurements (benches/ring.py): measure, envelope_start, kvco_at.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import ring  # noqa: E402
from qclk_meas import wave  # noqa: E402


def wave_data(f, amp, t_stop=40e-9, n=40001, grow=None, offset=1.3):
    t = np.linspace(0, t_stop, n)
    a = amp * (np.ones_like(t) if grow is None else np.clip(t / grow, 0, 1))
    d = a * np.sin(2 * np.pi * f * t)
    data = {"time": t, "v(s1p)": offset + d / 2, "v(s1n)": offset - d / 2}
    for k in ring.NODES[2:]:
        data[k] = np.full_like(t, -1e-4 if k.startswith("i(") else 0.8)
    return data


def test_measure_known_frequency():
    f, sw, mean, cycles = ring.measure(wave_data(700e6, 0.8), 10e-9)
    assert f == pytest.approx(700e6, rel=1e-4)
    assert sw == pytest.approx(0.8, rel=0.02)      # peak of the differential swing
    assert cycles >= 19
    assert mean["i(vring)"] == pytest.approx(-1e-4)


def test_measure_factor_two():
    f1, *_ = ring.measure(wave_data(400e6, 0.8), 10e-9)
    f2, *_ = ring.measure(wave_data(800e6, 0.8), 10e-9)
    assert f2 / f1 == pytest.approx(2.0, rel=1e-4)


def test_measure_rejects_small_or_growing_swing():
    with pytest.raises(wave.MeasurementError):
        ring.measure(wave_data(700e6, 0.2), 10e-9)            # below MIN_SWING
    with pytest.raises(wave.MeasurementError):
        ring.measure(wave_data(700e6, 0.8, grow=40e-9), 10e-9)  # not settled


def test_measure_rejects_missing_samples():
    with pytest.raises(wave.MeasurementError):
        ring.measure(wave_data(700e6, 0.8), 50e-9)


def test_envelope_start_known_time():
    # swing grows linearly from en (5 ns) to full at 35 ns: 90 % is reached near 32 ns
    t = np.linspace(0, 120e-9, 120001)
    a = 0.8 * np.clip((t - 5e-9) / 30e-9, 0, 1)
    d = a * np.sin(2 * np.pi * 500e6 * t)
    data = {"time": t, "v(s1p)": 1.3 + d / 2, "v(s1n)": 1.3 - d / 2}
    ts = ring.envelope_start(data, 5e-9)
    assert ts == pytest.approx(27e-9, abs=1.5e-9)


def test_envelope_start_no_oscillation_fails():
    t = np.linspace(0, 120e-9, 12001)
    data = {"time": t, "v(s1p)": np.full_like(t, 1.7), "v(s1n)": np.full_like(t, 1.7)}
    with pytest.raises(wave.MeasurementError):
        ring.envelope_start(data, 5e-9)


def test_kvco_secant_and_order():
    v = [0.5, 0.7, 0.9, 1.1]
    f = [900e6, 700e6, 500e6, 300e6]
    assert ring.kvco_at(v, f, 600e6) == pytest.approx(-1e9)
    assert ring.kvco_at(v, f, 1000e6) is None
    # a rising curve in the other order gives the opposite sign
    assert ring.kvco_at(v[::-1], f, 600e6) == pytest.approx(1e9)


def test_band_overlaps_known_answer_and_gap_sign():
    fmins = {0: 300e6, 1: 400e6, 2: 520e6}
    fmaxs = {0: 440e6, 1: 500e6, 2: 700e6}
    ov = ring.band_overlaps(fmins, fmaxs)
    assert ov[0] == pytest.approx(100 * 40 / 420)
    assert ov[1] == pytest.approx(100 * (500 - 520) / 510)   # a gap is negative
    assert min(ov) < 0


def test_worst_is_picked_in_either_order_and_keeps_its_sign():
    assert ring.worst_magnitude([0.05, -0.17, 0.12]) == pytest.approx(-0.17)
    assert ring.worst_magnitude([0.12, -0.17, 0.05][::-1]) == pytest.approx(-0.17)
    assert ring.worst_magnitude([0.19, 0.02]) == pytest.approx(0.19)
    assert ring.worst_magnitude([0.02, 0.19]) == pytest.approx(0.19)
    with pytest.raises(wave.MeasurementError):
        ring.worst_magnitude([])


def test_supply_sensitivity_known_answer_and_sign():
    # +1 % supply raises 700 MHz by 0.7 MHz, -1 % lowers it by 0.7 MHz: 0.1 %/%
    assert ring.supply_sensitivity(699.3e6, 700e6, 700.7e6, 0.01) == pytest.approx(0.1)
    assert ring.supply_sensitivity(700.7e6, 700e6, 699.3e6, 0.01) == pytest.approx(-0.1)
