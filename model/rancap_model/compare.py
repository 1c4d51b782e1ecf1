"""Model against measured front-end outputs."""
import numpy as np


def largest_error_pct_fs(model_outputs, measured_outputs, full_scale):
    """Largest |model - measured| over every state and level, in % of full_scale."""
    if set(model_outputs) != set(measured_outputs) or not model_outputs:
        raise ValueError("model and measured outputs must cover the same chop states")
    worst = 0.0
    for state, values in model_outputs.items():
        model_values = np.asarray(values, dtype=float)
        measured = np.asarray(measured_outputs[state], dtype=float)
        if model_values.shape != measured.shape or model_values.size == 0:
            raise ValueError(f"state {state}: model and measured outputs do not pair up")
        if not (np.all(np.isfinite(model_values)) and np.all(np.isfinite(measured))):
            raise ValueError(f"state {state}: an output is not finite")
        worst = max(worst, float(np.max(np.abs(model_values - measured))))
    return 100 * worst / full_scale
