"""Terminal geometry of the generated device cells, read back from their GDS."""

from dataclasses import dataclass

import klayout.db as db

from cedil.layout import rules
from cedil.layout.netlist import MIM, NFET, PFET, LayoutError


@dataclass
class MosCell:
    name: str
    diff: db.Box
    strips: list    # met1 over each column of diffusion contacts, left to right
    gates: list     # met1 over each gate contact, left to right
    contacts: list  # local interconnect over each gate contact
    bbox: db.Box
    layers: dict    # bounding box of each layer drawn in the cell

    @property
    def left(self) -> db.Box:
        return self.strips[0]

    @property
    def right(self) -> db.Box:
        return self.strips[-1]

    @property
    def gate(self) -> db.Box:
        """Bounding box of the gate contacts' met1."""
        box = db.Box()
        for part in self.gates:
            box += part
        return box


@dataclass
class CapCell:
    name: str
    top: db.Box     # met4 on the top plate
    bottom: db.Box  # met4 strip tied to the bottom plate
    plate: db.Box   # met3 bottom plate
    bbox: db.Box


@dataclass
class ResistorCell:
    name: str
    ends: list      # met1 over the two end contacts
    bbox: db.Box


def boxes(layout: db.Layout, cell: db.Cell, layer: tuple) -> list:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def read(path, models: dict) -> dict:
    """models maps each cell name to its model; returns the geometry of each cell."""
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutError(f"device cells: {path} has a database unit of {layout.dbu} um, expected 0.001")

    found = {}
    for name, model in models.items():
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"device cells: {path} holds no cell {name}")
        if model in (NFET, PFET):
            found[name] = mos(layout, cell, name)
        elif model == MIM:
            found[name] = capacitor(layout, cell, name)
        else:
            found[name] = resistor(layout, cell, name)
    return found


def mos(layout, cell, name) -> MosCell:
    diffs = boxes(layout, cell, rules.DIFF)
    metal = boxes(layout, cell, rules.MET1)
    if len(diffs) != 1:
        raise LayoutError(f"device cells: {name} has {len(diffs)} diffusions, expected one")
    diff = diffs[0]
    strips = [box for box in metal if box.bottom < diff.top and box.top > diff.bottom]
    gates = [box for box in metal if box not in strips]
    contacts = [box for box in boxes(layout, cell, rules.LI) if box.bottom >= diff.top or box.top <= diff.bottom]
    if len(strips) < 2 or len(gates) != len(strips) - 1 or len(contacts) != len(gates):
        raise LayoutError(f"device cells: {name} has {len(strips)} met1 strips, {len(gates)} gate contacts in met1 "
                          f"and {len(contacts)} in local interconnect, expected one strip more than gate contacts")
    if len({(box.bottom, box.top) for box in gates}) != 1:
        raise LayoutError(f"device cells: {name} has gate contacts on both sides of its diffusion")
    layers = {}
    for layer in (rules.NSDM, rules.PSDM, rules.LVTN, rules.NWELL):
        found = boxes(layout, cell, layer)
        if found:
            box = db.Box()
            for part in found:
                box += part
            layers[layer] = box
    return MosCell(name, diff, strips, gates, contacts, cell.bbox(), layers)


def capacitor(layout, cell, name) -> CapCell:
    metal = sorted(boxes(layout, cell, rules.MET4), key=lambda box: box.area())
    plates = boxes(layout, cell, rules.MET3)
    if len(metal) != 2 or len(plates) != 1:
        raise LayoutError(f"device cells: {name} has {len(metal)} met4 and {len(plates)} met3 shapes, "
                          "expected a top plate, a bottom plate and its met4 strip")
    return CapCell(name, metal[1], metal[0], plates[0], cell.bbox())


def resistor(layout, cell, name) -> ResistorCell:
    metal = boxes(layout, cell, rules.MET1)
    if len(metal) != 2:
        raise LayoutError(f"device cells: {name} has {len(metal)} met1 shapes, expected its two ends")
    return ResistorCell(name, sorted(metal, key=lambda box: box.bottom), cell.bbox())
