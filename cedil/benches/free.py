"""Free-running frequency of the extracted block against the schematic's at every trim code.

Both netlists run the lock bench's transient at tt with the injection off, and the layout
target holds when the extracted ring runs at no less than MINIMUM_RATIO of the schematic's
at each code."""

import math
from dataclasses import dataclass
from pathlib import Path

from cedil.benches import lock

MINIMUM_RATIO = 0.75  # extracted over schematic, the layout target
CODES = tuple(range(8))


@dataclass(frozen=True)
class Row:
    code: int
    schematic_mhz: float
    extracted_mhz: float

    @property
    def ratio(self) -> float:
        if not (_found(self.schematic_mhz) and _found(self.extracted_mhz)):
            return math.nan
        return self.extracted_mhz / self.schematic_mhz


@dataclass(frozen=True)
class Judgement:
    rows: tuple[Row, ...]
    least: Row | None
    problems: tuple[str, ...]

    @property
    def holds(self) -> bool:
        return not self.problems


def _found(mhz: float) -> bool:
    return math.isfinite(mhz) and mhz > 0


def judge(schematic_mhz: list[float], extracted_mhz: list[float], minimum: float = MINIMUM_RATIO) -> Judgement:
    """The ratio at each code, the least of them, and every code that misses or has no figure."""
    problems = []
    for name, values in (("schematic", schematic_mhz), ("extracted", extracted_mhz)):
        if len(values) > len(CODES):
            problems.append(f"{len(values)} {name} frequencies for {len(CODES)} codes")

    rows = []
    for code in CODES:
        figures = {}
        for name, values in (("schematic", schematic_mhz), ("extracted", extracted_mhz)):
            figures[name] = float(values[code]) if code < len(values) else math.nan
            if code >= len(values):
                problems.append(f"code {code}: no {name} run")
            elif not _found(figures[name]):
                problems.append(f"code {code}: the {name} run found no frequency ({figures[name]:g} MHz)")
        row = Row(code, figures["schematic"], figures["extracted"])
        if row.ratio < minimum:
            problems.append(f"code {code}: extracted {row.extracted_mhz:.1f} MHz is {row.ratio:.4f} of the "
                            f"schematic's {row.schematic_mhz:.1f} MHz, under {minimum:g}")
        rows.append(row)

    judged = [row for row in rows if math.isfinite(row.ratio)]
    least = min(judged, key=lambda row: row.ratio) if judged else None
    return Judgement(tuple(rows), least, tuple(problems))


def table(judgement: Judgement) -> str:
    lines = ["| Code | Schematic (MHz) | Extracted (MHz) | Ratio |", "| --- | --- | --- | --- |"]
    lines += [f"| {row.code} | {row.schematic_mhz:.1f} | {row.extracted_mhz:.1f} | {row.ratio:.3f} |"
              for row in judgement.rows]
    return "\n".join(lines)


def measure(schematic: Path, extracted: Path, runs: Path, input_frequency: float,
            jobs: int = 2) -> tuple[list[lock.Result], list[lock.Result]]:
    """The free-running transient of each code on both netlists, the same points for both."""
    for netlist in (schematic, extracted):
        if not Path(netlist).is_file():
            raise FileNotFoundError(f"no netlist at {netlist}")

    stop = lock.stop_time(input_frequency)
    points = [dict(code=code, vinj=0.0, fin=input_frequency, stop=stop, enable=lock.ENABLE) for code in CODES]
    return (lock.run_many(schematic, points, Path(runs) / "schematic", jobs),
            lock.run_many(extracted, points, Path(runs) / "extracted", jobs))
