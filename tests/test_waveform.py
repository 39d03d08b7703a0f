import numpy as np
import pytest

from cedil.benches.waveform import (
    DRIFT_LIMIT, WaveformError, antiphase, crossings, frequency, judge_lock, rings_in_antiphase,
)

INPUT_PERIOD = 5e-9
WINDOW = (20e-9, 100e-9)   # 16 input periods


def square(freq, alternation=0.0, stop=110e-9, step=5e-12):
    """A 1 V square wave whose odd edges are delayed by alternation of a period."""
    time = np.arange(0, stop, step)
    phase = time * freq
    cycle = np.floor(phase)
    shift = np.where(cycle % 2 == 1, alternation, 0.0)
    value = ((phase - cycle - shift) % 1.0 < 0.5).astype(float)
    return time, value


def edges_of(freq, **kwargs):
    time, value = square(freq, **kwargs)
    return crossings(time, value, 0.5)


def test_crossings_of_a_sine_match_its_frequency():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 400e6 * time)
    rising = crossings(time, value, 0.0)
    assert frequency(rising) == pytest.approx(400e6, rel=1e-5)
    assert rising[0] == pytest.approx(2.5e-9, abs=1e-12)
    falling = crossings(time, value, 0.0, rising=False)
    assert falling[0] == pytest.approx(1.25e-9, abs=1e-12)


def test_locked_output_with_alternation_reads_locked():
    lock = judge_lock(edges_of(400e6, alternation=0.03), INPUT_PERIOD, *WINDOW)
    assert lock.locked, lock.reason
    assert abs(lock.alternation) == pytest.approx(0.03, abs=2e-3)


def test_flat_output_reads_unlocked():
    time = np.linspace(0, 110e-9, 1000)
    assert not judge_lock(crossings(time, np.zeros_like(time), 0.5), INPUT_PERIOD, *WINDOW).locked


@pytest.mark.parametrize("freq", [200e6, 200e6 * 4 / 3, 200e6 * 3 / 2, 200e6 * 5 / 2])
def test_fractional_and_fundamental_outputs_read_unlocked(freq):
    assert not judge_lock(edges_of(freq), INPUT_PERIOD, *WINDOW).locked


@pytest.mark.parametrize("slip", [0.1e6, 0.3e6, -0.3e6])
def test_slow_slip_past_the_edge_reads_unlocked(slip):
    lock = judge_lock(edges_of(400e6 + slip), INPUT_PERIOD, *WINDOW)
    assert not lock.locked
    assert "drift" in lock.reason


def written_edges(drift):
    """Two edges per input period, the even set drifting linearly by drift of an output period."""
    periods = 16
    output_period = INPUT_PERIOD / 2
    start = WINDOW[0] + 0.1e-9
    ramp = np.linspace(0, drift * output_period, periods)
    even = start + np.arange(periods) * INPUT_PERIOD + ramp
    odd = start + output_period + np.arange(periods) * INPUT_PERIOD
    return np.sort(np.concatenate([even, odd]))


def test_drift_just_under_the_limit_is_locked():
    assert judge_lock(written_edges(0.98 * DRIFT_LIMIT), INPUT_PERIOD, *WINDOW).locked


def test_drift_just_past_the_limit_is_unlocked():
    assert not judge_lock(written_edges(1.02 * DRIFT_LIMIT), INPUT_PERIOD, *WINDOW).locked


def test_a_missing_crossing_is_unlocked():
    edges = np.delete(written_edges(0.0), 7)
    assert not judge_lock(edges, INPUT_PERIOD, *WINDOW).locked


def test_antiphase_in_both_orders():
    period = 2.5e-9
    a = np.array([1.0, 3.5, 6.0]) * 1e-9
    assert antiphase(a, a + 0.2 * period, period)
    assert antiphase(a + 0.2 * period, a, period)
    assert not antiphase(a, a + 0.3 * period, period)
    assert not antiphase(a + 0.3 * period, a, period)
    assert not antiphase(a, np.array([]), period)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(WaveformError):
        crossings(time, value, 0.5)


def test_frequency_needs_two_crossings():
    with pytest.raises(WaveformError):
        frequency(np.array([1e-9]))


def test_window_must_hold_whole_periods():
    with pytest.raises(WaveformError):
        judge_lock(written_edges(0.0), INPUT_PERIOD, 20e-9, 101e-9)


def test_rings_in_antiphase_from_written_rings():
    time = np.linspace(0, 100e-9, 20001)
    ring = np.sin(2 * np.pi * 400e6 * time)
    assert rings_in_antiphase(time, 0.4 + 0.4 * ring, 0.4 - 0.4 * ring, 20e-9, 50e-9, 100e-9)
    assert not rings_in_antiphase(time, 0.4 + 0.4 * ring, 0.4 + 0.4 * ring, 20e-9, 50e-9, 100e-9)

    # a flat ring A has no edges to judge
    flat = np.full_like(time, 0.4)
    assert not rings_in_antiphase(time, flat, 0.4 - 0.4 * ring, 20e-9, 50e-9, 100e-9)


# each line on its own

@pytest.mark.parametrize("bad", ["LOP", "LON"])
def test_a_line_with_every_other_edge_missing_names_itself(bad):
    good = edges_of(400e6)
    lines = {"LOP": good, "LON": good, bad: edges_of(200e6)}
    lock = judge_lock(good, INPUT_PERIOD, *WINDOW, lines)
    assert not lock.locked
    assert lock.reason.startswith(f"{bad}: ")


def test_a_line_that_never_crosses_fails():
    lock = judge_lock(edges_of(400e6), INPUT_PERIOD, *WINDOW, {"LOP": np.array([]), "LON": edges_of(400e6)})
    assert lock.reason == "LOP: no rising crossing in the window"


def test_clean_lines_keep_the_lock():
    lock = judge_lock(edges_of(400e6), INPUT_PERIOD, *WINDOW, {"LOP": edges_of(400e6), "LON": edges_of(400e6)})
    assert lock.locked, lock.reason
