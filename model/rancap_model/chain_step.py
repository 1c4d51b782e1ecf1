"""Whole-chain step through the chopped filter."""
import math

import numpy as np

from . import filter as sc_filter

PERIOD = 2e-6
SAMPLE_LEAD = 30e-9
SAMPLES_PER_STATE = 4
FIRST_TOGGLE_EDGE = 7
RECORD = 800e-6
FULL_SCALE = 0.75
CORNER_HZ = 200.0
F_UPDATE = 1 / (SAMPLES_PER_STATE * PERIOD)

# drawn filter capacitors, perimeter included
C_UNIT = 250.13e-15
C_INTEGRATE = 24871.6e-15

# step instants of benches/chain.sp and benches/chain_late.sp
BASE_STEP = 40.3e-6
LATE_STEP = 46.3e-6
STEP_PF = 0.25

# chain figures in % FS on the circuits of 70b7abd, front-end gain at 10 pF
# and filter_gain at +250 fF
# ss_cold has no gain-bench figure of its own here, so it takes the ss_cold_hv crossing.
CORNERS = {
    "tt": {"gain_v_per_pf": 2.988, "filter_gain": 0.99911, "base_pct": 0.7584, "late_pct": 0.8505},
    "ss_cold": {"gain_v_per_pf": 2.719, "filter_gain": 0.99854, "base_pct": 0.5538, "late_pct": 0.6804},
    "ss_hot": {"gain_v_per_pf": 2.716, "filter_gain": 0.99890, "base_pct": 0.5532, "late_pct": 0.6798},
    "ff_hot": {"gain_v_per_pf": 3.316, "filter_gain": 0.99980, "base_pct": 1.039, "late_pct": 1.142},
}


def read_instants(step_at, record=RECORD):
    """End-of-phase-2 reads after the step, as benches/chain_post.py takes them."""
    if not (math.isfinite(step_at) and math.isfinite(record)) or record < 2 * PERIOD:
        raise ValueError("step time and record length must be finite, the record two samples long")
    phase = step_at / PERIOD - math.floor(step_at / PERIOD)
    if not 0.01 < phase < 0.49:
        raise ValueError(f"step at {step_at * 1e6:.3f} us is not inside phase 1")
    if step_at < (FIRST_TOGGLE_EDGE + SAMPLES_PER_STATE) * PERIOD:
        raise ValueError("step falls before the chopper runs")
    stop = step_at + record
    instants = np.arange(math.ceil(step_at / PERIOD), math.floor(stop / PERIOD) + 1) * PERIOD - SAMPLE_LEAD
    return instants[(instants > step_at) & (instants <= stop)]


def chop_states(instants):
    """Chop state count of each read.

    With PD released at 1.3 us the sequencer toggles CHOP on the CLK rising
    edge at 14 us and on every fourth edge after it, and a sample belongs
    to the state set at the start of its phase 1.
    """
    edges = np.rint((np.asarray(instants) + SAMPLE_LEAD) / PERIOD).astype(int) - 1
    return (edges - FIRST_TOGGLE_EDGE) // SAMPLES_PER_STATE


def filter_output(frontend, states, c_input, c_damp, c_integrate, start=0.0):
    """OUT at each read of the double-sampled filter.

    The capacitors of a chop state keep FEOUT of the state's last sample and
    dump it in the first phase 2 of the next state, so OUT steps once per
    state and holds for the other three reads.
    """
    frontend = np.asarray(frontend, dtype=float)
    states = np.asarray(states)
    if frontend.shape != states.shape or frontend.size < 2 or not np.all(np.isfinite(frontend)):
        raise ValueError("front-end samples and chop states must be finite and of one length")
    if np.any(np.diff(states) < 0) or np.any(np.diff(states) > 1):
        raise ValueError("chop states must run in order, one state at a time")
    pole, weight = sc_filter.coefficients(c_input, c_damp, c_integrate)
    output = np.empty_like(frontend)
    state = start
    for index in range(frontend.size):
        if index > 0 and states[index] != states[index - 1]:
            state = pole * state + weight * frontend[index - 1]
        output[index] = state
    return output


def reference(instants, frontend, initial, corner_hz=CORNER_HZ):
    """First-order low-pass of unity DC gain on the held front-end samples."""
    decay = np.exp(-np.diff(instants) * 2 * math.pi * corner_hz)
    ideal = np.empty_like(frontend)
    ideal[0] = initial
    for index in range(1, len(instants)):
        ideal[index] = frontend[index - 1] + (ideal[index - 1] - frontend[index - 1]) * decay[index - 1]
    return ideal


def step_record(step_at, step_v, dc_gain=1.0, c_damp=C_UNIT, c_integrate=C_INTEGRATE, record=RECORD):
    """Reads, front end, OUT and reference after a front-end step of step_v."""
    if not math.isfinite(step_v) or step_v == 0:
        raise ValueError("the front-end step must be finite and nonzero")
    instants = read_instants(step_at, record)
    frontend = np.full(instants.size, float(step_v))
    output = filter_output(frontend, chop_states(instants), dc_gain * c_damp, c_damp, c_integrate)
    return instants, frontend, output, reference(instants, frontend, 0.0)


def step_error(step_at, step_v, dc_gain=1.0, c_damp=C_UNIT, c_integrate=C_INTEGRATE):
    """Largest error of OUT against the 200 Hz reference in % FS, and the read where it falls.

    The reads, the reference, its start at the first read after the step and
    the fixed 0.75 V full scale are those of benches/chain_post.py.
    """
    instants, _, output, ideal = step_record(step_at, step_v, dc_gain, c_damp, c_integrate)
    error = np.abs(output - ideal)
    worst = int(np.argmax(error))
    return 100 * float(error[worst]) / FULL_SCALE, float(instants[worst])


def reads_behind(step_at):
    """Reads from the first front-end sample with the step to the first step of OUT."""
    states = chop_states(read_instants(step_at, 20 * PERIOD))
    return int(np.argmax(np.diff(states) > 0)) + 1


def end_difference_pct(step_v):
    """Reference gain of chain_late over the base deck at their last reads with equal dumps.

    After the same number of dumps OUT is the same in both decks, so at the
    end of the record the late deck's figure differs only by how far the
    reference has moved in between.
    """
    records = []
    for step_at in (BASE_STEP, LATE_STEP):
        instants = read_instants(step_at)
        dumps = chop_states(instants) - chop_states(instants)[0]
        records.append((dumps, reference(instants, np.full(instants.size, float(step_v)), 0.0)))
    common = min(records[0][0][-1], records[1][0][-1])
    base_last = np.flatnonzero(records[0][0] == common)[-1]
    late_last = np.flatnonzero(records[1][0] == common)[-1]
    return 100 * float(records[1][1][late_last] - records[0][1][base_last]) / FULL_SCALE


def fit_to_figure(figure_pct, step_v, knob, low, high):
    """Bisect one model knob until the base deck's figure matches."""
    def error_at(value):
        return knob(value)[0]

    if not min(error_at(low), error_at(high)) <= figure_pct <= max(error_at(low), error_at(high)):
        raise ValueError(f"{figure_pct} % FS lies outside what the model reaches")
    rising = error_at(high) > error_at(low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (error_at(middle) > figure_pct) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def corner_table():
    """Both decks at each corner, with a gain or a pole fitted to the base figure."""
    rows = []
    for name, corner in CORNERS.items():
        step_v = corner["gain_v_per_pf"] * STEP_PF
        filter_gain = corner["filter_gain"]

        # fit the chain's OUT/FEOUT gain, pole of the drawn capacitors
        gain = fit_to_figure(corner["base_pct"], step_v,
                             lambda value: step_error(BASE_STEP, step_v, value), 0.95, filter_gain)
        base, base_at = step_error(BASE_STEP, step_v, gain)
        late, late_at = step_error(LATE_STEP, step_v, gain)

        # fit the pole instead, DC gain held at filter_gain
        ratio = fit_to_figure(corner["base_pct"], step_v,
                              lambda value: step_error(BASE_STEP, step_v, filter_gain, value * C_INTEGRATE),
                              0.5 * C_UNIT / C_INTEGRATE, C_UNIT / C_INTEGRATE)
        pole_base, pole_base_at = step_error(BASE_STEP, step_v, filter_gain, ratio * C_INTEGRATE)
        pole_late, pole_late_at = step_error(LATE_STEP, step_v, filter_gain, ratio * C_INTEGRATE)

        rows.append({
            "corner": name,
            "step_v": step_v,
            "model_base": step_error(BASE_STEP, step_v, filter_gain),
            "model_late": step_error(LATE_STEP, step_v, filter_gain),
            "end_difference": end_difference_pct(step_v),
            "gain": gain,
            "base": (base, base_at),
            "late": (late, late_at),
            "corner_hz": float(sc_filter.corner_hz(ratio, ratio, 1.0, F_UPDATE)),
            "pole_base": (pole_base, pole_base_at),
            "pole_late": (pole_late, pole_late_at),
            "measured": (corner["base_pct"], corner["late_pct"]),
        })
    return rows


def main():
    print(f"reads from the front-end step to the first OUT step: {reads_behind(BASE_STEP)} at 40.3 us,"
          f" {reads_behind(LATE_STEP)} at 46.3 us")
    drawn_hz = float(sc_filter.corner_hz(C_UNIT, C_UNIT, C_INTEGRATE, F_UPDATE))
    print(f"recurrence of the drawn capacitors: corner {drawn_hz:.2f} Hz")

    def show(label, figure):
        return f"{label} {figure[0]:.4f} at {figure[1] * 1e6:.2f} us"

    for row in corner_table():
        measured_base, measured_late = row["measured"]
        print(f"{row['corner']}: front-end step {row['step_v']:.4f} V, measured base {measured_base:.4f},"
              f" late {measured_late:.4f}, difference {measured_late - measured_base:.4f} % FS")
        print(f"  recurrence with filter_gain: {show('base', row['model_base'])}, {show('late', row['model_late'])}")
        print(f"  one reference read at the end: {row['end_difference']:.4f} % FS")
        print(f"  chain gain {row['gain']:.5f} fitted: {show('base', row['base'])}, {show('late', row['late'])},"
              f" difference {row['late'][0] - row['base'][0]:.4f}")
        print(f"  corner {row['corner_hz']:.2f} Hz fitted: {show('base', row['pole_base'])},"
              f" {show('late', row['pole_late'])}, difference {row['pole_late'][0] - row['pole_base'][0]:.4f}")


if __name__ == "__main__":
    main()
