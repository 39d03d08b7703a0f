"""The Magic script that draws each distinct device cell with the kit's own generators."""

import pathlib
import subprocess

from cedil import kit
from cedil.layout.netlist import EXTRA_HIGH_RESISTOR, MIM, NFET, PFET, POLY_RESISTOR, LayoutError

GENERATORS = {
    NFET: "sky130::sky130_fd_pr__nfet_01v8_lvt",
    PFET: "sky130::sky130_fd_pr__pfet_01v8_lvt",
    MIM: "sky130::sky130_fd_pr__cap_mim_m3_1",
    POLY_RESISTOR: "sky130::sky130_fd_pr__res_high_po_0p35",
    EXTRA_HIGH_RESISTOR: "sky130::sky130_fd_pr__res_xhigh_po_0p35",
}


def generator_options(model: str, params: dict) -> str:
    # Gate contacts face the routing channel: on top of the nfets, below the pfets. min_allc 0
    # keeps every gate contact of a short multi-finger nfet on that side, where the top cell
    # joins them with poly and local interconnect, instead of alternating top and bottom.
    fingers = params.get("nf", 1)
    if model == NFET:
        return (f"w {params['w']} l {params['l']} nf {fingers} m 1 guard 0 topc 1 botc 0 full_metal 1"
                f"{' min_allc 0' if fingers > 1 else ''}")
    if model == PFET:
        return f"w {params['w']} l {params['l']} nf {fingers} m 1 guard 0 topc 0 botc 1 full_metal 1"
    if model == MIM:
        return f"w {params['w']} l {params['l']} nx 1 ny 1 bconnect 1 tconnect 1"
    return f"l {params['l']} nx 1 m 1 guard 0 full_metal 1"


def script(cells: dict, gds: pathlib.Path) -> str:
    """cells maps each cell name to its model and parameters."""
    lines = [
        "# Device cells of the layout, one for each distinct device",
        "if {[catch {",
        "    load layout_devices",
    ]
    for index, (name, (model, params)) in enumerate(sorted(cells.items())):
        lines += [
            f"    box {index * 40}um 0 {index * 40}um 0",
            f"    magic::gencell {GENERATORS[model]} device{index} {generator_options(model, params)}",
            f"    cellname rename [instance list celldef device{index}] {name}",
        ]
    lines += [
        f"    gds write {gds}",
        "} message]} {",
        '    puts stderr "layout.tcl: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def run(tcl: pathlib.Path, gds: pathlib.Path) -> None:
    rcfile = kit.root() / "libs.tech" / "magic" / f"{kit.name()}.magicrc"
    if not rcfile.exists():
        raise LayoutError(f"magic: no start-up file {rcfile}")

    if gds.exists():
        gds.unlink()
    log = tcl.with_suffix(".log")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)]
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=tcl.parent, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LayoutError(f"magic: cannot run ({error})") from error
    if result.returncode != 0:
        raise LayoutError(f"magic: {tcl.name} exited with {result.returncode}, see {log}")
    if not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"magic: {tcl.name} wrote no {gds.name}, see {log}")
