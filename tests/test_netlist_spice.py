# ==============================================================================
# test_netlist_spice.py -- Yosys JSON to SPICE on small netlists
# ==============================================================================

import pytest

from scripts.netlist_spice import convert

CELLS = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def netlist(cells):
    return {"modules": {"top": {
        "ports": {
            "a": {"direction": "input", "bits": [2, 3]},
            "y": {"direction": "output", "bits": [4]},
        },
        "netnames": {"mid": {"bits": [5], "hide_name": 0}},
        "cells": cells,
    }}}


def test_pins_follow_the_kit_order_and_buses_are_split():
    text = convert(netlist({
        "u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [4]}},
    }), "top", CELLS)
    lines = text.splitlines()
    assert lines[0] == ".subckt top a1 a0 y vdd vss"
    assert lines[1] == "x0 a0 a1 vss vss vdd vdd mid sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "x1 mid vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        convert(netlist({"u1": {"type": "sky130_fd_sc_hd__xor9_1", "connections": {}}}), "top", CELLS)


def test_open_pin_fails():
    with pytest.raises(ValueError):
        convert(netlist({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2]}}}), "top", CELLS)


def test_constant_on_a_pin_fails():
    with pytest.raises(ValueError):
        convert(netlist({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["1"], "Y": [4]}}}),
                "top", CELLS)


def test_missing_module_fails():
    with pytest.raises(ValueError):
        convert(netlist({}), "other", CELLS)
