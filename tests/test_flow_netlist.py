import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import logic_netlist  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR
+ HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""


def design(cells, share=None):
    """A coira_logic netlist in Yosys JSON form: port bits 2, 3, ... in the order of PORTS."""
    ports = {}
    bit = 2
    for label in logic_netlist.PORTS:
        name = label.split("[")[0]
        ports.setdefault(name, {"direction": "input", "bits": []})["bits"].append(bit)
        bit += 1
    if share:
        ports[share[1]]["bits"][0] = ports[share[0]]["bits"][0]
    return {"modules": {"coira_logic": {"ports": ports, "cells": cells}}}


def flop(d_bit, q_bit):
    return {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": {"Q": "output"},
            "connections": {"CLK": [2], "D": [d_bit], "RESET_B": [3], "Q": [q_bit]}}


def convert(cells, **options):
    return logic_netlist.convert(design(cells, **options), logic_netlist.kit_ports(KIT), "a test")


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_kit_ports_follow_continuation_lines():
    ports = logic_netlist.kit_ports(KIT)
    assert ports["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_pins_in_the_kit_order_with_supplies():
    # Bit 15 is T[0], the fourteenth port. Bit 900 is an inner net.
    text = convert({"$flop": flop(900, 15)})
    assert instances(text) == [["X1", "CLK", "n900", "RST_N", "VSS", "VSS", "VDD", "VDD", "T0",
                                "sky130_fd_sc_hd__dfrtp_1"]]


def test_subcircuit_ports_match_the_cosim_order():
    header = next(line for line in convert({"$flop": flop(900, 15)}).splitlines() if line.startswith(".subckt"))
    words = header.split()
    assert words[1] == "coira_logic"
    assert words[2:6] == ["CLK", "RST_N", "EN", "CODE0"]
    assert words[11:15] == ["CODE6", "PT_EN", "PT_DATA", "PT_SHIFT"]
    assert words[45:48] == ["T30", "B0", "B1"]
    assert words[-22:] == ([f"PH{bit}" for bit in range(15)]
                           + ["BIAS_EN", "PRECHARGE", "SLEEP", "SLEEP_B", "READY", "VDD", "VSS"])


def test_constants_go_to_the_rails():
    assert instances(convert({"$flop": flop("1", 12)}))[0][2] == "VDD"
    assert instances(convert({"$flop": flop("0", 12)}))[0][2] == "VSS"


def test_unused_tie_output_gets_its_own_node():
    tie = {"type": "sky130_fd_sc_hd__conb_1", "port_directions": {"HI": "output", "LO": "output"},
           "connections": {"HI": [900]}}
    assert instances(convert({"$tie": tie}))[0][5:7] == ["n900", "open1_LO"]


@pytest.mark.parametrize("cells, message", [
    ({"$cell": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}}, "does not define"),
    ({"$cell": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "DE": [3]}}}, "no pin DE"),
    ({"$cell": {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": {"Q": "output"},
                "connections": {"CLK": [2], "Q": [12]}}}, "leaves its input D open"),
    ({"$cell": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2, 3]}}}, "2 bits"),
    ({"$cell": dict(flop("x", 12))}, "undriven"),
    ({}, "no cells"),
])
def test_bad_netlists_fail(cells, message):
    with pytest.raises(logic_netlist.NetlistError, match=message):
        convert(cells)


def test_ports_sharing_a_net_fail():
    with pytest.raises(logic_netlist.NetlistError, match="share one net"):
        convert({"$flop": flop(900, 12)}, share=("BIAS_EN", "SLEEP_B"))


def test_missing_port_fails():
    netlist = design({"$flop": flop(900, 12)})
    del netlist["modules"]["coira_logic"]["ports"]["READY"]
    with pytest.raises(logic_netlist.NetlistError, match="missing \\['READY'\\]"):
        logic_netlist.convert(netlist, logic_netlist.kit_ports(KIT), "a test")


def test_missing_top_module_fails():
    with pytest.raises(logic_netlist.NetlistError, match="no module"):
        logic_netlist.convert({"modules": {}}, logic_netlist.kit_ports(KIT), "a test")


def test_command_exits_non_zero_on_a_missing_input(tmp_path, capsys):
    code = logic_netlist.main(["--out", str(tmp_path / "logic.spice"), "--json", str(tmp_path / "none.json"),
                               "--cells", str(tmp_path / "none.spice")])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "logic.spice").exists()
