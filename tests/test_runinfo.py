"""Tests of the run stamp that tables and plots carry (qclk_meas.runinfo)."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from qclk_meas import runinfo  # noqa: E402

T0 = 1797724800        # 2026-12-20 00:00 UTC


def logs(root, times):
    for k, t in enumerate(times):
        d = root / f"run{k}"
        d.mkdir()
        (d / "command.log").write_text("x = 1\n")
        os.utime(d / "command.log", (t, t))


def test_stamp_outside_a_checkout_gives_first_and_last_end_in_either_order(tmp_path):
    logs(tmp_path, [T0 + 3600 * 5 + 60, T0 + 3600 * 3])
    s = runinfo.run_stamp(tmp_path)
    assert s == "runs outside a git checkout, ended 2026-12-20 03:00 to 2026-12-20 05:01 UTC"


def test_stamp_in_a_checkout_names_its_commit(tmp_path):
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@t")
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "f").write_text("1\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "f"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "commit", "-qm", "c"], check=True, env=env)
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    runs = tmp_path / "build"
    runs.mkdir()
    logs(runs, [T0 + 60, T0 + 60])
    assert runinfo.run_stamp(runs) == f"runs in a checkout of {head}, ended 2026-12-20 00:01 UTC"


def test_a_folder_without_logs_fails(tmp_path):
    with pytest.raises(ValueError):
        runinfo.run_stamp(tmp_path)
    with pytest.raises(ValueError):
        runinfo.run_stamp(tmp_path / "missing")


def test_netlist_words(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.mkdir()
    b.mkdir()
    (a / "cells.spice").write_text(f"* cells\n{runinfo.RING_EXTRACTED}\n.subckt qclk_ring x\n.ends\n")
    (b / "cells.spice").write_text("* cells\n* qclk_ring\n.subckt qclk_ring x\n.ends\n")
    assert runinfo.netlist_words([a]).startswith("extracted ring")
    assert runinfo.netlist_words([b]) == "schematic transistors"
    with pytest.raises(ValueError):
        runinfo.netlist_words([a, b])
    with pytest.raises(ValueError):
        runinfo.netlist_words([tmp_path / "missing"])


def loop_run(root, name, text):
    d = root / name
    d.mkdir()
    (d / "command.log").write_text(text)
    return d


def test_loop_run_figures_known_answer(tmp_path):
    d = loop_run(tmp_path, "tt_fout_mhz_700.0", "band = 7\nicp_code = 4\npower_mw = 6.41613\n")
    figs = runinfo.loop_run_figures(d, ("band", "power_mw"))
    assert figs["band"] == 7 and figs["power_mw"] == pytest.approx(6.41613)
    assert figs["f_out_mhz"] == pytest.approx(700.0)
    d = loop_run(tmp_path, "ss_fout_mhz_400", "band = 5\n")
    assert runinfo.loop_run_figures(d, ("band",))["f_out_mhz"] == pytest.approx(400.0)


def test_loop_run_figures_missing_figure_or_name_fails(tmp_path):
    from qclk_meas.spice import SimulationError
    d = loop_run(tmp_path, "tt_fout_mhz_700", "band = 7\n")
    with pytest.raises(SimulationError, match="no power_mw"):
        runinfo.loop_run_figures(d, ("band", "power_mw"))
    d = loop_run(tmp_path, "tt_700", "band = 7\n")
    with pytest.raises(SimulationError, match="fout_mhz"):
        runinfo.loop_run_figures(d, ("band",))


def test_loop_run_figures_garbled_log_fails(tmp_path):
    d = loop_run(tmp_path, "tt_fout_mhz_700", "band = seven\n")
    with pytest.raises(ValueError, match="not a number"):
        runinfo.loop_run_figures(d, ("band",))
