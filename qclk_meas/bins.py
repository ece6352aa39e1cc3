"""The kit's MOS model bins, and the project's devices against the bins' edges.

The kit's MOS models are binned in W and L: a device subcircuit (sky130_fd_pr__nfet_01v8, ...)
holds one M element whose model name (nshort_model, say) stands for a set of `.model NAME.N` cards,
each valid over lmin <= L < lmax and wmin <= W < wmax (metres; an instance's w and l are in um,
which the kit's `.option scale=1.0u` makes metres). The parameters step where two bins meet: at ff,
nfet_01v8 at L = 0.3 um gives 2.6006e-5 A at W = 0.999 um and 2.6720e-5 A at 1.000 um (VGS = VDS =
0.9 V; one device under the sign-off's .spiceinit, a scratch run of 2026-12-22 18:42 UTC), and a
device exactly on an edge lands on one side or the other by the simulator's mode and its rounding
(docs/failures/kit-bin-edges.md). So every device's W and L must lie a margin inside its bin from
each edge that its bin shares with another in that (W, L) neighbourhood; the table's outer limits
(the least W or L, which no other bin shares) are allowed.

The bins are read from the model files that the sign-off loads: the corner's section of the
kit's combined library (libs.tech/combined/sky130.lib.spice, the includes that signoff's corner
header lists) and what those files include. The device's subcircuit must be defined once among
them; its M element names the binned model, whose cards are read from the same file. The cards
of libs.ref/sky130_fd_pr/spice/*.pm3.spice are not among them (the combined library's README
calls those files orphaned), though read_device reads one the same way.

The project's devices are read from its SPICE files: every X instance of a kit MOS, with its w
and l evaluated through the parameters of the subcircuits above it (the .subckt line's defaults,
an instance's overrides, .param lines), in every context in which it is instantiated, from the
subcircuits that no other instantiates.

Anything that can't be read fails (BinError): a model card without its four limits or with a
value that is not a number, a device without bins, a size in no bin or in two, an instance
without w or l, a parameter that is not defined, an expression outside + - * / ** and a few
functions, an instance of an undefined subcircuit.

Usage:  python3 -m qclk_meas.bins [--margin 0.02] [--corner tt,ss,ff] analog/*.spice
prints the devices within the margin of a shared edge and exits 1 when there is one.
"""
import argparse
import ast
import collections
import math
import os
import pathlib
import re
import sys

MARGIN = 0.02            # of the edge's value
SCALE_UM = 1e6           # the model cards' metres in um (the kit's .option scale=1.0u)
CORNERS = ("tt", "ss", "ff")
MOS_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
               "sky130_fd_pr__pfet_01v8")
KIT_MOS = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)
KIT_DEVICE = re.compile(r"^sky130_fd_(pr|sc)__\w+$", re.I)
REL_TOL = 1e-9           # two edges closer than this (relative) are one


class BinError(ValueError):
    """The model files or the netlist can't be read as they must be."""


# ----------------------------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------------------------
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(
    r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:(meg|mil|[tgkmunpfa])[a-z]*)?$", re.I)
_NUM_IN_EXPR = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])"
                          r"(?![\w])", re.I)
_PAIR = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def spice_number(text):
    """A SPICE number with its scale suffix (1.5u, 2meg, 3e-6), or None."""
    m = _NUMBER.match(text.strip())
    if not m:
        return None
    value = float(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2).lower()]
    return value


_LINES = {}


def logical_lines(path):
    """(line number, text) of a SPICE file, continuation lines (+) joined, comments dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BinError(f"{path} is missing")
    st = path.stat()
    key = (str(path.resolve()), st.st_mtime_ns, st.st_size)
    if key not in _LINES:
        if len(_LINES) > 16:
            _LINES.clear()
        _LINES[key] = _read_lines(path)
    return _LINES[key]


def _read_lines(path):
    out = []
    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BinError(f"{path}:{n}: a continuation line with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
            continue
        out.append((n, line))
    return out


def split_params(text):
    """(positional tokens, {key: value text}) of an element or .subckt line; keys lower case."""
    params = {}
    for m in _PAIR.finditer(text):
        params[m.group(1).lower()] = m.group(2)
    rest = _PAIR.sub(" ", text)
    return rest.split(), params


# ----------------------------------------------------------------------------------------------
# Expressions of instance parameters
# ----------------------------------------------------------------------------------------------
_FUNCS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp,
          "log": math.log, "int": int, "floor": math.floor, "ceil": math.ceil}
_BINOPS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
           ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
           ast.Pow: lambda a, b: a ** b}


def evaluate(text, scope, where=""):
    """The value of a parameter's text: a number, {expression} or 'expression', or a name, with
    names looked up in scope (lower case). Raises BinError for anything else."""
    raw = text.strip()
    if raw[:1] in "{'" and raw[-1:] in "}'":
        raw = raw[1:-1]
    number = spice_number(raw)
    if number is not None:
        return number
    expr = _NUM_IN_EXPR.sub(lambda m: repr(spice_number(m.group(0))), raw)
    try:
        tree = ast.parse(expr.strip(), mode="eval")
    except SyntaxError as exc:
        raise BinError(f"{where}: can't read '{text}'") from exc

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in scope:
                raise BinError(f"{where}: '{node.id}' is not defined (in '{text}')")
            return scope[key]
        if isinstance(node, ast.BinOp) and type(node.op) in _BINOPS:
            return _BINOPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            v = ev(node.operand)
            return v if isinstance(node.op, ast.UAdd) else -v
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
                and node.func.id.lower() in _FUNCS and not node.keywords:
            return float(_FUNCS[node.func.id.lower()](*[ev(a) for a in node.args]))
        raise BinError(f"{where}: '{text}' is not an expression of numbers and parameters")

    try:
        value = ev(tree)
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as exc:
        if isinstance(exc, BinError):
            raise
        raise BinError(f"{where}: '{text}' has no value ({exc})") from exc
    if not math.isfinite(value):
        raise BinError(f"{where}: '{text}' is not finite")
    return value


# ----------------------------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------------------------
Bin = collections.namedtuple("Bin", "name wmin wmax lmin lmax")   # um


def _close(a, b):
    return abs(a - b) <= REL_TOL * max(abs(a), abs(b), 1e-12)


class Table:
    """The bins of one device, in um."""

    def __init__(self, device, bins, source=""):
        if not bins:
            raise BinError(f"{device}: no bins")
        self.device = device
        self.bins = list(bins)
        self.source = source
        for b in self.bins:
            if not (0 < b.wmin < b.wmax and 0 < b.lmin < b.lmax):
                raise BinError(f"{device}: bin {b.name} has limits out of order: {b}")

    def bins_at(self, w, l):
        """The bins that hold (w, l) by the simulator's rule, lmin <= L < lmax, wmin <= W < wmax
        (the limits read to REL_TOL, so that the card's 4.2e-7 m holds W = 0.42 um)."""
        def inside(x, lo, hi):
            return lo * (1 - REL_TOL) <= x < hi * (1 - REL_TOL)
        return [b for b in self.bins if inside(w, b.wmin, b.wmax) and inside(l, b.lmin, b.lmax)]

    def bin_of(self, w, l):
        found = self.bins_at(w, l)
        if len(found) != 1:
            what = "no bin" if not found else "bins " + ", ".join(b.name for b in found)
            raise BinError(f"{self.device} W = {w:g} L = {l:g} um lies in {what}")
        return found[0]

    def _edges(self, axis, other):
        """Edges along axis ("w" or "l") that two bins share where the other coordinate is
        `other`: every limit of the bins that span it (ends included), less the outer two."""
        lo, hi = ("lmin", "lmax") if axis == "w" else ("wmin", "wmax")
        amin, amax = ("wmin", "wmax") if axis == "w" else ("lmin", "lmax")
        row = [b for b in self.bins
               if getattr(b, lo) * (1 - REL_TOL) <= other <= getattr(b, hi) * (1 + REL_TOL)]
        if not row:
            return []
        values = sorted({getattr(b, amin) for b in row} | {getattr(b, amax) for b in row})
        outer_lo = min(getattr(b, amin) for b in row)
        outer_hi = max(getattr(b, amax) for b in row)
        edges = []
        for v in values:
            if _close(v, outer_lo) or _close(v, outer_hi):
                continue
            if not edges or not _close(v, edges[-1]):
                edges.append(v)
        return edges

    def shared_edges(self, w, l):
        """{"w": [edges in W at this L], "l": [edges in L at this W]}."""
        return {"w": self._edges("w", l), "l": self._edges("l", w)}

    def near_edges(self, w, l, margin=MARGIN):
        """[(axis, edge, relative distance)] of the shared edges that (w, l) lies within
        margin (of the edge's value) of; fails for a size in no bin or in two."""
        self.bin_of(w, l)
        near = []
        for axis, edges in self.shared_edges(w, l).items():
            x = w if axis == "w" else l
            for e in edges:
                rel = abs(x - e) / e
                if rel < margin * (1 - 1e-9):
                    near.append((axis, e, rel))
        return near

    def limits(self):
        """(sorted W edges, sorted L edges) over the whole table, outer limits included."""
        ws = sorted({round(v, 9) for b in self.bins for v in (b.wmin, b.wmax)})
        ls = sorted({round(v, 9) for b in self.bins for v in (b.lmin, b.lmax)})
        return ws, ls

    def same_as(self, other):
        def key(t):
            return sorted((round(b.wmin, 9), round(b.wmax, 9), round(b.lmin, 9),
                           round(b.lmax, 9)) for b in t.bins)
        return key(self) == key(other)


def read_model_cards(path, model):
    """The bins of `model` (the base name: `.model MODEL.N` cards) in one model file."""
    bins = []
    prefix = model.lower() + "."
    for n, line in logical_lines(path):
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 2:
            continue
        name = words[1]
        if not name.lower().startswith(prefix):
            continue
        _, params = split_params(" ".join(words[2:]))
        vals = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            if key not in params:
                raise BinError(f"{path}:{n}: .model {name} has no {key}")
            v = spice_number(params[key])
            if v is None:
                raise BinError(f"{path}:{n}: .model {name}: {key} = {params[key]} is not a number")
            vals[key] = v * SCALE_UM
        bins.append(Bin(name, vals["wmin"], vals["wmax"], vals["lmin"], vals["lmax"]))
    if not bins:
        raise BinError(f"{path}: no .model {model}.N cards")
    names = [b.name.lower() for b in bins]
    if len(set(names)) != len(names):
        raise BinError(f"{path}: .model {model}.N cards repeat a name")
    return bins


def device_model(path, device):
    """The binned model name of the M element inside .subckt `device` in one file, or None when
    the file does not define the device."""
    inside, model = False, None
    for n, line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == device.lower():
            inside = True
            continue
        if not inside:
            continue
        if key.startswith(".ends"):
            break
        if key[0] == "m":
            pos, _ = split_params(line)
            if len(pos) < 6:
                raise BinError(f"{path}:{n}: {device}'s M element has no model name")
            if model is not None:
                raise BinError(f"{path}:{n}: {device} holds more than one M element")
            model = pos[5]
    if inside and model is None:
        raise BinError(f"{path}: .subckt {device} holds no M element")
    return model


def read_device(path, device):
    """The bin table of a device whose subcircuit one model file defines."""
    model = device_model(path, device)
    if model is None:
        raise BinError(f"{path} does not define {device}")
    return Table(device, read_model_cards(path, model), source=f"{path} ({model})")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BinError("PDK_ROOT is not set (the folder that holds the SKY130 kit, sky130A)")
    return pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def section_files(library, section):
    """The files that one .lib section of the kit's library includes, with what they include."""
    library = pathlib.Path(library)
    if not library.is_file():
        raise BinError(f"{library} is missing")
    top, inside = [], False
    for raw in library.read_text(errors="replace").splitlines():
        low = raw.strip().lower()
        if low.startswith(".lib ") and len(low.split()) > 1 and low.split()[1] == section:
            inside = True
            continue
        if inside and low.startswith(".endl"):
            break
        if inside and low.startswith(".include"):
            top.append(library.parent / raw.strip().split(None, 1)[1].strip().strip("\"'"))
    if not top:
        raise BinError(f"{library}: no section {section} with includes")
    seen, order = set(), []

    def walk(p):
        p = pathlib.Path(os.path.normpath(p))
        if p in seen:
            return
        seen.add(p)
        if not p.is_file():
            raise BinError(f"{p} (included by the kit's section {section}) is missing")
        order.append(p)
        for raw in p.read_text(errors="replace").splitlines():
            if raw[:8].lower() == ".include":
                walk(p.parent / raw.split(None, 1)[1].strip().strip("\"'"))

    for p in top:
        walk(p)
    return order


_SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def kit_tables(section="tt", devices=MOS_DEVICES, library=None):
    """{device: Table} from the model files of one section of the kit's library (those that the
    sign-off's corner header includes). Each device must be defined in exactly one file."""
    files = section_files(library or kit_library(), section)
    defined = collections.defaultdict(list)
    wanted = {d.lower() for d in devices}
    for p in files:
        for m in _SUBCKT_LINE.finditer(p.read_text(errors="replace")):
            if m.group(1).lower() in wanted:
                defined[m.group(1).lower()].append(p)
    tables = {}
    for d in devices:
        where = defined.get(d.lower(), [])
        if len(where) != 1:
            raise BinError(f"{d} is defined {len(where)} times in the section {section}'s files"
                           + (": " + ", ".join(map(str, where)) if where else ""))
        tables[d] = read_device(where[0], d)
    return tables


# ----------------------------------------------------------------------------------------------
# The project's devices
# ----------------------------------------------------------------------------------------------
Subckt = collections.namedtuple("Subckt", "name ports defaults body file line")
Mos = collections.namedtuple("Mos", "path subckt name device w l m file line")


def read_netlists(paths):
    """({name: Subckt}, global params text {key: value}) of the files; element lines as
    (line number, text)."""
    subs, glob = {}, {}
    for path in paths:
        path = pathlib.Path(path)
        cur = None
        for n, line in logical_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if cur is not None:
                    raise BinError(f"{path}:{n}: .subckt inside {cur.name}")
                pos, params = split_params(line)
                if len(pos) < 2:
                    raise BinError(f"{path}:{n}: .subckt without a name")
                if pos[1] in subs:
                    raise BinError(f"{path}:{n}: .subckt {pos[1]} is defined twice")
                cur = Subckt(pos[1], pos[2:], params, [], path, n)
                subs[cur.name] = cur
            elif key.startswith(".ends"):
                if cur is None:
                    raise BinError(f"{path}:{n}: .ends outside a subcircuit")
                cur = None
            elif key == ".param":
                target = cur.body if cur is not None else None
                _, params = split_params(line[len(".param"):])
                if not params:
                    raise BinError(f"{path}:{n}: .param without a value")
                if target is None:
                    glob.update(params)
                else:
                    target.append((n, line))
            elif key.startswith("."):
                continue
            elif cur is not None:
                cur.body.append((n, line))
            elif key[0] in "xm":
                raise BinError(f"{path}:{n}: an instance outside a subcircuit")
        if cur is not None:
            raise BinError(f"{path}: .subckt {cur.name} has no .ends")
    return subs, glob


def _scope_of(params_text, outer, where):
    scope = dict(outer)
    for k, v in params_text.items():
        scope[k] = evaluate(v, scope, where)
    return scope


def _subckt_scope(sub, gscope, given):
    """A subcircuit's parameters: the instance's values, and the .subckt line's defaults for the
    rest, in the line's order (a default may use a parameter before it)."""
    scope = dict(gscope)
    for k, v in sub.defaults.items():
        scope[k] = given[k] if k in given else evaluate(v, scope, f"{sub.file}:{sub.line}")
    scope.update(given)
    return scope


def mos_instances(paths):
    """Every kit MOS instance of the files, in every context, with w and l (um) resolved."""
    subs, glob = read_netlists(paths)
    gscope = _scope_of(glob, {}, "global .param")
    used = set()
    for s in subs.values():
        for n, line in s.body:
            if line[0] in "Xx":
                pos, _ = split_params(line)
                if len(pos) >= 2:
                    used.add(pos[-1])
    roots = [s for s in subs.values() if s.name not in used]
    if subs and not roots:
        raise BinError("every subcircuit is instantiated by another: no top")
    out = []

    def expand(sub, scope, path, stack):
        if sub.name in stack:
            raise BinError(f"{sub.name} instantiates itself")
        for n, line in sub.body:
            where = f"{sub.file}:{n}"
            key = line[0].lower()
            if line.lower().startswith(".param"):
                _, params = split_params(line[len(".param"):])
                scope = _scope_of(params, scope, where)
                continue
            if key == "m":
                raise BinError(f"{where}: an M element in a block (the kit's MOS are X instances)")
            if key != "x":
                continue
            pos, params = split_params(line)
            if len(pos) < 2:
                raise BinError(f"{where}: '{line}' has no subcircuit name")
            name, target = pos[0], pos[-1]
            if target in subs:
                child = subs[target]
                if len(pos) - 2 != len(child.ports):
                    raise BinError(f"{where}: {name} gives {target} {len(pos) - 2} nodes, "
                                   f"not {len(child.ports)}")
                given = {k: evaluate(v, scope, where) for k, v in params.items()}
                cscope = _subckt_scope(child, gscope, given)
                expand(child, cscope, path + (name,), stack + (sub.name,))
            elif KIT_MOS.match(target):
                if len(pos) != 6:
                    raise BinError(f"{where}: {name} ({target}) has {len(pos) - 2} nodes, not 4")
                for k in ("w", "l"):
                    if k not in params:
                        raise BinError(f"{where}: {name} ({target}) has no {k}")
                if "nf" in params and evaluate(params["nf"], scope, where) != 1:
                    raise BinError(f"{where}: {name} has nf != 1, which this reading does not bin")
                w = evaluate(params["w"], scope, where)
                l = evaluate(params["l"], scope, where)
                m = evaluate(params["m"], scope, where) if "m" in params else 1.0
                out.append(Mos(".".join(path + (name,)), sub.name, name, target.lower(), w, l, m,
                               str(sub.file), n))
            elif KIT_DEVICE.match(target):
                continue
            else:
                raise BinError(f"{where}: {name} instantiates {target}, which is neither "
                               f"defined nor a kit device")

    for r in roots:
        expand(r, _subckt_scope(r, gscope, {}), (r.name,), ())
    return out


Flag = collections.namedtuple("Flag", "mos corner bin axis edge rel")


def check(devices, tables_by_corner, margin=MARGIN):
    """[Flag] of the devices within margin of a shared edge, at each corner's table."""
    flags = []
    for corner, tables in tables_by_corner.items():
        for d in devices:
            table = tables.get(d.device)
            if table is None:
                raise BinError(f"{d.file}:{d.line}: {d.name} is a {d.device}, whose bins were "
                               f"not read")
            b = table.bin_of(d.w, d.l)
            for axis, edge, rel in table.near_edges(d.w, d.l, margin):
                flags.append(Flag(d, corner, b.name, axis, edge, rel))
    return flags


def signoff_tables(corners=CORNERS, devices=MOS_DEVICES):
    """{corner: {device: Table}} of the sign-off's corners."""
    return {c: kit_tables(c, devices) for c in corners}


def summary(flags):
    """One line a device (deduplicated over contexts and corners), file order."""
    seen = collections.OrderedDict()
    for f in flags:
        d = f.mos
        key = (d.file, d.line, d.w, d.l)
        entry = seen.setdefault(key, [d, set(), set(), set()])
        entry[1].add(f"{f.axis.upper()} {f.edge:g} ({100 * f.rel:.2f} %)")
        entry[2].add(f.bin)
        entry[3].add(d.path)
    lines = []
    for (file, line, w, l), (d, edges, bins, paths) in seen.items():
        lines.append(f"{os.path.basename(file)}:{line} {d.subckt}.{d.name} {d.device} "
                     f"W = {w:g} L = {l:g}: in {', '.join(sorted(bins))}, near "
                     f"{'; '.join(sorted(edges))} [{len(paths)} instance(s)]")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="+")
    ap.add_argument("--margin", type=float, default=MARGIN)
    ap.add_argument("--corner", default=",".join(CORNERS))
    ap.add_argument("--models", help="one model file in place of the kit's library "
                    "(a libs.ref *.pm3.spice, say), for the devices it defines")
    args = ap.parse_args(argv)
    devices = mos_instances(args.files)
    if args.models:
        kinds = sorted({d.device for d in devices})
        tables = {"models": {k: read_device(args.models, k) for k in kinds
                             if device_model(args.models, k) is not None}}
        devices = [d for d in devices if d.device in tables["models"]]
    else:
        tables = signoff_tables(tuple(args.corner.split(",")))
        first = next(iter(tables.values()))
        for c, t in tables.items():
            for k in t:
                if not t[k].same_as(first[k]):
                    print(f"note: {k}'s bins at {c} differ from those at {next(iter(tables))}")
    for k, t in next(iter(tables.values())).items():
        ws, ls = t.limits()
        print(f"{k}: {len(t.bins)} bins from {t.source}; W {ws} um; L {ls} um")
    flags = check(devices, tables, args.margin)
    print(f"{len(devices)} MOS instances; within {100 * args.margin:g} % of a shared edge:")
    for line in summary(flags):
        print("  " + line)
    return 1 if flags else 0


if __name__ == "__main__":
    sys.exit(main())
