"""The signoff benches' command: its environment, its first code and the lines it prints."""

import json
import math
from pathlib import Path

import pytest

from cedil.__main__ import main
from cedil.benches import command, lock, range as lockrange, waveform
from cedil.spec import load

ROOT = Path(__file__).resolve().parents[1]
SPEC = load(ROOT / "specs/wake-rx-400.yaml")


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt doubler\n.ends\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VINJ": "0.2", "SIGNOFF_VDD": "1.0", "SIGNOFF_SEED": ""}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def predicted(tmp_path, codes=None, lock_pct=16.0):
    path = tmp_path / "predicted.json"
    path.write_text(json.dumps({"first_codes": codes or {"ss_cold": {"0.1": 6, "0.2": 7}, "tt": {"0.2": 3}},
                                "laid_out": {"amplitudes": {"0.2": {"lock_pct": lock_pct}},
                                             "free_running_mhz": [326, 374, 414, 447, 474, 498, 518, 535]}}))
    return path


def result(locked, code=3, output_mhz=400.0, spur=-40.0):
    good = waveform.Lock(locked, "held" if locked else "phase drifts by 0.0100 of an output period")
    return lock.Result(locked=locked, output_mhz=output_mhz, ring_mhz=output_mhz, core_ua=200.0 + code,
                       tlock_ns=60.0 if locked else math.nan, spur_dbc=spur if locked else math.nan,
                       duty_lop=0.49, duty_lon=0.52, vr=0.85, vbn=0.6, vbp=0.4,
                       levels={"lop": (0.0625, 0.9375), "lon": (0.03125, 0.96875)}, cpu_seconds=40.0, lock=good, antiphase=True)


def test_setting_reads_signoffs_environment(tmp_path):
    setting = command.Setting.from_environment(environment(tmp_path))
    assert (setting.corner, setting.vinj, setting.supply) == ("ss_cold", 0.2, 1.0)
    assert setting.bench == {"vinj": 0.2, "header": tmp_path / "header.spice", "supply": 1.0}


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_VINJ": None}, "SIGNOFF_VINJ not set"),
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_VINJ": "0.2V"}, "not a number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "no file"),
])
def test_a_missing_or_garbled_environment_fails(tmp_path, changes, words):
    with pytest.raises(command.BenchError, match=words):
        command.Setting.from_environment(environment(tmp_path, **changes))


def test_the_command_outside_signoff_exits_two(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VINJ", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["bench", "lock"]) == 2
    assert "not set" in capsys.readouterr().err


def test_first_code_is_read_for_the_corner_and_amplitude(tmp_path):
    path = predicted(tmp_path)
    assert command.first_code(path, "ss_cold", 0.2) == 7
    assert command.first_code(path, "ss_cold", 0.1) == 6


@pytest.mark.parametrize("corner, vinj, text", [
    ("ff_hot", 0.2, None),
    ("ss_cold", 0.15, None),
    ("ss_cold", 0.2, "{not json"),
])
def test_a_missing_or_garbled_first_code_fails(tmp_path, corner, vinj, text):
    path = predicted(tmp_path)
    if text is not None:
        path.write_text(text)
    with pytest.raises(command.BenchError):
        command.first_code(path, corner, vinj)


SHAPE = [326, 374, 414, 447, 474, 498, 518, 535]


def fake_runs(monkeypatch, scale, calls):
    """Runs whose output is the predicted shape times scale, locking within 10 MHz of 400 MHz."""
    def fake_run(netlist, folder, code, fin, vinj, header, supply, **rest):
        calls.append((code, fin))
        output = scale * SHAPE[code]
        return result(abs(output - 400.0) < 10.0 and abs(fin - 200e6) < 20e6, code, output_mhz=output)

    monkeypatch.setattr(lock, "run", fake_run)


def test_lock_bench_prints_the_figures_of_the_run_that_locked(tmp_path, monkeypatch):
    calls = []
    fake_runs(monkeypatch, 400 / 498, calls)
    setting = command.Setting.from_environment(environment(tmp_path))
    figures = command.lock_bench(setting, SPEC, predicted(tmp_path))
    assert [code for code, _ in calls] == [7, 5]
    assert figures == [("runs", 2), ("cpu_s", 80.0), ("locked", 1), ("code", 5), ("core_ua", 205.0),
                       ("spur_dbc", -40.0), ("tlock_ns", 60.0), ("duty_pct", 49.0), ("duty_pct", 52.0),
                       ("rail_gap_pct", 6.25), ("rail_gap_pct", 6.25), ("rail_gap_pct", 3.125),
                       ("rail_gap_pct", 3.125)]


def test_rail_gaps_are_shares_of_the_supply_low_then_high_and_lop_first():
    # LOP 0.0625 and 0.9375 V, LON 0.03125 and 0.96875 V, on a 2 V supply
    assert command.rail_gaps(result(True), 2.0) == [3.125, 53.125, 1.5625, 51.5625]


def test_a_corner_where_no_code_locks_prints_locked_zero_and_no_lock_figures(tmp_path, monkeypatch, capsys):
    calls = []
    fake_runs(monkeypatch, 0.7, calls)
    setting = command.Setting.from_environment(environment(tmp_path))
    figures = command.lock_bench(setting, SPEC, predicted(tmp_path))
    assert [code for code, _ in calls] == [7]
    assert figures == [("runs", 1), ("cpu_s", 40.0), ("locked", 0)]
    assert "code 7: phase drifts" in capsys.readouterr().out


def test_print_figures_keeps_whole_numbers_whole(capsys):
    command.print_figures([("locked", 1), ("spur_dbc", -31.234567891), ("duty_pct", 49.0)])
    assert capsys.readouterr().out == "locked = 1\nspur_dbc = -31.2346\nduty_pct = 49\n"


def test_range_bench_sweeps_a_quarter_of_the_predicted_band(tmp_path, monkeypatch):
    """A band from 180.2 to 219.9 MHz at the input, a prediction of 16%: steps of 8 MHz."""
    calls, timing = [], []

    def fake_run(netlist, folder, code, fin, vinj, header, supply, **rest):
        calls.append(fin)
        timing.append(rest)
        return result(code == 3 and 180.2e6 <= fin <= 219.9e6, code)

    monkeypatch.setattr(lock, "run", fake_run)
    setting = command.Setting.from_environment(environment(tmp_path, SIGNOFF_CORNER="tt"))
    figures = dict(command.range_bench(setting, SPEC, predicted(tmp_path)))
    assert calls[1:5] == [192e6, 208e6, 184e6, 216e6]
    # each edge within the bisection's resolution, twice as wide at the output
    output_resolution = 2 * lockrange.RESOLUTION / 1e6
    assert 2 * 180.2 <= figures["f_low_mhz"] < 2 * 180.2 + output_resolution
    assert 2 * 219.9 - output_resolution < figures["f_high_mhz"] <= 2 * 219.9
    assert figures["lock_pct"] == pytest.approx(200 * 39.7 / 400.1, abs=400 * output_resolution / 400.1)
    assert (figures["code"], figures["predicted_pct"], figures["runs"]) == (3, 16.0, len(calls))

    # every run enables the injection late, as the lock bench does; the sweep's runs end
    # with the lock test's window
    assert timing[0] == {}
    assert timing[1] == {"stop": pytest.approx(120e-9 + 16 / 192e6)}
    assert all(set(rest) == {"stop"} for rest in timing[1:])


@pytest.mark.parametrize("text", ['{"laid_out": {}}', '{"laid_out": {"free_running_mhz": ["fast"]}}', "{not json"])
def test_a_missing_or_garbled_shape_fails(tmp_path, text):
    path = tmp_path / "predicted.json"
    path.write_text(text)
    with pytest.raises(command.BenchError, match="free-running"):
        command.shape(path)
