"""Placement of the periphery's rows: the reference, the replicas and the trim logic.

Each row is built from the block's vertical centre line outwards, the left half as drawn and
the right half mirrored, and ends in a dummy on the row's rail at each end.
"""

from dataclasses import dataclass

import klayout.db as db

from cedil.layout import rules
from cedil.layout.netlist import GROUND, NFET, SUPPLY, Instance, dummy


@dataclass
class Placed:
    instance: Instance
    cell: object
    x: int = 0
    y: int = 0
    mirror: bool = False
    rotation: int = 0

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

    def all(self) -> list:
        return self.nfets + self.pfets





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
