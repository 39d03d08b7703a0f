import math
from pathlib import Path

import numpy as np
import pytest

from cedil import ngspice
from cedil.equations.injection import (
    DUAL_INJECTION, SINGLE_INJECTION, InjectionError, InjectionTooStrong, Pair, alpha_max,
    conduction_angle, conversion_transconductance, dual_injection, harmonic, injection_ratio,
    matching_k, pair_harmonic, read_waveforms, single_injection,
)

CASES = Path(__file__).resolve().parent / "cases"

RELATIVE_LIMIT = 0.01
REJECTION_LIMIT = 60.0  # dB of the fundamental below the second harmonic
ANGLE_LIMIT = 0.1  # degrees

# bench of behavioural square-law pairs
FREQUENCY = 200e6
PERIOD = 1 / FREQUENCY
PERIODS = 4
STEP = 5e-12
THRESHOLD = 0.4
SUPPLY = 1.0
K = 4e-3

# one point where every device always conducts, one where each is off for part of the period
ALWAYS_ON = Pair(K, 0.25, 0.2)
PART_OFF = Pair(K, 0.04, 0.1)
POINTS = {
    "always-on": (ALWAYS_ON, Pair(matching_k(ALWAYS_ON, 0.3, 0.2), 0.3, 0.2)),
    "part-off": (PART_OFF, Pair(matching_k(PART_OFF, -0.02, 0.1), -0.02, 0.1)),
}


def agrees(value, expected, limit=RELATIVE_LIMIT) -> bool:
    return abs(value - expected) <= limit * abs(expected)


def suppressed(fundamental, second) -> bool:
    return abs(fundamental) * 10 ** (REJECTION_LIMIT / 20) <= abs(second)


def angle_agrees(angle, expected) -> bool:
    return abs(angle - expected) <= ANGLE_LIMIT


def peak(function, grid) -> float:
    """Largest value of function on the grid, refined twice around the best point."""
    for _ in range(3):
        best = int(np.argmax(function(grid)))
        step = grid[1] - grid[0]
        grid = np.linspace(grid[best] - step, grid[best] + step, 1001)
    return float(function(grid).max())


def largest_angle(ratio: float) -> float:
    """Largest angle in degrees between Iso = 1 and Iso + Iinj, swept over the injection phase."""
    def angle(phase):
        return np.abs(np.angle(1 + ratio * np.exp(1j * phase)))

    return math.degrees(peak(angle, np.linspace(-np.pi, np.pi, 200_000, endpoint=False)))


def bench(nmos: Pair, pmos: Pair) -> str:
    lines = ["* NMOS pair drawing from a1, PMOS pair pushing into b1", f"vdd vdd 0 {SUPPLY}",
             "va a1 0 0.5", "vb b1 0 0.5"]

    # gates 5 and 7 swung with INP, 6 and 8 with INN
    bias = THRESHOLD + nmos.overdrive
    for gate, phase in (("5", 90), ("6", 270)):
        drive = f"max(v(gn{gate}) - {THRESHOLD}, 0)"
        lines += [f"vgn{gate} gn{gate} 0 sin({bias} {nmos.amplitude} {FREQUENCY} 0 0 {phase})",
                  f"bn{gate} a1 0 i = {nmos.k / 2} * {drive} * {drive}"]
    bias = SUPPLY - THRESHOLD - pmos.overdrive
    for gate, phase in (("7", 90), ("8", 270)):
        drive = f"max(v(vdd) - v(gp{gate}) - {THRESHOLD}, 0)"
        lines += [f"vgp{gate} gp{gate} 0 sin({bias} {pmos.amplitude} {FREQUENCY} 0 0 {phase})",
                  f"bp{gate} vdd b1 i = {pmos.k / 2} * {drive} * {drive}"]

    lines += [".control", f"tran {STEP} {PERIODS * PERIOD} 0 {STEP}", "linearize",
              "let single = -i(va)", "let dual = i(vb) - i(va)",
              "set wr_singlescale", "set wr_vecnames", "wrdata injection.dat single dual",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, nmos: Pair, pmos: Pair) -> dict:
    """Phasors of the DC, the fundamental and the second harmonic of each current."""
    run = ngspice.run(bench(nmos, pmos), folder)
    waves = read_waveforms(run.folder / "injection.dat", ("single", "dual"))

    # linearize keeps the point at the end of the last period
    time = waves["time"][:-1]
    assert time.size == PERIODS * round(PERIOD / STEP)
    return {name: [harmonic(time, waves[name][:-1], PERIOD, order) for order in range(3)]
            for name in ("single", "dual")}


# closed form

def test_an_always_on_pair_matches_the_hand_calculation():
    # (K/2)[(V + A cos)² + (V - A cos)²] = K(V² + A²/2) + (K A²/2) cos 2wt
    k, v, a = ALWAYS_ON.k, ALWAYS_ON.overdrive, ALWAYS_ON.amplitude
    current = single_injection(ALWAYS_ON)
    assert current.dc == pytest.approx(k * (v * v + a * a / 2), rel=1e-12)
    assert current.fundamental == 0
    assert current.second == pytest.approx(k * a * a / 2, rel=1e-12)


def test_a_pair_at_threshold_matches_the_hand_calculation():
    # one device conducts at a time, so the pair carries (K/2) A² cos² wt
    pair = Pair(K, 0.0, 0.1)
    current = single_injection(pair)
    assert current.dc == pytest.approx(K * 0.01 / 4, rel=1e-12)
    assert current.second == pytest.approx(K * 0.01 / 4, rel=1e-12)
    assert pair_harmonic(pair, 4) == pytest.approx(0, abs=1e-18)


def test_the_closed_form_matches_a_sampled_period():
    phase = np.arange(2 ** 16) * 2 * np.pi / 2 ** 16
    for overdrive in np.linspace(-0.25, 0.25, 51):
        pair = Pair(K, overdrive, 0.2)
        current = (K / 2) * (np.maximum(overdrive + 0.2 * np.cos(phase), 0) ** 2
                             + np.maximum(overdrive - 0.2 * np.cos(phase), 0) ** 2)
        for order in range(6):
            sampled = np.mean(current * np.cos(order * phase)) * (1 if order == 0 else 2)
            assert pair_harmonic(pair, order) == pytest.approx(sampled, abs=1e-9 * K * 0.04)


def test_conduction_angle_on_both_sides_of_each_limit():
    assert conduction_angle(0.0, 0.2) == pytest.approx(math.pi / 2)
    assert conduction_angle(0.1, 0.2) == pytest.approx(2 * math.pi / 3)
    assert conduction_angle(0.2 * (1 + 1e-9), 0.2) == math.pi
    assert conduction_angle(0.2 * (1 - 1e-6), 0.2) < math.pi
    assert conduction_angle(-0.2 * (1 + 1e-9), 0.2) == 0
    assert conduction_angle(-0.2 * (1 - 1e-6), 0.2) > 0
    assert conduction_angle(0.1, 0.0) == math.pi
    assert conduction_angle(-0.1, 0.0) == 0


def test_a_pair_that_never_conducts_carries_nothing():
    assert single_injection(Pair(K, -0.1, 0.1)) == single_injection(Pair(K, -0.3, 0.1))
    assert single_injection(Pair(K, -0.3, 0.1)).dc == 0
    assert single_injection(Pair(K, -0.1 * (1 - 1e-3), 0.1)).dc > 0


def test_dual_injection_adds_unequal_pairs_in_either_order():
    nmos, pmos = Pair(K, 0.25, 0.2), Pair(K / 2, 0.3, 0.2)
    assert dual_injection(nmos, pmos).second == pytest.approx(1.5 * K * 0.04 / 2, rel=1e-12)
    assert dual_injection(pmos, nmos) == dual_injection(nmos, pmos)


@pytest.mark.parametrize("point", POINTS)
def test_matched_pairs_give_twice_the_single_second_harmonic(point):
    nmos, pmos = POINTS[point]
    assert pmos.k != nmos.k or pmos.overdrive != nmos.overdrive
    assert dual_injection(nmos, pmos).second / single_injection(nmos).second == pytest.approx(2, rel=1e-12)


def test_matching_k_matches_the_hand_calculation():
    assert matching_k(ALWAYS_ON, 0.3, 0.2) == pytest.approx(K, rel=1e-12)
    # a pair at threshold gives half the second harmonic per K of an always-on one
    assert matching_k(ALWAYS_ON, 0.0, 0.2) == pytest.approx(2 * K, rel=1e-12)
    with pytest.raises(InjectionError, match="never conducts"):
        matching_k(ALWAYS_ON, -0.3, 0.2)


def test_conversion_transconductance_matches_the_hand_calculation():
    assert conversion_transconductance(ALWAYS_ON) == pytest.approx(K * 0.2 / 2, rel=1e-12)
    with pytest.raises(InjectionError, match="zero swing"):
        conversion_transconductance(Pair(K, 0.2, 0.0))


@pytest.mark.parametrize("k, overdrive, amplitude", [
    (0.0, 0.2, 0.1), (-K, 0.2, 0.1), (math.nan, 0.2, 0.1), (K, math.inf, 0.1), (K, math.nan, 0.1),
    (K, 0.2, -0.1), (K, 0.2, math.inf),
])
def test_a_bad_pair_is_refused(k, overdrive, amplitude):
    with pytest.raises(InjectionError):
        Pair(k, overdrive, amplitude)


@pytest.mark.parametrize("order", [-1, 1.0, "2"])
def test_a_bad_order_is_refused(order):
    with pytest.raises(InjectionError, match="order"):
        pair_harmonic(ALWAYS_ON, order)


# transient of behavioural pairs

@pytest.mark.parametrize("point", POINTS)
def test_the_closed_form_matches_a_transient(tmp_path, point):
    nmos, pmos = POINTS[point]
    measured = simulate(tmp_path / point, nmos, pmos)
    single, dual = single_injection(nmos), dual_injection(nmos, pmos)

    assert suppressed(measured["dual"][1], measured["dual"][2].real)
    assert agrees(measured["dual"][2].real / measured["single"][2].real, 2)
    assert agrees(single.second, measured["single"][2].real)
    assert agrees(dual.second, measured["dual"][2].real)
    assert agrees(dual.dc, measured["dual"][0].real)

    # an even current holds no sine term
    assert abs(measured["dual"][2].imag) < 1e-6 * abs(measured["dual"][2].real)


def test_the_pmos_pair_adds_in_the_differential_sense(tmp_path):
    # unequal pairs, so that a swapped sign gives the difference
    nmos, pmos = PART_OFF, Pair(K / 2, 0.1, 0.1)
    measured = simulate(tmp_path / "unequal", nmos, pmos)
    expected = single_injection(nmos).second + single_injection(pmos).second
    assert dual_injection(nmos, pmos).second == pytest.approx(expected, rel=1e-12)
    assert agrees(measured["dual"][2].real, expected)
    assert measured["dual"][2].real > measured["single"][2].real > 0


# the test's own comparisons

def test_agreement_just_inside_and_just_past_one_percent():
    assert agrees(2 * 1.009, 2)
    assert agrees(2 * 0.991, 2)
    assert not agrees(2 * 1.011, 2)
    assert not agrees(2 * 0.989, 2)


def test_suppression_just_inside_and_just_past_60_db():
    second = 1e-4
    assert suppressed(second * 10 ** (-60.1 / 20), second)
    assert not suppressed(second * 10 ** (-59.9 / 20), second)
    assert not suppressed(second, second * 10 ** (-60.1 / 20))


def test_angle_agreement_just_inside_and_just_past_a_tenth_of_a_degree():
    assert angle_agrees(30.099, 30)
    assert angle_agrees(29.901, 30)
    assert not angle_agrees(30.101, 30)
    assert not angle_agrees(29.899, 30)


@pytest.mark.parametrize("heights", [(1.0, 2.0), (2.0, 1.0)])
def test_the_peak_search_finds_the_larger_of_two_peaks(heights):
    def bumps(x):
        return heights[0] * np.exp(-((x + 1) / 0.1) ** 2) + heights[1] * np.exp(-((x - 1) / 0.1) ** 2)

    assert peak(bumps, np.linspace(-3, 3, 997)) == pytest.approx(2.0, rel=1e-9)


# measured harmonics

def test_harmonic_reads_a_written_signal():
    time = 1.3e-9 + np.arange(3000) * PERIOD / 1000
    phase = 2 * np.pi * time / PERIOD
    value = 3.0 + 2.0 * np.cos(phase) - 0.5 * np.cos(2 * phase) + 0.25 * np.sin(2 * phase)
    assert harmonic(time, value, PERIOD, 0) == pytest.approx(3.0, abs=1e-12)
    assert harmonic(time, value, PERIOD, 1) == pytest.approx(2.0, abs=1e-12)
    assert harmonic(time, value, PERIOD, 2) == pytest.approx(-0.5 - 0.25j, abs=1e-12)


def test_harmonic_refuses_a_window_of_part_periods():
    time = np.arange(2500) * PERIOD / 1000
    with pytest.raises(InjectionError, match="whole number"):
        harmonic(time, np.cos(2 * np.pi * time / PERIOD), PERIOD, 1)


def test_harmonic_refuses_uneven_samples():
    time = np.arange(2000) * PERIOD / 1000
    time[700] += 0.01 * PERIOD / 1000
    with pytest.raises(InjectionError, match="uniform"):
        harmonic(time, np.zeros_like(time), PERIOD, 1)


def test_harmonic_refuses_an_order_past_nyquist():
    time = np.arange(8) * PERIOD / 4
    with pytest.raises(InjectionError, match="Nyquist"):
        harmonic(time, np.zeros_like(time), PERIOD, 2)


def test_harmonic_refuses_a_value_that_is_not_finite():
    time = np.arange(2000) * PERIOD / 1000
    value = np.zeros_like(time)
    value[3] = math.nan
    with pytest.raises(InjectionError, match="finite"):
        harmonic(time, value, PERIOD, 1)


def test_a_missing_waveform_file_is_refused(tmp_path):
    with pytest.raises(InjectionError, match="no waveform file"):
        read_waveforms(tmp_path / "injection.dat", ("single", "dual"))


@pytest.mark.parametrize("case, problem", [
    ("injection-garbled-number.dat", "not a row of numbers"),
    ("injection-short-row.dat", "3 finite numbers"),
    ("injection-not-finite.dat", "3 finite numbers"),
    ("injection-swapped-header.dat", "header"),
    ("injection-header-only.dat", "fewer than two rows"),
    ("injection-empty.dat", "header"),
])
def test_a_garbled_waveform_file_is_refused(case, problem):
    with pytest.raises(InjectionError, match=problem):
        read_waveforms(CASES / case, ("single", "dual"))


# locking angle

def test_injection_ratio_matches_the_hand_calculation():
    assert injection_ratio(1e-3, 0.1, 4e-4) == pytest.approx(0.5, rel=1e-12)
    assert injection_ratio(1e-3, 0.1, 4e-4, SINGLE_INJECTION) == pytest.approx(0.25, rel=1e-12)
    assert DUAL_INJECTION == 2 * SINGLE_INJECTION
    assert math.degrees(alpha_max(1e-3, 0.1, 4e-4)) == pytest.approx(30.0, rel=1e-12)


def test_a_ratio_of_exactly_one_gives_ninety_degrees():
    assert injection_ratio(0.5, 1.0, 1.0) == 1.0
    assert alpha_max(0.5, 1.0, 1.0) == math.pi / 2


def test_a_ratio_just_past_one_is_refused():
    with pytest.raises(InjectionTooStrong, match="1.000000001") as caught:
        alpha_max(0.5, 1.0, 1 / (1 + 1e-9))
    assert caught.value.ratio == pytest.approx(1 + 1e-9, rel=1e-12)


@pytest.mark.parametrize("gm, amplitude, current", [
    (-1e-3, 0.1, 1e-3), (1e-3, -0.1, 1e-3), (1e-3, 0.1, -1e-3), (1e-3, 0.1, 0.0),
    (math.nan, 0.1, 1e-3), (1e-3, math.inf, 1e-3), (1e-3, 0.1, math.nan),
])
def test_a_bad_locking_input_is_refused(gm, amplitude, current):
    with pytest.raises(InjectionError):
        alpha_max(gm, amplitude, current)


def test_a_bad_injection_count_is_refused():
    with pytest.raises(InjectionError, match="injections"):
        injection_ratio(1e-3, 0.1, 1e-3, 3)


@pytest.mark.parametrize("ratio", [0.2, 0.5, 0.9])
def test_alpha_max_matches_a_phasor_sweep(ratio):
    assert angle_agrees(math.degrees(alpha_max(ratio / 2, 1.0, 1.0)), largest_angle(ratio))


def test_the_phasor_sweep_grows_with_the_ratio():
    assert largest_angle(0.3) < largest_angle(0.6)
    assert math.degrees(alpha_max(0.15, 1.0, 1.0)) < math.degrees(alpha_max(0.3, 1.0, 1.0))
