"""scripts/quad_samples_table.py: the table of bench quad's mismatch runs."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("quad_samples_table",
                                              ROOT / "scripts" / "quad_samples_table.py")
qst = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qst)


def figures(**over):
    f = {"qerr_raw_deg": 3.0, "duty_i_raw_pct": 51.0, "duty_q_raw_pct": 49.5, "qerr_deg": 0.4,
         "space_rise_deg": 90.3, "space_fall_deg": 89.5, "duty_i_pct": 50.1, "duty_q_pct": 49.8,
         "ixt_code": 30, "qxt_code": 33, "qdt_code": 29, "cal_fail": 0,
         "settle_resid_max_mv": 2.5}
    f.update(over)
    return f


def write(base, name, figs=None, text=None):
    d = base / name
    d.mkdir(parents=True)
    if text is None:
        text = "# quad: a comment line = 3\nnote: prose\n" + "".join(
            f"{k} = {v}\n" for k, v in figs.items())
    (d / "command.log").write_text(text)


def test_rows_and_worst_in_both_orders(tmp_path):
    # duty I: 48.8 is further from 50 than 51.1; space_rise 90.3 vs 91.4; a larger qerr wins
    write(tmp_path, "tt_fout_mhz_700_sample_1", figures(duty_i_pct=48.8, space_rise_deg=90.3,
                                                         qerr_deg=0.2))
    write(tmp_path, "tt_fout_mhz_700_sample_2", figures(duty_i_pct=51.1, space_rise_deg=91.4,
                                                         qerr_deg=1.5, ixt_code=12))
    runs = qst.collect(tmp_path)
    assert [r[2] for r in runs] == [1, 2]
    text = qst.render(runs, "what")
    worst_row = [x for x in text.splitlines() if x.startswith("| 700 | 2 | 0 |")]
    assert len(worst_row) == 1
    cells = [c.strip() for c in worst_row[0].strip("|").split("|")]
    heads = [h for _, h, _ in qst.COLUMNS]
    assert cells[3 + heads.index("duty I after (%)")] == "48.80"
    assert cells[3 + heads.index("rise spacing (deg)")] == "91.40"
    assert cells[3 + heads.index("error after trim (deg)")] == "1.500"
    assert cells[3 + heads.index("qxt")] == "33-33"
    assert cells[3 + heads.index("ixt")] == "12-30"
    # the same with the samples' values exchanged: the same worst
    other = tmp_path / "b"
    write(other, "tt_fout_mhz_700_sample_1", figures(duty_i_pct=51.1, space_rise_deg=91.4,
                                                      qerr_deg=1.5, ixt_code=12))
    write(other, "tt_fout_mhz_700_sample_2", figures(duty_i_pct=48.8, space_rise_deg=90.3,
                                                      qerr_deg=0.2))
    assert [x for x in qst.render(qst.collect(other), "what").splitlines()
            if x.startswith("| 700 | 2 | 0 |")] == worst_row


def test_failed_run_is_listed(tmp_path):
    write(tmp_path, "tt_fout_mhz_400.0_sample_3", text="quad bench failed: timestep too small\n")
    write(tmp_path, "tt_fout_mhz_400.0", figures())
    runs = qst.collect(tmp_path)
    assert [(r[1], r[2], r[3] is None) for r in runs] == [(400.0, None, False), (400.0, 3, True)]
    text = qst.render(runs, "what")
    assert "failed: quad bench failed: timestep too small" in text
    assert "| 400 | 2 | 1 |" in text


def test_missing_garbled_or_short_input_fails(tmp_path):
    with pytest.raises(qst.TableError):
        qst.collect(tmp_path / "none")
    with pytest.raises(qst.TableError):
        qst.collect(tmp_path)                      # empty: no run
    (tmp_path / "tt_fout_mhz_700_sample_1").mkdir()
    with pytest.raises(qst.TableError):
        qst.collect(tmp_path)                      # no command.log
    bad = tmp_path / "g"
    write(bad, "tt_fout_mhz_700_sample_1", text="qerr_deg = 0.4x\n")
    with pytest.raises(qst.TableError):
        qst.collect(bad)
    short = tmp_path / "s"
    f = figures()
    del f["duty_q_pct"]
    write(short, "tt_fout_mhz_700_sample_1", f)
    with pytest.raises(qst.TableError):
        qst.collect(short)
    odd = tmp_path / "o"
    write(odd, "somewhere_else", figures())
    with pytest.raises(qst.TableError):
        qst.collect(odd)
