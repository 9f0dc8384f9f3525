# ==============================================================================
# test_margin.py -- read margin tests
# ==============================================================================

import math

import pytest

from pistil.margin import read_margin


def test_low_side_limits():
    assert read_margin(0.30, [0.55, 0.50], [0.05, 0.20]) == pytest.approx(0.10)


def test_high_side_limits():
    assert read_margin(0.30, [0.55, 0.35], [0.05, 0.10]) == pytest.approx(0.05)


def test_worst_low_in_either_order():
    assert read_margin(0.30, [0.60], [0.25, 0.10]) == pytest.approx(0.05)
    assert read_margin(0.30, [0.60], [0.10, 0.25]) == pytest.approx(0.05)


def test_worst_high_in_either_order():
    assert read_margin(0.30, [0.32, 0.50], [0.0]) == pytest.approx(0.02)
    assert read_margin(0.30, [0.50, 0.32], [0.0]) == pytest.approx(0.02)


def test_trip_below_worst_low_is_negative():
    assert read_margin(0.10, [0.60], [0.02, 0.15]) == pytest.approx(-0.05)


def test_trip_above_worst_high_is_negative():
    assert read_margin(0.50, [0.45, 0.60], [0.0]) == pytest.approx(-0.05)


@pytest.mark.parametrize(
    "trip, highs, lows",
    [
        (0.3, [], [0.1]),
        (0.3, [0.5], []),
        (math.nan, [0.5], [0.1]),
        (0.3, [0.5, math.nan], [0.1]),
        (0.3, [0.5], [math.inf]),
        (0.3, [0.5], ["low"]),
    ],
)
def test_bad_input_raises(trip, highs, lows):
    with pytest.raises(ValueError):
        read_margin(trip, highs, lows)
