"""The trim's steps against the smallest locking range, on written figures and on the sizer's own."""

import math
from pathlib import Path

import pytest

from cedil import gmid, sizer
from cedil.spec import load

ROOT = Path(__file__).resolve().parent.parent
SPEC = load(ROOT / "specs/wake-rx-400.yaml")
AMPLITUDES = (0.1, 0.2)


def figures(fraction: float = 0.05, locking_range: float = 0.2) -> tuple[dict, dict]:
    """Eight codes a fixed fraction apart at every corner and amplitude, one range everywhere."""
    frequencies = {(corner, amplitude): [300e6 * (1 + fraction) ** code for code in range(8)]
                   for corner in sizer.CORNER_NAMES for amplitude in AMPLITUDES}
    return frequencies, dict.fromkeys(sizer.CORNER_NAMES, locking_range)


def judge(frequencies: dict, ranges: dict) -> sizer.TrimSteps:
    return sizer.step_rule(frequencies, ranges, sizer.CORNER_NAMES, AMPLITUDES)


@pytest.fixture(scope="module")
def sized():
    return sizer.size(SPEC)


@pytest.fixture(scope="module")
def judged(sized):
    return sizer.trim_steps(SPEC, sized.sizes)


def describe(judged: sizer.TrimSteps) -> str:
    worst = judged.worst
    return (f"worst step {100 * worst.fraction:.2f}% from code {worst.code} to {worst.code + 1} at {worst.corner} "
            f"and {worst.amplitude:g} V, against {100 * judged.limit:.2f}%, {sizer.STEP_SHARE:g} of the smallest "
            f"range {100 * judged.ranges[judged.narrowest]:.2f}% at {judged.narrowest}")


@pytest.mark.xfail(strict=True, reason="the first step is 29.8% at sf_cold and 0.2 V, against 10.08%, 0.6 of the "
                                       "16.80% range at fs_hot (Sizer of wake-rx-400, Trim steps)")
def test_every_step_lies_within_the_share_of_the_smallest_range(judged):
    assert judged.holds, describe(judged)


def test_a_trim_that_breaks_the_rule_is_noted(sized, judged):
    noted = [note for note in sized.notes if note.startswith("no base and unit")]
    if judged.holds:
        assert not noted
    else:
        weak = min(SPEC.injection_amplitudes)
        at_tt = sizer.step_rule(*sizer.trim_figures(SPEC, sized.sizes, gmid.TABLES, ("tt",), (weak,)), ("tt",), (weak,))
        assert any(f"steps by {100 * at_tt.worst.fraction:.1f}%" in note for note in noted), sized.notes


def test_the_rule_covers_every_corner_code_and_amplitude(judged):
    assert len(judged.steps) == 9 * 2 * 7
    assert set(judged.ranges) == set(sizer.CORNER_NAMES)


def test_a_step_just_past_the_limit_fails_and_one_just_inside_holds():
    # 0.6 of the 15% range at ff_hot is 9%
    for fraction, holds in ((0.0899, True), (0.0901, False)):
        frequencies, ranges = figures()
        ranges["ff_hot"] = 0.15
        frequencies["tt", 0.2][3:] = [value * (1 + fraction) / 1.05 for value in frequencies["tt", 0.2][3:]]
        judged = judge(frequencies, ranges)
        assert judged.limit == pytest.approx(0.09)
        assert judged.worst.fraction == pytest.approx(fraction)
        assert judged.holds is holds


@pytest.mark.parametrize("first, second, worst", [(0.08, 0.06, 0), (0.06, 0.08, 1)])
def test_the_worst_step_is_the_widest_either_way_round(first, second, worst):
    frequencies, ranges = figures(0.02)
    frequencies["ss_hot", 0.1][:3] = [300e6, 300e6 * (1 + first), 300e6 * (1 + first) * (1 + second)]
    step = judge(frequencies, ranges).worst
    assert (step.corner, step.amplitude, step.code) == ("ss_hot", 0.1, worst)
    assert step.fraction == pytest.approx(max(first, second))


@pytest.mark.parametrize("wider, narrower", [("tt", "fs_cold"), ("fs_cold", "tt")])
def test_the_worst_corner_and_the_narrowest_range_either_way_round(wider, narrower):
    frequencies, ranges = figures(0.02)
    frequencies[wider, 0.2][6] = frequencies[wider, 0.2][5] * 1.07
    frequencies[narrower, 0.2][6] = frequencies[narrower, 0.2][5] * 1.04
    ranges[wider], ranges[narrower] = 0.19, 0.12
    judged = judge(frequencies, ranges)
    assert (judged.worst.corner, judged.worst.code) == (wider, 5)
    assert judged.narrowest == narrower
    assert judged.limit == pytest.approx(0.6 * 0.12)
    assert judged.worst_at(narrower).fraction == pytest.approx(0.04)


def test_a_missing_corner_fails():
    frequencies, ranges = figures()
    del frequencies["sf_cold", 0.1]
    with pytest.raises(sizer.TrimError, match="sf_cold"):
        judge(frequencies, ranges)

    frequencies, ranges = figures()
    del ranges["ff_cold"]
    with pytest.raises(sizer.TrimError, match="ff_cold"):
        judge(frequencies, ranges)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -400e6, "400 MHz", None])
def test_a_garbled_frequency_fails(value):
    frequencies, ranges = figures()
    frequencies["fs_hot", 0.2][4] = value
    with pytest.raises(sizer.TrimError, match="fs_hot, 0.2 V and code 4"):
        judge(frequencies, ranges)


@pytest.mark.parametrize("value", [math.nan, 0.0, -0.15])
def test_a_garbled_range_fails(value):
    frequencies, ranges = figures()
    ranges["ss_cold"] = value
    with pytest.raises(sizer.TrimError, match="ss_cold"):
        judge(frequencies, ranges)


def test_a_single_code_fails():
    frequencies, ranges = figures()
    frequencies["tt", 0.1] = [400e6]
    with pytest.raises(sizer.TrimError, match="tt and 0.1 V"):
        judge(frequencies, ranges)


@pytest.mark.parametrize("holding, at_tt, chosen", [
    # 19 + 7 x 6, 12 + 7 x 7 and 5 + 7 x 8 units share the least top width: the widest base.
    ({5, 12, 19}, set(), 19),
    # The widest base holds at tt alone, so the search goes on, and 5 + 7 x 8 units come
    # before 13 + 7 x 7.
    ({5, 13}, {19}, 5),
    # The widest base breaks the rule at tt, so no trial is tried and it is kept with its note.
    ({5, 13}, set(), 19),
])
def test_the_search_takes_the_least_top_code_of_the_trims_that_hold(monkeypatch, holding, at_tt, chosen):
    def written(spec, sizes, tables, corners=sizer.CORNER_NAMES, amplitudes=()):
        base = sizes.dac_base.m
        holds = base in holding or (base in at_tt and tuple(corners) == ("tt",))
        fraction = 0.01 if holds else 0.5
        frequencies = {(corner, amplitude): [300e6 * (1 + fraction) ** code for code in range(8)]
                       for corner in corners for amplitude in amplitudes or spec.injection_amplitudes}
        return frequencies, dict.fromkeys(corners, 0.2)

    monkeypatch.setattr(sizer, "trim_figures", written)
    result = sizer.size(SPEC)
    assert result.sizes.dac_base.m == chosen
    assert any(note.startswith("no base and unit") for note in result.notes) is (chosen not in holding)
