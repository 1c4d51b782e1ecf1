"""Capacitances read by port from the front-end cells."""
import shutil

import pytest

import spice_run
from rancap_model import figures

FE_CAPS_PORTS = " ".join(spice_run.CELL_PORTS["fe_caps"])
CMFB_SC_PORTS = " ".join(spice_run.CELL_PORTS["cmfb_sc"])

# stand-in cells of ideal capacitors with known values
# Each side differs, each trim group K holds K + 1 fF, and the strays to vss
# stand for the wiring that Magic extracts.
STAND_IN = f"""* fe_caps, extracted by the project
.subckt fe_caps {FE_CAPS_PORTS}
cap xp fbp 1.0p
can xn fbn 1.1p
crp xp rbot 0.9p
crn xn rbot 0.95p
cwp xp vss 20f
cwn xn vss 30f
cpin inp vss 5f
cnin inn vss 7f
ccross xp inp 2f
""" + "".join(f"ctp{bit} inp tp{bit} {bit + 1}f\nctn{bit} inn tn{bit} {2 * (bit + 1)}f\n" for bit in range(7)) + f"""\
.ends fe_caps

.subckt cmfb_sc {CMFB_SC_PORTS}
csp sp vcmc 0.5p
csn sn vcmc 0.5p
rsp sp vss 1g
.ends cmfb_sc

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {{w * l * 1.5e-3}}
.ends cap_cmim
"""

LOG = """c_a_p = 1.0e-12
c_r_p = 0.9e-12
c_xp = 1.92e-12
c_a_n = 1.1e-12
c_r_n = 0.95e-12
c_xn = 2.08e-12
c_pin_p = 40e-15
c_pin_n = 70e-15
c_sense = 0.5e-12
c_filter_1 = 0.25e-12
c_filter_3_unit = 6.2e-12
""" + "".join(f"c_trim_p_{bit} = {bit + 1}e-15\nc_trim_n_{bit} = {2 * (bit + 1)}e-15\n" for bit in range(7))


def test_parts_of_each_node_and_pin():
    print("splitting known totals into C_A, C_R and the cell's stray")
    caps = spice_run.cell_capacitances(LOG, 4)
    assert caps["c_node_cell_p"] == pytest.approx(20e-15)
    assert caps["c_node_cell_n"] == pytest.approx(30e-15)
    assert caps["c_pin_cell_p"] == pytest.approx(40e-15)
    assert caps["trim_n"] == pytest.approx([2e-15 * (bit + 1) for bit in range(7)])
    assert caps["c_filter_3"] == pytest.approx(24.8e-12)


def test_missing_trim_group_fails():
    log = LOG.replace("c_trim_n_6 = 14e-15\n", "")
    with pytest.raises(figures.FigureError, match="c_trim_n_6"):
        spice_run.cell_capacitances(log, 4)


def test_garbled_figure_fails():
    with pytest.raises(figures.FigureError, match="not a number"):
        spice_run.cell_capacitances(LOG + "c_a_p = 1.0.0e-12\n", 4)


def test_negative_capacitance_fails():
    print("a port current of the wrong sign")
    with pytest.raises(spice_run.BenchError, match="c_r_n"):
        spice_run.cell_capacitances(LOG + "c_r_n = -0.95e-12\n", 4)


def test_parts_above_their_total_fail():
    with pytest.raises(spice_run.BenchError, match="exceed"):
        spice_run.cell_capacitances(LOG + "c_xp = 1.5e-12\n", 4)
    with pytest.raises(spice_run.BenchError, match="exceed"):
        spice_run.cell_capacitances(LOG + "c_pin_n = 30e-15\n", 4)


def test_sizes_come_from_the_filter_and_the_ports_from_the_cells(tmp_path):
    print("reading the filter sizes and the input-node wire")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN)
    params, c3_units, c_wire = spice_run.circuit_sizes(netlist)
    assert params == {"w_c1": "12.86u", "l_c1": "12.86u", "w_c3": "64.33u", "l_c3": "64.33u"}
    assert c3_units == 4
    assert c_wire == pytest.approx(15e-15)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN.replace(".subckt cmfb_sc", ".subckt cmfb_other"))
    with pytest.raises(spice_run.BenchError, match="no subcircuit cmfb_sc"):
        spice_run.circuit_sizes(netlist)


def test_reordered_ports_fail(tmp_path):
    print("an extracted cell whose ports come in another order")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN.replace(".subckt fe_caps xp xn fbp fbn", ".subckt fe_caps xp xn fbn fbp"))
    with pytest.raises(spice_run.BenchError, match="the decks expect"):
        spice_run.circuit_sizes(netlist)


def test_origin_of_each_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN)
    assert spice_run.cell_origin(netlist, "fe_caps") == "extracted"
    assert spice_run.cell_origin(netlist, "cmfb_sc") == "schematic"


def test_deck_reads_stand_in_cells(tmp_path, monkeypatch):
    print("running model_capacitors.sp on stand-in cells of known capacitors")
    assert shutil.which("ngspice"), "ngspice is needed for the capacitor deck"
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n.param vex=3.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    params = {"w_c1": "10u", "l_c1": "10u", "w_c3": "20u", "l_c3": "20u"}
    caps = spice_run.capacitors(tmp_path, params, 4, {})
    assert caps["c_a_p"] == pytest.approx(1.0e-12, rel=1e-4)
    assert caps["c_a_n"] == pytest.approx(1.1e-12, rel=1e-4)
    assert caps["c_r_p"] == pytest.approx(0.9e-12, rel=1e-4)
    assert caps["c_r_n"] == pytest.approx(0.95e-12, rel=1e-4)
    assert caps["c_node_cell_p"] == pytest.approx(22e-15, rel=1e-3)
    assert caps["c_node_cell_n"] == pytest.approx(30e-15, rel=1e-3)
    assert caps["c_pin_cell_p"] == pytest.approx(35e-15, rel=1e-3)
    assert caps["c_pin_cell_n"] == pytest.approx(63e-15, rel=1e-3)
    assert caps["trim_p"] == pytest.approx([1e-15 * (bit + 1) for bit in range(7)], rel=1e-3)
    assert caps["trim_n"] == pytest.approx([2e-15 * (bit + 1) for bit in range(7)], rel=1e-3)
    assert caps["c_sense"] == pytest.approx(0.5e-12, rel=1e-4)
    assert caps["c_filter_1"] == pytest.approx(150e-15, rel=1e-4)
    assert caps["c_filter_3"] == pytest.approx(4 * 600e-15, rel=1e-4)
