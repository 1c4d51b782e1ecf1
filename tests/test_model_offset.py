"""Chopper-spike residual offset."""
import math

import numpy as np
import pytest

from rancap_model import offset

F_CHOP = 62.5e3
F_SAMPLE = 500e3


def fourier_offset(spike, tau, f_chop, harmonics):
    """DC of the demodulated spike train, summed over its odd harmonics."""
    period = 1 / f_chop
    total = 0.0
    for n in range(1, harmonics + 1, 2):
        omega = 2 * math.pi * n / period
        # one spike per half period with alternating sign keeps odd harmonics only
        half = period / 2
        integral = spike * (1 - math.exp(-half / tau) * complex(math.cos(omega * half), -math.sin(omega * half))) \
            / (1 / tau + 1j * omega)
        train = 2 / period * integral
        square = 2 / (1j * math.pi * n)
        total += 2 * (train * square.conjugate()).real
    return total


def test_closed_form_matches_fourier_sum():
    print("checking 2 f_chop tau V_spike against 20001 harmonics")
    for tau in (50e-9, 400e-9, 2e-6):
        closed = offset.residual_offset_continuous(1e-3, tau, F_CHOP)
        summed = fourier_offset(1e-3, tau, F_CHOP, 20001)
        assert summed == pytest.approx(closed, rel=2e-3)


def test_closed_form_is_two_f_tau_v_for_short_spikes():
    value = offset.residual_offset_continuous(2e-3, 100e-9, F_CHOP)
    assert value == pytest.approx(2 * F_CHOP * 100e-9 * 2e-3, rel=1e-6)


def test_sampled_offset_matches_time_domain_sum():
    print("checking the sampled offset against a demodulated sample train")
    residue = 3e-6
    samples = 8 * 1000
    chop = np.where((np.arange(samples) // 4) % 2 == 0, 1.0, -1.0)

    # the sample after each chop edge carries residue with the new chop sign
    edges = np.zeros(samples)
    edges[::4] = residue * chop[::4]
    demodulated = np.mean(edges * chop)
    assert offset.residual_offset_sampled(residue, F_CHOP, F_SAMPLE) == pytest.approx(demodulated, rel=1e-9)


def test_autozero_absorbs_the_spike():
    left = offset.absorbed_residue(1e-15, 90e-9, 965e-9)
    assert left == pytest.approx(1e-15 * math.exp(-965 / 90), rel=1e-9)
    assert left < 1e-19


def test_time_constant_adds_switch_and_follower():
    assert offset.autozero_time_constant(5e3, 13e-12, 1e-3) == pytest.approx(5e3 * 13e-12 + 13e-9)


@pytest.mark.parametrize("arguments", [(1e-3, 0, 1e-6), (1e-3, 1e-9, 0)])
def test_bad_spike_inputs_fail(arguments):
    with pytest.raises(ValueError):
        offset.spike_area(*arguments)


def test_sample_rate_below_twice_chop_fails():
    with pytest.raises(ValueError):
        offset.residual_offset_sampled(1e-6, 100e3, 150e3)
