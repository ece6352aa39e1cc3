"""Bench `model`: the loop model at one corner, fed by block simulations made at that corner.

Run by signoff as a command bench (every block a cell) at each corner:

1. qclk_decks/blockparams.py measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (ring
   tuning per band, pump currents, PFD and pump gain near zero offset, filter, hold preset,
   divider and PFD delays) and the corner's parameters go to $SIGNOFF_DIR/params.json.
2. With the pump table's code for each ratio (qclk_model/pump_table.json, the same codes as
   rtl/qclk_pump_table.svh), the sampled loop (qclk_model.linear) in every band that reaches
   each N x 100 MHz, N = 4..7 (400-700 MHz): bw_min_mhz, bw_max_mhz (closed-loop -3 dB) and
   pm_min_deg over all of them, each loop's figures, and the settling of a 1.25 ns phase step
   to 2 ps (qclk_model.sampled) for information.
3. cold_start_us: `python3 benches/logic/cold_start.py PARAMS.json` (qclk_ctrl on Verilator
   around LoopSim with these parameters).
4. jitter_ps: qclk_decks/jitter.py's estimate(env, params, folder) (.noise and simulated impulse
   sensitivities through the model).

Any failed simulation, missing input or unmeasurable figure exits non-zero (every row of the
bench then fails: a check that can't run fails).

Cost (user CPU of one core; the bench prints its parts as time_*_s, *_cpu_s and bench_cpu_s): at
tt 5.8 minutes (block simulations 1.7, in 1.9 minutes of wall time of which the ring tuning
took 1.1 and the PFD runs 0.7; cold start 0.8; jitter estimate 3.3), in a `signoff sim` at
nice 19 beside 14 to 22 other jobs on this machine's 8 cores, 2026-12-21; the block
simulations took 5.3 minutes in the clean-clone CI run of 20c2b3e (2026-12-21, at nice 10 beside
15 other runs) with I's and Q's whole converters in the tuning runs. At ss 5.5 and at ff 5.9
minutes (block simulations 1.8 and 2.1, against 5.0 and 8.0 in that CI run; docs/tables/
loop_cost.md, section "Ring, div and model benches made cheaper").
"""
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))

from qclk_decks import blockparams  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402
from qclk_model import linear, pump_table, sampled  # noqa: E402
from qclk_model.params import RATIOS, ParamsError  # noqa: E402

COLD_START = os.path.join(HERE, "logic", "cold_start.py")
JITTER = os.path.join(os.path.dirname(HERE), "qclk_decks", "jitter.py")
COLD_TIMEOUT_S = 1800        # guards against a hung process only
PHASE_STEP = pump_table.PHASE_STEP
SETTLE_BOUND = pump_table.SETTLE_BOUND


def cpu_s():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def loop_figures(params, codes):
    """Every (N, band) loop with the table's code: list of dicts (figures printed as they come)."""
    rows = []
    for n in RATIOS:
        reach = params.bands_reaching(n * params.f_ref)
        if not reach:
            raise spice.SimulationError(f"no band reaches {n * 100} MHz at {params.corner}")
        for band, v in reach:
            lp = linear.Loop(params, band, n, codes[n])
            r = {"n": n, "band": band, "code": codes[n], "vctrl": v, "kvco": lp.kvco,
                 "bw": lp.bandwidth_hz(), "pm": lp.phase_margin_deg(), "rho": lp.rho()}
            # an unstable loop is a figure (its margin is below the row), not a failed run
            k = sampled.settling_cycles(params, band, n, codes[n], v, PHASE_STEP, SETTLE_BOUND,
                                        pump_table.MAX_CYCLES) if r["rho"] < 1 else None
            r["settle_us"] = math.inf if k is None else k / params.f_ref * 1e6
            tag = f"n{n}_b{band}"
            spice.figure(f"kvco_{tag}_ghz_per_v", r["kvco"] / 1e9)
            spice.figure(f"bw_{tag}_mhz", r["bw"] / 1e6)
            spice.figure(f"pm_{tag}_deg", r["pm"])
            spice.figure(f"pole_{tag}", r["rho"])
            if k is None:
                print(f"# N={n} band {band}: no settling to 2 ps within "
                      f"{pump_table.MAX_CYCLES} cycles (pole magnitude {r['rho']:.4f})")
            else:
                spice.figure(f"settle_{tag}_us", r["settle_us"])
            rows.append(r)
    return rows


def cold_start(params_path):
    if not os.path.isfile(COLD_START):
        raise spice.SimulationError(f"{COLD_START} is missing: no cold start figure")
    proc = subprocess.run([sys.executable, COLD_START, str(params_path)], capture_output=True,
                          text=True, timeout=COLD_TIMEOUT_S, cwd=os.path.join(HERE, ".."))
    out = proc.stdout + proc.stderr
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "cold_start.log"), "w") as fh:
        fh.write(out)
    m = re.findall(r"^cold_start_us\s*=\s*(\S+)\s*$", proc.stdout, re.M)
    if proc.returncode != 0 or len(m) != 1:
        tail = "\n".join(out.splitlines()[-10:])
        raise spice.SimulationError(f"cold start failed (exit {proc.returncode}):\n{tail}")
    return float(m[0])


def jitter(env, params):
    if not os.path.isfile(JITTER):
        raise spice.SimulationError(f"{JITTER} is missing: no jitter figure")
    spec = importlib.util.spec_from_file_location("qclk_jitter_bench", JITTER)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    folder = env["dir"] / "jitter"
    res = mod.estimate(env, params, folder)
    if "jitter_ps" not in res:
        raise spice.SimulationError("the jitter estimate returned no jitter_ps")
    return res


def main():
    t0, c0 = time.time(), cpu_s()
    env = spice.corner_env()
    codes = pump_table.load_table()
    params, times = blockparams.measure(env)
    path = env["dir"] / "params.json"
    params.to_json(path)
    for k, v in times.items():
        spice.figure(f"time_{k}_s", v)
    t1, c1 = time.time(), cpu_s()
    spice.figure("blockparams_wall_s", t1 - t0)
    spice.figure("blockparams_cpu_s", c1 - c0)

    for n in RATIOS:
        spice.figure(f"pump_code_n{n}", codes[n])
    spice.figure("r1_kohm", params.r1 / 1e3)
    spice.figure("c1_pf", params.c1 * 1e12)
    spice.figure("c2_pf", params.c2 * 1e12)
    spice.figure("icp_code3_up_ua", params.icp_up[3] * 1e6)
    spice.figure("icp_code3_dn_ua", params.icp_dn[3] * 1e6)
    spice.figure("pd_gain", params.pd_gain)
    spice.figure("static_offset_ps", params.static_offset_s * 1e12)
    spice.figure("div_delay_ps", params.div_delay_s * 1e12)
    spice.figure("pfd_delay_ps", params.pfd_delay_s * 1e12)
    spice.figure("reset_pulse_ps", params.reset_delay_s * 1e12)
    spice.figure("hold_v", params.hold_v)

    rows = loop_figures(params, codes)
    spice.figure("bw_min_mhz", min(r["bw"] for r in rows) / 1e6)
    spice.figure("bw_max_mhz", max(r["bw"] for r in rows) / 1e6)
    spice.figure("pm_min_deg", min(r["pm"] for r in rows))
    spice.figure("loops", len(rows))
    spice.figure("pole_max", max(r["rho"] for r in rows))
    for n in (4, 7):
        worst = max(r["settle_us"] for r in rows if r["n"] == n)
        if math.isfinite(worst):
            spice.figure(f"settle_n{n}_max_us", worst)
    t2, c2 = time.time(), cpu_s()
    spice.figure("loop_model_wall_s", t2 - t1)

    spice.figure("cold_start_us", cold_start(path))
    t3, c3 = time.time(), cpu_s()
    spice.figure("cold_start_wall_s", t3 - t2)
    spice.figure("cold_start_cpu_s", c3 - c2)

    res = jitter(env, params)
    for k, v in res.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool):
            if k == "jitter_ps" or re.fullmatch(r"[a-z0-9_]+", k):
                spice.figure(k if k == "jitter_ps" else f"jitter_{k}", v)
    t4, c4 = time.time(), cpu_s()
    spice.figure("jitter_call_wall_s", t4 - t3)
    spice.figure("jitter_call_cpu_s", c4 - c3)
    spice.figure("bench_wall_s", t4 - t0)
    spice.figure("bench_cpu_s", c4 - c0)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.MeasurementError, ParamsError, linear.LoopError,
            FileNotFoundError, ValueError, KeyError, subprocess.TimeoutExpired) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
