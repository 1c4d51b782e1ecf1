"""Damped switched-capacitor integrator of the output filter."""
import numpy as np


def coefficients(c_input, c_damp, c_integrate):
    """y[n+1] = (1 - c_damp / c_integrate) y[n] + (c_input / c_integrate) x[n]."""
    if min(c_input, c_damp, c_integrate) <= 0 or c_damp >= c_integrate:
        raise ValueError("capacitors must be positive with C2 below C3")
    return 1 - c_damp / c_integrate, c_input / c_integrate


def response(c_input, c_damp, c_integrate, f_update, frequency):
    """Complex response at each frequency in Hz, with one update of delay."""
    pole, weight = coefficients(c_input, c_damp, c_integrate)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_update)
    return weight / (z - pole)


def corner_hz(c_input, c_damp, c_integrate, f_update):
    """-3 dB frequency, solved on the exact response."""
    pole, _ = coefficients(c_input, c_damp, c_integrate)
    cosine = 1 - (1 - pole) ** 2 / (2 * pole)
    return f_update * np.arccos(cosine) / (2 * np.pi)


def run(c_input, c_damp, c_integrate, samples, start=0.0):
    """Filter output for each input sample, from start."""
    pole, weight = coefficients(c_input, c_damp, c_integrate)
    samples = np.asarray(samples, dtype=float)
    output = np.empty_like(samples)
    state = start
    for index, sample in enumerate(samples):
        output[index] = state
        state = pole * state + weight * sample
    return output
