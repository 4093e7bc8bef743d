import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gate_netlist  # noqa: E402

CASE = Path(__file__).parent / "cases" / "gate_netlist_small.v"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / gate_netlist.CELL_LIBRARY


def typed(text, tmp_path, ports="clk rst_n d q flag"):
    verilog = tmp_path / "pair.v"
    verilog.write_text(text)
    return gate_netlist.type_out(verilog, LIBRARY, "pair", ports.split())


def instance(lines, name):
    return next(line.split() for line in lines if line.startswith(f"x{name} "))


def test_cells_get_their_pins_in_the_library_order(tmp_path):
    blocks, lines, count = typed(CASE.read_text(), tmp_path)
    assert count == 2
    assert lines[0] == ".subckt pair dvdd vss clk rst_n d_1 d_0 q_1 q_0 flag"
    # dfrtp_1 pins: CLK D RESET_B VGND VNB VPB VPWR Q
    assert instance(lines, "q_1___DFF_PN0") == ["xq_1___DFF_PN0", "clk", "d_1", "rst_n", "vss", "vss", "dvdd", "dvdd", "q_1",
                                                "sky130_fd_sc_hd__dfrtp_1"]
    assert len(blocks) == 2 and all(block.startswith(".subckt sky130_fd_sc_hd__df") for block in blocks)


def test_an_assigned_output_is_joined_to_its_driver_and_a_constant_to_a_rail(tmp_path):
    _, lines, _ = typed(CASE.read_text(), tmp_path)
    assert instance(lines, "q_0___DFF_PN1")[-2] == "_0_"
    assert "rassign_q_0 _0_ q_0 1m" in lines
    assert "rassign_flag dvdd flag 1m" in lines


def test_physical_cells_are_left_out(tmp_path):
    _, lines, _ = typed(CASE.read_text(), tmp_path)
    assert not any("tapvpwrvgnd" in line for line in lines)


def test_a_cell_missing_from_the_library_fails(tmp_path):
    text = CASE.read_text().replace("sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__nokit_1")
    with pytest.raises(gate_netlist.NetlistError, match="nokit"):
        typed(text, tmp_path)


def test_a_missing_port_or_module_fails(tmp_path):
    with pytest.raises(gate_netlist.NetlistError, match="lacks the ports"):
        typed(CASE.read_text(), tmp_path, ports="clk rst_n d q flag enable")
    with pytest.raises(gate_netlist.NetlistError, match="no module"):
        typed(CASE.read_text().replace("module pair", "module other"), tmp_path)


def test_a_garbled_net_fails(tmp_path):
    with pytest.raises(gate_netlist.NetlistError):
        typed(CASE.read_text().replace(".D(d[1])", ".D(d[1)"), tmp_path)


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        gate_netlist.main([str(tmp_path / "none.v"), str(tmp_path / "out.spice")])


def test_the_default_ports_follow_the_register_logic():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "dac_registers.sv").read_text()
    declared = re.findall(r"^\s*(?:input|output)\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)\s*[,)]?\s*$", text, re.M)
    assert "offset" in declared and "offset_load" in declared
    assert gate_netlist.PORTS == declared
