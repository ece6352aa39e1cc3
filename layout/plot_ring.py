#!/usr/bin/env python3
"""The ring's layout as a picture: python3 layout/plot_ring.py GDS PNG "RUN".

KLayout (its Python module, klayout.lay, in batch mode) draws the GDS's top cell with the kit's layer
colours (sky130A.lyp under $PDK_ROOT/sky130A/libs.tech/klayout/tech); matplotlib adds the title,
which names the cell's size, the run (RUN: the make target or command), the commit of the checkout
and the time in UTC; the same run is the PNG's Description (scripts/datasheet.py reads it).
"""
import datetime
import os
import pathlib
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from qclk_meas import runinfo  # noqa: E402


def main(gds, png, run):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "raw.png")
        view.save_image(raw, 1200, int(1200 * box.height() / box.width()) + 40)
        image = plt.imread(raw)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = runinfo.checkout_commit(os.path.dirname(os.path.abspath(gds)))
    run = f"{run} in a checkout of {commit}, {when}" if commit else f"{run} outside a git checkout, {when}"
    fig, ax = plt.subplots(figsize=(8, 8 * image.shape[0] / image.shape[1] + 0.6), dpi=110)
    ax.imshow(image)
    ax.set_axis_off()
    ax.set_title(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, four stages, the met3 bus across the middle\n"
                 f"{os.path.relpath(gds)} drawn by KLayout\nrun: {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    from PIL import Image  # matplotlib's own dependency: a palette keeps the file small
    from PIL.PngImagePlugin import PngInfo
    info = PngInfo()
    info.add_text("Description", run)
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True, pnginfo=info)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
