"""The output path for the logic bench: I and Q duty cycles and the I-to-Q spacing as functions
of the three trims, with seeded errors, and the three comparator decisions with the chop.

  duty_i  = 50 + err_i + step_duty (ixt - 32)          (%)
  duty_q  = 50 + err_q + step_duty (qxt - 32)          (%)
  spacing = 90 + err_s + step_deg  (qdt - 32)          (degrees, Q after I)

  e (the true error):  duty - 50, or spacing - 90;  o: the detector's and comparator's offset,
  in the same unit.  A comparator decides on a detector reading r that follows its target
      s e + o   (s = +1 at chop 0, -1 at chop 1: the detector's inputs exchanged)
  through a first-order lag of time constant tau_s (the detector's RC; a disabled detector rests
at the reading of 0 % duty or 0 degrees), and gives [r > 0]:
  decision(chop = 0) = [e + o > 0], decision(chop = 1) = [-e + o > 0] once settled.

Polarity as the interface gives it: a higher ixt (qxt) raises I's (Q's) duty; a higher qdt
delays Q (more spacing); a decision of 1 means above 50 % (above 90 degrees).

Figures, all typed in, none measured by this module:
- Trim steps, from an earlier version of the converter (its header then: bench conv_spread with
  the codes set from the start at 400 or 704 MHz, tt, schematic, no mismatch, 2026-12-21): the
  crossing trim 0.249 % of duty a code near mid-code (codes 28-36) at 704 MHz, taken here as
  0.25 % at 700 MHz, and 0.169 % at 400 MHz (0.17); the delay trim 0.391 degree a code at 704
  MHz (0.39) and 0.260 degree at 400 MHz (0.26). Between and beyond the two points each step is
  the straight line through them (an interpolation, not a run; it is used here at 560 and 910
  MHz too). The present converters (make trim-sweep, tt, no mismatch; docs/tables/trim_sweep.md)
  step 0.18 and 0.25 % a code at 400 and 700 MHz and the delay trim 0.38 and 0.59 degree; the
  model was not updated to them. The model is linear in the code: the converters' range is not
  (at 700 MHz, tt, the present crossing trim runs from 32.5 % at code 0 to 72.5 % at 63).
- Offsets (seeded, normal): duty detector and comparator 0.32 % sigma, quadrature detector and
  comparator 0.88 degree sigma, from the earlier detectors' headers (0.31 % and 0.87 degree
  under mismatch, with the comparator's 0.09 % and 0.16 degree). What the chop cancels on the
  present detectors, half the difference of the balance points at chop 0 and chop 1 that bench
  det's measurement finds in bench quad's runs (make quad-samples and make quad-pvt, 22 runs;
  docs/tables/quad_samples.md, quad_pvt.md), has a root mean square of 0.63 % of duty (-1.29 to
  -0.07 %, mostly systematic) and 0.68 degree (-1.30 to +1.76); the model was not updated to
  them. The model draws them about zero; the residual that the chop's mean leaves (bench det's
  resid_* figures) is not modelled.
- Errors before trim (seeded, normal): 1.5 % of duty and 2 degrees sigma: test inputs chosen
  to need trimming, not a figure of the converters.
- tau_s 35 ns: the detectors' slow time constant at ss, the slowest corner (bench det: the
  exponential fitted to the sampled output after a code step, 27-29 ns at tt, 36-40 ns at ss,
  19-22 ns at ff; from det_en rising 25-26, 34-35 and 19 ns); it was 75 ns with the
  two-section RC before.
The model has no coupling between the trims (qxt does not move the spacing, qdt no duty; the
converter's header gives -0.2 degree of spacing a crossing code at 700 MHz, which the delay trim,
searched last, takes up on the transistors).
What changed and why (this version): the converters' crossing trims now take their DACs'
reference mostly from the ring's tail bias, so the duty step grows at 400 MHz (0.11 % a code
before) and a little at 700 MHz (0.21); the delay trim's units are 0.75/0.15 um (0.42/0.15
before: 0.33 degree, 1.3 ps, a code at 700 MHz, which the model took as a fixed time step at
every frequency; the step in picoseconds is not fixed, 1.54 ps at 704 MHz and 1.81 ps at 400
MHz now, so the delay step is a straight line too). Before that the trim steps were 0.25 % and
0.25 degree a code at 700 MHz, scaled with the frequency, assumed before the converters were
simulated.
"""
import math

import numpy as np

MID = 32
CODES = 64
NAMES = ("duty_i", "duty_q", "quad")

STEP_DUTY_PCT_700 = 0.25      # % of duty per code at 700 MHz (the converter's header)
STEP_DUTY_PCT_400 = 0.17      # % of duty per code at 400 MHz (the converter's header)
STEP_DEG_700 = 0.39           # degree per code at 700 MHz (the converter's header)
STEP_DEG_400 = 0.26           # degree per code at 400 MHz (the converter's header)
F_MIN_MHZ, F_MAX_MHZ = 200.0, 1000.0   # where the straight line above is used at all


def duty_step_pct(f_mhz):
    """Duty change (%) a code of the crossing trim at f_mhz: the straight line through the
    converter's 400 and 700 MHz figures."""
    f = _freq(f_mhz)
    return STEP_DUTY_PCT_400 + (STEP_DUTY_PCT_700 - STEP_DUTY_PCT_400) * (f - 400.0) / 300.0


def spacing_step_deg(f_mhz):
    """Spacing change (degrees) a code of the delay trim at f_mhz: the straight line through the
    converter's 400 and 700 MHz figures."""
    f = _freq(f_mhz)
    return STEP_DEG_400 + (STEP_DEG_700 - STEP_DEG_400) * (f - 400.0) / 300.0


def _freq(f_mhz):
    f = float(f_mhz)
    if not F_MIN_MHZ <= f <= F_MAX_MHZ:
        raise ValueError(f"f_mhz = {f_mhz!r}: the trim steps are modelled from {F_MIN_MHZ:g} to "
                         f"{F_MAX_MHZ:g} MHz only")
    return f
SIGMA_OFF_DUTY_PCT = 0.32
SIGMA_OFF_DEG = 0.88
SIGMA_ERR_DUTY_PCT = 1.5
SIGMA_ERR_DEG = 2.0
TAU_S = 35e-9


class OutPath:
    """One sample of the output path. err and off: dicts over NAMES (% or degrees); missing
    entries are drawn from the seeded generator (seed None: all zero)."""

    def __init__(self, seed=None, f_mhz=700.0, err=None, off=None, tau_s=TAU_S,
                 step_duty_pct=None, step_deg=None):
        self.f_mhz = _freq(f_mhz)
        self.step = {
            "duty_i": step_duty_pct if step_duty_pct is not None
            else duty_step_pct(self.f_mhz),
            "quad": step_deg if step_deg is not None else spacing_step_deg(self.f_mhz),
        }
        if not (self.step["duty_i"] > 0 and self.step["quad"] > 0):
            raise ValueError(f"trim steps must be positive, not {self.step}")
        self.step["duty_q"] = self.step["duty_i"]
        rng = np.random.default_rng(seed) if seed is not None else None
        sig_e = {"duty_i": SIGMA_ERR_DUTY_PCT, "duty_q": SIGMA_ERR_DUTY_PCT, "quad": SIGMA_ERR_DEG}
        sig_o = {"duty_i": SIGMA_OFF_DUTY_PCT, "duty_q": SIGMA_OFF_DUTY_PCT, "quad": SIGMA_OFF_DEG}
        self.err, self.off = {}, {}
        for n in NAMES:
            de = rng.normal(0.0, sig_e[n]) if rng is not None else 0.0
            do = rng.normal(0.0, sig_o[n]) if rng is not None else 0.0
            self.err[n] = float((err or {}).get(n, de))
            self.off[n] = float((off or {}).get(n, do))
        for n in (err or {}):
            if n not in NAMES:
                raise ValueError(f"unknown error name {n!r}")
        for n in (off or {}):
            if n not in NAMES:
                raise ValueError(f"unknown offset name {n!r}")
        self.tau_s = float(tau_s)
        self.reading = {}        # detector readings (lagged s e + o)
        self.disable()

    # ---- the path ------------------------------------------------------------------------------
    @staticmethod
    def _code(c):
        c = int(c)
        if not 0 <= c < CODES:
            raise ValueError(f"trim code {c} outside 0..{CODES - 1}")
        return c

    def error(self, name, code):
        """True error (% or degrees) of one quantity at a trim code."""
        return self.err[name] + self.step[name] * (self._code(code) - MID)

    def duty_i_pct(self, ixt):
        return 50.0 + self.error("duty_i", ixt)

    def duty_q_pct(self, qxt):
        return 50.0 + self.error("duty_q", qxt)

    def spacing_deg(self, qdt):
        return 90.0 + self.error("quad", qdt)

    def errors(self, ixt, qxt, qdt):
        return {"duty_i": self.error("duty_i", ixt), "duty_q": self.error("duty_q", qxt),
                "quad": self.error("quad", qdt)}

    def best_code(self, name):
        """The code whose true error is smallest in magnitude (lower code on a tie)."""
        e = [abs(self.error(name, c)) for c in range(CODES)]
        return int(np.argmin(e))

    def in_range(self, name):
        """True when the error changes sign within the trim range."""
        return self.error(name, 0) <= 0.0 <= self.error(name, CODES - 1)

    # ---- detectors and comparators -------------------------------------------------------------
    def target(self, name, code, chop):
        s = -1.0 if chop else 1.0
        return s * self.error(name, code) + self.off[name]

    def settled_decision(self, name, code, chop):
        """The comparator's decision on a fully settled detector: 1 or 0."""
        return int(self.target(name, code, chop) > 0.0)

    def advance(self, dt_s, ixt, qxt, qdt, chop):
        """Let the three detector readings follow their targets for dt_s seconds."""
        if dt_s < 0:
            raise ValueError("time must not run backwards")
        a = 1.0 - math.exp(-dt_s / self.tau_s) if self.tau_s > 0 else 1.0
        codes = {"duty_i": ixt, "duty_q": qxt, "quad": qdt}
        for n in NAMES:
            t = self.target(n, codes[n], chop)
            self.reading[n] += (t - self.reading[n]) * a

    def disable(self):
        """Detectors off (det_en low): each output pair rests at outp = vss, outn = vdd, the
        reading of a 0 % duty (a 0 degree spacing): -50 % and -90 degrees."""
        self.reading = {"duty_i": -50.0, "duty_q": -50.0, "quad": -90.0}

    def decisions(self):
        """Comparator decisions on the readings now: (cmp_duty_i, cmp_duty_q, cmp_quad)."""
        return tuple(int(self.reading[n] > 0.0) for n in NAMES)
