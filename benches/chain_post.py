#!/usr/bin/env python3
"""Whole-chain response against an ideal first-order filter."""
import math
import os
import sys
from pathlib import Path

import numpy as np

PERIOD = 2e-6
SAMPLE_LEAD = 30e-9
FULL_SCALE = 0.75
CORNER_HZ = 200.0


def end_of_phase2_samples(time, values, start, stop):
    """Values just before each rising CLK edge from start to stop."""
    first = math.ceil(start / PERIOD)
    last = math.floor(stop / PERIOD)
    instants = np.arange(first, last + 1) * PERIOD - SAMPLE_LEAD
    instants = instants[(instants > start) & (instants <= stop)]
    if instants.size < 2:
        raise ValueError("fewer than two samples in the record")
    return instants, np.interp(instants, time, values)


def ideal_response(instants, frontend, initial, corner_hz=CORNER_HZ):
    """First-order low-pass of unity DC gain on the held front-end samples."""
    tau = 1 / (2 * math.pi * corner_hz)
    ideal = np.empty_like(frontend)
    ideal[0] = initial
    for k in range(1, len(instants)):
        decay = math.exp(-(instants[k] - instants[k - 1]) / tau)
        ideal[k] = frontend[k - 1] + (ideal[k - 1] - frontend[k - 1]) * decay
    return ideal


def response_error_pct(time, frontend_wave, output_wave, step_time):
    instants, frontend = end_of_phase2_samples(time, frontend_wave, step_time, time[-1])
    _, output = end_of_phase2_samples(time, output_wave, step_time, time[-1])
    initial = float(np.interp(step_time, time, output_wave))
    ideal = ideal_response(instants, frontend, initial)
    return 100 * float(np.max(np.abs(output - ideal))) / FULL_SCALE, frontend, output


def recurrence_fit(instants, frontend, output):
    """Corner, DC gain and first-step delay of y[n+1] = p y[n] + w x[n] over the filter's updates."""
    steps = np.abs(np.diff(output))
    updates = np.flatnonzero(steps > 0.2 * steps.max()) + 1
    if updates.size < 3:
        raise ValueError("fewer than three filter updates in the record")

    # fit OUT after each update from OUT before it and the front-end sample it took
    columns = np.column_stack([output[updates - 1], frontend[updates - 1]])
    (pole, weight), *_ = np.linalg.lstsq(columns, output[updates], rcond=None)
    if not 0 < pole < 1:
        raise ValueError(f"fitted pole {pole:.5g} is not a low-pass")

    update_time = float(np.median(np.diff(instants[updates])))
    cosine = 1 - (1 - pole) ** 2 / (2 * pole)
    corner = math.acos(cosine) / (2 * math.pi * update_time)
    return corner, weight / (1 - pole), float(instants[updates[0]] - instants[0])


def read_record(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise ValueError(f"{path} is not a record of time, front end and output")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path} holds a garbled record")
    return data[:, 0], data[:, 1], data[:, 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    step_lines = [line for line in log.splitlines() if line.startswith("step_time_us")]
    if not step_lines:
        sys.exit("chain_post: the deck printed no step time")
    step_time = float(step_lines[-1].split("=")[1]) * 1e-6
    time, frontend_wave, output_wave = read_record(folder / "chain.txt")
    error, frontend, output = response_error_pct(time, frontend_wave, output_wave, step_time)
    print(f"frontend_final_v = {frontend[-1]:.5g}")
    print(f"output_final_v = {output[-1]:.5g}")
    print(f"response_error_pct_fs = {error:.4g}")

    instants, _ = end_of_phase2_samples(time, frontend_wave, step_time, time[-1])
    corner, dc_gain, delay = recurrence_fit(instants, frontend, output)
    print(f"fit_corner_hz = {corner:.5g}")
    print(f"fit_dc_gain = {dc_gain:.5g}")
    print(f"first_update_us = {delay * 1e6:.4g}")


if __name__ == "__main__":
    main()
