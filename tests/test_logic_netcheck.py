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
