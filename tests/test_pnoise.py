"""The phase-noise bench without ngspice: its decks, its lock judgement, its figures and its command."""

import math
from pathlib import Path

import numpy as np
import pytest

from cedil.benches import command, lock, phase, pnoise, search, waveform
from cedil.spec import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = load(ROOT / "specs/wake-rx-400.yaml")
FIN = 200e6
STOP = pnoise.START + pnoise.WINDOW
TIME = np.arange(pnoise.START - 5e-9, pnoise.START + 2.1e-6, 10e-12)
CARRIER = 2 * np.pi * FIN * (TIME - pnoise.START)
DOUBLED = 20 * math.log10(2)


def analysed(input_angle, output_angle, output_stops=None) -> pnoise.Case:
    """analyse of written sines around 0.5 V: the input's two lines at 0.1 V and the output's at 0.4 V."""
    waves = {"inp": 0.5 + 0.1 * np.sin(input_angle), "inn": 0.5 - 0.1 * np.sin(input_angle),
             "lop": 0.5 + 0.4 * np.sin(output_angle), "lon": 0.5 - 0.4 * np.sin(output_angle)}
    if output_stops is not None:
        held = TIME > output_stops
        waves["lop"][held], waves["lon"][held] = 0.9, 0.1
    return pnoise.analyse(TIME, waves, FIN, pnoise.START, STOP, 12.0)


def flat(level_dbc: float) -> phase.Spectrum:
    """A spectrum of L(f) = level at every bin, 1 MHz apart."""
    frequency = np.arange(21) * 1e6
    return phase.Spectrum(frequency, np.full(frequency.size, 10 ** (level_dbc / 10)), 3, 1e6)


def locked_case(input_dbc: float, output_dbc: float) -> pnoise.Case:
    return pnoise.Case(True, "locked", flat(input_dbc), flat(output_dbc), 100.0)


def unlocked_case() -> pnoise.Case:
    return pnoise.Case(False, "output phase strays 2.000 rad from its grid", flat(-120.0), None, 100.0)


# input noise and decks

def test_input_noise_reads_its_level():
    samples = pnoise.input_phase(40e-6, 1)
    assert (samples.size - 1) * pnoise.INPUT_STEP >= 40e-6

    # L = a^2 step
    assert 10 * math.log10(samples.var() * pnoise.INPUT_STEP) == pytest.approx(-120.0, abs=0.2)
    assert np.array_equal(samples, pnoise.input_phase(40e-6, 1))


def deck_text(code: int = 3) -> str:
    return pnoise.deck(CASES / "noise-cell.spice", "* models\n", code, 2.2e-6,
                       "adevicenoise [%id(xdut.a 0)] devicenoise", "ainputs [%v(inp) %v(inn)] inputs", 1.0)


def test_the_deck_places_the_sources_it_is_given():
    lines = deck_text().splitlines()
    assert "ainputs [%v(inp) %v(inn)] inputs" in lines
    assert "adevicenoise [%id(xdut.a 0)] devicenoise" in lines
    assert not any(line.startswith(("vinp", "binp")) for line in lines)


def test_a_code_past_three_bits_fails():
    with pytest.raises(ValueError, match="trim code 8"):
        deck_text(code=8)


def test_input_waves_hold_until_the_enable_then_follow_the_phase():
    stop = 100e-9
    clean = pnoise.input_waves(0.1, FIN, stop, None)
    time = np.arange(len(clean[0])) * pnoise.INPUT_SAMPLE
    assert time[-1] > stop
    before = time < lock.ENABLE
    assert np.all(clean[0][before] == 0.5) and np.all(clean[1][before] == 0.5)
    after = ~before
    expected = 0.1 * np.sin(2 * np.pi * FIN * (time[after] - lock.ENABLE))
    assert clean[0][after] - 0.5 == pytest.approx(expected, abs=1e-12)
    assert clean[1][after] - 0.5 == pytest.approx(-expected, abs=1e-12)

    # a phase of 0.3 rad on every sample shifts the sine by it
    shifted = pnoise.input_waves(0.1, FIN, stop, np.full(40, 0.3))
    angle = 2 * np.pi * FIN * (time[after] - lock.ENABLE) + 0.3
    assert shifted[0][after] - 0.5 == pytest.approx(0.1 * np.sin(angle), abs=1e-12)


def test_input_waves_refuse_phase_samples_that_end_early():
    with pytest.raises(ValueError, match="phase samples end before"):
        pnoise.input_waves(0.1, FIN, 100e-9, np.zeros(10))


# lock judgement and spectra

def test_a_locked_output_doubles_the_inputs_phase_modulation():
    # index 0.01 at 3 MHz, on a bin
    input_angle = CARRIER + 0.01 * np.sin(2 * np.pi * 3e6 * TIME)
    case = analysed(input_angle, 2 * input_angle)
    assert (case.locked, case.reason) == (True, "locked")
    assert case.output.tone_dbc(3e6) - case.input.tone_dbc(3e6) == pytest.approx(DOUBLED, abs=0.2)
    assert case.cpu_seconds == 12.0


@pytest.mark.parametrize("offset, locked", [(0.9e-4, True), (1.1e-4, False)])
def test_output_frequency_just_past_the_ratio_limit(offset, locked):
    case = analysed(CARRIER, 2 * (1 + offset) * CARRIER)
    assert case.locked == locked
    if locked:
        assert case.output is not None
    else:
        assert case.output is None
        assert "times the input's frequency" in case.reason


@pytest.mark.parametrize("stray, locked", [(1.5, True), (1.65, False)])
def test_output_phase_just_past_the_phase_limit(stray, locked):
    # One whole period of a cosine over the window, which the grid fit leaves untouched
    # and which starts and ends at the same phase, so the edge rate stays exact.
    wander = stray * np.cos(2 * np.pi * (TIME - pnoise.START) / pnoise.WINDOW)
    case = analysed(CARRIER, 2 * CARRIER + wander)
    assert case.locked == locked
    if not locked:
        assert "strays 1.65" in case.reason


def test_an_output_that_stops_switching_halfway_reads_unlocked():
    case = analysed(CARRIER, 2 * CARRIER, output_stops=pnoise.START + pnoise.WINDOW / 2)
    assert not case.locked
    assert "only" in case.reason
    assert case.output is None


# figures

@pytest.mark.parametrize("output_dbc", [-110.0, -116.0])
def test_excess_is_the_distance_from_six_db_above_the_input(output_dbc):
    result = pnoise.Result(locked_case(-120.0, output_dbc), locked_case(-150.0, -130.0), (), 300.0)
    figures = dict(result.figures())
    assert figures["locked"] == 1
    assert figures["pn_in_dbc"] == pytest.approx(-120.0, abs=1e-9)
    assert figures["pn_out_dbc"] == pytest.approx(output_dbc, abs=1e-9)
    assert figures["excess_db"] == pytest.approx(abs(output_dbc + 120.0 - 6.0206), abs=1e-4)
    assert (figures["pn_device_dbc"], figures["pn_floor_dbc"]) == (pytest.approx(-130.0), pytest.approx(-150.0))


@pytest.mark.parametrize("which", ["tracking", "device"])
def test_an_unlocked_case_prints_no_phase_noise(which, capsys):
    cases = {"tracking": locked_case(-120.0, -113.0), "device": locked_case(-150.0, -130.0)}
    cases[which] = unlocked_case()
    result = pnoise.Result(cases["tracking"], cases["device"], (), 300.0)
    command.print_figures(result.figures())
    lines = capsys.readouterr().out.splitlines()
    assert "locked = 0" in lines
    names = {line.split(" = ")[0] for line in lines}
    assert not names & {"pn_in_dbc", "pn_out_dbc", "excess_db"}


# waves file

def write_waves(path: Path, columns: int = 2 * len(pnoise.PROBES), hole: bool = False) -> Path:
    data = np.arange(5 * columns, dtype=float).reshape(5, columns) * 1e-3
    data[:, 0::2] = data[:, :1]
    if hole:
        data[2, 3] = np.nan
    np.savetxt(path, data)
    return path


def test_a_waves_file_reads_each_probe(tmp_path):
    time, waves = pnoise.read_waves(write_waves(tmp_path / "waves.txt"))
    assert list(waves) == list(pnoise.PROBES)
    assert time[1] == pytest.approx(8e-3)
    assert waves["lon"][0] == pytest.approx(3e-3)


def test_a_waves_file_whose_time_columns_differ_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt")
    data = np.loadtxt(path)
    data[3, 2] += 1e-4
    np.savetxt(path, data)
    with pytest.raises(waveform.WaveformError, match="time columns differ"):
        pnoise.read_waves(path)


@pytest.mark.parametrize("fault", ["nan", "columns", "missing"])
def test_a_garbled_waves_file_fails(tmp_path, fault):
    path = tmp_path / "waves.txt"
    if fault == "nan":
        write_waves(path, hole=True)
    elif fault == "columns":
        write_waves(path, columns=6)
    with pytest.raises(waveform.WaveformError):
        pnoise.read_waves(path)


# command

def setting(tmp_path) -> command.Setting:
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt doubler\n.ends\n")
    return command.Setting(header, netlist, tmp_path, "tt", 0.2, 1.0, "")


def lock_result(locked: bool, output_mhz: float) -> lock.Result:
    judgement = waveform.Lock(locked, "held" if locked else "phase drifts by 0.0100 of an output period")
    return lock.Result(locked=locked, output_mhz=output_mhz, ring_mhz=output_mhz, core_ua=205.0,
                       tlock_ns=60.0 if locked else math.nan, spur_dbc=-40.0 if locked else math.nan,
                       duty_lop=0.49, duty_lon=0.52, vr=0.85, vbn=0.6, vbp=0.4,
                       levels={"lop": (0.0625, 0.9375), "lon": (0.03125, 0.96875)}, cpu_seconds=40.0, lock=judgement, antiphase=True)


def fake_search(monkeypatch, found: search.Search) -> list:
    calls = []
    monkeypatch.setattr(command, "trim_search", lambda setting, spec, predicted: found)

    def fake_run(*given):
        calls.append(given)
        return pnoise.Result(locked_case(-120.0, -113.0), locked_case(-150.0, -130.0), (), 300.0)

    monkeypatch.setattr(pnoise, "run", fake_run)
    return calls


def test_a_search_without_a_lock_runs_no_phase_noise(tmp_path, monkeypatch):
    calls = fake_search(monkeypatch, search.Search(None, None, {7: lock_result(False, 380.0)}))
    figures = command.pnoise_bench(setting(tmp_path), SPEC, tmp_path / "predicted.json")
    assert figures == [("runs", 1), ("search_cpu_s", 40.0), ("locked", 0)]
    assert calls == []


def test_a_search_that_locks_runs_phase_noise_at_its_code(tmp_path, monkeypatch):
    found = search.Search(5, lock_result(True, 400.0), {7: lock_result(False, 430.0), 5: lock_result(True, 400.0)})
    calls = fake_search(monkeypatch, found)
    bench = setting(tmp_path)
    figures = command.pnoise_bench(bench, SPEC, tmp_path / "predicted.json")

    assert calls == [(bench.netlist, tmp_path / "pnoise", 5, 0.2, SPEC.injection_frequency, bench.header, 1.0)]
    expected = pnoise.Result(locked_case(-120.0, -113.0), locked_case(-150.0, -130.0), (), 300.0).figures()
    assert figures == [("runs", 2), ("search_cpu_s", 80.0), ("code", 5)] + expected
