"""studies/quad_skew.toml, the skew-corner study of bench quad (make quad-skew): a configuration
can include only whole files, so its cells and its bench quad repeat signoff/qclk.toml's; they
must stay equal to them, and its corners and rows must stay those of the study."""
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
STUDY = ROOT / "studies" / "quad_skew.toml"
SIGNOFF = ROOT / "signoff" / "qclk.toml"
LIMITS = ROOT / "signoff" / "qclk.limits.toml"


def load(path):
    return tomllib.loads(path.read_text())


def bench(config, name):
    found = [b for b in config.get("bench", []) if b["name"] == name]
    assert len(found) == 1, f"{name}: {len(found)} entries"
    return found[0]


def test_bench_quad_equals_the_signoff_configuration():
    study, signoff = load(STUDY), load(SIGNOFF)
    assert [b["name"] for b in study["bench"]] == ["quad"]
    assert bench(study, "quad") == bench(signoff, "quad")


def test_cells_are_bench_quads_as_the_signoff_configuration_writes_them():
    study, signoff = load(STUDY), load(SIGNOFF)
    theirs = {c["name"]: c for c in signoff["cell"]}
    ours = study["cell"]
    assert [c["name"] for c in ours] == [c for c in theirs if c in bench(signoff, "quad")["cell"]]
    assert sorted(c["name"] for c in ours) == sorted(bench(signoff, "quad")["cell"])
    for cell in ours:
        assert cell == theirs[cell["name"]], cell["name"]
    ring = {c["name"]: c for c in ours}["qclk_ring"]
    assert ring["layout"] == "build/gds/qclk_ring.gds"


def test_the_study_includes_nothing_and_stays_outside_signoff():
    study = load(STUDY)
    assert "include" not in study
    assert study["kind"] == "models" and study["kit"] == "sky130"
    assert STUDY.parent.name != "signoff"


def test_corners_are_the_skew_corners_at_three_points_with_nominal_passives():
    corners = load(STUDY)["corner"]
    got = {(c["process"], c["vdd"], c["temp"]) for c in corners}
    points = ((1.8, 25), (1.71, 105), (1.89, -20))
    assert got == {(p, v, t) for p in ("sf", "fs") for v, t in points}
    assert len(corners) == 6
    for c in corners:
        assert "res" not in c and "cap" not in c, c["name"]
        assert c["name"].startswith(c["process"] + "_")


def test_rows_hold_the_locked_rows_limits_without_samples():
    spec = {r["name"]: r for r in load(STUDY)["spec"]}
    locked = {r["name"]: r for r in load(LIMITS)["spec"]}
    pairs = {"quad_error_skew": "quad_error_pvt", "duty_i_skew": "duty_i_pvt",
             "duty_q_skew": "duty_q_pvt"}
    for ours, theirs in pairs.items():
        for key in ("figure", "min", "max", "unit", "at"):
            assert spec[ours].get(key) == locked[theirs].get(key), (ours, key)
        assert "samples" not in spec[ours] and not spec[ours].get("stretch")
    reported = {"det_resid_duty_i_skew": "quad.det_resid_duty_i_pct",
                "det_resid_duty_q_skew": "quad.det_resid_duty_q_pct",
                "det_resid_quad_skew": "quad.det_resid_quad_deg"}
    for name, figure in reported.items():
        row = spec[name]
        assert row["figure"] == figure and row["stretch"] is True
        assert "min" not in row and "max" not in row and "samples" not in row
        assert row["at"] == {"fout_mhz": [400, 700]}
    assert set(spec) == set(pairs) | set(reported)
    for row in spec.values():
        assert "corners" not in row
