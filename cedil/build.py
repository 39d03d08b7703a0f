"""Derives a block from its specification: sizes and predictions, and then, if the predictions
meet the targets, the device list, schematic and netlist."""

import json
from dataclasses import asdict
from pathlib import Path

from cedil import circuit, gmid, schematic, sizer, targets
from cedil.spec import load

SIZED = ("sizes.json", "predicted.json")

# the layout's doubler.gds is drawn from devices.json, so it goes with them
DRAWN = ("devices.json", "doubler.sch", "doubler.spice", "doubler.gds")


def build(spec_path: Path, root: Path = Path("build"), tables: Path = gmid.TABLES) -> Path:
    spec = load(spec_path)
    folder = root / spec.block
    folder.mkdir(parents=True, exist_ok=True)

    # An earlier build's files are removed first, so that a build that stops leaves
    # nothing for make to go on with.
    for name in SIZED + DRAWN:
        (folder / name).unlink(missing_ok=True)

    chosen, predicted = sizer.record(spec, tables)
    (folder / "sizes.json").write_text(json.dumps(chosen.as_dict(), indent=1) + "\n")
    (folder / "predicted.json").write_text(json.dumps(predicted, indent=1) + "\n")

    rows = targets.compare(spec, predicted)
    if not all(row.met for row in rows):
        raise targets.Missed(folder, rows)

    parts = circuit.devices(chosen)
    listing = {"cell": "doubler", "ports": list(circuit.PORTS), "devices": [asdict(d) for d in parts]}
    (folder / "devices.json").write_text(json.dumps(listing, indent=1) + "\n")

    schematic.write(parts, folder)
    return folder
