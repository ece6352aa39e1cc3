"""Which run made a table or a plot: the commit of the checkout that holds a run folder, and the
times at which its runs' logs were last written (UTC). Tables and plots name their runs with it,
never by a folder of the machine that made them."""
import datetime
import pathlib
import re
import subprocess


def checkout_commit(path):
    """The short hash of HEAD in the git checkout that holds path, or None outside one."""
    try:
        out = subprocess.run(["git", "-C", str(path), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return out or None


def run_stamp(folder, pattern="*/command.log"):
    """'runs in a checkout of COMMIT, ended A to B UTC' from the checkout that holds folder and
    the modification times of the files that match pattern under it ('ended A UTC' when they
    agree to the minute). A folder without such files fails (ValueError)."""
    folder = pathlib.Path(folder)
    ends = sorted(p.stat().st_mtime for p in folder.glob(pattern))
    if not ends:
        raise ValueError(f"{folder} holds no {pattern}")
    commit = checkout_commit(folder)
    where = f"runs in a checkout of {commit}" if commit else "runs outside a git checkout"
    a, b = (datetime.datetime.fromtimestamp(x, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
            for x in (ends[0], ends[-1]))
    return f"{where}, ended {a} UTC" if a == b else f"{where}, ended {a} to {b} UTC"


class RunFolderError(ValueError):
    """A folder of signoff sim's runs that can't be read as one."""


# A run folder of signoff sim: CORNER_fout_mhz_F[_sample_K], CORNER a configuration's corner
# name (tt, ss and ff in signoff/qclk.toml; the skew corners of studies/quad_skew.toml, such as
# sf_1v80_25c, hold underscores of their own).
RUN_FOLDER = re.compile(r"^([A-Za-z][A-Za-z0-9]*(?:_(?!fout_mhz_)[A-Za-z0-9]+)*)"
                        r"_fout_mhz_([0-9.]+?)(?:\.0)?(?:_sample_([0-9]+))?$")


def collect_runs(runs_dir, key, names):
    """The runs of one bench in signoff sim's folder RUNS_DIR (one folder a run, named
    CORNER_fout_mhz_F[_sample_K] as RUN_FOLDER reads it, each with the command.log that the
    bench printed), as [(corner, fout, sample or None, figures or None, last log line)], sorted
    by corner, fout and sample (the run without mismatch first). A run whose log has no `key`
    figure failed: its figures are None and its last log line says why; a run that has `key`
    must have every figure of `names`. Raises RunFolderError when the folder holds no run, a
    folder is not a run folder, a run folder has no command.log, a figure line does not parse or
    a figure is missing."""
    from qclk_meas.spice import read_figures
    runs_dir = pathlib.Path(runs_dir)
    if not runs_dir.is_dir():
        raise RunFolderError(f"{runs_dir} is not a folder")
    out = []
    for d in sorted(p for p in runs_dir.iterdir() if p.is_dir()):
        m = RUN_FOLDER.match(d.name)
        if not m:
            raise RunFolderError(f"{d}: not a run folder name (CORNER_fout_mhz_F[_sample_K])")
        log = d / "command.log"
        if not log.is_file():
            raise RunFolderError(f"{log} is missing")
        try:
            figs = read_figures(log)
        except ValueError as exc:
            raise RunFolderError(str(exc)) from None
        lines = [x for x in log.read_text().splitlines() if x.strip()]
        last = lines[-1] if lines else "(empty log)"
        if key not in figs:
            figs = None
        else:
            missing = [c for c in names if c not in figs]
            if missing:
                raise RunFolderError(f"{log}: no {', '.join(missing)}")
        sample = int(m.group(3)) if m.group(3) else None
        out.append((m.group(1), float(m.group(2)), sample, figs, last))
    if not out:
        raise RunFolderError(f"{runs_dir} holds no run")
    out.sort(key=lambda r: (r[0], r[1], -1 if r[2] is None else r[2]))
    return out


def run_env(run_dir, work):
    """A bench's environment (as qclk_meas.spice.corner_env gives it) from one run folder of
    signoff sim (its header.spice, which names the corner in its first comment line and sets
    .param vdd and .temp, and cells.spice), working in `work` (made where missing). A missing
    file or figure fails (qclk_meas.spice.SimulationError)."""
    from qclk_meas.spice import SimulationError
    run_dir = pathlib.Path(run_dir).resolve()
    header, cells = run_dir / "header.spice", run_dir / "cells.spice"
    for f in (header, cells):
        if not f.is_file():
            raise SimulationError(f"{f} is missing: not a run folder of signoff sim")
    text = header.read_text()
    m = re.search(r"^\.param vdd=([0-9.]+)", text, re.M)
    t = re.search(r"^\.temp ([-0-9.]+)", text, re.M)
    c = re.search(r"^\* (\w+)", text, re.M)
    if not (m and t and c):
        raise SimulationError(f"{header} gives no vdd, temperature or corner")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return {"header": str(header), "netlist": str(cells), "vdd": float(m.group(1)),
            "temp": float(t.group(1)), "corner": c.group(1), "dir": work}



def loop_run_figures(run_dir, need):
    """The figures that bench loop printed in one of its run folders (its command.log), with
    f_out_mhz from the folder's name (CORNER_fout_mhz_F); a figure of `need` missing, or a name
    without fout_mhz, fails (qclk_meas.spice.SimulationError): not a finished bench loop run; a
    figure line that does not parse raises ValueError (read_figures)."""
    from qclk_meas.spice import SimulationError, read_figures
    run_dir = pathlib.Path(run_dir)
    figs = read_figures(run_dir / "command.log")
    m = re.search(r"fout_mhz_([0-9.]+)", run_dir.name)
    missing = [k for k in need if k not in figs]
    if missing or not m:
        raise SimulationError(f"{run_dir}: not a finished bench loop run (no "
                              f"{', '.join(missing) or 'fout_mhz in its name'})")
    figs["f_out_mhz"] = float(m.group(1))
    return figs

# The line signoff writes above a drawn cell's extracted netlist in a run's cells.spice.
RING_EXTRACTED = "* qclk_ring, extracted by Magic"


def ring_extracted(text):
    """True where a netlist (a run's cells.spice, or $SIGNOFF_NETLIST) holds the drawn ring's
    extraction: signoff's line RING_EXTRACTED above it."""
    return any(line.strip() == RING_EXTRACTED for line in text.splitlines())


def netlist_words(folders):
    """What the run folders' cells.spice (as signoff leaves them) held, in words for a plot's
    title: 'extracted ring, other blocks schematic' where every one holds the drawn ring's
    extraction, 'schematic transistors' where none does. A folder without cells.spice, or a mix,
    fails (ValueError)."""
    kinds = set()
    for f in folders:
        cells = pathlib.Path(f) / "cells.spice"
        if not cells.is_file():
            raise ValueError(f"{cells} is missing")
        kinds.add(ring_extracted(cells.read_text()))
    if kinds == {True}:
        return "extracted ring, other blocks schematic"
    if kinds == {False}:
        return "schematic transistors"
    raise ValueError("the runs hold the ring's extraction in some folders and not in others"
                     if kinds else "no run folder")
