from pathlib import Path

import pytest

from rumle import gates

CASES = Path(__file__).parent / "cases"
PORTS = {
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__decap_3": ["VGND", "VNB", "VPB", "VPWR"],
    "sky130_fd_sc_hd__fill_1": ["VGND", "VNB", "VPB", "VPWR"],
    "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
}
EMPTY = {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"}


def test_small_netlist():
    text = gates.convert((CASES / "gates_small.v").read_text(), PORTS, "small_gates")
    lines = text.splitlines()
    # the assignment merges the gate's output net into the port y
    assert lines[0] == ".subckt small_gates a_1 a_0 b y q VDD VSS"
    assert "X2 a_1 b VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in lines
    assert "X3 a_0 y b VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1" in lines
    assert lines[-1] == ".ends small_gates"


def test_kit_ports_are_read():
    assert gates.kit_ports(".subckt cell A B VGND VPWR Y\n.ends\n.SUBCKT other Z\n") == {"cell": ["A", "B", "VGND", "VPWR", "Y"], "other": ["Z"]}


def test_unknown_cell_fails():
    text = (CASES / "gates_small.v").read_text().replace("nand2_1", "nand9_1")
    with pytest.raises(ValueError, match="nand9_1"):
        gates.convert(text, PORTS, "small_gates")


def test_unknown_pin_fails():
    text = (CASES / "gates_small.v").read_text().replace(".B(b)", ".C(b)")
    with pytest.raises(ValueError, match="C"):
        gates.convert(text, PORTS, "small_gates")


def test_constant_assignment_fails():
    text = (CASES / "gates_small.v").read_text().replace("assign y = _1_;", "assign y = 1'h0;")
    with pytest.raises(ValueError, match="constant"):
        gates.convert(text, PORTS, "small_gates")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        gates.convert("module broken(a;\n", PORTS, "small_gates")


def test_empty_cells_are_found():
    kit = """.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
* no devices
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""
    assert gates.kit_empty(kit) == {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"}


def test_routed_netlist():
    text = gates.convert((CASES / "gates_routed.v").read_text(), PORTS, "routed", EMPTY, ["a", "b", "y", "q"])
    lines = text.splitlines()
    # fill and tap cells hold no devices; the decap stays for its leakage
    assert lines[:2] == ["* 2 sky130_fd_sc_hd__fill_1 left out, no devices",
                         "* 1 sky130_fd_sc_hd__tapvpwrvgnd_1 left out, no devices"]
    assert lines[2] == ".subckt routed a_1 a_0 b y q VDD VSS"
    assert "XFILLER_0_2 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3" in lines
    assert "X2 a_1 b VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in lines
    assert "X3 a_0 y b VSS VSS VDD VDD net1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xoutput1 net1 VSS VSS VDD VDD q sky130_fd_sc_hd__buf_2" in lines
    assert not any("FILLER_0_0" in line or "TAP_1" in line for line in lines)


def test_routed_netlist_keeps_its_own_order():
    head = gates.convert((CASES / "gates_routed.v").read_text(), PORTS, "routed", EMPTY).splitlines()[2]
    assert head == ".subckt routed b q y a_1 a_0 VDD VSS"


def test_port_order_must_name_every_port():
    with pytest.raises(ValueError, match="port order"):
        gates.convert((CASES / "gates_routed.v").read_text(), PORTS, "routed", EMPTY, ["a", "b", "y"])


def test_connected_empty_cell_fails():
    text = (CASES / "gates_routed.v").read_text().replace("TAP_1 ()", "TAP_1 (.VPWR(b))")
    with pytest.raises(ValueError, match="TAP_1"):
        gates.convert(text, PORTS, "routed", EMPTY)
