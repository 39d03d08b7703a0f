"""Derives wake-rx-400 from its specification: sizes, device list, schematic and netlist."""

import json
from dataclasses import asdict
from pathlib import Path

from cedil import circuit, schematic, sizes
from cedil.spec import load


def build(spec_path: Path, root: Path = Path("build")) -> Path:
    spec = load(spec_path)
    folder = root / spec.block
    folder.mkdir(parents=True, exist_ok=True)

    chosen = sizes.first_cut(spec)
    (folder / "sizes.json").write_text(json.dumps(chosen.as_dict(), indent=1) + "\n")

    parts = circuit.devices(chosen)
    listing = {"cell": "doubler", "ports": list(circuit.PORTS), "devices": [asdict(d) for d in parts]}
    (folder / "devices.json").write_text(json.dumps(listing, indent=1) + "\n")

    schematic.write(parts, folder)
    return folder
