"""Tests of the gate netlist conversion."""
import json

import pytest

import netlist_spice

CELLS = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
"""


def write_design(tmp_path, cells):
    design = {"modules": {"sequencer": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "cells": cells}}}
    (tmp_path / "design.json").write_text(json.dumps(design))
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path / "design.json", tmp_path / "cells.spice"


def test_pins_follow_the_spice_order(tmp_path):
    design, cells = write_design(tmp_path, {
        "u1": {"type": "sg13g2_and2_1", "connections": {"B": [3], "A": [2], "X": [5]}},
        "u2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}})
    text = netlist_spice.convert(design, cells, "sequencer", "dvdd", "vss")
    assert "x0 n5 a b dvdd vss sg13g2_and2_1" in text
    assert "x1 y n5 dvdd vss sg13g2_inv_1" in text
    assert ".subckt sequencer_logic a b y dvdd vss" in text


def test_unknown_cell_fails(tmp_path):
    design, cells = write_design(tmp_path, {
        "u1": {"type": "sg13g2_nand9_1", "connections": {"A": [2], "Y": [4]}}})
    with pytest.raises(ValueError):
        netlist_spice.convert(design, cells, "sequencer", "dvdd", "vss")


def test_open_pin_and_constant_fail(tmp_path):
    design, cells = write_design(tmp_path, {
        "u1": {"type": "sg13g2_and2_1", "connections": {"A": [2], "X": [4]}}})
    with pytest.raises(ValueError):
        netlist_spice.convert(design, cells, "sequencer", "dvdd", "vss")
    design, cells = write_design(tmp_path, {
        "u1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [4]}}})
    with pytest.raises(ValueError):
        netlist_spice.convert(design, cells, "sequencer", "dvdd", "vss")


def test_shared_output_gets_a_buffer(tmp_path):
    design, cells = write_design(tmp_path, {
        "u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}}})
    data = json.loads(design.read_text())
    data["modules"]["sequencer"]["ports"]["z"] = {"direction": "output", "bits": [4]}
    design.write_text(json.dumps(data))
    text = netlist_spice.convert(design, cells, "sequencer", "dvdd", "vss")
    assert "xalias0 z y dvdd vss sg13g2_buf_1" in text
