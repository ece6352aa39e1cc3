"""Tests of the pump table's choice (qclk_model.pump_table) on synthetic loop figures."""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from qclk_model import pump_table as pt  # noqa: E402


class Corner:
    def __init__(self, name):
        self.corner = name


def fake(figs):
    """evaluate() stand-in: figs[(corner, code)] = list of (bw_hz, pm_deg, settle_cycles)."""
    def evaluate(p, n, code, settle=True):
        rows = []
        for band, (bw, pm, k) in enumerate(figs.get((p.corner, code), [(0.5e6, 40, None)])):
            ok = pt.BW_MIN <= bw <= pt.BW_MAX and pm >= pt.PM_MIN
            r = {"corner": p.corner, "n": n, "code": code, "band": band, "vctrl": 0.9,
                 "kvco": 1e9, "rho": 0.9, "bw_hz": bw, "pm_deg": pm, "ok": ok}
            if settle and ok:
                r["settle_cycles"] = k
            rows.append(r)
        return rows
    return evaluate


def test_every_corner_and_band_must_hold(monkeypatch):
    figs = {("tt", 3): [(2e6, 60, 200), (2.5e6, 60, 210)],
            ("ss", 3): [(2e6, 60, 200), (5.2e6, 55, 150)],     # one band above 5 MHz at ss
            ("tt", 2): [(1.5e6, 60, 220), (1.8e6, 60, 230)],
            ("ss", 2): [(1.6e6, 58, 225), (3e6, 56, 215)]}
    monkeypatch.setattr(pt, "evaluate", fake(figs))
    table = pt.choose([Corner("tt"), Corner("ss")])
    for n in pt.RATIOS:
        assert table[n]["code"] == 2
        assert table[n]["candidates"] == [2]
        assert table[n]["worst_settle_cycles"] == 230


def test_fastest_settling_among_codes_with_spare(monkeypatch):
    figs = {("tt", 1): [(2.2e6, 60, 300)], ("tt", 3): [(3.0e6, 57, 250)],
            ("tt", 5): [(4.9e6, 51, 200)]}             # code 5 meets the rows, without spare
    monkeypatch.setattr(pt, "evaluate", fake(figs))
    t = pt.choose([Corner("tt")])[4]
    assert t["code"] == 3 and t["candidates"] == [1, 3, 5] and t["spare"] == [1, 3]
    # the same figures under the other codes: the choice follows the figures
    figs = {("tt", 1): [(4.9e6, 51, 200)], ("tt", 3): [(2.2e6, 60, 300)],
            ("tt", 5): [(3.0e6, 57, 250)]}
    monkeypatch.setattr(pt, "evaluate", fake(figs))
    assert pt.choose([Corner("tt")])[4]["code"] == 5


def test_without_spare_the_most_room_meeting_the_rows(monkeypatch):
    # code 3: nearest limit 52/50 = 1.04; code 5, faster: 4.9 MHz and 51 deg, 1.02
    figs = {("tt", 3): [(4.6e6, 52, 204)], ("tt", 5): [(4.9e6, 51, 200)]}
    monkeypatch.setattr(pt, "evaluate", fake(figs))
    t = pt.choose([Corner("tt")])[7]
    assert t["code"] == 3 and t["spare"] == [] and "NO code keeps" in t["reason"]
    # the same figures under the other codes: the choice follows the figures, not the code
    figs = {("tt", 3): [(4.9e6, 51, 200)], ("tt", 5): [(4.6e6, 52, 204)]}
    monkeypatch.setattr(pt, "evaluate", fake(figs))
    assert pt.choose([Corner("tt")])[7]["code"] == 5


def test_no_code_is_reported(monkeypatch):
    monkeypatch.setattr(pt, "evaluate", fake({}))
    table = pt.choose([Corner("tt")])
    assert all(table[n]["code"] is None for n in pt.RATIOS)


def test_load_table_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        pt.load_table(tmp_path / "none.json")
    p = tmp_path / "t.json"
    p.write_text(json.dumps({"codes": {"4": 3, "5": 3, "6": 3}}))
    with pytest.raises(ValueError):
        pt.load_table(p)
    p.write_text(json.dumps({"codes": {"4": 3, "5": 3, "6": 3, "7": 16}}))
    with pytest.raises(ValueError):
        pt.load_table(p)
    p.write_text(json.dumps({"codes": {"4": 3, "5": 2, "6": 4, "7": 4}}))
    assert pt.load_table(p) == {4: 3, 5: 2, 6: 4, 7: 4}


def test_committed_table_reads():
    codes = pt.load_table()
    assert sorted(codes) == [4, 5, 6, 7]
    svh = open(os.path.join(ROOT, "rtl", "qclk_pump_table.svh")).read()
    for n, c in codes.items():
        assert f"localparam logic [3:0] PUMP_CODE_N{n} = 4'd{c};" in svh


# ---- provenance: the runs named by what made them, their commit and time, never a folder ------
T0 = 1797724800        # 2026-12-20 00:00 UTC


class Source:
    def __init__(self, name):
        self.corner = name
        self.source = f"bench model, corner {name}"


def git(root, *args):
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@t", GIT_AUTHOR_DATE=f"{T0 - 600} +0000",
               GIT_COMMITTER_DATE=f"{T0 - 600} +0000")
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                          check=True, env=env).stdout.strip()


def checkout(root):
    """A git checkout with one commit (10 minutes before T0) and its short hash."""
    git(root, "init", "-q")
    (root / "f").write_text("1\n")
    git(root, "add", "f")
    git(root, "commit", "-qm", "c")
    return git(root, "rev-parse", "--short", "HEAD")


def run_folder(root, corner, t):
    d = root / "build" / "runs" / corner
    d.mkdir(parents=True)
    (d / "params.json").write_text("{}\n")
    (d / "command.log").write_text("bw_min_mhz = 3.1\nbench_cpu_s = 300.5\n")
    os.utime(d / "command.log", (t, t))
    return d / "params.json"


def test_provenance_names_make_target_commit_and_each_runs_time(tmp_path):
    head = checkout(tmp_path)
    paths = [run_folder(tmp_path, "tt", T0 + 3600 * 2 + 60), run_folder(tmp_path, "ss", T0 + 60)]
    lines = pt.provenance(paths, [Source("tt"), Source("ss")], by="make pump-table")
    assert lines == [
        f"tt: `signoff sim signoff/qclk.toml model --corner tt` (make pump-table) in a checkout of "
        f"{head}, its log ended 2026-12-20 02:01 UTC (its folder is not kept): bench model, "
        f"corner tt",
        f"ss: `signoff sim signoff/qclk.toml model --corner ss` (make pump-table) in a checkout of "
        f"{head}, its log ended 2026-12-20 00:01 UTC (its folder is not kept): bench model, "
        f"corner ss"]
    assert not any(str(tmp_path) in x or "/" + "tmp" in x for x in lines)
    # without a make target: no command claimed
    assert pt.provenance(paths[:1], [Source("tt")])[0].startswith(
        f"tt: a run of bench model in a checkout of {head}, its log ended 2026-12-20 02:01 UTC")


def test_provenance_says_when_the_checkout_had_uncommitted_changes(tmp_path):
    head = checkout(tmp_path)
    path = run_folder(tmp_path, "tt", T0 + 60)
    (tmp_path / "f").write_text("2\n")
    line = pt.provenance([path], [Source("tt")], by="make pump-table")[0]
    assert f"in a checkout of {head} with uncommitted changes to tracked files, its log" in line


def test_provenance_fails_without_a_finished_log_a_checkout_or_for_an_earlier_commit(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    path = run_folder(out, "tt", T0 + 60)
    with pytest.raises(ValueError, match="outside a git checkout"):
        pt.provenance([path], [Source("tt")])
    repo = tmp_path / "repo"
    repo.mkdir()
    checkout(repo)
    path = run_folder(repo, "tt", T0 + 60)
    (path.parent / "command.log").unlink()
    with pytest.raises(ValueError, match="no command.log"):
        pt.provenance([path], [Source("tt")])
    path = run_folder(repo, "ss", T0 - 3600)           # ended before the checkout's commit
    with pytest.raises(ValueError, match="earlier commit"):
        pt.provenance([path], [Source("ss")])
    path = run_folder(repo, "ff", T0 + 60)
    (path.parent / "command.log").write_text("bw_min_mhz = 3.1\nmodel bench failed: x\n")
    with pytest.raises(ValueError, match="did not finish"):
        pt.provenance([path], [Source("ff")])
    (path.parent / "command.log").write_text("bench_cpu_s = many\n")       # garbled
    with pytest.raises(ValueError):
        pt.provenance([path], [Source("ff")])


def test_write_fails_before_the_model_on_a_run_without_provenance(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    d = out / "tt"
    d.mkdir()
    p = d / "params.json"
    p.write_text(open(os.path.join(ROOT, "tests", "cases", "params_tt.json")).read())
    svh = open(os.path.join(ROOT, "rtl", "qclk_pump_table.svh")).read()
    assert pt.main(["--params", str(p), "--write"]) == 1          # no command.log, no checkout
    assert "no command.log" in capsys.readouterr().err
    assert open(os.path.join(ROOT, "rtl", "qclk_pump_table.svh")).read() == svh
    assert pt.main(["--params", str(tmp_path / "missing.json")]) == 1
