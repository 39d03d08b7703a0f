"""Device noise sources: the cell reader, the .noise contributions, the sizing and the static check."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from cedil import ngspice
from cedil.benches import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "build/wake-rx-400/doubler.spice"
NFET = noise.Device("xmn", "sky130_fd_pr__nfet_01v8_lvt", ("out", "in", "vss", "vss"), "L=0.15 W=2.0")
BIAS = noise.Bias(NFET, (0.5, 0.6, 0.0, 0.0), 1e-3)


# read_cell

def test_the_cell_reads_its_ports_and_noisy_devices():
    cell = noise.read_cell(CASES / "noise-cell.spice")
    assert cell.name == "doubler"
    assert cell.ports == ("vddc", "vss", "in", "out")
    assert [device.name for device in cell.devices] == ["xmn", "xmp", "xr1"]

    nfet, pfet, resistor = cell.devices
    assert nfet == noise.Device("xmn", "sky130_fd_pr__nfet_01v8_lvt", ("out", "in", "vss", "vss"),
                                "L=0.15 W=2.0 nf=1")
    assert (pfet.model, pfet.nodes) == ("sky130_fd_pr__pfet_01v8_lvt", ("out", "in", "vddc", "vddc"))
    assert (resistor.model, resistor.nodes) == ("sky130_fd_pr__res_high_po_0p35", ("out", "mid", "vss"))

    assert (nfet.mos, pfet.mos, resistor.mos) == (True, True, False)
    assert nfet.ends == ("out", "vss")
    assert pfet.ends == ("out", "vddc")
    assert resistor.ends == ("out", "mid")


@pytest.mark.parametrize("case, name, words", [
    ("noise-cell.spice", "ring", "no subcircuit ring"),
    ("noise-no-ends.spice", "doubler", "no .ends"),
    ("noise-no-model.spice", "doubler", "unreadable instance"),
    ("noise-three-nets.spice", "doubler", "3 nets"),
])
def test_a_garbled_cell_fails(case, name, words):
    with pytest.raises(noise.NoiseError, match=words):
        noise.read_cell(CASES / case, name)


# read_raw and contributions

def test_contributions_sum_each_replicas_elements():
    vectors = noise.read_raw(CASES / "noise-replicas.raw")
    assert vectors["frequency"] == pytest.approx([1e6, 10e6])

    # nfet: the element total and its 1overf part, squared
    total, flicker = noise.contributions(vectors, 0)
    assert total == pytest.approx([1e-22, 2.5e-23], rel=1e-9)
    assert flicker == pytest.approx([6.4e-23, 4e-24], rel=1e-9)

    # resistor: body 9e-24 and 4e-24, head 1e-24 and 1e-24; body flicker 4e-24 and
    # 3.6e-25, head flicker 2.5e-25 and 4e-26
    total, flicker = noise.contributions(vectors, 1)
    assert total == pytest.approx([1e-23, 5e-24], rel=1e-9)
    assert flicker == pytest.approx([4.25e-24, 4e-25], rel=1e-9)


def test_a_replica_without_contributions_fails():
    vectors = noise.read_raw(CASES / "noise-replicas.raw")
    with pytest.raises(noise.NoiseError, match="replica 2"):
        noise.contributions(vectors, 2)


@pytest.mark.parametrize("old, new, words", [
    ("\t6.0e-13\n", "", "values for 2 points"),
    ("\t6.0e-13\n", "\tnan\n", "not finite"),
    ("Values:\n", "", "unreadable header"),
])
def test_a_garbled_raw_file_fails(tmp_path, old, new, words):
    text = (CASES / "noise-replicas.raw").read_text()
    assert text.count(old) == 1
    path = tmp_path / "contributions.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(noise.NoiseError, match=words):
        noise.read_raw(path)


# source

def test_source_splits_white_and_flicker():
    # white 1e-23, flicker 1e-22 at 1 MHz falling as 1/f
    result = noise.source(BIAS, [1.1e-22, 2e-23], [1e-22, 1e-23])
    assert result.white == pytest.approx(1e-23, rel=1e-9)
    assert result.flicker == pytest.approx(1e-22, rel=1e-9)
    assert result.alpha == pytest.approx(1.0, rel=1e-9)
    assert (result.device, result.gm) == (NFET, 1e-3)


@pytest.mark.parametrize("share, kept", [(0.0101, True), (0.0099, False)])
def test_flicker_share_just_past_the_limit(share, kept):
    white, low = 1e-23, share * 1e-23
    result = noise.source(BIAS, [white + low, white + low / 10], [low, low / 10])
    if kept:
        assert result.flicker == pytest.approx(low, rel=1e-9)
        assert result.alpha == pytest.approx(1.0, rel=1e-9)
    else:
        assert (result.flicker, result.alpha) == (0.0, 0.0)
    assert result.white == pytest.approx(white, rel=1e-9)


@pytest.mark.parametrize("alpha", [0.01, 1.99])
def test_a_slope_just_inside_is_kept(alpha):
    low = 1e-22
    high = low / 10 ** alpha
    result = noise.source(BIAS, [1e-23 + low, 1e-23 + high], [low, high])
    assert result.alpha == pytest.approx(alpha, rel=1e-9)


@pytest.mark.parametrize("alpha", [2.01, -0.01, -1.0])
def test_a_slope_just_outside_fails(alpha):
    low = 1e-22
    high = low / 10 ** alpha
    with pytest.raises(noise.NoiseError, match="slope"):
        noise.source(BIAS, [1e-23 + low, 1e-23 + high], [low, high])


def test_flicker_with_nothing_at_ten_megahertz_fails():
    with pytest.raises(noise.NoiseError, match="no flicker"):
        noise.source(BIAS, [1.1e-22, 1e-23], [1e-22, 0.0])


@pytest.mark.parametrize("white", [0.0, -1e-24])
def test_a_white_level_of_zero_or_below_fails(white):
    with pytest.raises(noise.NoiseError, match="white level"):
        noise.source(BIAS, [1e-22, 1e-23 + white], [1e-22, 1e-23])


# samples and gamma

def density(samples, step=noise.STEP):
    frequency, value = welch(samples, fs=1 / step, window="hann", nperseg=round(4e-6 / step), detrend=False)
    inside = (frequency >= 1e6) & (frequency <= 10e6)
    return frequency[inside], value[inside]


def test_white_samples_read_their_level():
    # rms sqrt(2e-23 / (2 x 100 ps)) = sqrt(1e-13), and a density of 2 a^2 step back
    samples = noise.Source(NFET, 2e-23, 0.0, 0.0, 1e-3).samples(400_000, noise.STEP, np.random.default_rng(1))
    assert samples.std() == pytest.approx(3.162e-7, rel=0.01)
    assert 10 * math.log10(density(samples)[1].mean() / 2e-23) == pytest.approx(0.0, abs=0.3)


def test_flicker_samples_read_their_level_and_slope():
    source = noise.Source(NFET, 1e-25, 1e-21, 1.2, 1e-3)
    frequency, value = density(source.samples(400_000, noise.STEP, np.random.default_rng(2)))
    for low, high in ((1e6, 3e6), (3e6, 10e6)):
        inside = (frequency >= low) & (frequency <= high)
        expected = source.density(frequency[inside]).mean()
        assert 10 * math.log10(value[inside].mean() / expected) == pytest.approx(0.0, abs=0.5)


def test_the_same_seed_draws_the_same_samples():
    source = noise.Source(NFET, 2e-23, 1e-21, 1.2, 1e-3)
    first, second, other = (source.samples(1000, noise.STEP, np.random.default_rng(seed)) for seed in (1, 1, 2))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_the_sources_files_hold_a_column_a_port(tmp_path):
    sources = [noise.Source(NFET, 2e-23, 0.0, 0.0, 1e-3), noise.Source(NFET, 4e-23, 1e-21, 1.0, 1e-3)]
    lines = noise.device_sources(tmp_path, [("xdut.a", "0"), ("vddc", "xdut.b")], sources, 1e-9, 1)
    table = np.loadtxt(tmp_path / "devicenoise0.txt")
    assert table.shape == (12, 3)
    assert table[1, 0] == pytest.approx(noise.STEP)
    assert lines.splitlines()[0] == "adevicenoise0 [%id(xdut.a 0) %id(vddc xdut.b)] devicenoise0"
    with pytest.raises(noise.NoiseError, match="net pairs"):
        noise.device_sources(tmp_path, [("a", "0")], sources, 1e-9, 1)


def test_the_sources_fill_groups_of_whole_columns(tmp_path):
    sources = [noise.Source(NFET, 2e-23, 0.0, 0.0, 1e-3)] * (noise.GROUP + 1)
    lines = noise.device_sources(tmp_path, [("a", "0")] * len(sources), sources, 1e-9, 1)
    assert [line.split()[0] for line in lines.splitlines() if line.startswith("a")] == ["adevicenoise0",
                                                                                      "adevicenoise1"]
    assert np.loadtxt(tmp_path / "devicenoise0.txt").shape[1] == noise.GROUP + 1
    assert np.loadtxt(tmp_path / "devicenoise1.txt").shape[1] == 2


def test_gamma_is_white_over_four_k_t_gm():
    assert noise.Source(NFET, 2e-23, 0.0, 0.0, 2e-3).gamma == pytest.approx(
        2e-23 / (4 * 1.380649e-23 * 300.15 * 2e-3), rel=1e-12)
    assert math.isnan(noise.Source(NFET, 2e-23, 0.0, 0.0, 0.0).gamma)


# voltage_density and band_mean

VARIANCE = 1e-6   # V^2
LENGTH = 40e-6    # s


def white_waveform():
    time = np.arange(round(LENGTH / noise.STEP) + 1) * noise.STEP
    value = np.random.default_rng(1).normal(0.0, math.sqrt(VARIANCE), time.size)
    return time, value


def test_written_white_noise_reads_its_level():
    time, value = white_waveform()
    frequency, density = noise.voltage_density(time, value, 0.0, time[-1])

    # the variance spreads evenly from 0 to half the sample rate, 1 / (2 step)
    expected = 2 * VARIANCE * noise.STEP
    measured = noise.band_mean(frequency, density, 1e6, 10e6)
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("fault", ["short window", "unequal arrays", "nan"])
def test_a_garbled_waveform_has_no_density(fault):
    time, value = white_waveform()
    stop = time[-1]
    if fault == "short window":
        stop = 2 * noise.SEGMENT - 0.1e-6
    elif fault == "unequal arrays":
        value = value[:-1]
    else:
        value[1000] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.voltage_density(time, value, 0.0, stop)


def test_band_mean_needs_two_bins():
    frequency = np.arange(41) * 0.25e6
    density = np.ones(frequency.size)
    assert noise.band_mean(frequency, density, 1e6, 1.25e6) == 1.0
    with pytest.raises(noise.NoiseError, match="fewer than two bins"):
        noise.band_mean(frequency, density, 1e6, 1.2e6)


# static check against .noise, about a minute a case

@pytest.mark.parametrize("index", [0, 1], ids=["ring inverter", "DAC leg"])
def test_sources_agree_with_noise_analysis(tmp_path, index):
    assert SCHEMATIC.is_file(), f"no schematic netlist at {SCHEMATIC}; make builds it"
    case = noise.static_cases(SCHEMATIC, 5e-6)[index]
    check = noise.static_check(case, ngspice.header("tt", 27), tmp_path)
    differences = check.differences()
    assert len(differences) == len(noise.STATIC_BANDS)
    assert all(abs(difference) <= 1 for difference in differences), (check.name, differences)
