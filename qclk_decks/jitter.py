"""Random jitter and phase noise of qclk at 700 MHz: an ESTIMATE from simulated sensitivities and
device noise, carried through the loop model's noise transfers. Called by bench `model` as
estimate(env, params, folder) at each corner; it prints nothing itself and returns its figures.

ngspice has no periodic noise analysis and its devices are silent in a transient: nothing here
simulates random jitter. The estimate follows A. Hajimiri and T. H. Lee, "A General Theory of
Phase Noise in Electrical Oscillators" (impulse sensitivity function), and K. Kundert,
"Predicting the Phase Noise and Jitter of PLL-Based Frequency Synthesizers" (each block's noise
through its transfer to the output); the combination math is qclk_model.noise.

1. The 700 MHz point: the band that the band search takes (nearest 700 MHz at the hold voltage,
   from params' tuning table) and vctrl from params' table. If the reference run below is more
   than REF_TOLERANCE from 700 MHz, secant steps on short transients of the same circuit (as
   benches/loop.py does) bring it within TOLERANCE, and the reference runs again.
2. Impulse sensitivity: qclk_bias, qclk_ring and the four converters as qclk_core wires them
   (blockparams.converters(); trims at mid-code; I and Q on 100 fF, fbclk on 15 fF), vctrl from a
   source behind 1 kohm, two transients of the same deck, length and maximum step (trap,
   STEPS_PER_CYCLE steps a cycle): the reference, unkicked, and the kick run, in which after
   SETTLE_CYCLES KICKS_OUT + KICKS_TAIL charge kicks of Q_KICK (a current pulse of KICK_WIDTH) go
   into stage 1's output s1p and into its tail node, one every SPACING cycles and one over the
   number of kicks of a cycle later each time, so that each kick comes at a different phase of a
   different cycle. Kick k's steady time shift dt is the mean offset of the kick run's zero
   crossings of s1p - s1n (both directions) from the reference's, over the crossings from SKIP
   cycles after it (while the swing and the bias recover) to the next kick, less that mean for the
   interval before it. Gamma(x) = -2 pi (dt / T) q_max / q_kick, x the kick's phase after the
   reference's last rising crossing; q_max = C_node * (half the peak-to-peak swing of s1p), C_node
   from the voltage step that the kicks into s1p leave against the reference (Gamma's scale only;
   the phase noise uses dt / q_kick). By the stage's symmetry the ISF of s1n is that of s1p half a
   cycle on, and the tail node's repeats every half cycle. Checked once at tt (scratch runs): the
   ISF's mean at s1p and at the tail came within 31 % and 2 % of the values given by the frequency
   shift under a steady +/- 2 uA into each node; the mean from 10-12 kicks moves by 20-30 % from
   run to run with the kicks' phases.
3. Device noise: each device of ring stage 1, at NOISE_PHASES points of the reference run's last
   whole cycle, alone with its terminals held at the voltages of that point; `.noise` of its
   short-circuit drain current (held drain, the current read by a 1 ohm transresistance). White
   part: the floor above 100 MHz; flicker part: the rest at each offset frequency. Each device's
   ISF is that of its drain node less that of its source node; the four stages are alike and
   their noise independent, so the ring's phase noise is four times stage 1's.
4. The bias (qclk_bias with the ring at its operating point): `.noise` at vbn, referred to
   vctrl, then as a voltage in series with the ring's control input. This counts the noise that
   reaches vbn, and vbp through the vbp buffer from vbn; the vbp buffer's own devices put
   0.5-0.6 % of vbn's noise there (tt, band 6, vctrl 0.949 V, 10 kHz-50 MHz; a scratch `.noise`
   run of this deck at vbn with ngspice's per-device summary, 2026-12-21) and are counted in
   step 4b instead.
4b. The vbp buffer's own devices (VBP_BUFFER: its tail Xbrt, pair Xbrp, diode loads Xbrl and
   Xbrx, pull-up Xbru), whose noise reaches vbp and moves all eight biased loads of the ring
   together: `.noise` at vbp of the same circuit as step 4, the contributions of those devices
   alone (ngspice's per-device noise summary), V^2/Hz at vbp. Their transfer to the ring's
   frequency, k_vbp (Hz/V), is simulated: two transients of step 2's circuit with a steady
   -/+ VBP_STEP_A into vbp (the way the buffer's noise currents enter it), the ring's frequency
   against the mean of vbp over the same whole cycles (at least VBP_CYCLES of them, from
   VBP_SETTLE_CYCLES on; each run VBP_SETTLE_CYCLES + VBP_CYCLES + VBP_SPARE_CYCLES periods of
   the reference run's ring long: a fixed 12 ns window gave 7 cycles at ss, where the -3 uA run
   ran at 718 MHz and its first edge fell late in the window). The bias loop is closed in those
   runs, so k_vbp includes vbn's answer to vbp through the replica's load (Xfrlb); it is a DC gain,
   used at every offset: an ac run of the same circuit with a current into vbp (scratch, tt,
   band 6, 0.949 V, 2026-12-21) gave vbp 2.95 kohm and vbn -4.6 % of vbp, both flat within
   0.1 % to 10 MHz and 4 % at 50 MHz. The source then acts as a voltage in series with the
   control input of that noise times (k_vbp / Kvco)^2. At tt (bench model,
   `signoff sim signoff/qclk.toml model --corner tt`, 2026-12-21 01:22 UTC): k_vbp +0.88 GHz/V
   (vbp 17.7 mV apart for 6 uA), the buffer 49 % of vbp's noise at 1 MHz, its tail Xbrt 95 %
   of that (at 1 MHz 12 times its floor at 100 MHz: flicker), 7.7 ps of the 43.3 ps. With the
   window in periods (schematic; bench model at each corner, `signoff sim signoff/qclk.toml
   model --corner C`, 2026-12-21, ended 03:00 ss, 03:10 ff, 03:16 UTC tt; folders not kept):
   k_vbp +0.88, -1.25 and +2.95 GHz/V at tt, ss (band 6) and ff (band 3), its sign not the same
   at every corner (not studied); the buffer 7.7 of 42.5 ps, 11.2 of 39.4 ps and 24.3 of 50.7
   ps.
5. The pump (qclk_cp with up and dn on, out held at the 700 MHz vctrl): `.noise` of its output
   current, gated by the share of the reference cycle it is on ((reset_delay + |static
   offset|) / T_ref, from params).
6. The filter resistor: 4 k T R1 (R1 from params at the corner; the kit's res_high_po model has
   no flicker term here).
7. The reference buffer and the divider: each gate's noise current at its switching point
   (`.noise`, input and output held there), integrated over its edge time (from a short
   transient of the block), divided by its drive current; the divider as its output gate taken
   DIV_PATH_GATES times (the gates from clk to out). Both act at the PFD as reference phase noise.
8. Each source through qclk_model.linear.noise_transfer to the output's time offset (the ring's
   own phase noise as the free-running ring's time offset, S_t = 2 L / (2 pi f_ring)^2; the bias
   and the vbp buffer as vctrl, the pump as a current into vctrl, R1's noise in series with R1,
   the buffer's and divider's edges as the reference's time offset; output_phase_psd);
   integrated from F_LO to F_HI; jitter_ps = the rms of the output's time offset over that
   band, in ps, at 700 MHz. Sources are independent: each one's share of the jitter's variance
   is (<source>_ps / jitter_ps)^2.
Not counted: the converters' own noise (I, Q and the feedback converter), supply noise, the
PFD's noise.

Writes phase_noise.csv (offset frequency; L(f) of each source after the loop and their total;
the free-running ring's L(f) from its own devices, the bias and the vbp buffer; dBc/Hz) and
isf.csv (kick phases, ISF samples) into the folder. Any failed simulation or unmeasurable figure
raises (spice.SimulationError or wave.MeasurementError).
"""
import csv
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qclk_decks import blockparams, decks  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402
from qclk_model import noise  # noqa: E402

F_OUT = 700e6                 # the row's output frequency
N_DIV = 7                     # and its divide ratio
F_LO, F_HI = 10e3, 50e6       # the row's integration band
REF_TOLERANCE = 0.02          # the reference run is kept if within this of 700 MHz; else
TOLERANCE = 0.003             # secant steps on short runs to within this, and a new reference
SECANT_STEPS = 3
CHECK_STOP = 14e-9            # frequency check runs: length, and measured from CHECK_FROM
CHECK_FROM = 7e-9
CHECK_STEPS = 60              # their steps a cycle
STEPS_PER_CYCLE = 200         # the kick transient's maximum step: this many a cycle
SETTLE_CYCLES = 5             # cycles before the first kick (the two runs settle alike)
SPACING = 3                   # cycles from one kick to the next (and a step of phase)
SKIP = 2.0                    # cycles after a kick left out (the swing and the bias recover)
KICKS_OUT = 10                # kicks into s1p (its ISF is smooth over the cycle)
KICKS_TAIL = 12               # kicks into stage 1's tail node (each also gives the ISF half a
                              # cycle on: the tail sees the same state every half cycle); its
                              # ISF has a narrow dip at the crossing, and its mean sets the
                              # tail's flicker term, so it gets the larger share
Q_KICK = 0.5e-15              # C, charge of a kick
KICK_WIDTH = 4e-12            # s, its length; edges of KICK_EDGE
KICK_EDGE = 1e-12
NOISE_PHASES = 16             # bias points over the cycle for the device noise
NOISE_F = (1e3, 1e10, 10)     # .noise sweep: from, to, points a decade
DIV_PATH_GATES = 8            # gates from clk to out in qclk_div (two clock inverters, the Q1
                              # flop's slave and qb inverters, the ck2 inverter, the R1 flop's
                              # slave and qb inverters, the output inverter)
PER_DECADE = 40               # offset grid of the result
# Ring stage 1's tail node, where the kicks for the tail's ISF go: on the schematic it is the inner
# node of the stage's subcircuit; in signoff's extraction of the drawn ring (one flat subcircuit,
# x1/n becomes x1_n) the node xs1_tail of qclk_ring. use_ring_netlist() sets it (and KICK_SAVE)
# from the corner's netlist.
TAIL_SCHEMATIC = "xring.xs1.tail"
TAIL_EXTRACTED = "xring.xs1_tail"
TAIL_NODE = TAIL_SCHEMATIC
RING_SCHEMATIC = pathlib.Path(__file__).resolve().parents[1] / "analog" / "qclk_ring.spice"
VBP_BUFFER = ("Xbrp", "Xbrt", "Xbrl", "Xbrx", "Xbru")   # the vbp buffer's devices in qclk_bias
VBP_STEP_A = 3e-6             # steady current into vbp, each sign, for k_vbp (about 9 mV of vbp)
VBP_SETTLE_CYCLES = 6         # those runs, in periods of the reference run's ring: measured
VBP_CYCLES = 8                # from the 6th, over at least 8 whole cycles, in a window of 8 + 2
VBP_SPARE_CYCLES = 2          # periods (8 whole cycles at any phase while the step run's period
                              # stays within 10/9 of the reference's; vbp moves it by about 2 %)
VBP_STEPS = 100               # their steps a cycle (of 700 MHz)
STAGE_PORTS = ["inp", "inn", "outp", "outn", "vbn", "vbp", "vdd", "vss"]


class _Clock:
    def __init__(self):
        self.t0 = time.time()
        self.c0 = self.cpu()
        self.marks = {}

    @staticmethod
    def cpu():
        """CPU time of this process and its finished children (the ngspice runs), s."""
        t = os.times()
        return t.user + t.system + t.children_user + t.children_system

    def mark(self, name):
        self.marks[name] = round(time.time() - self.t0, 1)


# ---- circuit pieces ----------------------------------------------------------------------------

def netlist_text(env):
    return pathlib.Path(env["netlist"]).read_text()


def ring_is_extracted(text):
    """True where the netlist's qclk_ring is signoff's flat extraction (no qclk_stage instance,
    stage 1's tail the net xs1_tail), False where it is the schematic's four qclk_stage; fails
    on a qclk_ring that is neither."""
    _, lines = subckt(text, "qclk_ring")
    stages = [ln for ln in lines if ln.split()[-1] == "qclk_stage"]
    if len(stages) == 4:
        return False
    if not stages and any("xs1_tail" in ln.split()[1:5] for ln in lines):
        return True
    raise spice.SimulationError("qclk_ring is neither four qclk_stage nor a flat extraction "
                                "with stage 1's tail xs1_tail")


def use_ring_netlist(env):
    """Set TAIL_NODE and KICK_SAVE for the ring that the corner's netlist holds."""
    global TAIL_NODE, KICK_SAVE
    TAIL_NODE = TAIL_EXTRACTED if ring_is_extracted(netlist_text(env)) else TAIL_SCHEMATIC
    KICK_SAVE = kick_save()


def stage_text(env):
    """A netlist holding qclk_stage and qclk_ring as four stages: the corner's, or, where its
    ring is the extraction of the drawn ring, analog/qclk_ring.spice, the schematic the layout
    was drawn from and that LVS matched it to (the same devices, finger for finger). The stage's
    devices and their noise come from it; their bias over the cycle from the run of the corner's
    netlist (the extracted ring's node voltages)."""
    text = netlist_text(env)
    return RING_SCHEMATIC.read_text() if ring_is_extracted(text) else text


def subckt(text, name):
    """Lines of a subcircuit in a netlist (continuations joined), and its port list."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimulationError(f"subcircuit {name} is not in the netlist")
    body = re.sub(r"\n\+", " ", m.group(2))
    ports = [p for p in m.group(1).split() if "=" not in p]
    return ports, [ln.strip() for ln in body.splitlines() if ln.strip() and not ln.startswith("*")]


def ring_circuit(env, band, vctrl):
    """Bias, ring and the four converters as qclk_core wires them (blockparams.converters: I,
    Q, the feedback converter, the dummy; mid-code trims), I and Q on 100 fF, fbclk on 15 fF
    (its wire and the divider's input), vctrl from a source behind 1 kohm."""
    vdd = env["vdd"]
    conv = blockparams.converters(env)
    text = decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVss vss 0 0\n"
    text += f"Vctl vctl 0 {vctrl:.5f}\nRctl vctl vctrl 1k\n"
    text += f"Ven en 0 {vdd:.4f}\n" + decks.code_sources("band", band, 3, vdd)
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n")
    text += conv + "Cwi i 0 100f\nCwq q 0 100f\nCwfb fbclk 0 15f\n"
    text += f".ic v(s1p)={vdd:.4f} v(s1n)={vdd - 0.6:.4f}\n"
    return text


def check_frequency(env, folder, band, vctrl, tag):
    """Ring frequency at vctrl from a short transient."""
    step = 1.0 / (CHECK_STEPS * F_OUT * 1.3)
    text = f"qclk jitter: frequency check\n{ring_circuit(env, band, vctrl)}"
    text += ".options method=trap\n.control\n" + spice.control_header()
    text += f"save v(s1p) v(s1n)\ntran {step:.4e} {CHECK_STOP:.4e} 0 {step:.4e}\n"
    text += f"wrdata {tag}.txt v(s1p) v(s1n)\n.endc\n.end\n"
    spice.run(text, folder, tag, expect=[tag + ".txt"])
    d = spice.read_wrdata(folder / f"{tag}.txt")
    edges = wave.window(wave.diff_crossings(d["time"], d["v(s1p)"], d["v(s1n)"], "rise"),
                        CHECK_FROM)
    return wave.frequency(edges, min_cycles=4)


def start_point(params):
    """Band and vctrl for 700 MHz from params' tuning table: the band nearest 700 MHz at the
    hold voltage (where the band search looks), and the vctrl at which it runs at 700 MHz."""
    reach = params.bands_reaching(F_OUT)
    if not reach:
        raise spice.SimulationError("no band of params' tuning table reaches 700 MHz")
    band = min(params.tuning, key=lambda b: abs(np.log(params.freq(b, params.hold_v) / F_OUT)))
    v1 = params.vctrl_for(band, F_OUT)
    if v1 is None:
        band, v1 = min(reach, key=lambda bv: abs(bv[1] - params.hold_v))
    return band, v1


def operating_point(env, params, folder, band, v1, f1):
    """From vctrl v1 that gave f1 in `band`, secant steps on short runs (as benches/loop.py
    does) until the ring is within TOLERANCE of 700 MHz."""
    v0, f0 = None, None
    for k in range(SECANT_STEPS):
        if abs(f1 / F_OUT - 1) < TOLERANCE:
            break
        if v0 is None:
            slope = -params.kvco_local(band, v1) / f1      # d log f / d vctrl
        else:
            slope = (np.log(f1) - np.log(f0)) / (v1 - v0)
        if not np.isfinite(slope) or slope >= 0:
            raise spice.SimulationError(f"band {band}: the frequency does not fall with vctrl")
        v0, f0 = v1, f1
        v1 = float(np.clip(v1 + (np.log(F_OUT) - np.log(f1)) / slope, 0.3, env["vdd"] - 0.3))
        f1 = check_frequency(env, folder, band, v1, f"fcheck{k + 1}")
    if abs(f1 / F_OUT - 1) > 0.02:
        raise spice.SimulationError(f"band {band}: {f1 / 1e6:.1f} MHz at {v1:.3f} V")
    return band, v1, f1


# ---- 2. impulse sensitivity --------------------------------------------------------------------

def kick_schedule(period):
    """Kick start times and nodes: KICKS_OUT into s1p and KICKS_TAIL into the tail, the tail's
    spread evenly among the others. Kick k comes SPACING cycles after kick k - 1 and 1/(number
    of kicks) of a cycle later in the cycle, so the kicks walk once through the cycle, each at
    its own phase, and no interval between kicks is shorter than SPACING cycles."""
    total = KICKS_OUT + KICKS_TAIL
    nodes = []
    for k in range(total):
        tail = (k + 1) * KICKS_TAIL // total > k * KICKS_TAIL // total
        nodes.append(TAIL_NODE if tail else "s1p")
    t0 = SETTLE_CYCLES * period
    times = [t0 + (k * SPACING + (k + 0.5) / total) * period for k in range(total)]
    return np.asarray(times), nodes


def pwl_pulses(starts, charge):
    amp = charge / (KICK_WIDTH - KICK_EDGE)
    pts = ["0 0"]
    for t in starts:
        pts += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {amp:.6e}",
                f"{t + KICK_WIDTH - KICK_EDGE:.6e} {amp:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def kick_save():
    return ["v(s1p)", "v(s1n)", "v(s4p)", "v(s4n)", f"v({TAIL_NODE})", "v(vbn)", "v(vbp)"]


KICK_SAVE = kick_save()


def ring_run(env, folder, band, vctrl, period, kicked):
    """The kick transient (kicked = True) or its unkicked reference: the same deck, time step
    and length, the kick sources carrying charge in one and none in the other."""
    times, nodes = kick_schedule(period)
    step = period / STEPS_PER_CYCLE
    t_stop = times[-1] + (SPACING + 0.5) * period
    tag = "kicks" if kicked else "reference"
    text = f"qclk jitter: ring stage 1, {tag} run\n{ring_circuit(env, band, vctrl)}"
    for node in ("s1p", TAIL_NODE):
        starts = [t for t, n in zip(times, nodes) if n == node]
        text += (f"Ik{node.replace('.', '_')} 0 {node} "
                 f"{pwl_pulses(starts, Q_KICK if kicked else 0.0)}\n")
    text += ".options method=trap\n.control\n" + spice.control_header()
    text += "save " + " ".join(KICK_SAVE) + "\n"
    text += f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
    text += f"wrdata {tag}.txt " + " ".join(KICK_SAVE) + "\n.endc\n.end\n"
    spice.run(text, folder, tag, expect=[tag + ".txt"])
    return spice.read_wrdata(folder / f"{tag}.txt"), times, nodes


def crossings(data):
    """Zero crossings of s1p - s1n, both directions, in time order, and which of them rise."""
    t, vp, vn = data["time"], data["v(s1p)"], data["v(s1n)"]
    rise = wave.diff_crossings(t, vp, vn, "rise")
    fall = wave.diff_crossings(t, vp, vn, "fall")
    edges = np.concatenate((rise, fall))
    is_rise = np.concatenate((np.ones(rise.size, bool), np.zeros(fall.size, bool)))
    order = np.argsort(edges)
    return edges[order], is_rise[order]


def kick_shifts(e_kick, e_ref, kicks, period, skip=SKIP):
    """Steady time shift (s) of the crossings at each kick, against the unkicked reference run:
    the offsets e_kick - e_ref (crossing by crossing), averaged over the crossings between one
    kick (+ skip cycles, while the swing and the bias recover) and the next; the shift of kick
    k is its interval's mean offset less that of the interval before it (before the first kick
    the two runs are the same). Positive: the edges came later."""
    e_kick = np.asarray(e_kick, dtype=float)
    e_ref = np.asarray(e_ref, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    n = min(e_kick.size, e_ref.size)
    if n < 4 or abs(e_kick.size - e_ref.size) > 1:
        raise wave.MeasurementError(
            f"the runs give {e_kick.size} and {e_ref.size} crossings: not the same ring")
    e_kick, e_ref = e_kick[:n], e_ref[:n]
    off = e_kick - e_ref
    if np.max(np.abs(off)) > period / 4:
        raise wave.MeasurementError("a kicked crossing lies a quarter cycle from its reference")
    bounds = np.concatenate((kicks, [e_ref[-1] + 1.0]))
    means = [0.0]
    for k, tk in enumerate(kicks):
        inside = (e_ref > tk + KICK_WIDTH + skip * period) & (e_ref < bounds[k + 1])
        if np.count_nonzero(inside) < 2:
            raise wave.MeasurementError(
                f"kick at {tk * 1e9:.3f} ns: fewer than two settled crossings after it")
        means.append(float(np.mean(off[inside])))
    return np.diff(means)


def isf_from_runs(ref, kicked, times, nodes, period):
    """ISF samples (phase, h = d phase / d charge in rad/C) per kicked node, the capacitance of
    s1p (from the voltage step of its kicks against the reference), and the swing of s1p."""
    e_ref, _ = crossings(ref)
    e_kick, _ = crossings(kicked)
    shifts = kick_shifts(e_kick, e_ref, times, period)
    t = ref["time"]
    rise = wave.diff_crossings(t, ref["v(s1p)"], ref["v(s1n)"], "rise")
    out = {"s1p": ([], []), TAIL_NODE: ([], [])}
    caps = []
    for tk, node, dt in zip(times, nodes, shifts):
        last = rise[rise < tk]
        if last.size == 0:
            raise wave.MeasurementError("no rising crossing before a kick")
        x = 2 * np.pi * ((tk + 0.5 * KICK_WIDTH - last[-1]) / period % 1.0)
        h = -2 * np.pi * (dt / period) / Q_KICK
        out[node][0].append(x)
        out[node][1].append(h)
        if node == TAIL_NODE:
            # the tail node of a differential stage sees the same state every half cycle
            out[node][0].append((x + np.pi) % (2 * np.pi))
            out[node][1].append(h)
        else:
            te = tk + KICK_WIDTH
            dv = np.interp(te, kicked["time"], kicked["v(s1p)"]) - np.interp(te, t, ref["v(s1p)"])
            if dv > 0:
                caps.append(Q_KICK / dv)
    if not caps:
        raise wave.MeasurementError("no kick into s1p raised it")
    settled = (t > times[0] - 3 * period) & (t < times[0])
    amp = 0.5 * (ref["v(s1p)"][settled].max() - ref["v(s1p)"][settled].min())
    return ({n: (np.asarray(x), np.asarray(h)) for n, (x, h) in out.items()},
            float(np.median(caps)), float(amp), rise)


# ---- 3. device noise of the stage over the cycle --------------------------------------------

def stage_devices(text):
    """Devices of qclk_stage: (name, [d, g, s, b] port or internal nodes, model and params)."""
    ports, lines = subckt(text, "qclk_stage")
    if ports != STAGE_PORTS:
        raise spice.SimulationError(f"qclk_stage ports are {ports}, not {STAGE_PORTS}")
    devs = []
    for ln in lines:
        tok = ln.split()
        if tok[0][0].upper() == "X" and len(tok) > 5 and "fet" in tok[5]:
            devs.append((tok[0], tok[1:5], " ".join(tok[5:])))
    if not devs:
        raise spice.SimulationError("no transistor found in qclk_stage")
    return devs


def stage1_nodes(text):
    """The top-level signals of ring stage 1's ports (from qclk_ring's Xs1 line)."""
    _, lines = subckt(text, "qclk_ring")
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == "xs1" and tok[-1] == "qclk_stage":
            return dict(zip(STAGE_PORTS, tok[1:-1]))
    raise spice.SimulationError("qclk_ring has no stage Xs1")


def node_voltage(node, s1map, data, tq, vdd):
    if node == "vss":
        return np.zeros_like(tq)
    if node == "vdd":
        return np.full_like(tq, vdd)
    if node == "tail":
        key = f"v({TAIL_NODE})"
    else:
        key = f"v({s1map[node]})"
    if key not in data:
        raise spice.SimulationError(f"the kick run did not record {key}")
    return np.interp(tq, data["time"], data[key])


def device_noise(env, folder, data, rises, t_end, period):
    """Short-circuit drain-current noise of each stage device at NOISE_PHASES points of the last
    whole cycle before t_end of the reference run: {device: nodes, phases, white A^2/Hz per
    phase, the spectrum's frequencies and PSD per phase}."""
    text = stage_text(env)
    devs = stage_devices(text)
    s1map = stage1_nodes(text)
    vdd = env["vdd"]
    r0 = rises[rises < t_end - period]
    if r0.size == 0:
        raise wave.MeasurementError("no whole cycle in the reference run")
    x = np.arange(NOISE_PHASES) * (2 * np.pi / NOISE_PHASES)
    tq = r0[-1] + x / (2 * np.pi) * period
    deck = "qclk jitter: stage device noise over the cycle\n" + decks.header(env)
    deck += "Vnin nin 0 dc 0 ac 1\nRnin nin 0 1k\n.options sparse\n"
    outputs = []
    for name, nodes, model in devs:
        volts = [node_voltage(n, s1map, data, tq, vdd) for n in nodes]
        for j in range(NOISE_PHASES):
            tag = f"{name}_{j}".lower()
            deck += (f"Vd{tag} d{tag} 0 dc {volts[0][j]:.6f}\nH{tag} h{tag} 0 Vd{tag} 1\n"
                     f"Vg{tag} g{tag} 0 dc {volts[1][j]:.6f}\n"
                     f"Vs{tag} s{tag} 0 dc {volts[2][j]:.6f}\n"
                     f"Vb{tag} b{tag} 0 dc {volts[3][j]:.6f}\n"
                     f"XD{tag} d{tag} g{tag} s{tag} b{tag} {model}\n")
            outputs.append((name, j, f"h{tag}"))
    deck += ".control\n" + spice.control_header()
    files = []
    for k, (name, j, h) in enumerate(outputs):
        f = f"dn_{name}_{j}.txt".lower()
        deck += (f"noise v({h}) Vnin dec {NOISE_F[2]} {NOISE_F[0]:g} {NOISE_F[1]:g}\n"
                 f"setplot noise{2 * k + 1}\nwrdata {f} onoise_spectrum\n")
        files.append(f)
    deck += ".endc\n.end\n"
    spice.run(deck, folder, "devnoise", expect=files)
    res = {}
    for (name, j, _), f in zip(outputs, files):
        d = spice.read_wrdata(folder / f)
        psd = d["onoise_spectrum"] ** 2
        res.setdefault(name, []).append((d["time"], psd))
    out = {}
    for name, nodes, _ in devs:
        freq = res[name][0][0]
        psd = np.array([p for _, p in res[name]])
        white = np.array([noise.white_floor(freq, p) for p in psd])
        out[name] = {"nodes": nodes, "x": x, "white": white, "freq": freq, "psd": psd}
    return out


def ring_phase_noise(f, isf, q_max, dev):
    """L(f) of the free-running ring (no loop; four stages, each device's own ISF): returns
    (L_white, L_flicker) arrays and, per device, its L (white and flicker, the four stages'
    copies together), free-running."""
    xo, ho = isf["s1p"]
    xt, ht = isf[TAIL_NODE]
    go = ho * q_max
    gt = ht * q_max
    grid = noise.phase_grid()
    g_node = {"outp": noise.periodic_interp(xo, go, grid),
              "outn": noise.periodic_interp(xo, go, grid + np.pi),
              "tail": noise.periodic_interp(xt, gt, grid)}
    zero = np.zeros_like(grid)
    l_w = np.zeros_like(f)
    l_f = np.zeros_like(f)
    per_dev = {}
    for name, d in dev.items():
        dn, _, sn, _ = d["nodes"]
        g = g_node.get(dn, zero) - g_node.get(sn, zero)
        if not np.any(g):
            continue
        w = noise.cyclo_white(grid, g, d["x"], d["white"])
        lw = noise.ssb_white(1.0, w, q_max, f)
        fl = np.array([noise.flicker_part(d["freq"], p, wj, f)
                       for p, wj in zip(d["psd"], d["white"])])      # phase x offset
        lf = np.array([noise.ssb_flicker(1.0, noise.cyclo_flicker(grid, g, d["x"], fl[:, i]),
                                         q_max, fk) for i, fk in enumerate(f)])
        l_w += 4 * lw
        l_f += 4 * lf
        per_dev[name] = 4 * (lw + lf)
    return l_w, l_f, per_dev


# ---- 4. bias, 5. pump --------------------------------------------------------------------------

def bias_ring_noise_deck(vdd, band, vctrl):
    """The circuit of steps 4 and 4b: qclk_bias with qclk_ring at its operating point, vctrl
    from a source that carries the .noise input (ac 1), then the opening of the control block."""
    text = f"Vdd vdd 0 {vdd:.4f}\nVss vss 0 0\nVctl vctrl 0 dc {vctrl:.5f} ac 1\n"
    text += f"Ven en 0 {vdd:.4f}\n" + decks.code_sources("band", band, 3, vdd)
    text += ("Xbias vctrl en band0 band1 band2 vbn vbp vdd vss qclk_bias\n"
             "Xring vbn vbp s1p s1n s2p s2n s3p s3n s4p s4n vdd vss qclk_ring\n")
    return text + ".options sparse\n.control\n" + spice.control_header()


def bias_noise(env, folder, band, vctrl, f):
    """vctrl-referred noise PSD (V^2/Hz) of the bias at vbn, at the offsets f."""
    vdd = env["vdd"]
    text = "qclk jitter: bias noise at vbn, referred to vctrl\n" + decks.header(env)
    text += bias_ring_noise_deck(vdd, band, vctrl)
    text += (f"noise v(vbn) Vctl dec {NOISE_F[2]} {NOISE_F[0]:g} {F_HI * 2:g}\n"
             "setplot noise1\nwrdata biasnoise.txt inoise_spectrum\n.endc\n.end\n")
    spice.run(text, folder, "biasnoise", expect=["biasnoise.txt"])
    d = spice.read_wrdata(folder / "biasnoise.txt")
    return np.exp(np.interp(np.log(f), np.log(d["time"]), np.log(d["inoise_spectrum"] ** 2)))


# ---- 4b. the vbp buffer's own devices --------------------------------------------------------

def buffer_vectors(text):
    """ngspice's names of the per-device noise vectors of the vbp buffer's devices, from the
    netlist's qclk_bias lines: {instance: 'onoise.m.xbias.<instance>.m<model>'}."""
    _, lines = subckt(text, "qclk_bias")
    out = {}
    for name in VBP_BUFFER:
        tok = next((ln.split() for ln in lines if ln.split()[0] == name), None)
        if tok is None or len(tok) < 6 or "fet" not in tok[5]:
            raise spice.SimulationError(f"qclk_bias has no transistor {name}")
        out[name] = f"onoise.m.xbias.{name.lower()}.m{tok[5].lower()}"
    return out


def buffer_psd(data, vectors):
    """Sum of the squared noise densities (V/rtHz, as ngspice writes them) of the named vectors:
    the buffer's devices' PSD at vbp (V^2/Hz), and each one's share of it at every frequency.
    A vector missing from the data raises."""
    missing = [v for v in vectors.values() if v not in data]
    if missing:
        raise spice.SimulationError("the vbp noise run did not write " + ", ".join(missing))
    parts = {k: np.asarray(data[v], dtype=float) ** 2 for k, v in vectors.items()}
    total = sum(parts.values())
    if not (np.all(np.isfinite(total)) and np.all(total > 0)):
        raise spice.SimulationError("the vbp buffer's noise is not finite and positive")
    return total, {k: p / total for k, p in parts.items()}


def vbp_buffer_noise(env, folder, band, vctrl, f):
    """PSD (V^2/Hz) at vbp of the vbp buffer's own devices, at the offsets f (step 4's circuit),
    the share of vbp's whole noise that they give at 1 MHz, and each device's share of theirs."""
    vdd = env["vdd"]
    vectors = buffer_vectors(netlist_text(env))
    text = "qclk jitter: noise at vbp of the vbp buffer's devices\n" + decks.header(env)
    text += bias_ring_noise_deck(vdd, band, vctrl)
    text += (f"noise v(vbp) Vctl dec {NOISE_F[2]} {NOISE_F[0]:g} {F_HI * 2:g} 1\n"
             "setplot noise1\nwrdata vbpnoise.txt onoise_spectrum "
             + " ".join(vectors.values()) + "\n.endc\n.end\n")
    spice.run(text, folder, "vbpnoise", expect=["vbpnoise.txt"])
    d = spice.read_wrdata(folder / "vbpnoise.txt")
    psd, shares = buffer_psd(d, vectors)
    fd = d["time"]
    i1 = int(np.argmin(abs(np.log(fd / 1e6))))
    of_vbp = float(psd[i1] / d["onoise_spectrum"][i1] ** 2)
    at_f = np.exp(np.interp(np.log(f), np.log(fd), np.log(psd)))
    return at_f, of_vbp, {k: float(v[i1]) for k, v in shares.items()}


def vbp_gain(f_lo, f_hi, v_lo, v_hi):
    """d f / d vbp (Hz/V) from the two runs (less and more current into vbp): the central
    difference. vbp that did not move, or a non-finite figure, raises."""
    vals = np.array([f_lo, f_hi, v_lo, v_hi], dtype=float)
    if not np.all(np.isfinite(vals)):
        raise wave.MeasurementError("a vbp step run gave no finite figure")
    if abs(v_hi - v_lo) < 1e-4:
        raise wave.MeasurementError(f"vbp moved by {abs(v_hi - v_lo) * 1e3:.3f} mV only")
    return float((f_hi - f_lo) / (v_hi - v_lo))


def vbp_window(period):
    """Start of the measured window and the end of a vbp step run (s), for a ring of the given
    period (the reference run's): both follow the ring's period at the corner, not a fixed time."""
    return (VBP_SETTLE_CYCLES * period,
            (VBP_SETTLE_CYCLES + VBP_CYCLES + VBP_SPARE_CYCLES) * period)


def vbp_figures(d, t_from, tag):
    """The ring's frequency over the whole cycles of the record d (wrdata columns v(s1p),
    v(s1n), v(vbp)) from t_from on, at least VBP_CYCLES of them, and the mean of vbp over the
    same cycles."""
    edges = wave.window(wave.diff_crossings(d["time"], d["v(s1p)"], d["v(s1n)"], "rise"),
                        t_from)
    try:
        freq = wave.frequency(edges, min_cycles=VBP_CYCLES)
    except wave.MeasurementError as exc:
        raise wave.MeasurementError(f"{tag}: {exc}") from exc
    t = d["time"]
    keep = (t >= edges[0]) & (t <= edges[-1])
    if np.count_nonzero(keep) < 10:
        raise wave.MeasurementError(f"{tag}: too few points between the window's edges")
    v_mean = float(np.trapezoid(d["v(vbp)"][keep], t[keep]) / (t[keep][-1] - t[keep][0]))
    return freq, v_mean


def vbp_step_run(env, folder, band, vctrl, period, i_in, tag):
    """The ring's frequency and the mean of vbp over the same whole cycles, with a steady
    current i_in (A) into vbp (step 2's circuit); the run's length and window from the
    reference run's period (vbp_window)."""
    step = 1.0 / F_OUT / VBP_STEPS
    t_from, t_stop = vbp_window(period)
    text = f"qclk jitter: ring with {i_in * 1e6:+.2f} uA into vbp\n{ring_circuit(env, band, vctrl)}"
    text += f"Ivbp 0 vbp dc {i_in:.4e}\n"
    text += ".options method=trap\n.control\n" + spice.control_header()
    text += f"save v(s1p) v(s1n) v(vbp)\ntran {step:.4e} {t_stop:.4e} 0 {step:.4e}\n"
    text += f"wrdata {tag}.txt v(s1p) v(s1n) v(vbp)\n.endc\n.end\n"
    spice.run(text, folder, tag, expect=[tag + ".txt"])
    return vbp_figures(spice.read_wrdata(folder / f"{tag}.txt"), t_from, tag)


def vbp_sensitivity(env, folder, band, vctrl, period):
    """k_vbp (Hz/V, the ring's frequency against vbp, the bias loop closed), the frequency per
    current into vbp (Hz/A), and vbp's movement between the two runs (V); period: the
    reference run's."""
    f_lo, v_lo = vbp_step_run(env, folder, band, vctrl, period, -VBP_STEP_A, "vbpstep_lo")
    f_hi, v_hi = vbp_step_run(env, folder, band, vctrl, period, +VBP_STEP_A, "vbpstep_hi")
    return vbp_gain(f_lo, f_hi, v_lo, v_hi), (f_hi - f_lo) / (2 * VBP_STEP_A), v_hi - v_lo


def pump_code():
    """The pump code for N = 7 as the loop bench reads it (the model's pump table, or the
    register table's reset values): (code, the file it came from)."""
    from qclk_decks import loop_codes
    return loop_codes.pump_code(N_DIV)


def pump_noise(env, folder, vctrl, code, f):
    """Output current noise of the pump with both sides on (A^2/Hz), white and flicker."""
    vdd = env["vdd"]
    text = "qclk jitter: pump output current noise, both sides on\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVss vss 0 0\n" + decks.iref_source("iref")
    text += decks.code_sources("ic", code, 4, vdd)
    text += f"Vup up 0 {vdd:.4f}\nVupb upb 0 0\nVdn dn 0 {vdd:.4f}\nVdnb dnb 0 0\n"
    text += f"Vout out 0 dc {vctrl:.5f}\nHout hout 0 Vout 1\n"
    text += "Xcp up upb dn dnb ic0 ic1 ic2 ic3 iref out vdd vss qclk_cp\n"
    text += "Vnin nin 0 dc 0 ac 1\nRnin nin 0 1k\n.options sparse\n.control\n"
    text += spice.control_header()
    text += (f"noise v(hout) Vnin dec {NOISE_F[2]} {NOISE_F[0]:g} {NOISE_F[1]:g}\n"
             "setplot noise1\nwrdata cpnoise.txt onoise_spectrum\n.endc\n.end\n")
    spice.run(text, folder, "cpnoise", expect=["cpnoise.txt"])
    d = spice.read_wrdata(folder / "cpnoise.txt")
    psd = d["onoise_spectrum"] ** 2
    white = noise.white_floor(d["time"], psd)
    return white, noise.flicker_part(d["time"], psd, white, f)


# ---- 7. gates of the reference buffer and the divider ------------------------------------------

def gate_lines(text, block, names):
    """Device lines of a block's gate, by instance name: [(name, d, g, s, b, model params)]."""
    _, lines = subckt(text, block)
    out = []
    for n in names:
        for ln in lines:
            tok = ln.split()
            if tok[0] == n:
                out.append(tok)
                break
        else:
            raise spice.SimulationError(f"{block} has no device {n}")
    return out


def div_output_gate(text):
    """The NMOS and PMOS lines of qclk_div's output inverter XO, its widths filled in."""
    _, lines = subckt(text, "qclk_div")
    xo = [ln.split() for ln in lines if ln.split()[0] == "XO"]
    if not xo:
        raise spice.SimulationError("qclk_div has no output inverter XO")
    tok = xo[0]
    sizes = dict(t.split("=") for t in tok if "=" in t)
    cell = [t for t in tok if "=" not in t][-1]
    values = {k: float(v) for k, v in sizes.items()}

    def number(m):
        # the cell's size expressions (0.29*wn, 2*(wn+0.29)) in its parameters, arithmetic only
        return f"{eval(m.group(1), {'__builtins__': {}}, values):.6g}"

    return [re.sub(r"\{([^}]*)\}", number, " ".join(d)).split()
            for d in gate_lines(text, cell, ["XN", "XP"])]


def gate_noise(env, folder, gates, f, tag):
    """For each gate (an NMOS and a PMOS line of the kit's devices, with gate and drain shared),
    its switching point, the white and flicker noise of its short-circuit output current there,
    and its drive current (the mean of the pull-down and pull-up currents into an output held at
    vdd / 2, the input at the rail)."""
    vdd = env["vdd"]

    def dev(tok, d, g, s, b):
        params = " ".join(tok[6:])
        params = re.sub(r"\{[^}]*\}", "0", params)
        return f"{d} {g} {s} {b} {tok[5]} {params}"

    # run 1: switching points, by a self-biased copy of each gate
    text = f"qclk jitter: switching points ({tag})\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\n"
    for k, (n, p) in enumerate(gates):
        text += f"XN{k} {dev(n, f'sb{k}', f'sb{k}', '0', '0')}\n"
        text += f"XP{k} {dev(p, f'sb{k}', f'sb{k}', 'vdd', 'vdd')}\n"
    text += ".control\n" + spice.control_header() + "op\n"
    text += "".join(f"print v(sb{k})\n" for k in range(len(gates))) + ".endc\n.end\n"
    log = spice.run(text, folder, f"{tag}_vm")
    vm = []
    for k in range(len(gates)):
        m = re.search(rf"v\(sb{k}\)\s*=\s*([-+0-9.eE]+)", log)
        if not m:
            raise spice.SimulationError(f"{tag}: no switching point for gate {k}")
        vm.append(float(m.group(1)))
    # run 2: noise at the switching point, drive currents
    text = f"qclk jitter: gate noise ({tag})\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\nVnin nin 0 dc 0 ac 1\nRnin nin 0 1k\n.options sparse\n"
    for k, (n, p) in enumerate(gates):
        text += f"Vi{k} i{k} 0 dc {vm[k]:.5f}\nVo{k} o{k} 0 dc {vm[k]:.5f}\nHo{k} h{k} 0 Vo{k} 1\n"
        text += f"XN{k} {dev(n, f'o{k}', f'i{k}', '0', '0')}\n"
        text += f"XP{k} {dev(p, f'o{k}', f'i{k}', 'vdd', 'vdd')}\n"
        text += f"Vdn{k} dn{k} 0 dc {vdd / 2:.4f}\nXNd{k} {dev(n, f'dn{k}', 'vdd', '0', '0')}\n"
        text += f"XPd{k} {dev(p, f'dn{k}', 'vdd', 'vdd', 'vdd')}\n"
        text += f"Vup{k} up{k} 0 dc {vdd / 2:.4f}\nXNu{k} {dev(n, f'up{k}', '0', '0', '0')}\n"
        text += f"XPu{k} {dev(p, f'up{k}', '0', 'vdd', 'vdd')}\n"
    text += ".control\n" + spice.control_header() + "op\n"
    text += "".join(f"print i(vdn{k}) i(vup{k})\n" for k in range(len(gates)))
    files = []
    for k in range(len(gates)):
        fn = f"{tag}_g{k}.txt"
        text += (f"noise v(h{k}) Vnin dec {NOISE_F[2]} {NOISE_F[0]:g} {NOISE_F[1]:g}\n"
                 f"setplot noise{2 * k + 1}\nwrdata {fn} onoise_spectrum\n")
        files.append(fn)
    text += ".endc\n.end\n"
    log = spice.run(text, folder, f"{tag}_noise", expect=files)
    out = []
    for k, fn in enumerate(files):
        mdn = re.search(rf"i\(vdn{k}\)\s*=\s*([-+0-9.eE]+)", log)
        mup = re.search(rf"i\(vup{k}\)\s*=\s*([-+0-9.eE]+)", log)
        if not (mdn and mup):
            raise spice.SimulationError(f"{tag}: no drive current for gate {k}")
        drive = 0.5 * (abs(float(mdn.group(1))) + abs(float(mup.group(1))))
        d = spice.read_wrdata(folder / fn)
        psd = d["onoise_spectrum"] ** 2
        white = noise.white_floor(d["time"], psd)
        out.append({"vm": vm[k], "drive": drive, "white": white,
                    "flicker": noise.flicker_part(d["time"], psd, white, f)})
    return out


def edge_times(t, v, vdd):
    """Mean 20-80 % time of the rising and falling edges of v (s)."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    r_lo, r_hi = wave.crossings(t, v, lo, "rise"), wave.crossings(t, v, hi, "rise")
    f_hi, f_lo = wave.crossings(t, v, hi, "fall"), wave.crossings(t, v, lo, "fall")
    spans = []
    for a, bs in ((r_lo, r_hi), (f_hi, f_lo)):
        for x in a:
            later = bs[bs > x]
            if later.size and later[0] - x < 1e-9:
                spans.append(later[0] - x)
    if not spans:
        raise wave.MeasurementError("no whole edge to time")
    return float(np.mean(spans))


def refbuf_div_edges(env, folder):
    """20-80 % edge times of the reference buffer's two stages (ref loaded by 5 fF, the PFD
    input) and of the divider's output at 700 MHz in (N = 7, out loaded by 8 fF)."""
    vdd = env["vdd"]
    text = "qclk jitter: edges of the reference buffer and the divider\n" + decks.header(env)
    text += f"Vdd vdd 0 {vdd:.4f}\n" + decks.reference("refin", vdd, 100e6, 1e-9)
    text += "Xrb refin ref vdd 0 qclk_refbuf\nCref ref 0 5f\n"
    text += decks.slow_clock("clk", "clk", vdd, F_OUT, r=200.0, edge=60e-12)
    text += decks.code_sources("ratio", N_DIV - 4, 2, vdd)
    text += "Xdiv clk ratio0 ratio1 out vdd 0 qclk_div\nCout out 0 8f\n"
    step = 2e-12
    text += ".options method=trap\n.control\n" + spice.control_header()
    text += f"save v(xrb.rb1) v(ref) v(out)\ntran {step:.3e} 24n 0 {step:.3e}\n"
    text += "wrdata edges.txt v(xrb.rb1) v(ref) v(out)\n.endc\n.end\n"
    spice.run(text, folder, "edges", expect=["edges.txt"])
    d = spice.read_wrdata(folder / "edges.txt")
    t = d["time"]
    keep = t > 4e-9
    return (edge_times(t[keep], d["v(xrb.rb1)"][keep], vdd),
            edge_times(t[keep], d["v(ref)"][keep], vdd),
            edge_times(t[keep], d["v(out)"][keep], vdd))


# ---- 8. through the loop -------------------------------------------------------------------------

def transfers(params, band, code, f):
    """|H(f)|^2 of each source to the output's time offset (qclk_model.linear.noise_transfer):
    reference and vco in s/s, vctrl and resistor in s/V, pump in s/A."""
    from qclk_model import linear
    h = linear.noise_transfer(params, band, N_DIV, code, f)
    return {k: np.abs(v) ** 2 for k, v in h.items()}


def output_phase_psd(h, inputs, f_out=F_OUT):
    """The output's phase PSD (rad^2/Hz at f_out) of each source: inputs maps a source to
    (transfer, input PSD in that transfer's units: s^2/Hz for 'reference' and 'vco', V^2/Hz for
    'vctrl' and 'resistor', A^2/Hz for 'pump'); h holds |H|^2 of each transfer (transfers())."""
    out = {}
    for name, (path, s_in) in inputs.items():
        if path not in h:
            raise spice.SimulationError(f"source {name}: no transfer {path}")
        out[name] = noise.phase_from_time(h[path] * np.asarray(s_in, dtype=float), f_out)
    return out


def estimate(env, params, folder):
    """The jitter estimate at env's corner. Returns a dict: jitter_ps (all sources), <source>_ps
    (each source alone, rms over the band) and <source>_share_pct (its share of the jitter's
    variance), pn_<source>_1mhz_dbc and pn_total_1mhz_dbc (L at 1 MHz, after the loop);
    free-running (before the loop, no loop): free_running_1mhz_dbc (the ring's own devices, the
    bias and the vbp buffer) and ring_free_<device>_1mhz_dbc (each device of the four stages);
    the vbp buffer's gain and noise (k_vbp_ghz_per_v, k_vbp_ghz_per_ma, vbp_step_mv,
    vbp_buffer_share_of_vbp_pct, vbp_<device>_share_pct), the ISF figures (gamma_rms_*,
    gamma_dc_*, q_max_fc), the operating point, and the times (s from the start; cpu_s). Writes
    phase_noise.csv and isf.csv into folder."""
    clock = _Clock()
    use_ring_netlist(env)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f = noise.log_grid(F_LO, F_HI, PER_DECADE)

    band, vctrl = start_point(params)
    period = 1.0 / F_OUT
    for attempt in range(2):
        ref, times, nodes = ring_run(env, folder, band, vctrl, period, kicked=False)
        rise_all = wave.diff_crossings(ref["time"], ref["v(s1p)"], ref["v(s1n)"], "rise")
        f0 = wave.frequency(wave.window(rise_all, times[0] - 4 * period, None), min_cycles=10)
        if abs(f0 / F_OUT - 1) <= REF_TOLERANCE:
            break
        if attempt:
            raise spice.SimulationError(f"the reference run gives {f0 / 1e6:.1f} MHz")
        band, vctrl, f_chk = operating_point(env, params, folder, band, vctrl, f0)
        period = 1.0 / f_chk
    clock.mark("reference_run_s")
    kicked, _, _ = ring_run(env, folder, band, vctrl, period, kicked=True)
    period = 1.0 / f0
    isf, c_node, amp, rises = isf_from_runs(ref, kicked, times, nodes, period)
    q_max = c_node * amp
    clock.mark("kick_runs_s")
    xo, ho = isf["s1p"]
    xt, ht = isf[TAIL_NODE]
    with open(folder / "isf.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["node", "phase_rad", "gamma", "dphi_per_charge_rad_per_c"])
        for n, (x, h) in isf.items():
            for xi, hi in sorted(zip(x, h)):
                w.writerow([n, f"{xi:.5f}", f"{hi * q_max:.6g}", f"{hi:.6g}"])

    dev = device_noise(env, folder, ref, rises, ref["time"][-1], period)
    l_ring_w, l_ring_f, per_dev = ring_phase_noise(f, isf, q_max, dev)
    clock.mark("device_noise_s")

    kvco = params.kvco_at(N_DIV, band)
    s_bias = bias_noise(env, folder, band, vctrl, f)
    l_bias = noise.ssb_from_phase(noise.vctrl_to_phase(s_bias, kvco, f))   # free running
    k_vbp, k_vbp_i, dvbp = vbp_sensitivity(env, folder, band, vctrl, period)
    s_vbp, vbp_of_total, vbp_shares = vbp_buffer_noise(env, folder, band, vctrl, f)
    l_vbp = noise.ssb_from_phase(noise.vctrl_to_phase(s_vbp, k_vbp, f))    # free running

    code, code_from = pump_code()
    cp_w, cp_fl = pump_noise(env, folder, vctrl, code, f)
    duty = (params.reset_delay_s + abs(params.static_offset_s)) * params.f_ref
    cp_w, cp_fl = noise.gated(cp_w, cp_fl, duty)
    s_icp = cp_w + cp_fl

    s_r1 = np.full_like(f, noise.resistor_thermal(params.r1, env["temp"]))

    tau_rb1, tau_ref, tau_div = refbuf_div_edges(env, folder)
    text = netlist_text(env)
    rb = gate_lines(text, "qclk_refbuf", ["XMN1", "XMP1", "XMN2", "XMP2"])
    dv = div_output_gate(text)
    g = gate_noise(env, folder, [(rb[0], rb[1]), (rb[2], rb[3]), (dv[0], dv[1])], f, "gates")
    s_t_ref = np.zeros_like(f)
    for gk, tau in ((g[0], tau_rb1), (g[1], tau_ref)):
        sig = noise.gate_edge_sigma(gk["white"], tau, gk["drive"])
        s_t_ref = s_t_ref + noise.edge_jitter_psd(
            sig, params.f_ref, noise.gate_edge_flicker(gk["flicker"], tau, gk["drive"]))
    sig_div = noise.gate_edge_sigma(g[2]["white"], tau_div, g[2]["drive"])
    s_t_div = DIV_PATH_GATES * noise.edge_jitter_psd(
        sig_div, params.f_ref, noise.gate_edge_flicker(g[2]["flicker"], tau_div, g[2]["drive"]))
    clock.mark("other_noise_s")

    h = transfers(params, band, code, f)
    # each source as its transfer's input, then the output's phase PSD (rad^2/Hz at 700 MHz)
    s_out = output_phase_psd(h, {
        "ring_devices": ("vco", noise.time_from_ssb(l_ring_w + l_ring_f, f0)),
        "bias": ("vctrl", s_bias),
        "vbp_buffer": ("vctrl", noise.as_vctrl(s_vbp, k_vbp, kvco)),
        "pump": ("pump", s_icp),
        "filter_resistor": ("resistor", s_r1),
        "reference_buffer": ("reference", s_t_ref),
        "divider": ("reference", s_t_div),
    })
    s_total = sum(s_out.values())
    l_out = {k: noise.ssb_from_phase(v) for k, v in s_out.items()}
    l_total = noise.ssb_from_phase(s_total)
    jitter = noise.jitter_rms_s(f, l_total, F_OUT)
    # the parameters' source up to its corner's conditions: "bench model, ..., corner tt (1.8 V, 25 C)"
    source = params.source.split(")")[0] + ")" if ")" in params.source else params.source
    with open(folder / "phase_noise.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["# estimate: device noise (.noise) and simulated impulse sensitivity through "
                    f"the loop model; corner {env.get('corner', '?')}, 700 MHz, N = 7, band "
                    f"{band}, pump code {code} ({pathlib.Path(code_from).name}); loop parameters: "
                    f"{source}; dBc/Hz; each source and total after the loop, "
                    "ring_free_running before it (the ring's devices, the bias and the vbp "
                    "buffer, no loop)"])
        names = list(l_out) + ["total", "ring_free_running"]
        w.writerow(["f_hz"] + names)
        free = l_ring_w + l_ring_f + l_bias + l_vbp
        for i, fi in enumerate(f):
            row = [l_out[k][i] for k in l_out] + [l_total[i], free[i]]
            w.writerow([f"{fi:.6g}"] + [f"{noise.dbc(v):.2f}" for v in row])
    clock.mark("total_s")
    i1 = int(np.argmin(abs(np.log(f / 1e6))))
    res = {
        "jitter_ps": jitter * 1e12,
        "band": band, "vctrl_v": vctrl, "f_ring_mhz": f0 / 1e6,
        "gamma_rms_out": noise.isf_rms(xo, ho * q_max),
        "gamma_dc_out": noise.isf_dc(xo, ho * q_max),
        "gamma_rms_tail": noise.isf_rms(xt, ht * q_max),
        "gamma_dc_tail": noise.isf_dc(xt, ht * q_max),
        "q_max_fc": q_max * 1e15, "c_node_ff": c_node * 1e15,
        "free_running_1mhz_dbc": float(noise.dbc(l_ring_w[i1] + l_ring_f[i1] + l_bias[i1]
                                                 + l_vbp[i1])),
        "k_vbp_ghz_per_v": k_vbp / 1e9, "k_vbp_ghz_per_ma": k_vbp_i / 1e12,
        "vbp_step_mv": dvbp * 1e3, "vbp_buffer_share_of_vbp_pct": 100 * vbp_of_total,
        "pump_duty": duty, "pump_code": code,
    }
    for k, v in l_out.items():
        res[f"pn_{k}_1mhz_dbc"] = float(noise.dbc(v[i1]))
        res[f"{k}_ps"] = noise.jitter_rms_s(f, v, F_OUT) * 1e12
        res[f"{k}_share_pct"] = 100 * (res[f"{k}_ps"] * 1e-12 / jitter) ** 2
    res["pn_total_1mhz_dbc"] = float(noise.dbc(l_total[i1]))
    for name, v in per_dev.items():          # free-running: the ring's devices without the loop
        res[f"ring_free_{name.lower()}_1mhz_dbc"] = float(noise.dbc(v[i1]))
    for name, v in vbp_shares.items():
        res[f"vbp_{name.lower()}_share_pct"] = 100 * v
    res.update(clock.marks)
    res["cpu_s"] = round(clock.cpu() - clock.c0, 1)
    return res
