"""The sizer's predicted figures against batch ngspice runs of the schematic at tt.

Each tolerance is stated with its test and is tight enough to catch a factor of 2. The
block is the one that make builds, and a second specification at 320 MHz is sized here
to show that nothing in the sizer is fixed to 400 MHz."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from cedil import build
from cedil.benches import lock, range as lockrange

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build/wake-rx-400"
JOBS = 4

FREQUENCY_TOLERANCE = 0.30  # free-running frequency and band centre, relative
CURRENT_TOLERANCE = 0.15  # VDDC current, relative
RANGE_TOLERANCE = 0.40  # locking range, relative
BRACKET = 0.3  # of the free-running input frequency, each side, where the edge search starts
EDGE_RESOLUTION = 0.02  # of the free-running input frequency, a tenth of the narrowest band held
LOCK_TIME_TOLERANCE = 0.40  # relative
AREA_TOLERANCE = 0.30  # relative


def predicted(folder: Path) -> dict:
    path = folder / "predicted.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return json.loads(path.read_text())


def within(value: float, reference: float, tolerance: float) -> bool:
    return abs(value - reference) <= tolerance * abs(reference)


class Schematic:
    """Free-running runs of the codes, each made once per block when a test first needs it."""

    def __init__(self, folder: Path, runs: Path, input_frequency: float):
        self.folder, self.runs, self.input_frequency = folder, runs, input_frequency
        self.stop = lock.stop_time(input_frequency)
        self.netlist = folder / "doubler.spice"
        self.prediction = predicted(folder)["schematic"]
        self.codes = len(self.prediction["free_running_mhz"])
        self.runs_made = {}

    def free(self, *codes: int) -> list:
        """Free-running results of the codes, in their order."""
        missing = sorted(set(codes) - set(self.runs_made))
        if missing:
            batch = self.runs / "free" / f"batch{len(self.runs_made):02d}"
            points = [dict(code=code, vinj=0.0, fin=self.input_frequency) for code in missing]
            self.runs_made.update(zip(missing, lock.run_many(self.netlist, points, batch, JOBS)))
        return [self.runs_made[code] for code in codes]

    def centre(self, amplitude: str) -> float:
        """Input frequency at the band's predicted centre, from the measured free-running one.

        The prediction's own shift of the centre with amplitude is kept, so that the lock
        time is taken near the band's centre although the model's frequency runs fast."""
        figures = self.prediction["amplitudes"][amplitude]
        code = figures["locking_code"]
        shift = figures["centre_mhz"] / self.prediction["free_running_mhz"][code]
        return self.free(code)[0].ring_mhz * 1e6 * shift / 2

    def band(self, amplitude: str) -> lockrange.Range:
        """The band by bisection of both edges from its predicted centre, to EDGE_RESOLUTION
        of the free-running frequency.

        The search starts at the predicted centre rather than at the free-running frequency,
        where at 200 mV the block's A3 stops switching and LOP stays near mid-supply."""
        figures = self.prediction["amplitudes"][amplitude]
        code = figures["locking_code"]
        free = self.free(code)[0].ring_mhz * 1e6 / 2
        locks = lockrange.simulated_locks(self.netlist, self.runs / f"band{amplitude}", code=code,
                                          vinj=float(amplitude), jobs=JOBS, stop=self.stop, enable=lock.ENABLE)
        return lockrange.measure(locks, self.centre(amplitude), (1 - BRACKET) * free, (1 + BRACKET) * free,
                                 resolution=EDGE_RESOLUTION * free)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return Schematic(BLOCK, tmp_path_factory.mktemp("predictions"), 200e6)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    root = tmp_path_factory.mktemp("second")
    folder = build.build(ROOT / "tests/cases/wake-rx-320.yaml", root)
    return Schematic(folder, root / "runs", 160e6)


def check_free_running(schematic: Schematic):
    results = schematic.free(*range(schematic.codes))
    for code, (result, expected) in enumerate(zip(results, schematic.prediction["free_running_mhz"])):
        assert within(result.ring_mhz, expected, FREQUENCY_TOLERANCE), (
            f"code {code}: free-running {result.ring_mhz:.1f} MHz against {expected:.1f} MHz predicted")


def check_band(schematic: Schematic, amplitude: str):
    expected = schematic.prediction["amplitudes"][amplitude]["lock_pct"]
    found = schematic.band(amplitude)
    assert within(found.lock_pct, expected, RANGE_TOLERANCE), (
        f"locking range at {amplitude} V misses its prediction: {found.lock_pct:.1f}% from "
        f"{found.f_low / 1e6:.2f} to {found.f_high / 1e6:.2f} MHz against {expected:.1f}% predicted")


def test_free_running_frequency_of_every_code(block):
    check_free_running(block)


@pytest.mark.parametrize("amplitude", ["0.1", "0.2"])
def test_locking_range(block, amplitude):
    check_band(block, amplitude)


@pytest.mark.parametrize("amplitude", ["0.1", "0.2"])
def test_core_current_at_the_locking_and_top_codes(block, amplitude):
    figures = block.prediction["amplitudes"][amplitude]
    codes = (figures["locking_code"], block.codes - 1)
    points = [dict(code=code, vinj=float(amplitude), fin=free.ring_mhz * 1e6 / 2, stop=block.stop,
                   enable=lock.ENABLE) for code, free in zip(codes, block.free(*codes))]
    locking, top = lock.run_many(block.netlist, points, block.runs / f"current{amplitude}", JOBS)
    assert within(locking.core_ua, figures["core_ua_locking"], CURRENT_TOLERANCE), (
        f"{locking.core_ua:.1f} uA at code {codes[0]} against {figures['core_ua_locking']:.1f} uA predicted")
    assert within(top.core_ua, figures["core_ua_top"], CURRENT_TOLERANCE), (
        f"{top.core_ua:.1f} uA at the top code against {figures['core_ua_top']:.1f} uA predicted")


@pytest.mark.parametrize("amplitude", ["0.1", "0.2"])
def test_lock_time(block, amplitude):
    figures = block.prediction["amplitudes"][amplitude]
    result = lock.run(block.netlist, block.runs / f"time{amplitude}", code=figures["locking_code"],
                      vinj=float(amplitude), fin=block.centre(amplitude), stop=block.stop, enable=lock.ENABLE)
    print(f"{amplitude} V, code {figures['locking_code']}: lock time {result.tlock_ns:.1f} ns simulated, "
          f"{figures['tlock_ns']:.1f} ns predicted")
    assert within(result.tlock_ns, figures["tlock_ns"], LOCK_TIME_TOLERANCE), (
        f"lock time {result.tlock_ns:.1f} ns against {figures['tlock_ns']:.1f} ns predicted")


def test_area_against_the_drawn_outline():
    gds = BLOCK / "doubler.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    drawn = top.dbbox().width() * top.dbbox().height()
    expected = predicted(BLOCK)["area_um2"]
    assert within(drawn, expected, AREA_TOLERANCE), f"{drawn:.0f} um2 drawn against {expected:.0f} um2 predicted"


def test_second_specification_free_running(second):
    check_free_running(second)


def test_second_specification_locking_range(second):
    check_band(second, "0.1")


def test_tolerances_just_past_each_side():
    assert within(1.29, 1.0, FREQUENCY_TOLERANCE) and within(0.71, 1.0, FREQUENCY_TOLERANCE)
    assert not within(1.31, 1.0, FREQUENCY_TOLERANCE) and not within(0.69, 1.0, FREQUENCY_TOLERANCE)
    assert within(114.0, 100.0, CURRENT_TOLERANCE) and not within(116.0, 100.0, CURRENT_TOLERANCE)
    assert within(86.0, 100.0, CURRENT_TOLERANCE) and not within(84.0, 100.0, CURRENT_TOLERANCE)

    # a range predicted at half or twice the simulated one fails
    assert not within(24.0, 12.0, RANGE_TOLERANCE) and not within(24.0, 48.0, RANGE_TOLERANCE)
    assert within(16.7, 12.0, RANGE_TOLERANCE) and not within(16.9, 12.0, RANGE_TOLERANCE)


def test_missing_prediction_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="predicted.json is missing"):
        predicted(tmp_path)
