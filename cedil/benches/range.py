"""Locking range at one trim code, by bisection of each edge around a centre that locks.

The search takes any callable that judges a list of input frequencies, so that it runs
against ngspice through lock.run_many or against a fake in tests. Both edges' trial
points go into one batch, so each round costs one parallel batch of at most two runs."""

from dataclasses import dataclass
from itertools import count
from pathlib import Path
from typing import Callable

import numpy as np

from cedil.benches import lock
from cedil.equations.locking import locking_range

RESOLUTION = 0.5e6   # at the input, 1 MHz at the output

Locks = Callable[[list[float]], list[bool]]


class RangeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Range:
    f_low: float
    f_high: float
    low_bounded: bool
    high_bounded: bool
    runs: int

    @property
    def lock_pct(self) -> float:
        """Percent of the band's centre; a lower bound when either edge is unbounded."""
        return 100 * locking_range(self.f_low, self.f_high)


@dataclass(frozen=True)
class Prediction:
    predicted_low: float
    predicted_high: float
    tolerance: float
    outside_low_locks: bool
    inside_low_locks: bool
    inside_high_locks: bool
    outside_high_locks: bool

    @property
    def low_holds(self) -> bool:
        return self.inside_low_locks and not self.outside_low_locks

    @property
    def high_holds(self) -> bool:
        return self.inside_high_locks and not self.outside_high_locks

    @property
    def holds(self) -> bool:
        return self.low_holds and self.high_holds

    def describe(self) -> str:
        low, high, tolerance = self.predicted_low, self.predicted_high, self.tolerance
        words = []
        if self.outside_low_locks:
            words.append(f"{low * (1 - tolerance) / 1e6:.3f} MHz, below the low edge, locks")
        if not self.inside_low_locks:
            words.append(f"{low * (1 + tolerance) / 1e6:.3f} MHz, above the low edge, does not lock")
        if not self.inside_high_locks:
            words.append(f"{high * (1 - tolerance) / 1e6:.3f} MHz, below the high edge, does not lock")
        if self.outside_high_locks:
            words.append(f"{high * (1 + tolerance) / 1e6:.3f} MHz, above the high edge, locks")
        return "; ".join(words) or "both edges within the band"


def _judge(locks: Locks, frequencies: list[float]) -> list[bool]:
    answers = list(locks(list(frequencies)))
    if len(answers) != len(frequencies):
        raise RangeError(f"lock test gave {len(answers)} answers for {len(frequencies)} frequencies")
    for frequency, answer in zip(frequencies, answers):
        if not isinstance(answer, (bool, np.bool_)):
            raise RangeError(f"lock test gave {answer!r} at {frequency:g} Hz, not a yes or no")
    return [bool(answer) for answer in answers]


def _bisect(locks: Locks, sides: list, resolution: float) -> int:
    """Halves each side, [locks, does not lock], to the resolution, both in one batch a
    round; returns the runs."""
    runs = 0
    while True:
        narrowing = [side for side in sides if abs(side[1] - side[0]) > resolution]
        if not narrowing:
            return runs
        middles = [(side[0] + side[1]) / 2 for side in narrowing]
        for side, middle, answer in zip(narrowing, middles, _judge(locks, middles)):
            side[0 if answer else 1] = middle
        runs += len(narrowing)


def measure(locks: Locks, centre: float, lowest: float, highest: float,
            resolution: float = RESOLUTION) -> Range:
    """Edges of the band that locks around centre, searched between lowest and highest.

    Each edge is the last frequency found to lock, within resolution of the first that
    does not. An edge whose outer bracket still locks is reported at that bracket and
    marked unbounded."""
    if not 0 < lowest < centre < highest:
        raise RangeError(f"brackets {lowest:g} < centre {centre:g} < {highest:g} Hz do not hold")
    if not resolution > 0:
        raise RangeError(f"resolution {resolution:g} Hz must be positive")

    # centre and both outer brackets in one batch
    centre_locks, lowest_locks, highest_locks = _judge(locks, [centre, lowest, highest])
    runs = 3
    if not centre_locks:
        raise RangeError(f"the centre {centre / 1e6:.3f} MHz does not lock, no range to search")

    # each side as [locks, does not lock]
    low = None if lowest_locks else [centre, lowest]
    high = None if highest_locks else [centre, highest]

    runs += _bisect(locks, [side for side in (low, high) if side], resolution)

    return Range(
        f_low=low[0] if low else lowest,
        f_high=high[0] if high else highest,
        low_bounded=low is not None,
        high_bounded=high is not None,
        runs=runs,
    )


def sweep(locks: Locks, centre: float, step: float, reach: float,
          resolution: float = RESOLUTION) -> Range:
    """Edges of the band around a centre already known to lock: a sweep outward in equal
    steps to the first point on each side that does not lock, then a bisection of that step.

    The sweep comes first so that a hole near the centre ends the band there rather than
    being jumped by the bisection. A side that still locks at reach from the centre is
    reported there and marked unbounded."""
    if not 0 < step <= reach < centre:
        raise RangeError(f"sweep step {step:g} Hz and reach {reach:g} Hz do not fit a centre of {centre:g} Hz")
    if not resolution > 0:
        raise RangeError(f"resolution {resolution:g} Hz must be positive")

    # each side as [last that locks, first that does not], the second None while open
    low, high = [centre, None], [centre, None]
    runs = 0
    for count in range(1, int(reach / step + 1e-9) + 1):
        open_sides = [(side, sign) for side, sign in ((low, -1), (high, 1)) if side[1] is None]
        if not open_sides:
            break
        points = [centre + sign * count * step for _, sign in open_sides]
        for (side, _), point, answer in zip(open_sides, points, _judge(locks, points)):
            side[0 if answer else 1] = point
        runs += len(points)

    runs += _bisect(locks, [side for side in (low, high) if side[1] is not None], resolution)

    return Range(f_low=low[0], f_high=high[0], low_bounded=low[1] is not None,
                 high_bounded=high[1] is not None, runs=runs)


def check_prediction(locks: Locks, predicted_low: float, predicted_high: float,
                     tolerance: float) -> Prediction:
    """Whether the true edges lie within a relative tolerance of the predicted ones, in four runs.

    The points just inside each predicted edge must lock and those just outside must not."""
    if not 0 < tolerance < 1:
        raise RangeError(f"tolerance {tolerance!r} must lie between 0 and 1")
    if not 0 < predicted_low * (1 + tolerance) < predicted_high * (1 - tolerance):
        raise RangeError(f"predicted band {predicted_low:g} to {predicted_high:g} Hz is narrower "
                         f"than its tolerance bands")
    points = [predicted_low * (1 - tolerance), predicted_low * (1 + tolerance),
              predicted_high * (1 - tolerance), predicted_high * (1 + tolerance)]
    return Prediction(predicted_low, predicted_high, tolerance, *_judge(locks, points))


def simulated_locks(netlist: Path, folder: Path, process: str = "tt", temp: float = 27.0,
                    code: int = 4, vinj: float = 0.1, jobs: int = 4, **bench) -> Locks:
    """A lock test that runs lock.run_many at one corner, code and amplitude.

    Each call runs its batch in a numbered folder of its own under folder. Further bench
    parameters (stop, step, enable) pass through to every run."""
    batches = count()

    def locks(frequencies: list[float]) -> list[bool]:
        batch = Path(folder) / f"batch{next(batches):02d}"
        points = [dict(bench, process=process, temp=temp, code=code, vinj=vinj, fin=frequency)
                  for frequency in frequencies]
        return [result.locked for result in lock.run_many(netlist, points, batch, jobs)]

    return locks
