"""Routed length of the block's nets in met2, met3 and met4, the longest first, as a Markdown table.

    python3 doc/figures/routes.py build/wake-rx-400 [COUNT]

The metal is joined through its vias as KLayout extracts it, and each net is named by a
point that the placement knows: a drain vertical, a lane, a track, a rail or a spine.
A net's length is half the perimeter of its shapes in each layer, which for a wire is its
length plus its width."""

import sys
from pathlib import Path

import klayout.db as db

from cedil.layout import assembled, rules

LAYERS = {"met1": rules.MET1, "via1": rules.VIA1, "met2": rules.MET2, "via2": rules.VIA2,
          "met3": rules.MET3, "via3": rules.VIA3, "met4": rules.MET4}
CAPACITOR = (89, 44)
COUNTED = ("met2", "met3", "met4")


def probes(block) -> dict:
    """A point of each named net, (layer, x, y) in nm."""
    found = {}
    for name, side in block.sides.items():
        half = side.half

        def y(local):
            return block.centre + local if name == "A" else block.centre - local

        for net, x in side.verticals.items():
            found.setdefault(net, ("met2", x, y((half.n_bar + half.p_bar) // 2)))
        for net, level in half.lanes.items():
            found.setdefault(f"{net} lane", ("met3", side.verticals[net], y(level)))
        for net, x, start in side.up:
            found.setdefault(net, ("met4", x, y(start)))
        for net, level in half.dac_lanes.items():
            found.setdefault(net, ("met3", block.spines[net], y(level)))
    for net, x in block.spines.items():
        found.setdefault(net, ("met4", x, None))
    return found


def main(folder: Path, count: int) -> None:
    circuit, _, block = assembled(folder)

    layout = db.Layout()
    layout.read(str(folder / f"{circuit.cell}.gds"))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    regions = {name: extractor.make_layer(layout.layer(*layer), name) for name, layer in LAYERS.items()}

    # a via3 on a capacitor's top plate reaches met4 only
    capacitor = extractor.make_layer(layout.layer(*CAPACITOR), "capacitor")
    plate_via = regions["via3"] & capacitor
    extractor.register(plate_via, "plate_via")
    open_via = regions["via3"] - capacitor
    extractor.register(open_via, "open_via")
    chain = ["met1", "via1", "met2", "via2", "met3"]
    for name in chain + ["met4"]:
        extractor.connect(regions[name])
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(regions[lower], regions[upper])
    for via in (open_via, plate_via):
        extractor.connect(via)
        extractor.connect(via, regions["met4"])
    extractor.connect(regions["met3"], open_via)
    extractor.extract_netlist()

    rows = []
    seen = set()
    for name, (layer, x, y) in probes(block).items():
        if y is None:
            shapes = [box for box in (polygon.bbox() for polygon in regions[layer].each())
                      if box.left <= x <= box.right]
            if not shapes:
                raise SystemExit(f"routes: no {layer} at x = {x / 1000} um for {name}")
            y = max(shapes, key=lambda box: box.height()).center().y
        net = extractor.probe_net(regions[layer], db.Point(x, y))
        if net is None:
            raise SystemExit(f"routes: no net at {x / 1000}, {y / 1000} um on {layer} for {name}")
        if net.cluster_id in seen:
            continue
        seen.add(net.cluster_id)
        lengths = {}
        for counted in COUNTED:
            shapes = extractor.shapes_of_net(net, regions[counted], True)
            lengths[counted] = sum(polygon.perimeter() / 2 for polygon in shapes.merged().each()) / 1000
        rows.append((name.removesuffix(" lane"), lengths))

    rows.sort(key=lambda row: -sum(row[1].values()))
    print("| Net | met2 (um) | met3 (um) | met4 (um) | Total (um) |")
    print("| --- | --- | --- | --- | --- |")
    for name, lengths in rows[:count]:
        print(f"| {name} | {lengths['met2']:.0f} | {lengths['met3']:.0f} | {lengths['met4']:.0f} "
              f"| {sum(lengths.values()):.0f} |")


if __name__ == "__main__":
    main(Path(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) > 2 else 12)
