import os

import pytest

import gate_netlist
from gate_netlist import NetlistError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def cells():
    return gate_netlist.read_cells(case("gate_cells_small.spice"))


@pytest.fixture
def verilog():
    with open(case("gate_netlist_small.v")) as source:
        return source.read()


def test_known_netlist(cells, verilog):
    lines = gate_netlist.convert(verilog, cells).splitlines()
    assert lines[1] == ".subckt toggle VDDD VSSD clk rst_n q_1 q_0"
    assert lines[2:] == [
        "x_1_ clk _0_ rst_n VSSD VSSD VDDD VDDD count_0_ sky130_fd_sc_hd__dfrtp_1",
        "x_2_ count_0_ VSSD VSSD VDDD VDDD _0_ sky130_fd_sc_hd__inv_1",
        "xoutput1 _0_ VSSD VSSD VDDD VDDD q_1 sky130_fd_sc_hd__inv_1",
        "xoutput2 count_0_ VSSD VSSD VDDD VDDD q_0 sky130_fd_sc_hd__inv_1",
        "xTAP_1 VSSD VDDD sky130_fd_sc_hd__tapvpwrvgnd_1",
        ".ends toggle",
    ]


def test_pins_follow_the_library_not_the_netlist(cells, verilog):
    # the netlist lists Q last and CLK first; a library with Q first must move it
    cells["sky130_fd_sc_hd__dfrtp_1"] = ["Q", "VGND", "VNB", "VPB", "VPWR", "RESET_B", "D", "CLK"]
    text = gate_netlist.convert(verilog, cells)
    assert "x_1_ count_0_ VSSD VSSD VDDD VDDD rst_n _0_ clk sky130_fd_sc_hd__dfrtp_1" in text


def test_subckt_name(cells, verilog):
    assert ".subckt routed VDDD VSSD" in gate_netlist.convert(verilog, cells, "routed")


def test_unconnected_output_gets_its_own_node(cells, verilog):
    text = gate_netlist.convert(verilog.replace(".Y(q[1])", ".Y()"), cells)
    assert "xoutput1 _0_ VSSD VSSD VDDD VDDD unconnected_output1_Y sky130_fd_sc_hd__inv_1" in text


@pytest.mark.parametrize("old, new, words", [
    (".RESET_B(rst_n),", "", "input RESET_B of _1_"),
    ("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__nand2_1 _2_", "not in the cell library"),
    (".A(_0_),", ".B(_0_),", "has no pin B"),
    (".A(_0_),", ".A(_0_ ,", "unreadable"),
    ("endmodule", "", "no endmodule"),
    (" wire _0_;", " assign q[1] = _0_;", "assign"),
    ("output2", "output1", "appears twice"),
])
def test_broken_netlists_fail(cells, verilog, old, new, words):
    assert old in verilog
    with pytest.raises(NetlistError, match=words):
        gate_netlist.convert(verilog.replace(old, new), cells)


def test_empty_library_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(NetlistError):
        gate_netlist.read_cells(str(path))


def test_port_directions(verilog):
    assert gate_netlist.port_directions(verilog) == [
        ("clk", "input"), ("rst_n", "input"), ("q_1", "output"), ("q_0", "output")]


def test_an_undeclared_port_fails(verilog):
    with pytest.raises(NetlistError):
        gate_netlist.port_directions(verilog.replace(" input rst_n;", ""))
