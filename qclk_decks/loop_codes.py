"""Voltages and nodes that the loop bench starts from, the pump code it reads for each ratio
(pump_code) and its band search's bisection (choose_band); bench ringcell, the jitter estimate
and make loop-margin take them from here too. The pump code per ratio is the loop model's table
(qclk_model/pump_table.json, generated with rtl/qclk_pump_table.svh, the register table's reset
values; docs/loop-design.md gives its reasons)."""
import json
import math
import os
import re

from qclk_meas import spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# The filter's hold preset (mid-range) and the usable control range, all below vdd.
HOLD_BELOW_VDD = 0.9
VCTRL_MIN = 0.5
VCTRL_BELOW_VDD_MAX = 0.6

# Nodes of qclk_lpf (inside qclk_core's instance Xlpf) preset to the control voltage.
LPF_NODES = ["vctrl", "xlpf.nc1"]

PUMP_TABLE = os.path.join(ROOT, "qclk_model", "pump_table.json")
PUMP_SVH = os.path.join(ROOT, "rtl", "qclk_pump_table.svh")


def pump_code(n_div, path=PUMP_TABLE, svh=PUMP_SVH):
    """The pump code for ratio N, and where it came from: the model's pump table
    (qclk_model/pump_table.json: {"7": 3, ...}, {"N7": 3, ...}, or either under "codes"), or,
    where that file is not there yet, the register table's reset values that the logic loads
    (rtl/qclk_pump_table.svh, `localparam logic [3:0] PUMP_CODE_N7 = 4'd3;`). A garbled table,
    or neither file, fails."""
    if os.path.isfile(path):
        try:
            table = json.loads(open(path).read())
        except json.JSONDecodeError as exc:
            raise spice.SimulationError(f"{path}: not JSON: {exc}") from exc
        if isinstance(table, dict) and isinstance(table.get("codes"), dict):
            table = table["codes"]
        if not isinstance(table, dict):
            raise spice.SimulationError(f"{path}: not a table of codes")
        for key in (str(n_div), f"N{n_div}"):
            if key in table:
                code = table[key]
                if isinstance(code, int) and 0 <= code <= 15:
                    return code, path
                raise spice.SimulationError(f"{path}: code {code!r} for N = {n_div} is not 0..15")
        raise spice.SimulationError(f"{path}: no code for N = {n_div}")
    if not os.path.isfile(svh):
        raise spice.SimulationError(f"neither {path} nor {svh} is there: no pump code")
    m = re.findall(rf"^\s*localparam\s+logic\s*\[3:0\]\s*PUMP_CODE_N{n_div}\s*=\s*4'd(\d+)\s*;",
                   open(svh).read(), re.M)
    if len(m) != 1 or not 0 <= int(m[0]) <= 15:
        raise spice.SimulationError(f"{svh}: no single 4-bit PUMP_CODE_N{n_div}")
    return int(m[0]), svh


def choose_band(f_of_band, f_want, bands=8):
    """The band whose frequency (at the mid-range voltage) is nearest f_want on a log scale, by
    bisection over bands whose frequency rises with the band code. f_of_band(b) runs (and
    remembers) one measurement. Returns the chosen band."""
    lo, hi = 0, bands - 1
    while lo < hi:
        m = (lo + hi) // 2
        if f_of_band(m) >= f_want:
            hi = m
        else:
            lo = m + 1
    cands = [b for b in (lo - 1, lo) if 0 <= b < bands]
    return min(cands, key=lambda b: abs(math.log(f_of_band(b) / f_want)))
