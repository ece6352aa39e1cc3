"""The lock criterion of the loop rows, and the figures printed under it.

Locked (1) when, over the last `cycles` reference cycles, the mean output frequency lies within
`ppm` of N x f_ref, and the reference-to-feedback edge offset moves by less than `pp_s` peak to peak.
"""
from dataclasses import dataclass

import numpy as np

from .wave import MeasurementError, frequency, pair_offsets


@dataclass
class LockResult:
    locked: int
    freq_err_ppm: float
    offset_pp_ps: float
    static_offset_ps: float
    settle_ns: float
    window_ns: tuple

    def figures(self):
        return {
            "locked": self.locked,
            "freq_err_ppm": self.freq_err_ppm,
            "offset_pp_ps": self.offset_pp_ps,
            "static_offset_ps": self.static_offset_ps,
            "settle_ns": self.settle_ns,
        }


def judge(ref_edges, fb_edges, out_edges, n_div, f_ref, cycles=100, ppm=100.0, pp_s=10e-12,
          settle_band_s=5e-12):
    """Apply the criterion to rising-edge times of the reference, the feedback and the output.

    The window is the last `cycles` reference periods. Offsets are feedback minus reference
    (positive: feedback late). settle_ns is the time of the last reference edge whose offset lies
    farther than settle_band_s from the window's mean offset (0 if none does).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if n_div < 1 or f_ref <= 0:
        raise ValueError("n_div and f_ref must be positive")
    if ref_edges.size < cycles + 1:
        raise MeasurementError(
            f"{ref_edges.size} reference edges, {cycles + 1} needed for the lock window")
    t0, t1 = ref_edges[-cycles - 1], ref_edges[-1]
    inside = out_edges[(out_edges >= t0) & (out_edges <= t1)]
    f_out = frequency(inside, min_cycles=cycles)
    f_want = n_div * f_ref
    err_ppm = (f_out - f_want) / f_want * 1e6
    half_period = 0.5 / f_ref
    win_ref = ref_edges[-cycles - 1:]
    offsets = pair_offsets(win_ref, fb_edges, half_period)
    pp = float(offsets.max() - offsets.min())
    mean_off = float(offsets.mean())
    all_off = pair_offsets(ref_edges, fb_edges, np.inf)
    away = np.nonzero(np.abs(all_off - mean_off) > settle_band_s)[0]
    settle = float(ref_edges[away[-1]]) if away.size else 0.0
    locked = int(abs(err_ppm) < ppm and pp < pp_s)
    return LockResult(locked, float(err_ppm), pp * 1e12, mean_off * 1e12, settle * 1e9,
                      (t0 * 1e9, t1 * 1e9))
