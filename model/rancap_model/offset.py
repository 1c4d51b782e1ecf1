"""Residual offset of the chopper spikes."""
import math


def spike_area(spike, tau, window):
    """Area of one decaying spike, spike * exp(-t / tau), over 0 to window."""
    if tau <= 0 or window <= 0:
        raise ValueError("tau and window must be positive")
    return spike * tau * (1 - math.exp(-window / tau))


def residual_offset_continuous(spike, tau, f_chop):
    """Menolfi and Huang's residual offset of a continuous-time chopper: 2 f_chop tau V_spike.

    A spike of alternating sign follows each chop edge and the output chopper
    turns it into one sign, so its area counts twice per chop period. The
    half-period truncation of the decay is kept.
    """
    return 2 * f_chop * spike_area(spike, tau, 1 / (2 * f_chop))


def absorbed_residue(spike, tau_autozero, hold_time):
    """What is left of a spike after the autozero loop has held the node for hold_time."""
    if tau_autozero <= 0 or hold_time < 0:
        raise ValueError("tau must be positive and the hold time not negative")
    return spike * math.exp(-hold_time / tau_autozero)


def residual_offset_sampled(residue, f_chop, f_sample):
    """Mean demodulated offset when each chop edge leaves residue on the next sample only.

    This is the sampled counterpart of 2 f_chop tau V_spike, with the spike area
    replaced by one sample period times the residue: 2 f_chop T_s residue.
    """
    if f_sample <= 2 * f_chop:
        raise ValueError("the sample rate must exceed twice the chop rate")
    return 2 * f_chop / f_sample * residue


def autozero_time_constant(r_switch, c_node, transconductance):
    """Settling time constant of the input node held by the autozero loop.

    The OTA follower (c_node / gm) and the autozero gate into the node
    (r_switch c_node) are taken in series.
    """
    if r_switch < 0 or c_node <= 0 or transconductance <= 0:
        raise ValueError("switch resistance, node capacitance and gm must be positive")
    return r_switch * c_node + c_node / transconductance
