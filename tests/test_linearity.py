"""Endpoint-line measurement"""

import pytest

from photocounter.linearity import MeasurementError, endpoint_errors, endpoint_inl, endpoint_offset, fill_percent

INPUTS = [1, 4, 8, 16, 31]


def test_straight_line_has_no_error():
    counts = [3 * current + 2 for current in INPUTS]
    assert endpoint_inl(INPUTS, counts) == pytest.approx(0.0, abs=1e-12)


def test_known_bow():
    # line from (1, 3) to (31, 106): 13.3 at 4 nA, 27.0333 at 8 nA, 54.5 at 16 nA
    errors = endpoint_errors(INPUTS, [3, 14, 28, 55, 106])
    assert errors == pytest.approx([0.0, 0.7, 0.96667, 0.5, 0.0], abs=1e-4)
    assert endpoint_inl(INPUTS, [3, 14, 28, 55, 106]) == pytest.approx(0.96667, abs=1e-4)


@pytest.mark.parametrize("order", [INPUTS, INPUTS[::-1], [16, 1, 31, 4, 8]])
def test_offset_at_zero_input(order):
    print("line from (1, 3) to (31, 106) meets zero input at 3 - 103/30 = -0.43333")
    table = dict(zip(INPUTS, [3, 14, 28, 55, 106]))
    assert endpoint_offset(order, [table[current] for current in order]) == pytest.approx(-0.43333, abs=1e-4)
    print("line from (1, 4) to (31, 106) meets it at 4 - 102/30 = +0.6")
    table = dict(zip(INPUTS, [4, 14, 28, 55, 106]))
    assert endpoint_offset(order, [table[current] for current in order]) == pytest.approx(0.6, abs=1e-9)


def test_offset_of_a_garbled_curve_raises():
    with pytest.raises(MeasurementError):
        endpoint_offset([1, 4], [3, 14])
    with pytest.raises(MeasurementError):
        endpoint_offset(INPUTS, [3, 14, float("nan"), 55, 106])


def test_sign_follows_the_count():
    low = endpoint_errors(INPUTS, [3, 13, 27, 54, 106])
    assert low[2] == pytest.approx(-0.03333, abs=1e-4)
    assert low[1] == pytest.approx(-0.3, abs=1e-4)


@pytest.mark.parametrize("order", [INPUTS, INPUTS[::-1], [16, 1, 31, 4, 8]])
def test_worst_is_found_in_any_order(order):
    # +0.6 at 4 nA and -1.4 at 16 nA on the line count = 2 * current
    table = {1: 2, 4: 8.6, 8: 16, 16: 30.6, 31: 62}
    counts = [table[current] for current in order]
    assert endpoint_inl(order, counts) == pytest.approx(1.4, abs=1e-9)
    errors = dict(zip(order, endpoint_errors(order, counts)))
    assert errors[4] == pytest.approx(0.6, abs=1e-9)
    assert errors[16] == pytest.approx(-1.4, abs=1e-9)


def test_worst_positive_beats_smaller_negative():
    table = {1: 2, 4: 7.5, 8: 16, 16: 33.2, 31: 62}
    for order in (INPUTS, INPUTS[::-1]):
        assert endpoint_inl(order, [table[c] for c in order]) == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize(
    "inputs, counts",
    [
        ([1, 4], [3, 14]),
        ([1, 4, 8], [3, 14]),
        ([1, 4, 4, 31], [3, 14, 14, 106]),
        ([1, 4, float("nan"), 31], [3, 14, 28, 106]),
        ([1, 4, 8, 31], [3, 14, float("inf"), 106]),
    ],
)
def test_bad_input_fails(inputs, counts):
    with pytest.raises(MeasurementError):
        endpoint_inl(inputs, counts)


def test_fill_counts_the_decisions_after_reset():
    assert fill_percent(127, 128) == pytest.approx(100.0)
    assert fill_percent(106, 128) == pytest.approx(83.4646, abs=1e-3)
    assert fill_percent(857, 1024) == pytest.approx(83.7732, abs=1e-3)


@pytest.mark.parametrize("count, clocks", [(128, 128), (-1, 128), (0, 1)])
def test_fill_rejects_impossible_counts(count, clocks):
    with pytest.raises(MeasurementError):
        fill_percent(count, clocks)
