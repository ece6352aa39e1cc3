"""Tests of bench det's table script (scripts/det_table.py): figures into rows, the statistics
under mismatch with a known answer, a failed run listed, a garbled run folder refused."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path[:0] = [ROOT, os.path.join(ROOT, "scripts")]
import det_table  # noqa: E402


def write_run(folder, name, resid=None, fail=None):
    d = folder / name
    d.mkdir(parents=True)
    if fail:
        (d / "command.log").write_text(f"# note\ndet bench failed: {fail}\n")
        return
    lines = []
    for fig, _, _ in det_table.COLUMNS:
        value = resid.get(fig, 1.0) if resid else 1.0
        lines.append(f"{fig} = {value}")
    (d / "command.log").write_text("\n".join(lines) + "\n")


def test_rows_stats_and_a_failed_run(tmp_path):
    runs = tmp_path / "det"
    write_run(runs, "tt_fout_mhz_700.0", {"resid_duty_i_pct": -0.05})
    write_run(runs, "tt_fout_mhz_700.0_sample_1", {"resid_duty_i_pct": 0.02,
                                                   "resid_quad_deg": -0.3})
    write_run(runs, "tt_fout_mhz_700.0_sample_2", {"resid_duty_i_pct": 0.06,
                                                   "resid_quad_deg": 0.1})
    write_run(runs, "ss_fout_mhz_400.0", fail="the decisions never flipped")
    got = det_table.collect(runs)
    assert [(r[0], r[1], r[2]) for r in got] == [("ss", 400.0, None), ("tt", 700.0, None),
                                                ("tt", 700.0, 1), ("tt", 700.0, 2)]
    st = det_table.sample_stats(got)[("tt", 700.0)]
    n, mean, sd, big = st["resid_duty_i_pct"]
    assert (n, mean, big) == (2, pytest.approx(0.04), pytest.approx(0.06))
    assert sd == pytest.approx(0.0282843, rel=1e-4)
    # the largest magnitude is the negative one, in either order of the samples
    assert st["resid_quad_deg"][3] == pytest.approx(0.3)
    text = det_table.render([(got, "signoff sim ...", "runs in a checkout of abc")])
    assert "| ss | 400 | - | failed: det bench failed: the decisions never flipped |" in text
    assert "| tt | 700 | - | " in text and "-0.050" in text


def test_a_run_without_its_figures_or_a_stray_folder_fails(tmp_path):
    runs = tmp_path / "det"
    d = runs / "tt_fout_mhz_700.0"
    d.mkdir(parents=True)
    (d / "command.log").write_text("resid_duty_i_pct = 0.1\n")
    with pytest.raises(det_table.TableError):
        det_table.collect(runs)
    (runs / "notarun").mkdir()
    with pytest.raises(det_table.TableError):
        det_table.collect(runs)
