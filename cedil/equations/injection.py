"""Injection current of the doubler's square-law injector pairs, and the phase it can hold.

The two devices of a pair are swung in antiphase, so the pair's drain current holds
only even harmonics. Its Fourier coefficients are taken in closed form over each
device's conduction angle, which also covers a bias below the swing, where each
device is off for part of the period. The NMOS pair on A1 and the PMOS pair on B1
add in the differential sense (dual injection), and the largest phase between the
self-oscillation and the total current follows Section 2.1 of "A 17.8–34.8 GHz
(64.6%) locking range current-reuse injection-locked frequency multiplier with dual
injection technique".

The closed form was compared with ngspice transients of behavioural square-law
sources only (tests/test_injection.py), not with the kit's devices, whose
subthreshold current this model leaves out.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Iinj of the NMOS and the PMOS pair together, in units of one pair's
SINGLE_INJECTION = 1
DUAL_INJECTION = 2

STEP_TOLERANCE = 1e-3  # of a sample step, for uniform sampling and whole periods


class InjectionError(ValueError):
    pass


class InjectionTooStrong(InjectionError):
    """Iinj exceeds Iso, so equation 8 of the paper fails and the core would only buffer."""

    def __init__(self, ratio: float):
        self.ratio = ratio
        super().__init__(f"injection ratio Iinj/Iso = {ratio:.12g} is above 1, no locking angle exists")


def _checked(name: str, value: float, lowest: float = -math.inf, above_lowest: bool = False) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise InjectionError(f"{name} is not finite: {value}")
    if value < lowest or (above_lowest and value == lowest):
        bound = "above" if above_lowest else "at least"
        raise InjectionError(f"{name} must be {bound} {lowest:g}, got {value:g}")
    return value


@dataclass(frozen=True)
class Pair:
    """One injector pair in square law, i = (k/2)·max(overdrive + v, 0)² for each device.

    One device's overdrive is swung by +amplitude·cos(wt) and the other's by
    -amplitude·cos(wt), as INP and INN do. For the PMOS pair k is mu_p·Cox·W/L and
    the overdrive is VSG - |VTP| at the bias."""

    k: float  # A/V²
    overdrive: float  # V, negative below threshold
    amplitude: float  # V, peak swing of each gate

    def __post_init__(self):
        _checked("k", self.k, 0.0, above_lowest=True)
        _checked("overdrive", self.overdrive)
        _checked("amplitude", self.amplitude, 0.0)


@dataclass(frozen=True)
class Harmonics:
    """Cosine amplitudes in A, referred to the phase of the swing on INP."""

    dc: float
    fundamental: float
    second: float

    def __add__(self, other: "Harmonics") -> "Harmonics":
        return Harmonics(self.dc + other.dc, self.fundamental + other.fundamental, self.second + other.second)


def conduction_angle(overdrive: float, amplitude: float) -> float:
    """Half of the phase, in radians, over which a device driven by +amplitude·cos(wt) conducts.

    It is pi for a device that never turns off and 0 for one that never turns on."""
    overdrive = _checked("overdrive", overdrive)
    amplitude = _checked("amplitude", amplitude, 0.0)
    if amplitude == 0:
        return math.pi if overdrive > 0 else 0.0
    return math.acos(min(1.0, max(-1.0, -overdrive / amplitude)))


def _span(order: int, angle: float) -> float:
    """Integral of cos(order·x) over -angle < x < angle."""
    if order == 0:
        return 2 * angle
    return 2 * math.sin(order * angle) / order


def _device_harmonic(pair: Pair, order: int) -> float:
    angle = conduction_angle(pair.overdrive, pair.amplitude)
    v, a = pair.overdrive, pair.amplitude

    # (v + a·cos x)² cos(nx) written as cosines of n, n ± 1 and n ± 2
    integral = (pair.k / 2) * ((v * v + a * a / 2) * _span(order, angle)
                               + v * a * (_span(order - 1, angle) + _span(order + 1, angle))
                               + a * a / 4 * (_span(order - 2, angle) + _span(order + 2, angle)))
    return integral / (2 * math.pi if order == 0 else math.pi)


def pair_harmonic(pair: Pair, order: int) -> float:
    """Cosine amplitude in A of the pair's summed drain current at order times the input frequency.

    Order 0 gives the mean. The device swung by -amplitude is the other one shifted
    by half a period, so its harmonics are (-1)^order times the first's and every
    odd order cancels."""
    if not isinstance(order, int) or order < 0:
        raise InjectionError(f"harmonic order must be a whole number of at least 0, got {order!r}")
    return (1 + (-1) ** order) * _device_harmonic(pair, order)


def single_injection(pair: Pair) -> Harmonics:
    """Mean, fundamental and second harmonic of one pair's current."""
    return Harmonics(pair_harmonic(pair, 0), pair_harmonic(pair, 1), pair_harmonic(pair, 2))


def dual_injection(nmos: Pair, pmos: Pair) -> Harmonics:
    """Differential injection current of the NMOS pair on A1 and the PMOS pair on B1.

    The NMOS pair draws its current out of A1 and the PMOS pair pushes its current
    into B1. Both raise v(B1) - v(A1), so we count the differential current as the
    current drawn out of A1 plus the current pushed into B1, and the pairs add with
    the same sign. A PMOS gate swung by +A cos(wt) has its overdrive swung by
    -A cos(wt), but a pair holds both signs, so its second harmonic is in phase
    with the NMOS pair's."""
    return single_injection(nmos) + single_injection(pmos)


def matching_k(reference: Pair, overdrive: float, amplitude: float) -> float:
    """The k that gives a pair at this overdrive and swing the reference pair's second-harmonic current.

    The second harmonic is proportional to k, so one evaluation at k = 1 gives it."""
    per_k = pair_harmonic(Pair(1.0, overdrive, amplitude), 2)
    if per_k <= 0:
        raise InjectionError(f"a pair at {overdrive:g} V overdrive and {amplitude:g} V swing never conducts")
    return pair_harmonic(reference, 2) / per_k


def conversion_transconductance(pair: Pair) -> float:
    """gm,inj of equation 9 in A/V, the pair's second-harmonic current per volt of input swing."""
    if pair.amplitude == 0:
        raise InjectionError("no conversion transconductance at zero swing")
    return pair_harmonic(pair, 2) / pair.amplitude


def injection_ratio(gm_injector: float, input_amplitude: float, oscillation_current: float,
                    injections: int = DUAL_INJECTION) -> float:
    """Iinj/Iso of equation 10, with Iinj = injections·gm,inj·Vinput.

    gm_injector belongs to one pair. DUAL_INJECTION counts the PMOS pair as a second
    pair of the same second-harmonic current, which the sizer makes true at tt."""
    gm_injector = _checked("gm_injector", gm_injector, 0.0)
    input_amplitude = _checked("input_amplitude", input_amplitude, 0.0)
    oscillation_current = _checked("oscillation_current", oscillation_current, 0.0, above_lowest=True)
    if injections not in (SINGLE_INJECTION, DUAL_INJECTION):
        raise InjectionError(f"injections must be {SINGLE_INJECTION} or {DUAL_INJECTION}, got {injections!r}")
    return injections * gm_injector * input_amplitude / oscillation_current


def alpha_max(gm_injector: float, input_amplitude: float, oscillation_current: float,
              injections: int = DUAL_INJECTION) -> float:
    """Largest phase in radians between Iso and Iso + Iinj, from sin(alpha_max) = Iinj/Iso.

    A ratio above 1 raises InjectionTooStrong. A ratio of exactly 1 gives pi/2."""
    ratio = injection_ratio(gm_injector, input_amplitude, oscillation_current, injections)
    if ratio > 1:
        raise InjectionTooStrong(ratio)
    return math.asin(ratio)


def read_waveforms(path: Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The header must be time followed by exactly the given names, and every row must
    hold that many finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise InjectionError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    columns = ["time", *names]
    header = lines[0].split() if lines else []
    if header != columns:
        raise InjectionError(f"{path}: header '{' '.join(header)}' is not '{' '.join(columns)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise InjectionError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise InjectionError(f"{path}:{number}: '{line.strip()}' does not hold {len(columns)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise InjectionError(f"{path}: fewer than two rows")

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def harmonic(time, value, period: float, order: int) -> complex:
    """Phasor X with value ≈ Re(X·exp(j·order·2·pi·t/period)), from an FFT of the samples.

    The samples must be uniform in time and span a whole number of periods, the end
    of the last period left out. The phase is referred to t = 0, so the real part is
    the cosine amplitude and compares with the closed form's coefficients."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise InjectionError("time and value must be equal one-dimensional arrays of four points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise InjectionError("waveform holds a value that is not finite")
    period = _checked("period", period, 0.0, above_lowest=True)
    if not isinstance(order, int) or order < 0:
        raise InjectionError(f"harmonic order must be a whole number of at least 0, got {order!r}")

    # uniform step and whole periods
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.any(np.abs(np.diff(time) - step) > STEP_TOLERANCE * step):
        raise InjectionError("samples are not uniform in time")
    span = time.size * step
    periods = round(span / period)
    if periods < 1 or abs(span - periods * period) > STEP_TOLERANCE * step:
        raise InjectionError(f"the samples span {span / period:.6f} periods, not a whole number")
    line = order * periods
    if 2 * line >= time.size:
        raise InjectionError(f"order {order} is at or past the Nyquist frequency of the samples")

    spectrum = np.fft.rfft(value) / time.size
    scale = 1.0 if order == 0 else 2.0
    return complex(scale * spectrum[line] * np.exp(-2j * np.pi * order * time[0] / period))
