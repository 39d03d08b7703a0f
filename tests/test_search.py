"""The trim search against fake lock runs whose band of locking codes is known."""

import math
from dataclasses import dataclass

import pytest

from cedil.benches.search import SearchError, find_code

TARGET = 400e6


@dataclass
class Fake:
    locked: bool
    output_mhz: float
    antiphase: bool = True


def ring(locking: set, speeds: dict | None = None, antiphase: bool = True):
    """Runs in which the codes in locking lock and each other code runs at 60 MHz a code
    from 400 MHz, faster above; speeds overrides the output of single codes."""
    calls = []

    def run_at(code):
        calls.append(code)
        if code in locking:
            return Fake(True, 400.0)
        nearest = min(locking, key=lambda lock: abs(lock - code)) if locking else 3.5
        output = (speeds or {}).get(code, 400.0 + 60.0 * (code - nearest))
        return Fake(False, output, antiphase)

    return run_at, calls


def test_a_first_code_that_locks_takes_one_run():
    run_at, calls = ring({2, 3})
    found = find_code(run_at, 2, 8, TARGET)
    assert (found.code, calls) == (2, [2])
    assert found.result.locked


@pytest.mark.parametrize("first, calls", [(0, [0, 1, 2, 3, 4]), (7, [7, 6, 5, 4])])
def test_the_walk_follows_the_sign_of_the_error(first, calls):
    run_at, seen = ring({4})
    assert find_code(run_at, first, 8, TARGET).code == 4
    assert seen == calls


def test_a_silent_ring_steps_up():
    run_at, calls = ring({3}, speeds={2: math.nan})
    assert find_code(run_at, 2, 8, TARGET).code == 3
    assert calls == [2, 3]


def test_a_slow_top_code_rules_out_every_lower_code():
    run_at, calls = ring(set(), speeds={code: 300.0 + 5 * code for code in range(8)})
    found = find_code(run_at, 6, 8, TARGET)
    assert not found.locked and found.code is None
    assert calls == [6, 7]
    assert found.ruled_out == set(range(7))


def test_a_gap_between_two_codes_ends_the_search_there():
    run_at, calls = ring(set(), speeds={3: 390.0, 4: 410.0})
    assert not find_code(run_at, 3, 8, TARGET).locked
    assert calls == [3, 4]


def test_readings_without_antiphase_rule_out_nothing():
    # 3 runs slow and 4 fast, with the rings out of antiphase; only 6 locks
    run_at, calls = ring({6}, speeds={3: 390.0, 4: 410.0}, antiphase=False)
    found = find_code(run_at, 3, 8, TARGET)
    assert found.code == 6
    assert calls == [3, 4, 2, 1, 5, 0, 6]


def test_no_code_locks_after_every_code_is_tried():
    run_at, calls = ring(set(), speeds={code: 400.0 + 10 * (code - 3.5) for code in range(8)}, antiphase=False)
    found = find_code(run_at, 3, 8, TARGET)
    assert not found.locked and found.code is None
    assert sorted(calls) == list(range(8)) and len(calls) == 8
    assert not found.result.locked


@pytest.mark.parametrize("first", [-1, 8])
def test_a_first_code_outside_the_trim_fails(first):
    run_at, calls = ring({3})
    with pytest.raises(SearchError):
        find_code(run_at, first, 8, TARGET)
    assert calls == []


def test_a_failed_run_raises_through_the_search():
    def run_at(code):
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError, match="ngspice failed"):
        find_code(run_at, 3, 8, TARGET)


SHAPE = [326e6, 374e6, 414e6, 447e6, 474e6, 498e6, 518e6, 535e6]


def scaled_ring(scale, window=10.0):
    """Runs whose output is the shape scaled, locking where that lies within window MHz of 400."""
    calls = []

    def run_at(code):
        calls.append(code)
        output = scale * SHAPE[code] / 1e6
        return Fake(abs(output - 400.0) < window, 400.0 if abs(output - 400.0) < window else output)

    return run_at, calls


@pytest.mark.parametrize("scale, first, code, calls", [
    (0.85, 1, 4, [1, 4]),      # 318 MHz at code 1 puts 400 MHz at code 4 (403)
    (1.07, 6, 1, [6, 1]),      # 554 MHz at code 6 puts 400 MHz at code 1 (400.2)
    (0.85, 7, 4, [7, 4]),
])
def test_a_trusted_reading_jumps_along_the_scaled_shape(scale, first, code, calls):
    run_at, seen = scaled_ring(scale)
    assert find_code(run_at, first, 8, TARGET, SHAPE).code == code
    assert seen == calls


def test_a_jump_that_falls_short_walks_on():
    # the shape puts 400 MHz at code 3, where the ring runs at 380 MHz; scaled by 0.95 it points at 4
    outputs = [300.0, 330.0, 360.0, 380.0, 400.0, 420.0, 440.0, 460.0]
    calls = []

    def run_at(code):
        calls.append(code)
        return Fake(outputs[code] == 400.0, outputs[code])

    shape = [300e6, 330e6, 380e6, 400e6, 420e6, 440e6, 460e6, 480e6]
    assert find_code(run_at, 0, 8, TARGET, shape).code == 4
    assert calls == [0, 3, 4]


@pytest.mark.parametrize("shape", [SHAPE[:7], [326e6, 374e6, 374e6, 447e6, 474e6, 498e6, 518e6, 535e6],
                                   [0.0, *SHAPE[1:]]])
def test_a_garbled_shape_fails(shape):
    run_at, calls = ring({3})
    with pytest.raises(SearchError, match="shape"):
        find_code(run_at, 3, 8, TARGET, shape)
    assert calls == []


@pytest.mark.parametrize("reading, ruled_out", [(401.9, set()), (402.1, {5, 6, 7})])
def test_a_reading_near_the_target_rules_out_no_side(reading, ruled_out):
    # 4 slips just above 400 MHz while 5 locks: within half a per cent the mean cannot tell the side
    run_at, calls = ring({5}, speeds={4: reading, 3: 380.0, 2: 370.0, 1: 360.0, 0: 350.0})
    found = find_code(run_at, 4, 8, TARGET)
    assert found.ruled_out >= ruled_out and not (found.ruled_out & {5} - ruled_out)
    assert found.code == (5 if not ruled_out else None)
