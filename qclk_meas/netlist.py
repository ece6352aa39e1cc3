"""Counting the devices of a subcircuit, flattened, from the project's SPICE files.

A deck's cost in ngspice follows its device instances (each MOS of the kit adds about five
matrix rows and one evaluation a Newton iteration, whatever its `m`), so the core's instance
count is a design figure of its own: README and tests read it from here.

Instances are X lines; an instance whose subcircuit is defined in the files is expanded, any
other X line is a device of the kit, counted under its model name (the last positional token).
Other elements (C, R, ...) are counted under their letter. Continuation lines (+) are joined.
An instance of a subcircuit that is neither defined nor a kit device name, a .subckt without its
.ends, or a missing top fails (NetlistError).
"""
import collections
import pathlib
import re


class NetlistError(ValueError):
    """The files do not hold a countable subcircuit."""


KIT_DEVICE = re.compile(r"^sky130_fd_(pr|sc)__\w+$")


def read_subckts(paths):
    """{name: [element lines as token lists]} of every .subckt in the files."""
    subs = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        text = re.sub(r"\n\s*\+", " ", path.read_text())
        cur = None
        for n, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                if cur is not None:
                    raise NetlistError(f"{path}:{n}: .subckt inside {cur}")
                if len(words) < 2:
                    raise NetlistError(f"{path}:{n}: .subckt without a name")
                cur = words[1]
                subs[cur] = []
            elif key == ".ends":
                if cur is None:
                    raise NetlistError(f"{path}:{n}: .ends outside a subcircuit")
                cur = None
            elif cur is not None and not key.startswith("."):
                subs[cur].append(words)
        if cur is not None:
            raise NetlistError(f"{path}: .subckt {cur} has no .ends")
    return subs


def flat_counts(paths, top):
    """collections.Counter of the devices of `top`, flattened: kit model name -> instances,
    and element letter (C, R, ...) -> elements."""
    subs = read_subckts(paths)
    if top not in subs:
        raise NetlistError(f"{top} is not defined in the files")

    def count(name, stack):
        if name in stack:
            raise NetlistError(f"{name} instantiates itself")
        out = collections.Counter()
        for words in subs[name]:
            if words[0][0] in "Xx":
                model = [w for w in words[1:] if "=" not in w][-1]
                if model in subs:
                    out.update(count(model, stack + (name,)))
                elif KIT_DEVICE.match(model):
                    out[model] += 1
                else:
                    raise NetlistError(f"{name}: {words[0]} instantiates {model}, "
                                       f"which is neither defined nor a kit device")
            else:
                out[words[0][0].upper()] += 1
        return out

    return count(top, ())


def mos_count(counts):
    """The MOS instances among flat_counts' devices."""
    return sum(v for k, v in counts.items() if re.search(r"__[np]fet_", k))


def main(argv):
    """python3 -m qclk_meas.netlist TOP FILE...: the flattened MOS count of TOP and its devices."""
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m qclk_meas.netlist TOP FILE...")
    counts = flat_counts(argv[2:], argv[1])
    print(f"{argv[1]}: {mos_count(counts)} MOS instances flattened")
    for name, n in sorted(counts.items()):
        print(f"  {name}: {n}")


if __name__ == "__main__":
    import sys
    main(sys.argv)
