"""Running ngspice decks from a bench, and reading what they wrote.

A bench writes its deck into its own run folder and calls run(). run() fails (SimulationError) on a
non-zero exit, on any line of the log that ngspice writes for a failed analysis or a failed
measure, and when a file the deck was to write is missing: a check that can't run fails.
"""
import os
import pathlib
import re
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run failed, or left out what it was to write."""


# Lines of an ngspice log that void a run.
FATAL = [
    re.compile(p, re.I) for p in (
        r"^\s*error\b",
        r"\berror:",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"doanalyses:",
        r"singular matrix",
        r"could not find a valid modelname",
        r"unknown subckt",
        r"unable to find definition of model",
        r"measure .* failed",
        r"meas.*: failed",
        r"no such vector",
        r"fatal",
    )
]


def corner_env():
    """The corner's files and figures from the environment that signoff sets for a command bench."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: missing " + ", ".join(missing))
    env = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in need}
    for key in ("header", "netlist"):
        if not pathlib.Path(env[key]).is_file():
            raise SimulationError(f"{key} file {env[key]} is missing")
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["dir"] = pathlib.Path(env["dir"])
    return env


def check_log(text, name="ngspice"):
    for line in text.splitlines():
        for pattern in FATAL:
            if pattern.search(line):
                raise SimulationError(f"{name}: {line.strip()}")


def with_counts(text):
    """The deck with ngspice's counts of its session (time points, Newton iterations: `rusage
    all`) printed into its log, which scripts/bench_times.py sums: `rusage all` at the end of
    its .control block, or `.options acct` where it has none (batch mode then prints the same
    counts); a deck that asks for rusage itself is left as it is."""
    if re.search(r"^\s*rusage\b", text, re.M | re.I):
        return text
    ends = [m.start() for m in re.finditer(r"^\.endc\b", text, re.M | re.I)]
    if ends:
        return text[:ends[-1]] + "rusage all\n" + text[ends[-1]:]
    m = list(re.finditer(r"^\.end\s*$", text, re.M | re.I))
    if not m:
        raise SimulationError("the deck has no .end line")
    return text[:m[-1].start()] + ".options acct\n" + text[m[-1].start():]


def run(deck_text, folder, name, expect=(), timeout_s=3600):
    """Write deck_text to folder/name.sp (with_counts), run ngspice in batch mode there, check
    the log.

    expect: file names the deck must have written (relative to folder). The time-out only guards
    against a hung process: a run's length is set by the deck's own step and stop time.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(with_counts(deck_text))
    for f in expect:
        p = folder / f
        if p.exists():
            p.unlink()
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout_s} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}\n{tail}")
    check_log(text, name)
    for f in expect:
        if not (folder / f).is_file():
            raise SimulationError(f"{name}: ngspice did not write {f}")
    return text


def read_wrdata(path):
    """Read a file written by `wrdata` under `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict: column name -> numpy array; the first column (the scale) is also under "time".
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable data: {exc}") from exc
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    out = {n: data[:, k] for k, n in enumerate(names)}
    out["time"] = data[:, 0]
    return out


def control_header():
    """Lines every bench's .control block starts with: one thread, readable wrdata files."""
    return "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"


# ngspice's labels in `rusage all` for the counts that benches print of a session
RUSAGE_LABELS = {"tran_points": "Transient timepoints", "tran_rejected": "Rejected timepoints",
                 "tran_iterations": "Transient iterations", "tran_s": "Transient analysis time"}


def rusage_counts(text, names):
    """{name: value} of the counts `names` (keys of RUSAGE_LABELS) that `rusage all` printed in
    text; a count missing, or a name with no label, fails (SimulationError)."""
    out = {}
    for name in names:
        label = RUSAGE_LABELS.get(name)
        if label is None:
            raise SimulationError(f"rusage: no label for {name!r}")
        m = re.search(rf"^{re.escape(label)}(?: \(seconds\))?\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            raise SimulationError(f"rusage: no '{label}' line")
        out[name] = float(m.group(1))
    return out


def figure(name, value):
    """Print a figure line as signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


_FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")


def read_figures(path):
    """{name: value} of the figure lines ('name = number', as figure() prints them) in a bench's
    command.log. Comment lines (#) and prose are left; a figure line whose value is not a number
    raises ValueError, and a later line of the same name replaces an earlier one."""
    figs = {}
    for n, line in enumerate(pathlib.Path(path).read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if line.startswith("#"):
            continue
        m = _FIGURE_LINE.match(line)
        if not m:
            continue
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ValueError(f"{path}:{n}: figure {m.group(1)} is not a number: "
                             f"{m.group(2)!r}") from None
    return figs
