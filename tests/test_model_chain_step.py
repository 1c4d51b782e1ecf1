"""Whole-chain step through the chopped filter."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

import chain_post
from rancap_model import chain_step
from rancap_model import filter as sc_filter

ROOT = Path(__file__).resolve().parents[1]
DECAY = math.exp(-chain_step.PERIOD * 2 * math.pi * chain_step.CORNER_HZ)


def waveforms(instants, frontend, output, step_at):
    """Record with each read's value set in the middle of its phase 2, as the chain writes it."""
    changes = instants + chain_step.SAMPLE_LEAD - chain_step.PERIOD / 4
    time = np.sort(np.concatenate([[0.0, step_at], changes - 1e-9, changes, instants]))
    index = np.searchsorted(changes, time, side="right") - 1
    frontend_wave = np.where(index >= 0, frontend[np.clip(index, 0, None)], 0.0)
    output_wave = np.where(index >= 0, output[np.clip(index, 0, None)], 0.0)
    return time, frontend_wave, output_wave


def test_the_decks_match_the_model_timing():
    print("reading the step and PD times of the chain decks")
    for deck, step_at in (("chain.sp", chain_step.BASE_STEP), ("chain_late.sp", chain_step.LATE_STEP)):
        text = (ROOT / "benches" / deck).read_text()
        assert float(re.search(r"step_at=([0-9.]+)u", text).group(1)) * 1e-6 == pytest.approx(step_at)
    assert "vpd pd_raw 0 pwl(0 {dvdd} 1.3u" in (ROOT / "benches/lib/chain_run.spice").read_text()
    assert chain_step.reads_behind(chain_step.BASE_STEP) == 3
    assert chain_step.reads_behind(chain_step.LATE_STEP) == 4


def test_matched_pole_lags_two_and_three_reads():
    print("stepping a recurrence whose pole matches the 200 Hz reference")
    c_damp = (1 - DECAY ** 4) * chain_step.C_INTEGRATE
    base, base_at = chain_step.step_error(chain_step.BASE_STEP, chain_step.FULL_SCALE, c_damp=c_damp)
    late, late_at = chain_step.step_error(chain_step.LATE_STEP, chain_step.FULL_SCALE, c_damp=c_damp)
    assert base == pytest.approx(100 * (1 - DECAY ** 2), rel=1e-9)
    assert late == pytest.approx(100 * (1 - DECAY ** 3), rel=1e-9)
    assert base_at == pytest.approx(45.97e-6)
    assert late_at == pytest.approx(53.97e-6)


def test_model_error_is_the_one_chain_post_reads():
    print("running chain_post on model records of both decks")
    for step_at in (chain_step.BASE_STEP, chain_step.LATE_STEP):
        instants, frontend, output, _ = chain_step.step_record(step_at, 0.747, dc_gain=0.99)
        time, frontend_wave, output_wave = waveforms(instants, frontend, output, step_at)
        error, _, _ = chain_post.response_error_pct(time, frontend_wave, output_wave, step_at)
        assert error == pytest.approx(chain_step.step_error(step_at, 0.747, 0.99)[0], rel=1e-9)


def test_late_figures_follow_from_the_base_figures():
    print("predicting chain_late at each corner from the base deck")
    for row in chain_step.corner_table():
        measured_base, measured_late = row["measured"]
        print(f"  {row['corner']}: {row['late'][0]:.4f} against {measured_late:.4f} % FS")
        assert row["base"][0] == pytest.approx(measured_base, abs=1e-6)
        assert row["base"][1] == pytest.approx(837.97e-6)
        assert row["late"][0] == pytest.approx(measured_late, abs=0.0015)
        assert row["late"][0] - row["base"][0] == pytest.approx(measured_late - measured_base, abs=0.0015)


def test_chain_post_fit_recovers_the_recurrence():
    print("fitting model records with chain_post")
    drawn_hz = sc_filter.corner_hz(chain_step.C_UNIT, chain_step.C_UNIT, chain_step.C_INTEGRATE, chain_step.F_UPDATE)
    for step_at, delay in ((chain_step.BASE_STEP, 6e-6), (chain_step.LATE_STEP, 8e-6)):
        instants, frontend, output, _ = chain_step.step_record(step_at, 0.747, dc_gain=0.99)
        corner, dc_gain, first_update = chain_post.recurrence_fit(instants, frontend, output)
        assert corner == pytest.approx(drawn_hz, rel=1e-6)
        assert dc_gain == pytest.approx(0.99, rel=1e-6)
        assert first_update == pytest.approx(delay)


@pytest.mark.parametrize("step_at", [41.5e-6, float("nan"), 10.3e-6, None])
def test_step_outside_phase_1_or_missing_fails(step_at):
    with pytest.raises((TypeError, ValueError)):
        chain_step.step_error(step_at, 0.75)


def test_garbled_samples_fail():
    instants = chain_step.read_instants(chain_step.BASE_STEP)
    states = chain_step.chop_states(instants)
    with pytest.raises(ValueError):
        chain_step.step_error(chain_step.BASE_STEP, float("nan"))
    with pytest.raises(ValueError):
        chain_step.filter_output(np.ones(instants.size - 1), states, 1.0, 1.0, 99.5)
    with pytest.raises(ValueError):
        chain_step.filter_output(np.ones(instants.size), states[::-1], 1.0, 1.0, 99.5)


def test_flat_output_gives_no_fit():
    instants = chain_step.read_instants(chain_step.BASE_STEP)
    with pytest.raises(ValueError):
        chain_post.recurrence_fit(instants, np.full(instants.size, 0.75), np.zeros(instants.size))
