from pathlib import Path

import pytest

from rumle import gates

CASES = Path(__file__).parent / "cases"
PORTS = {
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}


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
