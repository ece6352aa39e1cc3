"""Known-answer tests of the divider bench's own measurements (benches/div.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import div  # noqa: E402
from qclk_meas.wave import MeasurementError  # noqa: E402

VDD = 1.8


def clock(t, f, delay=0.0, duty=0.5, edge=20e-12):
    phase = ((t - delay) * f) % 1.0
    tr = edge * f
    v = np.where(phase < tr, phase / tr, np.where(phase < duty, 1.0,
                 np.where(phase < duty + tr, 1 - (phase - duty) / tr, 0.0)))
    return VDD * v


def data_for(f_in, n_out, r, delay=150e-12, current=60e-6, cycles=80):
    t = np.arange(0, cycles / f_in, 1e-12)
    d = {"time": t, f"v(clk{r})": clock(t, f_in, 0.2 / f_in),
         f"v(out{r})": clock(t, f_in / n_out, 0.2 / f_in + delay),
         f"i(vdut{r})": np.full(t.shape, current)}
    return d


def test_a_right_division_passes_and_a_wrong_one_fails():
    f = 1e9
    for r in div.RATIOS:
        ok, rises = div.judge(data_for(f, 4 + r, r), r, f, VDD)
        assert ok and rises >= div.MIN_RISES
        wrong = 5 + r if r < 3 else 6
        ok, _ = div.judge(data_for(f, wrong, r), r, f, VDD)
        assert not ok


def test_too_few_output_edges_fail():
    f = 1e9
    d = data_for(f, 7, 3, cycles=30)  # about 4 output edges
    ok, rises = div.judge(d, 3, f, VDD)
    assert not ok and rises < div.MIN_RISES


def test_power_and_delay_known_answer():
    f = 700e6
    d = data_for(f, 6, 2, delay=230e-12, current=50e-6)
    p, dly = div.power_and_delay(d, 2, f, VDD)
    assert p == pytest.approx(VDD * 50e-6, rel=1e-6)
    assert dly == pytest.approx(230e-12, abs=2e-12)  # a swapped edge would read far more


def test_power_and_delay_fail_without_clock_edges():
    f = 700e6
    d = data_for(f, 6, 2)
    d["v(clk2)"] = np.zeros_like(d["time"])
    with pytest.raises(MeasurementError):
        div.power_and_delay(d, 2, f, VDD)


def test_a_run_of_the_bench_length_judges_n7_and_the_last_periods_only():
    # RUN_CYCLES input periods at N = 7 give at least MIN_RISES output rises, and a slip before
    # the last CHECK_PERIODS output periods does not fail a run whose last periods are right
    f = 2e9
    d = data_for(f, 7, 3, cycles=div.RUN_CYCLES)
    ok, rises = div.judge(d, 3, f, VDD)
    assert ok and rises >= div.MIN_RISES == div.CHECK_PERIODS + 1
    d = data_for(f, 7, 3, cycles=div.RUN_CYCLES)
    t = d["time"]
    early = t < 10 / f              # the first output period runs at 6, not 7
    d["v(out3)"] = np.where(early, clock(t, f / 6, 0.2 / f + 150e-12), d["v(out3)"])
    assert div.judge(d, 3, f, VDD)[0]
    late = t > (div.RUN_CYCLES - 12) / f  # a slip inside the checked periods fails
    d["v(out3)"] = np.where(late, clock(t, f / 6, 0.2 / f + 150e-12), d["v(out3)"])
    assert not div.judge(d, 3, f, VDD)[0]


def test_grid_and_bisection_resolution():
    # 400 MHz and 700 MHz, then steps of 2; six bisection steps of a factor-2 bracket leave
    # 2 ** (1/64), the 1.1 % of the bench's header
    assert div.GRID_HZ[:2] == [400e6, div.F_POWER]
    steps = np.array(div.GRID_HZ[2:])
    assert np.allclose(steps[1:] / steps[:-1], 2.0) and steps[0] == 1.4e9
    lo, hi = 1.4e9, 2.8e9
    for _ in range(div.BISECT_STEPS):
        lo = math.sqrt(lo * hi)         # every step passes: lo climbs toward hi
    assert hi / lo == pytest.approx(2 ** (1 / 64), rel=1e-9)
