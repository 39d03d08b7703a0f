"""The sizer's predicted figures beside the ones that ngspice gives for a netlist at tt.

The schematic is held against the predictions without wiring and an extracted netlist
against those with the sizer's wiring estimate. The range is found by bisection of both
edges, so this takes some tens of runs. It makes the tables of the sizer's report and
is not part of CI."""

import json
from dataclasses import dataclass
from pathlib import Path

from cedil.benches import lock, range as lockrange


@dataclass(frozen=True)
class Row:
    figure: str
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        return (self.predicted - self.simulated) / self.simulated


def compare(folder: Path, netlist: Path, runs: Path, laid_out: bool, input_frequency: float,
            jobs: int = 4, allowance: float = lock.LOCK_ALLOWANCE,
            resolution: float = lockrange.RESOLUTION) -> list[Row]:
    """Predicted against simulated figures. Each lock run leaves allowance after the enable
    for the lock to settle before the lock test's window."""
    prediction = json.loads((folder / "predicted.json").read_text())["laid_out" if laid_out else "schematic"]
    stop = lock.stop_time(input_frequency, allowance)
    codes = len(prediction["free_running_mhz"])
    free = lock.run_many(netlist, [dict(code=code, vinj=0.0, fin=input_frequency, stop=stop, enable=lock.ENABLE)
                                   for code in range(codes)], runs / "free", jobs)
    rows = [Row(f"free-running, code {code} (MHz)", expected, result.ring_mhz)
            for code, (expected, result) in enumerate(zip(prediction["free_running_mhz"], free))]

    for amplitude, figures in prediction["amplitudes"].items():
        code = figures["locking_code"]
        centre = free[code].ring_mhz * 1e6 / 2
        locks = lockrange.simulated_locks(netlist, runs / f"range{amplitude}", code=code, vinj=float(amplitude),
                                          jobs=jobs, stop=stop, enable=lock.ENABLE)
        found = lockrange.measure(locks, centre, 0.6 * centre, 1.4 * centre, resolution)
        middle = (found.f_low + found.f_high) / 2
        points = [dict(code=code, vinj=float(amplitude), fin=middle, stop=stop, enable=lock.ENABLE),
                  dict(code=codes - 1, vinj=float(amplitude), fin=free[-1].ring_mhz * 1e6 / 2, stop=stop,
                       enable=lock.ENABLE)]
        centred, top = lock.run_many(netlist, points, runs / f"current{amplitude}", jobs)
        bound = "" if found.low_bounded and found.high_bounded else ", at least"
        rows += [
            Row(f"{amplitude} V, code {code}, locking range (%{bound})", figures["lock_pct"], found.lock_pct),
            Row(f"{amplitude} V, code {code}, band centre (MHz)", figures["centre_mhz"], 2 * middle / 1e6),
            Row(f"{amplitude} V, code {code}, VDDC current (uA)", figures["core_ua_locking"], centred.core_ua),
            Row(f"{amplitude} V, top code, VDDC current (uA)", figures["core_ua_top"], top.core_ua),
            Row(f"{amplitude} V, code {code}, lock time (ns)", figures["tlock_ns"], centred.tlock_ns),
        ]
    return rows


def table(rows: list[Row]) -> str:
    lines = ["| Figure | Predicted | Simulated | Error |", "| --- | --- | --- | --- |"]
    lines += [f"| {row.figure} | {row.predicted:.1f} | {row.simulated:.1f} | {100 * row.error:+.0f}% |"
              for row in rows]
    return "\n".join(lines)
