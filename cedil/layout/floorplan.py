"""Placement of the device instances.

The nfet row sits above the bottom of the substrate ring and the pfet row above it in
one n-well, with the routing channels between them. Each row is built from the block's
vertical centre line outwards, the left half as drawn and the right half mirrored, so
that the two rings, the injector pairs and their capacitors and resistors come out
mirror images. From the centre out, each half holds its injector, its DC return leg, its
latches, its ring stages, its buffer and then any section. Each half has its return leg
in one row only, so one ring's pfets and the other ring's nfets sit a leg further out.

The capacitors and poly resistors sit above the pfet row. The injectors' capacitors and
resistors start at the centre line. Each buffer's capacitor lies over its buffer, and the
buffer's resistor runs outwards from under the capacitor's plate, so that one met4 column
serves the buffer input.
"""

import itertools
from dataclasses import dataclass

import klayout.db as db

from cedil.layout import rules
from cedil.layout.netlist import GROUND, MIM, NFET, PFET, RESISTORS, SUPPLY, Instance, LayoutError, dummy

CORE_GROUPS = ("ring", "latch")
INJECTOR_GROUP = "injector"
BUFFER_GROUP = "buffer"
RETURN_GROUP = "return"
RIGHT_GROUPS = ("dac", "reference", "replica", "trim")
TOP_GROUPS = ("coupling", "bias")


@dataclass
class Placed:
    instance: Instance
    cell: object
    x: int = 0
    y: int = 0
    mirror: bool = False
    rotation: int = 0
    order: int = 0   # row of a resistor, counted from the pfet row

    def trans(self) -> db.Trans:
        """Rotate, then mirror about the centre line for the right half, then move."""
        turned = db.Trans(self.rotation, False, 0, 0)
        if self.mirror:
            turned = db.Trans.M90 * turned
        return db.Trans(self.x, self.y) * turned

    def box(self, local: db.Box) -> db.Box:
        return local.transformed(self.trans())

    def gate_column(self) -> int:
        """x of the column that the gate is brought to, outside the left strip as drawn."""
        local = self.cell.left.center().x - rules.GATE_COLUMN_OFFSET
        return self.x - local if self.mirror else self.x + local

    def strip_net(self, index: int) -> str:
        return self.instance.nets["left" if index % 2 == 0 else "right"]

    def buses(self) -> tuple:
        """Nets joined on the channel side of the strips and past their far end. The channel side
        takes the drain, or the source where the drain is on the rail; the far side takes a source
        off the rail whose drain is off it too."""
        rail = rail_of(self.instance.model)
        source, drain = self.instance.nets["left"], self.instance.nets["right"]
        if drain != rail:
            return drain, (source if source not in (rail, drain) else None)
        return (source if source != rail else None), None

    def columns(self) -> list:
        """(net, x, strip) of each met2 column: the gate's, with strip None, one on the strip of
        the channel-side net nearest the middle, and one on the leftmost strip for the far net."""
        if self.instance.dummy:
            return []
        found = [(self.instance.nets["gate"], self.gate_column(), None)]
        near, far = self.buses()
        if near is not None:
            strips = [index for index in range(len(self.cell.strips)) if self.strip_net(index) == near]
            index = strips[len(strips) // 2]
            found.append((near, self.box(self.cell.strips[index]).center().x, index))
        if far is not None:
            found.append((far, self.box(self.cell.strips[0]).center().x, 0))
        return found

    def extent(self) -> tuple:
        """x range that the instance claims in its row, columns included."""
        low, high = local_extent(self.cell)
        if self.mirror:
            return self.x - high, self.x - low
        return self.x + low, self.x + high


def rail_of(model: str) -> str:
    return GROUND if model == NFET else SUPPLY


def local_extent(cell) -> tuple:
    gate_column = cell.left.center().x - rules.GATE_COLUMN_OFFSET
    low = min(gate_column - rules.INSTANCE_MARGIN, cell.diff.left - rules.DIFF_MARGIN)
    high = max(cell.right.center().x + rules.INSTANCE_MARGIN, cell.diff.right + rules.DIFF_MARGIN)
    return low, high


@dataclass
class Floorplan:
    nfets: list
    pfets: list
    caps: list
    resistors: list

    def all(self) -> list:
        return self.nfets + self.pfets + self.caps + self.resistors


def sides(instances: list) -> dict:
    """Sort the instances into the halves and sections of the floorplan."""
    ring_halves = sorted({part.role[:1] for part in instances if part.group == "ring"})
    if len(ring_halves) != 2:
        raise LayoutError(f"placement: ring roles name halves {ring_halves}, expected two")
    left_nets = {part.role for part in instances if part.group == "ring" and part.role[:1] == ring_halves[0]}

    injector_gates = {}
    for part in instances:
        if part.group == INJECTOR_GROUP:
            if part.role not in ("left", "right"):
                raise LayoutError(f"placement: injector {part.device} has role {part.role!r}, not left or right")
            injector_gates[part.nets["gate"]] = part.role

    found = {key: {"left": [], "right": []} for key in ("core", "injector", "return", "buffer", "section", "top")}
    for part in instances:
        if part.group in CORE_GROUPS:
            side = "left" if part.nets["right"] in left_nets else "right"
            found["core"][side].append(part)
        elif part.group == INJECTOR_GROUP:
            found["injector"][part.role].append(part)
        elif part.group in (BUFFER_GROUP, RETURN_GROUP):
            if part.role not in ring_halves:
                raise LayoutError(f"placement: {part.group} {part.device} has role {part.role!r}, "
                                  f"not a ring half of {ring_halves}")
            side = "left" if part.role == ring_halves[0] else "right"
            key = "top" if part.model in (MIM, *RESISTORS) else part.group
            found[key][side].append(part)
        elif part.group in RIGHT_GROUPS:
            found["section"]["right"].append(part)
        elif part.group in TOP_GROUPS:
            touched = [injector_gates[net] for net in part.nets.values() if net in injector_gates]
            if len(set(touched)) != 1:
                raise LayoutError(f"placement: {part.device} reaches no single injector gate, "
                                  "so its side is unknown")
            found["top"][touched[0]].append(part)
        else:
            raise LayoutError(f"placement: {part.device} is in group {part.group!r}, which has no place")
    return found


def core_order(parts: list) -> list:
    """Latches by stage, then the ring stages in the order that puts each stage's gate
    column beside the drain column of the stage driving it."""
    latches = sorted((part for part in parts if part.group == "latch"), key=lambda part: (part.role, part.name))
    stages = [part for part in parts if part.group == "ring"]
    ring = {part.nets["right"]: part for part in stages}
    if len(ring) != len(stages):
        raise LayoutError(f"placement: ring stages {sorted(part.name for part in stages)} share a drain, "
                          "which one row position cannot hold")
    chain = []
    net = min(ring, default=None)
    while net in ring and ring[net] not in chain:
        chain.append(ring[net])
        net = ring[net].nets["gate"]
    if len(chain) != len(ring):
        raise LayoutError(f"placement: the ring stages {sorted(ring)} do not form one loop")
    return latches + chain


def ring_order(instances: list) -> list:
    """Ring nets in the order of their tracks, alternating halves and stepping one stage each
    time, so that no track lies beside its antiphase twin."""
    halves = {}
    for part in instances:
        if part.group == "ring":
            halves.setdefault(part.role[:1], set()).add(part.role)
    names = [sorted(nets) for _, nets in sorted(halves.items())]
    if not names:
        return []
    stages = len(names[0])
    if len(names) != 2 or len(names[1]) != stages or stages % 2 == 0:
        raise LayoutError(f"placement: ring nets {names} are not two rings of the same odd length")
    return [names[index % 2][index % stages] for index in range(2 * stages)]


def row(halves: dict, model: str, cells: dict) -> list:
    placed = []
    for side in ("left", "right"):
        parts = [part for part in halves[side] if part.model == model]
        if not parts:
            continue
        parts.append(dummy(model, parts[-1].params, f"DUMMY_{model[0].upper()}{side[0].upper()}"))
        cursor = 0
        for part in parts:
            cell = cells[part.cell]
            low, high = local_extent(cell)
            if side == "left":
                item = Placed(part, cell, x=cursor - high)
                cursor = item.x + low
            else:
                item = Placed(part, cell, x=cursor + high, mirror=True)
                cursor = item.x - low
            placed.append(item)
    return placed


def place(instances: list, cells: dict) -> Floorplan:
    """Place every instance in x; rows and the top area get their y in draw.stack()."""
    found = sides(instances)
    # injectors on the centre line, where both drains of a pair share a net
    halves = {}
    for side in ("left", "right"):
        core = [part for model in (NFET, PFET)
                for part in core_order([part for part in found["core"][side] if part.model == model])]
        halves[side] = (found["injector"][side] + found["return"][side] + core + found["buffer"][side]
                        + found["section"][side])
    nfets = row(halves, NFET, cells)
    pfets = row(halves, PFET, cells)

    # Both halves take the buffer capacitors' columns of the half where they lie further out,
    # so that the capacitors and resistors still come out mirror images.
    tops = {side: [part for part in found["top"][side] if part.model == MIM] for side in ("left", "right")}
    buffers = {side: buffer_columns(tops[side], [item for item in pfets if item.mirror == (side == "right")])
               for side in ("left", "right")}
    columns = [max(pair) for pair in itertools.zip_longest(
        *([distance for distance, _ in buffers[side]] for side in ("left", "right")), fillvalue=0)]

    caps, resistors = [], []
    for side in ("left", "right"):
        mirror = side == "right"
        others = [part for part in tops[side] if part.group != BUFFER_GROUP]
        caps += place_caps(others, [part for _, part in buffers[side]], cells, mirror, columns)

        # Turn each resistor so that its end on a capacitor's top plate, an injector gate or a
        # buffer input, faces the centre line: quarter turns one way or the other swap the two ends.
        plates = {part.nets["top"] for part in tops[side]}
        bias = [part for part in found["top"][side] if part.model in RESISTORS and part.group != BUFFER_GROUP]
        for part in found["top"][side]:
            if part.model not in RESISTORS:
                continue
            rotation = 3 if part.nets["m"] in plates else 1
            # a buffer resistor gets its row in spread_resistors(), once its x is known
            order = bias.index(part) if part in bias else 0
            resistors.append(Placed(part, cells[part.cell], mirror=mirror, rotation=rotation, order=order))
    return Floorplan(nfets, pfets, caps, resistors)


def place_caps(others: list, buffers: list, cells: dict, mirror: bool, columns: list) -> list:
    """Capacitors of one half, in a row from the centre line outwards. Each buffer capacitor, in
    the order of columns (distances from the centre line), takes the place of the first other
    capacitor that would cover its column, or a place further out, so that the inner edge of its
    plate lies over that column."""
    queue = [Placed(part, cells[part.cell], mirror=mirror) for part in others]
    waiting = [Placed(part, cells[part.cell], mirror=mirror) for part in buffers]
    columns = list(columns)

    cursor = rules.CAP_GAP // 2
    placed = []
    while waiting or queue:
        item = queue[0] if queue else waiting[0]
        outline = item.box(item.cell.bbox)
        if waiting and (not queue or columns[0] <= cursor + outline.width()):
            item = waiting.pop(0)
            outline = item.box(item.cell.bbox)
            plate = item.box(item.cell.top)
            if mirror:
                offset = plate.left + rules.PLATE_INSET - outline.left
            else:
                offset = outline.right - plate.right + rules.PLATE_INSET
            cursor = max(cursor, columns.pop(0) - offset)
        else:
            queue.pop(0)
        item.x = cursor - outline.left if mirror else -cursor - outline.right
        cursor += outline.width() + rules.CAP_GAP
        placed.append(item)
    return placed


def buffer_columns(parts: list, pfets: list) -> list:
    """Each buffer capacitor with the distance from the centre line of the nearest pfet column
    on its top plate's net, nearest first."""
    found = []
    for part in parts:
        if part.group != BUFFER_GROUP:
            continue
        net = part.nets["top"]
        xs = [x for item in pfets for column, x, _ in item.columns() if column == net]
        if not xs:
            raise LayoutError(f"placement: no pfet reaches {net}, so capacitor {part.device} has no place")
        found.append((min(abs(x) for x in xs), part))
    return sorted(found, key=lambda pair: pair[0])


def resistor_ends(item: Placed) -> list:
    # Halve the sums exactly: Box.center() rounds down, which would move the ends of the two
    # halves apart by a grid step.
    boxes = [item.box(end) for end in item.cell.ends]
    return [db.Point(rules.on_grid((box.left + box.right) / 2), rules.on_grid((box.bottom + box.top) / 2))
            for box in boxes]


def spread_resistors(plan: Floorplan, fixed: list) -> None:
    """Put each buffer resistor under its capacitor and stagger the other resistors of each
    half from the centre line, so that no two ends, and no end and a vertical at an x in
    fixed, share a met4 column."""
    for mirror in (False, True):
        taken = list(fixed)
        for item in plan.resistors:
            if item.mirror == mirror and item.instance.group == BUFFER_GROUP:
                under_plate(item, plan.caps, taken)
                taken += [end.x for end in resistor_ends(item)]

        group = sorted((item for item in plan.resistors
                        if item.mirror == mirror and item.instance.group != BUFFER_GROUP), key=lambda item: item.order)
        inner = rules.CAP_GAP // 2
        while group:
            staggered = list(taken)
            clash = False
            for item in group:
                item.x = 0
                outline = item.box(item.cell.bbox)
                edge = inner + item.order * rules.RESISTOR_STAGGER
                item.x = edge - outline.left if mirror else -edge - outline.right
                for end in resistor_ends(item):
                    clash = clash or any(abs(end.x - x) < rules.BRIDGE_PITCH for x in staggered)
                    staggered.append(end.x)
            if not clash:
                break
            inner += 100
            if inner > rules.CAP_GAP + 20 * rules.BRIDGE_PITCH:
                raise LayoutError("placement: no stagger of the resistors keeps their met4 columns apart")

        for item in plan.resistors:
            if item.mirror == mirror and item.instance.group == BUFFER_GROUP:
                item.order = free_row(item, [other for other in plan.resistors
                                             if other.mirror == mirror and other is not item])


def under_plate(item: Placed, caps: list, taken: list) -> None:
    """Put the inner end of a resistor under the top plate of the capacitor on its net, as near
    the centre line as the met4 columns in taken allow, with the resistor running outwards."""
    index = 1 if item.rotation == 3 else 0
    net = (item.instance.nets["p"], item.instance.nets["m"])[index]
    found = [cap for cap in caps if cap.mirror == item.mirror and cap.instance.nets["top"] == net]
    if len(found) != 1:
        raise LayoutError(f"placement: buffer resistor {item.instance.name} meets the top plate of "
                          f"{len(found)} capacitors on its half, expected one")
    plate = found[0].box(found[0].cell.top)
    if item.mirror:
        near, far = plate.left + rules.PLATE_INSET, plate.right - rules.PLATE_INSET
    else:
        near, far = -plate.right + rules.PLATE_INSET, -plate.left - rules.PLATE_INSET

    # reach from the inner edge to the end, taken on the left half so that both halves agree
    unmirrored = Placed(item.instance, item.cell, rotation=item.rotation)
    reach = unmirrored.box(unmirrored.cell.bbox).right - resistor_ends(unmirrored)[index].x
    item.x = 0
    outline = item.box(item.cell.bbox)
    for distance in range(near, far + 1, 100):
        inner = rules.on_grid(distance - reach)
        item.x = inner - outline.left if item.mirror else -inner - outline.right
        if all(abs(end.x - x) >= rules.BRIDGE_PITCH for end in resistor_ends(item) for x in taken):
            return
    raise LayoutError(f"placement: no met4 column under the plate of {found[0].instance.name} "
                      f"is free for resistor {item.instance.name}")


def free_row(item: Placed, others: list) -> int:
    """Lowest resistor row where the item keeps a resistor gap from every resistor already there."""
    box = item.box(item.cell.bbox)
    row = 0
    while any(other.order == row and box.left < other.box(other.cell.bbox).right + rules.RESISTOR_GAP
              and other.box(other.cell.bbox).left < box.right + rules.RESISTOR_GAP for other in others):
        row += 1
    return row


def joined_plates(plan: Floorplan) -> dict:
    """Resistor ends that lie under a capacitor's top plate of their own net, by capacitor:
    such a plate is brought down through the end instead of on a column of its own."""
    joined = {}
    for cap in plan.caps:
        plate = cap.box(cap.cell.top)
        for item in plan.resistors:
            for net, end in zip((item.instance.nets["p"], item.instance.nets["m"]), resistor_ends(item)):
                if (net == cap.instance.nets["top"] and item.mirror == cap.mirror
                        and plate.left + rules.PLATE_INSET <= end.x <= plate.right - rules.PLATE_INSET):
                    joined[cap.instance.name] = end
    return joined
