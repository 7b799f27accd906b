"""Gate-level SPICE conversion tests."""

import json

import pytest

from diewake.gatelevel import NetlistError, convert, main, read_subcircuit_pins

LIBRARY = """* cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A
+ B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "a": {"direction": "input", "bits": [2]},
        "bus": {"direction": "output", "bits": [3, 4]},
    }
    return {"modules": {"top": {"attributes": {"top": 1}, "ports": ports, "cells": cells,
                                "netnames": {"inner": {"hide_name": 0, "bits": [5]}}}}}


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return read_subcircuit_pins(path)


def test_library_pins_keep_their_order_across_continuations(library):
    assert library["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert library["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]


def test_cells_follow_the_library_pin_order(library):
    cells = {
        "u1": {"type": "sg13g2_nand2_1", "connections": {"B": [2], "A": [5], "Y": [3]}},
        "u2": {"type": "sg13g2_inv_1", "connections": {"Y": [4], "A": ["1"]}},
        "u3": {"type": "sg13g2_inv_1", "connections": {"Y": [5], "A": ["0"]}},
    }
    text = convert(netlist(cells), library)
    lines = text.splitlines()
    assert lines[1] == ".subckt top a bus0 bus1 vddd vss"
    assert "xu1 bus0 n_inner a vddd vss sg13g2_nand2_1" in lines
    assert "xu2 bus1 vddd vddd vss sg13g2_inv_1" in lines
    assert "xu3 n_inner vss vddd vss sg13g2_inv_1" in lines
    assert lines[-1] == ".ends top"


def test_an_unused_output_gets_a_net_of_its_own(library):
    cells = {
        "r1": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [5], "RESET_B": [2]}},
        "r2": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [5], "RESET_B": [2]}},
    }
    text = convert(netlist(cells), library)
    assert "xr1 unconnected_1 a n_inner a vddd vss sg13g2_dfrbpq_1" in text
    assert "xr2 unconnected_2 a n_inner a vddd vss sg13g2_dfrbpq_1" in text


def test_an_unknown_cell_or_pin_fails(library):
    with pytest.raises(NetlistError, match="lacks"):
        convert(netlist({"u1": {"type": "sg13g2_buf_1", "connections": {"A": [2], "X": [3]}}}), library)
    with pytest.raises(NetlistError, match="pins \\['Z'\\]"):
        convert(netlist({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Z": [3]}}}), library)


def test_ports_on_one_net_or_a_constant_fail(library):
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}
    shared = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "output", "bits": [2]}}
    with pytest.raises(NetlistError, match="share one net"):
        convert(netlist(cells, shared), library)
    tied = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "output", "bits": ["0"]}}
    with pytest.raises(NetlistError, match="tied"):
        convert(netlist(cells, tied), library)
    undefined = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["x"], "Y": [3]}}}
    with pytest.raises(NetlistError, match="tied to 'x'"):
        convert(netlist(undefined), library)


def test_an_empty_netlist_fails(library):
    with pytest.raises(NetlistError, match="no module"):
        convert({}, library)
    with pytest.raises(NetlistError, match="no cell"):
        convert(netlist({}), library)


def test_missing_or_garbled_files_fail(tmp_path, capsys):
    library_path = tmp_path / "cells.spice"
    library_path.write_text(LIBRARY)
    netlist_path = tmp_path / "top.json"
    output = tmp_path / "top.spice"
    assert main([str(netlist_path), str(library_path), str(output)]) == 1
    assert "cannot read" in capsys.readouterr().err
    netlist_path.write_text("{garbled")
    assert main([str(netlist_path), str(library_path), str(output)]) == 1
    assert "not JSON" in capsys.readouterr().err
    netlist_path.write_text(json.dumps(netlist({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}})))
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert main([str(netlist_path), str(tmp_path / "empty.spice"), str(output)]) == 1
    assert "no subcircuit" in capsys.readouterr().err
    assert main([str(netlist_path), str(library_path), str(output)]) == 0
    assert output.read_text().startswith("* top, gate level")
