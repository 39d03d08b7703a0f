import dataclasses
import itertools
import json
import tomllib
from dataclasses import asdict
from pathlib import Path

import klayout.db as db
import pytest

from cedil import circuit, sizes, spec
from cedil.layout import build, cells, draw, floorplan, magic, netlist, route, rules
from cedil.circuit import MIM, NFET, PFET, Device
from cedil.layout.netlist import LayoutError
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
    drawing, plan, routing = draw.assemble(parts, fake_cells(parts), circuit_.ports)
    return circuit_, drawing, plan, routing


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
    return assemble(listing())


@pytest.fixture(scope="module")
def assembled_larger():
    return assemble(listing(larger(first_cut())))


@pytest.fixture(scope="module")
def assembled_sized():
    return assemble(listing(sized(first_cut())))


def by_device(plan, name):
    return [item for item in plan.all() if item.instance.device == name]


def ring_outline(drawing) -> db.Box:
    outline = db.Box()
    for box in drawing.shapes[rules.TAP]:
        outline += db.Box(*box)
    return outline


def wiring(drawing, plan):
    """Nets of the drawn metal and the transistors' strips and gate contacts, as KLayout extracts them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("doubler")
    stack = (rules.MET1, rules.VIA1, rules.MET2, rules.VIA2, rules.MET3, rules.VIA3, rules.MET4)
    index = {layer: layout.layer(*layer) for layer in stack}
    for layer in stack:
        for box in drawing.shapes.get(layer, []):
            top.shapes(index[layer]).insert(db.Box(*box))
    for item in plan.nfets + plan.pfets:
        for box in item.cell.strips + item.cell.gates:
            top.shapes(index[rules.MET1]).insert(item.box(box))

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = [extractor.make_layer(index[layer], f"layer{number}") for number, layer in enumerate(stack)]
    for region in regions:
        extractor.connect(region)
    for lower, upper in itertools.pairwise(regions):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return extractor, regions[0]


def core_area_limit() -> float:
    limits = tomllib.loads((ROOT / "signoff/wake-rx-400.limits.toml").read_text())
    [row] = [row for row in limits["spec"] if row["name"] == "core_area"]
    return row["max"]


def test_unknown_model_is_refused_by_name(tmp_path):
    data = listing()
    data["devices"][0]["model"] = "nokit_fet"
    (tmp_path / "devices.json").write_text(json.dumps(data))
    with pytest.raises(LayoutError, match=f"{data['devices'][0]['name']}.*nokit_fet"):
        build(tmp_path)


def test_wide_devices_split_into_equal_fingers():
    device = Device("MWIDE", PFET, {"d": "X", "g": "Y", "s": "VDDC", "b": "VDDC"},
                            {"w": 24.0, "l": 0.5}, "dac")
    [part] = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert part.params == {"w": 8.0, "l": 0.5, "nf": 3}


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


@pytest.mark.xfail(strict=True, reason="the substrate ring now encloses only what is drawn, so the block "
                   "is no longer centred on the injectors' centre line")
@pytest.mark.parametrize("left, right", [("MIN5", "MIN6"), ("MIP7", "MIP8"), ("C5", "C6"), ("C7", "C8"),
                                         ("R5", "R6"), ("R7", "R8")])
def test_injector_pairs_are_mirrored_about_the_centre_line(assembled, left, right):
    _, drawing, plan, _ = assembled
    [one], [other] = by_device(plan, left), by_device(plan, right)
    assert one.x == -other.x < 0
    assert one.y == other.y
    assert not one.mirror and other.mirror

    outline = db.Box()
    for box in drawing.shapes[rules.TAP]:
        outline += db.Box(*box)
    assert outline.center().x == 0


def test_rows_end_in_dummies_on_their_rail(assembled):
    _, _, plan, _ = assembled
    for items, rail in ((plan.nfets, "VSS"), (plan.pfets, "VDDC")):
        ordered = sorted(items, key=lambda item: item.x)
        for end in (ordered[0], ordered[-1]):
            assert end.instance.dummy
            assert set(end.instance.nets.values()) == {rail}
        assert not any(item.instance.dummy for item in ordered[1:-1])


def test_dac_and_reference_sit_on_one_side(assembled):
    _, _, plan, _ = assembled
    section = [item.x for item in plan.nfets + plan.pfets if item.instance.group in floorplan.RIGHT_GROUPS]
    core = [item.x for item in plan.nfets + plan.pfets if item.instance.group in floorplan.CORE_GROUPS]
    assert section and min(section) > max(core)


def test_every_net_gets_a_track_and_every_port_a_label(assembled):
    circuit_, drawing, _, routing = assembled
    routed = set(routing.spans["N"]) | set(routing.spans["P"])
    assert circuit_.nets() - {"VSS", "VDDC"} <= routed
    assert set(routing.spans["N"]) & set(routing.spans["P"]) == set(routing.bridges)
    assert sorted(text for _, text, _, _ in drawing.labels) == sorted(circuit_.ports)


def test_tracks_sharing_a_level_keep_apart(assembled):
    _, _, _, routing = assembled
    for channel in route.CHANNELS:
        levels = routing.levels[channel]
        for level in set(levels.values()):
            spans = sorted(span for net, span in routing.spans[channel].items() if levels[net] == level)
            for (_, end), (start, _) in itertools.pairwise(spans):
                assert start - end >= rules.TRACK_GAP


def test_met4_verticals_keep_their_pitch(assembled):
    _, _, _, routing = assembled
    for one, other in itertools.combinations(routing.verticals, 2):
        assert abs(one - other) >= rules.BRIDGE_PITCH


def test_columns_of_a_row_keep_their_pitch(assembled):
    _, _, plan, _ = assembled
    for channel, items in (("N", plan.nfets), ("P", plan.pfets)):
        xs = sorted(x for column in draw.fet_columns(items, channel).values() for x in column)
        assert all(b - a >= 400 for a, b in itertools.pairwise(xs))


def test_build_writes_the_top_cell_from_both_scripts(tmp_path):
    (tmp_path / "devices.json").write_text(json.dumps(listing()))
    gds = build(tmp_path)

    assert gds == tmp_path / "doubler.gds"
    assert (tmp_path / "layout.tcl").exists() and (tmp_path / "layout.py").exists()
    layout = db.Layout()
    layout.read(str(gds))
    [top] = layout.top_cells()
    assert top.name == "doubler"
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert labels == set(circuit.PORTS)


def test_ring_tracks_lie_nearest_their_rows_and_apart_from_their_twins(assembled):
    _, _, plan, routing = assembled
    ring = floorplan.ring_order([item.instance for item in plan.all()])
    assert sorted(ring) == ["A1", "A2", "A3", "B1", "B2", "B3"]
    for channel in route.CHANNELS:
        levels = routing.levels[channel]
        nearest = sorted(set(levels.values()))
        if channel == "P":
            nearest = nearest[::-1]
        assert sorted(levels[net] for net in ring) == sorted(nearest[:len(ring)])
        for one, other in itertools.combinations(ring, 2):
            if one[1:] == other[1:]:
                assert abs(levels[one] - levels[other]) > 1


def test_ring_bridges_keep_the_wider_pitch(assembled):
    _, _, plan, routing = assembled
    ring = floorplan.ring_order([item.instance for item in plan.all()])
    for net in ring:
        others = [x for x in routing.verticals if x != routing.bridges[net]]
        assert min(abs(routing.bridges[net] - x) for x in others) >= rules.BRIDGE_PITCH
    for one, other in itertools.combinations(ring, 2):
        assert abs(routing.bridges[one] - routing.bridges[other]) >= rules.RING_BRIDGE_PITCH


def test_each_ring_gate_column_faces_the_drain_that_drives_it(assembled):
    _, _, plan, _ = assembled
    for items in (plan.nfets, plan.pfets):
        for side in (-1, 1):
            ordered = sorted((item for item in items if item.x * side > 0), key=lambda item: abs(item.x))
            ring = [item.instance for item in ordered if item.instance.group == "ring"]
            for inner, outer in itertools.pairwise(ring):
                assert inner.nets["gate"] == outer.nets["right"]
            assert ordered[0].instance.group == floorplan.INJECTOR_GROUP


def test_buffers_sit_beside_their_own_ring(assembled):
    _, _, plan, _ = assembled
    for item in plan.nfets + plan.pfets:
        if item.instance.group == floorplan.BUFFER_GROUP:
            ring = [other.x for other in plan.nfets + plan.pfets
                    if other.instance.group == "ring" and other.instance.role[:1] == item.instance.role]
            assert all(x * item.x > 0 for x in ring)


@pytest.mark.xfail(strict=True, reason="the buffer resistors RBA and RBB reach no injector gate")
def test_resistors_turn_their_injector_gate_end_to_the_centre(assembled):
    _, _, plan, _ = assembled
    gates = {item.instance.nets["gate"] for item in plan.all() if item.instance.group == floorplan.INJECTOR_GROUP}
    for item in plan.resistors:
        ends = dict(zip(draw.resistor_nets(item), floorplan.resistor_ends(item)))
        [gate] = [net for net in ends if net in gates]
        [bias] = [net for net in ends if net != gate]
        assert abs(ends[gate].x) < abs(ends[bias].x)


def test_pack_gives_the_first_nets_a_level_each_and_fills_around_them():
    spans = {"A": (0, 5000), "B": (1000, 3000), "X": (6000, 9000), "Y": (0, 400)}
    levels = route.pack(spans, ("B", "A"))
    assert levels["B"] == 0 and levels["A"] == 1
    assert levels["X"] == 0
    assert levels["Y"] == 0
    assert route.flipped(levels) == {"B": 1, "A": 0, "X": 1, "Y": 1}


def test_ring_order_refuses_an_even_ring():
    parts = [netlist.Instance(f"M{net}", f"M{net}", NFET, "cell", {}, "ring", net) for net in ("A1", "A2", "B1", "B2")]
    with pytest.raises(LayoutError, match="odd"):
        floorplan.ring_order(parts)


def test_device_in_an_unknown_group_is_refused():
    data = listing()
    [device] = [device for device in data["devices"] if device["name"] == "MDCA"]
    device["group"] = "mixer"
    with pytest.raises(LayoutError, match="MDCA.*'mixer'.*no place"):
        floorplan.place(netlist.instances(circuit_of(data)), {})


def test_return_leg_outside_a_ring_half_is_refused():
    data = listing()
    [device] = [device for device in data["devices"] if device["name"] == "MDCB"]
    device["role"] = "C"
    with pytest.raises(LayoutError, match="return MDCB.*'C'"):
        floorplan.place(netlist.instances(circuit_of(data)), {})


def test_multiplied_transistor_is_drawn_as_fingers_of_its_width():
    device = Device("MLEG", PFET, {"d": "X", "g": "Y", "s": "VDDC", "b": "VDDC"},
                    {"w": 2.0, "l": 0.5, "m": 8}, "dac")
    [part] = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert part.params == {"w": 2.0, "l": 0.5, "nf": 8}

    device = dataclasses.replace(device, params={"w": 12.0, "l": 0.5, "m": 2})
    [part] = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert part.params == {"w": 6.0, "l": 0.5, "nf": 4}

    device = dataclasses.replace(device, params={"w": 12.0, "l": 0.5, "m": 1.5})
    with pytest.raises(LayoutError, match="MLEG.*m = 1.5"):
        netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))


@pytest.mark.parametrize("left, right", [("MIN5", "MIN6"), ("MIP7", "MIP8"), ("C5", "C6"), ("C7", "C8"),
                                         ("R5", "R6"), ("R7", "R8"), ("CBA", "CBB"), ("RBA", "RBB")])
@pytest.mark.parametrize("which", ["assembled", "assembled_larger"])
def test_pairs_of_the_two_halves_are_mirror_images(request, which, left, right):
    _, _, plan, _ = request.getfixturevalue(which)
    ones = sorted(by_device(plan, left), key=lambda item: abs(item.x))
    others = sorted(by_device(plan, right), key=lambda item: abs(item.x))
    assert len(ones) == len(others) > 0
    for one, other in zip(ones, others):
        assert one.x == -other.x < 0
        assert one.y == other.y
        assert not one.mirror and other.mirror


def test_return_legs_sit_next_to_their_injectors(assembled):
    _, _, plan, _ = assembled
    for name, items in (("MDCA", plan.pfets), ("MDCB", plan.nfets)):
        [leg] = by_device(plan, name)
        half = [item for item in items if item.x * leg.x > 0]
        ordered = sorted(half, key=lambda item: abs(item.x))
        assert ordered[0].instance.group == floorplan.INJECTOR_GROUP
        assert ordered[1] is leg
        assert {item.instance.role[:1] for item in half if item.instance.group == "ring"} == {leg.instance.role}


@pytest.mark.parametrize("which", ["assembled", "assembled_larger"])
def test_buffer_capacitor_and_resistor_sit_above_their_buffer(request, which):
    _, _, plan, _ = request.getfixturevalue(which)
    pfet_top = max(item.box(item.cell.bbox).top for item in plan.pfets)
    for role in ("A", "B"):
        fets = [item for item in plan.nfets + plan.pfets
                if item.instance.group == floorplan.BUFFER_GROUP and item.instance.role == role]
        [cap] = [item for item in plan.caps if item.instance.role == role]
        [resistor] = [item for item in plan.resistors if item.instance.role == role]
        for item in (cap, resistor):
            assert all(item.x * fet.x > 0 for fet in fets)
            assert item.box(item.cell.bbox).bottom > pfet_top

        [first] = [item for item in plan.pfets if item.instance.device == f"MBF{role}P"]
        outline = cap.box(cap.cell.bbox)
        assert outline.left - rules.CAP_GAP <= first.gate_column() <= outline.right + rules.CAP_GAP


def test_buffer_input_comes_down_through_the_resistor_end(assembled):
    _, _, plan, routing = assembled
    joined = floorplan.joined_plates(plan)
    for role in ("A", "B"):
        [cap] = [item for item in plan.caps if item.instance.role == role]
        [resistor] = [item for item in plan.resistors if item.instance.role == role]
        point = joined[cap.instance.name]
        ends = dict(zip(draw.resistor_nets(resistor), floorplan.resistor_ends(resistor)))
        assert point == ends[cap.instance.nets["top"]]
        plate = cap.box(cap.cell.top)
        assert plate.left < point.x < plate.right
    assert {net for net, _ in routing.flexible}.isdisjoint({"XA", "XB"})


@pytest.mark.parametrize("which", ["assembled", "assembled_larger"])
def test_resistors_turn_their_capacitor_end_to_the_centre(request, which):
    _, _, plan, _ = request.getfixturevalue(which)
    tops = {item.instance.nets["top"] for item in plan.caps}
    for item in plan.resistors:
        ends = dict(zip(draw.resistor_nets(item), floorplan.resistor_ends(item)))
        [inner] = [net for net in ends if net in tops]
        [outer] = [net for net in ends if net != inner]
        assert abs(ends[inner].x) < abs(ends[outer].x)


def test_larger_sizes_keep_their_columns_apart_and_stay_inside_the_core_area(assembled_larger):
    _, drawing, _, routing = assembled_larger
    for one, other in itertools.combinations(routing.verticals, 2):
        assert abs(one - other) >= rules.BRIDGE_PITCH
    assert ring_outline(drawing).area() / 1e6 <= core_area_limit()


@pytest.mark.parametrize("which", ["assembled", "assembled_sized"])
def test_fingers_of_a_net_are_joined_and_nets_stay_apart(request, which):
    _, drawing, plan, _ = request.getfixturevalue(which)
    extractor, metal1 = wiring(drawing, plan)
    found = {}
    for item in plan.nfets + plan.pfets:
        terminals = [(item.strip_net(index), strip) for index, strip in enumerate(item.cell.strips)]
        terminals += [(item.instance.nets["gate"], gate) for gate in item.cell.gates]
        for net, box in terminals:
            probe = extractor.probe_net(metal1, item.box(box).center())
            assert probe is not None
            found.setdefault(net, set()).add(probe.cluster_id)
    assert all(len(clusters) == 1 for clusters in found.values())
    assert len(set.union(*found.values())) == len(found)


def test_sized_transistors_are_one_instance_of_m_fingers(assembled_sized):
    circuit_, _, plan, _ = assembled_sized
    for device in circuit_.devices:
        if not device.is_fet:
            continue
        [item] = by_device(plan, device.name)
        assert item.instance.params == {"w": device.params["w"], "l": device.params["l"], "nf": device.params["m"]}
        assert len(item.cell.strips) == device.params["m"] + 1


def test_sized_outline_stays_inside_the_core_area(assembled_sized):
    _, drawing, _, _ = assembled_sized
    assert ring_outline(drawing).area() / 1e6 <= core_area_limit()


@pytest.fixture(scope="module")
def built_sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    (folder / "devices.json").write_text(json.dumps(listing(sized(first_cut()))))
    return folder, build(folder)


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
