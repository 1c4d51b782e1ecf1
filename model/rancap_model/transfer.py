"""Charge transfer of the chopped front end."""
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Amplifier:
    """Static transfer of the OTA: input error against differential output, both in V."""
    output: np.ndarray
    error: np.ndarray
    gain_small_signal: float

    def __post_init__(self):
        self.output = np.asarray(self.output, dtype=float)
        self.error = np.asarray(self.error, dtype=float)
        if self.output.shape != self.error.shape or self.output.size < 3:
            raise ValueError("the OTA transfer needs three or more points of output and error")
        if np.any(np.diff(self.output) <= 0):
            raise ValueError("the OTA transfer must have a rising output")
        if not np.all(np.isfinite(self.error)) or self.gain_small_signal <= 1:
            raise ValueError("the OTA transfer must be finite with a gain above 1")

    def gain(self, output):
        """Secant gain from the autozero point (zero output) to this output."""
        if abs(output) < 1e-3 or not self.output[0] <= output <= self.output[-1]:
            return self.gain_small_signal
        zero = np.interp(0.0, self.output, self.error)
        step = np.interp(output, self.output, self.error) - zero
        if step == 0:
            return self.gain_small_signal
        return abs(output / step)


@dataclass
class FrontEnd:
    """Parameters of the front end at one corner, in F and V."""
    c_feedback_p: float
    c_feedback_n: float
    c_reference_p: float
    c_reference_n: float
    c_base: float
    c_pin: float
    c_node_other: float
    v_excitation: float
    v_reference: float
    amplifier: Amplifier
    c_coupling: float = 0.0
    q_autozero_mismatch: float = 0.0
    names: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("c_feedback_p", "c_feedback_n", "c_reference_p", "c_reference_n", "c_base",
                     "v_excitation", "v_reference"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be finite and positive, not {value}")
        if self.c_pin < 0 or self.c_node_other < 0:
            raise ValueError("pin and node capacitances must not be negative")


def side_charge(c_sensor, c_reference, v_excitation, v_reference):
    """Charge that C_A must take from one input node in phase 2.

    EXC falls by v_excitation and the C_R bottom rises by v_reference, so the
    sense capacitor gives c_sensor * v_excitation and C_R takes
    c_reference * v_reference. Only the EXC step multiplies the sensor.
    """
    return c_sensor * v_excitation - c_reference * v_reference


def feedback_factor(c_feedback, c_total):
    """beta = C_A / (all capacitance on the input node, C_A included)."""
    return c_feedback / c_total


def closed_loop(ideal, gain, beta):
    """Output of a charge amplifier with finite gain: ideal / (1 + 1/(A beta))."""
    return ideal / (1 + 1 / (gain * beta))


def output(front_end, delta_c, state):
    """Differential FEOUT at the end of phase 2 in chop state "a" or "b", in V."""
    if state not in ("a", "b"):
        raise ValueError(f"chop state must be 'a' or 'b', not {state!r}")
    sign = 1 if state == "a" else -1
    sensor_p = front_end.c_base + sign * delta_c
    sensor_n = front_end.c_base - sign * delta_c
    fe = front_end

    # charge on each input node, and the autozero charge mismatch on xp
    charge_p = side_charge(sensor_p, fe.c_reference_p, fe.v_excitation, fe.v_reference)
    charge_n = side_charge(sensor_n, fe.c_reference_n, fe.v_excitation, fe.v_reference)
    charge_p += fe.q_autozero_mismatch

    # feedback: C_A and the core's own output-to-input capacitance
    feedback_p = fe.c_feedback_p + fe.c_coupling
    feedback_n = fe.c_feedback_n + fe.c_coupling

    # total capacitance on each input node
    total_p = feedback_p + fe.c_reference_p + sensor_p + fe.c_pin + fe.c_node_other
    total_n = feedback_n + fe.c_reference_n + sensor_n + fe.c_pin + fe.c_node_other
    beta_p = feedback_factor(feedback_p, total_p)
    beta_n = feedback_factor(feedback_n, total_n)

    # solve for the output, whose swing sets the OTA gain
    ideal_p = charge_p / feedback_p
    ideal_n = charge_n / feedback_n
    differential = ideal_p - ideal_n
    for _ in range(20):
        gain = fe.amplifier.gain(differential)
        updated = closed_loop(ideal_p, gain, beta_p) - closed_loop(ideal_n, gain, beta_n)
        if abs(updated - differential) < 1e-12:
            break
        differential = updated

    # output chopper: state a gives on - op, state b gives op - on
    return sign * differential


def gain_v_per_f(front_end, span=250e-15):
    """Mean slope over -span to +span, both chop states averaged, in V/F."""
    high = (output(front_end, span, "a") + output(front_end, span, "b")) / 2
    low = (output(front_end, -span, "a") + output(front_end, -span, "b")) / 2
    return (high - low) / (2 * span)


def ideal_gain_v_per_f(front_end):
    """2 * V_EXC_step / C_A, with C_A the mean of both sides."""
    c_feedback = (front_end.c_feedback_p + front_end.c_feedback_n) / 2
    return 2 * front_end.v_excitation / c_feedback
