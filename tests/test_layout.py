import dataclasses
import itertools
import json
import tomllib
from collections import Counter
from dataclasses import asdict
from pathlib import Path

import klayout.db as db
import pytest

from cedil import circuit, sizes, spec
from cedil.layout import build, cells, core, draw, magic, netlist, route, rules
from cedil.circuit import MIM, NFET, PFET, Device
from cedil.layout.netlist import GROUND, SUPPLY, LayoutError
from cedil.sizes import Fet

ROOT = Path(__file__).resolve().parents[1]


def first_cut():
    return sizes.first_cut(spec.load(ROOT / "specs/wake-rx-400.yaml"))


def larger(chosen):
    """The largest sizes that the sizer is expected to give: injectors and replicas three times
    the first cut, 16 um return legs, and a DAC of 100 um base and 12 um unit."""
    def times(fet, factor):
        return Fet(round(fet.w * factor, 2), fet.l, fet.m)

    return dataclasses.replace(
        chosen, injector_n=times(chosen.injector_n, 3), injector_p=times(chosen.injector_p, 3),
        replica_n=times(chosen.replica_n, 3), replica_p=times(chosen.replica_p, 3),
        replica_sink=times(chosen.replica_sink, 3), replica_feed=times(chosen.replica_feed, 3),
        reference=times(chosen.reference, 3), return_n=Fet(16.0, chosen.return_n.l),
        return_p=Fet(16.0, chosen.return_p.l), dac_base=Fet(100.0, 0.5), dac_unit=Fet(12.0, 0.5))


def in_units(chosen):
    """The DAC's legs as the sizer gives them, in units of 2 um."""
    def units(fet):
        return Fet(2.0, fet.l, round(fet.w * fet.m / 2.0))

    return dataclasses.replace(chosen, dac_base=units(chosen.dac_base), dac_unit=units(chosen.dac_unit))


def sized(chosen):
    """The first sized build's sizes: m devices of 2 um, except the latch nfets and the trim logic."""
    def unit(fet, count):
        return Fet(2.0, fet.l, count)

    return dataclasses.replace(
        chosen, ring_n=unit(chosen.ring_n, 2), ring_p=unit(chosen.ring_p, 3), latch_p=unit(chosen.latch_p, 1),
        injector_n=unit(chosen.injector_n, 3), injector_p=unit(chosen.injector_p, 6),
        replica_n=unit(chosen.replica_n, 1), replica_p=unit(chosen.replica_p, 2),
        replica_feed=unit(chosen.replica_feed, 1), replica_sink=unit(chosen.replica_sink, 1),
        return_n=unit(chosen.return_n, 6), return_p=Fet(2.0, 0.5, 6), reference=unit(chosen.reference, 1),
        dac_base=Fet(2.0, 0.5, 26), dac_unit=Fet(2.0, 0.5, 8),
        buffer_first_n=unit(chosen.buffer_first_n, 1), buffer_first_p=unit(chosen.buffer_first_p, 4),
        buffer_second_n=unit(chosen.buffer_second_n, 1), buffer_second_p=unit(chosen.buffer_second_p, 4),
        coupling_cap_side=10.0, buffer_cap_side=5.0, bias_resistor_length=20.0, buffer_resistor_length=20.0)


def listing(chosen=None) -> dict:
    parts = circuit.devices(chosen or first_cut())
    return {"cell": "doubler", "ports": list(circuit.PORTS), "devices": [asdict(part) for part in parts]}


def circuit_of(data) -> netlist.Circuit:
    return netlist.Circuit(data["cell"], data["ports"],
                           [Device(d["name"], d["model"], d["pins"], d["params"], d["group"], d["role"])
                            for d in data["devices"]])


def assemble(data):
    circuit_ = circuit_of(data)
    parts = netlist.instances(circuit_)
    drawing, block, routing = draw.assemble(parts, fake_cells(parts), circuit_.ports)
    return circuit_, drawing, block, routing


def fake_cells(parts) -> dict:
    """Cells shaped like the generators' output, so placement and routing run without Magic."""
    found = {}
    for name, (model, params) in netlist.kinds(parts).items():
        if model in (NFET, PFET):
            fingers = params["nf"]
            pitch = int(max(params["l"], 0.19) * 1000) + 290
            height = int(params["w"] * 1000)
            first = -fingers * pitch // 2
            xs = [first + index * pitch for index in range(fingers + 1)]
            strips = [db.Box(x - 115, -20, x + 115, height + 20) for x in xs]
            middles = [x + pitch // 2 for x in xs[:-1]]
            if model == NFET:
                gates = [db.Box(x - 145, height + 160, x + 145, height + 390) for x in middles]
                contacts = [db.Box(x - 165, height + 190, x + 165, height + 360) for x in middles]
            else:
                gates = [db.Box(x - 145, -390, x + 145, -160) for x in middles]
                contacts = [db.Box(x - 165, -360, x + 165, -190) for x in middles]
            diff = db.Box(xs[0] - 145, 0, xs[-1] + 145, height)
            implant = rules.NSDM if model == NFET else rules.PSDM
            layers = {implant: diff.enlarged(125, 125), rules.LVTN: diff}
            if model == PFET:
                layers[rules.NWELL] = diff.enlarged(180, 500)
            found[name] = cells.MosCell(name, diff, strips, gates, contacts, diff.enlarged(200, 600), layers)
        elif model == MIM:
            width, length = int(params["w"] * 500), int(params["l"] * 500)
            plate = db.Box(-width - 930, -length - 200, width + 930, length + 200)
            top = db.Box(-width - 535, -length + 195, width - 925, length - 195)
            strip = db.Box(width + 430, -length - 140, width + 910, length + 140)
            found[name] = cells.CapCell(name, top, strip, plate, plate)
        else:
            ends = [db.Box(-125, -12050, 125, -9945), db.Box(-125, 9945, 125, 12050)]
            found[name] = cells.ResistorCell(name, ends, db.Box(-635, -12280, 635, 12280))
    return found


@pytest.fixture(scope="module")
def assembled():
    return assemble(listing(sized(first_cut())))


@pytest.fixture(scope="module")
def assembled_larger():
    return assemble(listing(in_units(larger(first_cut()))))


BUILDS = ["assembled", "assembled_larger"]


def by_device(block, name):
    return [item for item in block.items() if item.instance.device == name]


def rows(block) -> list:
    """Every row of devices with the rail its dummies are tied to."""
    found = []
    for name, side in block.sides.items():
        found += [(f"{name} nfet", side.half.nfets, GROUND), (f"{name} pfet", side.half.pfets, SUPPLY),
                  (f"{name} DAC", side.half.dac, SUPPLY)]
    return found + [("periphery nfet", block.periphery.nfets, GROUND),
                    ("periphery pfet", block.periphery.pfets, SUPPLY)]


def global_y(block, half: str, y: int) -> int:
    return block.centre + y if half == "A" else block.centre - y


def ring_outline(drawing) -> db.Box:
    outline = db.Box()
    for box in drawing.shapes[rules.TAP]:
        outline += db.Box(*box)
    return outline


STACK = (rules.MET1, rules.VIA1, rules.MET2, rules.VIA2, rules.MET3, rules.VIA3, rules.MET4)


def wiring(drawing, block):
    """Nets of the drawn metal with the devices' terminals, as KLayout extracts them; returns
    the extractor and its region of each metal layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("doubler")
    index = {layer: layout.layer(*layer) for layer in STACK}
    for layer in STACK:
        for box in drawing.shapes.get(layer, []):
            top.shapes(index[layer]).insert(db.Box(*box))
    for item, layer, box, _ in terminals(block):
        top.shapes(index[layer]).insert(item.box(box))

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = [extractor.make_layer(index[layer], f"layer{number}") for number, layer in enumerate(STACK)]
    for region in regions:
        extractor.connect(region)
    for lower, upper in itertools.pairwise(regions):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return extractor, dict(zip(STACK, regions))


def terminals(block) -> list:
    """(item, layer, box, net) of every device terminal, the box in the cell's own frame: a
    transistor's strips and gate contacts, a capacitor's two met4 shapes and a resistor's ends."""
    found = []
    for item in block.items():
        cell, nets = item.cell, item.instance.nets
        if isinstance(cell, cells.MosCell):
            found += [(item, rules.MET1, box, item.strip_net(index)) for index, box in enumerate(cell.strips)]
            found += [(item, rules.MET1, box, nets["gate"]) for box in cell.gates]
        elif isinstance(cell, cells.CapCell):
            found += [(item, rules.MET4, cell.top, nets["top"]), (item, rules.MET4, cell.bottom, nets["bottom"])]
        else:
            found += [(item, rules.MET1, box, net) for box, net in zip(cell.ends, (nets["p"], nets["m"]))]
    return found


def net_at(extractor, regions, layer, x, y):
    probe = extractor.probe_net(regions[layer], db.Point(x, y))
    assert probe is not None, f"no {layer} at {x / 1000}, {y / 1000} um"
    return probe.cluster_id


def ring_nets(extractor, regions, block) -> dict:
    """Cluster of each ring net, probed at its drain vertical between the two rows of its half."""
    found = {}
    for half, side in block.sides.items():
        middle = (side.half.n_bar + side.half.p_bar) // 2
        for stage in (1, 2, 3):
            net = f"{half}{stage}"
            found[net] = net_at(extractor, regions, rules.MET2, side.verticals[net], global_y(block, half, middle))
    return found


def core_area_limit() -> float:
    limits = tomllib.loads((ROOT / "signoff/wake-rx-400.limits.toml").read_text())
    [row] = [row for row in limits["spec"] if row["name"] == "core_area"]
    return row["max"]


def block_area(block) -> float:
    left, bottom, right, top = block.outline
    return (right - left) * (top - bottom) / 1e6


# device list

def test_unknown_model_is_refused_by_name(tmp_path):
    data = listing()
    data["devices"][0]["model"] = "nokit_fet"
    (tmp_path / "devices.json").write_text(json.dumps(data))
    with pytest.raises(LayoutError, match=f"{data['devices'][0]['name']}.*nokit_fet"):
        build(tmp_path)


@pytest.mark.parametrize("text, message", [(None, "reading"), ('{"cell": "doubler", "devices": [', "reading"),
                                           ('{"cell": "doubler", "ports": []}', "lacks 'devices'")])
def test_missing_or_garbled_device_list_is_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / "devices.json").write_text(text)
    with pytest.raises(LayoutError, match=message):
        build(tmp_path)


@pytest.mark.parametrize("width, fingers", [(24.0, 3), (8.0, 1), (8.01, 2)])
def test_wide_devices_split_into_equal_fingers(width, fingers):
    device = Device("MWIDE", PFET, {"d": "X", "g": "Y", "s": "VDDC", "b": "VDDC"}, {"w": width, "l": 0.5},
                    "return", "A")
    [part] = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert part.params["nf"] == fingers
    assert part.params["w"] == pytest.approx(width / fingers, abs=rules.SIZE_GRID)


@pytest.mark.parametrize("model, name", [(circuit.POLY_RESISTOR, "hpoly_l20000"),
                                         (circuit.EXTRA_HIGH_RESISTOR, "xhpoly_l20000")])
def test_each_resistor_kind_gets_its_own_cell_and_generator(model, name):
    device = Device("RB", model, {"p": "OA", "m": "XA", "b": "VSS"}, {"l": 20.0}, "buffer", "A")
    [part] = netlist.instances(netlist.Circuit("doubler", ["OA"], [device]))
    assert part.cell == name
    assert magic.GENERATORS[model].endswith(model)


def test_length_off_the_generator_grid_is_refused():
    device = Device("MODD", NFET, {"d": "X", "g": "Y", "s": "VSS", "b": "VSS"},
                    {"w": 1.0, "l": 0.225}, "trim")
    with pytest.raises(LayoutError, match="MODD"):
        netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))


def test_multiplied_transistor_is_drawn_as_fingers_of_its_width():
    device = Device("MLEG", PFET, {"d": "X", "g": "Y", "s": "VDDC", "b": "VDDC"},
                    {"w": 2.0, "l": 0.5, "m": 8}, "return", "A")
    [part] = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert part.params == {"w": 2.0, "l": 0.5, "nf": 8}

    device = dataclasses.replace(device, params={"w": 12.0, "l": 0.5, "m": 2})
    [part] = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert part.params == {"w": 6.0, "l": 0.5, "nf": 4}

    device = dataclasses.replace(device, params={"w": 12.0, "l": 0.5, "m": 1.5})
    with pytest.raises(LayoutError, match="MLEG.*m = 1.5"):
        netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))


@pytest.mark.parametrize("copies, counts", [(4, [1, 1, 1, 1]), (7, [2, 2, 2, 1]), (9, [3, 2, 2, 2])])
def test_dac_leg_is_split_into_four_pieces_the_larger_first(copies, counts):
    device = Device("MD1", PFET, {"d": "VR", "g": "G0", "s": "VDDC", "b": "VDDC"},
                    {"w": 2.0, "l": 0.5, "m": copies}, "dac", "bit0")
    parts = netlist.instances(netlist.Circuit("doubler", ["G0"], [device]))
    assert [part.name for part in parts] == ["MD1.0", "MD1.1", "MD1.2", "MD1.3"]
    assert [part.params["nf"] for part in parts] == counts
    assert {part.device for part in parts} == {"MD1"}


@pytest.mark.parametrize("copies", [1, 3])
def test_dac_leg_of_fewer_fingers_than_pieces_is_a_piece_a_finger(copies):
    device = Device("MD1", PFET, {"d": "VR", "g": "G0", "s": "VDDC", "b": "VDDC"},
                    {"w": 2.0, "l": 0.5, "m": copies}, "dac", "bit0")
    parts = netlist.instances(netlist.Circuit("doubler", ["G0"], [device]))
    assert [part.name for part in parts] == [f"MD1.{index}" for index in range(copies)]
    assert [part.params["nf"] for part in parts] == [1] * copies


# floorplan

@pytest.mark.parametrize("left, right", [("MIN5", "MIN6"), ("MIP7", "MIP8"), ("C5", "C6"), ("C7", "C8"),
                                         ("R5", "R6"), ("R7", "R8")])
@pytest.mark.parametrize("which", BUILDS)
def test_injector_pairs_are_mirrored_about_the_centre_line(request, which, left, right):
    _, drawing, block, _ = request.getfixturevalue(which)
    [one], [other] = by_device(block, left), by_device(block, right)
    assert one.x == -other.x < 0
    assert one.y == other.y
    assert one.mirror != other.mirror
    assert ring_outline(drawing).center().x == 0


@pytest.mark.parametrize("which", BUILDS)
def test_rows_end_in_dummies_on_their_rail(request, which):
    _, _, block, _ = request.getfixturevalue(which)
    for name, items, rail in rows(block):
        ordered = sorted(items, key=lambda item: item.x)
        for end in (ordered[0], ordered[-1]):
            assert end.instance.dummy, name
            assert set(end.instance.nets.values()) == {rail}, name
        assert not any(item.instance.dummy for item in ordered[1:-1]), name


@pytest.mark.parametrize("which", BUILDS)
def test_ring_and_latch_stages_stand_in_columns(request, which):
    _, _, block, _ = request.getfixturevalue(which)

    def column(name):
        [pfet], [nfet] = by_device(block, f"{name}P"), by_device(block, f"{name}N")
        assert pfet.x == nfet.x, name
        return pfet.x

    for half in "AB":
        ring = {stage: column(f"M{half}{stage}") for stage in (1, 2, 3)}
        latch = {stage: column(f"ML{half}{stage}") for stage in (1, 2, 3)}
        assert ring[3] < ring[1] < ring[2]
        assert ring[1] + latch[1] == 0
        assert all(latch[stage] > ring[stage] for stage in (1, 2, 3))
        assert ring == {stage: block.x[f"ring{stage}"] for stage in (1, 2, 3)}
        assert latch == {stage: block.x[f"latch{stage}"] for stage in (1, 2, 3)}


# Legs of 26, 50, 8 and 6 fingers give equal pieces within each half. The current build's
# base of 29 leaves one finger over, and a unit of 7 leaves three.
@pytest.mark.parametrize("base, unit", [
    (26, 8), (50, 6), (29, 12),
    pytest.param(29, 7, marks=pytest.mark.xfail(
        strict=True, reason="a leg of 7 fingers has pieces of two and one finger at mirrored x in the lower "
        "DAC row, which puts MD1's centroid 1.5 um off the centre line, about two finger pitches"))])
def test_each_dac_leg_is_centred_on_the_centre_line(base, unit):
    chosen = dataclasses.replace(sized(first_cut()), dac_base=Fet(2.0, 0.5, base), dac_unit=Fet(2.0, 0.5, unit))
    circuit_, _, block, _ = assemble(listing(chosen))
    legs = [device.name for device in circuit_.devices if device.group == "dac"]
    assert len(legs) == 4
    for leg in legs:
        pieces = by_device(block, leg)
        assert len(pieces) == netlist.DAC_PIECES
        for side in block.sides.values():
            assert sum(piece in side.half.dac for piece in pieces) == 2, leg
        gates = [piece.box(gate).center().x for piece in pieces for gate in piece.cell.gates]
        pitch = min(b.center().x - a.center().x for a, b in itertools.pairwise(pieces[0].cell.strips))
        assert abs(sum(gates) / len(gates)) <= pitch, leg


@pytest.mark.parametrize("which", BUILDS)
def test_bias_resistors_turn_their_injector_gate_end_to_the_centre(request, which):
    _, _, block, _ = request.getfixturevalue(which)
    gates = {item.instance.nets["gate"] for item in block.items() if item.instance.group == "injector"}
    resistors = [item for item in block.items() if item.instance.group == "bias"]
    assert len(resistors) == 4
    for item in resistors:
        ends = dict(zip((item.instance.nets["p"], item.instance.nets["m"]), core.resistor_ends(item)))
        [gate] = [net for net in ends if net in gates]
        [bias] = [net for net in ends if net != gate]
        assert abs(ends[gate].x) < abs(ends[bias].x), item.instance.name


# Each size set makes a different device the wider one of a column that holds an
# injector in one half and a return leg in the other.
@pytest.mark.parametrize("injector, leg", [(1, 6), (6, 1)])
def test_devices_of_a_row_keep_apart_whichever_half_is_wider(injector, leg):
    chosen = dataclasses.replace(
        sized(first_cut()), injector_n=Fet(2.0, 0.15, injector), injector_p=Fet(2.0, 0.35, injector),
        return_n=Fet(2.0, 0.15, leg), return_p=Fet(2.0, 0.5, leg))
    _, _, block, _ = assemble(listing(chosen))
    for name, items, _ in rows(block):
        outlines = sorted((item.box(item.cell.diff) for item in items), key=lambda box: box.left)
        for one, other in itertools.pairwise(outlines):
            # difftap.3, 0.27 um between diffusions
            assert other.left - one.right >= 270, name


# wiring

@pytest.mark.parametrize("which", BUILDS)
def test_terminals_of_a_net_are_joined_and_nets_stay_apart(request, which):
    _, drawing, block, _ = request.getfixturevalue(which)
    extractor, regions = wiring(drawing, block)
    found = {}
    for item, layer, box, net in terminals(block):
        centre = item.box(box).center()
        found.setdefault(net, set()).add(net_at(extractor, regions, layer, centre.x, centre.y))
    assert {net: len(clusters) for net, clusters in found.items() if len(clusters) > 1} == {}
    assert len(set.union(*found.values())) == len(found)


@pytest.mark.parametrize("which", BUILDS)
def test_ring_nets_and_inputs_stay_apart(request, which):
    _, drawing, block, _ = request.getfixturevalue(which)
    extractor, regions = wiring(drawing, block)
    found = ring_nets(extractor, regions, block)
    assert len(set(found.values())) == 6

    for net in ("INP", "INN"):
        cluster = net_at(extractor, regions, rules.MET4, block.spines[net], block.centre)
        assert cluster not in found.values(), net
    assert (net_at(extractor, regions, rules.MET4, block.spines["INP"], block.centre)
            != net_at(extractor, regions, rules.MET4, block.spines["INN"], block.centre))


def test_ring_net_check_catches_two_lanes_merged(monkeypatch):
    # all three ring nets on the lowest lane
    def one_level(parts):
        return {parts[("ring", stage, NFET)].nets["right"]: 0 for stage in (1, 2, 3)}

    monkeypatch.setattr(core, "lane_order", one_level)
    _, drawing, block, _ = assemble(listing(sized(first_cut())))
    found = ring_nets(*wiring(drawing, block), block)
    assert len(set(found.values())) < 6


def test_every_port_gets_a_label(assembled):
    circuit_, drawing, _, _ = assembled
    # each port once, and VDDC again on each core half's n-tap ring
    labels = Counter(text for _, text, _, _ in drawing.labels)
    assert labels == Counter({**dict.fromkeys(circuit_.ports, 1), "VDDC": 3})


def test_periphery_tracks_sharing_a_level_keep_apart(assembled):
    _, _, _, routing = assembled
    for channel in route.CHANNELS:
        levels = routing.levels[channel]
        for level in set(levels.values()):
            spans = sorted(span for net, span in routing.spans[channel].items() if levels[net] == level)
            for (_, end), (start, _) in itertools.pairwise(spans):
                assert start - end >= rules.TRACK_GAP


def test_met4_verticals_and_spines_keep_their_pitch(assembled):
    _, _, block, routing = assembled
    for one, other in itertools.combinations(routing.verticals, 2):
        assert abs(one - other) >= rules.BRIDGE_PITCH
    for one, other in itertools.combinations(block.spines.values(), 2):
        assert abs(one - other) >= rules.BRIDGE_PITCH


def test_columns_of_a_periphery_row_keep_their_pitch(assembled):
    _, _, block, _ = assembled
    for channel, items in (("N", block.periphery.nfets), ("P", block.periphery.pfets)):
        xs = sorted(x for column in draw.fet_columns(items, channel).values() for x in column)
        assert all(b - a >= 400 for a, b in itertools.pairwise(xs))


def test_pack_gives_the_first_nets_a_level_each_and_fills_around_them():
    spans = {"A": (0, 5000), "B": (1000, 3000), "X": (6000, 9000), "Y": (0, 400)}
    levels = route.pack(spans, ("B", "A"))
    assert levels["B"] == 0 and levels["A"] == 1
    assert levels["X"] == 0
    assert levels["Y"] == 0
    assert route.flipped(levels) == {"B": 1, "A": 0, "X": 1, "Y": 1}


# size

@pytest.mark.parametrize("which", BUILDS)
def test_block_stays_inside_the_core_area(request, which):
    _, drawing, block, _ = request.getfixturevalue(which)
    assert ring_outline(drawing) == db.Box(*block.outline)
    assert block_area(block) <= core_area_limit()


@pytest.mark.parametrize("chosen", [
    pytest.param(first_cut, id="first cut"),
    pytest.param(lambda: larger(first_cut()), id="larger", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError, reason="the larger sizes' DAC of a 100 um base and a 12 um unit, "
        "in rows of 2 um fingers, makes the block 10,093 um2"))])
def test_sizes_with_narrow_dac_legs_stay_inside_the_core_area(chosen):
    _, _, block, _ = assemble(listing(chosen()))
    assert block_area(block) <= core_area_limit()


def test_sized_transistors_are_drawn_in_m_fingers(assembled):
    circuit_, _, block, _ = assembled
    for device in circuit_.devices:
        if not device.is_fet:
            continue
        items = by_device(block, device.name)
        assert len(items) == (netlist.DAC_PIECES if device.group == "dac" else 1)
        assert sum(item.instance.params["nf"] for item in items) == device.params["m"]
        for item in items:
            assert item.instance.params["w"] == device.params["w"] and item.instance.params["l"] == device.params["l"]
            assert len(item.cell.strips) == item.instance.params["nf"] + 1


# refusals

@pytest.mark.parametrize("names, message", [(("MA2N", "MA2P"), "ring A .*stage 2"), (("MB3P",), "ring B .*stage 3"),
                                            (("MLA1N",), "ring A .*latch .*stage 1")])
def test_missing_ring_stage_is_refused(names, message):
    data = listing(sized(first_cut()))
    data["devices"] = [device for device in data["devices"] if device["name"] not in names]
    with pytest.raises(LayoutError, match=message):
        assemble(data)


def without_coupling(data):
    data["devices"] = [device for device in data["devices"] if device["name"] != "C5"]


def gate_on_its_own_net(data):
    [device] = [device for device in data["devices"] if device["name"] == "MIN5"]
    device["pins"]["g"] = "GX"


@pytest.mark.parametrize("garble", [
    without_coupling, gate_on_its_own_net])
def test_injector_without_a_coupling_capacitor_is_refused(garble):
    data = listing(sized(first_cut()))
    garble(data)
    with pytest.raises(LayoutError, match="MIN5"):
        assemble(data)


def test_capacitor_on_no_injector_gate_is_refused():
    data = listing(sized(first_cut()))
    [device] = [device for device in data["devices"] if device["name"] == "C6"]
    device["pins"]["c0"] = "GX"
    with pytest.raises(LayoutError, match="C6 reaches 0 injector gates"):
        assemble(data)


@pytest.mark.parametrize("name", ["MREF", "MDCA"])
def test_device_in_an_unknown_group_is_refused(name):
    data = listing(sized(first_cut()))
    [device] = [device for device in data["devices"] if device["name"] == name]
    device["group"] = "mixer"
    with pytest.raises(LayoutError, match=name):
        assemble(data)


def test_return_leg_outside_a_ring_half_is_refused():
    data = listing(sized(first_cut()))
    [device] = [device for device in data["devices"] if device["name"] == "MDCB"]
    device["role"] = "C"
    with pytest.raises(LayoutError, match="MDCB"):
        assemble(data)


# Magic

def assert_top_cell_from_both_scripts(folder, gds):
    assert gds == folder / "doubler.gds"
    assert (folder / "layout.tcl").exists() and (folder / "layout.py").exists()
    layout = db.Layout()
    layout.read(str(gds))
    [top] = layout.top_cells()
    assert top.name == "doubler"
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert labels == set(circuit.PORTS)


def test_build_writes_the_top_cell_from_both_scripts(tmp_path):
    (tmp_path / "devices.json").write_text(json.dumps(listing()))
    assert_top_cell_from_both_scripts(tmp_path, build(tmp_path))


@pytest.fixture(scope="module")
def built_sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    (folder / "devices.json").write_text(json.dumps(listing(sized(first_cut()))))
    return folder, build(folder)


def test_sized_build_writes_the_top_cell_from_both_scripts(built_sized):
    assert_top_cell_from_both_scripts(*built_sized)


def test_magic_draws_m_gates_of_the_finger_width(built_sized):
    folder, _ = built_sized
    circuit_ = netlist.load(folder / "devices.json")
    layout = db.Layout()
    layout.read(str(folder / "layout_devices.gds"))
    for part in netlist.instances(circuit_):
        if part.model not in (NFET, PFET):
            continue
        cell = layout.cell(part.cell)
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*rules.POLY)))
        diff = db.Region(cell.begin_shapes_rec(layout.layer(*rules.DIFF)))
        gates = sorted(((poly & diff).each()), key=lambda gate: gate.bbox().left)
        assert len(gates) == part.params["nf"]
        assert {gate.bbox().height() for gate in gates} == {int(part.params["w"] * 1000)}
        assert {gate.bbox().width() for gate in gates} == {int(part.params["l"] * 1000)}


def test_sized_block_stays_inside_the_core_area(built_sized):
    _, gds = built_sized
    layout = db.Layout()
    layout.read(str(gds))
    outline = layout.top_cell().bbox()
    assert outline.width() * outline.height() / 1e6 <= core_area_limit()


def test_ring_pads_cover_every_contact_and_keep_their_spacing():
    # every ring length from 1.5 to 12 um in 5 nm steps, so that each end meets its pads at every offset
    for length in range(1500, 12000, 5):
        drawing = draw.Drawing()
        drawing.ring(0, 0, length, 3000, rules.NSDM)
        region = db.Region([db.Box(*box) for box in drawing.shapes[rules.LI]]).merged()
        contacts = db.Region([db.Box(*box) for box in drawing.shapes[rules.LICON]])
        assert (contacts - region).is_empty(), length

        # li.1 and li.3, 0.17 um
        assert region.width_check(170).is_empty(), length
        assert region.space_check(170).is_empty(), length
