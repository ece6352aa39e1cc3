"""Bench `ringcell`: the drawn ring's I-to-Q spacing (row drawn_spacing of qclk_ring.limits.toml).

Run by signoff as a command bench of signoff/qclk_ring.toml at one corner: $SIGNOFF_NETLIST holds
the ring as extracted from its layout (capacitance only), $SIGNOFF_HEADER the corner's models.
The rest of the circuit is schematic, included from analog/ as qclk_core wires it:

- qclk_bias (analog/qclk_bias.spice) drives the ring's vbn and vbp, with the core's estimated
  wire loads on both (Cwvbn, Cwvbp); en high, the band code from DC sources;
- vctrl from a source referenced to vdd behind a kit resistor (res_high_po 0.35 x 10 um, body on
  vdd, as bench ring holds it);
- each output pair loaded by its converter as qclk_core wires them (decks.converters(): I's on
  s1, the feedback converter on s2, Q's on s3, the dummy on s4, every trim at mid-code 32); I and
  Q each drive the PHY's clock-tree root through 100 fF (decks.iq_loads), and the feedback
  converter the divider's first clock pair (outpath.divider_load);
- no mismatch: the ring, the bias and the converters are the corner's nominal devices.

The bias is held at the corner's 700 MHz point: the band is chosen as a band search does
(bench loop's choose_band, qclk_decks/loop_codes.py: bisection over the bands at the filter's
preset voltage, vdd - HOLD_BELOW_VDD, the band whose frequency is nearest 700 MHz on a log
scale), then secant steps on vctrl bring the ring within TOLERANCE of 700 MHz (at most
SECANT_STEPS runs). Each run starts from the operating point with s1p - s1n held at 0.6 V (.ic)
and runs SETTLE_CYCLES + MEASURE_CYCLES cycles at STEPS_PER_CYCLE steps a cycle; the frequency
comes from the crossings of s1p - s1n after the settling time.

Figure: spacing_err_deg = |(rise + fall) / 2 - 90|, where rise is the mean over the measured
cycles of the time from each rising crossing of s1p - s1n to the next rising crossing of
s3p - s3n, in degrees of that cycle's period, and fall the same for the falling crossings
(spacing()). The bench also prints band, vctrl_v, f_mhz, spacing_rise_deg, spacing_fall_deg,
and the runs' ngspice counts (tran_points, tran_iterations). Exits non-zero where a run fails
or the ring does not run at a settled full swing.
"""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from qclk_decks import decks, loop_codes, outpath  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATICS = [ROOT / "analog" / f for f in ("qclk_bias.spice", "qclk_d2s.spice", "qclk_div.spice")]
F_WANT = 700e6
TOLERANCE = 0.003            # relative: the 700 MHz point within 0.3 %
SECANT_STEPS = 6
LOG_SLOPE_GUESS = -1.4       # 1/V: d(ln f)/d(vctrl) for the first secant step (tt, 700 MHz)
MAX_FIRST_DV = 0.15          # V, the first secant step at most
SETTLE_CYCLES = 12           # cycles left to settle (the bias and the converters' inputs)
SETTLE_MIN = 15e-9           # s, and at least this long
MEASURE_CYCLES = 16          # cycles the spacing and frequency are taken over
STEPS_PER_CYCLE = 100        # maximum time step: this many a cycle
MIN_SWING = 0.3              # V, smallest peak differential swing that counts as running
VCTRL_R_LEN = 10.0           # um, the 0.35 um res_high_po in series with vctrl
NODES = ["v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)"]


def spacing(t, d1, d3, t_from):
    """(rise, fall, cycles): the mean spacing in degrees of stage 3's differential crossings
    (d3 = s3p - s3n) after stage 1's (d1), rising and falling apart, over the whole cycles of d1
    after t_from. A cycle runs from one rising crossing of d1 to the next (its period); its
    rise is the first rising crossing of d3 after the cycle's start, its fall the first falling
    crossing of d3 after the cycle's falling crossing of d1, each within one period. Raises
    wave.MeasurementError where fewer than 3 cycles can be measured or a cycle lacks a crossing."""
    r1 = wave.window(wave.crossings(t, d1, 0.0, "rise"), t_from)
    f1 = wave.crossings(t, d1, 0.0, "fall")
    r3 = wave.crossings(t, d3, 0.0, "rise")
    f3 = wave.crossings(t, d3, 0.0, "fall")
    rows = []
    for a, b in zip(r1[:-1], r1[1:]):
        per = b - a
        fa = f1[(f1 > a) & (f1 < b)]
        nr = r3[(r3 > a) & (r3 <= a + per)]
        if fa.size != 1 or nr.size == 0:
            break
        nf = f3[(f3 > fa[0]) & (f3 <= fa[0] + per)]
        if nf.size == 0:
            break
        rows.append((360.0 * (nr[0] - a) / per, 360.0 * (nf[0] - fa[0]) / per))
    if len(rows) < 3:
        raise wave.MeasurementError(f"{len(rows)} whole cycles with stage 3's crossings, "
                                    "at least 3 needed")
    rise, fall = np.mean(np.array(rows), axis=0)
    return float(rise), float(fall), len(rows)


def spacing_error(rise, fall):
    """|(rise + fall) / 2 - 90| in degrees."""
    return abs(0.5 * (rise + fall) - 90.0)


def deck(env, band, vctrl, t_stop, step, out):
    vdd = env["vdd"]
    clkbuf = decks.kit_cell("sky130_fd_sc_hd__clkbuf_16", env["dir"])
    text = f"qclk drawn ring, band {band}, vctrl {vctrl:.4f} V\n"
    text += decks.header(env, [str(p) for p in SCHEMATICS] + [str(clkbuf)])
    text += f"Vdd vdd 0 {vdd:.5f}\nVss vss 0 0\nVddl vddl 0 {vdd:.5f}\n"
    text += f"Vctl vctls vdd {vctrl - vdd:.6f}\n"
    text += f"Xrctl vctls vctrl vdd sky130_fd_pr__res_high_po w=0.35 l={VCTRL_R_LEN:g}\n"
    text += f"Ven en 0 {vdd:.5f}\n" + decks.code_sources("band", band, 3, vdd)
    text += "Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
    text += "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n"
    text += decks.core_lines(("Cwvbn", "Cwvbp", "Cwfbclk"))
    text += decks.converters()
    text += decks.iq_loads()
    text += outpath.divider_load()
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    text += decks.TRAN_OPTIONS + "\n"
    text += ".control\n" + spice.control_header()
    text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
    text += f"wrdata {out} " + " ".join(NODES) + "\n"
    text += ".endc\n.end\n"
    return text


class Runs:
    """The bench's runs at one corner, and their ngspice counts."""

    def __init__(self, env):
        self.env = env
        self.n = 0
        self.counts = {"tran_points": 0.0, "tran_iterations": 0.0}

    def run(self, band, vctrl, f_guess):
        """One run; returns (f, data, t_settle). Runs once more, longer, where the ring ran
        slower than guessed and the window held too few cycles."""
        for _ in range(2):
            period = 1.0 / f_guess
            step = period / STEPS_PER_CYCLE
            t_settle = max(SETTLE_MIN, SETTLE_CYCLES * period)
            t_stop = t_settle + (MEASURE_CYCLES + 1.5) * period
            tag = f"rc{self.n}_b{band}"
            self.n += 1
            log = spice.run(deck(self.env, band, vctrl, t_stop, step, tag + ".txt"),
                            self.env["dir"], tag, expect=[tag + ".txt"])
            for k, v in spice.rusage_counts(log, list(self.counts)).items():
                self.counts[k] += v
            data = spice.read_wrdata(self.env["dir"] / f"{tag}.txt")
            t = data["time"]
            d1 = data["v(s1p)"] - data["v(s1n)"]
            keep = t >= t_settle
            if np.count_nonzero(keep) < 10 or 0.5 * np.ptp(d1[keep]) < MIN_SWING:
                raise wave.MeasurementError(f"band {band}, vctrl {vctrl:.4f} V: the ring does "
                                            "not run at full swing")
            edges = wave.window(wave.diff_crossings(t, data["v(s1p)"], data["v(s1n)"], "rise"),
                                t_settle)
            if edges.size - 1 >= MEASURE_CYCLES - 2:
                return wave.frequency(edges, min_cycles=4), data, t_settle
            f_guess = 0.8 * (wave.frequency(edges, 2) if edges.size >= 3 else f_guess)
        raise wave.MeasurementError(f"band {band}: too few cycles after {self.n} runs")


def main():
    env = spice.corner_env()
    vdd = env["vdd"]
    runs = Runs(env)
    v_mid = vdd - loop_codes.HOLD_BELOW_VDD
    f_mid = {}

    def f_band(b):
        if b not in f_mid:
            f_mid[b] = runs.run(b, v_mid, F_WANT)[0]
            print(f"band{b}_mid_mhz = {f_mid[b] / 1e6:.6g}")
        return f_mid[b]

    band = loop_codes.choose_band(f_band, F_WANT)
    v0, f0 = v_mid, f_band(band)
    v1 = v0 + float(np.clip(math.log(F_WANT / f0) / LOG_SLOPE_GUESS, -MAX_FIRST_DV, MAX_FIRST_DV))
    f1, data, t_settle = runs.run(band, v1, f0)
    for _ in range(SECANT_STEPS):
        if abs(f1 / F_WANT - 1) < TOLERANCE:
            break
        slope = (math.log(f1) - math.log(f0)) / (v1 - v0)
        if not slope < 0:
            raise spice.SimulationError(f"band {band}: the frequency does not fall with vctrl")
        v0, f0 = v1, f1
        v1 = v1 + (math.log(F_WANT) - math.log(f1)) / slope
        f1, data, t_settle = runs.run(band, v1, f1)
    if abs(f1 / F_WANT - 1) >= TOLERANCE:
        raise spice.SimulationError(f"band {band}: {f1 / 1e6:.2f} MHz at {v1:.4f} V after "
                                    f"{SECANT_STEPS} secant steps")
    t = data["time"]
    rise, fall, cycles = spacing(t, data["v(s1p)"] - data["v(s1n)"],
                                 data["v(s3p)"] - data["v(s3n)"], t_settle)
    spice.figure("band", band)
    spice.figure("vctrl_v", v1)
    spice.figure("f_mhz", f1 / 1e6)
    spice.figure("spacing_cycles", cycles)
    spice.figure("spacing_rise_deg", rise)
    spice.figure("spacing_fall_deg", fall)
    spice.figure("spacing_err_deg", spacing_error(rise, fall))
    spice.figure("runs", runs.n)
    for k, v in runs.counts.items():
        spice.figure(k, v)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, OSError, ValueError) as exc:
        print(f"ringcell bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
