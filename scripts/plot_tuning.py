"""Tuning curves (ring frequency against vctrl, one line a band) at each corner, from the
ring_tuning.csv files that bench ring writes in its run folders.

Usage: python3 scripts/plot_tuning.py FOLDER OUT.png
FOLDER holds one sub-folder a corner (tt, ss, ff), each with the ring bench's ring_tuning.csv;
the plot names the runs it came from (the commit of the checkout that ran them and when their
logs were last written, qclk_meas.runinfo).
"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def main(folder, out):
    folder = pathlib.Path(folder)
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True, dpi=90)
    for ax, corner in zip(axes, CORNERS):
        src = folder / corner / "ring_tuning.csv"
        if not src.is_file():
            raise SystemExit(f"{src} is missing")
        rows = list(csv.DictReader(open(src)))
        bands = sorted({int(r["band"]) for r in rows})
        if len(bands) != 8:
            raise SystemExit(f"{src}: {len(bands)} bands, 8 expected")
        for b in bands:
            pts = sorted((float(r["vctrl_v"]), float(r["f_mhz"])) for r in rows
                         if int(r["band"]) == b)
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, lw=1, label=f"band {b}")
        ax.axhspan(400, 700, color="0.85", zorder=0)
        ax.set_title(f"{corner}", fontsize=10)
        ax.set_xlabel("vctrl (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=7, ncol=2)
    run = f"bench ring at tt, ss and ff: {runinfo.run_stamp(folder)}"
    fig.suptitle("qclk ring and bias tuning curves per band, "
                 f"{runinfo.netlist_words([folder / c for c in ('tt', 'ss', 'ff')])}; shaded: "
                 f"400-700 MHz\n{run}", fontsize=8)
    fig.tight_layout()
    # the run, also in the PNG's Description (scripts/datasheet.py names each plot's run from it)
    fig.savefig(out, metadata={"Description": run})
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
