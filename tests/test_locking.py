"""Locking range of equations 4 and 5 against the paper's printed figures."""

import math

import pytest

from cedil.equations.locking import LockingRangeError, doubler_ceiling, locking_range
from cedil.paper import same_to_printed_digits


def test_ceiling_of_a_doubler():
    assert same_to_printed_digits(100 * doubler_ceiling(), "66.7")


def test_measured_range():
    assert same_to_printed_digits(100 * locking_range(17.8, 34.8), "64.6")


def test_simulated_range():
    assert same_to_printed_digits(100 * locking_range(19.0, 35.0), "59")


def test_hand_calculation():
    # 380 to 420 MHz is 40 MHz about a 400 MHz centre
    assert locking_range(380e6, 420e6) == pytest.approx(0.1, rel=1e-12)
    assert locking_range(400e6, 400e6) == 0.0


def test_printed_digits_just_past_each_side():
    assert same_to_printed_digits(64.6499, "64.6") and same_to_printed_digits(64.5501, "64.6")
    assert not same_to_printed_digits(64.6501, "64.6") and not same_to_printed_digits(64.5499, "64.6")
    assert same_to_printed_digits(59.49, "59") and not same_to_printed_digits(59.51, "59")


@pytest.mark.parametrize("low, high, message", [
    (35.0, 19.0, "lies below"),
    (0.0, 35.0, "low edge"),
    (-1.0, 35.0, "low edge"),
    (19.0, math.inf, "high edge"),
    (math.nan, 35.0, "low edge"),
])
def test_bad_edges_are_refused(low, high, message):
    with pytest.raises(LockingRangeError, match=message):
        locking_range(low, high)
