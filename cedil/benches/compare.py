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

        # The search starts at the predicted centre, shifted from the measured free-running
        # frequency as the model shifts it. At 200 mV the schematic's A3 stops switching
        # near the free-running frequency.
        free_input = free[code].ring_mhz * 1e6 / 2
        centre = free_input * figures["centre_mhz"] / prediction["free_running_mhz"][code]
        locks = lockrange.simulated_locks(netlist, runs / f"range{amplitude}", code=code, vinj=float(amplitude),
                                          jobs=jobs, stop=stop, enable=lock.ENABLE)
        found = lockrange.measure(locks, centre, 0.6 * free_input, 1.4 * free_input, resolution)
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


# The lock bench runs with KLU and a 100 ps largest step. This holds one run against
# ngspice's default solver at a 20 ps step.
REFERENCE = {"klu": False, "step": 20e-12}
BENCH = {"klu": True, "step": lock.STEP}


def step_check(netlist: Path, runs: Path, code: int, vinj: float, input_frequency: float) -> str:
    """The bench's setting beside the reference at tt, as a table."""
    points = [dict(setting, code=code, vinj=vinj, fin=input_frequency) for setting in (REFERENCE, BENCH)]
    reference, bench = lock.run_many(netlist, points, runs, jobs=2)
    rows = [("locked", "{:d}", lambda result: int(result.locked)),
            ("core_ua", "{:.3f}", lambda result: result.core_ua),
            ("spur_dbc", "{:.2f}", lambda result: result.spur_dbc),
            ("tlock_ns", "{:.0f}", lambda result: result.tlock_ns),
            ("duty of LOP (%)", "{:.2f}", lambda result: 100 * result.duty_lop),
            ("duty of LON (%)", "{:.2f}", lambda result: 100 * result.duty_lon),
            ("largest phase drift (of an output period)", "{:.4f}",
             lambda result: max(result.lock.even_drift, result.lock.odd_drift)),
            ("CPU s", "{:.1f}", lambda result: result.cpu_seconds)]
    lines = ["| Figure | Sparse, 20 ps | KLU, 100 ps |", "| --- | --- | --- |"]
    lines += [f"| {name} | {form.format(read(reference))} | {form.format(read(bench))} |" for name, form, read in rows]
    return "\n".join(lines)
