"""Integral nonlinearity of a transfer."""
import numpy as np


def _checked(inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 3:
        raise ValueError("inputs and outputs must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("inputs and outputs must be finite")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("inputs must rise")
    return inputs, outputs


def inl_end_point(inputs, outputs, full_scale):
    """Largest deviation from the line through the end points, in % of full_scale."""
    inputs, outputs = _checked(inputs, outputs)
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    line = outputs[0] + slope * (inputs - inputs[0])
    return 100 * np.max(np.abs(outputs - line)) / full_scale


def inl_best_fit(inputs, outputs, full_scale):
    """Largest deviation from the least-squares line, in % of full_scale."""
    inputs, outputs = _checked(inputs, outputs)
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return 100 * np.max(np.abs(outputs - (slope * inputs + intercept))) / full_scale
