"""Figures read from bench logs."""
import pytest

from rancap_model import figures

LOG = """Circuit: rancap MIM capacitors
c_a_p = 1.00025e-12
c_r_p = 1.00025e-12
exc_step = 1.49868
"""


def test_reads_figures_in_their_units():
    print("reading three figures")
    values = figures.read_figures(LOG, {"c_a_p": "F", "c_r_p": "F", "exc_step": "V"})
    assert values["c_a_p"] == pytest.approx(1.00025e-12)
    assert values["exc_step"] == pytest.approx(1.49868)


def test_missing_figure_fails():
    with pytest.raises(figures.FigureError, match="has no figure c_a_n"):
        figures.read_figure(LOG, "c_a_n", "F")


def test_nan_fails():
    with pytest.raises(figures.FigureError, match="nan"):
        figures.read_figure(LOG + "c_a_n = nan\n", "c_a_n", "F")


def test_wrong_unit_fails():
    print("a capacitance printed in fF where F is expected")
    with pytest.raises(figures.FigureError, match="printed in F"):
        figures.read_figure(LOG + "c_a_n = 1000.25\n", "c_a_n", "F")


def test_garbled_number_fails():
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.read_figure(LOG + "c_a_n = 1.0.3e-12\n", "c_a_n", "F")


def test_unknown_unit_fails():
    with pytest.raises(figures.FigureError, match="unknown unit"):
        figures.read_figure(LOG, "c_a_p", "farad")


def test_last_value_of_a_name_counts():
    assert figures.read_figure(LOG + "exc_step = 1.5\n", "exc_step", "V") == 1.5
