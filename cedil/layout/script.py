"""The KLayout script that builds the top cell from the device cells and the drawing."""

import os
import pathlib
import pprint
import subprocess
import sys

from cedil.layout import rules
from cedil.layout.netlist import LayoutError

CUT_LAYERS = (rules.LICON, rules.MCON, rules.VIA1, rules.VIA2, rules.VIA3)

BODY = '''
layout = db.Layout()
layout.read(DEVICES)
scratch = [cell for cell in layout.top_cells() if cell.name not in CELLS]
top = layout.create_cell(TOP)

for name, rotation, mirror, x, y in INSTANCES:
    top.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans(rotation, mirror, x, y)))

# cuts stay squares, other layers are merged
for (number, datatype), boxes in SHAPES.items():
    index = layout.layer(number, datatype)
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    if (number, datatype) not in CUTS:
        region.merge()
    top.shapes(index).insert(region)

for (number, datatype), text, x, y in LABELS:
    top.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))

for cell in scratch:
    cell.prune_cell()
layout.write(OUTPUT)
'''


def write(path: pathlib.Path, drawing, devices_gds: pathlib.Path, output: pathlib.Path, top: str) -> None:
    cells = sorted({name for name, *_ in drawing.instances})
    parts = [
        f"# Top cell {top}, from the device cells of layout.tcl",
        "import klayout.db as db",
        "",
        f"DEVICES = {str(devices_gds)!r}",
        f"OUTPUT = {str(output)!r}",
        f"TOP = {top!r}",
        f"CELLS = {cells!r}",
        f"CUTS = {list(CUT_LAYERS)!r}",
        f"INSTANCES = {pprint.pformat(drawing.instances, width=110, compact=True)}",
        f"SHAPES = {pprint.pformat(drawing.shapes, width=110, compact=True)}",
        f"LABELS = {pprint.pformat(drawing.labels, width=110, compact=True)}",
    ]
    path.write_text("\n".join(parts) + "\n" + BODY)


def run(path: pathlib.Path, output: pathlib.Path) -> None:
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if output.exists():
        output.unlink()
    result = subprocess.run([python, str(path)], cwd=path.parent, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise LayoutError(f"klayout: {path.name} exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    if not output.exists() or output.stat().st_size == 0:
        raise LayoutError(f"klayout: {path.name} wrote no {output.name}")
