"""INL of a transfer."""
import numpy as np
import pytest

from rancap_model import linearity

LEVELS = np.array([-250e-15, -125e-15, 0.0, 125e-15, 250e-15])


def bowed_line(bow):
    x = LEVELS / LEVELS[-1]
    return 3e12 * LEVELS + 0.01 + bow * (1 - x**2)


def test_end_point_inl_recovers_the_bow():
    print("recovering a 1.5 mV bow from five levels")
    assert linearity.inl_end_point(LEVELS, bowed_line(1.5e-3), 0.75) == pytest.approx(0.2, rel=1e-9)


def test_best_fit_inl_halves_the_bow_on_five_levels():
    assert linearity.inl_best_fit(LEVELS, bowed_line(1.5e-3), 0.75) == pytest.approx(0.1, rel=1e-9)


def test_straight_line_has_no_inl():
    assert linearity.inl_end_point(LEVELS, bowed_line(0.0), 0.75) == pytest.approx(0.0, abs=1e-9)


def test_bow_sign_does_not_matter():
    assert linearity.inl_end_point(LEVELS, bowed_line(-1.5e-3), 0.75) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("outputs", [
    np.array([0.0, 0.1, np.nan, 0.3, 0.4]),
    np.array([0.0, 0.1, 0.2, 0.3]),
])
def test_garbled_outputs_fail(outputs):
    with pytest.raises(ValueError):
        linearity.inl_end_point(LEVELS, outputs, 0.75)


def test_falling_inputs_fail():
    with pytest.raises(ValueError):
        linearity.inl_best_fit(LEVELS[::-1], bowed_line(0.0), 0.75)
