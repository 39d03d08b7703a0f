"""The build's refusal of a specification whose laid-out predictions miss its targets."""

import copy
import json
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from cedil import build, sizes, targets
from cedil.__main__ import main
from cedil.spec import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SPEC = load(ROOT / "specs/wake-rx-400.yaml")

# written laid-out figures in the form of predicted.json
PREDICTED = {"laid_out": {"amplitudes": {"0.1": {"lock_pct": 18.1, "core_ua_locking": 206.34},
                                         "0.2": {"lock_pct": 66.67, "core_ua_locking": 243.52}}}}


def missed(spec) -> list[targets.Row]:
    return [row for row in targets.compare(spec, PREDICTED) if not row.met]


def test_committed_specification_meets_every_target():
    rows = targets.compare(SPEC, PREDICTED)
    assert [(row.field, row.amplitude, row.predicted) for row in rows] == [
        ("targets.locking_range", 0.1, 18.1), ("targets.locking_range", 0.2, 66.67),
        ("targets.core_current_budget", 0.1, 206.34), ("targets.core_current_budget", 0.2, 243.52)]
    assert [(row.target, row.unit) for row in rows] == [(15.0, "%")] * 2 + [(250.0, "uA")] * 2
    assert all(row.met for row in rows)


@pytest.mark.parametrize("locking_range, refused", [(0.1811, True), (0.181, False), (0.18, False)])
def test_range_just_past_the_prediction(locking_range, refused):
    # 100 * 0.181 is 18.099999999999998 in binary, which must still meet 18.1%
    rows = missed(replace(SPEC, locking_range=locking_range))
    if not refused:
        assert rows == []
        return
    [row] = rows
    assert (row.field, row.amplitude, row.target, row.predicted) == ("targets.locking_range", 0.1, 18.11, 18.1)
    assert row.problem() == "the laid-out lock_pct at 0.1 V is 18.1 %, below the target of 18.11 %"


@pytest.mark.parametrize("budget, refused", [(243.51e-6, True), (243.52e-6, False), (243.53e-6, False)])
def test_budget_just_past_the_prediction(budget, refused):
    rows = missed(replace(SPEC, core_current_budget=budget))
    if not refused:
        assert rows == []
        return
    [row] = rows
    assert (row.field, row.amplitude, row.target, row.predicted) == ("targets.core_current_budget", 0.2, 243.51,
                                                                     243.52)
    assert row.problem() == "the laid-out core_ua_locking at 0.2 V is 243.52 uA, above the budget of 243.51 uA"


def garble(path: tuple, value):
    predicted = copy.deepcopy(PREDICTED)
    place = predicted
    for key in path[:-1]:
        place = place[key]
    if value is None:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return predicted


@pytest.mark.parametrize("predicted, words", [
    ({}, "laid_out is missing"),
    ([], "predicted.json is []"),
    (garble(("laid_out",), "none"), "laid_out is 'none'"),
    (garble(("laid_out", "amplitudes"), None), "laid_out.amplitudes is missing"),
    (garble(("laid_out", "amplitudes", "0.2"), None), "laid_out.amplitudes.0.2 is missing"),
    (garble(("laid_out", "amplitudes", "0.1", "lock_pct"), None), "0.1.lock_pct is missing"),
    (garble(("laid_out", "amplitudes", "0.1", "lock_pct"), "18.1"), "0.1.lock_pct is '18.1'"),
    (garble(("laid_out", "amplitudes", "0.1", "lock_pct"), float("nan")), "0.1.lock_pct is nan"),
    (garble(("laid_out", "amplitudes", "0.1", "lock_pct"), float("inf")), "0.1.lock_pct is inf"),
    (garble(("laid_out", "amplitudes", "0.1", "lock_pct"), 0.0), "0.1.lock_pct is 0.0"),
    (garble(("laid_out", "amplitudes", "0.2", "core_ua_locking"), True), "0.2.core_ua_locking is True"),
    (garble(("laid_out", "amplitudes", "0.2", "core_ua_locking"), -243.52), "0.2.core_ua_locking is -243.52"),
    (garble(("laid_out", "amplitudes", "0.2", "core_ua_locking"), [243.52]), "0.2.core_ua_locking is [243.52]"),
])
def test_a_missing_or_garbled_prediction_fails(predicted, words):
    with pytest.raises(targets.PredictionError, match=re.escape(words)):
        targets.compare(SPEC, predicted)


def test_table_gives_both_figures_of_every_row():
    rows = targets.compare(replace(SPEC, locking_range=0.182), PREDICTED)
    lines = targets.table(rows).splitlines()
    assert lines[0].split() == ["field", "amplitude", "laid-out", "figure", "target", "predicted"]
    assert lines[1].split() == ["targets.locking_range", "0.1", "V", "lock_pct", ">=", "18.2", "%", "18.1", "%",
                                "missed"]
    assert lines[4].split() == ["targets.core_current_budget", "0.2", "V", "core_ua_locking", "<=", "250", "uA",
                                "243.52", "uA", "met"]
    assert len(lines) == 5


EARLIER = build.SIZED + build.DRAWN


def earlier_build(folder: Path) -> None:
    folder.mkdir(parents=True)
    for name in EARLIER:
        (folder / name).write_text("from an earlier build\n")


def test_a_garbled_prediction_stops_the_build(tmp_path, monkeypatch, capsys):
    def garbled_record(spec, tables):
        return sizes.first_cut(spec), garble(("laid_out", "amplitudes", "0.1", "lock_pct"), "fast")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(build.sizer, "record", garbled_record)
    earlier_build(tmp_path / "build/wake-rx-400")
    assert main(["build", str(ROOT / "specs/wake-rx-400.yaml")]) == 1
    assert "laid_out.amplitudes.0.1.lock_pct is 'fast'" in capsys.readouterr().err
    assert not any((tmp_path / "build/wake-rx-400" / name).exists() for name in build.DRAWN)


def test_the_sizers_own_refusal_leaves_no_earlier_build(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    earlier_build(tmp_path / "build/wake-rx-400")
    assert main(["build", str(CASES / "sizer-range-above-ceiling.yaml")]) == 2
    error = capsys.readouterr().err
    assert "targets.locking_range: " in error and "ceiling" in error
    assert not any((tmp_path / "build/wake-rx-400" / name).exists() for name in EARLIER)


def run_build(case: str, folder: Path, monkeypatch, capsys) -> subprocess.CompletedProcess:
    """The build command in a folder of its own, with the project's gm/ID tables.

    It runs in this process, where the tables that earlier tests loaded are already read."""
    (folder / "build").mkdir(exist_ok=True)
    (folder / "build/gmid").symlink_to(ROOT / "build/gmid")
    monkeypatch.chdir(folder)
    arguments = ["build", str(CASES / case)]
    status = main(arguments)
    output = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, status, output.out, output.err)


def written_current(amplitude: str, current: float):
    """The build's sizer, with the laid-out current at the locking code written in."""
    record = build.sizer.record

    def written(spec, tables):
        chosen, predicted = record(spec, tables)
        predicted["laid_out"]["amplitudes"][amplitude]["core_ua_locking"] = current
        return chosen, predicted
    return written


@pytest.mark.parametrize("case, block, field, figure, problem, current", [
    ("targets-range-above-prediction.yaml", "wake-rx-400", "targets.locking_range", ("0.1", "lock_pct"),
     "the laid-out lock_pct at 0.1 V is 39.23 %, below the target of 39.3 %", None),
    ("targets-budget-below-prediction.yaml", "wake-rx-400", "targets.core_current_budget",
     ("0.2", "core_ua_locking"), "the laid-out core_ua_locking at 0.2 V is 251.02 uA, above the budget of 251 uA",
     251.02),
])
def test_build_refuses_a_missed_target(tmp_path, monkeypatch, capsys, case, block, field, figure, problem, current):
    folder = tmp_path / "build" / block
    earlier_build(folder)
    if current is not None:
        monkeypatch.setattr(build.sizer, "record", written_current(figure[0], current))
    result = run_build(case, tmp_path, monkeypatch, capsys)
    assert result.returncode == 2, result.stderr
    assert f"{field}: {problem}" in result.stderr
    assert len([line for line in result.stdout.splitlines() if line.endswith("missed")]) == 1

    # this build's predictions kept for inspection, the figure named the one in predicted.json,
    # and no earlier netlist left
    predicted = json.loads((folder / "predicted.json").read_text())
    amplitude, name = figure
    assert f" is {predicted['laid_out']['amplitudes'][amplitude][name]:g} " in problem
    assert "earlier" not in (folder / "sizes.json").read_text()
    assert not any((folder / name).exists() for name in build.DRAWN)


def test_build_refuses_a_range_past_the_band_limit_at_both_amplitudes(tmp_path, monkeypatch, capsys):
    result = run_build("targets-range-above-band-limit.yaml", tmp_path, monkeypatch, capsys)
    assert result.returncode == 2, result.stderr
    assert "targets.locking_range: the laid-out lock_pct at 0.2 V is 42 %, below the target of 42.1 %" in result.stderr
    assert len([line for line in result.stdout.splitlines() if line.endswith("missed")]) == 2


@pytest.mark.parametrize("case, block, current", [("targets-range-below-prediction.yaml", "wake-rx-400", None),
                                                  ("targets-budget-above-prediction.yaml", "wake-rx-400", 252.98),
                                                  ("wake-rx-500.yaml", "wake-rx-500", None)])
def test_build_at_the_prediction_writes_the_netlist(tmp_path, monkeypatch, capsys, case, block, current):
    if current is not None:
        monkeypatch.setattr(build.sizer, "record", written_current("0.2", current))
    result = run_build(case, tmp_path, monkeypatch, capsys)
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()[1:5]
    assert len(rows) == 4 and all(row.endswith(" met") for row in rows), result.stdout
    assert all((tmp_path / "build" / block / name).is_file() for name in ("devices.json", "doubler.spice"))


def test_fault_specification_differs_only_in_its_range_target():
    assert load(CASES / "fault-no-dual-injection-factor.yaml") == replace(SPEC, locking_range=0.08)
