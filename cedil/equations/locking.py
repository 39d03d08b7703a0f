"""Locking range of an injection-locked doubler, as defined in Section 2.1 of the
current-reuse ILFM paper (equations 4 and 5)."""

import math


class LockingRangeError(ValueError):
    pass


def locking_range(low: float, high: float) -> float:
    """Locking range as a fraction of the band's centre, from its two edges.

    The edges may be given at the input or at the output; the ratio is the same."""
    for name, value in (("low edge", low), ("high edge", high)):
        if not math.isfinite(value) or value <= 0:
            raise LockingRangeError(f"locking range: {name} {value!r} is not a positive frequency")
    if high < low:
        raise LockingRangeError(f"locking range: high edge {high:g} lies below low edge {low:g}")

    # equation 4 divides by fmin + (fmax - fmin)/2, the band's centre
    return (high - low) / (low + (high - low) / 2)


def doubler_ceiling() -> float:
    """The widest range a doubler can lock over without locking to the wrong harmonic.

    The output's highest frequency may not exceed twice its lowest (2 f0,max = 4 f0,min,
    equation 5). Beyond that the fourth harmonic of the lowest input falls inside the output
    band, and the doubler may lock to it."""
    return locking_range(1.0, 2.0)
