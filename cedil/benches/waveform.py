"""Crossings, frequency and the lock judgement of the doubler's output."""

from dataclasses import dataclass

import numpy as np

DRIFT_LIMIT = 0.005      # of an output period, across the window
ANTIPHASE_LIMIT = 0.25   # of an output period


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Lock:
    locked: bool
    reason: str
    even_drift: float = float("nan")
    odd_drift: float = float("nan")
    alternation: float = float("nan")


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise strictly")
    return time, value


def crossings(time, value, level: float, rising: bool = True) -> np.ndarray:
    """Interpolated times at which the waveform crosses the level."""
    time, value = _checked(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def swing_crossings(time, value, low: float, high: float) -> np.ndarray:
    """Interpolated times of the rising crossings of the middle of low and high, counted only
    where the waveform comes from below low and goes on above high. Of the middle crossings
    between the two, the last one is taken."""
    time, value = _checked(time, value)
    if not low < high:
        raise WaveformError(f"swing thresholds {low:g} and {high:g} are not in rising order")
    middle = (low + high) / 2

    # last sample below low before each first sample above high
    below, above = value < low, value > high
    events = np.flatnonzero(below | above)
    kinds = above[events]
    change = np.flatnonzero(~kinds[:-1] & kinds[1:])
    starts, ends = events[change], events[change + 1]

    # the middle crossing that leads to each rise
    rising = np.flatnonzero((value[:-1] < middle) & (value[1:] >= middle))
    position = np.searchsorted(rising, ends) - 1
    if np.any(position < 0) or np.any(rising[position] < starts):
        raise WaveformError("a rise through the swing has no crossing of its middle")
    index = rising[position]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (middle - v0) * (t1 - t0) / (v1 - v0)


def levels(time, value, start: float, stop: float, low_share: float = 0.02, high_share: float = 0.98):
    """The waveform's low and high levels over [start, stop], the levels below which it
    spends low_share and high_share of the time, read on a uniform grid of 1 ps."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.linspace(start, stop, int(round((stop - start) / 1e-12)) + 1)
    sampled = np.interp(grid, time, value)
    return float(np.quantile(sampled, low_share)), float(np.quantile(sampled, high_share))


def frequency(edges: np.ndarray) -> float:
    if len(edges) < 2:
        raise WaveformError("fewer than two crossings, no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def _binned(edges, input_period: float, start: float, stop: float):
    """Rising crossings in [start, stop] binned by input period, or the reason that they
    are not exactly two in every period."""
    output_period = input_period / 2
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) == 0:
        return edges, 0, "no rising crossing in the window"

    # Bins of one input period start a quarter output period before the first
    # crossing, so that no expected crossing sits on a bin edge.
    origin = edges[0] - output_period / 4
    periods = int((stop - origin) // input_period)
    edges = edges[edges < origin + periods * input_period]
    counts = np.bincount(((edges - origin) // input_period).astype(int), minlength=periods)[:periods]
    if len(edges) != 2 * periods or np.any(counts != 2):
        return edges, periods, (f"{len(edges)} rising crossings in {periods} input periods, "
                                f"per period from {counts.min()} to {counts.max()}")
    return edges, periods, ""


def judge_lock(edges, input_period: float, start: float, stop: float, lines: dict | None = None) -> Lock:
    """Lock of the output crossings to twice the input frequency within [start, stop].

    Every input period must hold exactly two rising crossings. The even and the odd
    crossings are each held to the input's grid: each set may drift by at most
    DRIFT_LIMIT of an output period across the window. Their difference, the
    alternation that makes the fundamental spur, is reported and not judged. Each
    line of lines, a name and its own rising crossings, must also hold exactly two
    in every input period, so that a line that stops switching is not hidden by the
    other."""
    if stop <= start or input_period <= 0:
        raise WaveformError("empty window or period")
    periods = int(round((stop - start) / input_period))
    if abs(periods * input_period - (stop - start)) > 1e-6 * input_period or periods < 2:
        raise WaveformError("the window must hold a whole number of input periods, at least two")
    output_period = input_period / 2
    edges, periods, reason = _binned(edges, input_period, start, stop)
    if reason:
        return Lock(False, reason)

    steps = np.arange(periods) * input_period
    even = edges[0::2] - steps
    odd = edges[1::2] - steps
    even_drift = (even.max() - even.min()) / output_period
    odd_drift = (odd.max() - odd.min()) / output_period
    alternation = ((odd - even).mean() - output_period) / output_period
    if even_drift > DRIFT_LIMIT or odd_drift > DRIFT_LIMIT:
        return Lock(False, f"phase drifts by {max(even_drift, odd_drift):.4f} of an output period",
                    even_drift, odd_drift, alternation)

    # each line on its own
    for name, line_edges in (lines or {}).items():
        reason = _binned(line_edges, input_period, start, stop)[2]
        if reason:
            return Lock(False, f"{name}: {reason}", even_drift, odd_drift, alternation)
    return Lock(True, "two crossings every input period, both phases held", even_drift, odd_drift, alternation)


def antiphase(rising_a, falling_b, output_period: float) -> bool:
    """Each rising crossing of A lies within a quarter period of a falling crossing of B."""
    rising_a = np.asarray(rising_a, dtype=float)
    falling_b = np.asarray(falling_b, dtype=float)
    if rising_a.size == 0 or falling_b.size == 0:
        return False
    nearest = np.abs(rising_a[:, None] - falling_b[None, :]).min(axis=1)
    return bool(np.all(nearest <= ANTIPHASE_LIMIT * output_period))


def rings_in_antiphase(time, a1, b1, window_start: float, level_start: float, stop: float) -> bool:
    """A1's rising crossings after window_start against B1's falling ones, each at the
    middle of its own swing after level_start."""
    time, a1 = _checked(time, a1)
    _, b1 = _checked(time, b1)
    tail = time >= level_start
    late = time >= window_start
    a_rising = crossings(time[late], a1[late], 0.5 * (a1[tail].max() + a1[tail].min()))
    b_falling = crossings(time, b1, 0.5 * (b1[tail].max() + b1[tail].min()), rising=False)
    if len(a_rising) < 2:
        return False
    ring_period = 1 / frequency(a_rising)

    # An A edge in the last half period may have its B edge after the run's end.
    a_rising = a_rising[a_rising <= stop - ring_period / 2]
    return antiphase(a_rising, b_falling, ring_period)
