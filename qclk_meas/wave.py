"""Edge and timing measurements on sampled waveforms (numpy arrays of time and voltage).

Every function raises MeasurementError where the waveform can't give the figure asked for
(too few edges, a non-monotonic time axis, NaN samples), so that a bench never reports a zero or a
stale value in place of a measurement.
"""
import numpy as np


class MeasurementError(RuntimeError):
    """A figure could not be measured from the waveform given."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("the time axis is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples.

    edge: "rise" (from below to at-or-above), "fall" (from above to at-or-below) or "both".
    """
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        frac = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + frac * (t1 - t0)


def diff_crossings(t, vp, vn, edge="rise"):
    """Crossings of the differential signal vp - vn through zero."""
    t, vp = _check(t, vp)
    _, vn = _check(t, vn)
    return crossings(t, vp - vn, 0.0, edge)


def window(times, t_start=None, t_stop=None):
    times = np.asarray(times, dtype=float)
    keep = np.ones(times.shape, dtype=bool)
    if t_start is not None:
        keep &= times >= t_start
    if t_stop is not None:
        keep &= times <= t_stop
    return times[keep]


def frequency(edges, min_cycles=3):
    """Mean frequency over whole cycles between the first and last edge given."""
    edges = np.asarray(edges, dtype=float)
    cycles = edges.size - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{cycles} whole cycles found, at least {min_cycles} needed")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasurementError("edges do not advance in time")
    return cycles / span


def duty(rises, falls):
    """Mean duty cycle (share of the period spent high), from rising and falling edge times.

    Each high time runs from a rising edge to the next falling edge; the period is the mean
    rising-to-rising spacing over the same cycles.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    highs = []
    for r0, r1 in zip(rises[:-1], rises[1:]):
        f = falls[(falls > r0) & (falls < r1)]
        if f.size != 1:
            raise MeasurementError("rising and falling edges do not alternate")
        highs.append((f[0] - r0) / (r1 - r0))
    if len(highs) < 2:
        raise MeasurementError("fewer than two whole cycles for a duty cycle")
    return float(np.mean(highs))


def pair_offsets(ref_edges, fb_edges, max_offset):
    """For each reference edge, the time of the nearest feedback edge minus the reference edge.

    Positive: the feedback edge comes later than the reference. A reference edge with no feedback
    edge within max_offset is an error (the two are not paired: not locked, or a missed edge).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no edges to pair")
    idx = np.searchsorted(fb_edges, ref_edges)
    out = []
    for r, i in zip(ref_edges, idx):
        near = [fb_edges[j] for j in (i - 1, i) if 0 <= j < fb_edges.size]
        best = min(near, key=lambda f: abs(f - r))
        if abs(best - r) > max_offset:
            raise MeasurementError(
                f"reference edge at {r:.6e} s has no feedback edge within {max_offset:.3e} s")
        out.append(best - r)
    return np.asarray(out)


def mean_power(t, current, vdd, t_start, t_stop):
    """Mean power vdd * <i> over [t_start, t_stop], the current integrated by trapezoids.

    current is the current drawn from the supply (positive when the circuit takes power).
    """
    t, current = _check(t, current)
    if not t_stop > t_start or t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError("the power window lies outside the waveform")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    i = np.concatenate(([np.interp(t_start, t, current)], current[inside],
                        [np.interp(t_stop, t, current)]))
    return float(vdd * np.trapezoid(i, grid) / (t_stop - t_start))


def _edge_train(edges, min_edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < min_edges:
        raise MeasurementError(f"{edges.size} edges given, at least {min_edges} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("the edge times hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times do not advance")
    return edges


def period_jitter_rms(edges, min_edges=8):
    """Root-mean-square deviation of the periods (spacings of successive edges) from their mean."""
    periods = np.diff(_edge_train(edges, min_edges))
    return float(np.sqrt(np.mean((periods - periods.mean()) ** 2)))


def phase_wander_pp(edges, min_edges=8):
    """Peak-to-peak deviation of the edge times from the straight line k -> t0 + k T that fits
    them best (least squares): how far the edges move against an ideal clock of the same mean
    frequency and phase."""
    edges = _edge_train(edges, min_edges)
    k = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(k, edges, 1)
    resid = edges - (intercept + slope * k)
    return float(resid.max() - resid.min())
