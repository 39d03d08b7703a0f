"""The output spur at the injection fundamental, over whole input periods."""

import numpy as np

from cedil.benches.waveform import WaveformError, _checked

SPUR_PERIODS = 20
CARRIER_FLOOR = 1e-3  # of the peak-to-peak swing in the window


def _coefficient(time, value, omega: float) -> complex:
    """Integral of a piecewise-linear waveform times exp(-j omega t), exact segment by segment."""
    t0, t1 = time[:-1], time[1:]
    v0, v1 = value[:-1], value[1:]
    slope = (v1 - v0) / (t1 - t0)
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)
    integral = v0 * (e1 - e0) * 1j / omega + slope * ((t1 - t0) * e1 * 1j / omega + (e1 - e0) / omega ** 2)
    return complex(integral.sum())


def components(time, value, fin: float, stop: float, periods: int = SPUR_PERIODS) -> tuple[float, float]:
    """Amplitudes at fin and 2 fin over the last whole input periods before stop.

    The waveform is read as piecewise linear, as ngspice writes it, and each segment is
    integrated exactly. Over a whole number of input periods both tones are exact
    harmonics of the window, so no window function is needed."""
    time, value = _checked(time, value)
    if fin <= 0 or periods < 2:
        raise WaveformError(f"spectrum: input frequency {fin:g} Hz and {periods} periods")
    span = periods / fin
    start = stop - span
    slack = 1e-6 * span  # wrdata prints nine digits
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(f"spectrum: window {start:g} to {stop:g} s lies outside the waveform")
    start, stop = max(start, time[0]), min(stop, time[-1])

    # the window's own breakpoints
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    swing = values.max() - values.min()

    omega = 2 * np.pi * fin
    fundamental, carrier = (2 * abs(_coefficient(points - start, values, harmonic * omega)) / span
                            for harmonic in (1, 2))
    if not (swing > 0 and carrier > CARRIER_FLOOR * swing):
        raise WaveformError(f"spectrum: no component at twice the input frequency "
                            f"({carrier:.3g} V against a swing of {swing:.3g} V)")
    return fundamental, carrier


def spur_dbc(time, value, fin: float, stop: float, periods: int = SPUR_PERIODS) -> float:
    """The component at fin against the one at 2 fin, in dB."""
    fundamental, carrier = components(time, value, fin, stop, periods)
    if fundamental == 0:
        return float("-inf")
    return float(20 * np.log10(fundamental / carrier))


def worst_spur_dbc(time, lop, lon, fin: float, stop: float, periods: int = SPUR_PERIODS) -> float:
    """The highest spur of LOP, LON and their difference."""
    lop = np.asarray(lop, dtype=float)
    lon = np.asarray(lon, dtype=float)
    return max(spur_dbc(time, line, fin, stop, periods) for line in (lop, lon, lop - lon))
