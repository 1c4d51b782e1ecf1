"""Long records of the readout made from the model."""
import numpy as np

from . import filter as sc_filter
from . import noise


def folded_af(reset_variance, amplify_variance, c_total, c_feedback, filter_variance, gain_v_per_f,
              update_rate, band):
    """Input-referred noise in band from the phase noise at one parasitic, in aF rms."""
    sample = noise.frontend_sample_variance(reset_variance, amplify_variance, c_total, c_feedback)
    in_band = (sample + filter_variance) * noise.in_band_fraction(update_rate, band)
    return np.sqrt(in_band) / gain_v_per_f * 1e18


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
    return folded_af(reset, amplify, total, c_feedback, filter_variance, gain_v_per_f, update_rate, band)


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


def filtered_record(feout, c_input, c_damp, c_integrate, branch_step_v=0.0):
    """OUT for each chop state, one filter update each.

    The branch pair of each state holds the last front-end sample of that
    state and dumps it in the first phase 2 of the next, so OUT lags by one
    update. The mismatch of the two pairs adds a step that alternates with
    the state.
    """
    taken = np.asarray(feout, dtype=float)[3::4]
    state_sign = np.where(np.arange(taken.size) % 2 == 0, 1.0, -1.0)
    taken = taken + state_sign * branch_step_v / 2
    return sc_filter.run(c_input, c_damp, c_integrate, taken)


def chop_step(out):
    """Mean step of OUT between chop states, each state against its two neighbours."""
    out = np.asarray(out, dtype=float)
    if out.size < 3:
        raise ValueError("a chop step needs three or more states")
    step = out[1:-1] - (out[:-2] + out[2:]) / 2
    sign = np.where(np.arange(1, out.size - 1) % 2 == 0, 1.0, -1.0)
    return float(np.mean(sign * step))


def spectrum_db(signal, f_sample):
    """One-sided amplitude spectrum with a Hann window, in dB of V, against Hz."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 16:
        raise ValueError("a spectrum needs 16 or more samples")
    window = np.hanning(signal.size)
    amplitude = 2 * np.abs(np.fft.rfft((signal - signal.mean()) * window)) / window.sum()

    # the DC and half-rate bins have no mirror to fold in
    amplitude[0] /= 2
    if signal.size % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.fft.rfftfreq(signal.size, 1 / f_sample)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-15))
