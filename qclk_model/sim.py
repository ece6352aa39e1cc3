"""LoopSim: the qclk loop event by event, for the logic bench and the cold start.

The loop, as the blocks are wired (analog/CONVENTIONS.md, docs/loop-design.md):

  ref edge --(pfd_delay)--> PFD up;  fb edge --(pfd_delay)--> PFD dn       (tri-state PFD)
  up and dn both high --(reset_delay)--> both low
  pump: i = pd_gain (icp_dn dn - icp_up up)  into vctrl                   (dn pushes, up pulls)
  filter (to vdd):  C2 dv2/dt = i - (v2 - v1)/R1,   C1 dv1/dt = (v2 - v1)/R1,   v2 = vctrl
  ring: dphi/dt = f(band, vctrl)  (cycles; the tuning table of the corner)
  divider: a fb edge div_delay after every N-th ring cycle, N = 4 + ratio

Between two events the pump current is constant and the filter is solved exactly: with
lambda = (C1 + C2)/(R1 C1 C2), the difference d = v2 - v1 and the charge-weighted mean
vm = (C1 v1 + C2 v2)/(C1 + C2),

  d(t + h)  = d e^(-lambda h) + i/(C2 lambda) (1 - e^(-lambda h))
  vm(t + h) = vm + i h/(C1 + C2)
  v2 = vm + C1/(C1 + C2) d,   v1 = vm - C2/(C1 + C2) d.

The ring's phase is the integral of f(band, vctrl(t)) over that exact vctrl(t) (Gauss-Legendre,
8 nodes), and the time of the N-th ring cycle is found by Newton's method on that integral.

The static offset of the PFD and pump (the ref-ahead offset at which the net charge is zero) is
an extra delay on the ref side (offset > 0) or the fb side (offset < 0), less what the up/dn
mismatch over the reset pulse already gives. With hold = 1 both
filter nodes approach hold_v with the time constant hold_tau_s, and the PFD is held reset, as
qclk_core wires it (hold drives the PFD's rst): up and dn stay low, every edge that reaches the
PFD meanwhile is ignored, a reset under way is dropped, and the pump is idle. When hold falls
the PFD starts from its reset: the first edge to reach it after the release (ref or fb, each
after its lag) sets its side. The codes act from the time the loop has been simulated to (in the
logic bench: the next reference rising edge, whose own ref edge reaches the PFD pfd_delay_s
after it, so after the release). With en = 0 the ring is parked (no phase, no fb edge); after en
rises it runs after ring_start_s. (The logic holds hold high whenever en is low.)
The pump stops pulling (pushing) once vctrl reaches vctrl_lo (vctrl_hi), its compliance.

What it leaves out: pump mismatch other than icp_up against icp_dn, leakage, noise, the ring's
response time to vctrl and band changes, and the pump's charge sharing other than through
pd_gain (the measured small-signal gain near zero offset).

What changed and why (this version): under hold the PFD is held reset. Before, its state ran on
under hold and only the pump was idle, so at the release it could start with up or dn already
high from an edge that came during hold; the circuit's PFD is held reset by hold (qclk_core), so
the closed loop starts from the PFD's reset on the transistors and here alike.
"""
import heapq
import math

import numpy as np

from .params import LoopParams

_GL_X, _GL_W = np.polynomial.legendre.leggauss(8)


class LoopSim:
    """Event-by-event loop. Use: set_codes(...), then ref_edge(t) at each reference rising edge."""

    def __init__(self, params: LoopParams, vctrl0=None):
        self.p = params
        self.T = 1.0 / params.f_ref
        v0 = params.hold_v if vctrl0 is None else float(vctrl0)
        self.vctrl = v0          # v2, the filter node
        self.vc1 = v0            # v1, C1's plate behind R1
        self.t = None            # time up to which the state is simulated
        self.en, self.hold, self.band, self.ratio, self.code = 0, 0, 0, 3, 3
        self.cnt = 0.0           # ring cycles since the divider's last output edge
        self.ring_on_at = math.inf
        self.up = self.dn = False
        self._reset_pending = False
        self._events = []        # heap of (time, seq, kind)
        self._seq = 0
        self._fb_out = []        # fb edges found, not yet reported
        c1, c2, r1 = params.c1, params.c2, params.r1
        self._lam = (c1 + c2) / (r1 * c1 * c2)
        self._ct = c1 + c2

    # ------------------------------------------------------------------------------------------
    @property
    def n_div(self):
        return 4 + self.ratio

    def set_codes(self, en, hold, band, ratio, icp):
        """Loop codes from the logic: en, hold (0/1), band 0..7, ratio 0..3 (N = 4 + ratio),
        icp 0..15 (pump code). They act from the time the loop has been simulated to."""
        for name, x, hi in (("en", en, 1), ("hold", hold, 1), ("band", band, 7),
                            ("ratio", ratio, 3), ("icp", icp, 15)):
            if int(x) != x or not 0 <= int(x) <= hi:
                raise ValueError(f"{name} = {x!r} is not a code 0..{hi}")
        en, hold, band, ratio, icp = (int(x) for x in (en, hold, band, ratio, icp))
        if band not in self.p.tuning:
            raise ValueError(f"band {band} is not in the tuning table")
        now = self.t if self.t is not None else 0.0
        if en and not self.en:
            self.ring_on_at = now + self.p.ring_start_s
        if not en:
            self.ring_on_at = math.inf
        if hold:
            self._pfd_reset()
        self.en, self.hold, self.band, self.ratio, self.code = en, hold, band, ratio, icp

    def _pfd_reset(self):
        """The PFD held reset: up and dn low, a reset under way dropped."""
        self.up = self.dn = False
        self._reset_pending = False
        if any(k == "reset" for _, _, k in self._events):
            self._events = [e for e in self._events if e[2] != "reset"]
            heapq.heapify(self._events)

    @property
    def freq(self):
        """The ring's frequency now (Hz), 0 while parked."""
        if not self._running(self.t or 0.0):
            return 0.0
        return float(self.p.freq(self.band, self.vctrl))

    # ------------------------------------------------------------------------------------------
    def ref_edge(self, t_s):
        """A reference rising edge at t_s (s). Simulates up to t_s + 1/f_ref and returns the fb
        rising-edge times (s) in [t_s, t_s + 1/f_ref), in order. A gap since the last call's
        window is simulated without a reference edge, and its fb edges are returned too."""
        t_s = float(t_s)
        if self.t is None:
            self.t = t_s
            if self.en:
                self.ring_on_at = min(self.ring_on_at, t_s + self.p.ring_start_s)
        if t_s < self.t - 1e-15:
            raise ValueError(f"reference edge at {t_s:.6e} s lies before the simulated time "
                             f"{self.t:.6e} s: edges must come at least 1/f_ref apart")
        if t_s > self.t:
            self._run_to(t_s)
        ref_lag, _ = self._lags()
        self._push(t_s + ref_lag, "up")
        t_end = t_s + self.T
        self._run_to(t_end)
        out = [x for x in self._fb_out if x < t_end]
        self._fb_out = [x for x in self._fb_out if x >= t_end]
        return out

    def run_until(self, t_s):
        """Simulates up to t_s (s) with no reference edge (a stopped reference) and returns the
        fb rising-edge times (s) before t_s, in order. Codes set meanwhile act from the time
        reached, so a caller that steps a gap in slices sees the logic's asynchronous outputs
        (hold) act within a slice."""
        t_s = float(t_s)
        if self.t is None:
            raise ValueError("run_until before the first reference edge")
        if t_s > self.t:
            self._run_to(t_s)
        out = [x for x in self._fb_out if x < t_s]
        self._fb_out = [x for x in self._fb_out if x >= t_s]
        return out

    # ------------------------------------------------------------------------------------------
    def _push(self, t, kind):
        heapq.heappush(self._events, (t, self._seq, kind))
        self._seq += 1

    def _lags(self):
        """Delays from a ref edge to up and from a fb edge to dn (s). The ref side is later than
        the fb side by delta = off + reset_delay (icp_up - icp_dn)/icp_up, so that the net charge
        of a cycle is zero at the measured static offset off (which already holds the effect of
        the up/dn mismatch during the reset pulse)."""
        p = self.p
        iu, idn = p.icp_up[self.code], p.icp_dn[self.code]
        delta = p.static_offset_s + p.reset_delay_s * (iu - idn) / iu
        return p.pfd_delay_s + max(delta, 0.0), p.pfd_delay_s + max(-delta, 0.0)

    def _running(self, t):
        return self.en and t >= self.ring_on_at

    def _current(self):
        """Pump current into vctrl (A) for the PFD state now (none while hold resets the PFD;
        the filter then follows the preset)."""
        if self.hold:
            return 0.0
        g = self.p.pd_gain
        i = 0.0
        if self.dn and self.vctrl < self.p.vctrl_hi:
            i += g * self.p.icp_dn[self.code]
        if self.up and self.vctrl > self.p.vctrl_lo:
            i -= g * self.p.icp_up[self.code]
        return i

    def _filter(self, v2, v1, i, h):
        """Exact filter state after h seconds of constant current i (arrays of h allowed)."""
        if self.hold:
            e = np.exp(-np.asarray(h) / self.p.hold_tau_s)
            hv = self.p.hold_v
            return hv + (v2 - hv) * e, hv + (v1 - hv) * e
        c1, c2 = self.p.c1, self.p.c2
        d = v2 - v1
        vm = (c1 * v1 + c2 * v2) / self._ct
        e = np.exp(-self._lam * np.asarray(h))
        d = d * e + i / (c2 * self._lam) * (1.0 - e)
        vm = vm + i * np.asarray(h) / self._ct
        return vm + c1 / self._ct * d, vm - c2 / self._ct * d

    def _phase(self, i, h):
        """Ring cycles over the next h seconds with current i (the ring running throughout)."""
        if h <= 0:
            return 0.0
        tau = 0.5 * h * (_GL_X + 1.0)
        v2, _ = self._filter(self.vctrl, self.vc1, i, tau)
        return 0.5 * h * float(np.dot(_GL_W, self.p.freq(self.band, v2)))

    def _advance(self, h, i):
        if h <= 0:
            return
        if self._running(self.t):
            self.cnt += self._phase(i, h)
        self.vctrl, self.vc1 = (float(x) for x in self._filter(self.vctrl, self.vc1, i, h))
        lo, hi = self.p.vctrl_lo, self.p.vctrl_hi
        # compliance: the pump side that drove vctrl past its limit has stopped there
        if (i < 0 and self.vctrl < lo) or (i > 0 and self.vctrl > hi):
            self.vctrl = min(max(self.vctrl, lo), hi)
        self.t += h

    def _crossing(self, i, h):
        """Time (<= h) at which the ring completes the divider's N-th cycle, or None."""
        need = self.n_div - self.cnt
        if need <= 0:
            return 0.0
        if self._phase(i, h) < need:
            return None
        f0 = float(self.p.freq(self.band, self.vctrl))
        x = min(need / f0, h)
        for _ in range(30):
            v2, _ = self._filter(self.vctrl, self.vc1, i, x)
            fx = float(self.p.freq(self.band, v2))
            dx = (self._phase(i, x) - need) / fx
            x = min(max(x - dx, 0.0), h)
            if abs(dx) < 1e-18:
                break
        return x

    def _event(self, kind):
        if self.hold:
            # the PFD is held reset: an edge that reaches it now is lost
            return
        if kind == "up":
            if not self._reset_pending:
                self.up = True
        elif kind == "dn":
            if not self._reset_pending:
                self.dn = True
        elif kind == "reset":
            self.up = self.dn = False
            self._reset_pending = False
        elif kind == "ring":
            pass
        if self.up and self.dn and not self._reset_pending:
            self._reset_pending = True
            self._push(self.t + self.p.reset_delay_s, "reset")

    def _run_to(self, t_end):
        while True:
            te = t_end
            kind = None
            if self._events and self._events[0][0] < t_end:
                te, _, kind = self._events[0]
            if self.en and self.t < self.ring_on_at < te:
                te, kind = self.ring_on_at, "ring"
                heapq.heappush(self._events, (te, -1, "ring"))
            i = self._current()
            h = max(te - self.t, 0.0)
            if self._running(self.t) and h > 0:
                x = self._crossing(i, h)
                if x is not None and x < h:
                    self._advance(x, i)
                    self.cnt = 0.0
                    t_fb = self.t + self.p.div_delay_s
                    self._fb_out.append(t_fb)
                    self._push(t_fb + self._lags()[1], "dn")
                    continue
                if x is not None:          # the crossing falls on the event itself
                    self._advance(h, i)
                    self.cnt = 0.0
                    t_fb = self.t + self.p.div_delay_s
                    self._fb_out.append(t_fb)
                    self._push(t_fb + self._lags()[1], "dn")
                    continue
            self._advance(h, i)
            self.t = te if kind is not None else t_end
            if kind is None:
                return
            heapq.heappop(self._events)
            self._event(kind)
