"""Tests of bench conv_spread's own inputs (studies/conv_spread.py codes_from_env,
det_en_from_env; its figures are outpath.figures_of's, tested in tests/test_outpath_deck.py) and
of the table of its runs (scripts/conv_spread_table.py)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "studies"))
import conv_spread  # noqa: E402
from qclk_meas import spice  # noqa: E402


def test_codes_from_env():
    assert conv_spread.codes_from_env({}) == (32, 32, 32)
    assert conv_spread.codes_from_env({"SIGNOFF_IXT": "0", "SIGNOFF_QDT": "63.0"}) == (0, 32, 63)
    for bad in ("64", "-1", "3.5", "x"):
        with pytest.raises(spice.SimulationError):
            conv_spread.codes_from_env({"SIGNOFF_QXT": bad})


def test_det_en_from_env():
    assert conv_spread.det_en_from_env({}) == 1
    assert conv_spread.det_en_from_env({"SIGNOFF_DET_EN": "0"}) == 0
    assert conv_spread.det_en_from_env({"SIGNOFF_DET_EN": "1.0"}) == 1
    for bad in ("2", "0.5", "on"):
        with pytest.raises(spice.SimulationError):
            conv_spread.det_en_from_env({"SIGNOFF_DET_EN": bad})


# ---- the table of the runs (scripts/conv_spread_table.py) ----
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import conv_spread_table as table  # noqa: E402

FIGS = ("f_mhz", "duty_i_pct", "duty_q_pct", "space_rise_deg", "space_fall_deg", "space_deg")


def run_folder(root, name, figs=None, text=None):
    d = root / name
    d.mkdir(parents=True)
    if text is None:
        text = "".join(f"{k} = {v}\n" for k, v in figs.items())
    (d / "command.log").write_text(text)
    return d


def test_table_statistics_and_reach(tmp_path):
    duties = [51.0, 53.0, 52.0, 54.0]            # mean 52.5, sigma 1.2910 (n - 1)
    for k, di in enumerate(duties, 1):
        run_folder(tmp_path, f"tt_fout_mhz_400.0_sample_{k}",
                   dict(zip(FIGS, (400.0, di, 50.0 - (di - 52.5), 90.0, 91.0, 90.5))))
    run_folder(tmp_path, "tt_fout_mhz_400.0", dict(zip(FIGS, (400.0, 60.0, 40.0, 90, 90, 90))))
    run_folder(tmp_path, "tt_fout_mhz_400.0_sample_5", text="conv_spread bench failed: x\n")
    runs = table.collect(tmp_path)
    assert len(runs) == 6 and runs[0][2] is None
    s = table.stats(duties, 50.0)
    sd = float(np.std(duties, ddof=1))
    assert s["mean"] == pytest.approx(52.5) and s["sigma"] == pytest.approx(sd)
    assert s["lower_by"] == pytest.approx(2.5 + 4 * sd)
    assert s["raise_by"] == pytest.approx(max(0.0, 4 * sd - 2.5))
    assert s["spread"] == pytest.approx(4 * sd)
    # the other side: a mean below the target swaps the reaches
    s2 = table.stats([100 - x for x in duties], 50.0)
    assert s2["raise_by"] == pytest.approx(s["lower_by"])
    assert s2["lower_by"] == pytest.approx(s["raise_by"])
    text = table.render(runs, "signoff sim x", "stamp")
    # the run without mismatch is listed but not in the statistics; the failed run is listed
    assert "| tt | 400 | none |" in text and "failed: conv_spread bench failed: x" in text
    line = [x for x in text.splitlines() if "| duty I (%) | 4 | 1 |" in x]
    assert line and "52.500" in line[0] and f"{sd:.3f}" in line[0]


def test_table_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(table.TableError):
        table.collect(tmp_path / "none")
    with pytest.raises(table.TableError):
        table.collect(tmp_path)                  # an empty folder
    d = run_folder(tmp_path, "tt_fout_mhz_700.0_sample_1", dict(zip(FIGS, [1.0] * 6)))
    (d / "command.log").unlink()
    with pytest.raises(table.TableError):
        table.collect(tmp_path)
    (d / "command.log").write_text("duty_i_pct = 51.x\n")
    with pytest.raises(table.TableError):
        table.collect(tmp_path)
    (d / "command.log").write_text("duty_i_pct = 51.0\n")      # the other figures missing
    with pytest.raises(table.TableError):
        table.collect(tmp_path)
    with pytest.raises(table.TableError):
        table.stats([51.0], 50.0)
    bad = tmp_path / "bad"
    run_folder(bad, "somewhere", dict(zip(FIGS, [1.0] * 6)))
    with pytest.raises(table.TableError):
        table.collect(bad)
