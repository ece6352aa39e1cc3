"""Which run made a table or a plot: the commit of the checkout that holds a run folder, and the
times at which its runs' logs were last written (UTC). Tables and plots name their runs with it,
never by a folder of the machine that made them."""
import datetime
import pathlib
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
