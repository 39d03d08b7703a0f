"""Terminal geometry of the generated device cells, read back from their GDS."""

from dataclasses import dataclass

import klayout.db as db

from cedil.layout import rules
from cedil.layout.netlist import MIM, NFET, PFET, LayoutError


@dataclass
class MosCell:
    name: str
    diff: db.Box
    left: db.Box    # met1 strip over the left diffusion contacts
    right: db.Box
    gate: db.Box    # met1 over the gate contact
    bbox: db.Box
    layers: dict    # bounding box of each layer drawn in the cell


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
    if len(diffs) != 1 or len(metal) != 3:
        raise LayoutError(f"device cells: {name} has {len(diffs)} diffusions and {len(metal)} met1 shapes, "
                          "expected one finger with two strips and a gate contact")
    diff = diffs[0]
    strips = [box for box in metal if box.bottom < diff.top and box.top > diff.bottom]
    gates = [box for box in metal if box not in strips]
    if len(strips) != 2 or len(gates) != 1:
        raise LayoutError(f"device cells: {name} has no recognisable source, drain and gate metal")
    layers = {}
    for layer in (rules.NSDM, rules.PSDM, rules.LVTN, rules.NWELL):
        found = boxes(layout, cell, layer)
        if found:
            box = db.Box()
            for part in found:
                box += part
            layers[layer] = box
    return MosCell(name, diff, strips[0], strips[1], gates[0], cell.bbox(), layers)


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
