"""The judgement of the extracted block's free-running frequency against the schematic's."""

import math

import pytest

from cedil.__main__ import main
from cedil.benches import free

SCHEMATIC = [630.0, 740.0, 815.0, 870.0, 915.0, 945.0, 967.0, 989.0]


def scaled(ratios: list[float]) -> list[float]:
    return [ratio * mhz for ratio, mhz in zip(ratios, SCHEMATIC)]


def test_a_ratio_just_over_the_minimum_passes():
    judgement = free.judge(SCHEMATIC, scaled([0.7501] * 8))
    assert judgement.holds, judgement.problems
    assert judgement.least.ratio == pytest.approx(0.7501)


def test_a_ratio_just_under_the_minimum_fails():
    ratios = [0.9] * 8
    ratios[3] = 0.7499
    judgement = free.judge(SCHEMATIC, scaled(ratios))
    assert not judgement.holds
    assert len(judgement.problems) == 1
    assert judgement.problems[0].startswith("code 3: extracted 652.4 MHz is 0.7499 of the schematic's 870.0 MHz")


@pytest.mark.parametrize("low, high", [(2, 5), (5, 2)])
def test_the_least_ratio_is_picked_in_either_order(low, high):
    ratios = [0.95] * 8
    ratios[low], ratios[high] = 0.8, 0.9
    judgement = free.judge(SCHEMATIC, scaled(ratios))
    assert judgement.holds
    assert judgement.least.code == low
    assert judgement.least.ratio == pytest.approx(0.8)


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_a_run_without_a_frequency_fails(side):
    schematic, extracted = list(SCHEMATIC), scaled([0.9] * 8)
    (schematic if side == "schematic" else extracted)[6] = math.nan
    judgement = free.judge(schematic, extracted)
    assert not judgement.holds
    assert judgement.problems == (f"code 6: the {side} run found no frequency (nan MHz)",)
    assert judgement.least.ratio == pytest.approx(0.9)


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_a_missing_code_fails(side):
    schematic, extracted = list(SCHEMATIC), scaled([0.9] * 8)
    del (schematic if side == "schematic" else extracted)[7]
    judgement = free.judge(schematic, extracted)
    assert not judgement.holds
    assert judgement.problems == (f"code 7: no {side} run",)
    assert math.isnan(judgement.rows[7].ratio)


def test_the_table_has_a_row_a_code():
    lines = free.table(free.judge(SCHEMATIC, scaled([0.8] * 8))).splitlines()
    assert lines[0] == "| Code | Schematic (MHz) | Extracted (MHz) | Ratio |"
    assert lines[2] == "| 0 | 630.0 | 504.0 | 0.800 |"
    assert len(lines) == 2 + len(free.CODES)


def test_a_missing_netlist_fails_before_any_run(tmp_path, capsys):
    (tmp_path / "doubler.spice").write_text(".subckt doubler\n.ends\n")
    missing = tmp_path / "extracted.spice"
    assert main(["free-running", str(tmp_path), "--netlist", str(missing), "--runs", str(tmp_path / "runs")]) == 2
    assert f"no netlist at {missing}" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
