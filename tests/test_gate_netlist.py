import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import gate_netlist  # noqa: E402

KIT = """\
* kit excerpt
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""


def small_design():
    ports = {
        "clk": {"direction": "input", "bits": [2]},
        "start": {"direction": "input", "bits": [3]},
        "pd": {"direction": "input", "bits": [4]},
        "comp": {"direction": "input", "bits": [5]},
        "smp": {"direction": "output", "bits": [6]},
        "rst": {"direction": "output", "bits": [7]},
        "en": {"direction": "output", "bits": [8]},
        "latch_clk": {"direction": "output", "bits": [9]},
        # d[5] is a constant zero, lsb first as yosys lists bits
        "d": {"direction": "output", "bits": [10, 11, 12, 13, 14, "0", 16, 17, 18, 19, 20]},
        "dout": {"direction": "output", "bits": list(range(21, 31))},
        "done": {"direction": "output", "bits": [31]},
    }
    cells = {
        "$inverter": {
            "type": "sky130_fd_sc_hd__inv_1",
            # listed in the opposite order to the kit
            "connections": {"Y": [7], "A": [4]},
        },
        "flop": {
            "type": "sky130_fd_sc_hd__dfrtp_1",
            "connections": {"Q": [6], "RESET_B": [40], "D": [5], "CLK": [2]},
        },
        "$gate": {
            "type": "sky130_fd_sc_hd__nand2_1",
            "connections": {"A": [3], "B": ["1"], "Y": [8]},
        },
        "$tie": {
            "type": "sky130_fd_sc_hd__conb_1",
            "connections": {"LO": [40]},
        },
    }
    netnames = {
        "ready": {"hide_name": 0, "bits": [40]},
        "d": {"hide_name": 0, "bits": ports["d"]["bits"], "offset": 0, "upto": 0},
    }
    library = {
        "sky130_fd_sc_hd__conb_1": {
            "attributes": {"blackbox": 1},
            "ports": {"HI": {"direction": "output", "bits": [2]},
                      "LO": {"direction": "output", "bits": [3]}},
        },
        "sky130_fd_sc_hd__inv_1": {
            "attributes": {"blackbox": 1},
            "ports": {"A": {"direction": "input", "bits": [2]},
                      "Y": {"direction": "output", "bits": [3]}},
        },
    }
    modules = {"sar_ctrl": {"ports": ports, "cells": cells, "netnames": netnames}}
    modules.update(library)
    return {"modules": modules}


HEADER = (
    ".subckt sar_ctrl_logic clk start pd comp smp rst en latch_clk "
    "d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 "
    "dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done VDD VSS"
)

EXPECTED_BODY = [
    HEADER,
    "x1 pd VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_1",
    "x2 clk comp ready VSS VSS VDD VDD smp sky130_fd_sc_hd__dfrtp_1",
    "x3 start tie_hi VSS VSS VDD VDD en sky130_fd_sc_hd__nand2_1",
    "x4 VSS VSS VDD VDD nc1 ready sky130_fd_sc_hd__conb_1",
    "xtie1 VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1",
    "xtie2 VSS VSS VDD VDD tie_nc2 d5 sky130_fd_sc_hd__conb_1",
    ".ends sar_ctrl_logic",
]


def run(tmp_path, design, kit=KIT):
    netlist = tmp_path / "design.json"
    if isinstance(design, str):
        netlist.write_text(design)
    else:
        netlist.write_text(json.dumps(design))
    kit_path = tmp_path / "kit.spice"
    kit_path.write_text(kit)
    output = tmp_path / "gates.spice"
    status = gate_netlist.main([str(netlist), str(kit_path), str(output)])
    text = output.read_text() if output.exists() else None
    return status, text


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_known_netlist(tmp_path):
    status, text = run(tmp_path, small_design())
    assert status == 0
    assert body(text) == EXPECTED_BODY


def test_pin_order_follows_kit_in_either_json_order(tmp_path):
    design = small_design()
    cells = design["modules"]["sar_ctrl"]["cells"]
    cells["flop"]["connections"] = {"CLK": [2], "D": [5], "RESET_B": [40], "Q": [6]}
    cells["$inverter"]["connections"] = {"A": [4], "Y": [7]}
    status, text = run(tmp_path, design)
    assert status == 0
    assert body(text) == EXPECTED_BODY


def test_bus_bits_keep_their_index(tmp_path):
    design = small_design()
    design["modules"]["sar_ctrl"]["cells"]["$inverter"]["connections"]["Y"] = [20]
    status, text = run(tmp_path, design)
    assert status == 0
    assert "x1 pd VSS VSS VDD VDD d10 sky130_fd_sc_hd__inv_1" in body(text)


def test_routed_names_and_supply_only_cells(tmp_path):
    # as in the flow's routed netlist: escaped register names, buffer nets, a tap cell
    design = small_design()
    module = design["modules"]["sar_ctrl"]
    module["cells"]["\\ready$_DFF_PP0_"] = module["cells"].pop("flop")
    module["cells"]["tap_1"] = {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}}
    module["netnames"]["\\net35"] = {"hide_name": 0, "bits": [40]}
    del module["netnames"]["ready"]
    status, text = run(tmp_path, design)
    assert status == 0
    lines = body(text)
    assert "x4 clk comp net35 VSS VSS VDD VDD smp sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x5 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1" in lines


def test_missing_cell_fails(tmp_path, capsys):
    design = small_design()
    design["modules"]["sar_ctrl"]["cells"]["$gate"]["type"] = "sky130_fd_sc_hd__nand9_1"
    status, text = run(tmp_path, design)
    assert status == 1
    assert text is None
    assert "sky130_fd_sc_hd__nand9_1 is not in the kit" in capsys.readouterr().err


def test_unknown_pin_fails(tmp_path, capsys):
    design = small_design()
    connections = design["modules"]["sar_ctrl"]["cells"]["$inverter"]["connections"]
    connections["Z"] = connections.pop("Y")
    status, _ = run(tmp_path, design)
    assert status == 1
    assert "pin Z" in capsys.readouterr().err


def test_unconnected_input_fails(tmp_path, capsys):
    design = small_design()
    del design["modules"]["sar_ctrl"]["cells"]["$inverter"]["connections"]["A"]
    status, _ = run(tmp_path, design)
    assert status == 1
    assert "pin A" in capsys.readouterr().err


def test_wide_pin_fails(tmp_path, capsys):
    design = small_design()
    design["modules"]["sar_ctrl"]["cells"]["$inverter"]["connections"]["A"] = [4, 5]
    status, _ = run(tmp_path, design)
    assert status == 1
    assert "exactly one bit" in capsys.readouterr().err


def test_undefined_constant_fails(tmp_path, capsys):
    design = small_design()
    design["modules"]["sar_ctrl"]["cells"]["$gate"]["connections"]["B"] = ["x"]
    status, _ = run(tmp_path, design)
    assert status == 1
    assert "undefined" in capsys.readouterr().err


def test_port_mismatch_fails(tmp_path, capsys):
    design = small_design()
    ports = design["modules"]["sar_ctrl"]["ports"]
    ports["ready"] = ports.pop("done")
    status, _ = run(tmp_path, design)
    assert status == 1
    message = capsys.readouterr().err
    assert "'done'" in message and "'ready'" in message


@pytest.mark.parametrize(
    "garbled",
    [
        '{"modules": {"sar_ctrl": {"ports": {',
        "not json at all",
        '{"creator": "yosys"}',
        '{"modules": {"other": {}}}',
        '{"modules": {"sar_ctrl": {"ports": {}}}}',
    ],
)
def test_garbled_netlist_fails(tmp_path, capsys, garbled):
    status, text = run(tmp_path, garbled)
    assert status == 1
    assert text is None
    assert "gate_netlist: error:" in capsys.readouterr().err


def test_garbled_bit_fails(tmp_path, capsys):
    design = small_design()
    design["modules"]["sar_ctrl"]["cells"]["flop"]["connections"]["D"] = [{"bit": 5}]
    status, _ = run(tmp_path, design)
    assert status == 1
    assert "garbled" in capsys.readouterr().err


def test_empty_kit_fails(tmp_path, capsys):
    status, _ = run(tmp_path, small_design(), kit="* nothing here\n")
    assert status == 1
    assert "no .subckt" in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    status = gate_netlist.main([str(tmp_path / "none.json"), str(tmp_path / "none.spice"),
                                str(tmp_path / "out.spice")])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
