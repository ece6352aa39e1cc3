"""Tests of the ngspice runner and reader (qclk_meas.spice): known answers and failures."""
import numpy as np
import pytest

from qclk_meas import spice
from qclk_meas.spice import SimulationError

RC_DECK = """rc step
V1 in 0 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u
.control
{ctl}
run
wrdata rc.txt v(out) v(in)
meas tran t63 when v(out)=0.632 rise=1
echo "t63_us = $&t63"
.endc
.end
"""


def test_rc_step_known_answer(tmp_path):
    log = spice.run(RC_DECK.format(ctl=spice.control_header()), tmp_path, "rc",
                    expect=["rc.txt"])
    d = spice.read_wrdata(tmp_path / "rc.txt")
    assert set(d) >= {"time", "v(out)", "v(in)"}
    # tau = 1 us: v(out) at 1 us is 1 - 1/e
    v1 = np.interp(1e-6, d["time"], d["v(out)"])
    assert v1 == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert "t63_us" in log


def test_a_deck_with_an_unknown_subcircuit_fails(tmp_path):
    deck = "bad\nX1 a 0 nosuchcell\nR1 a 0 1k\n.op\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path, "bad")


def test_a_failed_measure_fails(tmp_path):
    deck = RC_DECK.replace("v(out)=0.632", "v(out)=7")
    with pytest.raises(SimulationError):
        spice.run(deck.format(ctl=spice.control_header()), tmp_path, "rc")


def test_a_file_not_written_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run(RC_DECK.format(ctl=spice.control_header()), tmp_path, "rc",
                  expect=["other.txt"])


def test_garbled_and_missing_data_fail(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "g.txt"
    p.write_text("time v(a)\n1 2\n3 x\n4 5\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(p)
    p.write_text("time v(a) v(b)\n1 2\n3 4\n5 6\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(p)


def test_corner_env_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError):
        spice.corner_env()


def test_figure_refuses_nan(capsys):
    spice.figure("x", 1.25)
    assert capsys.readouterr().out.strip() == "x = 1.25"
    with pytest.raises(SimulationError):
        spice.figure("y", float("nan"))


def test_read_figures_known_lines_and_garbled_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# loop: band = 6 (a comment)\nnote: prose, no figure\n"
                   "band = 6\nvctrl_v=0.95\n  power_mw = 5.24  \nband = 4\n")
    assert spice.read_figures(log) == {"band": 4.0, "vctrl_v": 0.95, "power_mw": 5.24}
    log.write_text("offset_pp_ps = 3.4x\n")
    with pytest.raises(ValueError):
        spice.read_figures(log)
    with pytest.raises(FileNotFoundError):
        spice.read_figures(tmp_path / "none.log")


RUSAGE_TEXT = """
Transient timepoints = 367
Rejected timepoints = 12
Transient iterations = 732
Transient analysis time (seconds) = 4.25
"""


def test_rusage_counts_reads_each_named_count():
    assert spice.rusage_counts(RUSAGE_TEXT, ("tran_points", "tran_rejected", "tran_iterations",
                                             "tran_s")) == {
        "tran_points": 367, "tran_rejected": 12, "tran_iterations": 732, "tran_s": 4.25}
    assert spice.rusage_counts(RUSAGE_TEXT, ("tran_iterations",)) == {"tran_iterations": 732}


def test_rusage_counts_fail_on_a_missing_line_or_an_unknown_name():
    with pytest.raises(spice.SimulationError):
        spice.rusage_counts(RUSAGE_TEXT.replace("Rejected timepoints = 12", ""),
                            ("tran_rejected",))
    with pytest.raises(spice.SimulationError):
        spice.rusage_counts(RUSAGE_TEXT.replace("= 732", "= many"), ("tran_iterations",))
    with pytest.raises(spice.SimulationError):
        spice.rusage_counts(RUSAGE_TEXT, ("tran_seconds",))


def test_with_counts_prints_the_sessions_counts_once():
    from qclk_meas import spice as sp
    ctl = "t\nR1 a 0 1\n.control\ntran 1n 2n\nwrdata x.txt v(a)\n.endc\n.end\n"
    out = sp.with_counts(ctl)
    assert out.splitlines()[-3:] == ["rusage all", ".endc", ".end"]
    assert out.replace("rusage all\n", "") == ctl
    plain = "t\nR1 a 0 1\n.tran 1n 2n\n.end\n"
    assert sp.with_counts(plain).splitlines()[-2:] == [".options acct", ".end"]
    # a deck that asks for its counts itself is left as it is
    own = ctl.replace(".endc", "rusage all\n.endc")
    assert sp.with_counts(own) == own
    with pytest.raises(sp.SimulationError):
        sp.with_counts("t\nR1 a 0 1\n")
