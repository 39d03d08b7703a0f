"""Placement of the device instances.

The nfet row sits above the bottom of the substrate ring and the pfet row above it in
one n-well, with the routing channels between them. Each row is built from the block's
vertical centre line outwards, the left half as drawn and the right half mirrored, so
that the two rings, the injector pairs and their capacitors and resistors come out
mirror images. From the centre out, each half holds its injector, its latches, its ring
stages, its buffer and then any section. The capacitors and poly resistors sit above the
pfet row.
"""

from dataclasses import dataclass

import klayout.db as db

from cedil.layout import rules
from cedil.layout.netlist import MIM, NFET, PFET, POLY_RESISTOR, Instance, LayoutError, dummy

CORE_GROUPS = ("ring", "latch")
INJECTOR_GROUP = "injector"
BUFFER_GROUP = "buffer"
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
    order: int = 0   # stacking position of a resistor, counted from the pfet row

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

    def extent(self) -> tuple:
        """x range that the instance claims in its row, columns included."""
        low, high = local_extent(self.cell)
        if self.mirror:
            return self.x - high, self.x - low
        return self.x + low, self.x + high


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

    found = {key: {"left": [], "right": []} for key in ("core", "injector", "buffer", "section", "top")}
    for part in instances:
        if part.group in CORE_GROUPS:
            side = "left" if part.nets["right"] in left_nets else "right"
            found["core"][side].append(part)
        elif part.group == INJECTOR_GROUP:
            found["injector"][part.role].append(part)
        elif part.group == BUFFER_GROUP:
            if part.role not in ring_halves:
                raise LayoutError(f"placement: buffer {part.device} has role {part.role!r}, "
                                  f"not a ring half of {ring_halves}")
            found["buffer"]["left" if part.role == ring_halves[0] else "right"].append(part)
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
    ring = {part.nets["right"]: part for part in parts if part.group == "ring"}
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
    """Place every instance in x; rows and the top area get their y in align()."""
    found = sides(instances)
    # injectors on the centre line, where both drains of a pair share a net
    halves = {}
    for side in ("left", "right"):
        core = [part for model in (NFET, PFET)
                for part in core_order([part for part in found["core"][side] if part.model == model])]
        halves[side] = found["injector"][side] + core + found["buffer"][side] + found["section"][side]
    nfets = row(halves, NFET, cells)
    pfets = row(halves, PFET, cells)

    caps, resistors = [], []
    for side in ("left", "right"):
        mirror = side == "right"
        sign = 1 if mirror else -1
        cursor = rules.CAP_GAP // 2
        for part in found["top"][side]:
            if part.model != MIM:
                continue
            item = Placed(part, cells[part.cell], mirror=mirror)
            outline = item.box(item.cell.bbox)
            item.x = cursor - outline.left if mirror else -cursor - outline.right
            cursor += outline.width() + rules.CAP_GAP
            caps.append(item)
        # Turn each resistor so that its injector gate end faces the centre line, where the
        # injectors sit: quarter turns one way or the other swap the two ends.
        gates = {part.nets["gate"] for part in found["injector"][side]}
        for order, part in enumerate(p for p in found["top"][side] if p.model == POLY_RESISTOR):
            rotation = 3 if part.nets["m"] in gates else 1
            resistors.append(Placed(part, cells[part.cell], mirror=mirror, rotation=rotation, order=order))
    return Floorplan(nfets, pfets, caps, resistors)


def resistor_ends(item: Placed) -> list:
    centres = [item.box(end).center() for end in item.cell.ends]
    return [db.Point(rules.on_grid(point.x), rules.on_grid(point.y)) for point in centres]


def spread_resistors(plan: Floorplan, fixed: list) -> None:
    """Stagger the resistors of each half so that no two ends, and no end and a
    vertical at an x in fixed, share a met4 column."""
    for mirror in (False, True):
        group = sorted((item for item in plan.resistors if item.mirror == mirror), key=lambda item: item.order)
        inner = rules.CAP_GAP // 2
        while group:
            taken = list(fixed)
            clash = False
            for item in group:
                item.x = 0
                outline = item.box(item.cell.bbox)
                edge = inner + item.order * rules.RESISTOR_STAGGER
                item.x = edge - outline.left if mirror else -edge - outline.right
                for end in resistor_ends(item):
                    clash = clash or any(abs(end.x - x) < rules.BRIDGE_PITCH for x in taken)
                    taken.append(end.x)
            if not clash:
                break
            inner += 100
            if inner > rules.CAP_GAP + 20 * rules.BRIDGE_PITCH:
                raise LayoutError("placement: no stagger of the resistors keeps their met4 columns apart")
