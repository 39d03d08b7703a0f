"""Trim search: lock runs from a first code until one locks.

Each run is a whole power-up run with the injection enabled late, so the run that locks
is the final run and gives every figure. An unlocked run's output frequency tells
whether the ring runs fast or slow, and the search moves the code that way, as far as
the sizer's predicted frequencies of the codes, scaled to the run, suggest. The DAC's
current and the ring's frequency rise with the code, so an unlocked run with its rings
in antiphase that runs slow rules out every lower code, and one that runs fast every
higher code. When the walk ends without a lock, every code not yet tried or ruled out
is run, nearest the first code first, before the search gives up."""

import math
from dataclasses import dataclass, field
from typing import Callable


# At sf, -20 C and 200 mV one code slipped at 400.03 MHz while the ring ran slow, and the
# next code up locked.
NEAR = 0.005


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    code: int | None
    result: object | None
    tried: dict = field(default_factory=dict)
    ruled_out: set = field(default_factory=set)

    @property
    def locked(self) -> bool:
        return self.code is not None


def _direction(result, target: float) -> int:
    """-1 when the output runs fast, +1 when slow or silent, as more DAC current runs the ring faster."""
    frequency = result.output_mhz * 1e6
    if math.isnan(frequency):
        return 1
    return -1 if frequency > target else 1


def _near(result, target: float) -> bool:
    """An output within NEAR of the target, whose mean over a run that slips at the edge of the
    band cannot tell which side of it the ring lies."""
    return abs(result.output_mhz * 1e6 - target) < NEAR * target


def _next(search: Search, code: int, codes: int, target: float, shape) -> int | None:
    """The next code of the walk, or None where the walk ends.

    With a shape, the predicted output frequency of every code, a run whose reading can be
    trusted is scaled onto it, and the walk jumps to the code that the scaled shape puts
    nearest the target. Otherwise it takes one step."""
    result = search.tried[code]
    step = _direction(result, target)
    ahead = [other for other in range(codes) if (other - code) * step > 0
             and other not in search.tried and other not in search.ruled_out]
    if not ahead:
        return None
    if shape is None or not result.antiphase or math.isnan(result.output_mhz):
        return code + step if code + step in ahead else None
    scale = result.output_mhz * 1e6 / shape[code]
    return min(ahead, key=lambda other: (abs(scale * shape[other] - target), abs(other - code)))


def find_code(run_at: Callable[[int], object], first: int, codes: int, target: float,
              shape: list | None = None) -> Search:
    """Runs codes from first until one locks; target and shape are output frequencies in Hz."""
    if codes < 1 or first not in range(codes):
        raise SearchError(f"first code {first} is not one of 0 to {codes - 1}")
    if shape is not None and (len(shape) != codes or not all(b > a > 0 for a, b in zip(shape, shape[1:]))):
        raise SearchError(f"the shape must be {codes} frequencies rising from above zero")
    search = Search(None, None)

    def attempt(code: int) -> bool:
        result = run_at(code)
        search.tried[code] = result
        search.result = result
        if result.locked:
            search.code = code
        elif result.antiphase and not math.isnan(result.output_mhz) and not _near(result, target):
            side = range(code) if _direction(result, target) > 0 else range(code + 1, codes)
            search.ruled_out.update(side)
        return result.locked

    # walk the way that each unlocked run points
    code = first
    while not attempt(code):
        code = _next(search, code, codes, target, shape)
        if code is None:
            break
    if search.locked:
        return search

    # every other code that is not ruled out, nearest the first
    for code in sorted(set(range(codes)) - set(search.tried), key=lambda code: (abs(code - first), code)):
        if code not in search.ruled_out and attempt(code):
            break
    return search
