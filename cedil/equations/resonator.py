"""The fourth-order resonator with a distributed inductor (Section 2.2 of the current-reuse
ILFM paper, equations 13 and 14).

The network is a transformer whose primary L1 carries the port and whose secondary L2 is
tuned by C2, with coupling k. C1 lies across the port in series with one distributed
inductor L3 on each side, so that its branch reads (1 + 2 L3 C1 s^2) / (s C1). This branch
gives the factor (1 + 2 L3 C1 s^2) of equation 14 as printed, but it also adds
2 L3 C1 s^2 (1 + L2 C2 s^2) to the denominator, which the printed form lacks."""

import math
from dataclasses import dataclass

import numpy as np


class ResonatorError(ValueError):
    pass


@dataclass(frozen=True)
class Resonator:
    l1: float
    l2: float
    l3: float
    k: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("l1", "l2", "c1", "c2"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ResonatorError(f"resonator: {name} = {value!r} must be positive")
        if not math.isfinite(self.l3) or self.l3 < 0:
            raise ResonatorError(f"resonator: l3 = {self.l3!r} must not be negative")
        if not 0 <= self.k < 1:
            raise ResonatorError(f"resonator: coupling k = {self.k!r} must lie in [0, 1)")

    def denominator(self) -> tuple[float, float]:
        """Coefficients a4 and a2 of a4 s^4 + a2 s^2 + 1."""
        leakage = 1 - self.k ** 2
        a4 = leakage * self.l1 * self.l2 * self.c1 * self.c2 + 2 * self.l3 * self.c1 * self.l2 * self.c2
        a2 = self.l1 * self.c1 + self.l2 * self.c2 + 2 * self.l3 * self.c1
        return a4, a2

    def impedance(self, frequency) -> np.ndarray:
        """ZL at each frequency in hertz, in ohms."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        leakage = 1 - self.k ** 2
        numerator = self.l1 * s * (1 + leakage * self.l2 * self.c2 * s ** 2) * (1 + 2 * self.l3 * self.c1 * s ** 2)
        a4, a2 = self.denominator()
        return numerator / (a4 * s ** 4 + a2 * s ** 2 + 1)

    def poles(self) -> tuple[float, float]:
        """The two resonances, lower first, in hertz."""
        a4, a2 = self.denominator()

        # a4 w^4 - a2 w^2 + 1 = 0 in w^2
        discriminant = a2 ** 2 - 4 * a4
        if discriminant < 0:
            raise ResonatorError(f"resonator: no real poles (discriminant {discriminant:g})")
        roots = ((a2 - math.sqrt(discriminant)) / (2 * a4), (a2 + math.sqrt(discriminant)) / (2 * a4))
        low, high = sorted(math.sqrt(root) / (2 * math.pi) for root in roots)
        return low, high


def matched_poles(inductance: float, capacitance: float, k: float) -> tuple[float, float]:
    """Equation 13, the poles of two equal tanks L C coupled by k, in hertz."""
    return (1 / (2 * math.pi * math.sqrt((1 + k) * inductance * capacitance)),
            1 / (2 * math.pi * math.sqrt((1 - k) * inductance * capacitance)))
