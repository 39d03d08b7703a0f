"""Hand checks of the spur measurement: written waveforms with a known spur at f_in."""

import numpy as np
import pytest

from cedil.benches.spectrum import spur_dbc, worst_spur_dbc
from cedil.benches.waveform import WaveformError

FIN = 200e6
T = 1 / (2 * FIN)        # output period
STOP = 150e-9            # the window is the last 20 input periods, 50 to 150 ns
SWITCH = STOP - 100e-9   # its start


def jittered_time(start=0.0, stop=STOP, seed=1):
    """A simulator's time grid: steps drawn between 20 and 80 ps, the last point at stop."""
    steps = np.random.default_rng(seed).uniform(20e-12, 80e-12, int((stop - start) / 20e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def periodic_time(stop=STOP, seed=2):
    """Steps between about 20 and 80 ps in a pattern that repeats every output period, as a
    settled run gives; a 400 MHz tone written on it holds nothing at 200 MHz."""
    steps = np.random.default_rng(seed).uniform(20e-12, 80e-12, 50)
    steps = steps[:np.searchsorted(np.cumsum(steps), T)]
    offsets = np.concatenate(([0.0], np.cumsum(steps * T / steps.sum())[:-1]))
    return np.append((np.arange(round(stop / T))[:, None] * T + offsets).ravel(), stop)


def tones(time, spur_db, carrier=0.6, phase=1.1):
    """A 400 MHz carrier about 0.9 V with a 200 MHz tone spur_db below it, at a phase offset."""
    spur = carrier * 10 ** (spur_db / 20)
    return 0.9 + carrier * np.sin(2 * np.pi * 2 * FIN * time) + spur * np.sin(2 * np.pi * FIN * time + phase)


def alternating_square(d, edge, shift=0.0):
    """0 to 1 V at 400 MHz, high for T/2 from each rising edge's time, with the rising edge of
    every second pulse late by d T; linear edges of width `edge`, centred on their times."""
    index = np.arange(-2, round(STOP / T) + 3)
    rise = index * T + shift + np.where(index % 2, d * T, 0.0)
    fall = index * T + shift + T / 2
    time = np.column_stack((rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2)).ravel()
    return time, np.tile([0.0, 1.0, 1.0, 0.0], index.size)


# Over one input period 2T the pulses are [0, T/2] and [T + dT, 3T/2]: only the rising edge of
# every second pulse moves, the falling edges stay. c_k = (1/2T) sum of the integrals of
# exp(-j pi k t/T) over the pulses gives |c_1| = |1 - exp(-j pi d)|/(2 pi) = sin(pi d/2)/pi at f_in
# and |c_2| = |3 + exp(-j 2 pi d)|/(4 pi) at 2 f_in (1/pi, the plain square's, at d = 0), so the spur
# is 4 sin(pi d/2)/sqrt(10 + 6 cos 2 pi d): -30.05 dBc at d = 0.02, -22.03 dBc at d = 0.05. Moving the
# whole pulse would give sqrt(2) sin(pi d/2)/cos(pi d), 3 dB higher. Linear edges of width tr multiply
# c_k by sinc(k f_in tr).
def square_spur_db(d, edge):
    spur = 4 * np.sin(np.pi * d / 2) / np.sqrt(10 + 6 * np.cos(2 * np.pi * d))
    return 20 * np.log10(spur * np.sinc(FIN * edge) / np.sinc(2 * FIN * edge))


@pytest.mark.parametrize("spur_db", [-20.0, -26.0])
def test_written_spur_reads_within_a_fifth_of_a_db(spur_db):
    time = jittered_time()
    assert spur_dbc(time, tones(time, spur_db), FIN, STOP) == pytest.approx(spur_db, abs=0.2)


def test_a_pure_400_mhz_tone_has_no_spur():
    # On a random grid the written line itself holds a 200 MHz part near -96 dBc.
    time = periodic_time()
    assert spur_dbc(time, tones(time, -np.inf), FIN, STOP) < -100


def test_a_weak_200_mhz_tone_under_a_strong_carrier_reads_its_own_level():
    time = jittered_time()
    assert spur_dbc(time, tones(time, -40.0, carrier=1.0), FIN, STOP) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("d", [0.02, 0.05])
def test_square_wave_with_a_late_alternate_rising_edge_matches_its_fourier_series(d):
    time, value = alternating_square(d, edge=100e-12, shift=7e-12)
    assert spur_dbc(time, value, FIN, STOP) == pytest.approx(square_spur_db(d, 100e-12), abs=0.2)


# Each straight segment is integrated exactly, so an edge of any length lands where it is drawn.
@pytest.mark.parametrize("edge", [1e-12, 30e-12, 50e-12])
def test_square_wave_with_short_edges_matches_its_fourier_series(edge):
    time, value = alternating_square(0.02, edge, shift=14e-12)
    assert spur_dbc(time, value, FIN, STOP) == pytest.approx(square_spur_db(0.02, edge), abs=0.2)


@pytest.mark.parametrize("lop, lon, worst", [
    ((1.0, 0.10), (-1.0, -0.05), 0.10),    # LOP -20, LON -26, difference -22.5 dBc
    ((1.0, 0.03), (-1.0, -0.10), 0.10),    # LOP -30.5, LON -20, difference -23.7 dBc
    ((1.0, 0.03), (0.5, -0.01), 0.08),     # LOP -30.5, LON -34, difference -21.9 dBc
], ids=["lop", "lon", "difference"])
def test_worst_spur_is_the_highest_of_lop_lon_and_their_difference(lop, lon, worst):
    """Each line is (carrier, spur) amplitudes; the 200 MHz tones share one phase."""
    time = jittered_time()
    carrier = np.sin(2 * np.pi * 2 * FIN * time)
    spur = np.sin(2 * np.pi * FIN * time + 1.1)
    lines = [0.9 + a * carrier + b * spur for a, b in (lop, lon)]
    assert worst_spur_dbc(time, *lines, FIN, STOP) == pytest.approx(20 * np.log10(worst), abs=0.2)


@pytest.mark.parametrize("start, stop", [
    (0.0, 99e-9),             # the window starts 1 ns before the waveform
    (60e-9, STOP),            # the waveform starts 10 ns into the window
    (0.0, STOP + 1e-12),      # the window ends after the waveform
])
def test_a_window_outside_the_waveform_fails(start, stop):
    time = jittered_time(start=start)
    with pytest.raises(WaveformError):
        spur_dbc(time, tones(time, -20.0), FIN, stop)


@pytest.mark.parametrize("start", [0.0, 7e-9])
def test_a_window_of_exactly_the_waveforms_span_passes(start):
    time = jittered_time(start=start, stop=start + 100e-9)
    assert spur_dbc(time, tones(time, -20.0), FIN, start + 100e-9) == pytest.approx(-20.0, abs=0.2)


def _broken(kind):
    time = jittered_time()
    value = tones(time, -20.0)
    if kind == "nan":
        value[len(value) // 2] = np.nan
    elif kind == "unequal":
        value = value[:-1]
    elif kind == "repeated time":
        time[100] = time[99]
    elif kind == "falling time":
        time[[100, 101]] = time[[101, 100]]
    elif kind == "flat":
        value = np.full_like(time, 0.9)
    elif kind == "200 MHz only":
        value = 0.9 + 0.1 * np.sin(2 * np.pi * FIN * time)
    return time, value


@pytest.mark.parametrize("kind", [
    "nan", "unequal", "repeated time", "falling time", "flat", "200 MHz only"])
def test_a_broken_waveform_fails(kind):
    with pytest.raises(WaveformError):
        spur_dbc(*_broken(kind), FIN, STOP)


@pytest.mark.parametrize("before, after", [(-10.0, -30.0), (-30.0, -10.0)])
def test_the_spur_is_read_over_the_last_20_input_periods(before, after):
    time = jittered_time()
    value = np.where(time < SWITCH, tones(time, before), tones(time, after))
    assert spur_dbc(time, value, FIN, STOP) == pytest.approx(after, abs=0.2)


def test_a_stop_printed_to_nine_digits_is_read():
    # ngspice's wrdata gives the last point as 2.26480851e-07 for a stop of 2.264808511e-07 s
    stop = 2.264808511e-07
    time = np.append(jittered_time(stop=2.26e-7), 2.26480851e-07)
    assert spur_dbc(time, tones(time, -26.0), FIN, stop) == pytest.approx(-26.0, abs=0.2)
