"""Long records of the readout made from the model."""
import numpy as np

from . import filter as sc_filter
from . import noise


def resolution_af(parasitic, reset_variance, amplify_variance, c_node_other, c_feedback,
                  c_reference, c_base, filter_variance, gain_v_per_f, reference_parasitic,
                  update_rate, band):
    """Input-referred noise in band against the pin parasitic, in aF rms.

    The phase-1 noise frozen on the input node is taken as kT/C-like, so its
    variance falls as 1/C_total, and the phase-2 output noise rises with the
    noise gain 1/beta. Both are scaled from .noise at reference_parasitic.
    """
    parasitic = np.asarray(parasitic, dtype=float)
    fixed = c_feedback + c_reference + c_base + c_node_other
    total = fixed + parasitic
    reference_total = fixed + reference_parasitic
    reset = reset_variance * reference_total / total
    amplify = amplify_variance * total / reference_total
    sample = noise.frontend_sample_variance(reset, amplify, total, c_feedback)
    in_band = (sample + filter_variance) * noise.in_band_fraction(update_rate, band)
    return np.sqrt(in_band) / gain_v_per_f * 1e18


def mirror_record(duration, f_sample, tilt_amplitude, tilt_frequency, gain_v_per_f, sample_noise_v,
                  chop_ripple_v, seed=1):
    """FEOUT samples of a mirror in sinusoidal tilt, with sampled noise and chop ripple."""
    count = int(round(duration * f_sample))
    time = np.arange(count) / f_sample
    rng = np.random.default_rng(seed)
    capacitance = tilt_amplitude * np.sin(2 * np.pi * tilt_frequency * time)

    # chip-side offset changes sign with the chop state, four samples each
    chop_sign = np.where((np.arange(count) // 4) % 2 == 0, 1.0, -1.0)
    output = gain_v_per_f * capacitance + chop_ripple_v * chop_sign
    output += rng.normal(0.0, sample_noise_v, count)
    return time, output


def filtered_record(feout, c_input, c_damp, c_integrate):
    """Filter output: one front-end sample in four, the last of each chop state."""
    taken = np.asarray(feout, dtype=float)[3::4]
    return sc_filter.run(c_input, c_damp, c_integrate, taken)


def spectrum_db(signal, f_sample):
    """One-sided amplitude spectrum with a Hann window, in dB of V, against Hz."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 16:
        raise ValueError("a spectrum needs 16 or more samples")
    window = np.hanning(signal.size)
    amplitude = 2 * np.abs(np.fft.rfft((signal - signal.mean()) * window)) / window.sum()
    frequency = np.fft.rfftfreq(signal.size, 1 / f_sample)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-15))
