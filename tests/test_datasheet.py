"""Tests of the datasheet's generator (scripts/datasheet.py): its readers of the sign-off's
report, values and run folders, of the plots' runs and of the pending list, on small inputs
written here."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT)]
import datasheet as ds  # noqa: E402
import results_table as rt  # noqa: E402
from qclk_meas import runinfo  # noqa: E402

LIMITS = [{"name": "power", "figure": "loop.power_mw", "max": 10, "unit": "mW"},
          {"name": "quad_error", "figure": "quad.err_deg", "max": 2, "unit": "deg"},
          {"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc",
           "stretch": True}]


def report(items, notes=(), **extra):
    rep = {"name": "qclk", "verdict": "OPEN", "not_run": [],
           "checks": {"spec": {"status": "fail", "items": items, "notes": list(notes)}}}
    rep.update(extra)
    return rep


def run_folder(spec, bench, name, figures, extracted=True):
    d = spec / bench / name
    d.mkdir(parents=True)
    (d / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    head = runinfo.RING_EXTRACTED if extracted else "* qclk_ring"
    (d / "cells.spice").write_text(f"{head}\n.subckt qclk_ring a\n.ends\n")
    return d


def signoff_folder(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "power,tt fout_mhz=700,4.73,mW,schematic\n"
        "quad_error,tt fout_mhz=700 sample 1,1.81,deg,schematic\n"
        "quad_error,tt fout_mhz=700 sample 2,0.22,deg,schematic\n"
        "quad_error,tt fout_mhz=400 sample 1,0.97,deg,schematic\n"
        "spur,tt fout_mhz=700,-48.9,dBc,schematic\n")
    for c, p in (("tt", 4.73), ("ss", 4.30)):
        run_folder(spec, "loop", f"{c}_fout_mhz_700", {"locked": 1, "power_mw": p, "band": 7,
                                                      "vctrl_final_v": 0.85})
    for s in (1, 2):
        run_folder(spec, "quad", f"tt_fout_mhz_700_sample_{s}", {"err_deg": 1.0}, extracted=False)
    return spec


def test_corner_cell_one_value_a_range_and_none():
    vals = {"tt fout_mhz=700 sample 1": [1.81], "tt fout_mhz=700 sample 2": [0.22],
            "ss fout_mhz=700": [0.5]}
    assert ds.corner_cell(vals, "tt") == "0.22 to 1.81 (2)"
    assert ds.corner_cell(vals, "ss") == "0.5"
    assert ds.corner_cell(vals, "ff") == "-"
    # a corner's name as the start of another word is not that corner
    assert ds.corner_cell({"ttx": [3.0]}, "tt") == "-"
    # equal values over several runs: the value and its count
    assert ds.corner_cell({"tt fout_mhz=400": [4.0], "tt fout_mhz=700": [4.0]}, "tt") == "4 (2)"


def test_spec_items_reads_stretch_rows_from_the_notes():
    """scripts/results_table.py's spec_items, which the datasheet's rows read."""
    rep = report([{"name": "power", "status": "pass", "text": "4.73 mW"}],
                 ["stretch row spur, met on the schematic: -48.9 dBc (at most -35)",
                  "power: the specification gives power at 700 MHz"])
    items = rt.spec_items(rep)
    assert items["power"]["status"] == "pass"
    assert items["spur"]["status"] == "met on the schematic" and items["spur"]["stretch"]
    assert ds.status_text(LIMITS[2], items["spur"]) == "stretch: met on the schematic"
    assert ds.status_text(LIMITS[0], items["power"]) == "met"
    assert ds.status_text(LIMITS[1], {"status": "fail"}) == "missed"
    with pytest.raises(ds.DatasheetError):
        ds.status_text(LIMITS[1], None)                      # a row the report lacks
    with pytest.raises(ds.DatasheetError):
        ds.status_text(LIMITS[2], items["power"])            # a stretch row judged as binding
    with pytest.raises(rt.ReportError):
        rt.spec_items({"checks": {}})


def test_read_report_refuses_partial_and_garbled(tmp_path):
    """scripts/results_table.py's readers, which the README's table and the datasheet share."""
    p = tmp_path / "report.json"
    p.write_text(json.dumps(report([])))
    assert rt.read_report(p)["verdict"] == "OPEN"
    p.write_text(json.dumps(report([], not_run=["spec"])))
    with pytest.raises(rt.ReportError):
        rt.read_report(p)
    p.write_text("{ not json")
    with pytest.raises(rt.ReportError):
        rt.read_report(p)
    p.write_text(json.dumps({"checks": {}}))
    with pytest.raises(rt.ReportError):
        rt.read_report(p)
    with pytest.raises(rt.ReportError):
        rt.read_report(tmp_path / "none.json")


def test_read_values_refuses_a_garbled_value(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,4.7x,mW,s\n")
    with pytest.raises(rt.ReportError):
        rt.read_values(tmp_path)
    with pytest.raises(rt.ReportError):
        rt.read_values(tmp_path / "missing")


def ring_folder(tmp_path):
    spec = tmp_path / "ring" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "drawn_spacing,tt,0.0047,deg,layout\n"
                                     "drawn_spacing,ss,0.0029,deg,layout\n")
    for c in ("tt", "ss"):
        run_folder(spec, "ringcell", c, {"spacing_deg": 0.004})
    return spec


def test_rows_part_known_answer(tmp_path):
    spec, ring_spec = signoff_folder(tmp_path), ring_folder(tmp_path)
    rep = report([{"name": "power", "status": "pass"},
                  {"name": "quad_error", "status": "fail", "pending": "a reason"}],
                 ["stretch row spur, met on the schematic: -48.9 dBc"])
    ring_rep = report([{"name": "drawn_spacing", "status": "pass", "text": "0.0047 deg"}])
    ring = [{"name": "drawn_spacing", "figure": "ringcell.spacing_deg", "max": 0.5,
             "unit": "deg"}]
    lines = ds.rows_part(LIMITS[:2], LIMITS[2:], ring, rep, ring_rep, spec, "the run", ring_spec)
    rows = {ln.split(" | ")[0].lstrip("| "): ln for ln in lines if ln.startswith("| ")}
    assert rows["power"] == ("| power | <= 10 | mW | 4.73 | - | - | extracted ring | loop (2 runs) "
                             "| met |")
    assert rows["quad_error"] == ("| quad_error | <= 2 | deg | 0.22 to 1.81 (3) | - | - | "
                                  "schematic | quad (2 runs) | missed (open: signoff/pending) |")
    assert rows["spur"].endswith("| loop (2 runs) | stretch: met on the schematic |")
    assert rows["drawn_spacing"] == ("| drawn_spacing | <= 0.5 | deg | 0.0047 | 0.0029 | - | "
                                     "extracted ring | ringcell (2 runs), the drawn ring's "
                                     "sign-off | met |")
    assert any("Bench loop, the figures under the lock rows" in ln for ln in lines)
    # a row without values, and a row whose bench left no run folder, fail
    with pytest.raises(ds.DatasheetError):
        ds.rows_part(LIMITS[:2] + [{"name": "gone", "figure": "loop.x", "max": 1}], [], ring,
                     rep, ring_rep, spec, "the run", ring_spec)
    (spec / "values.csv").write_text((spec / "values.csv").read_text()
                                     + "div_margin,ss,200,%,schematic\n")
    with pytest.raises(ds.DatasheetError):
        ds.rows_part([{"name": "div_margin", "figure": "div.m", "min": 10}], [], ring,
                     report([{"name": "div_margin", "status": "pass"}]), ring_rep, spec, "r",
                     ring_spec)


def test_png_description(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(1, 1), dpi=20)
    fig.savefig(tmp_path / "a.png", metadata={"Description": "bench ring: runs in a checkout "
                                                             "of abc1234, ended X UTC"})
    fig.savefig(tmp_path / "b.png")
    plt.close(fig)
    assert ds.png_description(tmp_path / "a.png").endswith("checkout of abc1234, ended X UTC")
    with pytest.raises(ds.DatasheetError):
        ds.png_description(tmp_path / "b.png")               # no Description
    (tmp_path / "c.png").write_bytes(b"GIF89a not a png")
    with pytest.raises(ds.DatasheetError):
        ds.png_description(tmp_path / "c.png")
    with pytest.raises(ds.DatasheetError):
        ds.png_description(tmp_path / "none.png")


def test_plots_part_refuses_a_plot_of_another_run(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, _ = plt.subplots(figsize=(1, 1), dpi=20)
    for name, _, _ in ds.PLOTS:
        fig.savefig(tmp_path / name, metadata={"Description": "runs in a checkout of abc1234"})
    assert any("checkout of abc1234" in ln for ln in ds.plots_part("abc1234", tmp_path))
    with pytest.raises(ds.DatasheetError):
        ds.plots_part("fff0000", tmp_path)
    plt.close(fig)


def test_open_part_holds_pending_and_its_words_equal(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nqclk:spec:jitter   estimate 32 ps\n\nsecond_pair  not built\n")
    words = {"qclk:spec:jitter": "about three times the limit", "second_pair": "not built"}
    lines = ds.open_part(pending, words)
    assert "| `qclk:spec:jitter` | a row missed | about three times the limit |" in lines
    assert "| `second_pair` | not built or not met yet | not built |" in lines
    with pytest.raises(ds.DatasheetError):
        ds.open_part(pending, {"second_pair": "x"})                      # a key without words
    with pytest.raises(ds.DatasheetError):
        ds.open_part(pending, dict(words, datasheet="gone"))              # words for no key
    hand = tmp_path / "open.md"
    hand.write_text("<!-- head -->\n- `a`: one\n- `b`: two\n")
    assert ds.read_open(hand) == {"a": "one", "b": "two"}
    hand.write_text("- `a`: one\n- `a`: again\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_open(hand)
    hand.write_text("- a without its key in backquotes\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_open(hand)


def test_pump_part_known_answer_and_garbled(tmp_path):
    p = tmp_path / "pump.json"
    p.write_text(json.dumps({"generated_by": "make pump-table", "inputs": ["tt: a run"],
                             "codes": {"4": 3, "5": 3, "6": 4, "7": 15},
                             "reasons": {"4": "r4", "5": "r5", "6": "r6", "7": "r7"}}))
    lines = ds.pump_part(p)
    assert "| 4 | 400 MHz | 3 | 10.0 uA | r4 |" in lines
    assert "| 7 | 700 MHz | 15 | 40.0 uA | r7 |" in lines
    p.write_text(json.dumps({"codes": {"4": 3, "5": 3, "6": 4}, "reasons": {}}))
    with pytest.raises(ds.DatasheetError):
        ds.pump_part(p)
    p.write_text(json.dumps({"codes": {"4": 3, "5": 3, "6": 4, "7": 16},
                             "reasons": {"4": "", "5": "", "6": "", "7": ""}}))
    with pytest.raises(ds.DatasheetError):
        ds.pump_part(p)


def model_runs(spec, ends, events=None):
    for c, end in zip(ds.CORNERS, ends):
        d = run_folder(spec, "model", c, {"cold_start_us": end})
        (d / "cold_start").mkdir()
        ev = events or ["reset release", "PRESET", "cal_done"]
        (d / "cold_start" / "timeline.csv").write_text(
            "t_us,cycles,event\n" + f"0.0000,0,{ev[0]}\n0.0300,3,{ev[1]}\n"
            f"{end:.4f},{int(round(end * 100))},{ev[2]}\n")


def test_cold_start_part(tmp_path):
    spec = tmp_path / "spec"
    model_runs(spec, (31.12, 30.8, 31.12))
    lines = ds.cold_start_part(spec, "the run")
    assert "| cal_done | 31.12 / 3112 | 30.80 / 3080 | 31.12 / 3112 |" in lines
    # a timeline that does not end at the bench's figure fails
    (spec / "model" / "ss" / "command.log").write_text("cold_start_us = 31.5\n")
    with pytest.raises(ds.DatasheetError):
        ds.cold_start_part(spec, "the run")
    # a garbled timeline fails
    (spec / "model" / "ss" / "command.log").write_text("cold_start_us = 30.8\n")
    (spec / "model" / "ss" / "cold_start" / "timeline.csv").write_text("t_us,cycles\n0,0\n")
    with pytest.raises(ds.DatasheetError):
        ds.cold_start_part(spec, "the run")


def test_cold_start_part_corners_with_other_events(tmp_path):
    spec = tmp_path / "spec"
    model_runs(spec, (31.12, 30.8, 31.12))
    t = spec / "model" / "ff" / "cold_start" / "timeline.csv"
    t.write_text(t.read_text().replace("PRESET", "BAND"))
    lines = ds.cold_start_part(spec, "the run")
    assert any("differ in their events" in ln for ln in lines)
    assert "| BAND | 0.03 | 3 |" in lines


def test_hand_part_needs_its_heading(tmp_path):
    (tmp_path / "a.md").write_text("## A part\n\ntext\n")
    (tmp_path / "b.md").write_text("text without a heading\n")
    assert ds.hand_part("a.md", tmp_path)[0] == "## A part"
    with pytest.raises(ds.DatasheetError):
        ds.hand_part("b.md", tmp_path)
    with pytest.raises(ds.DatasheetError):
        ds.hand_part("c.md", tmp_path)


def test_the_hand_written_parts_are_there():
    for name in ("overview.md", "pins.md", "registers.md", "control.md", "sequences.md",
                 "open.md"):
        assert (ds.HAND / name).is_file(), name


def test_power_part_takes_the_study_table(tmp_path):
    p = tmp_path / "power.md"
    p.write_text("<!-- generated -->\n# Power by block\n\nthe run\n\n| block | p |\n|---|---|\n"
                 "| ring | 1.0 |\n| sum | 1.0 |\n")
    lines = ds.power_part(p)
    assert lines[lines.index("### By block") + 2] == "the run"
    assert "| sum | 1.0 |" in lines
    p.write_text("# Power by block\n\nno table\n")
    with pytest.raises(ds.DatasheetError):
        ds.power_part(p)
    with pytest.raises(ds.DatasheetError):
        ds.power_part(tmp_path / "none.md")


def test_layout_part_known_answer_and_a_missing_check():
    checks = {n: {"status": "pass", "items": [{"name": "qclk_ring", "status": "pass",
                                                "text": f"{n} ok"}], "notes": []}
              for n in ds.LAYOUT_CHECKS}
    rep = {"figures": {"qclk_ring.area_um2": 712.39, "qclk_ring.wiring_fF": 141.69},
           "checks": checks}
    lines = ds.layout_part(rep, "the ring's run")
    assert "712.4 um2" in lines[2] and "141.7 fF" in lines[2]
    assert "| lvs: qclk_ring | pass | lvs ok |" in lines
    del checks["lvs"]
    with pytest.raises(ds.DatasheetError):
        ds.layout_part(rep, "the ring's run")
    with pytest.raises(ds.DatasheetError):
        ds.layout_part({"figures": {}, "checks": checks}, "the ring's run")


def test_short():
    assert ds.short("141.7 fF of wiring in build/signoff/x/y.spice") == "141.7 fF of wiring"
    assert ds.short("a | b") == "a / b"
    long = "word " * 50
    out = ds.short(long, 30)
    assert out.endswith(" ...") and len(out) <= 34
