"""The lock, range and phase-noise benches as signoff runs them, once for each corner, amplitude and sample.

signoff sets the corner, the amplitude and the seed in the environment and writes the
models and the extracted cell to files that every deck includes. Each bench prints its
figures as "name = value" lines. A failed simulation raises, so the command exits
non-zero, while a corner where no code locks prints locked = 0 and no lock figures."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

from cedil.benches import lock, phase, pnoise, range as lockrange, search
from cedil.spec import Spec

RANGE_JOBS = 2
RANGE_REACH = 0.4  # of the input frequency, past the doubler's 66.7% ceiling


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vinj: float
    supply: float
    seed: str

    @classmethod
    def from_environment(cls, environment=os.environ) -> "Setting":
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VINJ", "SIGNOFF_VDD")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
        try:
            vinj, supply = float(environment["SIGNOFF_VINJ"]), float(environment["SIGNOFF_VDD"])
        except ValueError as error:
            raise BenchError(f"SIGNOFF_VINJ or SIGNOFF_VDD is not a number ({error})") from error
        setting = cls(Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                      Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_CORNER"], vinj, supply,
                      environment.get("SIGNOFF_SEED", ""))
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise BenchError(f"no file at {path}")
        return setting

    @property
    def bench(self) -> dict:
        """What every lock run of this setting shares."""
        return {"vinj": self.vinj, "header": self.header, "supply": self.supply}


def first_code(predicted: Path, corner: str, vinj: float) -> int:
    """The sizer's code for the corner and amplitude, where the trim search starts."""
    try:
        return int(json.loads(predicted.read_text())["first_codes"][corner][f"{vinj:g}"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{predicted}: no first code for {corner} at {vinj:g} V ({error!r})") from error


def shape(predicted: Path) -> list[float]:
    """The laid-out block's predicted free-running output frequency of each code at tt, in Hz."""
    try:
        return [float(value) * 1e6 for value in json.loads(predicted.read_text())["laid_out"]["free_running_mhz"]]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{predicted}: no laid-out free-running frequencies ({error!r})") from error


def trim_search(setting: Setting, spec: Spec, predicted: Path) -> search.Search:
    runs = setting.folder / "search"

    def run_at(code: int) -> lock.Result:
        return lock.run(setting.netlist, runs / f"code{code}", code=code, fin=spec.injection_frequency,
                        **setting.bench)

    first = first_code(predicted, setting.corner, setting.vinj)
    return search.find_code(run_at, first, 2 ** spec.trim_bits, spec.output_frequency, shape(predicted))


def _cpu(results) -> float:
    return sum(result.cpu_seconds for result in results)


def rail_gaps(result: lock.Result, supply: float) -> list[float]:
    """Each line's low level above VSS and high level below VDDO, in % of VDDO, LOP first."""
    gaps = []
    for line in ("lop", "lon"):
        low, high = result.levels[line]
        gaps += [100 * low / supply, 100 * (supply - high) / supply]
    return gaps


def lock_figures(found: search.Search, supply: float) -> list[tuple[str, float]]:
    """The lock bench's lines; duty_pct is printed for LOP, then for LON, and rail_gap_pct
    for LOP's low and high levels, then for LON's."""
    figures = [("runs", len(found.tried)), ("cpu_s", _cpu(found.tried.values())), ("locked", int(found.locked))]
    if not found.locked:
        return figures
    result = found.result
    return figures + [
        ("code", found.code),
        ("core_ua", result.core_ua),
        ("spur_dbc", result.spur_dbc),
        ("tlock_ns", result.tlock_ns),
        ("duty_pct", 100 * result.duty_lop),
        ("duty_pct", 100 * result.duty_lon),
    ] + [("rail_gap_pct", gap) for gap in rail_gaps(result, supply)]


def describe(found: search.Search) -> str:
    return "; ".join(f"code {code}: {'locked' if result.locked else result.lock.reason}"
                     f"{'' if result.antiphase else ', rings not in antiphase'}, {result.output_mhz:.2f} MHz"
                     for code, result in found.tried.items())


def lock_bench(setting: Setting, spec: Spec, predicted: Path) -> list[tuple[str, float]]:
    found = trim_search(setting, spec, predicted)
    print(f"trim search at {setting.corner}, {setting.vinj:g} V: {describe(found)}")
    return lock_figures(found, setting.supply)


def predicted_range(predicted: Path, vinj: float) -> float:
    """The sizer's laid-out locking range at tt, as a fraction."""
    try:
        return float(json.loads(predicted.read_text())["laid_out"]["amplitudes"][f"{vinj:g}"]["lock_pct"]) / 100
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{predicted}: no laid-out locking range at {vinj:g} V ({error!r})") from error


def range_bench(setting: Setting, spec: Spec, predicted: Path) -> list[tuple[str, float]]:
    """Locking range at the code that the trim search finds, by a sweep of the input frequency
    in steps of a quarter of the predicted band, then a bisection of each edge."""
    found = trim_search(setting, spec, predicted)
    print(f"trim search at {setting.corner}, {setting.vinj:g} V: {describe(found)}")
    figures = [("locked", int(found.locked))]
    if not found.locked:
        return figures + [("runs", len(found.tried)), ("cpu_s", _cpu(found.tried.values()))]

    centre = spec.injection_frequency
    expected = predicted_range(predicted, setting.vinj)
    results = []
    batches = iter(range(1000))

    # Each point is a lock run as the trim search's, less the four input periods that only
    # the spur needs. With the injection on from power-up instead, the bias was still
    # settling after 100 ns and no point locked.
    def locks(frequencies: list[float]) -> list[bool]:
        points = [dict(setting.bench, code=found.code, fin=frequency,
                       stop=lock.ENABLE + lock.LOCK_ALLOWANCE + lock.WINDOW_PERIODS / frequency)
                  for frequency in frequencies]
        batch = lock.run_many(setting.netlist, points, setting.folder / f"range{next(batches):02d}", RANGE_JOBS)
        results.extend(batch)
        return [result.locked for result in batch]

    step = max(centre * expected / 4, 4 * lockrange.RESOLUTION)
    band = lockrange.sweep(locks, centre, step, centre * RANGE_REACH)
    for edge, bounded in (("low", band.low_bounded), ("high", band.high_bounded)):
        if not bounded:
            print(f"the {edge} edge still locks {100 * RANGE_REACH:g}% from the centre; lock_pct is a lower bound")
    return figures + [
        ("code", found.code),
        ("lock_pct", band.lock_pct),
        ("f_low_mhz", 2 * band.f_low / 1e6),
        ("f_high_mhz", 2 * band.f_high / 1e6),
        ("predicted_pct", 100 * expected),
        ("runs", len(found.tried) + band.runs),
        ("cpu_s", _cpu(found.tried.values()) + _cpu(results)),
    ]


def pnoise_bench(setting: Setting, spec: Spec, predicted: Path) -> list[tuple[str, float]]:
    """Phase noise at the code that the trim search finds, with and without the input's noise."""
    found = trim_search(setting, spec, predicted)
    print(f"trim search at {setting.corner}, {setting.vinj:g} V: {describe(found)}")
    search_figures = [("runs", len(found.tried)), ("search_cpu_s", _cpu(found.tried.values()))]
    if not found.locked:
        return search_figures + [("locked", 0)]

    result = pnoise.run(setting.netlist, setting.folder / "pnoise", found.code, setting.vinj,
                        spec.injection_frequency, setting.header, setting.supply)
    for name, case in (("tracking", result.tracking), ("device", result.device)):
        print(f"{name} run: {case.reason}, {case.cpu_seconds:.0f} CPU s")
    if result.locked:
        averages = result.tracking.output.averages
        print(f"offset band {phase.BAND[0] / 1e6:g} to {phase.BAND[1] / 1e6:g} MHz, {averages} Welch averages "
              f"of {phase.SEGMENT * 1e6:g} us segments")
    return search_figures + [("code", found.code)] + result.figures()


def print_figures(figures: list[tuple[str, float]]) -> None:
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
