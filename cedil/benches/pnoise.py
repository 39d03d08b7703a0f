"""Phase noise of the locked doubler against its input's, with the block's device noise.

Each run is the lock bench's power-up transient, made long enough for a Welch average
over the offset band. The input's phase carries white noise, and a current source sits
across each MOSFET and poly resistor of the extracted block, sized from the models at
the device's operating point in the locked cycle. A second run keeps the same device
noise with a clean input, for the block's own share."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cedil import ngspice
from cedil.benches import lock, noise, phase, waveform

INPUT_LEVEL = -120.0      # dBc/Hz, the input's white phase noise (doc/benches.md)
INPUT_STEP = 5e-9         # s, the input noise's sample step, one input period
# The inputs are played as samples this far apart. A behavioural source whose sine took its
# phase from a node ran 35 times slower under KLU on the block with closed core rings.
INPUT_SAMPLE = 10e-12     # s
START = lock.ENABLE + lock.LOCK_ALLOWANCE
WINDOW = 2.05e-6          # s, two Welch segments and a margin for the edges
RATIO_LIMIT = 1e-4        # of the output's edge rate against twice the input's
PHASE_LIMIT = math.pi / 2  # rad, the largest phase error of a locked output
SEED = 1
PROBES = ("lop", "lon", "inp", "inn")
TOP = {"vddc": "vddc", "vddo": "vddo", "vss": "0", "inp": "inp", "inn": "inn", "ibias": "ibias",
       "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "lop": "lop", "lon": "lon"}


@dataclass(frozen=True)
class Case:
    locked: bool
    reason: str
    input: phase.Spectrum | None
    output: phase.Spectrum | None
    cpu_seconds: float


@dataclass(frozen=True)
class Result:
    tracking: Case
    device: Case
    sources: tuple[noise.Source, ...]
    cpu_seconds: float

    @property
    def locked(self) -> bool:
        return self.tracking.locked and self.device.locked

    def figures(self) -> list[tuple[str, float]]:
        figures = [("locked", int(self.locked)), ("sources", len(self.sources)),
                   ("cpu_s", self.cpu_seconds)]
        if not self.locked:
            return figures
        pn_in = self.tracking.input.band_dbc()
        pn_out = self.tracking.output.band_dbc()
        return figures + [
            ("input_level_dbc", INPUT_LEVEL),
            ("pn_in_dbc", pn_in),
            ("pn_out_dbc", pn_out),
            ("excess_db", abs(pn_out - (pn_in + 20 * math.log10(2)))),
            ("pn_device_dbc", self.device.output.band_dbc()),
            ("pn_floor_dbc", self.device.input.band_dbc()),
            ("band_low_mhz", phase.BAND[0] / 1e6),
            ("band_high_mhz", phase.BAND[1] / 1e6),
            ("averages", self.tracking.output.averages),
        ]


def stop_time() -> float:
    # A stop on the noise sources' step grid ended one trial run with "timestep too
    # small" there, so the stop lies a quarter step past it.
    return START + WINDOW + noise.STEP / 4


def input_phase(length: float, seed: int, level: float = INPUT_LEVEL, step: float = INPUT_STEP) -> np.ndarray:
    """White phase samples for L(f) = level: rms a, step apart and joined linearly, gives a
    one-sided S_phi of 2 a^2 step, and L is half of it."""
    count = math.ceil(length / step) + 2
    return np.random.default_rng(seed).normal(0.0, math.sqrt(10 ** (level / 10) / step), count)


def input_waves(vinj: float, fin: float, stop: float, phase_samples: np.ndarray | None,
                step: float = INPUT_SAMPLE) -> tuple[np.ndarray, np.ndarray]:
    """INP and INN sampled step apart from zero past stop: 0.5 V until the enable, then
    sines of vinj about it in antiphase, whose phase follows phase_samples, INPUT_STEP
    apart and joined linearly. Without samples the phase stays at zero."""
    time = np.arange(math.ceil(stop / step) + 2) * step
    angle = 2 * np.pi * fin * (time - lock.ENABLE)
    if phase_samples is not None:
        if (len(phase_samples) - 1) * INPUT_STEP < time[-1]:
            raise ValueError(f"{len(phase_samples)} phase samples end before {time[-1]:g} s")
        angle += np.interp(time, np.arange(len(phase_samples)) * INPUT_STEP, phase_samples)
    carrier = np.where(time >= lock.ENABLE, vinj * np.sin(angle), 0.0)
    return 0.5 + carrier, 0.5 - carrier


def deck(netlist: Path, models: str, code: int, stop: float, sources: str, input_source: str,
         supply: float = lock.SUPPLY) -> str:
    """The run; sources places the device noise and input_source drives INP and INN."""
    probes = " ".join(f"v({name})" for name in PROBES)
    inputs = f"{noise.TOLERANCE}\n{input_source}"
    return f"""* doubler phase noise
{lock.fixture(netlist, models, code, inputs, supply)}{sources}
.control
save {probes}
tran {lock.STEP} {stop} 0 {lock.STEP}
wrdata waves.txt {probes}
let finished = 1
print finished
.endc
.end
"""


def points_deck(netlist: Path, models: str, cell: noise.Cell, code: int, vinj: float, fin: float,
                stop: float, supply: float = lock.SUPPLY) -> tuple[str, list[str]]:
    """The lock transient, kept only over its last two input periods, with every device's gm
    and every device net; the deck and the vectors in the order that wrdata writes them."""
    nets = sorted({node for device in cell.devices for node in device.nodes
                   if noise.net(cell, node, TOP) != "0"})
    vectors = [device.gm for device in cell.devices if device.mos]
    vectors += [f"v({noise.net(cell, node, TOP)})" for node in nets]
    record = " ".join(vectors)
    text = f"""* doubler operating points in the locked cycle
{lock.fixture(netlist, models, code, lock.inputs(vinj, fin, lock.ENABLE), supply)}.control
save {record}
tran {lock.STEP} {stop} {stop - 2 / fin} {lock.STEP}
wrdata points.txt {record}
let finished = 1
print finished
.endc
.end
"""
    return text, vectors


def operating_points(netlist: Path, models: str, cell: noise.Cell, code: int, vinj: float, fin: float,
                     folder: Path, supply: float = lock.SUPPLY) -> tuple[list[noise.Bias], float]:
    """Each device's nets at the sample of its largest gm in the locked cycle, and the run's
    CPU seconds. A resistor takes the mean of its nets over the two periods."""
    stop = float(f"{lock.ENABLE + lock.LOCK_ALLOWANCE + 2 / fin:.8e}")
    text, vectors = points_deck(netlist, models, cell, code, vinj, fin, stop, supply)
    simulation = ngspice.run(text, folder, expect=("finished",))
    path = folder / "points.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise noise.NoiseError(f"{path}: unreadable ({error})") from error
    if data.shape[1] != 2 * len(vectors) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise noise.NoiseError(f"{path}: {data.shape} values for {len(vectors)} vectors")
    column = {name: data[:, 2 * index + 1] for index, name in enumerate(vectors)}

    def voltage(node, sample):
        name = noise.net(cell, node, TOP)
        if name == "0":
            return 0.0
        values = column[f"v({name})"]
        return float(values.mean() if sample is None else values[sample])

    biases = []
    for device in cell.devices:
        sample, gm = None, 0.0
        if device.mos:
            gm_values = column[device.gm]
            sample = int(np.argmax(gm_values))
            gm = float(gm_values[sample])
        biases.append(noise.Bias(device, tuple(voltage(node, sample) for node in device.nodes), gm))
    return biases, simulation.cpu_seconds


def read_waves(path: Path) -> tuple[np.ndarray, dict]:
    return lock.read_waves(path, PROBES)


def analyse(time, waves: dict, fin: float, start: float, stop: float, cpu_seconds: float) -> Case:
    """Both spectra of a run, or the reason that its output is not locked to the input.

    The output is locked when its crossings come at twice the rate of the input's, within
    RATIO_LIMIT, and stay within PHASE_LIMIT of their own fitted grid, so a slipped cycle
    or a missed edge anywhere in the window reads unlocked."""
    input_edges = phase.zero_crossings(time, waves["inp"] - waves["inn"], start, stop)
    output_edges = phase.zero_crossings(time, waves["lop"] - waves["lon"], start, stop)
    input_spectrum = phase.spectrum(input_edges, fin)

    def unlocked(reason: str) -> Case:
        return Case(False, reason, input_spectrum, None, cpu_seconds)

    if len(output_edges) < 2:
        return unlocked(f"{len(output_edges)} output crossings")
    gap = 1 / fin
    if output_edges[0] - start > gap or stop - output_edges[-1] > gap:
        return unlocked(f"output crossings from {output_edges[0]:.4g} to {output_edges[-1]:.4g} s only")
    ratio = waveform.frequency(output_edges) / waveform.frequency(input_edges)
    if abs(ratio / 2 - 1) > RATIO_LIMIT:
        return unlocked(f"output at {ratio:.6f} times the input's frequency")
    try:
        error = phase.phase_error(output_edges, 2 * fin)
        output_spectrum = phase.spectrum(output_edges, 2 * fin)
    except phase.PhaseNoiseError as failure:
        return unlocked(str(failure))
    if np.abs(error).max() > PHASE_LIMIT:
        return unlocked(f"output phase strays {np.abs(error).max():.3f} rad from its grid")
    return Case(True, "locked", input_spectrum, output_spectrum, cpu_seconds)


def simulate(netlist: Path, folder: Path, models: str, code: int, vinj: float, fin: float,
             pairs: list[tuple[str, str]], sources: list[noise.Source], input_noise: bool,
             supply: float = lock.SUPPLY) -> Case:
    stop = stop_time()
    devices = noise.device_sources(folder, pairs, sources, stop, SEED)
    phase_samples = input_phase(stop, SEED + 1) if input_noise else None
    input_source = noise.write_sources(folder, "inputs", ["%v(inp)", "%v(inn)"],
                                       list(input_waves(vinj, fin, stop, phase_samples)), INPUT_SAMPLE)
    simulation = ngspice.run(deck(netlist, models, code, stop, devices, input_source, supply),
                             folder, expect=("finished",))
    time, waves = read_waves(folder / "waves.txt")
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise waveform.WaveformError(f"{folder / 'waves.txt'} ends at {time[-1]:g} s, not at {stop:g} s")
    return analyse(time, waves, fin, START, stop, simulation.cpu_seconds)


def run(netlist: Path, folder: Path, code: int, vinj: float, fin: float, header: Path,
        supply: float = lock.SUPPLY, jobs: int = 2) -> Result:
    """Sources sized at the code's operating points, then the two runs side by side."""
    models = f".include {Path(header).resolve()}\n"
    cell = noise.read_cell(netlist)
    biases, points_cpu = operating_points(netlist, models, cell, code, vinj, fin, folder / "points", supply)
    sources, replicas_cpu = noise.size(biases, models, folder / "replicas")
    pairs = noise.cell_pairs(cell, sources, TOP)

    # Both runs draw the same device noise, so the second differs from the first only in its input.
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(simulate, netlist, folder / name, models, code, vinj, fin, pairs, sources, noisy,
                               supply) for name, noisy in (("tracking", True), ("device", False))]
        tracking, device = (future.result() for future in futures)
    cpu = points_cpu + replicas_cpu + tracking.cpu_seconds + device.cpu_seconds
    return Result(tracking, device, tuple(sources), cpu)
