"""gm/ID tables of the kit's two low-Vt transistors, swept with ngspice and read back by interpolation.

One ngspice run for each device and corner sweeps VGS and VDS at every length of the
table, at one reference width, and the drain current, gm, gds and Cgg are stored per
micron of that width. A lookup interpolates the logarithm of each figure linearly in
log L, VGS and log VDS, and refuses any point outside the grid."""

import bisect
import json
import math
import os
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from cedil import kit, ngspice
from cedil.circuit import NFET, PFET

FORMAT = "cedil-gmid-1"
TABLES = Path("build/gmid")

# 2 um sits inside the 1 to 3 um width bin of both devices' models
WIDTH = 2.0

# Every length bin edge in the range is a grid length. The nfet's current bends sharply
# with L below 0.25 um, so its grid is ten times finer there.
LENGTHS = {
    NFET: (0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.21, 0.22, 0.23, 0.24, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375,
           0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0),
    PFET: (0.35, 0.375, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0),
}

# source-referred magnitudes, VSG and VSD for the pfet, up to the kit's highest supply
VGS_STEP = 0.025
VDS_STEP = 0.01
VGS = tuple(round(VGS_STEP * k, 3) for k in range(0, round(kit.HIGHEST_SUPPLY / VGS_STEP) + 1))
VDS = tuple(round(VDS_STEP * k, 3) for k in range(1, round(kit.HIGHEST_SUPPLY / VDS_STEP) + 1))

QUANTITIES = ("id", "gm", "gds", "cgg")

# BSIM4's cgg leaves out the gate overlap capacitances, a large part of a short nfet's Cgg,
# so the sweep saves them too and the table's cgg is their sum
SAVED = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
UNITS = {"length": "um", "width": "um", "vgs": "V", "vds": "V",
         "id": "A/um", "gm": "S/um", "gds": "S/um", "cgg": "F/um", "gm_id": "1/V"}

# a point this close outside the grid is taken as on its edge
EDGE = 1e-9
CELL_CORNERS = tuple((i, j, k) for i in (0, 1) for j in (0, 1) for k in (0, 1))


class TableError(RuntimeError):
    pass


class OutOfGridError(TableError):
    pass


def _corner(name: str) -> tuple[str, float]:
    for corner, process, temperature in ngspice.CORNERS:
        if corner == name:
            return process, temperature
    raise TableError(f"unknown corner {name}")


def _device(device: str) -> None:
    if device not in LENGTHS:
        raise TableError(f"no gm/ID table is made for {device}")


def _instance(index: int, device: str) -> str:
    return f"@m.x{index}.msky130_fd_pr__{device}"


class Table:
    """Figures of one device at one corner, per micron of width, on a grid of L, VGS and VDS."""

    def __init__(self, device: str, corner: str, width: float, lengths, vgs, vds, values: dict):
        _device(device)
        self.process, self.temperature = _corner(corner)
        self.device, self.corner, self.width = device, corner, float(width)
        self.lengths = np.asarray(lengths, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.values = {name: np.asarray(values[name], dtype=float) for name in QUANTITIES if name in values}

        if not self.width > 0:
            raise TableError(f"{self.name}: reference width {width} is not positive")
        for axis, grid in (("L", self.lengths), ("VGS", self.vgs), ("VDS", self.vds)):
            if grid.ndim != 1 or len(grid) < 2 or not np.all(np.diff(grid) > 0):
                raise TableError(f"{self.name}: the {axis} grid is not a rising list of two or more points")
        if self.lengths[0] <= 0:
            raise TableError(f"{self.name}: the L grid holds a length that is not positive")

        shape = (len(self.lengths), len(self.vgs), len(self.vds))
        for name in QUANTITIES:
            if name not in self.values:
                raise TableError(f"{self.name}: no {name} in the table")
            array = self.values[name]
            if array.shape != shape:
                raise TableError(f"{self.name}: {name} has shape {array.shape}, the grids need {shape}")
            if not np.all(np.isfinite(array)) or not np.all(array > 0):
                raise TableError(f"{self.name}: {name} holds values that are not finite and positive")

        self._axes = (np.log(self.lengths), self.vgs, np.log(self.vds))
        self._logarithms = {name: np.log(self.values[name]) for name in QUANTITIES}
        self._lists = tuple(axis.tolist() for axis in self._axes)

    @property
    def name(self) -> str:
        return f"{self.device} at {self.corner}"

    def header(self) -> dict:
        return {"format": FORMAT, "device": self.device, "corner": self.corner, "process": self.process,
                "temperature": self.temperature, "width": self.width, "units": UNITS,
                "quantities": list(QUANTITIES)}

    def _check(self, axis: str, value: np.ndarray, grid: np.ndarray, unit: str) -> np.ndarray:
        outside = (value < grid[0] - EDGE) | (value > grid[-1] + EDGE) | ~np.isfinite(value)
        if np.any(outside):
            bad = value[outside].flat[0]
            raise OutOfGridError(f"{axis} = {bad:.10g} {unit} is outside the {self.name} table's "
                                 f"{grid[0]:g} to {grid[-1]:g} {unit}")
        return np.clip(value, grid[0], grid[-1])

    def lookup(self, quantity: str, length, vgs, vds):
        """The figure per micron of width at L in um and the source-referred VGS and VDS in V."""
        if quantity not in QUANTITIES and quantity != "gm_id":
            raise TableError(f"unknown quantity {quantity}, the table holds {', '.join(QUANTITIES)} and gm_id")
        if all(isinstance(x, (int, float)) for x in (length, vgs, vds)):
            return self._point(quantity, float(length), float(vgs), float(vds))
        length, vgs, vds = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (length, vgs, vds)))
        length = self._check("L", length, self.lengths, "um")
        vgs = self._check("VGS", vgs, self.vgs, "V")
        vds = self._check("VDS", vds, self.vds, "V")

        points = (np.log(length).ravel(), vgs.ravel(), np.log(vds).ravel())
        interpolate = self._trilinear(points)
        if quantity == "gm_id":
            logarithm = interpolate("gm") - interpolate("id")
        else:
            logarithm = interpolate(quantity)
        value = np.exp(logarithm).reshape(length.shape)
        return float(value) if value.ndim == 0 else value

    def _point(self, quantity: str, length: float, vgs: float, vds: float) -> float:
        """One point, in plain floats; the sizer asks for tens of thousands of these."""
        point = []
        for axis, value, grid, unit, scale in (("L", length, self.lengths, "um", math.log),
                                               ("VGS", vgs, self.vgs, "V", float),
                                               ("VDS", vds, self.vds, "V", math.log)):
            low, high = float(grid[0]), float(grid[-1])
            if not (low - EDGE <= value <= high + EDGE):
                raise OutOfGridError(f"{axis} = {value:.10g} {unit} is outside the {self.name} table's "
                                     f"{low:g} to {high:g} {unit}")
            point.append(scale(min(max(value, low), high)))

        cells, fractions = [], []
        for axis, value in zip(self._lists, point):
            cell = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            cells.append(cell)
            fractions.append((value - axis[cell]) / (axis[cell + 1] - axis[cell]))

        def interpolate(name: str) -> float:
            grid = self._logarithms[name]
            total = 0.0
            for i, j, k in CELL_CORNERS:
                weight = ((fractions[0] if i else 1 - fractions[0]) * (fractions[1] if j else 1 - fractions[1])
                          * (fractions[2] if k else 1 - fractions[2]))
                total += weight * float(grid[cells[0] + i, cells[1] + j, cells[2] + k])
            return total

        if quantity == "gm_id":
            return math.exp(interpolate("gm") - interpolate("id"))
        return math.exp(interpolate(quantity))

    def _trilinear(self, points):
        """Linear interpolation in the three axes, as a function of the quantity.

        This is scipy's RegularGridInterpolator written out: the sizer asks for single
        points tens of thousands of times, and the general interpolator spends most of
        each call on checking its arguments."""
        cells, fractions = [], []
        for axis, value in zip(self._axes, points):
            cell = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
            cells.append(cell)
            fractions.append((value - axis[cell]) / (axis[cell + 1] - axis[cell]))

        def interpolate(quantity: str) -> np.ndarray:
            grid = self._logarithms[quantity]
            total = 0.0
            for corner in CELL_CORNERS:
                weight = 1.0
                for step, fraction in zip(corner, fractions):
                    weight = weight * (fraction if step else 1 - fraction)
                total = total + weight * grid[cells[0] + corner[0], cells[1] + corner[1], cells[2] + corner[2]]
            return total

        return interpolate

    def vgs_for_gm_id(self, gm_id: float, length: float, vds: float) -> float:
        """VGS at which the device reaches gm_id in 1/V, on the strong-inversion side of gm/ID's peak."""
        curve = self.lookup("gm_id", length, self.vgs, vds)
        peak = int(np.argmax(curve))
        if not curve[-1] <= gm_id <= curve[peak]:
            raise OutOfGridError(f"gm/ID = {gm_id:.6g} 1/V is outside the {self.name} table's "
                                 f"{curve[-1]:.6g} to {curve[peak]:.6g} 1/V at L = {length:g} um, "
                                 f"VDS = {vds:g} V")

        # the first grid step past the peak that crosses the target brackets the root
        falling = curve[peak:] - gm_id
        crossing = peak + int(np.argmax(falling <= 0))
        if crossing == peak:
            return float(self.vgs[peak])
        low, high = self.vgs[crossing - 1], self.vgs[crossing]
        return float(brentq(lambda v: self.lookup("gm_id", length, v, vds) - gm_id, low, high, xtol=1e-6))


def path(folder: Path, device: str, corner: str) -> Path:
    return Path(folder) / f"{device}-{corner}.npz"


def save(table: Table, file: Path) -> None:
    file.parent.mkdir(parents=True, exist_ok=True)
    with open(file, "wb") as output:
        np.savez(output, header=np.array(json.dumps(table.header())), lengths=table.lengths,
                 vgs=table.vgs, vds=table.vds, **table.values)


def read(file: Path, device: str, corner: str) -> Table:
    """Reads one table and checks that its header is this format's and names this device and corner."""
    file = Path(file)
    if not file.is_file():
        raise TableError(f"no gm/ID table of {device} at {corner} at {file}; run make to sweep the tables")
    try:
        with np.load(file, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
        header = json.loads(str(arrays["header"]))
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"{file} is not a readable gm/ID table: {error}") from error
    if not isinstance(header, dict):
        raise TableError(f"{file}: the header is not a mapping")

    process, temperature = _corner(corner)
    expected = {"format": FORMAT, "device": device, "corner": corner, "process": process,
                "temperature": temperature, "units": UNITS, "quantities": list(QUANTITIES)}
    for key, value in expected.items():
        if header.get(key) != value:
            raise TableError(f"{file}: header {key} is {header.get(key)!r}, expected {value!r}")
    missing = [name for name in ("lengths", "vgs", "vds", *QUANTITIES) if name not in arrays]
    if missing:
        raise TableError(f"{file}: no {', '.join(missing)} array")
    try:
        width = float(header.get("width"))
    except (TypeError, ValueError) as error:
        raise TableError(f"{file}: header width is {header.get('width')!r}") from error
    return Table(device, corner, width, arrays["lengths"], arrays["vgs"], arrays["vds"], arrays)


@lru_cache(maxsize=None)
def _cached(file: Path, device: str, corner: str) -> Table:
    return read(file, device, corner)


@lru_cache(maxsize=None)
def _located(device: str, corner: str, folder: Path, directory: str) -> Table:
    _device(device)
    _corner(corner)
    return _cached(path(Path(directory, folder).resolve(), device, corner), device, corner)


def table(device: str, corner: str, folder: Path = TABLES) -> Table:
    # The sizer asks for a table some tens of thousands of times, so the resolved
    # path is remembered for each working directory.
    return _located(device, corner, Path(folder), os.getcwd())


def lookup(device: str, corner: str, quantity: str, length, vgs, vds, folder: Path = TABLES):
    """id (A/um), gm (S/um), gds (S/um), cgg (F/um) or gm_id (1/V) at L in um and VGS, VDS in V.

    Voltages are source-referred magnitudes, so a pfet takes its VSG and VSD."""
    return table(device, corner, folder).lookup(quantity, length, vgs, vds)


def vgs_for_gm_id(device: str, corner: str, gm_id: float, length: float, vds: float,
                  folder: Path = TABLES) -> float:
    return table(device, corner, folder).vgs_for_gm_id(gm_id, length, vds)


def _volts(value: float) -> str:
    return f"{value + 0.0:g}"


def deck(device: str, process: str, temperature: float) -> str:
    """One nested DC sweep of every grid length side by side on the same gate and drain."""
    _device(device)
    sign = 1 if device == NFET else -1
    lines = [f"* gm/ID sweep of {device}", ngspice.header(process, temperature).rstrip(),
             "vd d 0 0", "vg g 0 0"]
    vectors = ["v(d)", "v(g)"]
    for index, length in enumerate(LENGTHS[device], start=1):
        lines.append(f"X{index} d g 0 0 sky130_fd_pr__{device} L={length} W={WIDTH} nf=1")
        vectors += [f"{_instance(index, device)}[{name}]" for name in SAVED]

    # VDS runs in the inner loop
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vd {_volts(sign * VDS[0])} {_volts(sign * VDS[-1])} {_volts(sign * VDS_STEP)} "
        f"vg {_volts(sign * VGS[0])} {_volts(sign * VGS[-1])} {_volts(sign * VGS_STEP)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(vectors),
        "let points = length(v(d))",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text: str, device: str, corner: str) -> Table:
    """Builds a table from the sweep's wrdata file."""
    lines = text.splitlines()
    lengths = LENGTHS[device]
    names = ["v(d)", "v(g)"] + [f"{_instance(index, device)}[{name}]"
                                for index in range(1, len(lengths) + 1) for name in SAVED]
    if not lines or lines[0].split()[1:] != names:
        raise TableError(f"sweep of {device} at {corner}: the columns are not the deck's vectors")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise TableError(f"sweep of {device} at {corner}: unreadable row: {error}") from error
    rows = len(VGS) * len(VDS)
    if data.shape != (rows, len(names) + 1):
        raise TableError(f"sweep of {device} at {corner}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {rows} of {len(names) + 1}")

    # rows run VDS fastest within each VGS
    sign = 1 if device == NFET else -1
    vds = sign * data[:, 1].reshape(len(VGS), len(VDS))
    vgs = sign * data[:, 2].reshape(len(VGS), len(VDS))
    if not (np.allclose(vds, np.array(VDS)[None, :], atol=1e-6)
            and np.allclose(vgs, np.array(VGS)[:, None], atol=1e-6)):
        raise TableError(f"sweep of {device} at {corner}: the swept voltages are not the grid")

    figures = data[:, 3:].reshape(len(VGS), len(VDS), len(lengths), len(SAVED))
    saved = {name: np.moveaxis(figures[..., k], 2, 0) / WIDTH for k, name in enumerate(SAVED)}
    values = {name: saved[name] for name in ("id", "gm", "gds")}
    values["cgg"] = saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"]
    return Table(device, corner, WIDTH, lengths, VGS, VDS, values)


def sweep_one(device: str, corner: str, folder: Path) -> tuple[Table, float]:
    """Sweeps one device at one corner in its own run folder and returns the table and CPU seconds."""
    process, temperature = _corner(corner)
    work = Path(folder) / "runs" / f"{device}-{corner}"
    run = ngspice.run(deck(device, process, temperature), work, expect=("points",))
    if run.figures["points"] != len(VGS) * len(VDS):
        raise TableError(f"sweep of {device} at {corner} in {work}: {run.figures['points']:g} points, "
                         f"expected {len(VGS) * len(VDS)}")

    # the raw sweep is twice the table's size and holds nothing more
    raw = work / "sweep.txt"
    result = parse(raw.read_text(), device, corner)
    raw.unlink()
    return result, run.cpu_seconds


def sweep(folder: Path = TABLES, jobs: int | None = None) -> dict:
    """Sweeps both devices at every corner and writes the tables and a record of the runs."""
    folder = Path(folder)
    record_file = folder / "sweep.json"
    record_file.unlink(missing_ok=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    pairs = [(device, corner) for device in LENGTHS for corner, _, _ in ngspice.CORNERS]

    start = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda pair: sweep_one(*pair, folder), pairs))
    wall = time.monotonic() - start

    runs = []
    for (device, corner), (result, cpu) in zip(pairs, results):
        save(result, path(folder, device, corner))
        runs.append({"device": device, "corner": corner, "cpu_seconds": round(cpu, 2)})
    record = {"jobs": jobs, "wall_seconds": round(wall, 1),
              "cpu_seconds": round(sum(run["cpu_seconds"] for run in runs), 1), "runs": runs}
    record_file.write_text(json.dumps(record, indent=1) + "\n")
    return record
