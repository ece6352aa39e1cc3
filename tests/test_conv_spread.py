"""Tests of bench conv_spread's measurement (benches/conv_spread.py figures_of, codes_from_env)
on clocks with a known answer: duties and spacings of made square waves, a swapped edge, a
missing clock or window."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import conv_spread  # noqa: E402
from qclk_meas import spice, wave  # noqa: E402

VDD = 1.8
PERIOD = 2.5e-9


def clock(t, duty, delay, period=PERIOD, edge=20e-12):
    """A trapezoid clock 0..VDD with the given duty (share), first rising edge at `delay`."""
    ph = np.mod(t - delay, period)
    hi = duty * period
    v = np.where(ph < edge, ph / edge,
                 np.where(ph < hi, 1.0, np.where(ph < hi + edge, 1.0 - (ph - hi) / edge, 0.0)))
    return VDD * v


def waves(duty_i, duty_q, delay_q, cycles=10):
    t = np.arange(0, cycles * PERIOD, 1e-12)
    return t, clock(t, duty_i, 0.1e-9), clock(t, duty_q, 0.1e-9 + delay_q)


def test_known_duties_and_spacing():
    # Q a quarter period after I plus 10 ps on both edges; duties 52 % and 48.5 %
    t, vi, vq = waves(0.52, 0.485, PERIOD / 4 + 10e-12)
    f = conv_spread.figures_of(t, vi, vq, VDD / 2, 1e-9, t[-1])
    assert f["duty_i_pct"] == pytest.approx(52.0, abs=0.02)
    assert f["duty_q_pct"] == pytest.approx(48.5, abs=0.02)
    # rising: 90 deg + 10 ps (1.44 deg); falling: Q's fall is (0.485 - 0.52) of a period earlier
    # relative to its rise: 90 + 1.44 - 12.6 deg
    assert f["space_rise_deg"] == pytest.approx(90 + 1.44, abs=0.02)
    assert f["space_fall_deg"] == pytest.approx(90 + 1.44 - 12.6, abs=0.02)
    assert f["space_deg"] == pytest.approx(0.5 * (f["space_rise_deg"] + f["space_fall_deg"]))
    assert f["qerr_raw_deg"] == pytest.approx(abs(f["space_deg"] - 90), abs=1e-9)


def test_swapped_clocks_give_the_other_spacing():
    # I and Q swapped: Q comes 270 deg after I, and the duties trade places
    t, vi, vq = waves(0.55, 0.45, PERIOD / 4)
    f = conv_spread.figures_of(t, vq, vi, VDD / 2, 1e-9, t[-1])
    assert f["duty_i_pct"] == pytest.approx(45.0, abs=0.02)
    assert f["duty_q_pct"] == pytest.approx(55.0, abs=0.02)
    assert f["space_rise_deg"] == pytest.approx(270.0, abs=0.02)
    assert f["qerr_raw_deg"] > 100


def test_inverted_clock_moves_duty_and_edges():
    # an inverted I (its rising edge where the falling one was) reads 48 %, not 52 %
    t, vi, vq = waves(0.52, 0.50, PERIOD / 4)
    f = conv_spread.figures_of(t, VDD - vi, vq, VDD / 2, 1e-9, t[-1])
    assert f["duty_i_pct"] == pytest.approx(48.0, abs=0.02)


def test_missing_or_stuck_clock_fails():
    t, vi, vq = waves(0.5, 0.5, PERIOD / 4)
    with pytest.raises(wave.MeasurementError):
        conv_spread.figures_of(t, vi, np.zeros_like(vq), VDD / 2, 1e-9, t[-1])
    with pytest.raises(wave.MeasurementError):
        conv_spread.figures_of(t, np.full_like(vi, VDD), vq, VDD / 2, 1e-9, t[-1])
    # a window outside the data
    with pytest.raises(wave.MeasurementError):
        conv_spread.figures_of(t, vi, vq, VDD / 2, 1.0, 2.0)
    # a window of two cycles only: too few edges
    with pytest.raises(wave.MeasurementError):
        conv_spread.figures_of(t, vi, vq, VDD / 2, 1e-9, 1e-9 + 2 * PERIOD)


def test_q_at_twice_the_rate_fails():
    t = np.arange(0, 10 * PERIOD, 1e-12)
    vi = clock(t, 0.5, 0.1e-9)
    vq = clock(t, 0.5, 0.2e-9, period=PERIOD / 2)
    with pytest.raises(wave.MeasurementError):
        conv_spread.figures_of(t, vi, vq, VDD / 2, 1e-9, t[-1])


def test_codes_from_env():
    assert conv_spread.codes_from_env({}) == (32, 32, 32)
    assert conv_spread.codes_from_env({"SIGNOFF_IXT": "0", "SIGNOFF_QDT": "63.0"}) == (0, 32, 63)
    for bad in ("64", "-1", "3.5", "x"):
        with pytest.raises(spice.SimulationError):
            conv_spread.codes_from_env({"SIGNOFF_QXT": bad})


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
