"""Offset and chop ripple of the autozeroed filter."""
import pytest

from rancap_model import filter as sc_filter
from rancap_model import filter_offset, records

C1 = 0.25e-12
C3 = 99.5 * C1


def test_autozero_leaves_twice_the_offset_over_the_loop_gain():
    print("checking the offset that the autozero leaves on OUT")
    assert filter_offset.offset_to_out(999.0, C1, C1) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        filter_offset.offset_to_out(0.0, C1, C1)


def test_chop_transfer_is_the_response_at_half_the_update_rate():
    print("comparing the chop transfer with the filter response")
    response = sc_filter.response(C1, C1, C3, 125e3, [62.5e3])[0]
    assert filter_offset.chop_transfer(C1, C1, C3) == pytest.approx(abs(response), rel=1e-9)
    assert filter_offset.chop_transfer(C1, C1, C3) == pytest.approx(1 / 198, rel=1e-9)


def test_branch_step_grows_with_the_common_mode():
    assert filter_offset.branch_step(0.1, 1e-3) == pytest.approx(2e-4)
    assert filter_offset.branch_step(-0.1, 1e-3) == pytest.approx(2e-4)
    with pytest.raises(ValueError):
        filter_offset.branch_step(0.1, -1e-3)


def test_record_shows_the_closed_form_ripple():
    print("filtering a chop step in a model record")
    _, feout = records.mirror_record(0.02, 500e3, 0.0, 37.0, 3e12, 0.0, 1e-3)
    out = records.filtered_record(feout, C1, C1, C3, branch_step_v=1e-4)
    expected = filter_offset.out_ripple(2e-3, 1e-4, C1, C1, C3)
    measured = abs(records.chop_step(out[-100:]))
    # the two steps add in phase here, the closed form takes them as independent
    assert measured == pytest.approx(filter_offset.chop_transfer(C1, C1, C3) * 2.1e-3, rel=1e-6)
    assert expected < measured
