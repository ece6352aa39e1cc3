"""Block parameters of the qclk loop at one corner: LoopParams, read and written as JSON.

Every figure comes from a block simulation at the corner (qclk_decks/blockparams.py, run by bench
`model`), or, in the example files of tests/cases/, was typed in from the last whole sign-off's
figures; `source` says which.

Conventions (analog/CONVENTIONS.md):
- vctrl is the filter node's voltage against vss; the filter returns to vdd; a lower vctrl gives
  a higher frequency. The tuning table holds f(band, vctrl) as measured.
- kvco is the magnitude of the ring's gain, |df/dvctrl| in Hz/V (f falls as vctrl rises).
- icp_up[code]: the current that `up` pulls out of vctrl; icp_dn[code]: the current that `dn`
  pushes into it (A), code 0..15.
- pd_gain: the PFD and pump's small-signal gain near zero offset, as a share of the nominal:
  (d charge per reference cycle / d offset) / icp, measured at code pd_gain_code, offset = ref
  edge ahead of fb edge; 1.0 is the ideal tri-state detector and pump (charge icp * offset).
- static_offset_s: the ref-to-fb offset (ref ahead, s) at which the net charge per cycle is zero.
- r1, c1, c2: the filter as the kit's devices give it at the corner (R1 in series with C1 from
  vctrl to vdd, C2 from vctrl to vdd, C2 including what else loads vctrl).
- div_delay_s: ring edge at the divider's input to fb's edge; pfd_delay_s: an input edge to the
  pump's switches; reset_delay_s: the PFD's minimum pulse (both outputs on, in phase).
- hold_v: the preset that hold puts on vctrl; hold_tau_s: the time constant of its approach.
"""
import dataclasses
import json
import math
import pathlib

import numpy as np
from scipy.interpolate import PchipInterpolator

RATIOS = (4, 5, 6, 7)
CODES = tuple(range(16))


class ParamsError(ValueError):
    """A parameters file is missing, garbled or incomplete."""


@dataclasses.dataclass
class LoopParams:
    corner: str
    vdd: float
    temp_c: float
    f_ref: float
    tuning: dict            # band (int) -> {"vctrl": [V], "f": [Hz]}, vctrl increasing
    kvco: dict              # N (int) -> band (int) -> {"vctrl": V, "kvco": Hz/V}
    icp_up: list            # A, per code 0..15
    icp_dn: list            # A, per code 0..15
    pd_gain: float
    pd_gain_code: int
    static_offset_s: float
    r1: float
    c1: float
    c2: float
    div_delay_s: float
    pfd_delay_s: float
    reset_delay_s: float
    hold_v: float
    hold_tau_s: float
    vctrl_lo: float         # pump compliance: the lowest vctrl the up side still pulls to
    vctrl_hi: float         # and the highest the dn side pushes to
    ring_start_s: float     # from en rising to a running ring
    source: str

    def __post_init__(self):
        self.tuning = {int(b): {"vctrl": [float(x) for x in d["vctrl"]],
                                "f": [float(x) for x in d["f"]]}
                       for b, d in self.tuning.items()}
        self.kvco = {int(n): {int(b): {"vctrl": float(e["vctrl"]), "kvco": float(e["kvco"])}
                              for b, e in d.items()}
                     for n, d in self.kvco.items()}
        self.icp_up = [float(x) for x in self.icp_up]
        self.icp_dn = [float(x) for x in self.icp_dn]
        self.validate()
        self._interp = {}
        for b, d in self.tuning.items():
            v = np.asarray(d["vctrl"])
            self._interp[b] = PchipInterpolator(v, np.log(np.asarray(d["f"])), extrapolate=True)

    # ------------------------------------------------------------------------------------------
    def validate(self):
        if not self.tuning:
            raise ParamsError("no tuning table")
        for b, d in self.tuning.items():
            v, f = np.asarray(d["vctrl"]), np.asarray(d["f"])
            if v.size < 2 or v.size != f.size:
                raise ParamsError(f"band {b}: tuning table needs >= 2 points of vctrl and f")
            if np.any(np.diff(v) <= 0):
                raise ParamsError(f"band {b}: vctrl must increase")
            if np.any(~np.isfinite(f)) or np.any(f <= 0):
                raise ParamsError(f"band {b}: frequencies must be finite and positive")
            if np.any(np.diff(f) >= 0):
                raise ParamsError(f"band {b}: frequency must fall as vctrl rises")
        if len(self.icp_up) != 16 or len(self.icp_dn) != 16:
            raise ParamsError("icp_up and icp_dn need one current per code 0..15")
        if min(self.icp_up + self.icp_dn) <= 0:
            raise ParamsError("pump currents must be positive")
        for name in ("f_ref", "r1", "c1", "c2", "pd_gain", "vdd", "hold_tau_s"):
            x = getattr(self, name)
            if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
                raise ParamsError(f"{name} must be a positive number, not {x!r}")
        for name in ("div_delay_s", "pfd_delay_s", "reset_delay_s", "ring_start_s"):
            x = getattr(self, name)
            if not (math.isfinite(x) and x >= 0):
                raise ParamsError(f"{name} must be >= 0, not {x!r}")
        if not 0 < self.vctrl_lo < self.vctrl_hi < self.vdd:
            raise ParamsError("need 0 < vctrl_lo < vctrl_hi < vdd")
        if not self.vctrl_lo < self.hold_v < self.vctrl_hi:
            raise ParamsError("hold_v must lie inside the pump's compliance")
        for n, d in self.kvco.items():
            for b, e in d.items():
                if b not in self.tuning or not e["kvco"] > 0:
                    raise ParamsError(f"kvco N={n} band {b}: unknown band or gain not > 0")

    # ------------------------------------------------------------------------------------------
    def freq(self, band, vctrl):
        """Ring frequency (Hz) in a band at vctrl (array or scalar): PCHIP through log f of the
        tuning table, extrapolated beyond its ends."""
        return np.exp(self._interp[int(band)](vctrl))

    def kvco_local(self, band, vctrl):
        """|df/dvctrl| (Hz/V) of the interpolated tuning curve."""
        p = self._interp[int(band)]
        return -p(vctrl, 1) * np.exp(p(vctrl))

    def vrange(self, band):
        v = self.tuning[int(band)]["vctrl"]
        return v[0], v[-1]

    def vctrl_for(self, band, f):
        """vctrl at which the band runs at f, or None if f lies outside the measured range."""
        lo, hi = self.vrange(band)
        if not self.freq(band, hi) <= f <= self.freq(band, lo):
            return None
        a, b = lo, hi
        for _ in range(80):
            m = 0.5 * (a + b)
            if self.freq(band, m) > f:
                a = m
            else:
                b = m
        return 0.5 * (a + b)

    def bands_reaching(self, f):
        """Bands whose measured control range reaches f: list of (band, vctrl)."""
        out = []
        for b in sorted(self.tuning):
            v = self.vctrl_for(b, f)
            if v is not None:
                out.append((b, v))
        return out

    def kvco_at(self, n, band):
        """The ring's gain at N x f_ref in a band (Hz/V): the measured figure where the bench
        gave one, else the slope of the tuning table."""
        e = self.kvco.get(int(n), {}).get(int(band))
        if e is not None:
            return e["kvco"]
        v = self.vctrl_for(band, n * self.f_ref)
        if v is None:
            raise ParamsError(f"band {band} does not reach {n * self.f_ref / 1e6:g} MHz")
        return float(self.kvco_local(band, v))

    def icp(self, code):
        """Mean of the up and dn currents of a code (A)."""
        return 0.5 * (self.icp_up[int(code)] + self.icp_dn[int(code)])

    # ------------------------------------------------------------------------------------------
    def to_dict(self):
        d = {f.name: getattr(self, f.name) for f in dataclasses.fields(self)}
        d["tuning"] = {str(b): v for b, v in sorted(self.tuning.items())}
        d["kvco"] = {str(n): {str(b): e for b, e in sorted(v.items())}
                     for n, v in sorted(self.kvco.items())}
        return d

    def to_json(self, path):
        pathlib.Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, d):
        names = [f.name for f in dataclasses.fields(cls)]
        missing = [n for n in names if n not in d]
        if missing:
            raise ParamsError("parameters missing: " + ", ".join(missing))
        extra = [k for k in d if k not in names and not k.startswith("_")]
        if extra:
            raise ParamsError("unknown parameters: " + ", ".join(extra))
        try:
            return cls(**{n: d[n] for n in names})
        except (TypeError, KeyError, AttributeError) as exc:
            raise ParamsError(f"garbled parameters: {exc}") from exc

    @classmethod
    def from_json(cls, path):
        p = pathlib.Path(path)
        if not p.is_file():
            raise ParamsError(f"{p}: no such parameters file")
        try:
            d = json.loads(p.read_text())
        except json.JSONDecodeError as exc:
            raise ParamsError(f"{p}: not JSON: {exc}") from exc
        if not isinstance(d, dict):
            raise ParamsError(f"{p}: not a parameters object")
        return cls.from_dict(d)
