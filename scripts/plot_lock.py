"""Lock-transient plot (control voltage and reference-to-feedback offset against time) from the
lock_transient.csv that bench loop writes in its run folder.

Usage: python3 scripts/plot_lock.py RUN_FOLDER OUT.png
RUN_FOLDER is searched for lock_transient.csv (signoff sim's spec folder of bench loop); the plot
names the run it came from (the commit of the checkout that ran it and when its log was last
written, qclk_meas.runinfo), and shows the loop model's response from the same start where the
file holds it.
"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402


def main(folder, out):
    found = sorted(pathlib.Path(folder).rglob("lock_transient.csv"))
    if not found:
        raise SystemExit(f"no lock_transient.csv under {folder}")
    src = found[0]
    rows = list(csv.DictReader(open(src)))
    if len(rows) < 10:
        raise SystemExit(f"{src} holds {len(rows)} rows")
    t = [float(r["t_ns"]) / 1e3 for r in rows]
    v = [float(r["vctrl_v"]) for r in rows]
    o = [float(r["offset_ps"]) for r in rows]
    model = [float(r["model_offset_ps"]) for r in rows] if "model_offset_ps" in rows[0] else None
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    a1.plot(t, v, lw=1)
    a1.set_ylabel("vctrl (V)")
    a1.grid(alpha=0.3)
    a2.plot(t, o, ".", ms=2, label="transistors")
    if model:
        a2.plot(t, model, "-", lw=0.8, label="loop model, same start")
        a2.legend(fontsize=7)
    a2.set_ylabel("fb - ref offset (ps)")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    a2.set_ylim(max(min(o), -1600), min(max(o), 1600))
    run = f"bench loop, {src.parent.name}: {runinfo.run_stamp(src.parent, 'command.log')}"
    fig.suptitle(f"qclk loop lock transient, {runinfo.netlist_words([src.parent])}\n{run}",
                 fontsize=8)
    fig.tight_layout()
    # the run, also in the PNG's Description (scripts/datasheet.py names each plot's run from it)
    fig.savefig(out, metadata={"Description": run})
    print(f"lock-transient plot: {pathlib.Path(out).resolve()} (from {src})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
