"""Output filter and long records of the model."""
import numpy as np
import pytest

from rancap_model import filter as sc_filter
from rancap_model import records

C1 = 0.25e-12
C3 = 99.5 * C1
F_UPDATE = 125e3


def test_unity_dc_gain_and_200_hz_corner():
    print("checking the filter at DC and at its corner")
    assert abs(sc_filter.response(C1, C1, C3, F_UPDATE, [0.0])[0]) == pytest.approx(1.0, rel=1e-9)
    assert sc_filter.corner_hz(C1, C1, C3, F_UPDATE) == pytest.approx(200, rel=0.01)


def test_step_reaches_one_time_constant():
    steps = sc_filter.run(C1, C1, C3, np.ones(100))
    assert steps[0] == 0.0
    assert steps[-1] == pytest.approx(1 - (1 - 1 / 99.5) ** 99, rel=1e-9)


def test_damping_above_integration_fails():
    with pytest.raises(ValueError):
        sc_filter.coefficients(C1, C3 * 2, C3)


def test_chop_ripple_lands_at_the_chop_rate():
    print("finding the chop ripple in a model record")
    _, feout = records.mirror_record(0.02, 500e3, 0.0, 37.0, 3e12, 0.0, 1e-3)
    frequency, level = records.spectrum_db(feout, 500e3)
    assert frequency[np.argmax(level)] == pytest.approx(62.5e3, rel=0.01)


def test_tilt_lands_at_its_frequency():
    _, feout = records.mirror_record(1.0, 500e3, 200e-15, 37.0, 3e12, 1e-4, 0.0)
    frequency, level = records.spectrum_db(feout, 500e3)
    assert frequency[np.argmax(level)] == pytest.approx(37.0, abs=2.0)
    assert np.max(level) == pytest.approx(20 * np.log10(0.6), abs=0.5)


def test_resolution_rises_with_parasitic():
    noise_af = records.resolution_af(np.array([0.0, 10e-12, 20e-12]), 1e-9, 1e-8, 1e-12, 1e-12, 1e-12,
                                     1e-12, 1e-8, 3e12, 10e-12, 125e3, 200.0)
    assert noise_af[0] < noise_af[1] < noise_af[2]


def test_folded_noise_at_the_reference_matches_the_curve():
    print("folding .noise at one parasitic")
    args = (1e-9, 1e-8, 1e-12, 1e-12, 1e-12, 1e-12, 1e-8, 3e12)
    curve = records.resolution_af(np.array([10e-12]), *args, 10e-12, 125e3, 200.0)
    total = 4e-12 + 10e-12
    point = records.folded_af(1e-9, 1e-8, total, 1e-12, 1e-8, 3e12, 125e3, 200.0)
    assert point == pytest.approx(curve[0], rel=1e-12)


def test_chop_step_needs_three_states():
    with pytest.raises(ValueError):
        records.chop_step([0.0, 1.0])


def test_half_rate_line_keeps_its_amplitude():
    print("reading a line at half the sample rate")
    alternating = np.where(np.arange(4096) % 2 == 0, 1e-3, -1e-3)
    frequency, level = records.spectrum_db(alternating, 125e3)
    assert frequency[-1] == pytest.approx(62.5e3)
    assert level[-1] == pytest.approx(-60.0, abs=0.1)


def test_short_spectrum_fails():
    with pytest.raises(ValueError):
        records.spectrum_db(np.zeros(4), 1.0)
