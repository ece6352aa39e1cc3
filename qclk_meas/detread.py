"""A detector's own reading of its input: the duty detectors' clock mean (kind "duty_mean") and
the quadrature detector's drivers' reading (kind "quad").

Duty detectors (qclk_ddet on I and on Q), kind "duty_mean". No gate reads the clock: the clock
drives a three-section RC low-pass with no DC load, whose output pp settles at the clock's mean,
and the detector's chop exchanges pp with a mid-supply reference pn at the comparator's inputs,
so that the settled outp - outn is vdd (m - 1/2) at chop 0 and vdd (1/2 - m) at chop 1, m the
clock's mean over vdd. The detector's reading of its input is therefore the clock's own mean, in
% of duty:
  100 m at chop 0 and 100 - 100 m at chop 1, m = mean(v(clk)) / vdd
over a whole number of the clock's periods [t0, t1), vdd the detector block's supply (the
corner's). At chop 1 the reading holds the chop's inversion, as the settled output does, so that
the comparator reads 1 when the reading lies above its balance point at both chop states. The
clock's node is the detector's input itself (i for I's detector, q for Q's); everything after it
(the low-pass, the reference, the exchange and the comparator) comes after the reading. The back
end's nominal gain is vdd / 100 volts of settled outp - outn per % of the reading, at both chop
states (gain_v). In a running session the mean comes from ngspice's measure of the integral of
v(clk) over the window, divided by the window (mean_reading_from); from saved waveforms from the
trapezoid rule over the samples with the window's ends interpolated (mean_of_wave), as ngspice's
INTEG takes it. Not from ngspice's AVG: ngspice-45's AVG integrates over the time points from the
first at or after `from` to the last before `to` and divides by that span, so that the parts of
the window before the first and after the last time point drop out (scratch decks on a 19.84 ps
step over two periods of 700 MHz: a sine read 0.56 mV above its mean, a pulse clock whose window
ended on its low plateau 6.3 mV, 0.35 % of duty, below it; INTEG over the same windows, divided
by the window, read within 1e-5 of the mean, to its six printed digits).

Quadrature detector (qclk_qdet), kind "quad". It ends in two drivers, dp and dn, each an
inverter driving a rail-to-rail square wave into an RC low-pass with no DC load, so that the
settled outp - outn is the mean of v(dp) less the mean of v(dn). The drivers' inputs (dpb and
dnb) are logic-level signals that nothing loads but the drivers' gates: the share of a period
that each spends low is the share that its driver's output spends high, which is what the
low-pass and the comparator read. Unlike the drivers' outputs, whose levels sag by the driver's
on-resistance times the current into the low-pass, the inputs hardly depend on the low-pass's
charge. The drivers' reading is that pair of shares (fp, fn: of the period that dp and dn are
driven high) in degrees,
  90 + 90 (fp - fn) (at chop 0, the spacing of Q after I),
each share taken from the input's crossings of vdd/2 (high_fraction). Everything from the
detector's input to its drivers (the input gates' threshold, the chop's paths) is in the
reading; the drivers, the low-pass and the comparator come after it. Its back end's nominal gain
is vdd / 90 volts per degree (gain_v).

Every function raises MeasurementError where its input can't give the figure.
"""
import numpy as np

from qclk_meas.wave import MeasurementError

CENTRE = {"duty_mean": 50.0, "quad": 90.0}
DRIVER_KINDS = ("quad",)             # the kinds read at two drivers' inputs (reading())


def reading(kind, frac_p, frac_n):
    """The drivers' reading (module docstring) from the shares of the period that dp and dn are
    driven high: kind "quad" (in degrees)."""
    if kind not in DRIVER_KINDS:
        raise MeasurementError(f"a detector read at its drivers is of kind quad, not {kind!r}")
    for v in (frac_p, frac_n):
        if v is None or not np.isfinite(v) or not 0.0 <= v <= 1.0:
            raise MeasurementError(f"a high fraction {v!r} is not within 0..1")
    c = CENTRE[kind]
    return c + c * (frac_p - frac_n)


def _check_vdd(vdd):
    if vdd is None or not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"a supply of {vdd!r} V is not a positive number")


def gain_v(kind, vdd):
    """Volts of settled outp - outn per unit of the detector's reading: for kind "duty_mean"
    vdd / 100 per % (vdd (m - 1/2) over 100 (m - 1/2), at either chop state); for kind "quad"
    vdd / 90 per degree, ideal rail-to-rail drivers' vdd (fp - fn) over the reading's 90 (fp -
    fn)."""
    if kind not in CENTRE:
        raise MeasurementError(f"a detector's kind is duty_mean or quad, not {kind!r}")
    if kind == "duty_mean":
        _check_vdd(vdd)
        return vdd / 100.0
    return vdd / CENTRE[kind]


def mean_reading(mean_v, vdd, chop):
    """A duty detector's reading (kind "duty_mean", % of duty) from its clock's mean mean_v (V)
    over whole periods: 100 mean_v / vdd at chop 0, 100 less that at chop 1. A mean that is not
    finite or lies outside 0..vdd, a supply that is not positive, or a chop state other than 0
    or 1 fails."""
    _check_vdd(vdd)
    if isinstance(chop, bool) or chop not in (0, 1):
        raise MeasurementError(f"a chop state is 0 or 1, not {chop!r}")
    if mean_v is None or not np.isfinite(mean_v) or not 0.0 <= mean_v <= vdd:
        raise MeasurementError(f"a clock's mean of {mean_v!r} V is not within 0..{vdd:g} V")
    m = 100.0 * mean_v / vdd
    return m if chop == 0 else 100.0 - m


def _window(t0, t1):
    if t0 is None or t1 is None or not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasurementError(f"window [{t0!r}, {t1!r}) is empty")


def mean_reading_from(integ, node, t0, t1, vdd, chop):
    """A duty detector's reading over [t0, t1) (a whole number of its clock's periods) from a
    running session: integ(node, t0, t1) gives the integral of v(node) over the window in V s
    (ngspice's `meas tran ... integ v(node) from=t0 to=t1`), its mean that over t1 - t0
    (mean_reading)."""
    _window(t0, t1)
    try:
        return mean_reading(integ(node, t0, t1) / (t1 - t0), vdd, chop)
    except MeasurementError as exc:
        raise MeasurementError(f"{node} over [{t0:.6e}, {t1:.6e}): {exc}") from None


def mean_of_wave(t, v, t0, t1):
    """The mean of the waveform (t, v) over [t0, t1]: the trapezoid rule over its samples, the
    window's ends interpolated. A window that is empty or that the waveform does not cover,
    samples that are not finite, or time that does not advance, fails."""
    _window(t0, t1)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("a waveform is two lists of equal length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasurementError("a waveform's samples are not finite or its time does not advance")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(f"the waveform ({t[0]:.6e} .. {t[-1]:.6e} s) does not cover "
                               f"[{t0:.6e}, {t1:.6e}]")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate([[t0], t[inside], [t1]])
    vs = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (t1 - t0))


def mean_reading_wave(t, v, t0, t1, vdd, chop):
    """A duty detector's reading over [t0, t1) (whole periods) from its clock's saved waveform
    (mean_of_wave, mean_reading)."""
    return mean_reading(mean_of_wave(t, v, t0, t1), vdd, chop)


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
