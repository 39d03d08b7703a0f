"""One transient of the doubler from power-up with the injection enabled late, and its figures.

The supplies ramp from zero with every node discharged, the ring runs free until the
injection starts at the enable time, and the output is judged over the last 16 input
periods. The spur is read over the last 20. Batches of points run in parallel, one run
folder and one ngspice process a point."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cedil import ngspice
from cedil.benches import spectrum, waveform

SUPPLY = 1.0
REFERENCE = 5e-6
LOAD = 35e-15  # F on each LO line, the mixer's input
RAMP = 2e-9  # s, the supplies' rise from zero
WINDOW_PERIODS = 16
ENABLE = 20e-9  # s, injection held off after power-up
LOCK_ALLOWANCE = 100e-9  # s, the specification's lock time
STEP = 100e-12  # s, the largest time step (doc/benches.md)
FREQUENCY_SPAN = 50e-9
PROBES = ("lop", "lon", "xdut.a1", "xdut.b1", "xdut.a3", "xdut.b3", "xdut.vr", "xdut.vbn", "xdut.vbp")

# An LO line's rising crossing counts when it comes from below LINE_LOW of VDDO and goes on
# above LINE_HIGH, and one of LOP - LON when it swings from -DIFFERENCE to +DIFFERENCE of VDDO.
LINE_LOW, LINE_HIGH = 0.25, 0.75
DIFFERENCE = 0.5
PARAMETERS = ("process", "temp", "code", "vinj", "fin", "stop", "step", "enable", "header", "supply", "klu")


@dataclass(frozen=True)
class Result:
    locked: bool
    output_mhz: float
    ring_mhz: float
    core_ua: float
    tlock_ns: float
    spur_dbc: float
    duty_lop: float
    duty_lon: float
    vr: float
    vbn: float
    vbp: float
    levels: dict  # line: its low and high levels in the lock window, in V
    cpu_seconds: float
    lock: waveform.Lock
    antiphase: bool
    ngspice_core_ua: float = float("nan")

    def figures(self) -> dict:
        return {
            "locked": int(self.locked),
            "output_mhz": self.output_mhz,
            "ring_mhz": self.ring_mhz,
            "core_ua": self.core_ua,
            "tlock_ns": self.tlock_ns,
            "spur_dbc": self.spur_dbc,
            "duty_lop": self.duty_lop,
            "duty_lon": self.duty_lon,
            "vr": self.vr,
            "vbn": self.vbn,
            "vbp": self.vbp,
            **{f"{line}_{name}": level for line, pair in self.levels.items()
               for name, level in zip(("low", "high"), pair)},
            "cpu_seconds": self.cpu_seconds,
        }


def inputs(vinj: float, fin: float, enable: float) -> str:
    """The antiphase input sources, each held at 0.5 V until the enable."""
    return (f"vinp inp 0 dc 0.5 sin(0.5 {vinj} {fin} {enable})\n"
            f"vinn inn 0 dc 0.5 sin(0.5 {-vinj} {fin} {enable})")


def fixture(netlist: Path, models: str, code: int, sources: str, supply: float = SUPPLY, klu: bool = True) -> str:
    """The power-up deck up to its control block, the same for every bench of the block:
    the models, the block, its supplies ramped from zero, the reference, the trim code,
    the input sources given and the LO loads."""
    if code not in range(8):
        raise ValueError(f"trim code {code!r} is not one of 0 to 7")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist at {netlist}")
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 pwl(0 0 {RAMP} {supply * ((code >> bit) & 1)})"
                      for bit in range(3))
    return f"""{models}.include {netlist}
{".option klu" if klu else "* Sparse 1.3, the default solver"}
vddc vddc 0 pwl(0 0 {RAMP} {supply})
vddo vddo 0 pwl(0 0 {RAMP} {supply})
iref ibias 0 {REFERENCE}
{trims}
{sources}
cp lop 0 {LOAD}
cn lon 0 {LOAD}
xdut vddc vddo 0 inp inn ibias trim0 trim1 trim2 lop lon doubler
"""


def deck(netlist: Path, models: str, code: int, vinj: float, fin: float, stop: float, step: float,
         enable: float, supply: float = SUPPLY, klu: bool = True) -> str:
    """The lock transient; models holds the model and temperature lines."""
    if fin <= 0 or vinj < 0 or step <= 0 or stop <= WINDOW_PERIODS / fin:
        raise ValueError(f"lock bench: fin {fin:g}, vinj {vinj:g}, step {step:g} and stop {stop:g} "
                         f"leave no window of {WINDOW_PERIODS} input periods")
    probes = " ".join(f"v({name})" for name in PROBES)
    window = stop - WINDOW_PERIODS / fin
    return f"""* doubler lock transient, injection enabled at {enable:g} s
{fixture(netlist, models, code, inputs(vinj, fin, enable), supply, klu)}.control
save {probes} i(vddc)
tran {step} {stop} 0 {step}
wrdata waves.txt {probes} i(vddc)
meas tran core_average avg i(vddc) from={window} to={stop}
let finished = 1
print finished
.endc
.end
"""


def read_waves(path: Path, names: tuple[str, ...] = (*PROBES, "i(vddc)")) -> tuple[np.ndarray, dict]:
    """The time axis and one array a vector, from the columns that wrdata wrote for names."""
    if not path.is_file():
        raise waveform.WaveformError(f"no waves file at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise waveform.WaveformError(f"{path}: unreadable row ({error})") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise waveform.WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                                     f"expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise waveform.WaveformError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise waveform.WaveformError(f"{path}: the time columns differ")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def _clipped(time, value, start: float, stop: float):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise waveform.WaveformError("time and value must be equal arrays with time rising strictly")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise waveform.WaveformError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return points, np.interp(points, time, value)


def window_mean(time, value, start: float, stop: float) -> float:
    """Time average of a piecewise-linear waveform over [start, stop]."""
    points, values = _clipped(time, value, start, stop)
    return float(np.trapezoid(values, points) / (stop - start))


def duty(time, value, level: float, start: float, stop: float) -> float:
    """Fraction of [start, stop] in which a piecewise-linear waveform lies above the level."""
    points, values = _clipped(time, value, start, stop)
    high = np.maximum(values[:-1], values[1:])
    low = np.minimum(values[:-1], values[1:])
    span = np.where(high > low, high - low, 1.0)
    share = np.where(low >= level, 1.0, np.where(high <= level, 0.0, (high - level) / span))
    return float(np.sum(share * np.diff(points)) / (stop - start))


def lock_time(edges, input_period: float, enable: float, stop: float, lines: dict | None = None) -> float:
    """Seconds from the enable to the first of 16 input periods that meet the lock test,
    with each line of lines judged on its own as well.

    The input periods are counted from the enable, and a window must end by stop. The
    result is NaN when no window meets the test."""
    if input_period <= 0 or stop <= enable:
        raise waveform.WaveformError(f"lock time: period {input_period:g} s, enable {enable:g} s "
                                     f"and stop {stop:g} s")
    periods = int(np.floor((stop - enable) / input_period + 1e-6))
    for first in range(periods - WINDOW_PERIODS + 1):
        start = enable + first * input_period
        if waveform.judge_lock(edges, input_period, start, start + WINDOW_PERIODS * input_period, lines).locked:
            return first * input_period
    return float("nan")


def rings_in_antiphase(time, a1, b1, input_period: float, stop: float) -> bool:
    """A1 against B1, each at the middle of its own swing over the last 50 ns."""
    return waveform.rings_in_antiphase(time, a1, b1, stop - WINDOW_PERIODS * input_period,
                                       stop - FREQUENCY_SPAN, stop)


def _recent_mhz(edges, stop: float) -> float:
    recent = edges[edges >= stop - FREQUENCY_SPAN]
    return float(waveform.frequency(recent)) / 1e6 if len(recent) >= 2 else float("nan")


def analyse(folder: Path, fin: float, stop: float, enable: float, cpu_seconds: float,
            supply: float = SUPPLY) -> Result:
    time, waves = read_waves(folder / "waves.txt")
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise waveform.WaveformError(f"{folder / 'waves.txt'} ends at {time[-1]:g} s, not at {stop:g} s")
    input_period = 1 / fin
    start = stop - WINDOW_PERIODS * input_period

    # lock over the last 16 input periods, of LOP - LON and of each line, each edge counted
    # only where it swings through its thresholds
    output_edges = waveform.swing_crossings(time, waves["lop"] - waves["lon"], -DIFFERENCE * supply,
                                            DIFFERENCE * supply)
    lines = {name.upper(): waveform.swing_crossings(time, waves[name], LINE_LOW * supply, LINE_HIGH * supply)
             for name in ("lop", "lon")}
    lock = waveform.judge_lock(output_edges, input_period, start, stop, lines)
    antiphase = rings_in_antiphase(time, waves["xdut.a1"], waves["xdut.b1"], input_period, stop)
    locked = lock.locked and antiphase

    # ring frequency from A3 at its own mid level
    tail = time >= stop - FREQUENCY_SPAN
    a3 = waves["xdut.a3"]
    ring_edges = waveform.crossings(time, a3, 0.5 * (a3[tail].max() + a3[tail].min()))

    # A run that ends unlocked has no lock time, even if it held lock for a while.
    settling = float("nan")
    if locked and enable < stop:
        settling = lock_time(output_edges, input_period, enable, stop, lines)

    # spur over the last 20 input periods of a locked run
    spur = float("nan")
    if locked:
        spur = spectrum.worst_spur_dbc(time, waves["lop"], waves["lon"], fin, stop)

    return Result(
        locked=locked,
        output_mhz=_recent_mhz(output_edges, stop),
        ring_mhz=_recent_mhz(ring_edges, stop),
        core_ua=-1e6 * window_mean(time, waves["i(vddc)"], start, stop),
        tlock_ns=1e9 * settling,
        spur_dbc=spur,
        duty_lop=duty(time, waves["lop"], supply / 2, start, stop),
        duty_lon=duty(time, waves["lon"], supply / 2, start, stop),
        vr=window_mean(time, waves["xdut.vr"], start, stop),
        vbn=window_mean(time, waves["xdut.vbn"], start, stop),
        vbp=window_mean(time, waves["xdut.vbp"], start, stop),
        levels={name: waveform.levels(time, waves[name], start, stop) for name in ("lop", "lon")},
        cpu_seconds=cpu_seconds,
        lock=lock,
        antiphase=antiphase,
    )


def stop_time(fin: float, allowance: float = LOCK_ALLOWANCE) -> float:
    """A run's length that leaves the allowance after the enable, then the spur's window,
    whose last 16 input periods are the lock test's."""
    return ENABLE + allowance + spectrum.SPUR_PERIODS / fin


def run(netlist: Path, folder: Path, process="tt", temp=27.0, code=4, vinj=0.1, fin=200e6,
        stop=None, step=STEP, enable=ENABLE, header: Path | None = None, supply=SUPPLY, klu=True) -> Result:
    """One lock run. A header file, such as the one that signoff writes, stands in for
    the process and temperature."""
    if stop is None:
        stop = stop_time(fin)
    models = ngspice.header(process, temp) if header is None else f".include {Path(header).resolve()}\n"

    # ngspice ends the waveform at the stop time as printed and wrdata writes nine
    # digits, so the stop is rounded to those before the windows are laid from it
    stop, enable = float(f"{stop:.8e}"), float(f"{enable:.8e}")
    simulation = ngspice.run(deck(netlist, models, code, vinj, fin, stop, step, enable, supply, klu), folder,
                             expect=("finished", "core_average"))
    result = analyse(folder, fin, stop, enable, simulation.cpu_seconds, supply)
    return replace(result, ngspice_core_ua=-1e6 * simulation.figures["core_average"])


def run_many(netlist: Path, points: list[dict], folder: Path, jobs: int = 4) -> list[Result]:
    """Runs each point, a dict of run's parameters, in a folder of its own; results in order.

    A failed run raises and cancels the points that have not started."""
    if jobs < 1:
        raise ValueError(f"jobs {jobs} must be at least 1")
    for index, point in enumerate(points):
        unknown = set(point) - set(PARAMETERS)
        if unknown:
            raise ValueError(f"point {index}: unknown parameters {', '.join(sorted(unknown))}")

    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run, netlist, Path(folder) / f"point{index:03d}", **point)
                   for index, point in enumerate(points)]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
