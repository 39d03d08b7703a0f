"""Phase noise of a carrier from its zero-crossing times.

Each crossing, rising or falling, is one sample of the phase at twice the carrier
frequency. The samples are held against a fitted ideal grid and their Welch
spectrum is read as L(f), the single-sideband noise against the carrier."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import welch

from cedil.benches.waveform import WaveformError, crossings

BAND = (1e6, 10e6)        # Hz, offset from the carrier
SEGMENT = 1e-6            # s, so the bins fall 1 MHz apart
MINIMUM_AVERAGES = 3      # Welch segments, each overlapping the next by half
MINIMUM_EDGES = 4         # one more than the fit's three terms
INTERVAL_LIMITS = (0.5, 1.5)   # of a half period


class PhaseNoiseError(WaveformError):
    pass


def zero_crossings(time, value, start: float, stop: float) -> np.ndarray:
    """Sorted crossings of the value through zero in both senses, within [start, stop]."""
    if not stop > start:
        raise PhaseNoiseError(f"empty window, {start:g} to {stop:g} s")
    edges = np.sort(np.concatenate([crossings(time, value, 0.0, rising) for rising in (True, False)]))
    return edges[(edges >= start) & (edges <= stop)]


def phase_error(edges, carrier: float) -> np.ndarray:
    """Phase error in radians of each edge against the least-squares grid of the edges.

    The grid has a start, a spacing near half a carrier period and an offset between
    the even and the odd edges, so a duty cycle other than 50% adds nothing."""
    edges = np.asarray(edges, dtype=float)
    if not carrier > 0:
        raise PhaseNoiseError(f"carrier of {carrier:g} Hz")
    if edges.ndim != 1 or edges.size < MINIMUM_EDGES:
        raise PhaseNoiseError(f"{edges.size} edges, at least {MINIMUM_EDGES} are needed")
    if not np.all(np.isfinite(edges)):
        raise PhaseNoiseError("an edge time is not finite")
    half_period = 1 / (2 * carrier)
    intervals = np.diff(edges) / half_period
    if np.any(intervals <= 0):
        raise PhaseNoiseError("edge times do not rise strictly")
    low, high = INTERVAL_LIMITS
    if intervals.min() < low or intervals.max() > high:
        raise PhaseNoiseError(f"edge intervals from {intervals.min():.3f} to {intervals.max():.3f} half periods "
                              f"at {carrier:g} Hz, a missed or extra edge or another frequency")

    # fit in half periods from the first edge
    position = (edges - edges[0]) / half_period
    index = np.arange(edges.size)
    terms = np.column_stack((np.ones(edges.size), index, index % 2))
    fit, *_ = np.linalg.lstsq(terms, position, rcond=None)
    return -np.pi * (position - terms @ fit)


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray   # Hz, offset from the carrier
    ssb: np.ndarray         # L(f) in 1/Hz, half the one-sided S_phi
    averages: int           # Welch segments
    resolution: float       # Hz, bin spacing

    def _level(self, power: float, what: str) -> float:
        if not (np.isfinite(power) and power > 0):
            raise PhaseNoiseError(f"{what} of {power:g}, no level in dB")
        return float(10 * np.log10(power))

    def band_dbc(self, low: float = BAND[0], high: float = BAND[1]) -> float:
        """Linear mean of L(f) over the bins from low to high, in dBc/Hz."""
        slack = 1e-6 * self.resolution
        inside = (self.frequency >= low - slack) & (self.frequency <= high + slack)
        if np.count_nonzero(inside) < 2:
            raise PhaseNoiseError(f"{np.count_nonzero(inside)} bins from {low:g} to {high:g} Hz, at least 2 are needed")
        return self._level(self.ssb[inside].mean(), "mean of L(f)")

    def tone_dbc(self, frequency: float) -> float:
        """One sideband of a tone in the phase at the frequency, against the carrier, in dBc.

        L(f) is integrated over the bins within two resolutions of the tone, which hold
        the Hann window's main lobe."""
        if not 0 < frequency <= self.frequency[-1]:
            raise PhaseNoiseError(f"tone at {frequency:g} Hz lies outside the spectrum, 0 to {self.frequency[-1]:g} Hz")
        near = np.abs(self.frequency - frequency) <= 2 * self.resolution * (1 + 1e-6)
        return self._level(self.ssb[near].sum() * self.resolution, "sideband power")


def spectrum(edges, carrier: float, segment: float = SEGMENT) -> Spectrum:
    """Welch spectrum of the phase error, sampled at twice the carrier frequency."""
    phase = phase_error(edges, carrier)
    rate = 2 * carrier
    length = round(segment * rate)
    if length < 2:
        raise PhaseNoiseError(f"a segment of {segment:g} s holds {length} edges at {carrier:g} Hz")
    overlap = length // 2
    averages = (phase.size - overlap) // (length - overlap)
    if averages < MINIMUM_AVERAGES:
        raise PhaseNoiseError(f"{phase.size} edges hold {averages} half-overlapped segments of {length} edges, "
                              f"fewer than {MINIMUM_AVERAGES}")

    # The grid fit has already taken out the mean and the trend. A detrend of each
    # segment as well would pull the first bin, 1 MHz, down by 0.8 to 1.4 dB.
    frequency, density = welch(phase, fs=rate, window="hann", nperseg=length, noverlap=overlap,
                               detrend=False, return_onesided=True, scaling="density")
    return Spectrum(frequency, density / 2, averages, rate / length)


def measure(time, value, carrier: float, start: float, stop: float, segment: float = SEGMENT) -> Spectrum:
    """Spectrum of the phase of a waveform's zero crossings within [start, stop]."""
    return spectrum(zero_crossings(time, value, start, stop), carrier, segment)
