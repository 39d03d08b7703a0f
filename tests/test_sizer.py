"""The sizer's refusals and the parts of its model that a hand calculation can hold."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from cedil import circuit, ngspice, sizer
from cedil.sizes import Fet
from cedil.spec import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPEC = load(ROOT / "specs/wake-rx-400.yaml")



@pytest.fixture(scope="module")
def sizes():
    return sizer.size(SPEC).sizes


DRAIN_DECK = """* drain capacitance of one 2 um device
{header}vd d 0 dc {vds} ac 1
vg g 0 dc {vgs}
vs s 0 dc {source}
xm d g s s sky130_fd_pr__{model} W=2 L={length} nf=1 ad='0.29*2' as='0.29*2' pd='2*(2+0.29)' ps='2*(2+0.29)'
.control
ac lin 1 1meg 1meg
let drain = -imag(i(vd)) / (2 * pi * 1e6)
print drain
.endc
.end
"""


def test_range_above_the_ceiling_is_refused():
    with pytest.raises(sizer.SizingError, match="targets.locking_range") as error:
        sizer.size(load(CASES / "sizer-range-above-ceiling.yaml"))
    assert error.value.field == "targets.locking_range"


def test_ceiling_just_past_each_side():
    sizer.check(replace(SPEC, locking_range=0.666))
    with pytest.raises(sizer.SizingError, match="targets.locking_range"):
        sizer.check(replace(SPEC, locking_range=0.667))


def test_budget_below_need_is_refused():
    with pytest.raises(sizer.SizingError, match="targets.core_current_budget") as error:
        sizer.size(load(CASES / "sizer-budget-below-need.yaml"))
    assert error.value.field == "targets.core_current_budget"


@pytest.mark.parametrize("device, model, length, vds, source", [
    (sizer.NFET, "nfet_01v8_lvt", 0.15, 0.4, 0.0),
    (sizer.PFET, "pfet_01v8_lvt", 0.35, 0.6, 1.0),
])
def test_drain_capacitance_matches_an_ac_reading(tmp_path, device, model, length, vds, source):
    gate = source
    run = ngspice.run(DRAIN_DECK.format(header=ngspice.header("tt", 27), vds=vds, vgs=gate, source=source,
                                        model=model, length=length), tmp_path, expect=("drain",))
    per_um = run.figures["drain"] / 2
    assert per_um == pytest.approx(sizer.DRAIN_CAPACITANCE[device], rel=0.05)


def test_closest_code_takes_the_nearest_either_way_round():
    assert sizer.closest([390e6, 405e6, 430e6], 400e6) == 1
    assert sizer.closest([430e6, 405e6, 390e6], 400e6) == 1
    assert sizer.closest([395e6, 405e6], 400e6) == 0
    assert sizer.closest([405e6, 395e6], 400e6) == 0
    with pytest.raises(ValueError):
        sizer.closest([], 400e6)


def test_ring_frequency_is_charge_over_current(sizes):
    # with VR found, the frequency is the current over the charge that the six nodes take per period
    ring = sizer.RingModel(sizes, "tt", sizer.gmid.TABLES, sizer.WIRING)
    frequency, vr = ring.frequency(150e-6)
    charge = sizer.RING_CHARGE_FACTOR * sum(ring.node_capacitances(vr).values()) * vr
    assert frequency == pytest.approx(150e-6 / charge, rel=1e-9)
    assert 2 * sizer.RING_DRIVE * ring.on_current(vr) == pytest.approx(150e-6, rel=1e-3)

    # a node of 60 fF swung to 0.8 V six times a period at 400 MHz takes about 115 uA
    assert 6 * 60e-15 * 0.8 * 400e6 == pytest.approx(115.2e-6)
    assert 20e-15 < min(ring.node_capacitances(vr).values()) and max(ring.node_capacitances(vr).values()) < 120e-15


def test_range_follows_the_angle_and_stops_at_the_band_limit():
    angle = math.asin(0.1)
    assert sizer.range_from_angle(angle) == pytest.approx(2 * angle / sizer.RING_PHASE_SLOPE)

    # just inside and just past the angle that reaches the limit
    edge = sizer.BAND_LIMIT * sizer.RING_PHASE_SLOPE / 2
    assert sizer.range_from_angle(0.99 * edge) == pytest.approx(0.99 * sizer.BAND_LIMIT)
    assert sizer.range_from_angle(1.01 * edge) == sizer.BAND_LIMIT
    assert sizer.range_from_angle(math.pi / 2) == sizer.BAND_LIMIT


@pytest.mark.parametrize("length", [5.0, 20.0, 40.0])
def test_bias_resistor_matches_an_op_reading(tmp_path, length):
    deck = (f"* one res_high_po\n{ngspice.header('tt', 27)}v1 a 0 dc 0.6\n"
            f"xr a 0 0 sky130_fd_pr__res_high_po_0p35 L={length}\n"
            ".control\nop\nlet resistance = 0.6 / abs(i(v1))\nprint resistance\n.endc\n.end\n")
    run = ngspice.run(deck, tmp_path, expect=("resistance",))
    expected = sizer.POLY_RESISTANCE_PER_UM * length + sizer.POLY_HEAD_RESISTANCE
    assert run.figures["resistance"] == pytest.approx(expected, rel=0.02)


def test_lock_time_waits_for_the_bias_then_for_the_adler_settling():
    # VBN reaches its final value 50 ns after power-up, 30 ns after the enable, and the
    # NMOS pair's 30 uA shortfall then falls by e every 10 ns. Against 120 uA in the
    # rings and a 20% range, the phase it holds is 0.005 of a period once the shortfall
    # is 30 uA / 79.58, 10 ns x ln(79.58) = 43.77 ns later.
    startup = sizer.Startup(slew=50e-9, constant=10e-9, current=30e-6)
    assert sizer.lock_time(startup, 0.2, 400e6, 120e-6) == pytest.approx(73.77e-9, abs=0.01e-9)

    # With the bias settled before the enable, a quarter turn settles to 0.005 of a period
    # in ln(1 / tan(0.005 pi)) = 4.154 Adler time constants of 1 / (pi 0.2 x 400 MHz).
    settled = sizer.Startup(slew=0.0, constant=1e-12, current=30e-6)
    assert sizer.lock_time(settled, 0.2, 400e6, 120e-6) == pytest.approx(4.154 / (math.pi * 0.2 * 400e6), rel=1e-3)


def test_lock_time_grows_with_the_coupling_capacitors(sizes):
    times = [sizer.predict_lock(SPEC, replace(sizes, coupling_cap_side=side), "tt", 0.1, sizer.NO_WIRING,
                                sizer.gmid.TABLES).time for side in (7.0, 10.0, 14.0)]
    assert times[0] < times[1] < times[2]


def test_area_is_the_footprint_over_the_fill(sizes):
    total = sum(sizer.footprint(device) for device in circuit.devices(sizes))
    assert sizer.area(sizes) == pytest.approx(total / sizer.FILL)

    # one nfet of four 2 um fingers at 0.15 um: 3.3 um by 4 x 0.45 um + 1.5 um
    fet = circuit.Device("M", circuit.NFET, {}, {"w": 2.0, "l": 0.15, "m": 4}, "ring")
    assert sizer.footprint(fet) == pytest.approx(10.89)


def test_devices_that_the_model_uses_are_whole_units(sizes):
    for name in ("ring_n", "ring_p", "injector_n", "injector_p", "replica_n", "replica_p", "return_n", "return_p",
                 "reference", "replica_feed", "dac_base", "dac_unit"):
        part = getattr(sizes, name)
        assert isinstance(part, Fet) and part.w == sizer.UNIT and part.m >= 1, name


@pytest.mark.parametrize("needed, code", [(62.0, 0), (70.9, 0), (71.1, 1), (187.0, 7), (40.0, 0), (300.0, 7)])
def test_first_code_lies_nearest_the_needed_width(sizes, needed, code):
    # a base of 31 units and a unit leg of 9, each unit 2 um wide: codes step by 18 um from 62 um
    sizes = replace(sizes, dac_base=sizer.fet(31, 0.5), dac_unit=sizer.fet(9, 0.5))
    sized = sizer.Sized(sizes, {"tt@0.1": needed, "ss_cold@0.2": 62.0 + 18.0 * 3}, [])
    assert sizer.first_codes(sized) == {"tt": {"0.1": code}, "ss_cold": {"0.2": 3}}
