"""Tests of scripts/trim_tables.py: a trim's linearity figures and the reach it needs from the
spread, on made-up sweeps with a known answer; the tables from made-up run folders; missing,
garbled or undecidable inputs fail."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_tables as tt  # noqa: E402


def test_linearity_of_a_straight_trim():
    y = 40.0 + 0.3 * np.arange(64)
    li = tt.linearity(y)
    assert li["lsb"] == pytest.approx(0.3) and li["step"] == pytest.approx(0.3)
    assert li["down"] == pytest.approx(9.6) and li["up"] == pytest.approx(9.3)
    assert li["dnl_min"] == pytest.approx(0.0, abs=1e-9) and li["monotonic"]
    assert (li["y0"], li["y32"], li["y63"]) == pytest.approx((40.0, 49.6, 58.9))


def test_linearity_finds_a_step_back_at_the_carry():
    y = 40.0 + 0.3 * np.arange(64)
    y[32:] -= 0.6                                # 31 -> 32 steps back by 0.3
    li = tt.linearity(y)
    assert not li["monotonic"] and li["min_code"] == 31
    assert li["min_step"] == pytest.approx(-0.3)
    lsb = (y[-1] - y[0]) / 63
    assert li["dnl_carry"][31] == pytest.approx(-0.3 / lsb - 1)
    assert li["dnl_min"] == pytest.approx(-0.3 / lsb - 1)
    # an upward step at another carry is the most positive DNL, in either order of the two
    y2 = 40.0 + 0.3 * np.arange(64)
    y2[16:] += 0.3
    li2 = tt.linearity(y2)
    assert li2["dnl_carry"][15] == pytest.approx(li2["dnl_max"]) and li2["monotonic"]


def test_linearity_fails_on_bad_input():
    with pytest.raises(tt.TableError):
        tt.linearity(np.arange(63.0))
    with pytest.raises(tt.TableError):
        tt.linearity(60.0 - 0.3 * np.arange(64))             # falls with the code
    y = 40.0 + 0.3 * np.arange(64)
    y[5] = np.nan
    with pytest.raises(tt.TableError):
        tt.linearity(y)


def test_need_of_known_spread():
    x = [51.0, 53.0, 52.0, 54.0]                  # mean 52.5, sigma 1.29099 (n - 1)
    sd = float(np.std(x, ddof=1))
    down, up, s, m = tt.need_of(x, 50.0, 0.25)
    assert s == pytest.approx(sd) and m == pytest.approx(52.5)
    assert down == pytest.approx(2.5 + 4 * sd + 0.25)
    assert up == pytest.approx(4 * sd - 2.5 + 0.25)
    # mirrored about the target: the two sides swap
    d2, u2, _, _ = tt.need_of([100 - v for v in x], 50.0, 0.25)
    assert (d2, u2) == pytest.approx((up, down))
    with pytest.raises(tt.TableError):
        tt.need_of([51.0], 50.0, 0.25)


def log(figs):
    return "".join(f"{k} = {v}\n" for k, v in figs.items())


def sweep_figs(lsb_x=0.3, lsb_d=0.35, back_at=None):
    f = {"f_mhz": 400.0}
    for c in range(64):
        xd = 40.0 + lsb_x * c
        f[f"xt_duty_i_{c:02d}"] = xd
        f[f"xt_duty_q_{c:02d}"] = xd + 0.01
        f[f"xt_space_{c:02d}"] = 90.0
        s = 79.0 + lsb_d * c - (0.7 if back_at is not None and c > back_at else 0.0)
        f[f"qdt_space_{c:02d}"] = s
        f[f"qdt_duty_q_{c:02d}"] = 50.0
        f[f"qdt_duty_i_{c:02d}"] = 50.0
    return f


def spread_folder(root, n=4, duty_sd=1.0, space_sd=1.5):
    for k in range(1, n + 1):
        d = root / f"tt_fout_mhz_400.0_sample_{k}"
        d.mkdir(parents=True)
        e = (k - (n + 1) / 2)
        (d / "command.log").write_text(log({"duty_i_pct": 50 + duty_sd * e,
                                            "duty_q_pct": 50 - duty_sd * e,
                                            "space_deg": 90 + space_sd * e}))


def test_sweep_table_judges_reach_and_monotonicity(tmp_path):
    sw, sp = tmp_path / "sw", tmp_path / "sp"
    (sw / "tt_fout_mhz_400.0").mkdir(parents=True)
    (sw / "tt_fout_mhz_400.0" / "command.log").write_text(log(sweep_figs()))
    spread_folder(sp)
    runs = tt.merge([sw])
    spread = tt.collect(sp, "duty_i_pct", ["duty_i_pct", "duty_q_pct", "space_deg"])
    text = tt.render_sweep(runs, spread, "make x", "s1", "s2")
    # duty: sigma of 1 % steps over k - 2.5 = 1.29; need 4 x 1.29 + 0.3 = 5.46 < 9.6 down
    rows = [r for r in text.splitlines() if r.startswith("| tt | 400 |")]
    assert len(rows) == 3 and all(r.endswith("| yes |") for r in rows)
    assert "Short or not monotonic: none." in text
    # the delay trim stepping back at 31 -> 32 is not monotonic and is named
    (sw / "tt_fout_mhz_400.0" / "command.log").write_text(log(sweep_figs(back_at=31)))
    text = tt.render_sweep(tt.merge([sw]), spread, "make x", "s1", "s2")
    assert "delay trim, I-to-Q spacing: down" in text and "at code 31" in text
    # a reach short of its need: the crossing trim's LSB a tenth
    (sw / "tt_fout_mhz_400.0" / "command.log").write_text(log(sweep_figs(lsb_x=0.03)))
    text = tt.render_sweep(tt.merge([sw]), spread, "make x", "s1", "s2")
    assert "crossing trim, I's duty: down 0.96" in text and "| NO |" in text


def test_sweep_table_missing_series_or_spread_is_written_out(tmp_path):
    sw, sp = tmp_path / "sw", tmp_path / "sp"
    (sw / "ss_fout_mhz_700.0").mkdir(parents=True)
    f = sweep_figs()
    del f["qdt_space_40"]
    (sw / "ss_fout_mhz_700.0" / "command.log").write_text(log(f))
    spread_folder(sp)                       # tt only: ss has no spread runs
    spread = tt.collect(sp, "duty_i_pct", ["duty_i_pct", "duty_q_pct", "space_deg"])
    text = tt.render_sweep(tt.merge([sw]), spread, "make x", "s1", "s2")
    assert "missing: no qdt_space_40" in text and "no spread runs" in text
    assert "not judged" in text


def test_merge_prefers_the_fuller_run_and_collect_fails_on_garbage(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    (a / "tt_fout_mhz_700.0").mkdir(parents=True)
    (b / "tt_fout_mhz_700.0").mkdir(parents=True)
    (a / "tt_fout_mhz_700.0" / "command.log").write_text(log(sweep_figs()))
    only_xt = {k: v for k, v in sweep_figs().items() if not k.startswith("qdt")}
    (b / "tt_fout_mhz_700.0" / "command.log").write_text(log(only_xt))
    for order in ([a, b], [b, a]):
        runs = tt.merge(order)
        assert len(runs) == 1 and "qdt_space_00" in runs[0][3]
    (b / "tt_fout_mhz_700.0" / "command.log").write_text("f_mhz = 7x\n")
    with pytest.raises(tt.TableError):
        tt.merge([a, b])
    with pytest.raises(tt.TableError):
        tt.merge([tmp_path / "none"])


def settle_figs(ns=(1.5, 2.5, 3.5)):
    f = {"f_mhz": 700.0}
    for st in ("xt_32_31", "qdt_32_16"):
        for fig, x in zip(("duty_i", "duty_q", "space"), ns):
            f[f"{st}_{fig}_ns"] = x
            f[f"{st}_{fig}_first"] = 0.01
            f[f"{st}_{fig}_final"] = 50.0
    f.update({"noise_duty_i": 0.002, "noise_duty_q": 0.003, "noise_space": 0.01,
              "wall_s": 300.0})
    return f


def test_settle_table_lists_a_run_that_did_not_finish(tmp_path):
    ok = tmp_path / "st" / "tt_fout_mhz_700.0"
    bad = tmp_path / "st" / "ff_fout_mhz_400.0"
    ok.mkdir(parents=True)
    bad.mkdir(parents=True)
    (ok / "command.log").write_text(log(settle_figs()))
    part = {k: v for k, v in settle_figs().items() if k.startswith("xt_") or k == "f_mhz"}
    (bad / "command.log").write_text(log(part) + "trim bench failed: xt 32 -> 16: space not "
                                     "settled within 0.02\n")
    text = tt.render_settle(tt.collect(tmp_path / "st", tt.SETTLE_DONE, ["f_mhz"]), "make y",
                            "stamp")
    assert "| ff | 400 | failed: trim bench failed: xt 32 -> 16" in text
    assert "| tt | 700 | xt 32 -> 31 |" in text


def test_settle_table_takes_the_longest_and_fails_on_missing(tmp_path):
    d = tmp_path / "st" / "ff_fout_mhz_700.0"
    d.mkdir(parents=True)
    f = settle_figs()
    f["qdt_32_16_space_ns"] = 6.25
    (d / "command.log").write_text(log(f))
    runs = tt.collect(tmp_path / "st", "f_mhz", ["f_mhz"])
    text = tt.render_settle(runs, "make y", "stamp")
    last = [r for r in text.splitlines() if r.startswith("| ff | 700 |")][-1]
    assert "| 1.50 | 2.50 | 6.25 |" in last and "0.0020 / 0.0030, 0.0100" in last
    assert "| qdt 32 -> 16 |" in text
    del f["xt_32_31_duty_q_first"]
    (d / "command.log").write_text(log(f))
    with pytest.raises(tt.TableError):
        tt.render_settle(tt.collect(tmp_path / "st", "f_mhz", ["f_mhz"]), "make y", "stamp")
    (d / "command.log").write_text(log({"f_mhz": 700.0}))
    with pytest.raises(tt.TableError):
        tt.render_settle(tt.collect(tmp_path / "st", "f_mhz", ["f_mhz"]), "make y", "stamp")


def test_sweep_table_coupling_of_one_crossing_trim(tmp_path):
    sw, sp = tmp_path / "sw", tmp_path / "sp"
    (sw / "tt_fout_mhz_700.0").mkdir(parents=True)
    f = sweep_figs()
    f.update({"cpl_mid_duty_i": 50.0, "cpl_mid_duty_q": 50.0, "cpl_mid_space": 90.0,
              "cpl_ixt_duty_i": 47.6, "cpl_ixt_duty_q": 50.0, "cpl_ixt_space": 87.2,
              "cpl_qxt_duty_i": 50.0, "cpl_qxt_duty_q": 47.5, "cpl_qxt_space": 93.0})
    (sw / "tt_fout_mhz_700.0" / "command.log").write_text(log(f))
    spread_folder(sp)
    spread = tt.collect(sp, "duty_i_pct", ["duty_i_pct", "duty_q_pct", "space_deg"])
    text = tt.render_sweep(tt.merge([sw]), spread, "make x", "s1", "s2")
    # I's trim down moves I's rise later, the spacing down: +0.350 deg a code; Q's the other way
    assert "| tt | 700 | ixt 32 -> 24 | -2.400 | +0.000 | -2.800 | +0.350 |" in text
    assert "| tt | 700 | qxt 32 -> 24 | +0.000 | -2.500 | +3.000 | -0.375 |" in text
    del f["cpl_qxt_space"]
    (sw / "tt_fout_mhz_700.0" / "command.log").write_text(log(f))
    with pytest.raises(tt.TableError):
        tt.render_sweep(tt.merge([sw]), spread, "make x", "s1", "s2")
