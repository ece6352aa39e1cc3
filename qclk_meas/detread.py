"""A detector's own reading of its input, taken at its drivers' inputs.

Each detector of the output path (qclk_ddet on I and on Q, qclk_qdet) ends in two drivers, dp and
dn, each an inverter driving a rail-to-rail square wave into an RC low-pass with no DC load, so
that the settled outp - outn is the mean of v(dp) less the mean of v(dn). The drivers' inputs
(n1 and n2 in qclk_ddet, dpb and dnb in qclk_qdet) are logic-level signals that nothing loads
but the drivers' gates: the share of a period that each spends low is the share that its
driver's output spends high, which is what the low-pass and the comparator read. Unlike the
drivers' outputs, whose levels sag by the driver's on-resistance times the current into the
low-pass (about 0.2 V right after det_en rises, when the low-pass starts from the rails), the
inputs hardly depend on the low-pass's charge. The drivers' reading is that pair of shares (fp,
fn: of the period that dp and dn are driven high) in the unit of the detector's input,
  duty detectors:        50 + 50 (fp - fn), in % of duty (at chop 0, I's duty for an ideal chain;
                         at chop 1, 100 % less it, as the detector inverts its input there),
  quadrature detector:   90 + 90 (fp - fn), in degrees (at chop 0, the spacing of Q after I).
Each share is taken from the input's crossings of vdd/2 (high_fraction). A share taken as 1 less
the input's mean over vdd read the same on a settled low-pass, but moved by up to 0.7 % of duty
in the output path while the low-pass was still settling after det_en rose, where the crossings
moved by under 0.1 %: the drivers' transitions, slowed by the low-pass's current, act back on
their inputs' edges through the drivers' gate-to-drain capacitance more than on the moment those
cross vdd/2 (the runs: docs/failures/det-balance-stimulus-edges.md). Everything from
the detector's input to its drivers (the input gates' threshold, the chop's paths) is in the
reading; the drivers, the low-pass and the comparator come after it. Every function raises
MeasurementError where its input can't give the figure.
"""
import numpy as np

from qclk_meas.wave import MeasurementError

CENTRE = {"duty": 50.0, "quad": 90.0}


def reading(kind, frac_p, frac_n):
    """The drivers' reading (module docstring) from the shares of the period that dp and dn are
    driven high: kind "duty" (in %) or "quad" (in degrees)."""
    if kind not in CENTRE:
        raise MeasurementError(f"a detector's kind is duty or quad, not {kind!r}")
    for v in (frac_p, frac_n):
        if v is None or not np.isfinite(v) or not 0.0 <= v <= 1.0:
            raise MeasurementError(f"a high fraction {v!r} is not within 0..1")
    c = CENTRE[kind]
    return c + c * (frac_p - frac_n)


def gain_v(kind, vdd):
    """Volts of settled outp - outn per unit of the drivers' reading (per % of duty, per degree)
    for ideal rail-to-rail drivers: vdd (fp - fn) over the reading's c (fp - fn)."""
    if kind not in CENTRE:
        raise MeasurementError(f"a detector's kind is duty or quad, not {kind!r}")
    return vdd / CENTRE[kind]


def _times(values, name):
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise MeasurementError(f"{name}: crossing times are not a list of finite numbers")
    if np.any(np.diff(a) <= 0):
        raise MeasurementError(f"{name}: crossing times do not advance")
    return a


def high_fraction(rises, falls, t0, t1):
    """The fraction of [t0, t1) that a signal spends above its level, from the times at which it
    crosses the level rising and falling inside that window. The crossings must alternate, and
    there must be at least one: the first one tells the state at t0 (high before a falling one).
    """
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasurementError(f"window [{t0!r}, {t1!r}) is empty")
    r = _times(rises, "rises")
    f = _times(falls, "falls")
    for name, e in (("rises", r), ("falls", f)):
        if e.size and (e[0] < t0 or e[-1] >= t1):
            raise MeasurementError(f"{name}: a crossing lies outside the window")
    edges = sorted([(t, 1) for t in r] + [(t, 0) for t in f])
    if not edges:
        raise MeasurementError("no crossing in the window: the signal does not switch")
    kinds = [k for _, k in edges]
    if any(a == b for a, b in zip(kinds[:-1], kinds[1:])):
        raise MeasurementError("rising and falling crossings do not alternate")
    high = kinds[0] == 0            # a falling crossing first: high at t0
    t_prev, above = t0, 0.0
    for t, k in edges:
        if high:
            above += t - t_prev
        high = bool(k)
        t_prev = t
    if high:
        above += t1 - t_prev
    return above / (t1 - t0)


def crossings_from(edge, t0, t1, lead):
    """Every crossing that edge(t_from, n) gives (the n-th crossing after t_from, or None where
    the transient has not reached it) within [t0, t1), searched from t0 - lead (a crossing
    within one time step after a measure's start is not found)."""
    out, n = [], 1
    while True:
        e = edge(t0 - lead, n)
        if e is None or e >= t1:
            return [x for x in out if x >= t0]
        out.append(e)
        n += 1
        if n > 10000:
            raise MeasurementError("more than 10000 crossings in a window")


def reading_from(edge, kind, nodes, t0, t1, lead):
    """The drivers' reading over [t0, t1) (a whole number of the input's periods) from the
    crossings of the two drivers' inputs (nodes: dp's, dn's) that edge(node, "rise" or "fall",
    t_from, n) gives (crossings_from): each driver's output is high while its input is low."""
    fr = []
    for node in nodes:
        r = crossings_from(lambda t, n: edge(node, "rise", t, n), t0, t1, lead)
        f = crossings_from(lambda t, n: edge(node, "fall", t, n), t0, t1, lead)
        try:
            fr.append(1.0 - high_fraction(r, f, t0, t1))
        except MeasurementError as exc:
            raise MeasurementError(f"{node} over [{t0:.6e}, {t1:.6e}): {exc}") from None
    return reading(kind, *fr)
