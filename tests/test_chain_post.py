"""Tests of the whole-chain response measurement."""
import math

import numpy as np
import pytest

import chain_post


def synthetic_record(gain=1.0, delay=0.0):
    time = np.arange(0, 1e-3, 10e-9)
    step_time = 40.3e-6
    frontend = np.where(time > step_time, 0.75, 0.0)
    tau = 1 / (2 * math.pi * 200)
    output = np.where(time > step_time + delay,
                      gain * 0.75 * (1 - np.exp(-(time - step_time - delay) / tau)), 0.0)
    return time, frontend, output, step_time


def test_ideal_output_has_small_error():
    time, frontend, output, step_time = synthetic_record()
    error, _, _ = chain_post.response_error_pct(time, frontend, output, step_time)
    assert error < 0.3


def test_half_gain_is_caught():
    time, frontend, output, step_time = synthetic_record(gain=0.5)
    error, _, _ = chain_post.response_error_pct(time, frontend, output, step_time)
    assert error == pytest.approx(50 * (1 - math.exp(-(1e-3 - 40.3e-6) * 2 * math.pi * 200)), rel=0.02)


def test_inverted_output_is_caught():
    time, frontend, output, step_time = synthetic_record(gain=-1.0)
    error, _, _ = chain_post.response_error_pct(time, frontend, output, step_time)
    assert error > 100


def test_late_output_costs_its_slope():
    time, frontend, output, step_time = synthetic_record(delay=20e-6)
    error, _, _ = chain_post.response_error_pct(time, frontend, output, step_time)
    expected = 100 * (1 - math.exp(-20e-6 * 2 * math.pi * 200))
    assert error == pytest.approx(expected, rel=0.15)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("0 1 2\n1 nan 3\n")
    with pytest.raises(ValueError):
        chain_post.read_record(path)
    path.write_text("")
    with pytest.raises(ValueError):
        chain_post.read_record(path)
