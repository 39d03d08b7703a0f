import itertools
import json
from dataclasses import asdict
from pathlib import Path

import klayout.db as db
import pytest

from cedil import circuit, sizes, spec
from cedil.layout import build, cells, draw, floorplan, netlist, route, rules
from cedil.circuit import MIM, NFET, PFET, Device
from cedil.layout.netlist import LayoutError

ROOT = Path(__file__).resolve().parents[1]


def listing() -> dict:
    parts = circuit.devices(sizes.first_cut(spec.load(ROOT / "specs/wake-rx-400.yaml")))
    return {"cell": "doubler", "ports": list(circuit.PORTS), "devices": [asdict(part) for part in parts]}


def fake_cells(parts) -> dict:
    """Cells shaped like the generators' output, so placement and routing run without Magic."""
    found = {}
    for part in parts:
        if part.model in (NFET, PFET):
            half = int(part.params["l"] * 500) + 290
            height = int(part.params["w"] * 1000)
            diff = db.Box(-half, 0, half, height)
            left = db.Box(-half + 30, -20, -half + 260, height + 20)
            right = db.Box(half - 260, -20, half - 30, height + 20)
            if part.model == NFET:
                gate = db.Box(-145, height + 160, 145, height + 390)
            else:
                gate = db.Box(-145, -390, 145, -160)
            implant = rules.NSDM if part.model == NFET else rules.PSDM
            layers = {implant: diff.enlarged(125, 125), rules.LVTN: diff}
            found[part.cell] = cells.MosCell(part.cell, diff, left, right, gate, diff.enlarged(200, 600), layers)
        elif part.model == MIM:
            plate = db.Box(-5930, -5200, 5930, 5200)
            found[part.cell] = cells.CapCell(part.cell, db.Box(-5535, -4805, 4075, 4805),
                                             db.Box(5430, -5140, 5910, 5140), plate, plate)
        else:
            ends = [db.Box(-125, -12050, 125, -9945), db.Box(-125, 9945, 125, 12050)]
            found[part.cell] = cells.ResistorCell(part.cell, ends, db.Box(-635, -12280, 635, 12280))
    return found


@pytest.fixture(scope="module")
def assembled():
    data = listing()
    circuit_ = netlist.Circuit(data["cell"], data["ports"],
                               [Device(d["name"], d["model"], d["pins"], d["params"], d["group"], d["role"])
                                for d in data["devices"]])
    parts = netlist.instances(circuit_)
    drawing, plan, routing = draw.assemble(parts, fake_cells(parts), circuit_.ports)
    return circuit_, drawing, plan, routing


def by_device(plan, name):
    return [item for item in plan.all() if item.instance.device == name]


def test_unknown_model_is_refused_by_name(tmp_path):
    data = listing()
    data["devices"][0]["model"] = "nokit_fet"
    (tmp_path / "devices.json").write_text(json.dumps(data))
    with pytest.raises(LayoutError, match=f"{data['devices'][0]['name']}.*nokit_fet"):
        build(tmp_path)


def test_wide_devices_split_into_equal_parallel_instances():
    device = Device("MWIDE", PFET, {"d": "X", "g": "Y", "s": "VDDC", "b": "VDDC"},
                            {"w": 24.0, "l": 0.5}, "dac")
    parts = netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))
    assert len(parts) == 3
    assert {part.params["w"] for part in parts} == {8.0}
    assert {part.params["l"] for part in parts} == {0.5}


def test_length_off_the_generator_grid_is_refused():
    device = Device("MODD", NFET, {"d": "X", "g": "Y", "s": "VSS", "b": "VSS"},
                            {"w": 1.0, "l": 0.225}, "trim")
    with pytest.raises(LayoutError, match="MODD"):
        netlist.instances(netlist.Circuit("doubler", ["X", "Y"], [device]))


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
