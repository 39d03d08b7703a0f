import numpy as np
import pytest

from cedil import ngspice
from cedil.benches import lock
from cedil.benches.range import (
    RESOLUTION, RangeError, check_prediction, measure, simulated_locks, sweep,
)

CENTRE = 200e6
HAND_RESOLUTION = 0.25e6  # of the hand calculations in the docstrings


class FakeLocks:
    """Locks between two known input frequencies, both included, and records each batch."""

    def __init__(self, low, high):
        self.low, self.high = low, high
        self.batches = []

    def __call__(self, frequencies):
        self.batches.append(list(frequencies))
        return [self.low <= frequency <= self.high for frequency in frequencies]


@pytest.mark.parametrize("low, high", [(191.3e6, 247.9e6), (153.2e6, 208.6e6)])
def test_edges_lie_within_resolution_of_the_true_ones(low, high):
    found = measure(FakeLocks(low, high), CENTRE, 150e6, 260e6)
    assert found.low_bounded and found.high_bounded
    assert low <= found.f_low < low + RESOLUTION
    assert high - RESOLUTION < found.f_high <= high


def test_range_against_a_hand_calculation():
    """Edges at 180 and 220 MHz are the first midpoints of brackets at 160 and 240 MHz.

    2 (220 - 180) / (220 + 180) = 20 %, from eight bisections a side after one batch of three."""
    locks = FakeLocks(180e6, 220e6)
    found = measure(locks, CENTRE, 160e6, 240e6, resolution=HAND_RESOLUTION)
    assert (found.f_low, found.f_high) == (180e6, 220e6)
    assert found.lock_pct == pytest.approx(20.0, abs=1e-9)
    assert found.runs == 19 == sum(len(batch) for batch in locks.batches)
    assert [len(batch) for batch in locks.batches] == [3] + [2] * 8


@pytest.mark.parametrize("low, expected", [(181.25e6, 181.25e6), (181.25e6 + 1, 181.4453125e6)])
def test_low_edge_on_a_bisection_point_and_just_past_it(low, expected):
    """From 150 and 200 MHz the low side tries 175, 187.5 and then 181.25 MHz."""
    assert measure(FakeLocks(low, 230e6), CENTRE, 150e6, 260e6, resolution=HAND_RESOLUTION).f_low == expected


@pytest.mark.parametrize("high, expected", [(230e6, 230e6), (230e6 - 1, 229.765625e6)])
def test_high_edge_on_a_bisection_point_and_just_past_it(high, expected):
    """From 200 and 260 MHz the high side tries 230 MHz first."""
    assert measure(FakeLocks(181.25e6, high), CENTRE, 150e6, 260e6, resolution=HAND_RESOLUTION).f_high == expected


def test_a_low_bracket_that_still_locks_is_reported_unbounded():
    found = measure(FakeLocks(140e6, 230e6), CENTRE, 150e6, 260e6)
    assert (found.f_low, found.low_bounded) == (150e6, False)
    assert found.high_bounded and 230e6 - RESOLUTION < found.f_high <= 230e6


def test_a_high_bracket_that_still_locks_is_reported_unbounded():
    found = measure(FakeLocks(181.25e6, 270e6), CENTRE, 150e6, 260e6)
    assert (found.f_high, found.high_bounded) == (260e6, False)
    assert found.low_bounded and found.f_low == 181.25e6


def test_both_brackets_locking_take_one_batch():
    locks = FakeLocks(100e6, 300e6)
    found = measure(locks, CENTRE, 150e6, 260e6)
    assert not found.low_bounded and not found.high_bounded
    assert found.runs == 3 and len(locks.batches) == 1


@pytest.mark.parametrize("low, fails", [(CENTRE, False), (CENTRE + 1, True)])
def test_a_centre_that_does_not_lock_raises(low, fails):
    if fails:
        with pytest.raises(RangeError, match="does not lock"):
            measure(FakeLocks(low, 230e6), CENTRE, 150e6, 260e6)
    else:
        assert measure(FakeLocks(low, 230e6), CENTRE, 150e6, 260e6).f_low == CENTRE


@pytest.mark.parametrize("answer", [lambda f: [True] * (len(f) - 1), lambda f: [None] * len(f),
                                    lambda f: [1.0] * len(f), lambda f: [float("nan")] * len(f)])
def test_a_garbled_lock_test_fails(answer):
    with pytest.raises(RangeError):
        measure(answer, CENTRE, 150e6, 260e6)


def test_numpy_answers_are_read():
    found = measure(lambda f: list((np.array(f) >= 180e6) & (np.array(f) <= 220e6)), CENTRE, 160e6, 240e6)
    assert (found.f_low, found.f_high) == (180e6, 220e6)


@pytest.mark.parametrize("lowest, centre, highest, resolution", [
    (150e6, 260e6, 200e6, RESOLUTION), (200e6, 200e6, 260e6, RESOLUTION), (0.0, 200e6, 260e6, RESOLUTION),
    (150e6, 200e6, 260e6, 0.0), (150e6, 200e6, 260e6, float("nan")),
])
def test_brackets_out_of_order_or_no_resolution_fail(lowest, centre, highest, resolution):
    with pytest.raises(RangeError):
        measure(FakeLocks(180e6, 220e6), centre, lowest, highest, resolution)


def test_a_failed_run_raises_through_the_search():
    def broken(frequencies):
        raise ngspice.NgspiceError("ngspice failed")

    with pytest.raises(ngspice.NgspiceError):
        measure(broken, CENTRE, 150e6, 260e6)


# predicted band

PREDICTED = (180e6, 220e6)
TOLERANCE = 0.05


@pytest.mark.parametrize("true_low, holds, words", [
    (171e6 * (1 + 1e-6), True, "within"),
    (171e6 * (1 - 1e-6), False, "below the low edge, locks"),
    (189e6 * (1 - 1e-6), True, "within"),
    (189e6 * (1 + 1e-6), False, "above the low edge, does not lock"),
])
def test_prediction_at_each_limit_of_the_low_band(true_low, holds, words):
    result = check_prediction(FakeLocks(true_low, 220e6), *PREDICTED, TOLERANCE)
    assert (result.holds, result.low_holds, result.high_holds) == (holds, holds, True)
    assert words in result.describe()


@pytest.mark.parametrize("true_high, holds, words", [
    (231e6 * (1 - 1e-6), True, "within"),
    (231e6 * (1 + 1e-6), False, "above the high edge, locks"),
    (209e6 * (1 + 1e-6), True, "within"),
    (209e6 * (1 - 1e-6), False, "below the high edge, does not lock"),
])
def test_prediction_at_each_limit_of_the_high_band(true_high, holds, words):
    result = check_prediction(FakeLocks(180e6, true_high), *PREDICTED, TOLERANCE)
    assert (result.holds, result.low_holds, result.high_holds) == (holds, True, holds)
    assert words in result.describe()


def test_prediction_runs_four_points_in_one_batch():
    locks = FakeLocks(*PREDICTED)
    check_prediction(locks, *PREDICTED, TOLERANCE)
    assert locks.batches == [[171e6, 189e6, 209e6, 231e6]]


@pytest.mark.parametrize("low, high, tolerance", [
    (180e6, 220e6, 0.0), (180e6, 220e6, 1.0), (180e6, 220e6, -0.05),
    (220e6, 180e6, 0.05), (199e6, 201e6, 0.05),
])
def test_a_prediction_check_without_a_band_fails(low, high, tolerance):
    with pytest.raises(RangeError):
        check_prediction(FakeLocks(180e6, 220e6), low, high, tolerance)


# the simulated lock test

def test_simulated_locks_hands_each_batch_to_run_many(tmp_path, monkeypatch):
    calls = []

    class Done:
        def __init__(self, fin):
            self.locked = fin < 205e6

    def fake_run_many(netlist, points, folder, jobs):
        calls.append((netlist, points, folder, jobs))
        return [Done(point["fin"]) for point in points]

    monkeypatch.setattr(lock, "run_many", fake_run_many)
    locks = simulated_locks(tmp_path / "doubler.spice", tmp_path, "ss", 85, 6, 0.2, jobs=2, stop=150e-9)
    assert locks([200e6, 210e6]) == [True, False]
    assert locks([190e6]) == [True]
    assert [call[2] for call in calls] == [tmp_path / "batch00", tmp_path / "batch01"]
    assert calls[0][1][1] == {"process": "ss", "temp": 85, "code": 6, "vinj": 0.2, "fin": 210e6,
                              "stop": 150e-9}
    assert all(call[3] == 2 for call in calls)


# the sweep, then bisection, that the range bench uses

def test_sweep_against_a_hand_calculation():
    """Steps of 8 MHz from 200 MHz: 192 and 208 lock, 184 and 216 do not, and five
    bisections a side take each 8 MHz bracket to 0.25 MHz.

    Edges at 187 and 211.5 MHz read 187.0 and 211.5 MHz, which is 12.29 %."""
    locks = FakeLocks(187e6, 211.5e6)
    found = sweep(locks, CENTRE, 8e6, 80e6, resolution=HAND_RESOLUTION)
    assert (found.f_low, found.f_high) == (187e6, 211.5e6)
    assert found.lock_pct == pytest.approx(200 * 24.5 / 398.5, abs=1e-9)
    assert [len(batch) for batch in locks.batches] == [2, 2] + [2] * 5
    assert found.runs == 14 and found.low_bounded and found.high_bounded


@pytest.mark.parametrize("low, high", [(191.3e6, 247.9e6), (153.2e6, 208.6e6)])
def test_sweep_edges_lie_within_resolution_of_the_true_ones(low, high):
    found = sweep(FakeLocks(low, high), CENTRE, 10e6, 80e6)
    assert low <= found.f_low < low + RESOLUTION
    assert high - RESOLUTION < found.f_high <= high


def test_sweep_stops_a_side_at_its_first_failure_and_keeps_the_other_going():
    locks = FakeLocks(195e6, 235e6)
    sweep(locks, CENTRE, 10e6, 80e6)
    assert locks.batches[:4] == [[190e6, 210e6], [220e6], [230e6], [240e6]]


def test_sweep_ends_the_band_at_a_hole_rather_than_jumping_it():
    def locks(frequencies):
        return [not (205e6 <= frequency <= 212e6) and 150e6 <= frequency <= 250e6 for frequency in frequencies]

    found = sweep(locks, CENTRE, 10e6, 80e6)
    assert 205e6 - RESOLUTION < found.f_high < 205e6


@pytest.mark.parametrize("reach, bounded", [(40e6, False), (50e6, True)])
def test_sweep_marks_a_side_that_locks_at_its_reach_unbounded(reach, bounded):
    found = sweep(FakeLocks(100e6, 245e6), CENTRE, 10e6, reach)
    assert (found.f_low, found.low_bounded) == (CENTRE - reach, False)
    assert found.high_bounded is bounded
    assert found.f_high == pytest.approx(CENTRE + reach) if not bounded else 245e6 - RESOLUTION < found.f_high


@pytest.mark.parametrize("step, reach", [(0.0, 80e6), (90e6, 80e6), (10e6, 250e6)])
def test_sweep_refuses_a_step_or_reach_that_does_not_fit(step, reach):
    with pytest.raises(RangeError):
        sweep(FakeLocks(180e6, 220e6), CENTRE, step, reach)
