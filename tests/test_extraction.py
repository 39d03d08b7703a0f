"""Wiring of the ring nets from an extracted netlist, and the wiring command."""

from pathlib import Path

import pytest

from cedil import extraction, ngspice
from cedil.__main__ import main

CASES = Path(__file__).parent / "cases"


def wiring(name: str) -> dict[str, float]:
    return extraction.ring_wiring(extraction.read(CASES / f"extraction-{name}.spice"))


@pytest.mark.parametrize("text, value", [
    ("1.02045e-16", 1.02045e-16), ("20f", 20e-15), ("1.5meg", 1.5e6), ("1.5MEG", 1.5e6), ("3k", 3e3),
    ("2m", 2e-3), ("4u", 4e-6), ("5n", 5e-9), ("6p", 6e-12), ("7a", 7e-18), (".5f", 0.5e-15), ("0", 0.0),
])
def test_values_are_read_with_their_suffixes(text, value):
    assert extraction.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    ("1x", "does not parse"), ("f", "does not parse"), ("", "does not parse"), ("1e-15 2", "does not parse"),
    ("nan", "not finite"), ("inf", "not finite"), ("1e999", "not finite"), ("-1f", "negative"),
])
def test_a_garbled_value_is_refused(text, words):
    with pytest.raises(ValueError, match=words):
        extraction.parse_value(text)


def test_the_hand_check():
    # A1: Cw0 2.5 + Cw1 0.75 = 3.25 fF
    # A2: Cw2 0.3, between two nodes of A2 and counted once, + Cw3 1.1 = 1.4 fF
    # A3: Cw4 400 aF = 0.4 + Cw7 1.5 = 1.9 fF
    # B1: Cw1 0.75 + Cw5 2.25, whose value is on a continuation line = 3.0 fF
    # B2: Cw5 2.25 fF
    # B3: Cw6 0.0005 pF = 0.5 fF
    # Cw8 lies between VDDC and VSS and touches no ring net.
    netlist = extraction.read(CASES / "extraction-hand.spice")
    expected = {"A1": 3.25e-15, "A2": 1.4e-15, "A3": 1.9e-15, "B1": 3.0e-15, "B2": 2.25e-15, "B3": 0.5e-15}
    found = extraction.ring_wiring(netlist)
    assert list(found) == list(expected)
    for net, value in expected.items():
        assert found[net] == pytest.approx(value, abs=1e-18), net
    assert (netlist.resistors, len(netlist.capacitors), netlist.devices) == (2, 9, 2)


def test_coupling_counts_fully_on_both_nets():
    found = wiring("coupling")
    assert found["A1"] == pytest.approx(4e-15, abs=1e-18)
    assert found["B1"] == pytest.approx(4e-15, abs=1e-18)
    assert found["A2"] == found["B3"] == 0.0


@pytest.mark.parametrize("nets, net", [
    ({"A1": 2e-15, "B1": 1e-15}, "A1"),
    ({"A1": 1e-15, "B1": 2e-15}, "B1"),
])
def test_the_worst_net_is_picked_in_either_order(nets, net):
    assert extraction.worst(nets) == (net, nets[net])


def test_a_net_just_past_the_limit_fails(capsys):
    assert main(["wiring", str(CASES / "extraction-past-limit.spice")]) == 1
    captured = capsys.readouterr()
    assert "worst_net = A1" in captured.out
    assert "worst_fF = 10.001" in captured.out
    assert "A1 carries 10.001 fF of wiring, above the limit of 10 fF" in captured.err


def test_a_net_just_inside_the_limit_passes(capsys):
    assert main(["wiring", str(CASES / "extraction-inside-limit.spice")]) == 0
    captured = capsys.readouterr()
    assert "A1_fF = 9.999" in captured.out
    assert "resistors = 3" in captured.out
    assert captured.err == ""


def test_the_limit_is_the_layout_target():
    assert extraction.WIRING_LIMIT == 10e-15


@pytest.mark.parametrize("name, words", [
    ("garbled-capacitor", ":5: capacitor Cw0: value '1.0e-15x' does not parse"),
    ("short-capacitor", ":5: capacitor line of 3 fields"),
    ("garbled-resistor", ":5: resistor Rw3: value '12..5' does not parse"),
    ("not-finite", ":5: capacitor Cw0: value '1e999' is not finite"),
    ("negative", ":5: capacitor Cw0: value '-2f' is negative"),
    ("no-ring-net", ": no node of ring net B3"),
    ("no-subckt", ":2: no .subckt before element Rw0"),
    ("comments-only", ": no .subckt"),
    ("missing", ": No such file"),
])
def test_a_garbled_or_missing_netlist_fails(capsys, name, words):
    path = CASES / f"extraction-{name}.spice"
    with pytest.raises(extraction.ExtractionError) as error:
        extraction.ring_wiring(extraction.read(path))
    assert str(error.value).startswith(f"{path}{words}")

    assert main(["wiring", str(path)]) == 2
    assert words in capsys.readouterr().err


def test_the_sum_matches_an_ac_run(tmp_path):
    # A1 is driven through 1 Ohm with B1 and VSS grounded, at 1 MHz, where the largest
    # R C of the netlist, 3.3 kOhm by 16 fF, shifts the current by less than 1e-3.
    case = CASES / "extraction-ac.spice"
    expected = extraction.read(case).wiring("A1")
    deck = f"""* A1 driven through 1 Ohm
.include {case}
vdrive drive 0 dc 0 ac 1
rsource drive port 1
xnet port 0 0 wiring
.control
ac lin 1 1meg 1meg
let measured = imag(-i(vdrive) / v(port)) / (2 * pi * 1e6)
print measured
.endc
.end
"""
    run = ngspice.run(deck, tmp_path / "ac", expect=("measured",))
    assert expected == pytest.approx(16.102045e-15, abs=1e-18)
    assert run.figures["measured"] == pytest.approx(expected, rel=0.02)
