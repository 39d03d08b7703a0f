"""Device noise for transient benches, as current sources sized from the models.

ngspice's transient has no device noise, so each MOSFET and poly resistor of the
extracted cell gets a current source across its drain and source (or its two ends).
Each source's white level and flicker are what .noise gives for a replica of the same
device, held between ideal sources at the device's operating point."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import welch

from cedil import ngspice

BOLTZMANN = 1.380649e-23
STEP = 100e-12            # s, the sources' sample step
FLICKER_AT = (1e6, 10e6)  # Hz, where the models' flicker is read
WHITE_AT = 10e6           # Hz
FLICKER_SHARE = 0.01      # flicker below this share of the white level at 1 MHz is left out
SEED = 1
GROUP = 32                # sources a filesource

# ngspice lowers trtol from 7 to 1 for a deck with an XSPICE device, which made a run of
# the extracted block half again as long, and these sources are plain linear waveforms,
# so they run at ngspice's default as the lock bench does.
TOLERANCE = ".option xtrtol=7"
SEGMENT = 4e-6            # s, the static check's Welch segment
NOISY = ("nfet", "pfet", "res_")


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str                 # instance in the cell, lower case
    model: str
    nodes: tuple[str, ...]    # nets as the cell names them, lower case
    parameters: str

    @property
    def mos(self) -> bool:
        return "fet" in self.model

    @property
    def ends(self) -> tuple[str, str]:
        """The nets that the noise current flows between: drain and source, or a resistor's ends."""
        return (self.nodes[0], self.nodes[2]) if self.mos else (self.nodes[0], self.nodes[1])

    @property
    def gm(self) -> str:
        """The ngspice vector of the transconductance of this device inside xdut."""
        return self.gm_at(f"xdut.{self.name}")

    def gm_at(self, path: str) -> str:
        return f"@m.{path}.m{self.model}[gm]"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


def read_cell(netlist: Path, name: str = "doubler") -> Cell:
    """The ports and the noisy devices of one subcircuit of a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise NoiseError(f"no netlist at {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = tuple(word.lower() for word in words[2:]), True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if len(models) != 1 or models[0] < 3:
                raise NoiseError(f"{path}: unreadable instance line: {line}")
            model = words[models[0]]
            if any(kind in model for kind in NOISY):
                nodes = tuple(word.lower() for word in words[1:models[0]])
                if len(nodes) != (4 if "fet" in model else 3):
                    raise NoiseError(f"{path}: {words[0]} has {len(nodes)} nets for {model}")
                devices.append(Device(keyword, model, nodes, " ".join(words[models[0] + 1:])))
    if ports is None:
        raise NoiseError(f"{path}: no subcircuit {name}")
    if inside:
        raise NoiseError(f"{path}: subcircuit {name} has no .ends")
    if not devices:
        raise NoiseError(f"{path}: subcircuit {name} holds no MOSFET or poly resistor")
    return Cell(name.lower(), ports, tuple(devices))


def net(cell: Cell, node: str, top: dict) -> str:
    """A net of the cell as the testbench reaches it: a port by its top-level net, any
    other through the instance, xdut."""
    if node in cell.ports:
        return top[node]
    return f"xdut.{node}"


@dataclass(frozen=True)
class Bias:
    device: Device
    voltages: tuple[float, ...]   # of its nets, in the cell's order
    gm: float                     # S, 0 for a resistor


@dataclass(frozen=True)
class Source:
    device: Device
    white: float      # A^2/Hz, one-sided
    flicker: float    # A^2/Hz at FLICKER_AT[0], 0 where it is left out
    alpha: float      # flicker slope, 0 where it is left out
    gm: float

    @property
    def gamma(self) -> float:
        """The white level over 4kT gm at 27 C."""
        if self.gm <= 0:
            return math.nan
        return self.white / (4 * BOLTZMANN * 300.15 * self.gm)

    def density(self, frequency) -> np.ndarray:
        frequency = np.asarray(frequency, dtype=float)
        if self.flicker == 0:
            return np.full_like(frequency, self.white)
        return self.white + self.flicker * (FLICKER_AT[0] / frequency) ** self.alpha

    def samples(self, count: int, step: float, generator: np.random.Generator) -> np.ndarray:
        """Current samples step apart whose one-sided density, joined linearly and below a
        tenth of 1/step, is the source's.

        White samples of rms a have a density of 2 a^2 step. The flicker is white noise
        shaped in frequency over a period of the next power of two of samples, with no
        component at zero frequency."""
        white = generator.normal(0.0, math.sqrt(self.white / (2 * step)), count)
        if self.flicker == 0:
            return white
        length = 1 << (count - 1).bit_length()
        frequency = np.fft.rfftfreq(length, step)
        shape = np.zeros_like(frequency)
        shape[1:] = np.sqrt(self.flicker * (FLICKER_AT[0] / frequency[1:]) ** self.alpha / (2 * step))
        flicker = np.fft.irfft(np.fft.rfft(generator.normal(0.0, 1.0, length)) * shape, length)
        return white + flicker[:count]


def write_sources(folder: Path, name: str, ports: list[str], columns: list[np.ndarray], step: float) -> str:
    """An XSPICE filesource whose file holds one column a port, and the deck lines that
    place it. Each port is an ngspice port spec such as %id(a b) or %v(phase).

    ngspice's trnoise draws a new sequence on every run whatever seed it is given, so
    the bench draws its own sequences with fixed seeds and plays them through this."""
    if not columns or len(columns) != len(ports) or len({len(column) for column in columns}) != 1:
        raise NoiseError(f"{name}: {len(ports)} ports for {len(columns)} columns of unequal or no length")
    folder.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([np.arange(len(columns[0])) * step, *columns])
    np.savetxt(folder / f"{name}.txt", table, fmt="%.6e")
    zeros = " ".join("0" for _ in ports)
    ones = " ".join("1" for _ in ports)
    return (f"a{name} [{' '.join(ports)}] {name}\n"
            f".model {name} filesource (file=\"{name}.txt\" amploffset=[{zeros}]\n"
            f"+ amplscale=[{ones}]\n"
            f"+ timeoffset=0 timescale=1 timerelative=false amplstep=false)")


def device_sources(folder: Path, pairs: list[tuple[str, str]], sources: list[Source], length: float,
                   seed: int, step: float = STEP) -> str:
    """One current source a device between its pair of testbench nets, over length seconds."""
    if len(pairs) != len(sources):
        raise NoiseError(f"{len(pairs)} net pairs for {len(sources)} sources")
    count = math.ceil(length / step) + 2
    generator = np.random.default_rng(seed)
    columns = [source.samples(count, step, generator) for source in sources]
    ports = [f"%id({first} {second})" for first, second in pairs]

    # ngspice stopped without a word on a filesource of 120 columns, so they go in groups
    groups = range(0, len(ports), GROUP)
    return "\n".join(write_sources(folder, f"devicenoise{index}", ports[start:start + GROUP],
                                   columns[start:start + GROUP], step)
                     for index, start in enumerate(groups))


def cell_pairs(cell: Cell, sources: list[Source], top: dict) -> list[tuple[str, str]]:
    return [tuple(net(cell, node, top) for node in source.device.ends) for source in sources]


def replica_deck(biases: list[Bias], models: str) -> str:
    """Each device between ideal sources at its operating point, its terminal current copied
    into one noiseless 1 ohm load, so that .noise reports each replica's own contributions."""
    lines = [f"* device noise at each operating point", models.rstrip()]
    for index, bias in enumerate(biases):
        device = bias.device
        nets = [f"n{index}_{position}" for position in range(len(device.nodes))]
        for position, voltage in enumerate(bias.voltages):
            lines.append(f"v{index}_{position} {nets[position]} 0 dc {voltage:.6g}")
        lines.append(f"vsense{index} {nets[0]} {nets[0]}x 0")
        lines.append(f"xreplica{index} {nets[0]}x {' '.join(nets[1:])} {device.model} {device.parameters}")
        lines.append(f"fcopy{index} 0 out vsense{index} 1")
    lines += [
        "rout out 0 1 noisy=0",
        "vdrive drive 0 dc 0 ac 1",
        "rdrive drive 0 1 noisy=0",
        ".control",
        f"noise v(out) vdrive lin 2 {FLICKER_AT[0]:g} {FLICKER_AT[1]:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write contributions.raw",
        "let finished = 1",
        "print finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of an ASCII raw file of real values."""
    if not path.is_file():
        raise NoiseError(f"no raw file at {path}")
    text = path.read_text().splitlines()
    try:
        variables = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [text[start + index].split()[1] for index in range(variables)]
        values = " ".join(text[text.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: unreadable header ({error})") from error
    if len(values) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(values)} values for {points} points of {variables} vectors")
    try:
        table = np.array(values, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def contributions(vectors: dict, index: int) -> tuple[np.ndarray, np.ndarray]:
    """Total and flicker density, in A^2/Hz at FLICKER_AT, of replica index.

    ngspice writes, for each element inside the replica, its total and then its parts
    under the total's name and a suffix. The totals are summed, and so are the parts
    whose suffix is 1overf."""
    marker = f"xreplica{index}."
    names = [name for name in vectors if name.startswith("onoise") and marker in name]
    if not names:
        raise NoiseError(f"no noise contribution of replica {index}")
    totals = [name for name in names
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)]
    total = sum(vectors[name] ** 2 for name in totals)
    flicker = sum((vectors[name] ** 2 for name in names if name.endswith("1overf") and name not in totals),
                  np.zeros(len(FLICKER_AT)))
    return np.asarray(total, dtype=float), np.asarray(flicker, dtype=float)


def size(biases: list[Bias], models: str, folder: Path) -> tuple[list[Source], float]:
    """One source for each device, from .noise of its replica, and the run's CPU seconds."""
    if not biases:
        raise NoiseError("no device to size")
    run = ngspice.run(replica_deck(biases, models), folder, expect=("finished",))
    vectors = read_raw(folder / "contributions.raw")
    frequency = vectors.get("frequency")
    if frequency is None or not np.allclose(frequency, FLICKER_AT):
        raise NoiseError(f"{folder}: noise frequencies {frequency} are not {FLICKER_AT}")

    return [source(bias, *contributions(vectors, index)) for index, bias in enumerate(biases)], run.cpu_seconds


def source(bias: Bias, total, flicker) -> Source:
    """A device's source from its total and flicker densities at FLICKER_AT."""
    white = float(total[1] - flicker[1])
    if not white > 0:
        raise NoiseError(f"{bias.device.name}: white level of {white:g} A^2/Hz")
    low = float(flicker[0])
    if not low > FLICKER_SHARE * white:
        return Source(bias.device, white, 0.0, 0.0, bias.gm)
    if not flicker[1] > 0:
        raise NoiseError(f"{bias.device.name}: no flicker at {FLICKER_AT[1]:g} Hz beside {low:g} A^2/Hz at "
                         f"{FLICKER_AT[0]:g} Hz")
    alpha = math.log10(low / flicker[1]) / math.log10(FLICKER_AT[1] / FLICKER_AT[0])
    if not 0 < alpha < 2:
        raise NoiseError(f"{bias.device.name}: flicker slope {alpha:.3g} outside 0 to 2")
    return Source(bias.device, white, low, alpha, bias.gm)


def voltage_density(time, value, start: float, stop: float, segment: float = SEGMENT):
    """One-sided Welch density of a node voltage from a transient, in V^2/Hz.

    The waveform is resampled at the sources' step before the estimate."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)) \
            or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise NoiseError("time and value must be equal finite arrays with time rising strictly")
    if start < time[0] or stop > time[-1] or stop - start < 2 * segment:
        raise NoiseError(f"window {start:g} to {stop:g} s does not hold two segments of {segment:g} s "
                         f"within {time[0]:g} to {time[-1]:g} s")
    grid = np.arange(start, stop, STEP)
    samples = np.interp(grid, time, value)
    length = round(segment / STEP)
    return welch(samples, fs=1 / STEP, window="hann", nperseg=length, noverlap=length // 2,
                 detrend="linear", scaling="density")


def band_mean(frequency, density, low: float, high: float) -> float:
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than two bins from {low:g} to {high:g} Hz")
    return float(np.mean(np.asarray(density)[inside]))


# Static cases: a ring inverter biased at its own trip point, and a DAC unit leg with the
# reference that it mirrors, each on a node whose noise .noise also gives.
STATIC_RING_SUPPLY = 0.8    # V on the inverter's source, near the ring supply in lock
STATIC_RING_LOAD = 15e-15   # F, about a ring net's wiring
STATIC_LEG_LOAD = 20e3      # ohm, noiseless, holding the leg's drain near 0.6 V
STATIC_LENGTH = 40e-6       # s, ten segments
STATIC_BANDS = ((1e6, 10e6), (1e6, 4e6), (4e6, 7e6), (7e6, 10e6))


@dataclass(frozen=True)
class StaticCase:
    name: str
    node: str
    devices: tuple[tuple[str, Device, tuple[str, ...]], ...]   # instance, device, nets
    fixture: str

    def circuit(self) -> str:
        lines = [f"{name} {' '.join(nets)} {device.model} {device.parameters}"
                 for name, device, nets in self.devices]
        return self.fixture + "\n" + "\n".join(lines) + "\n"


def static_cases(schematic: Path, reference: float) -> list[StaticCase]:
    """The two static cases, with the ring's stage-1 inverter and the DAC's first unit leg
    and reference as the schematic sizes them."""
    cell = read_cell(schematic)
    found = {device.name: device for device in cell.devices}
    missing = [name for name in ("xma1n", "xma1p", "xmd1", "xmref") if name not in found]
    if missing:
        raise NoiseError(f"{schematic}: no {', '.join(missing)}")
    ring = StaticCase("ring inverter", "x", (
        ("xn", found["xma1n"], ("x", "x", "0", "0")),
        ("xp", found["xma1p"], ("x", "x", "vr", "vddc")),
    ), f"vvddc vddc 0 1.0\nvvr vr 0 {STATIC_RING_SUPPLY}\ncload x 0 {STATIC_RING_LOAD}")
    leg = StaticCase("DAC leg", "out", (
        ("xref", found["xmref"], ("g", "g", "vddc", "vddc")),
        ("xleg", found["xmd1"], ("out", "g", "vddc", "vddc")),
    ), f"vvddc vddc 0 1.0\niref g 0 {reference}\nrload out 0 {STATIC_LEG_LOAD} noisy=0\ncload out 0 100f")
    return [ring, leg]


def static_biases(case: StaticCase, models: str, folder: Path) -> list[Bias]:
    """Each device's nets and gm at the case's DC operating point."""
    nodes = sorted({node for _, _, nets in case.devices for node in nets if node != "0"})
    prints = [f"print v({node})" for node in nodes]
    prints += [f"print {device.gm_at(name)}" for name, device, _ in case.devices]
    deck = "\n".join([f"* {case.name}, operating point", models.rstrip(), case.circuit(), ".control", "op",
                      *prints, "let finished = 1", "print finished", ".endc", ".end"]) + "\n"
    log = ngspice.run(deck, folder, expect=("finished",)).log
    values = {}
    for line in log.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                values[name.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    biases = []
    for name, device, nets in case.devices:
        key = device.gm_at(name).lower()
        missing = [node for node in nets if node != "0" and f"v({node})" not in values]
        if key not in values or missing:
            raise NoiseError(f"{case.name}: no operating point of {name} in {folder / 'ngspice.log'}")
        voltages = tuple(0.0 if node == "0" else values[f"v({node})"] for node in nets)
        biases.append(Bias(device, voltages, values[key]))
    return biases


@dataclass(frozen=True)
class StaticCheck:
    name: str
    bands: tuple[tuple[float, float, float, float], ...]   # low, high, transient, .noise in V^2/Hz
    sources: tuple[Source, ...]
    cpu_seconds: float

    def differences(self) -> list[float]:
        return [10 * math.log10(transient / reference) for _, _, transient, reference in self.bands]


def static_check(case: StaticCase, models: str, folder: Path, length: float = STATIC_LENGTH,
                 seed: int = SEED) -> StaticCheck:
    """The case's output noise from its sources in a transient against .noise, over the bands."""
    biases = static_biases(case, models, folder / "op")
    sources, _ = size(biases, models, folder / "replicas")
    nets = {device.name: dict(zip(device.nodes, case_nets)) for _, device, case_nets in case.devices}
    pairs = [tuple(nets[source.device.name][node] for node in source.device.ends) for source in sources]
    length = float(f"{length:.8e}")
    lines = device_sources(folder / "transient", pairs, sources, length, seed)
    transient = "\n".join([f"* {case.name}, transient with device noise sources", models.rstrip(),
                           TOLERANCE, case.circuit(), lines, ".control",
                           f"save v({case.node})", f"tran {STEP} {length} 0 {STEP}",
                           f"wrdata waves.txt v({case.node})", "let finished = 1", "print finished",
                           ".endc", ".end"]) + "\n"
    run = ngspice.run(transient, folder / "transient", expect=("finished",))
    try:
        data = np.loadtxt(folder / "transient" / "waves.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{folder / 'transient' / 'waves.txt'}: unreadable ({error})") from error
    if data.shape[1] != 2:
        raise NoiseError(f"{folder / 'transient' / 'waves.txt'}: {data.shape[1]} columns")
    # the first segment is left out, while the sources' flicker settles from zero
    frequency, density = voltage_density(data[:, 0], data[:, 1], SEGMENT, length)

    points = round((STATIC_BANDS[0][1] - STATIC_BANDS[0][0]) * SEGMENT) + 1
    reference_deck = "\n".join([f"* {case.name}, .noise", models.rstrip(), case.circuit(),
                                "vdrive drive 0 dc 0 ac 1", "rdrive drive 0 1 noisy=0", ".control",
                                f"noise v({case.node}) vdrive lin {points} {STATIC_BANDS[0][0]:g} "
                                f"{STATIC_BANDS[0][1]:g}", "setplot noise1", "set filetype=ascii",
                                "write spectrum.raw frequency onoise_spectrum", "let finished = 1",
                                "print finished", ".endc", ".end"]) + "\n"
    reference_run = ngspice.run(reference_deck, folder / "noise", expect=("finished",))
    vectors = read_raw(folder / "noise" / "spectrum.raw")
    reference_frequency, reference = vectors["frequency"], vectors["onoise_spectrum"] ** 2

    bands = []
    for low, high in STATIC_BANDS:
        inside = (reference_frequency >= low - 1) & (reference_frequency <= high + 1)
        bands.append((low, high, band_mean(frequency, density, low - 1, high + 1), float(reference[inside].mean())))
    cpu = run.cpu_seconds + reference_run.cpu_seconds
    return StaticCheck(case.name, tuple(bands), tuple(sources), cpu)
