import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cedil import circuit, schematic
from cedil.benches import margin
from cedil.build import build
from cedil.layout import netlist

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def block(tmp_path_factory):
    return build(ROOT / "specs/wake-rx-400.yaml", tmp_path_factory.mktemp("build"))


def test_netlist_opens_an_active_doubler_subcircuit(block):
    text = (block / "doubler.spice").read_text()
    first = next(line for line in text.splitlines() if line.lower().startswith((".subckt", "**.subckt")))
    assert first.startswith(".subckt doubler ")
    assert schematic.subckt_header(text) == ["doubler", *circuit.PORTS]


def test_commented_top_level_is_refused(tmp_path):
    text = "**.subckt doubler VDDC VDDO\nXM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15\n**.ends\n"
    assert schematic.subckt_header(text) == []


def test_netlist_holds_exactly_the_device_list(block):
    text = (block / "doubler.spice").read_text()
    body = [line for line in text.splitlines() if line and line[0].isalpha()]
    netlisted = {line.split()[0]: line.split()[1:] for line in body}
    expected = {}
    for device in netlist.load(block / "devices.json").devices:
        words = circuit.spice_line(device).split()
        expected[words[0]] = words[1:]
    assert netlisted.keys() == expected.keys()
    for name, words in expected.items():
        model_index = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        assert netlisted[name][:model_index + 1] == words[:model_index + 1], name


def test_only_kit_devices_of_the_allowed_kinds(block):
    text = (block / "doubler.spice").read_text()
    for line in text.splitlines():
        if line and line[0].isalpha():
            assert line.startswith("X"), line
            model = next(w for w in line.split() if w.startswith("sky130_fd_pr__"))
            assert model in {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
                             "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po_0p35",
                             "sky130_fd_pr__res_xhigh_po_0p35"}, line
    for device in netlist.load(block / "devices.json").devices:
        if device.model == circuit.PFET:
            assert device.params["l"] >= 0.35, device.name
        if device.model == circuit.NFET:
            assert device.params["w"] >= 0.42, device.name


def test_garbled_symbol_pin_is_refused(tmp_path):
    symbol = tmp_path / "broken.sym"
    symbol.write_text("B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}\nB 5 x y z w {name=G}\n")
    with pytest.raises(schematic.SchematicError, match="unreadable pin line"):
        schematic.read_pin_offsets(symbol)


def test_margin_fixture_sees_the_injector_current(tmp_path, block):
    """A sixteenfold PMOS pair must lift B1 past the trip point."""
    import json
    from cedil import ngspice
    sizes = json.loads((block / "sizes.json").read_text())
    strong = dict(sizes, injector_p={"w": 16 * sizes["injector_p"]["w"], "l": sizes["injector_p"]["l"]})
    normal = ngspice.run(margin.fixture(sizes, "tt", 27, 0.7, 0.6, 0.6), tmp_path / "normal")
    pushed = ngspice.run(margin.fixture(strong, "tt", 27, 0.7, 0.6, 0.6), tmp_path / "pushed")
    assert normal.figures["b1_low"] < normal.figures["trip"] - margin.MARGIN
    assert pushed.figures["b1_low"] > pushed.figures["trip"]


def test_injector_margins_and_start_up_at_every_corner(block):
    with ThreadPoolExecutor(2) as pool:
        margins = list(pool.map(lambda corner: margin.measure(block, *corner), margin.CORNERS))
    for result in margins:
        assert result.holds, result
        assert result.antiphase, f"{result.corner}: rings A and B not in antiphase after power-up"
