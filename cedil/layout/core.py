"""The doubler's core in inverter columns, with its capacitors and resistors above and below.

Ring A and its latch inverters form the upper half and ring B the lower half, drawn by the
same code and mirrored in y about the substrate tap strip between the two nfet rows. Each
half has an nfet row next to that strip, a gap, and a pfet row in an n-well. A column's
pfet stands above its nfet, their gates join in a met1 slab across the gap and their drains
on one met2 vertical, and every gate that comes from elsewhere reaches its slab on a met3
lane of the gap. Stage 1 stands on the block's centre line between the two injectors of its
half, stage 3 to its left next to the buffer and stage 2 to its right, so that the ring's
connections go from column to column and only stage 2's output crosses stage 1.
"""

from dataclasses import dataclass, field

import klayout.db as db

from cedil.layout import draw, floorplan, route, rules
from cedil.layout.netlist import GROUND, MIM, NFET, PFET, SUPPLY, Instance, LayoutError, dummy

OUTPUT_SUPPLY = "VDDO"
RING_SUPPLY = "VR"

# Gap of a half, from its nfet row outwards
LANE_PITCH = 800
ZONE_MARGIN = 550
SLOT_MARGIN = 350
DRAIN_VERTICAL_OFFSET = 300
# The latch gates are reached from the other half on met3 verticals right of the latch column.
CROSS_OFFSETS = (500, 1300)
CROSS_RESERVE = 1900
RAIL_OFFSET = 500
RAIL_PITCH = 600
DAC_GAP = 1000
NTAP_OFFSET = 700
TAP_WIDTH = 500
# The n-tap ring's inner side, narrower than its other sides, crosses the gap just outside
# the pfet landing zone. Every gate slab jumps it on met2, from a via at the zone to one
# beyond the ring, with this much met1 spacing on either side of the ring.
INNER_SIDE = 340
JUMPER_SPACE = 140
NFET_TO_TAP = 600
MET4_PITCH = 800

# Area above a half: resistor rows, a channel of met3 tracks, then the capacitors
AREA_GAP = 1500
AREA_CHANNEL_MARGIN = 700
AREA_TRACK_PITCH = 800
# The kit keeps other met3 1.34 um from a MIM capacitor.
CAP_CLEARANCE = 1600
SPINE_PITCH = 900
EDGE_MARGIN = 1500


@dataclass
class Item:
    instance: Instance
    cell: object
    x: int = 0
    y: int = 0
    mirror: bool = False   # about the vertical axis, for the right-hand one of a pair
    flip: bool = False     # about the horizontal axis, for the lower half
    rotation: int = 0

    def trans(self) -> db.Trans:
        turned = db.Trans(self.rotation, False, 0, 0)
        if self.mirror:
            turned = db.Trans.M90 * turned
        if self.flip:
            turned = db.Trans.M0 * turned
        return db.Trans(self.x, self.y) * turned

    def box(self, local: db.Box) -> db.Box:
        return local.transformed(self.trans())

    def strip_net(self, index: int) -> str:
        return self.instance.nets["left" if index % 2 == 0 else "right"]


@dataclass
class Half:
    """Positions of a half in its own frame, where the nfet row is nearest y = 0."""

    nfets: list = field(default_factory=list)
    pfets: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    nfet_gate: int = 0
    pfet_gate: int = 0
    n_zone: int = 0
    p_zone: int = 0
    lanes: dict = field(default_factory=dict)   # net: y
    n_bar: int = 0
    p_bar: int = 0
    rail: int = 0
    supply_rail: int = 0
    dac: list = field(default_factory=list)
    dac_gate: int = 0
    dac_bar: int = 0
    dac_lanes: dict = field(default_factory=dict)
    ntap: tuple = ()
    ring: tuple = ()
    jumpers: tuple = ()
    nwell: tuple = ()
    top: int = 0
    channel: dict = field(default_factory=dict)  # net: y of its track above the half


def roles(instances: list) -> dict:
    """The core's instances by half and part."""
    found = {"A": {}, "B": {}}
    for part in instances:
        if part.group == "ring":
            half, stage = part.role[0], int(part.role[1:])
            found[half][("ring", stage, part.model)] = part
        elif part.group == "latch":
            half = part.nets["right"][0]
            found[half][("latch", int(part.role), part.model)] = part
        elif part.group == "injector":
            half = "A" if part.model == NFET else "B"
            found[half][("injector", part.role, part.model)] = part
        elif part.group == "return":
            if part.role not in found:
                raise LayoutError(f"core: return leg {part.device} has role {part.role!r}, not a ring half A or B")
            found[part.role][("return", part.model)] = part
        elif part.group == "dac":
            index = int(part.name.rsplit(".", 1)[1])
            half = "A" if index < 2 else "B"
            legs = found[half].setdefault("dac", {"left": [], "right": []})
            legs["left" if index % 2 == 0 else "right"].append(part)
        elif part.group == "buffer":
            if part.model in (NFET, PFET):
                first = part.nets["gate"].startswith("X")
                found[part.role][("buffer", "first" if first else "second", part.model)] = part
            else:
                found[part.role][("buffer", part.model if part.model == MIM else "resistor")] = part
    gates = {part.nets.get("top") or part.nets.get("m") for part in instances if part.group in ("coupling", "bias")}
    for half in "AB":
        for key, injector in found[half].items():
            if key[0] == "injector" and injector.nets["gate"] not in gates:
                raise LayoutError(f"core: injector {injector.device} has no capacitor or resistor on its gate "
                                  f"{injector.nets['gate']}")
    for part in instances:
        if part.group in ("coupling", "bias"):
            gate = part.nets.get("top") or part.nets.get("m")
            reached = [(half, key[1]) for half in "AB" for key, injector in list(found[half].items())
                       if key[0] == "injector" and injector.nets["gate"] == gate]
            if len(reached) != 1:
                raise LayoutError(f"core: {part.device} reaches {len(reached)} injector gates, expected one")
            half, side = reached[0]
            found[half][(part.group, side)] = part
    for half in "AB":
        for key, injector in list(found[half].items()):
            if key[0] == "injector":
                for group in ("coupling", "bias"):
                    if (group, key[1]) not in found[half]:
                        raise LayoutError(f"core: injector {injector.device} has no {group} device on its gate "
                                          f"{injector.nets['gate']}")
        for stage in (1, 2, 3):
            for kind in ("ring", "latch"):
                for model in (NFET, PFET):
                    if (kind, stage, model) not in found[half]:
                        raise LayoutError(f"core: ring {half} has no {kind} {model} at stage {stage}")
    return found


def slots(parts: dict, cells: dict) -> list:
    """The columns of a half from left to right, each (name, pfet part, nfet part)."""
    def pair(*key):
        return parts.get((*key, PFET)), parts.get((*key, NFET))

    left_p, left_n = parts.get(("return", PFET)), parts.get(("injector", "left", NFET))
    right_p, right_n = None, parts.get(("injector", "right", NFET))
    if parts.get(("injector", "left", PFET)):
        left_p, left_n = parts[("injector", "left", PFET)], parts.get(("return", NFET))
        right_p, right_n = parts.get(("injector", "right", PFET)), None
    return [
        ("second", *pair("buffer", "second")),
        ("first", *pair("buffer", "first")),
        ("ring3", *pair("ring", 3)), ("latch3", *pair("latch", 3)),
        ("left", left_p, left_n),
        ("ring1", *pair("ring", 1)), ("latch1", *pair("latch", 1)),
        ("right", right_p, right_n),
        ("ring2", *pair("ring", 2)), ("latch2", *pair("latch", 2)),
    ]


def half_width(cell) -> int:
    return max(-cell.diff.left, cell.diff.right)


def slot_reserve(name: str, parts: list, cells: dict) -> tuple:
    widths = [half_width(cells[part.cell]) for part in parts if part is not None] or [0]
    reach = max(widths) + SLOT_MARGIN
    if name.startswith("ring"):
        return reach, reach + DRAIN_VERTICAL_OFFSET
    if name.startswith("latch"):
        return reach + DRAIN_VERTICAL_OFFSET, max(reach, CROSS_RESERVE)
    if name in ("first", "second"):
        return reach + DRAIN_VERTICAL_OFFSET, reach
    # an injector column lands two gates from outward, a met4 pitch apart
    reach = max(reach, MET4_PITCH + SLOT_MARGIN)
    return reach, reach


def column_positions(halves: dict, cells: dict) -> dict:
    """x of every column, shared by both halves, with stage 1 centred on x = 0 and the
    injector columns at the same distance either side."""
    names = [name for name, _, _ in slots(halves["A"], cells)]
    reserve = {}
    for index, name in enumerate(names):
        parts = [part for half in "AB" for part in slots(halves[half], cells)[index][1:]]
        reserve[name] = slot_reserve(name, parts, cells)

    # The devices of the injector columns stand against stage 1 on either side, at the same
    # distance from the centre line, and each of those columns is as wide as its own devices.
    x = {"ring1": 0}
    x["latch1"] = reserve["ring1"][1] + reserve["latch1"][0]
    middle = x["latch1"] // 2
    x = {name: value - middle for name, value in x.items()}
    inner = max(x["latch1"] + reserve["latch1"][1], -(x["ring1"] - reserve["ring1"][0]))
    x["right"], x["left"] = inner, -inner
    x["ring2"] = inner + 2 * reserve["right"][1] + reserve["ring2"][0]
    x["latch2"] = x["ring2"] + reserve["ring2"][1] + reserve["latch2"][0]
    x["latch3"] = -inner - 2 * reserve["left"][0] - reserve["latch3"][1]
    x["ring3"] = x["latch3"] - reserve["latch3"][0] - reserve["ring3"][1]
    x["first"] = x["ring3"] - reserve["ring3"][0] - reserve["first"][1]
    x["second"] = x["first"] - reserve["first"][0] - reserve["second"][1]
    x = {name: rules.on_grid(value) for name, value in x.items()}
    left = x["second"] - reserve["second"][0]
    right = x["latch2"] + reserve["latch2"][1]
    spans = {"left": (-inner - 2 * reserve["left"][0], -inner), "right": (inner, inner + 2 * reserve["right"][1])}
    return x, left, right, spans


@dataclass
class Column:
    name: str
    x: int
    pfet: Item | None
    nfet: Item | None


class Pen:
    """Via stacks at one point."""

    def __init__(self, drawing):
        self.drawing = drawing

    def land(self, x: int, y: int) -> None:
        """met3 down to met1 at one point."""
        self.drawing.centred(rules.MET3, x, y, rules.STACK_PAD_HIGH, rules.STACK_PAD_HIGH)
        self.drawing.centred(rules.VIA2, x, y, rules.VIA2_SIZE, rules.VIA2_SIZE)
        self.drawing.centred(rules.MET2, x, y, rules.STACK_PAD_LOW, rules.STACK_PAD_LOW)
        self.drawing.centred(rules.VIA1, x, y, rules.VIA1_SIZE, rules.VIA1_SIZE)
        self.drawing.centred(rules.MET1, x, y, rules.STACK_PAD_LOW, rules.STACK_PAD_LOW)

    def rise(self, x: int, y: int) -> None:
        """met2 up to met3 at one point of a met2 shape."""
        self.drawing.centred(rules.VIA2, x, y, rules.VIA2_SIZE, rules.VIA2_SIZE)
        self.drawing.centred(rules.MET2, x, y, *rules.VIA2_PAD)
        self.drawing.centred(rules.MET3, x, y, rules.STACK_PAD_HIGH, rules.STACK_PAD_HIGH)

    def up_to_met4(self, x: int, y: int) -> None:
        self.rise(x, y)
        self.to_spine(x, y)

    def land_from_above(self, x: int, y: int) -> None:
        self.land(x, y)
        self.to_spine(x, y)

    def to_spine(self, x: int, y: int) -> None:
        """met3 up to met4 at one point."""
        self.drawing.centred(rules.MET3, x, y, rules.STACK_PAD_HIGH, rules.STACK_PAD_HIGH)
        self.drawing.centred(rules.VIA3, x, y, rules.VIA3_SIZE, rules.VIA3_SIZE)
        self.drawing.centred(rules.MET4, x, y, rules.STACK_PAD_HIGH, rules.STACK_PAD_HIGH)


class HalfDrawer(Pen):
    """Draws one half and its area in the half's frame, outward being +y."""

    def __init__(self, drawing, parts: dict, cells: dict, x: dict, extent: tuple, lanes: list,
                 cross_offset: int):
        super().__init__(drawing)
        self.cross_offset = cross_offset
        self.parts = parts
        self.cells = cells
        self.x = x
        self.extent = extent
        self.lane_nets = lanes
        self.half = Half()
        self.columns = []

    # placement
    def place(self) -> None:
        half = self.half
        for name, pfet, nfet in slots(self.parts, self.cells):
            items = []
            for part in (pfet, nfet):
                if part is None:
                    items.append(None)
                    continue
                item = Item(part, self.cells[part.cell], x=self.x[name], mirror=name == "right")
                if name in ("left", "right"):
                    reach = self.x["right"] + half_width(item.cell) + SLOT_MARGIN
                    item.x = rules.on_grid(-reach if name == "left" else reach)
                items.append(item)
            self.columns.append(Column(name, self.x[name], *items))

        nfets = [column.nfet for column in self.columns if column.nfet]
        pfets = [column.pfet for column in self.columns if column.pfet]
        low, high = self.extent
        for model, items in ((NFET, nfets), (PFET, pfets)):
            ordered = sorted(items, key=lambda item: item.x)
            for end, sign in ((ordered[0], -1), (ordered[-1], 1)):
                part = dummy(model, end.instance.params, f"DUMMY_{model[0].upper()}{'L' if sign < 0 else 'R'}")
                cell = self.cells[part.cell]
                edge = low if sign < 0 else high
                items.append(Item(part, cell, x=rules.on_grid(edge + sign * (half_width(cell) + SLOT_MARGIN))))
        half.nfets, half.pfets = nfets, pfets

        half.nfet_gate = TAP_WIDTH // 2 + NFET_TO_TAP + max(item.cell.gate.bottom - item.cell.diff.bottom
                                                              for item in nfets)
        for item in nfets:
            item.y = half.nfet_gate - item.cell.gate.bottom
        half.n_bar = half.nfet_gate - max(item.cell.gate.bottom - min(s.top for s in item.cell.strips)
                                          for item in nfets) - rules.STRIP_VIA_INSET
        gate_top = half.nfet_gate + max(item.cell.gate.height() for item in nfets)
        half.n_zone = gate_top + ZONE_MARGIN
        for net, level in self.lane_nets.items():
            half.lanes[net] = half.n_zone + (level + 1) * LANE_PITCH
        y = max(half.lanes.values())
        half.p_zone = y + LANE_PITCH
        pad = rules.VIA1_PAD[1] // 2
        ring_bottom = half.p_zone + rules.STACK_PAD_LOW // 2 + JUMPER_SPACE
        jumper_top = ring_bottom + INNER_SIDE + JUMPER_SPACE + pad
        half.jumpers = (half.p_zone, jumper_top)
        half.pfet_gate = jumper_top + pad + max(item.cell.gate.height() for item in pfets)
        for item in pfets:
            item.y = half.pfet_gate - item.cell.gate.top
        half.p_bar = half.pfet_gate + max(max(s.bottom for s in item.cell.strips) - item.cell.gate.top
                                          for item in pfets) + rules.STRIP_VIA_INSET
        strip_top = max(item.y + max(s.top for s in item.cell.strips) for item in pfets)
        half.supply_rail = strip_top + RAIL_OFFSET
        half.rail = half.supply_rail + RAIL_PITCH

        # The DAC row faces the ring supply rail, its gates reached on lanes from the spines.
        legs = self.parts["dac"]
        gates = []
        for part in legs["left"] + legs["right"]:
            if part.nets["gate"] not in gates:
                gates.append(part.nets["gate"])
        for index, net in enumerate(gates):
            half.dac_lanes[net] = half.rail + (index + 1) * LANE_PITCH
        half.dac_gate = max(half.dac_lanes.values()) + ZONE_MARGIN
        dac = []
        for side, sign in (("left", -1), ("right", 1)):
            cursor = DAC_GAP // 2
            for part in legs[side]:
                cell = self.cells[part.cell]
                reach = half_width(cell) + SLOT_MARGIN
                dac.append(Item(part, cell, x=rules.on_grid(sign * (cursor + reach)), mirror=sign > 0))
                cursor += 2 * reach
            end = dac[-1]
            part = dummy(PFET, end.instance.params, f"DUMMY_D{side[0].upper()}")
            cell = self.cells[part.cell]
            dac.append(Item(part, cell, x=rules.on_grid(sign * (cursor + half_width(cell) + SLOT_MARGIN))))
        for item in dac:
            item.y = half.dac_gate - item.cell.gate.bottom
        half.dac = dac
        half.dac_bar = max(item.y + min(s.bottom for s in item.cell.strips) for item in dac) + rules.STRIP_VIA_INSET
        strip_top = max(item.y + max(s.top for s in item.cell.strips) for item in dac)

        # n-tap ring round the pfet and DAC rows, its outer side the strip beyond the DAC
        tap_bottom = strip_top + NTAP_OFFSET
        rows = pfets + dac
        left = min(item.box(item.cell.bbox).left for item in rows) - rules.NTAP_INSIDE - rules.RING_WIDTH
        right = max(item.box(item.cell.bbox).right for item in rows) + rules.NTAP_INSIDE + rules.RING_WIDTH
        half.ntap = (left, tap_bottom, right, tap_bottom + TAP_WIDTH)
        half.ring = (left, ring_bottom, right, tap_bottom + TAP_WIDTH)
        grow = rules.NWELL_OVER_TAP
        half.nwell = (left - grow, ring_bottom - grow, right + grow, tap_bottom + TAP_WIDTH + grow)
        half.top = half.nwell[3]

    # drawing
    def draw(self) -> None:
        drawing, half = self.drawing, self.half
        for item in half.nfets + half.pfets + half.dac:
            drawing.instances.append((item.cell.name, *draw.trans_tuple(item)))
        self.draw_rails()
        self.draw_drains()
        self.draw_gates()
        self.draw_dac_gates()
        for items, implant in ((half.nfets, rules.NSDM), (half.pfets, rules.PSDM), (half.dac, rules.PSDM)):
            for layer in (implant, rules.LVTN):
                outline = db.Box()
                for item in items:
                    outline += item.box(item.cell.layers[layer])
                drawing.box(layer, outline.left, outline.bottom, outline.right, outline.top)
        drawing.box(rules.NWELL, *half.nwell)
        drawing.ring(*half.ring, rules.NSDM, INNER_SIDE)
        drawing.labels.append((rules.MET1_LABEL, SUPPLY, 0, half.ntap[1] + TAP_WIDTH // 2))

    def draw_rails(self) -> None:
        """Sources to the tap strip, the ring supply, the output supply or the n-tap."""
        drawing, half = self.drawing, self.half
        rails = {}
        for item in half.nfets:
            for index, box in enumerate(item.box(s) for s in item.cell.strips):
                if item.strip_net(index) == GROUND:
                    drawing.box(rules.MET1, box.left, 0, box.right, box.bottom + rules.STRAP_OVERLAP)
            if item.instance.dummy:
                self.dummy_gate(item, upward=True)
        for item in half.pfets:
            for index, box in enumerate(item.box(s) for s in item.cell.strips):
                net = item.strip_net(index)
                y = half.supply_rail if net == SUPPLY else half.rail
                if net in (SUPPLY, RING_SUPPLY, OUTPUT_SUPPLY):
                    drawing.box(rules.MET1, box.left, box.top - rules.STRAP_OVERLAP, box.right,
                                y + rules.VIA1_PAD[1] // 2)
                    drawing.via1(box.center().x, y)
                    rails.setdefault(net, []).append(box.center().x)
            if item.instance.dummy:
                self.dummy_gate(item, upward=False)
        for item in half.dac:
            for index, box in enumerate(item.box(s) for s in item.cell.strips):
                if item.strip_net(index) == SUPPLY:
                    drawing.box(rules.MET1, box.left, box.top - rules.STRAP_OVERLAP, box.right,
                                half.ntap[1] + TAP_WIDTH // 2)
            if item.instance.dummy:
                self.dummy_gate(item, upward=False)
        self.rails = {}
        for net, xs in rails.items():
            self.rails[net] = (min(xs), max(xs))
            self.rail_box(net, min(xs), max(xs))

    def rail_box(self, net, left, right) -> None:
        half = rules.VIA1_PAD[1] // 2
        y = self.half.supply_rail if net == SUPPLY else self.half.rail
        self.drawing.box(rules.MET2, left - rules.VIA1_PAD[0] // 2, y - half, right + rules.VIA1_PAD[0] // 2, y + half)

    def dummy_gate(self, item: Item, upward: bool) -> None:
        strips = [item.box(s) for s in item.cell.strips]
        gate = item.box(item.cell.gate)
        left, right = strips[0].left, strips[-1].right
        if upward:
            self.drawing.box(rules.MET1, left, strips[0].top - rules.DUMMY_STRAP, right, gate.top)
        else:
            self.drawing.box(rules.MET1, left, gate.bottom, right, strips[0].bottom + rules.DUMMY_STRAP)

    def drain_strips(self, items: list) -> dict:
        found = {}
        for item in items:
            if item.instance.dummy:
                continue
            for index, box in enumerate(item.box(s) for s in item.cell.strips):
                net = item.strip_net(index)
                if net not in (GROUND, SUPPLY, RING_SUPPLY, OUTPUT_SUPPLY):
                    found.setdefault(net, []).append(box.center().x)
        return found

    def draw_drains(self) -> None:
        """A met2 bar over the drains of each net in each row, and a vertical joining the two."""
        drawing, half = self.drawing, self.half
        self.n_drains = self.drain_strips(half.nfets)
        self.p_drains = self.drain_strips(half.pfets)
        self.verticals = {}
        for column in self.columns:
            if not (column.pfet and column.nfet) or column.name in ("left", "right"):
                continue
            net = column.pfet.instance.nets["right"]
            if net in self.verticals or net != column.nfet.instance.nets["right"]:
                continue
            width = max(half_width(item.cell) for item in (column.pfet, column.nfet))
            side = 1 if column.name.startswith("ring") else -1
            self.verticals[net] = rules.on_grid(column.x + side * (width + DRAIN_VERTICAL_OFFSET))
        self.n_bars, self.p_bars = {}, {}
        for row, drains, y, bars in ((half.nfets, self.n_drains, half.n_bar, self.n_bars),
                                     (half.pfets, self.p_drains, half.p_bar, self.p_bars)):
            for net, xs in drains.items():
                for x in xs:
                    drawing.via1(x, y)
                reach = xs + ([self.verticals[net]] if net in self.verticals else [])
                reach += self.extra_reach(net, row is half.nfets)
                bars[net] = (min(reach), max(reach))
                pad = rules.VIA1_PAD[1] // 2
                drawing.box(rules.MET2, min(reach) - rules.VIA1_PAD[0] // 2, y - pad,
                            max(reach) + rules.VIA1_PAD[0] // 2, y + pad)
        for net, x in self.verticals.items():
            drawing.box(rules.MET2, x - rules.COLUMN_WIDTH // 2, half.n_bar, x + rules.COLUMN_WIDTH // 2, half.p_bar)
        self.check_bars()

        # DAC drains on one bar, brought down to the ring supply rail between the legs
        legs = sorted((item for item in half.dac if not item.instance.dummy), key=lambda item: item.x)
        xs = []
        for item in legs:
            for index, box in enumerate(item.box(s) for s in item.cell.strips):
                if item.strip_net(index) == RING_SUPPLY:
                    drawing.via1(box.center().x, half.dac_bar)
                    xs.append(box.center().x)
        pad = rules.VIA1_PAD[1] // 2
        drawing.box(rules.MET2, min(xs) - rules.VIA1_PAD[0] // 2, half.dac_bar - pad,
                    max(xs) + rules.VIA1_PAD[0] // 2, half.dac_bar + pad)
        low, high = self.rails[RING_SUPPLY]
        self.dac_drops = []
        for one, other in zip(legs, legs[1:]):
            x = rules.on_grid((one.box(one.cell.diff).right + other.box(other.cell.diff).left) // 2)
            if low + rules.VIA1_PAD[0] <= x <= high - rules.VIA1_PAD[0]:
                drawing.box(rules.MET2, x - rules.COLUMN_WIDTH // 2, half.rail, x + rules.COLUMN_WIDTH // 2, half.dac_bar)
                self.dac_drops.append(x)
        if not self.dac_drops:
            raise LayoutError("core: no gap between the DAC legs lies over the ring supply rail")

    def extra_reach(self, net: str, nfet_row: bool) -> list:
        """x beyond the drains that a bar must reach for a via2 that leaves the half."""
        reach = []
        if nfet_row:
            for stage in (1, 2, 3):
                latch = self.column(f"latch{stage}")
                if latch.nfet and latch.nfet.instance.nets["right"] == net:
                    reach.append(latch.x + self.cross_offset)
        return reach

    def check_bars(self) -> None:
        for bars in (self.n_bars, self.p_bars):
            spans = sorted(bars.values())
            for (_, end), (start, _) in zip(spans, spans[1:]):
                if start - end < rules.VIA1_PAD[0] + 140:
                    raise LayoutError(f"core: two drain bars of a row overlap near x = {start / 1000} um")

    def column(self, name: str) -> Column:
        return next(column for column in self.columns if column.name == name)

    def draw_gates(self) -> None:
        """Slabs across the gap for columns, and stubs for lone devices up to where they are reached."""
        half = self.half
        self.slabs = {}
        for column in self.columns:
            for item in (column.pfet, column.nfet):
                if item is not None:
                    draw.join_contacts(self.drawing, item)
            if column.pfet and column.nfet and column.pfet.instance.nets["gate"] == column.nfet.instance.nets["gate"]:
                bars = [column.pfet.box(column.pfet.cell.gate), column.nfet.box(column.nfet.cell.gate)]
                left, right = min(bar.left for bar in bars), max(bar.right for bar in bars)
                if column.name.startswith("latch"):
                    landing = sum(CROSS_OFFSETS) - self.cross_offset
                    right = max(right, column.x + landing + rules.STACK_PAD_LOW // 2)
                self.slab(column, left, half.nfet_gate + rules.GATE_JOG_LOW, right,
                          half.pfet_gate - rules.GATE_JOG_LOW)
            else:
                for item, upward in ((column.nfet, True), (column.pfet, False)):
                    if item is None:
                        continue
                    # a lone device's stub spans its column, so that both gates there have room
                    bar = item.box(item.cell.gate)
                    if column.name in self.spans:
                        low, high = self.spans[column.name]
                        bar = db.Box(min(bar.left, low + SLOT_MARGIN), bar.bottom, max(bar.right, high - SLOT_MARGIN),
                                     bar.top)
                    reach = self.stub_reach(item)
                    if upward:
                        self.slab(column, bar.left, half.nfet_gate + rules.GATE_JOG_LOW, bar.right, reach, item)
                    else:
                        self.slab(column, bar.left, reach, bar.right, half.pfet_gate - rules.GATE_JOG_LOW, item)

    def draw_dac_gates(self) -> None:
        """Each leg's gate contacts joined, and a met1 stub from them down to the leg's lane."""
        half = self.half
        self.dac_landings = {}
        for item in half.dac:
            if item.instance.dummy:
                continue
            draw.join_contacts(self.drawing, item)
            bar = item.box(item.cell.gate)
            net = item.instance.nets["gate"]
            y = half.dac_lanes[net]
            self.drawing.box(rules.MET1, bar.left, y - rules.STACK_PAD_LOW // 2, bar.right, bar.top - rules.GATE_JOG_LOW)
            x = rules.on_grid(bar.center().x)
            self.land(x, y)
            self.dac_landings.setdefault(net, []).append(x)

    def stub_reach(self, item: Item) -> int:
        zone = self.half.n_zone if item.instance.model == NFET else self.half.p_zone
        return zone + (1 if item.instance.model == NFET else -1) * rules.STACK_PAD_LOW // 2

    def slab(self, column, left, bottom, right, top, item=None) -> None:
        low, high = self.half.jumpers
        if not bottom < low < high < top:
            self.drawing.box(rules.MET1, left, bottom, right, top)
        else:
            # Beside the ring the slab is only its via pad. At its full width there it faced
            # the ring's met1 and cost each ring net about 0.4 fF more. The lower met2 pad is
            # as large as a landing's, so that it merges with one landed beside it.
            pad = rules.VIA1_PAD[1] // 2
            x = rules.on_grid((left + right) // 2)
            self.drawing.box(rules.MET1, left, bottom, right, low + rules.STACK_PAD_LOW // 2)
            self.drawing.box(rules.MET1, left, min(high + pad, top - 2 * rules.GATE_JOG_LOW), right, top)
            self.drawing.via1(x, low)
            self.drawing.via1(x, high)
            self.drawing.box(rules.MET2, x - rules.VIA1_PAD[0] // 2, low, x + rules.VIA1_PAD[0] // 2, high)
            self.drawing.centred(rules.MET2, x, low, rules.STACK_PAD_LOW, rules.STACK_PAD_LOW)
        net = (item or column.pfet or column.nfet).instance.nets["gate"]
        self.slabs.setdefault(net, []).append((left, bottom, right, top))

    # connections
    def lane(self, net: str, start: int, end: int, landing: int | None = None) -> None:
        """met3 along a lane from start to end, onto the slab at landing when it is given."""
        y = self.half.lanes[net]
        half = rules.TRACK_WIDTH // 2
        self.drawing.box(rules.MET3, min(start, end) - 250, y - half, max(start, end) + 250, y + half)
        if landing is not None:
            self.land(landing, y)

    def slab_point(self, net: str, near: int) -> int:
        """x on the slab of a net nearest to near, inside the slab by a pad's half."""
        slabs = self.slabs.get(net)
        if not slabs:
            raise LayoutError(f"core: net {net} has no gate slab to land on")
        left, _, right, _ = min(slabs, key=lambda box: abs((box[0] + box[2]) // 2 - near))
        margin = rules.STACK_PAD_LOW // 2
        return rules.on_grid(min(max(near, left + margin), right - margin))

    def ring_lanes(self, ring: str) -> None:
        for stage, target in ((1, 2), (2, 3), (3, 1)):
            net = f"{ring}{stage}"
            start = self.verticals[net]
            landing = self.slab_point(net, self.column(f"ring{target}").x)
            self.lane(net, start, landing, landing)
            self.rise(start, self.half.lanes[net])


def strip(drawing, box: tuple, implant: tuple, inset: int = 0) -> None:
    """A straight tap strip with contacts up to met1, none within inset of its ends."""
    left, bottom, right, top = box
    for layer in (rules.TAP, rules.LI, rules.MET1):
        drawing.box(layer, left, bottom, right, top)
    grow = rules.IMPLANT_OVERLAP
    drawing.box(implant, left - grow, bottom - grow, right + grow, top + grow)
    y = (bottom + top) // 2
    for x in range(left + inset + rules.CONTACT_PITCH // 2, right - inset - rules.CONTACT_PITCH // 2 + 1,
                   rules.CONTACT_PITCH):
        drawing.centred(rules.LICON, x, y, rules.LICON_SIZE, rules.LICON_SIZE)
        drawing.centred(rules.MCON, x, y, rules.MCON_SIZE, rules.MCON_SIZE)


class Side(HalfDrawer):
    """A half with its area: the connections inside the half and everything outward of it."""

    def connect(self, ring: str) -> None:
        """Everything inside the half, and the met4 verticals that leave it outwards."""
        half = self.half
        self.up = []   # (net, x, y) of met4 verticals that leave the half outwards
        self.ring_lanes(ring)

        # The first inverter's output reaches the second's slab through a via onto a met1
        # arm of that slab, halfway across the gap.
        first, second = self.column("first"), self.column("second")
        middle = first.pfet.instance.nets["right"]
        x = self.verticals[middle]
        y = (half.n_zone + half.p_zone) // 2
        arm = rules.STACK_PAD_LOW // 2
        self.drawing.box(rules.MET1, second.x, y - arm, x + arm, y + arm)
        self.drawing.centred(rules.VIA1, x, y, rules.VIA1_SIZE, rules.VIA1_SIZE)
        self.drawing.centred(rules.MET2, x, y, *rules.VIA1_PAD)
        self.up_to_met4(x, half.p_bar)
        self.up.append((middle, x, half.p_bar))

        # buffer input from outward, and the ring's tap up to the buffer's capacitor
        gate = first.pfet.instance.nets["gate"]
        x = self.slab_point(gate, first.x + half_width(first.pfet.cell) // 2)
        self.land_from_above(x, half.p_zone)
        self.up.append((gate, x, half.p_zone))
        label = second.pfet.instance.nets["right"]
        self.drawing.labels.append((rules.MET2_LABEL, label, self.verticals[label], (half.n_bar + half.p_bar) // 2))
        tap = self.column("ring3").pfet.instance.nets["right"]
        self.up_to_met4(self.verticals[tap], half.p_bar)
        self.up.append((tap, self.verticals[tap], half.p_bar))

        # Injector and return-leg gates from outward, a met4 pitch apart where the two share a
        # column, the injector's on the side of the centre line.
        for column in (self.column("left"), self.column("right")):
            taken = []
            items = [item for item in (column.nfet, column.pfet) if item is not None]
            for item in sorted(items, key=lambda item: item.instance.group != "injector"):
                net = item.instance.nets["gate"]
                zone = half.n_zone if item.instance.model == NFET else half.p_zone
                inward = 1 if item.x < 0 else -1
                step = inward if item.instance.group == "injector" else -inward
                x = self.slab_point(net, item.x + step * MET4_PITCH // 2)
                while any(abs(x - other) < MET4_PITCH for other in taken):
                    moved = self.slab_point(net, x + step * 100)
                    if moved == x:
                        raise LayoutError(f"core: no met4 column on the gate of {item.instance.name} "
                                          f"keeps its pitch from {taken}")
                    x = moved
                taken.append(x)
                self.land_from_above(x, zone)
                self.up.append((net, x, zone))

    def connect_supplies(self, spines: dict) -> None:
        half = self.half
        for net in (RING_SUPPLY, OUTPUT_SUPPLY, SUPPLY):
            low, high = self.rails[net]
            x = spines[net]
            y = half.supply_rail if net == SUPPLY else half.rail
            self.rail_box(net, min(low, x), max(high, x))
            self.rise(x, y)
            self.to_spine(x, y)
        for net, xs in self.dac_landings.items():
            y = half.dac_lanes[net]
            self.drawing.box(rules.MET3, min(xs) - rules.STACK_PAD_HIGH // 2, y - rules.TRACK_WIDTH // 2, spines[net],
                             y + rules.TRACK_WIDTH // 2)
            self.to_spine(spines[net], y)
        left, bottom, right, top = half.ntap
        y = (bottom + top) // 2
        self.drawing.box(rules.MET1, right - rules.STACK_PAD_LOW, y - TAP_WIDTH // 2, spines[SUPPLY], y + TAP_WIDTH // 2)
        self.drawing.stack(spines[SUPPLY], y)

    def vertical_xs(self) -> list:
        return [x for _, x, _ in self.up]

    def place_area(self) -> None:
        """Resistors in two rows, then capacitors; x only, rows get their y in draw_area."""
        half, parts = self.half, self.parts
        avoid = self.vertical_xs()
        self.resistors, self.caps = [], []

        def clear(item, taken):
            return all(abs(x - other) >= MET4_PITCH for x in end_xs(item) for other in taken)

        left, right = parts[("bias", "left")], parts[("bias", "right")]
        one = Item(left, self.cells[left.cell], rotation=3)
        other = Item(right, self.cells[right.cell], rotation=3, mirror=True)
        one.x = -rules.CAP_GAP // 2 - one.box(one.cell.bbox).right
        while not (clear(one, avoid) and clear(mirrored(one, other), avoid)):
            one.x -= 100
        other.x = -one.x
        buffer = parts[("buffer", "resistor")]
        last = Item(buffer, self.cells[buffer.cell], rotation=3)
        last.x = self.extent[0] - last.box(last.cell.bbox).left
        taken = avoid + end_xs(one) + end_xs(other)
        while not clear(last, taken):
            last.x += 100
        self.resistors = [(one, 0), (other, 0), (last, 1)]

        # capacitors with their bottom plates' strips outwards
        left, right = parts[("coupling", "left")], parts[("coupling", "right")]
        one = Item(left, self.cells[left.cell], mirror=True)
        other = Item(right, self.cells[right.cell])
        # A bottom plate's strip reaches the channel at its own x, so it keeps clear of the
        # verticals that pass up from the half and the resistors.
        taken = avoid + [x for item, _ in self.resistors for x in end_xs(item)]

        def strip_clear(item):
            x = item.box(item.cell.bottom).center().x
            return all(abs(x - other) >= MET4_PITCH for other in taken)

        one.x = -rules.CAP_GAP // 2 - one.box(one.cell.bbox).right
        while not (strip_clear(one) and strip_clear(Item(right, self.cells[right.cell], x=-one.x))):
            one.x -= 100
        other.x = -one.x
        buffer = parts[("buffer", MIM)]
        last = Item(buffer, self.cells[buffer.cell], mirror=True)
        last.x = one.box(one.cell.bbox).left - rules.CAP_GAP - last.box(last.cell.bbox).right
        while not strip_clear(last):
            last.x -= 100
        self.caps = [one, other, last]

    def area_extent(self) -> tuple:
        boxes = [item.box(item.cell.bbox) for item, _ in self.resistors] + [item.box(item.cell.bbox) for item in self.caps]
        return min(box.left for box in boxes), max(box.right for box in boxes)

    def draw_area(self, spines: dict) -> None:
        drawing, half = self.drawing, self.half
        rows = {}
        level = half.top + AREA_GAP
        for row in (0, 1):
            height = 0
            for item, order in self.resistors:
                if order != row:
                    continue
                item.y = 0
                item.y = level - item.box(item.cell.bbox).bottom
                height = max(height, item.box(item.cell.bbox).height())
            rows[row] = level
            level += height + AREA_GAP
        channel_base = level - AREA_GAP + AREA_CHANNEL_MARGIN

        # connections to the channel: (net, x, from below)
        attach = [(net, x, True) for net, x, _ in self.up]
        ends = []
        for item, _ in self.resistors:
            drawing.instances.append((item.cell.name, *draw.trans_tuple(item)))
            for net, point in zip((item.instance.nets["p"], item.instance.nets["m"]), resistor_ends(item)):
                drawing.stack(point.x, point.y)
                ends.append((net, point))
                attach.append((net, point.x, True))

        cap_points = []
        taken = [x for _, x, _ in attach]
        for item in self.caps:
            plate = item.box(item.cell.top)
            strip_box = item.box(item.cell.bottom)
            x = free_x(plate.left + rules.PLATE_INSET, plate.right - rules.PLATE_INSET, taken)
            taken.append(x)
            cap_points.append((item.instance.nets["top"], x, item, "top"))
            cap_points.append((item.instance.nets["bottom"], strip_box.center().x, item, "bottom"))
            attach += [(item.instance.nets["top"], x, False), (item.instance.nets["bottom"], strip_box.center().x, False)]
        for net, x in spines.items():
            if any(net == other for other, _, _ in attach):
                attach.append((net, x, None))

        spans = {}
        for net, x, _ in attach:
            spans.setdefault(net, []).append(x)
        spans = {net: route.span(xs) for net, xs in spans.items()}
        levels = route.pack(spans)
        track = {net: channel_base + level * AREA_TRACK_PITCH for net, level in levels.items()}
        half.channel = track
        for net, (low, high) in spans.items():
            y = track[net]
            drawing.box(rules.MET3, low, y - rules.TRACK_WIDTH // 2, high, y + rules.TRACK_WIDTH // 2)
        channel_top = channel_base + max(levels.values(), default=0) * AREA_TRACK_PITCH + CAP_CLEARANCE

        # verticals from the half and the resistor ends up to their tracks
        width, end = rules.BRIDGE_WIDTH // 2, rules.BRIDGE_END
        for net, x, y in self.up:
            drawing.box(rules.MET4, x - width, y, x + width, track[net] + end)
            drawing.via3(x, track[net])
        for net, point in ends:
            drawing.box(rules.MET4, point.x - width, point.y, point.x + width, track[net] + end)
            drawing.via3(point.x, track[net])

        # capacitors above the channel, reached from their tracks
        for item in self.caps:
            item.y = 0
            item.y = channel_top - item.box(item.cell.bbox).bottom
            drawing.instances.append((item.cell.name, *draw.trans_tuple(item)))
        for net, x, item, which in cap_points:
            shape = item.box(item.cell.top if which == "top" else item.cell.bottom)
            drawing.box(rules.MET4, x - width, track[net] - end, x + width, shape.bottom + rules.PLATE_INSET)
            drawing.via3(x, track[net])
        for net, x in spines.items():
            if net in track:
                self.to_spine(x, track[net])
        half.area_top = max(item.box(item.cell.bbox).top for item in self.caps)


def end_xs(item: Item) -> list:
    return [point.x for point in resistor_ends(item)]


def mirrored(one: Item, other: Item) -> Item:
    return Item(other.instance, other.cell, x=-one.x, rotation=other.rotation, mirror=True)


def resistor_ends(item: Item) -> list:
    boxes = [item.box(end) for end in item.cell.ends]
    return [db.Point(rules.on_grid((box.left + box.right) / 2), rules.on_grid((box.bottom + box.top) / 2))
            for box in boxes]


def free_x(low: int, high: int, taken: list) -> int:
    middle = rules.on_grid((low + high) // 2)
    for distance in range(0, high - low, 100):
        for x in (middle - distance, middle + distance):
            if low <= x <= high and all(abs(x - other) >= MET4_PITCH for other in taken):
                return x
    raise LayoutError(f"core: no free met4 column between {low / 1000} and {high / 1000} um")




PERIPHERY_GROUPS = ("reference", "replica", "trim")
CORE_GROUPS = ("ring", "latch", "injector", "return", "buffer", "coupling", "bias", "dac")


@dataclass
class Block:
    sides: dict
    periphery: object
    routing: object
    heights: object
    x: dict
    spines: dict
    centre: int
    outline: tuple

    def items(self) -> list:
        found = list(self.periphery.nfets + self.periphery.pfets)
        for side in self.sides.values():
            found += side.half.nfets + side.half.pfets + side.half.dac + side.caps + [item for item, _ in side.resistors]
        return found


def lane_order(parts: dict) -> dict:
    """Lane level of each ring net. Stage 3 drives stage 1 and stage 1 drives stage 2, each
    to its right, so those two share the lowest lane, and stage 2's output crosses above them."""
    ring = [parts[("ring", stage, NFET)].nets["right"] for stage in (1, 2, 3)]
    return {ring[0]: 0, ring[2]: 0, ring[1]: 1}


def split_periphery(parts: list, cells: dict) -> dict:
    """The DAC and bias devices shared between the two halves of the periphery's rows,
    widest first onto the lighter half, each half then in its original order."""
    halves = {"left": [], "right": []}
    for model in (NFET, PFET):
        row = [part for part in parts if part.model == model]
        load = {"left": 0, "right": 0}
        chosen = {}
        for part in sorted(row, key=lambda part: -cells[part.cell].bbox.width()):
            side = min(load, key=lambda key: (load[key], key))
            chosen[part.name] = side
            load[side] += cells[part.cell].bbox.width()
        for part in row:
            halves[chosen[part.name]].append(part)
    return halves


def assemble(instances: list, cells: dict, ports: list):
    for part in instances:
        if part.group not in CORE_GROUPS + PERIPHERY_GROUPS:
            raise LayoutError(f"placement: {part.device} is in group {part.group!r}, which has no place")
    core_parts = [part for part in instances if part.group not in PERIPHERY_GROUPS]
    found = roles(core_parts)
    x, low, high, spans = column_positions(found, cells)

    # both halves in their own frames
    sides = {}
    for half, cross in (("A", CROSS_OFFSETS[0]), ("B", CROSS_OFFSETS[1])):
        side = Side(draw.Drawing(), found[half], cells, x, (low, high), lane_order(found[half]), cross)
        side.spans = spans
        side.place()
        side.draw()
        side.connect(half)
        side.place_area()
        sides[half] = side

    # spines beside the core and the areas
    upper, lower = found["A"], found["B"]
    inputs = (upper[("coupling", "left")].nets["bottom"], upper[("coupling", "right")].nets["bottom"])
    current = (upper.get(("return", PFET)) or upper[("return", NFET)]).nets["gate"]
    nbias = (lower.get(("return", NFET)) or lower[("return", PFET)]).nets["gate"]
    pbias = lower[("bias", "left")].nets["p"]
    reach = [side.area_extent() for side in sides.values()]
    reach += [(min(item.box(item.cell.bbox).left for item in side.half.nfets + side.half.pfets + side.half.dac),
               max(item.box(item.cell.bbox).right for item in side.half.nfets + side.half.pfets + side.half.dac))
              for side in sides.values()]
    left_edge = min(left for left, _ in reach) - EDGE_MARGIN
    right_edge = max(right for _, right in reach) + EDGE_MARGIN
    spines = {}
    # The input spines run outermost, beside a supply, so that the 200 MHz inputs run beside no
    # bias net. Inside, INP beside VBN coupled 7 fF into it.
    for index, net in enumerate((nbias, OUTPUT_SUPPLY, inputs[0])):
        spines[net] = rules.on_grid(left_edge - index * SPINE_PITCH)
    switched = [net for side in sides.values() for net in side.half.dac_lanes if net != current]
    switched = list(dict.fromkeys(switched))
    for index, net in enumerate((current, *switched, RING_SUPPLY, pbias, SUPPLY, inputs[1])):
        spines[net] = rules.on_grid(right_edge + index * SPINE_PITCH)

    for side in sides.values():
        side.connect_supplies(spines)
        side.draw_area(spines)

    # periphery at the bottom, from the engine of rows and channels
    periphery_parts = [part for part in instances if part.group in PERIPHERY_GROUPS]
    halves = split_periphery(periphery_parts, cells)
    plan = floorplan.Floorplan(floorplan.row(halves, NFET, cells), floorplan.row(halves, PFET, cells))
    bridged = [(net, spines[net]) for net in (current, nbias, pbias, *switched)]
    columns = {"N": draw.fet_columns(plan.nfets, "N"), "P": draw.fet_columns(plan.pfets, "P")}
    routing = route.plan(columns, bridged, [x for _, x in bridged], [])
    heights = draw.stack(plan, routing)
    drawing = draw.Drawing()
    pins = draw.draw_fets(drawing, plan.nfets, "N", rules.RING_WIDTH // 2)
    pins += draw.draw_fets(drawing, plan.pfets, "P", heights.ntap[3] - rules.RING_WIDTH // 2)
    draw.draw_implants(drawing, plan.nfets, rules.NSDM)
    draw.draw_implants(drawing, plan.pfets, rules.PSDM)
    drawing.box(rules.NWELL, *heights.nwell)
    drawing.ring(*heights.ntap, rules.NSDM)
    draw.draw_routing(drawing, routing, heights, pins)
    periphery_top = heights.nwell[3]

    # the core above it, the lower half mirrored
    centre = rules.on_grid(periphery_top + AREA_GAP + sides["B"].half.area_top)
    merge(drawing, sides["A"].drawing, centre, False)
    merge(drawing, sides["B"].drawing, centre, True)
    for side, flip in ((sides["A"], False), (sides["B"], True)):
        for item in side.half.nfets + side.half.pfets + side.half.dac + side.caps + [item for item, _ in side.resistors]:
            item.flip = flip
            item.y = centre - item.y if flip else centre + item.y

    def upper_y(y):
        return centre + y

    def lower_y(y):
        return centre - y

    # latch gates from the other half
    pen = Pen(drawing)
    a, b = sides["A"].half, sides["B"].half
    for stage in (1, 2, 3):
        latch = x[f"latch{stage}"]
        down, up = latch + CROSS_OFFSETS[0], latch + CROSS_OFFSETS[1]
        pen.rise(down, upper_y(a.n_bar))
        pen.land(down, lower_y(b.n_zone))
        drawing.box(rules.MET3, down - rules.TRACK_WIDTH // 2, lower_y(b.n_zone), down + rules.TRACK_WIDTH // 2,
                    upper_y(a.n_bar))
        pen.rise(up, lower_y(b.n_bar))
        pen.land(up, upper_y(a.n_zone))
        drawing.box(rules.MET3, up - rules.TRACK_WIDTH // 2, lower_y(b.n_bar), up + rules.TRACK_WIDTH // 2,
                    upper_y(a.n_zone))

    # spines
    periphery_track = {net: heights.track(routing, "P", net) for net, _ in bridged}
    ntap_mid = (heights.ntap[3] - rules.RING_WIDTH // 2)
    drawing.box(rules.MET1, heights.ntap[2] - rules.RING_WIDTH, ntap_mid - rules.RING_WIDTH // 2,
                spines[SUPPLY] + rules.STACK_PAD_LOW // 2, ntap_mid + rules.RING_WIDTH // 2)
    drawing.stack(spines[SUPPLY], ntap_mid)
    for net, xs in bridged:
        drawing.via3(xs, periphery_track[net])
    points = {
        inputs[0]: [upper_y(a.channel[inputs[0]]), lower_y(b.channel[inputs[0]])],
        inputs[1]: [upper_y(a.channel[inputs[1]]), lower_y(b.channel[inputs[1]])],
        nbias: [upper_y(a.channel[nbias]), lower_y(b.channel[nbias]), periphery_track[nbias]],
        OUTPUT_SUPPLY: [upper_y(a.rail), lower_y(b.rail)],
        current: [upper_y(a.channel[current]), upper_y(a.dac_lanes[current]), periphery_track[current]]
        + ([lower_y(b.dac_lanes[current])] if current in b.dac_lanes else []),
        RING_SUPPLY: [upper_y(a.rail), lower_y(b.rail)],
        pbias: [lower_y(b.channel[pbias]), periphery_track[pbias]],
        SUPPLY: [upper_y((a.ntap[1] + a.ntap[3]) // 2), lower_y((b.ntap[1] + b.ntap[3]) // 2), ntap_mid],
    }
    for net in switched:
        points[net] = [periphery_track[net]]
        points[net] += [upper_y(a.dac_lanes[net])] if net in a.dac_lanes else []
        points[net] += [lower_y(b.dac_lanes[net])] if net in b.dac_lanes else []
    half = rules.BRIDGE_WIDTH // 2
    for net, ys in points.items():
        drawing.box(rules.MET4, spines[net] - half, min(ys) - rules.BRIDGE_END,
                    spines[net] + half, max(ys) + rules.BRIDGE_END)
    for net in (inputs[0], inputs[1], OUTPUT_SUPPLY):
        drawing.labels.append((rules.MET4_LABEL, net, spines[net], (min(points[net]) + max(points[net])) // 2))

    # substrate ring, symmetric about the centre line, and the tap strip between the nfet rows
    xs = [x for layer in (rules.MET1, rules.MET2, rules.MET3, rules.MET4, rules.NWELL)
          for box in drawing.shapes.get(layer, []) for x in (box[0], box[2])]
    width = max(-min(xs), max(xs)) + rules.BLOCK_MARGIN + rules.RING_WIDTH
    width = rules.on_grid(width)
    top = rules.on_grid(upper_y(a.area_top) + rules.CAP_TO_RING + rules.RING_WIDTH)
    drawing.ring(-width, 0, width, top, rules.PSDM)
    strip(drawing, (-width, centre - TAP_WIDTH // 2, width, centre + TAP_WIDTH // 2), rules.PSDM, rules.RING_WIDTH)

    draw.label_ports(drawing, [port for port in ports if port in (GROUND, SUPPLY, "IBIAS", "TRIM0", "TRIM1", "TRIM2")],
                     routing, heights)
    return drawing, Block(sides, plan, routing, heights, x, spines, centre, (-width, 0, width, top)), routing


def merge(drawing, part, centre: int, flip: bool) -> None:
    for layer, boxes in part.shapes.items():
        for left, bottom, right, top in boxes:
            if flip:
                drawing.box(layer, left, centre - top, right, centre - bottom)
            else:
                drawing.box(layer, left, centre + bottom, right, centre + top)
    for name, angle, mirror, x, y in part.instances:
        local = db.Trans(angle, mirror, x, y)
        moved = (db.Trans(0, centre) * db.Trans.M0 * local) if flip else (db.Trans(0, centre) * local)
        drawing.instances.append((name, moved.angle, moved.is_mirror(), moved.disp.x, moved.disp.y))
    for layer, text, x, y in part.labels:
        drawing.labels.append((layer, text, x, centre - y if flip else centre + y))
