"""Known-answer tests of bench loop's own helpers: the band bisection and the pump code's source
(qclk_decks/loop_codes.py), the preset's tuning points and gain, and the open-loop preset deck's
converters (benches/loop.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
from qclk_decks import loop_codes  # noqa: E402
from qclk_meas.spice import SimulationError  # noqa: E402

BANDS = [346.8e6, 379.6e6, 419.6e6, 469.5e6, 534.0e6, 622.1e6, 752.5e6, 971.0e6]


def counting(freqs):
    seen = []

    def f(b):
        seen.append(b)
        return freqs[b]
    return f, seen


@pytest.mark.parametrize("want, band", [(700e6, 6), (400e6, 2), (500e6, 3), (510e6, 4), (300e6, 0),
                                        (1.2e9, 7), (680e6, 5), (690e6, 6)])
def test_choose_band_nearest_on_log_scale(want, band):
    f, seen = counting(BANDS)
    assert loop_codes.choose_band(f, want) == band
    assert band == min(range(8), key=lambda b: abs(math.log(BANDS[b] / want)))
    assert len(set(seen)) <= 4                  # a bisection, not a sweep of all eight


def test_tuning_points_sorted_and_close_points_merged():
    pts = [(0.9, 752e6), (0.96, 690.6e6), (0.9501, 700.1e6), (0.95005, 700.15e6)]
    t = loop.tuning_points(pts)
    assert t["vctrl"] == [0.9, 0.95005, 0.96]     # 0.9501 dropped: within 2 mV of a later one
    assert t["f"] == [752e6, 700.15e6, 690.6e6]
    with pytest.raises(SimulationError):
        loop.tuning_points([(0.9, 700e6), (0.95, 710e6)])   # rising with vctrl: garbled
    with pytest.raises(SimulationError):
        loop.tuning_points([(0.9, 700e6)])


def test_gain_at_known_slope():
    # f = 700 MHz exp(-1.4 (v - 0.95)): |df/dv| = 1.4 f = 0.98 GHz/V at 0.95 V
    pts = [(v, 700e6 * math.exp(-1.4 * (v - 0.95))) for v in (0.87, 0.93, 0.95, 1.03)]
    t = loop.tuning_points(pts)
    assert loop.gain_at(t, 0.95) == pytest.approx(0.98e9, rel=1e-6)
    assert loop.gain_at(t, 0.87) == pytest.approx(1.4 * 700e6 * math.exp(1.4 * 0.08), rel=1e-6)


def test_pump_code_from_json_then_svh(tmp_path):
    js = tmp_path / "pump_table.json"
    svh = tmp_path / "qclk_pump_table.svh"
    svh.write_text("// generated\n" + "".join(
        f"localparam logic [3:0] PUMP_CODE_N{n} = 4'd{c};\n" for n, c in zip(range(4, 8),
                                                                             (5, 4, 3, 2))))
    assert loop_codes.pump_code(4, str(js), str(svh)) == (5, str(svh))
    assert loop_codes.pump_code(7, str(js), str(svh)) == (2, str(svh))
    js.write_text('{"4": 9, "5": 8, "6": 7, "7": 6}')
    assert loop_codes.pump_code(7, str(js), str(svh)) == (6, str(js))
    js.write_text('{"codes": {"N4": 1, "N7": 11}}')
    assert loop_codes.pump_code(7, str(js), str(svh)) == (11, str(js))


def test_pump_code_garbled_or_missing_fails(tmp_path):
    js = tmp_path / "pump_table.json"
    svh = tmp_path / "none.svh"
    with pytest.raises(SimulationError):
        loop_codes.pump_code(7, str(js), str(svh))
    js.write_text('{"7": 16}')
    with pytest.raises(SimulationError):
        loop_codes.pump_code(7, str(js), str(svh))
    js.write_text('{"7": 3')
    with pytest.raises(SimulationError):
        loop_codes.pump_code(7, str(js), str(svh))
    js.unlink()
    svh.write_text("localparam logic [3:0] PUMP_CODE_N4 = 4'd3;\n")
    with pytest.raises(SimulationError):
        loop_codes.pump_code(7, str(js), str(svh))


def test_open_loop_deck_wires_the_converters_as_the_core(tmp_path):
    from qclk_decks import decks
    for corner, ratio, step in (("tt", 3, "2.5000e-11"), ("ff", 0, "2.0000e-11")):
        env = {"dir": tmp_path, "header": "h.spice", "netlist": "c.spice", "vdd": 1.8,
               "corner": corner}
        deck = loop.open_loop_deck(env, 6, 0.95, ratio, 30e-9, {"a.txt": (6, 0.95)})
        conv = [ln for ln in deck.splitlines() if ln.startswith("Xd2s")]
        assert "\n".join(conv) + "\n" == decks.converters()
        assert [ln.split()[-1] for ln in conv] == ["qclk_d2s_i", "qclk_d2s", "qclk_d2s_fb",
                                                   "qclk_d2s_dum"]
        # the feedback converter drives the divider; nothing is left on a dummy output
        assert any(ln.startswith("Xdiv fbclk ") for ln in deck.splitlines())
        assert "dum" not in " ".join(ln.split()[0] for ln in deck.splitlines()
                                     if ln[:1] in "CRcr")
        assert [ln for ln in deck.splitlines() if ln.startswith("tran ")] == [
            f"tran {step} 3.0000e-08 0 {step}"]
