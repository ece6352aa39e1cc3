"""Test stimulus shared by the measurement tests: a clock with linear edges, as an array."""
import numpy as np


def trapezoid(f, duty, t_stop, delay=0.0, step=1e-12, edge=20e-12, vdd=1.8):
    """A trapezoidal clock sampled every `step` from 0 to t_stop: it starts rising at
    delay + k/f, is high from delay + k/f + edge, starts falling duty/f after it started rising,
    and each edge is linear over `edge`. Returns (t, v)."""
    t = np.arange(0.0, t_stop, step)
    period = 1.0 / f
    phase = ((t - delay) / period) % 1.0
    tr = edge / period
    v = np.where(phase < tr, phase / tr,
                 np.where(phase < duty, 1.0,
                          np.where(phase < duty + tr, 1.0 - (phase - duty) / tr, 0.0)))
    return t, vdd * v
