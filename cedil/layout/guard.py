"""Check of the block's guard rings in its GDS.

Every nfet diffusion must lie in a hole of a closed p+ tap loop on VSS, and the diffusion of
every n-well in a hole of a closed n+ tap loop inside that well, on VDDC. The li1 and the
met1 over the loop must each be closed around the same devices, and one of them must carry
the net's label. A gap cut across a ring removes the hole, so a broken ring reads as an
absent one."""

from pathlib import Path

import klayout.db as db

from cedil.layout import rules
from cedil.layout.netlist import GROUND, SUPPLY

LI_LABEL = (67, 5)
IMPLANT = {"substrate": "p+", "n-tap": "n+"}


def where(region: db.Region, unit: float) -> str:
    box = region.bbox().to_dtype(unit)
    return f"({box.left:g}, {box.bottom:g}) to ({box.right:g}, {box.top:g}) um"


def surrounds(loop: db.Region, devices: db.Region) -> bool:
    holes = loop.holes()
    return not holes.is_empty() and devices.not_inside(holes).is_empty()


def ring_problems(ring: str, net: str, name: str, devices: db.Region, loops: list, metals: dict,
                  unit: float) -> list[str]:
    """Problems of the loops around one device or n-well, or of their absence."""
    around = [loop for loop in loops if surrounds(loop, devices)]
    if not around:
        return [f"{ring} ring: no closed {IMPLANT[ring]} tap loop around the {name}"]

    # metal counts only where it lies over the tap loop
    problems, closed = [], []
    for loop in around:
        gaps = [layer for layer, (metal, _) in metals.items() if not surrounds(metal & loop, devices)]
        problems += [f"{ring} ring at {where(loop, unit)}: its {layer} is not one closed loop"
                     for layer in gaps]
        if not gaps:
            closed.append(loop)
    if not closed:
        return problems

    for loop in closed:
        if any(not texts.interacting(metal & loop).is_empty() for metal, texts in metals.values()):
            return []
    return [f"{ring} ring at {where(loop, unit)}: no {net} label on its li1 or met1" for loop in closed]


def check(path: Path, top: str) -> list[str]:
    """Problems of the guard rings of cell top in the GDS at path, empty when both rings hold."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: no such file"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: KLayout cannot read it: {error}"]
    cell = layout.cell(top)
    if cell is None:
        return [f"{path}: no cell {top}"]
    unit = layout.dbu

    def region(layer):
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        shapes.merge()
        return shapes

    def texts(layer, net):
        return db.Texts(cell.begin_shapes_rec(layout.layer(*layer))).with_text(net, False)

    nwell, diff, tap = region(rules.NWELL), region(rules.DIFF), region(rules.TAP)
    nsdm, psdm = region(rules.NSDM), region(rules.PSDM)
    li, met1 = region(rules.LI), region(rules.MET1)
    problems = []

    # substrate ring
    nfets = (diff & nsdm) - nwell
    if nfets.is_empty():
        problems.append(f"{path}: cell {top} has no nfet diffusion")
    loops = [db.Region(polygon) for polygon in ((tap & psdm) - nwell).each() if polygon.holes()]
    metals = {"li1": (li, texts(LI_LABEL, GROUND)), "met1": (met1, texts(rules.MET1_LABEL, GROUND))}
    for polygon in nfets.each():
        device = db.Region(polygon)
        problems += ring_problems("substrate", GROUND, f"nfet diffusion at {where(device, unit)}", device,
                                  loops, metals, unit)

    # n-tap rings
    if nwell.is_empty():
        problems.append(f"{path}: cell {top} has no n-well")
    ntap = tap & nsdm & nwell
    metals = {"li1": (li, texts(LI_LABEL, SUPPLY)), "met1": (met1, texts(rules.MET1_LABEL, SUPPLY))}
    for polygon in nwell.each():
        well = db.Region(polygon)

        # A well without diffusion still needs a loop of its own, so only its loops are taken.
        loops = [db.Region(loop) for loop in ntap.interacting(well).each() if loop.holes()]
        problems += ring_problems("n-tap", SUPPLY, f"n-well at {where(well, unit)}", diff & well,
                                  loops, metals, unit)

    return list(dict.fromkeys(problems))


def main(folder: Path) -> int:
    problems = check(Path(folder) / "doubler.gds", "doubler")
    for problem in problems:
        print(problem)
    print(f"guard rings: FAIL ({len(problems)} problems)" if problems else "guard rings: PASS")
    return 1 if problems else 0
