"""Plot the phase noise by source that the jitter estimate wrote (phase_noise.csv of a run
folder) into a small PNG.

Usage: python3 scripts/plot_phase_noise.py RUN_FOLDER OUT.png [NOTE]
RUN_FOLDER is the folder of the run that wrote phase_noise.csv (bench model's run folder at tt,
for docs/plots/phase_noise.png); the plot names its run (the commit of the checkout that ran it
and when the run's log was last written, qclk_meas.runinfo), prints the table's own first line
(corner, loop parameters) and NOTE, and says that the figures are an estimate.
"""
import csv
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402


def read(path):
    rows = [r for r in csv.reader(path.open()) if r and not r[0].startswith("#")]
    if len(rows) < 3:
        raise SystemExit(f"{path}: no phase noise in it")
    head = rows[0]
    if head[0] != "f_hz" or "total" not in head:
        raise SystemExit(f"{path}: not a phase-noise table (columns {head})")
    data = np.array([[float(x) for x in r] for r in rows[1:]])
    return head, data


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    note = sys.argv[3] if len(sys.argv) == 4 else ""
    folder, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    path = folder / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the estimate first")
    first = path.open().readline().strip().lstrip("#").strip()
    head, data = read(path)
    f = data[:, 0]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, name in enumerate(head[1:], start=1):
        style = {"total": dict(color="k", lw=2.2),
                 "ring_free_running": dict(color="0.5", ls=":", lw=1.2)}.get(name, dict(lw=1.2))
        label = {"ring_free_running": "ring + bias + vbp buffer, free running (no loop)"}.get(
            name, name.replace("_", " "))
        ax.semilogx(f, data[:, k], label=label, **style)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz) at 700 MHz")
    ax.set_xlim(f[0], f[-1])
    top = np.nanmax(data[:, head.index("total")])
    ax.set_ylim(top - 100, top + 10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("Phase noise by source: ESTIMATE (.noise and simulated ISF, loop model)",
                 fontsize=9)
    logs = [d for d in (folder, folder.parent) if (d / "command.log").is_file()]
    if not logs:
        raise SystemExit(f"no command.log in {folder} or its parent: the run can't be named")
    run = f"{logs[0].name} run: {runinfo.run_stamp(logs[0], 'command.log')}"
    foot = textwrap.wrap(f"{run}  |  {first.strip(chr(34))}", 150)
    foot += textwrap.wrap(note, 150)
    fig.text(0.01, 0.005, "\n".join(foot), fontsize=5.5, color="0.3")
    fig.tight_layout(rect=(0, 0.018 * len(foot) + 0.005, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    # the run, also in the PNG's Description (scripts/datasheet.py names each plot's run from it)
    fig.savefig(out, metadata={"Description": run})
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
