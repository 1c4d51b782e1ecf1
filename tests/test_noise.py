"""Tests of the noise folding."""
import math

import numpy as np
import pytest

from rancap_model import noise


def test_flat_density_integrates_to_area():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 4e-18)
    assert noise.integrate_density(frequency, density, 0) == pytest.approx(4e-12)
    assert noise.integrate_density(frequency, density, 5e5) == pytest.approx(2e-12)


def test_single_pole_gives_ktc():
    # kT/C through R: density 4kTR / (1 + (w R C)^2) integrates to kT/C
    kt, r, c = 4.14e-21, 1e3, 1e-12
    frequency = np.logspace(0, 13, 20001)
    density = 4 * kt * r / (1 + (2 * math.pi * frequency * r * c) ** 2)
    assert noise.integrate_density(frequency, density, 0) == pytest.approx(kt / c, rel=1e-3)


def test_noise_gain_scales_reset_noise():
    assert noise.frontend_sample_variance(1e-10, 0, 13e-12, 1e-12) == pytest.approx(169e-10)
    assert noise.frontend_sample_variance(0, 2e-9, 13e-12, 1e-12) == pytest.approx(2e-9)


def test_filter_ktc_at_room_temperature():
    kt = noise.BOLTZMANN * 300.15
    assert noise.filter_ktc_variance(0.25e-12, 0.25e-12, 27) == pytest.approx(8 * kt / 0.25e-12)


def test_band_fraction_and_referral():
    assert noise.in_band_fraction(125e3, 200) == pytest.approx(200 / 62.5e3)
    assert noise.input_referred_af(9e-12, 3.0) == pytest.approx(1.0)


@pytest.mark.parametrize("frequency, density", [
    ([1, 2], [1e-18]),
    ([2, 1], [1e-18, 1e-18]),
    ([1, 2], [float("nan"), 1e-18]),
    ([1, 2], [-1e-18, 1e-18]),
])
def test_garbled_density_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate_density(frequency, density, 0)


def test_band_beyond_nyquist_fails():
    with pytest.raises(ValueError):
        noise.in_band_fraction(125e3, 70e3)
