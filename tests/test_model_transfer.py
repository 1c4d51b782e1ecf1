"""Front-end transfer of the model."""
import numpy as np
import pytest

from rancap_model import compare, transfer


def amplifier(gain):
    output = np.array([-1.0, 0.0, 1.0])
    return transfer.Amplifier(output, output / gain, gain)


def front_end(gain=1e12, **changes):
    values = dict(c_feedback_p=1e-12, c_feedback_n=1e-12, c_reference_p=1e-12, c_reference_n=1e-12,
                  c_base=1e-12, c_pin=10e-12, c_node_other=0.0, v_excitation=1.5, v_reference=1.5,
                  amplifier=amplifier(gain))
    values.update(changes)
    return transfer.FrontEnd(**values)


def test_ideal_output_is_two_vexc_dc_over_ca():
    print("checking 2 * 1.5 V * 250 fF / 1 pF = 0.75 V in both chop states")
    for state in ("a", "b"):
        assert transfer.output(front_end(), 250e-15, state) == pytest.approx(0.75, rel=1e-9)
        assert transfer.output(front_end(), -125e-15, state) == pytest.approx(-0.375, rel=1e-9)


def test_finite_gain_against_hand_computed_case():
    # A = 1000; the xp node holds 1 + 1 + 1.25 + 10 pF, the xn node 12.75 pF
    expected = 0.375 / (1 + 13.25 / 1000) + 0.375 / (1 + 12.75 / 1000)
    assert transfer.output(front_end(gain=1000), 250e-15, "a") == pytest.approx(expected, rel=1e-9)


def test_only_the_excitation_step_multiplies_the_sensor():
    base = transfer.output(front_end(), 250e-15, "a")
    assert transfer.output(front_end(v_reference=1.6), 250e-15, "a") == pytest.approx(base, rel=1e-9)
    assert transfer.output(front_end(v_excitation=1.4), 250e-15, "a") == pytest.approx(base * 1.4 / 1.5, rel=1e-9)


def test_feedback_capacitance_sets_the_gain():
    doubled = front_end(c_feedback_p=2e-12, c_feedback_n=2e-12)
    assert transfer.gain_v_per_f(doubled) == pytest.approx(1.5e12, rel=1e-9)


def test_core_coupling_adds_to_the_feedback():
    coupled = front_end(c_coupling=1.6e-15)
    assert transfer.output(coupled, 250e-15, "a") == pytest.approx(0.75 / 1.0016, rel=1e-9)


def test_reference_mismatch_changes_sign_with_the_chop_state():
    uneven = front_end(c_reference_p=1.001e-12)
    offset_a = transfer.output(uneven, 0.0, "a")
    offset_b = transfer.output(uneven, 0.0, "b")
    assert offset_a == pytest.approx(-1.5e-3, rel=1e-6)
    assert offset_b == pytest.approx(1.5e-3, rel=1e-6)


def test_bad_state_and_parameters_fail():
    with pytest.raises(ValueError):
        transfer.output(front_end(), 0.0, "c")
    with pytest.raises(ValueError):
        front_end(c_feedback_p=float("nan"))
    with pytest.raises(ValueError):
        front_end(v_excitation=-1.5)
    with pytest.raises(ValueError):
        transfer.Amplifier(np.array([1.0, 0.0, -1.0]), np.zeros(3), 1e4)


def test_amplifier_secant_gain():
    curve = transfer.Amplifier(np.array([-0.8, 0.0, 0.8]), np.array([-1e-4, 0.0, 8e-5]), 9000)
    assert curve.gain(0.8) == pytest.approx(1e4)
    assert curve.gain(-0.8) == pytest.approx(8e3)
    assert curve.gain(0.0) == 9000


@pytest.mark.parametrize("larger", ["a", "b"])
def test_largest_error_takes_either_state(larger):
    print(f"largest error in state {larger}")
    model = {"a": [0.1, 0.2], "b": [0.1, 0.2]}
    measured = {"a": [0.1, 0.2], "b": [0.1, 0.2]}
    measured[larger] = [0.1, 0.2 - 1.5e-3]
    other = "b" if larger == "a" else "a"
    measured[other] = [0.1 + 0.75e-3, 0.2]
    assert compare.largest_error_pct_fs(model, measured, 0.75) == pytest.approx(0.2, rel=1e-9)


def test_largest_error_refuses_unpaired_or_nan():
    with pytest.raises(ValueError):
        compare.largest_error_pct_fs({"a": [0.1]}, {"b": [0.1]}, 0.75)
    with pytest.raises(ValueError):
        compare.largest_error_pct_fs({"a": [0.1, 0.2]}, {"a": [0.1]}, 0.75)
    with pytest.raises(ValueError):
        compare.largest_error_pct_fs({"a": [0.1]}, {"a": [float("nan")]}, 0.75)
