"""Layout of the doubler: device cells from Magic's generators, placement and routing in KLayout."""

import pathlib

import klayout.db as db

from cedil.layout import cells, draw, magic, netlist, script
from cedil.layout.netlist import LayoutError

__all__ = ["LayoutError", "assembled", "build"]


def build(folder: pathlib.Path) -> pathlib.Path:
    """Write layout.tcl and layout.py in folder, run both, and return the block's GDS."""
    folder = pathlib.Path(folder).resolve()
    circuit = netlist.load(folder / "devices.json")
    parts = netlist.instances(circuit)
    kinds = netlist.kinds(parts)

    tcl = folder / "layout.tcl"
    devices_gds = folder / "layout_devices.gds"
    tcl.write_text(magic.script(kinds, devices_gds))
    magic.run(tcl, devices_gds)

    _, drawing, _ = assembled(folder)

    output = folder / f"{circuit.cell}.gds"
    program = folder / "layout.py"
    script.write(program, drawing, devices_gds, output, circuit.cell)
    script.run(program, output)
    check(output, circuit.cell)
    return output


def assembled(folder: pathlib.Path) -> tuple:
    """The circuit, drawing and placement of a folder that a build has left its device list
    and device cells in."""
    folder = pathlib.Path(folder)
    circuit = netlist.load(folder / "devices.json")
    parts = netlist.instances(circuit)
    kinds = netlist.kinds(parts)
    geometry = cells.read(folder / "layout_devices.gds", {name: model for name, (model, _) in kinds.items()})
    drawing, block, _ = draw.assemble(parts, geometry, circuit.ports)
    return circuit, drawing, block


def check(path: pathlib.Path, top: str) -> None:
    layout = db.Layout()
    layout.read(str(path))
    names = [cell.name for cell in layout.top_cells()]
    if names != [top]:
        raise LayoutError(f"klayout: {path.name} has top cells {names}, expected {top}")
