"""Which cell drives each output of a synthesised module: the logic bench's check that the
outputs switching the analog core come straight from flops (no gate between flop and pin, so
no glitch).

  synth_json(paths, work, top, includes)  Yosys (read_slang; synth -flatten -top; write_json)
                                          of the sources: the path of the JSON netlist
  port_drivers(json_path, top, ports)     {port: [(cell type, cell port) for each bit, LSB
                                          first]}; a bit driven by a constant is ("const", "0"),
                                          a bit that is an input of the module ("input", name)
  is_flop(cell_type)                      a Yosys flip-flop cell (generic $_DFF..., $_SDFF...,
                                          $_DFFE..., $_DFFSR..., $_ALDFF..., or coarse $dff ...)
  input_cone_flops(json_path, top, ports) {flop cell: the names of its Q nets} for every flop
                                          that the inputs reach through gates alone (at any of
                                          its inputs: data, enable, clock, set or reset): the
                                          bench's check that the bus pins reach the register
                                          block's flops and no other

A missing, empty or garbled netlist, a module or port that is not in it, and a bit that no cell
drives raise NetError: a check that can't be made is never a pass.
"""
import json
import os
import pathlib
import re
import subprocess


class NetError(RuntimeError):
    pass


_FLOP = re.compile(r"^\$(_(S?DFF|DFFE|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_[A-Z0-9]*_|"
                   r"(a?dff|dffe|sdff|sdffe|sdffce|adffe|dffsr|dffsre|aldff|aldffe))$")


def is_flop(cell_type):
    return bool(_FLOP.match(str(cell_type)))


def synth_json(paths, work, top, includes=()):
    """Synthesises the sources with Yosys into generic cells, flattened, and writes the JSON
    netlist into work; returns its path. Raises NetError when Yosys fails."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}_flat.json"
    if out.exists():
        out.unlink()
    inc = " ".join(f"-I {p}" for p in includes)
    files = " ".join(str(p) for p in paths)
    script = (f"read_slang {inc} {files}; synth -flatten -top {top}; opt_clean -purge; "
              f"write_json {out}")
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    log = work / f"{top}_flat.log"
    with open(log, "w") as f:
        r = subprocess.run(["yosys", "-p", script], stdout=f, stderr=subprocess.STDOUT, env=env,
                           cwd=work, timeout=600)
    if r.returncode != 0 or not out.is_file():
        raise NetError(f"yosys failed (log {log})")
    return out


def _module(json_path, top):
    p = pathlib.Path(json_path)
    if not p.is_file():
        raise NetError(f"{p}: no netlist")
    try:
        data = json.loads(p.read_text())
        mods = data["modules"]
    except (ValueError, KeyError, TypeError) as exc:
        raise NetError(f"{p}: not a Yosys JSON netlist: {exc}") from exc
    if top not in mods:
        raise NetError(f"{p}: no module {top}")
    return p, mods[top]


def input_cone_flops(json_path, top, ports):
    p, mod = _module(json_path, top)
    mports = mod.get("ports", {})
    start = []
    for port in ports:
        if port not in mports:
            raise NetError(f"{p}: module {top} has no port {port}")
        if mports[port].get("direction") != "input":
            raise NetError(f"{p}: {top}.{port} is not an input")
        start += [b for b in mports[port].get("bits", []) if isinstance(b, int)]
    sinks = {}
    for name, cell in mod.get("cells", {}).items():
        dirs = cell.get("port_directions", {})
        if not dirs:
            raise NetError(f"{p}: cell {name} has no port directions")
        for pin, bits in cell.get("connections", {}).items():
            if dirs.get(pin) == "input":
                for b in bits:
                    if isinstance(b, int):
                        sinks.setdefault(b, []).append(name)
    qnames = {}
    for net, nd in mod.get("netnames", {}).items():
        for b in nd.get("bits", []):
            if isinstance(b, int):
                qnames.setdefault(b, []).append(net)
    cells = mod.get("cells", {})
    seen_bits, seen_cells, out = set(start), set(), {}
    todo = list(start)
    while todo:
        b = todo.pop()
        for name in sinks.get(b, []):
            if name in seen_cells:
                continue
            seen_cells.add(name)
            cell = cells[name]
            outs = [x for pin, bits in cell["connections"].items()
                    if cell["port_directions"].get(pin) == "output" for x in bits
                    if isinstance(x, int)]
            if is_flop(cell["type"]):
                out[name] = sorted({n for x in outs for n in qnames.get(x, [])})
                continue
            for x in outs:
                if x not in seen_bits:
                    seen_bits.add(x)
                    todo.append(x)
    return out


def port_drivers(json_path, top, ports):
    p, mod = _module(json_path, top)
    mports = mod.get("ports", {})
    drivers = {}
    for name, cell in mod.get("cells", {}).items():
        dirs = cell.get("port_directions", {})
        for pin, bits in cell.get("connections", {}).items():
            if dirs.get(pin) != "output":
                continue
            for b in bits:
                if isinstance(b, int):
                    drivers[b] = (cell["type"], pin, name)
    inputs = {}
    for name, pd in mports.items():
        if pd.get("direction") == "input":
            for b in pd.get("bits", []):
                inputs[b] = name
    out = {}
    for port in ports:
        if port not in mports:
            raise NetError(f"{p}: module {top} has no port {port}")
        if mports[port].get("direction") != "output":
            raise NetError(f"{p}: {top}.{port} is not an output")
        got = []
        for b in mports[port]["bits"]:
            if b in ("0", "1", "x", "z"):
                got.append(("const", b))
            elif b in inputs:
                got.append(("input", inputs[b]))
            elif b in drivers:
                got.append(drivers[b][:2])
            else:
                raise NetError(f"{p}: bit {b} of {top}.{port} has no driver")
        out[port] = got
    return out
