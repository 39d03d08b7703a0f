"""Hand checks of the phase-noise measurement: written waveforms and edges of known noise."""

import numpy as np
import pytest
from scipy.special import jv

from cedil.benches.phase import (
    MINIMUM_AVERAGES, SEGMENT, PhaseNoiseError, Spectrum, measure, phase_error, spectrum, zero_crossings,
)
from cedil.benches.waveform import WaveformError

F0 = 400e6
FM = 3e6        # on a bin
BETA = 0.1
SPAN = 4e-6
STEP = 5e-12    # the crossings' interpolation error is checked below
SIGMA = 200e-15  # s, edge jitter


def modulated(carrier, harmonic=1):
    """sin(harmonic (2 pi carrier t + beta sin 2 pi fm t)) with its analytic phase."""
    time = np.arange(0, SPAN, STEP)
    angle = harmonic * (2 * np.pi * carrier * time + BETA * np.sin(2 * np.pi * FM * time))
    return time, np.sin(angle)


def jittered_edges(count, offset=0.0, carrier=F0):
    """Ideal edges of the carrier with white Gaussian jitter, the odd ones late by offset."""
    index = np.arange(count)
    jitter = np.random.default_rng(1).normal(0, SIGMA, count)
    return index / (2 * carrier) + jitter + offset * (index % 2)


def test_written_modulation_reads_the_bessel_sideband():
    time, value = modulated(F0)
    expected = 20 * np.log10(jv(1, BETA) / jv(0, BETA))
    assert measure(time, value, F0, 0, SPAN).tone_dbc(FM) == pytest.approx(expected, abs=0.2)

    # interpolation error of the crossings, in radians of the written phase
    edges = zero_crossings(time, value, 0, SPAN)
    angle = 2 * np.pi * F0 * edges + BETA * np.sin(2 * np.pi * FM * edges)
    assert np.abs(angle - np.pi * np.round(angle / np.pi)).max() < 1e-5


def test_doubled_modulation_reads_six_db_higher():
    doubled = measure(*modulated(F0 / 2, harmonic=2), F0, 0, SPAN).tone_dbc(FM)
    single = measure(*modulated(F0 / 2), F0 / 2, 0, SPAN).tone_dbc(FM)
    assert doubled - single == pytest.approx(20 * np.log10(2), abs=0.2)


def test_white_jitter_reads_its_level():
    length = round(SEGMENT * 2 * F0)
    result = spectrum(jittered_edges(length + 799 * length // 2), F0)
    assert result.averages == 800

    # the phase variance spreads evenly from 0 to F0, and one sideband holds half
    expected = 10 * np.log10((2 * np.pi * F0 * SIGMA) ** 2 / (2 * F0))
    assert result.band_dbc() == pytest.approx(expected, abs=0.5)


def test_span_just_past_the_limit():
    length = round(SEGMENT * 2 * F0)
    shortest = length + (MINIMUM_AVERAGES - 1) * length // 2
    assert spectrum(jittered_edges(shortest), F0).averages == MINIMUM_AVERAGES
    for count in (shortest - 1, shortest - length // 2):
        with pytest.raises(PhaseNoiseError, match="segments"):
            spectrum(jittered_edges(count), F0)


@pytest.mark.parametrize("interval, passes", [(1.49, True), (1.51, False), (0.51, True), (0.49, False)])
def test_interval_just_past_the_limit(interval, passes):
    half_period = 1 / (2 * F0)
    edges = np.arange(40) * half_period
    edges[20:] += (interval - 1) * half_period
    if passes:
        assert np.all(np.isfinite(phase_error(edges, F0)))
    else:
        with pytest.raises(PhaseNoiseError, match="half periods"):
            phase_error(edges, F0)


def garbled(fault):
    time, value = modulated(F0)
    time, value = time[:20000].copy(), value[:20000].copy()
    if fault == "nan":
        value[5000] = np.nan
    elif fault == "lengths":
        value = value[:-1]
    elif fault == "time":
        time[5000] = time[4999]
    elif fault == "missed edge":
        value[(time > 50e-9) & (time < 53e-9)] = 0.5
    elif fault == "flat":
        value = np.zeros_like(value)
    return time, value


@pytest.mark.parametrize("fault", ["nan", "lengths", "time", "missed edge", "flat"])
def test_garbled_waveform_fails(fault):
    with pytest.raises(WaveformError):
        measure(*garbled(fault), F0, 0, 100e-9, segment=20e-9)


def test_clean_waveform_passes_the_garbled_bench():
    assert measure(*garbled("none"), F0, 0, 100e-9, segment=20e-9).averages >= MINIMUM_AVERAGES


@pytest.mark.parametrize("low, high", [(1e-15, 1e-17), (1e-17, 1e-15)])
def test_band_level_is_the_linear_mean(low, high):
    frequency = np.arange(21) * 1e6
    ssb = np.full(frequency.size, 1e-9)
    ssb[1:6] = low
    ssb[6:11] = high
    result = Spectrum(frequency, ssb, averages=MINIMUM_AVERAGES, resolution=1e6)
    assert result.band_dbc() == pytest.approx(10 * np.log10((low + high) / 2), abs=1e-9)


def test_duty_offset_adds_nothing():
    count = 10 * round(SEGMENT * 2 * F0)
    plain, offset = jittered_edges(count), jittered_edges(count, offset=5e-12)
    assert spectrum(offset, F0).band_dbc() == pytest.approx(spectrum(plain, F0).band_dbc(), abs=0.1)
    assert np.abs(phase_error(offset, F0) - phase_error(plain, F0)).max() < 1e-9
