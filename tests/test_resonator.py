"""The resonator of equations 13 and 14 against an ngspice AC run of its ideal network."""

import math

import numpy as np
import pytest

from cedil import ngspice, paper
from cedil.equations.resonator import Resonator, ResonatorError, matched_poles

POINTS = 1101  # 50 MHz apart from 5 to 60 GHz
POLE_TOLERANCE = 0.005
MAGNITUDE_TOLERANCE = 0.01
PHASE_TOLERANCE = 1.0  # degrees

NETWORK = """* fourth-order resonator with a distributed inductor, driven by 1 A
Iport 0 p AC 1
L1 p 0 {L1}
L3p p a {L3}
C1 a b {C1}
L3n b 0 {L3}
L2 s 0 {L2}
C2 s 0 {C2}
K12 L1 L2 {k}
.control
set wr_singlescale
set wr_vecnames
ac lin {points} 5g 60g
wrdata impedance.txt v(p)
.endc
.end
"""


def table1() -> dict:
    values = paper.resonator()
    values["C1"] += paper.BUFFER_LOAD
    return values


def design() -> Resonator:
    values = table1()
    return Resonator(values["L1"], values["L2"], values["L3"], values["k"], values["C1"], values["C2"])


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resonator")
    ngspice.run(NETWORK.format(points=POINTS, **table1()), folder)
    return read_impedance(folder / "impedance.txt")


def read_impedance(path):
    frequency, impedance = [], []
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["frequency"]:
        raise ValueError(f"{path}: no heading line")
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}: garbled line {line!r}")
        frequency.append(float(fields[0]))
        impedance.append(complex(float(fields[1]), float(fields[2])))
    if not frequency:
        raise ValueError(f"{path}: no data")
    return np.array(frequency), np.array(impedance)


def poles_of(frequency, impedance):
    """Resonances of a lossless network, where its reactance falls from plus to minus infinity."""
    reactance = impedance.imag
    poles = []
    for index in np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] < 0)):
        # the susceptance -1/X is smooth through a pole, so interpolate its zero
        before, after = -1 / reactance[index], -1 / reactance[index + 1]
        fraction = before / (before - after)
        poles.append(frequency[index] + fraction * (frequency[index + 1] - frequency[index]))
    return sorted(poles)


def close(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


def phase_difference(first, second):
    return abs((np.angle(first, deg=True) - np.angle(second, deg=True) + 180) % 360 - 180)


def test_poles_match_network(network):
    expected = poles_of(*network)
    assert len(expected) == 2, f"the network shows {len(expected)} poles between 5 and 60 GHz"
    for pole, reference in zip(design().poles(), expected):
        assert close(pole, reference, POLE_TOLERANCE), (
            f"pole at {pole / 1e9:.3f} GHz, ngspice {reference / 1e9:.3f} GHz")


def test_impedance_matches_network(network):
    frequency, reference = network
    assert len(frequency) >= 200
    impedance = design().impedance(frequency)
    for point, value, expected in zip(frequency, impedance, reference):
        assert close(abs(value), abs(expected), MAGNITUDE_TOLERANCE) and \
            phase_difference(value, expected) <= PHASE_TOLERANCE, (
                f"ZL differs from the ngspice network at {point / 1e9:.3f} GHz: "
                f"{abs(value):.4g} ohm at {np.angle(value, deg=True):.2f} deg against "
                f"{abs(expected):.4g} ohm at {np.angle(expected, deg=True):.2f} deg")


def test_tolerances_just_past_each_side():
    assert close(1.0049, 1.0, POLE_TOLERANCE) and close(0.9951, 1.0, POLE_TOLERANCE)
    assert not close(1.0051, 1.0, POLE_TOLERANCE) and not close(0.9949, 1.0, POLE_TOLERANCE)
    assert close(100.9, 100.0, MAGNITUDE_TOLERANCE) and close(99.1, 100.0, MAGNITUDE_TOLERANCE)
    assert not close(101.1, 100.0, MAGNITUDE_TOLERANCE) and not close(98.9, 100.0, MAGNITUDE_TOLERANCE)

    reference = np.exp(1j * math.radians(89.5))
    assert phase_difference(np.exp(1j * math.radians(90.4)), reference) <= PHASE_TOLERANCE
    assert phase_difference(np.exp(1j * math.radians(88.4)), reference) > PHASE_TOLERANCE

    # across the jump from +90 to -90 degrees
    assert phase_difference(np.exp(1j * math.radians(179.6)), np.exp(-1j * math.radians(179.6))) <= PHASE_TOLERANCE


def test_matched_tanks_give_equation_13():
    # with L3 absent and L1 C1 = L2 C2 the quartic has the poles of equation 13
    resonator = Resonator(100e-12, 200e-12, 0.0, 0.3, 200e-15, 100e-15)
    for pole, expected in zip(resonator.poles(), matched_poles(100e-12, 200e-15, 0.3)):
        assert close(pole, expected, 1e-9)


def test_hand_calculation_of_one_tank():
    # no coupling and no secondary load: one tank L1 C1, pole at 1/(2 pi sqrt(L1 C1))
    resonator = Resonator(100e-12, 1e-9, 0.0, 0.0, 100e-15, 1e-12)
    low, high = resonator.poles()
    tank = 1 / (2 * math.pi * math.sqrt(100e-12 * 100e-15))
    assert close(high, tank, 1e-3) or close(low, tank, 1e-3)
    assert abs(resonator.impedance([tank * 0.5])[0]) < abs(resonator.impedance([tank * 0.99])[0])


def test_poles_are_ordered_either_way_round():
    first = Resonator(72e-12, 151e-12, 0.0, 0.3, 105e-15, 190e-15)
    swapped = Resonator(151e-12, 72e-12, 0.0, 0.3, 190e-15, 105e-15)
    assert first.poles()[0] < first.poles()[1]
    assert swapped.poles()[0] < swapped.poles()[1]
    assert all(close(a, b, 1e-9) for a, b in zip(first.poles(), swapped.poles()))


def test_pole_finder_takes_either_order():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert poles_of(frequency, 1j * np.array([1.0, -1.0, 1.0, 2.0, -2.0])) == pytest.approx([1.5, 4.5])
    assert poles_of(frequency, 1j * np.array([-1.0, 1.0, -1.0, 1.0, 1.0])) == pytest.approx([2.5])


def test_distributed_inductor_moves_the_poles():
    values = table1()
    without = Resonator(values["L1"], values["L2"], 0.0, values["k"], values["C1"], values["C2"])
    assert design().poles()[0] < 0.9 * without.poles()[0]


@pytest.mark.parametrize("field, value", [("l1", 0.0), ("c2", -1e-15), ("l3", -1e-12), ("k", 1.0),
                                          ("k", -0.1), ("c1", float("nan"))])
def test_bad_element_is_refused(field, value):
    elements = dict(l1=72e-12, l2=151e-12, l3=160e-12, k=0.3, c1=105e-15, c2=190e-15)
    elements[field] = value
    with pytest.raises(ResonatorError, match=field):
        Resonator(**elements)


def test_missing_and_garbled_ac_output(tmp_path):
    with pytest.raises(OSError):
        read_impedance(tmp_path / "absent.txt")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(p) v(p)\n 5.0e9 0.0\n")
    with pytest.raises(ValueError, match="garbled"):
        read_impedance(garbled)

    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency v(p) v(p)\n")
    with pytest.raises(ValueError, match="no data"):
        read_impedance(empty)
