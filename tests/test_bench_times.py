"""Tests of scripts/bench_times.py on folders laid out as a signoff run leaves them."""
import json
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402

T0 = 1.8e9


def tool(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    cmd, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    cmd.write_text("cd . && true\n")
    log.write_text("done\n")
    os.utime(cmd, (T0 + start, T0 + start))
    os.utime(log, (T0 + end, T0 + end))


def layout(tmp_path):
    root = tmp_path / "qclk"
    root.mkdir(parents=True)
    (root / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 3600.0}}}))
    # bench loop: two corners side by side, 30 and 50 minutes
    tool(root / "spec/loop/tt_fout_mhz_700", "command", 0, 1800)
    tool(root / "spec/loop/ss_fout_mhz_700", "command", 60, 3060)
    # bench ring: one deck run of two tools in a row, 2 + 3 minutes
    tool(root / "spec/ring/tt", "deck", 0, 120)
    tool(root / "spec/ring/tt", "post", 120, 300)
    return root


def test_times_known_answer(tmp_path):
    root = layout(tmp_path)
    b = bench_times.collect(root)
    assert sorted(b) == ["loop", "ring"]
    loop = sorted(e - s for _, (s, e) in b["loop"])
    assert loop == pytest.approx([1800, 3000])
    text = bench_times.table(root)
    line = next(x for x in text.splitlines() if x.startswith("loop "))
    # wall 51 minutes (from 0 to 3060 s), sum 80 minutes: not swapped
    assert line.split()[1:4] == ["2", "51.0", "80.0"]
    ring = next(x for x in text.splitlines() if x.startswith("ring "))
    assert ring.split()[1:4] == ["1", "5.0", "5.0"]
    assert "spec 60.0 min" in text


def test_missing_report_or_logs_fail(tmp_path):
    root = layout(tmp_path)
    (root / "report.json").unlink()
    assert bench_times.main(["x", str(root)]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    (empty / "report.json").write_text(json.dumps({"checks": {}}))
    assert bench_times.main(["x", str(empty)]) == 1
    assert bench_times.main(["x", str(tmp_path / "nowhere")]) == 1


def test_garbled_report_and_unended_run_fail(tmp_path):
    root = layout(tmp_path)
    (root / "report.json").write_text("{not json")
    with pytest.raises(bench_times.TimesError):
        bench_times.table(root)
    root2 = layout(tmp_path / "b")
    (root2 / "spec/loop/tt_fout_mhz_700/command.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(root2)


RUSAGE = "Total iterations = {it}\nTransient iterations = {tit}\nTransient timepoints = {pts}\n"


def test_counts_sum_each_logs_last_counts(tmp_path):
    root = layout(tmp_path)
    tt = root / "spec/loop/tt_fout_mhz_700"
    # a session that printed its counts twice keeps its last (they are cumulative)
    (tt / "loop.log").write_text(RUSAGE.format(it=100, tit=90, pts=40) + "more\n"
                                 + RUSAGE.format(it=5000, tit=4900, pts=1000))
    (tt / "sub").mkdir()
    (tt / "sub/first.log").write_text(RUSAGE.format(it=300, tit=280, pts=70))
    assert bench_times.run_counts(tt) == (1070, 5300)
    ss = root / "spec/loop/ss_fout_mhz_700"
    (ss / "loop.log").write_text(RUSAGE.format(it=2000, tit=1900, pts=500))
    text = bench_times.table(root)
    line = next(x for x in text.splitlines() if x.startswith("loop "))
    # 1570 points and 7300 iterations over the two runs, points before iterations
    assert line.split()[-2:] == ["0.002", "0.007"]
    ring = next(x for x in text.splitlines() if x.startswith("ring "))
    assert ring.split()[-2:] == ["-", "-"]
    assert "1070 time points, 5300 iterations" in text


def test_garbled_or_half_counts_fail(tmp_path):
    root = layout(tmp_path)
    tt = root / "spec/loop/tt_fout_mhz_700"
    (tt / "loop.log").write_text("Transient timepoints = 400\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.run_counts(tt)
    (tt / "loop.log").write_text(RUSAGE.format(it="1e3x", tit=1, pts=4))
    with pytest.raises(bench_times.TimesError):
        bench_times.run_counts(tt)
    (tt / "loop.log").write_text(RUSAGE.format(it=10.5, tit=1, pts=4))
    with pytest.raises(bench_times.TimesError):
        bench_times.run_counts(tt)
