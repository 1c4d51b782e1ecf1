"""Sampled noise of the front end and filter."""
import math

import numpy as np

BOLTZMANN = 1.380649e-23


def integrate_density(frequency, density, f_low):
    """Integrate a one-sided density in V^2/Hz from f_low up, giving V^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and non-negative")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    keep = frequency >= f_low
    if keep.sum() < 2:
        raise ValueError(f"fewer than two points above {f_low} Hz")
    return float(np.trapezoid(density[keep], frequency[keep]))


def frontend_sample_variance(reset_variance, amplify_variance, c_input, c_feedback):
    """Differential output variance of one front-end sample.

    The noise frozen on the input node at the end of phase 1 reaches the
    output with the noise gain c_input / c_feedback; the phase-2 output
    noise adds to it.
    """
    noise_gain = c_input / c_feedback
    return noise_gain**2 * reset_variance + amplify_variance


def filter_ktc_variance(c_sample, c_damp, temperature_c):
    """Differential kT/C variance per filter update, referred to its input.

    Each side samples and dumps one input and one damping capacitor, and
    every switching event leaves kT/C.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    per_side = 2 * kt / c_sample + 2 * kt / c_damp
    return 2 * per_side


def in_band_fraction(update_rate, band):
    """Share of white sampled noise that falls in 0 to band."""
    if band <= 0 or band > update_rate / 2:
        raise ValueError("band must lie between 0 and half the update rate")
    return band / (update_rate / 2)


def input_referred_af(output_variance, gain_v_per_pf):
    """Capacitance noise in aF rms for an output variance in V^2."""
    if output_variance < 0 or gain_v_per_pf <= 0:
        raise ValueError("variance must be non-negative and gain positive")
    return math.sqrt(output_variance) / gain_v_per_pf * 1e6
