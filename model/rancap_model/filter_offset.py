"""Offset and chop ripple of the autozeroed filter."""
import math

from . import filter as sc_filter


def offset_to_out(gain, c_input, c_damp):
    """Share of the filter OTA's offset that OUT keeps after the phase-1 autozero.

    The autozero leaves v_os / (1 + A) on the summing nodes in both chop
    states, and every dump moves C_in and C_d against it, so at rest
    C_d y = C_in x + (C_in + C_d) v_r.
    """
    if gain <= 0 or c_input <= 0 or c_damp <= 0:
        raise ValueError("gain and capacitors must be positive")
    return (1 + c_input / c_damp) / (1 + gain)


def branch_step(v_common, matching):
    """One-sigma step between chop states at the filter input, from its branch pairs.

    One pair of input capacitors dumps the state-A sample and the other the
    state-B sample, each sampled against VMID, so their mismatch turns the
    FEOUT common mode into a differential step of 2 sigma_C v_cm, with sigma_C
    the relative mismatch of one capacitor.
    """
    if matching < 0:
        raise ValueError("the matching must not be negative")
    return 2 * matching * abs(v_common)


def chop_transfer(c_input, c_damp, c_integrate):
    """Share of an input step between chop states that OUT shows as its own step.

    The input alternates at half the update rate, where the response is
    (C_in / C_3) / (2 - C_d / C_3).
    """
    pole, weight = sc_filter.coefficients(c_input, c_damp, c_integrate)
    return weight / (1 + pole)


def out_ripple(frontend_step, filter_step, c_input, c_damp, c_integrate):
    """One-sigma step of OUT between chop states, both input steps taken as independent."""
    combined = math.hypot(frontend_step, filter_step)
    return chop_transfer(c_input, c_damp, c_integrate) * combined
