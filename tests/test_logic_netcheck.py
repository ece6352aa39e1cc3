"""The logic bench's check of what drives each output (benches/logic/netcheck.py): a small
module with known drivers, both kinds of output in either order, and bad input."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import netcheck  # noqa: E402

SV = """module t (input logic clk, input logic rst_n, input logic a, input logic b,
          output logic q, output logic y, output logic [1:0] w, output logic z);
    always_ff @(posedge clk or negedge rst_n) if (!rst_n) q <= 1'b0; else q <= a;
    assign y = a & b;
    assign w = {q, 1'b1};
    assign z = a;
endmodule
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    d = tmp_path_factory.mktemp("nc")
    (d / "t.sv").write_text(SV)
    return netcheck.synth_json([d / "t.sv"], d / "w", "t")


def test_known_drivers(netlist):
    got = netcheck.port_drivers(netlist, "t", ["q", "y", "w", "z"])
    assert netcheck.is_flop(got["q"][0][0]) and got["q"][0][1] == "Q"
    assert not netcheck.is_flop(got["y"][0][0])          # a gate between flop and pin
    assert got["w"][0] == ("const", "1") and netcheck.is_flop(got["w"][1][0])
    assert got["z"] == [("input", "a")]
    # the order asked for does not matter
    rev = netcheck.port_drivers(netlist, "t", ["z", "y", "q"])
    assert rev["q"] == got["q"] and rev["y"] == got["y"]


def test_flop_names():
    for t in ("$_DFF_PN0_", "$_DFF_NN0_", "$_DFF_P_", "$_DFFE_PN0P_", "$_SDFF_PP0_", "$adff",
              "$dff", "$_DFFSR_PNN_", "$_ALDFF_PP_"):
        assert netcheck.is_flop(t), t
    for t in ("$_AND_", "$_MUX_", "$_DLATCH_P_", "$_OR_", "$mux", "$dlatch", "DFF", ""):
        assert not netcheck.is_flop(t), t


def test_bad_netlists(tmp_path, netlist):
    with pytest.raises(netcheck.NetError):
        netcheck.port_drivers(tmp_path / "none.json", "t", ["q"])
    (tmp_path / "g.json").write_text(netlist.read_text()[:300])
    with pytest.raises(netcheck.NetError):
        netcheck.port_drivers(tmp_path / "g.json", "t", ["q"])
    with pytest.raises(netcheck.NetError):
        netcheck.port_drivers(netlist, "nomodule", ["q"])
    with pytest.raises(netcheck.NetError):
        netcheck.port_drivers(netlist, "t", ["nosuchport"])
    with pytest.raises(netcheck.NetError):
        netcheck.port_drivers(netlist, "t", ["a"])        # an input, not an output
    # a bit that nothing drives
    data = json.loads(netlist.read_text())
    data["modules"]["t"]["ports"]["y"]["bits"] = [987654]
    (tmp_path / "u.json").write_text(json.dumps(data))
    with pytest.raises(netcheck.NetError):
        netcheck.port_drivers(tmp_path / "u.json", "t", ["y"])


def test_yosys_failure(tmp_path):
    (tmp_path / "bad.sv").write_text("module t (input logic a; endmodule\n")
    with pytest.raises(netcheck.NetError):
        netcheck.synth_json([tmp_path / "bad.sv"], tmp_path / "w", "t")


CONE_SV = """module c (input logic clk, input logic rst_n, input logic a, input logic b,
          input logic e, output logic q1, output logic q2, output logic q3);
    logic r1, r2, r3;
    always_ff @(posedge clk or negedge rst_n) if (!rst_n) r1 <= 1'b0; else r1 <= a & b;
    always_ff @(posedge clk or negedge rst_n) if (!rst_n) r2 <= 1'b0; else r2 <= r1 ^ e;
    always_ff @(posedge clk or negedge rst_n) if (!rst_n) r3 <= 1'b0; else if (e) r3 <= r2;
    assign q1 = r1;
    assign q2 = r2;
    assign q3 = r3;
endmodule
"""


@pytest.fixture(scope="module")
def cone_netlist(tmp_path_factory):
    d = tmp_path_factory.mktemp("cone")
    (d / "c.sv").write_text(CONE_SV)
    return netcheck.synth_json([d / "c.sv"], d / "w", "c")


def _names(cone):
    return sorted(n for names in cone.values() for n in names)


def test_input_cone(cone_netlist):
    # a reaches r1 only (r2 sees it through the flop r1, which ends the cone)
    got = netcheck.input_cone_flops(cone_netlist, "c", ["a"])
    assert len(got) == 1 and "q1" in _names(got)
    # e reaches r2 (data) and r3 (enable), not r1; the order of the ports does not matter
    got = netcheck.input_cone_flops(cone_netlist, "c", ["e"])
    assert len(got) == 2 and "q2" in _names(got) and "q3" in _names(got)
    assert "q1" not in _names(got)
    both = netcheck.input_cone_flops(cone_netlist, "c", ["e", "a"])
    assert both == netcheck.input_cone_flops(cone_netlist, "c", ["a", "e"])
    assert len(both) == 3


def test_input_cone_bad(tmp_path, cone_netlist):
    with pytest.raises(netcheck.NetError):
        netcheck.input_cone_flops(tmp_path / "none.json", "c", ["a"])
    (tmp_path / "g.json").write_text(cone_netlist.read_text()[:200])
    with pytest.raises(netcheck.NetError):
        netcheck.input_cone_flops(tmp_path / "g.json", "c", ["a"])
    with pytest.raises(netcheck.NetError):
        netcheck.input_cone_flops(cone_netlist, "c", ["q1"])     # an output
    with pytest.raises(netcheck.NetError):
        netcheck.input_cone_flops(cone_netlist, "c", ["nosuchport"])
