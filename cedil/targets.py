"""The specification's targets beside the sizer's predictions for the laid-out block.

The laid-out figures, with the ring nets' wiring, are the ones that the signed-off block
must meet, so a build stops when one of them misses its target. Each target is held at
every injection amplitude of the specification."""

import math
from dataclasses import dataclass
from pathlib import Path

from cedil.spec import Spec

RANGE = "targets.locking_range"
BUDGET = "targets.core_current_budget"


class PredictionError(ValueError):
    """Predicted figures that are missing or are not numbers."""


@dataclass(frozen=True)
class Row:
    field: str
    figure: str  # its key in predicted.json
    amplitude: float  # V
    target: float  # in the unit below
    predicted: float
    unit: str
    at_least: bool  # the prediction must reach the target, or else stay within it

    @property
    def met(self) -> bool:
        return self.predicted >= self.target if self.at_least else self.predicted <= self.target

    def problem(self) -> str:
        side = "below the target" if self.at_least else "above the budget"
        return (f"the laid-out {self.figure} at {self.amplitude:g} V is {self.predicted:g} {self.unit}, "
                f"{side} of {self.target:g} {self.unit}")


class Missed(Exception):
    """A build that stopped after sizing, because a predicted figure misses its target."""

    def __init__(self, folder: Path, rows: list[Row]):
        self.folder = folder
        self.rows = rows
        self.missed = [row for row in rows if not row.met]
        super().__init__("; ".join(f"{row.field}: {row.problem()}" for row in self.missed))


def compare(spec: Spec, predicted: dict) -> list[Row]:
    """One row for each target and amplitude, the locking ranges first."""
    laid_out = _mapping(_mapping(predicted, "predicted.json").get("laid_out"), "laid_out")
    amplitudes = _mapping(laid_out.get("amplitudes"), "laid_out.amplitudes")

    # The targets come from decimal text, and 100 * 0.181 is 18.099999999999998 in binary.
    # Rounding them to a millionth of the unit gives back the written figure.
    range_target = round(100 * spec.locking_range, 6)
    budget = round(1e6 * spec.core_current_budget, 6)

    ranges, currents = [], []
    for amplitude in spec.injection_amplitudes:
        key = f"{amplitude:g}"
        where = f"laid_out.amplitudes.{key}"
        figures = _mapping(amplitudes.get(key), where)
        ranges.append(Row(RANGE, "lock_pct", amplitude, range_target, _figure(figures, "lock_pct", where), "%",
                          True))
        currents.append(Row(BUDGET, "core_ua_locking", amplitude, budget, _figure(figures, "core_ua_locking", where),
                            "uA", False))
    return ranges + currents


def _mapping(value, where: str) -> dict:
    if not isinstance(value, dict):
        raise PredictionError(f"{where} is {'missing' if value is None else repr(value)}, not a mapping of figures")
    return value


def _figure(figures: dict, name: str, where: str) -> float:
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        found = "missing" if value is None else repr(value)
        raise PredictionError(f"{where}.{name} is {found}, not a positive number")
    return float(value)


def table(rows: list[Row]) -> str:
    """The rows as a text table, with the bound that each target sets."""
    lines = [("field", "amplitude", "laid-out figure", "target", "predicted", "")]
    for row in rows:
        bound = ">=" if row.at_least else "<="
        lines.append((row.field, f"{row.amplitude:g} V", row.figure, f"{bound} {row.target:g} {row.unit}",
                      f"{row.predicted:g} {row.unit}", "met" if row.met else "missed"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)
