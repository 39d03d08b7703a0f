import math
from pathlib import Path

import numpy as np
import pytest

from cedil import ngspice
from cedil.benches import lock, waveform
from cedil.benches.waveform import WaveformError, crossings
from cedil.build import build

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

ENABLE = 20e-9
PERIOD = 5e-9            # 200 MHz input
STOP = 120e-9            # 20 input periods after the enable
STEP = 5e-12
FREE = 340e6             # output before it locks
BOUNDARY = ENABLE + 2 * PERIOD


def grid_edges(first, last):
    """Two rising edges in each input period from first to last, counted from the enable."""
    starts = ENABLE + np.arange(first, last) * PERIOD + 0.3e-9
    return np.sort(np.concatenate([starts, starts + PERIOD / 2]))


def stray(period):
    """A third edge in the middle of one input period."""
    return ENABLE + period * PERIOD + 1.5e-9


def output_phase(time, last_free_edge):
    """Output phase in cycles: free at FREE up to half a cycle past last_free_edge, then 400 MHz."""
    origin = last_free_edge - 10 / FREE
    switch = last_free_edge + 0.5 / FREE
    return np.where(time < switch, FREE * (time - origin), FREE * (switch - origin) + 400e6 * (time - switch))


def line(phase, duty, gain=3.0):
    """A clipped cosine between 0 and 1 V, above 0.5 V for duty of each cycle, rising at whole cycles."""
    return 0.5 + 0.5 * np.clip(gain * (np.cos(2 * np.pi * (phase - duty / 2)) - np.cos(np.pi * duty)), -1, 1)


def trapezoid(duty, period=2.5e-9, edge=0.1e-9, cycles=8):
    """Breakpoints of a 0 to 1 V trapezoid wave whose level crossings at 0.5 V are duty apart."""
    corners = np.array([0.0, edge, duty * period, duty * period + edge])
    starts = np.arange(cycles) * period
    time = np.concatenate([(starts[:, None] + corners).ravel(), [cycles * period]])
    value = np.concatenate([np.tile([0.0, 1.0, 1.0, 0.0], cycles), [0.0]])
    return time, value


def written_waves(last_free_edge, lop_duty=0.3, rings_antiphase=True):
    time = np.arange(0, STOP + STEP / 2, STEP)
    phase = output_phase(time, last_free_edge)
    lop = line(phase, lop_duty)
    ring = np.sin(2 * np.pi * phase)
    a3 = 0.5 + 0.4 * np.sin(2 * np.pi * 380e6 * time)
    return time, {
        "lop": lop,
        "lon": 1 - lop,
        "xdut.a1": 0.5 + 0.4 * ring,
        "xdut.b1": 0.5 - 0.4 * ring if rings_antiphase else 0.5 + 0.4 * np.sin(2 * np.pi * phase + 1.0),
        "xdut.a3": a3,
        "xdut.b3": 1 - a3,
        "xdut.vr": np.where(time < 100e-9, 0.7, 0.8),
        "xdut.vbn": np.full_like(time, 0.6),
        "xdut.vbp": np.full_like(time, 0.4),
        "i(vddc)": np.where(time < 100e-9, -100e-6, -200e-6),
    }


def write_waves(path, time, waves, names=(*lock.PROBES, "i(vddc)")):
    path.mkdir(parents=True, exist_ok=True)
    columns = [column for name in names for column in (time, waves[name])]
    np.savetxt(path / "waves.txt", np.column_stack(columns), fmt="%.8e")
    return path


# lock time on written edges

def test_lock_from_the_enable_reads_zero_not_nan():
    assert lock.lock_time(grid_edges(0, 20), PERIOD, ENABLE, STOP) == 0.0


@pytest.mark.parametrize("shift, expected", [(-1e-12, 3 * PERIOD), (0.0, 4 * PERIOD), (1e-12, 4 * PERIOD)])
def test_last_stray_edge_against_a_period_boundary(shift, expected):
    """A stray edge just before a boundary leaves lock from that boundary, one on it or after it does not."""
    boundary = ENABLE + 3 * PERIOD
    edges = np.sort(np.append(grid_edges(0, 20), boundary + shift))
    assert lock.lock_time(edges, PERIOD, ENABLE, STOP) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("second, expected", [(19, 3 * PERIOD), (18, 19 * PERIOD)])
def test_sixteen_clean_periods_lock_and_fifteen_do_not(second, expected):
    edges = np.sort(np.concatenate([grid_edges(0, 40), [stray(2), stray(second)]]))
    assert lock.lock_time(edges, PERIOD, ENABLE, ENABLE + 40 * PERIOD) == pytest.approx(expected, abs=1e-15)


def test_first_of_two_locked_stretches_is_taken():
    edges = np.sort(np.concatenate([grid_edges(0, 60), [stray(2), stray(38)]]))
    assert lock.lock_time(edges, PERIOD, ENABLE, ENABLE + 60 * PERIOD) == pytest.approx(3 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("periods, locks", [(15, False), (16, True)])
def test_a_run_needs_sixteen_periods_after_the_enable(periods, locks):
    settle = lock.lock_time(grid_edges(0, periods), PERIOD, ENABLE, ENABLE + periods * PERIOD)
    assert (settle == 0.0) if locks else math.isnan(settle)


@pytest.mark.parametrize("edges", [np.array([]), np.arange(ENABLE, STOP, 1 / FREE)])
def test_a_run_that_never_locks_has_no_lock_time(edges):
    assert math.isnan(lock.lock_time(edges, PERIOD, ENABLE, STOP))


@pytest.mark.parametrize("period, stop", [(0.0, STOP), (-PERIOD, STOP), (PERIOD, ENABLE)])
def test_lock_time_refuses_an_empty_span(period, stop):
    with pytest.raises(WaveformError):
        lock.lock_time(grid_edges(0, 20), period, ENABLE, stop)


@pytest.mark.parametrize("shift, expected", [(-1e-12, 10e-9), (1e-12, 15e-9)])
def test_lock_time_of_a_written_output_that_locks_at_a_known_instant(shift, expected):
    """The output runs at 340 MHz, its last free edge 1 ps either side of 30 ns, then at 400 MHz."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    lop = line(output_phase(time, BOUNDARY + shift), 0.3)
    edges = crossings(time, lop - (1 - lop), 0.0)
    assert lock.lock_time(edges, PERIOD, ENABLE, STOP) == pytest.approx(expected, abs=1e-15)


# duty and mean

@pytest.mark.parametrize("written", [0.3, 0.5, 0.7])
def test_duty_of_written_square_waves(written):
    time, value = trapezoid(written)
    assert lock.duty(time, value, 0.5, 0.0, time[-1]) == pytest.approx(written, abs=1e-12)


def test_duty_over_part_of_a_wave():
    """Over the first 1.0 ns of a 0.3 duty wave the line is above 0.5 V from 0.05 to 0.8 ns."""
    time, value = trapezoid(0.3)
    assert lock.duty(time, value, 0.5, 0.0, 1.0e-9) == pytest.approx(0.75, abs=1e-12)


def test_mean_of_a_written_step():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert lock.window_mean(time, value, 0.5, 1.5) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 1e-9), (1e-9, 30e-9), (1e-9, 1e-9)])
def test_a_window_outside_the_waveform_fails(start, stop):
    time, value = trapezoid(0.3)
    with pytest.raises(WaveformError):
        lock.duty(time, value, 0.5, start, stop)
    with pytest.raises(WaveformError):
        lock.window_mean(time, value, start, stop)


# analysis of written waves files

def test_written_run_that_locks_at_a_known_instant(tmp_path):
    folder = write_waves(tmp_path, *written_waves(BOUNDARY - 1e-12))
    result = lock.analyse(folder, 200e6, STOP, ENABLE, cpu_seconds=1.5)
    assert result.locked, result.lock.reason
    figures = result.figures()
    assert figures["locked"] == 1
    assert figures["tlock_ns"] == pytest.approx(10.0, abs=1e-6)
    assert figures["output_mhz"] == pytest.approx(400.0, rel=1e-6)
    assert figures["ring_mhz"] == pytest.approx(380.0, rel=1e-4)
    assert figures["duty_lop"] == pytest.approx(0.3, abs=1e-4)
    assert figures["duty_lon"] == pytest.approx(0.7, abs=1e-4)

    # the last 16 input periods, 40 to 120 ns, hold 60 ns before the step and 20 ns after it
    assert figures["core_ua"] == pytest.approx(125.0, rel=1e-3)
    assert figures["vr"] == pytest.approx(0.725, rel=1e-3)
    assert figures["cpu_seconds"] == 1.5


def test_duty_follows_its_own_line(tmp_path):
    folder = write_waves(tmp_path, *written_waves(BOUNDARY - 1e-12, lop_duty=0.7))
    result = lock.analyse(folder, 200e6, STOP, ENABLE, cpu_seconds=0.0)
    assert (result.duty_lop, result.duty_lon) == pytest.approx((0.7, 0.3), abs=1e-4)


def one_line(time, waves, lop):
    """The written run of written_waves with LOP replaced and LON left as it was."""
    return time, dict(waves, lop=lop)


def line_cases():
    time, waves = written_waves(BOUNDARY - 1e-12, lop_duty=0.5)
    clean = waves["lop"]
    phase = output_phase(time, BOUNDARY - 1e-12)
    return time, waves, {
        # 0.3 to 1.0 V, so LOP - LON still swings from -0.7 to +1.0 V twice an input period
        "stuck high": (0.3 + 0.7 * clean, "LOP: no rising crossing in the window"),
        # one rising edge an input period, between 0.2 and 0.8 V, which LOP - LON shows too
        "at 200 MHz": (0.5 + 0.3 * np.sin(np.pi * phase), "16 rising crossings in 16 input periods"),
        "30% duty": (line(phase, 0.3), ""),
        "clean": (clean, ""),
    }


@pytest.mark.parametrize("case", ["stuck high", "at 200 MHz", "30% duty", "clean"])
def test_each_line_is_judged_on_its_own(tmp_path, case):
    time, waves, cases = line_cases()
    lop, reason = cases[case]
    result = lock.analyse(write_waves(tmp_path, *one_line(time, waves, lop)), 200e6, STOP, ENABLE, 0.0)
    assert result.locked == (not reason), result.lock.reason
    if reason:
        assert result.lock.reason.startswith(reason)
        assert math.isnan(result.tlock_ns)
    else:
        assert result.tlock_ns == pytest.approx(10.0, abs=1e-6)


def test_a_line_with_a_tenth_of_the_supply_for_its_swing_reads_unlocked(tmp_path):
    time, waves, cases = line_cases()
    lop = 0.5 + 0.1 * (cases["clean"][0] - 0.5)
    result = lock.analyse(write_waves(tmp_path, *one_line(time, waves, lop)), 200e6, STOP, ENABLE, 0.0)
    assert not result.locked


def test_a_stuck_line_passes_the_difference_alone(tmp_path):
    """The stuck line's run meets the test of LOP - LON, so only the line's own count fails it."""
    time, waves, cases = line_cases()
    lop = cases["stuck high"][0]
    edges = waveform.swing_crossings(time, lop - waves["lon"], -0.5, 0.5)
    assert waveform.judge_lock(edges, PERIOD, STOP - 16 * PERIOD, STOP).locked


@pytest.mark.parametrize("low, high, locks", [
    (0.24, 1.0, True), (0.26, 1.0, False),
    (0.0, 0.76, True), (0.0, 0.74, False),
    (0.26, 0.74, False),
])
def test_a_line_must_swing_through_a_quarter_and_three_quarters_of_the_supply(tmp_path, low, high, locks):
    time, waves, cases = line_cases()
    lop = low + (high - low) * cases["clean"][0]
    result = lock.analyse(write_waves(tmp_path, *one_line(time, waves, lop)), 200e6, STOP, ENABLE, 0.0)
    assert result.locked == locks, result.lock.reason
    if not locks:
        assert result.lock.reason.startswith("LOP:")


def test_two_clean_lines_in_phase_read_unlocked(tmp_path):
    time, waves, _ = line_cases()
    result = lock.analyse(write_waves(tmp_path, time, dict(waves, lon=waves["lop"])), 200e6, STOP, ENABLE, 0.0)
    assert not result.locked
    assert result.lock.reason == "no rising crossing in the window"


@pytest.mark.parametrize("amplitude, count", [(0.51, 9), (0.49, 0)])
def test_the_difference_must_swing_past_half_the_supply_either_way(amplitude, count):
    time = np.linspace(0, 10e-9, 10001)
    edges = waveform.swing_crossings(time, amplitude * np.sin(2 * np.pi * 1e9 * time), -0.5, 0.5)
    assert len(edges) == count
    if count:
        # each counted edge is the zero crossing that leads to the swing
        assert edges == pytest.approx(1e-9 * np.arange(1, 10), abs=1e-15)


def test_the_last_middle_crossing_before_a_rise_is_taken():
    # a dip back through the middle before the rise goes on
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.6, 0.4, 0.6, 1.0, 1.0])
    assert waveform.swing_crossings(time, value, 0.25, 0.75) == pytest.approx([2.5])


def test_swing_thresholds_out_of_order_fail():
    with pytest.raises(WaveformError, match="rising order"):
        waveform.swing_crossings([0.0, 1.0], [0.0, 1.0], 0.75, 0.25)


@pytest.mark.parametrize("value", [[0.0, float("nan"), 1.0], [0.0, 1.0]])
def test_a_garbled_line_has_no_crossings_or_levels(value):
    time = [0.0, 1.0, 2.0]
    with pytest.raises(WaveformError):
        waveform.swing_crossings(time, value, 0.25, 0.75)
    with pytest.raises(WaveformError):
        waveform.levels(time, value, 0.0, 2.0)


def test_levels_of_a_written_line_are_read_within_a_millivolt(tmp_path):
    time, waves, cases = line_cases()
    lop = 0.03 + 0.92 * cases["clean"][0]
    result = lock.analyse(write_waves(tmp_path, *one_line(time, waves, lop)), 200e6, STOP, ENABLE, 0.0)
    assert result.levels["lop"] == pytest.approx((0.03, 0.95), abs=1e-3)
    assert result.levels["lon"] == pytest.approx((0.0, 1.0), abs=1e-3)
    assert result.figures()["lop_low"] == pytest.approx(0.03, abs=1e-3)


def test_levels_are_the_second_and_ninety_eighth_percentiles_in_time():
    # a ramp from 0 to 1 V over the window reads its level at 2% and 98% of the window
    time = np.array([0.0, 1e-9, 101e-9, 110e-9])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert waveform.levels(time, value, 1e-9, 101e-9) == pytest.approx((0.02, 0.98), abs=1e-4)


def test_written_run_that_never_locks(tmp_path):
    time, waves = written_waves(STOP)
    folder = write_waves(tmp_path, time, waves)
    result = lock.analyse(folder, 200e6, STOP, ENABLE, cpu_seconds=0.0)
    assert result.figures()["locked"] == 0
    assert math.isnan(result.tlock_ns)
    assert result.output_mhz == pytest.approx(340.0, rel=1e-4)


@pytest.mark.parametrize("rings_antiphase", [True, False])
def test_rings_out_of_antiphase_read_unlocked(tmp_path, rings_antiphase):
    time, waves = written_waves(BOUNDARY - 1e-12, rings_antiphase=rings_antiphase)
    result = lock.analyse(write_waves(tmp_path, time, waves), 200e6, STOP, ENABLE, 0.0)
    assert result.antiphase == rings_antiphase
    if rings_antiphase:
        assert result.locked and result.tlock_ns == pytest.approx(10.0, abs=1e-6)
    else:
        assert not result.locked and math.isnan(result.tlock_ns)


def test_a_missing_waves_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waves file"):
        lock.analyse(tmp_path, 200e6, STOP, ENABLE, 0.0)


@pytest.mark.parametrize("case", ["lock-garbled-row.txt", "lock-short-row.txt", "lock-not-finite.txt",
                                  "lock-unequal-time.txt", "lock-wrong-columns.txt"])
def test_a_garbled_waves_file_fails(case):
    # the columns that the written cases hold
    names = ("lop", "lon", "xdut.a1", "xdut.b1", "xdut.a3", "xdut.b3", "xdut.vr", "i(vddc)")
    with pytest.raises(WaveformError):
        lock.read_waves(CASES / case, names)


def test_a_run_that_ends_early_fails(tmp_path):
    time, waves = written_waves(BOUNDARY - 1e-12)
    keep = time <= 110e-9
    folder = write_waves(tmp_path, time[keep], {name: value[keep] for name, value in waves.items()})
    with pytest.raises(WaveformError, match="ends at"):
        lock.analyse(folder, 200e6, STOP, ENABLE, 0.0)


# deck and batch runner

def test_deck_enables_antiphase_injection_late(tmp_path):
    netlist = tmp_path / "doubler.spice"
    netlist.write_text(".subckt doubler VDDC VDDO VSS INP INN IBIAS TRIM0 TRIM1 TRIM2 LOP LON\n.ends\n")
    text = lock.deck(netlist, ngspice.header("ss", -20), 5, 0.2, 190e6, 200e-9, 50e-12, 20e-9)
    assert "sin(0.5 0.2 190000000.0 2e-08)" in text
    assert "sin(0.5 -0.2 190000000.0 2e-08)" in text
    assert ".option klu" in text
    assert "tran 5e-11 2e-07 0 5e-11" in text
    assert "save v(lop) v(lon)" in text
    assert " ss\n.temp -20\n" in text
    assert [line for line in text.splitlines() if line.startswith("vtrim")] == [
        "vtrim0 trim0 0 pwl(0 0 2e-09 1.0)",
        "vtrim1 trim1 0 pwl(0 0 2e-09 0.0)",
        "vtrim2 trim2 0 pwl(0 0 2e-09 1.0)",
    ]


@pytest.mark.parametrize("code", [-1, 8, 4.5])
def test_deck_refuses_a_code_outside_three_bits(tmp_path, code):
    netlist = tmp_path / "doubler.spice"
    netlist.write_text("")
    with pytest.raises(ValueError, match="trim code"):
        lock.deck(netlist, ngspice.header("tt", 27), code, 0.1, 200e6, 200e-9, 50e-12, 20e-9)


def test_deck_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        lock.deck(tmp_path / "absent.spice", ngspice.header("tt", 27), 4, 0.1, 200e6, 200e-9, 50e-12, 20e-9)


def test_run_many_keeps_the_order_of_its_points(tmp_path, monkeypatch):
    seen = []

    def fake_run(netlist, folder, **point):
        seen.append(folder)
        return point["fin"]

    monkeypatch.setattr(lock, "run", fake_run)
    frequencies = [190e6, 210e6, 180e6, 220e6, 200e6]
    results = lock.run_many(tmp_path / "doubler.spice", [{"fin": f} for f in frequencies], tmp_path, jobs=2)
    assert results == frequencies
    assert sorted(seen) == [tmp_path / f"point{index:03d}" for index in range(5)]


def test_run_many_refuses_an_unknown_parameter_before_running(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "run", lambda *args, **kwargs: pytest.fail("a run was started"))
    with pytest.raises(ValueError, match="frequency"):
        lock.run_many(tmp_path / "doubler.spice", [{"fin": 200e6}, {"frequency": 200e6}], tmp_path)


def test_a_failed_ngspice_run_raises_and_is_not_read_as_unlocked(tmp_path):
    netlist = tmp_path / "doubler.spice"
    netlist.write_text(".subckt doubler VDDC VDDO\n.ends\n")
    with pytest.raises(ngspice.NgspiceError):
        lock.run_many(netlist, [{"stop": 100e-9}], tmp_path / "runs", jobs=1)


# one run of the built netlist

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return build(ROOT / "specs/wake-rx-400.yaml", tmp_path_factory.mktemp("build")) / "doubler.spice"


def test_core_current_agrees_with_ngspice_average(netlist, tmp_path):
    result = lock.run(netlist, tmp_path / "run")
    assert result.core_ua == pytest.approx(result.ngspice_core_ua, rel=0.01)
    assert 20 < result.core_ua < 250
    assert result.cpu_seconds > 0
    assert set(result.figures()) == {"locked", "output_mhz", "ring_mhz", "core_ua", "tlock_ns", "spur_dbc",
                                     "duty_lop", "duty_lon", "vr", "vbn", "vbp", "lop_low", "lop_high",
                                     "lon_low", "lon_high", "cpu_seconds"}


def deck_of_run(tmp_path, monkeypatch, **run) -> str:
    """The deck that lock.run would hand to ngspice, which is stopped before it starts."""
    seen = {}

    def fake_run(deck, folder, expect):
        seen["deck"] = deck
        raise lock.ngspice.NgspiceError("stopped before simulation")

    netlist = tmp_path / "doubler.spice"
    netlist.write_text(".subckt doubler\n.ends\n")
    monkeypatch.setattr(lock.ngspice, "run", fake_run)
    with pytest.raises(lock.ngspice.NgspiceError):
        lock.run(netlist, tmp_path / "run", **run)
    return seen["deck"]


def test_a_stop_time_with_rounding_noise_reads_the_whole_window(tmp_path, monkeypatch):
    # 300 ns built as 300 * 1e-9 makes a stop a hair past the 400 ns that ngspice prints
    stop = 20e-9 + 300 * 1e-9 + 16 / 200e6
    assert stop > 4e-7
    deck = deck_of_run(tmp_path, monkeypatch, stop=stop)
    assert f"{stop!r}" not in deck and "4e-07" in deck


def test_stop_time_leaves_the_allowance_and_the_window():
    # 20 ns off, 100 ns to lock, then 20 periods of 5 ns for the spur
    assert lock.stop_time(200e6) == pytest.approx(220e-9)
    assert lock.stop_time(160e6, 300e-9) == pytest.approx(445e-9)


@pytest.mark.parametrize("klu", [True, False])
def test_deck_names_its_solver(tmp_path, klu):
    netlist = tmp_path / "doubler.spice"
    netlist.write_text(".subckt doubler\n.ends\n")
    text = lock.deck(netlist, ngspice.header("tt", 27), 2, 0.1, 200e6, 220e-9, 20e-12, 20e-9, klu=klu)
    assert (".option klu" in text) is klu


def test_a_header_file_stands_in_for_the_process_and_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    deck = deck_of_run(tmp_path, monkeypatch, header=header, supply=0.9)
    assert f".include {header}\n" in deck and ".lib" not in deck
    assert "vddc vddc 0 pwl(0 0 2e-09 0.9)" in deck


def test_a_stop_is_rounded_to_the_nine_digits_that_wrdata_writes(tmp_path, monkeypatch):
    assert "tran 1e-10 2.26382979e-07 0 1e-10" in deck_of_run(tmp_path, monkeypatch, fin=188e6)
