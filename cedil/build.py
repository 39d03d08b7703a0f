"""Derives wake-rx-400 from its specification: sizes, device list, schematic and netlist."""

import json
from dataclasses import asdict
from pathlib import Path

from cedil import circuit, gmid, schematic, sizer
from cedil.spec import load


def build(spec_path: Path, root: Path = Path("build"), tables: Path = gmid.TABLES) -> Path:
    spec = load(spec_path)
    folder = root / spec.block
    folder.mkdir(parents=True, exist_ok=True)

    chosen, predicted = sizer.record(spec, tables)
    (folder / "sizes.json").write_text(json.dumps(chosen.as_dict(), indent=1) + "\n")
    (folder / "predicted.json").write_text(json.dumps(predicted, indent=1) + "\n")

    parts = circuit.devices(chosen)
    listing = {"cell": "doubler", "ports": list(circuit.PORTS), "devices": [asdict(d) for d in parts]}
    (folder / "devices.json").write_text(json.dumps(listing, indent=1) + "\n")

    schematic.write(parts, folder)
    return folder
