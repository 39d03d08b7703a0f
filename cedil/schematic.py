"""Writes the doubler's xschem schematic from the device list and netlists it with xschem."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from cedil import kit
from cedil.circuit import EXTRA_HIGH_RESISTOR, MIM, NFET, PFET, POLY_RESISTOR, PORTS, Device

# pin offsets of the kit's symbols, read from their B lines
PIN_OFFSETS = {
    NFET: {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    PFET: {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    MIM: {"c0": (0, -30), "c1": (0, 30)},
    POLY_RESISTOR: {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
    EXTRA_HIGH_RESISTOR: {"p": (0, -30), "m": (0, 30), "b": (-20, 0)},
}
SYMBOL_PIN_NAMES = {
    NFET: {"D": "d", "G": "g", "S": "s", "B": "b"},
    PFET: {"D": "d", "G": "g", "S": "s", "B": "b"},
    MIM: {"c0": "c0", "c1": "c1"},
    POLY_RESISTOR: {"P": "p", "M": "m", "B": "b"},
    EXTRA_HIGH_RESISTOR: {"P": "p", "M": "m", "B": "b"},
}
INPUTS = ("INP", "INN", "IBIAS", "TRIM0", "TRIM1", "TRIM2")
OUTPUTS = ("LOP", "LON")
COLUMNS = 8
PITCH = 200

# lines with which xschem opens every log, before it reads the schematic
STARTUP = re.compile(r"(Using run time directory|Sourcing) ")


class SchematicError(RuntimeError):
    pass


def kit_symbol_dir() -> Path:
    return kit.root() / "libs.tech/xschem"


def read_pin_offsets(symbol: Path) -> dict:
    """Pin centres of a symbol file, keyed by pin name."""
    pins = {}
    number = r"(-?[0-9.]+)"
    for line in symbol.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        match = re.match(rf"B 5 {number} {number} {number} {number} \{{name=(\w+)", line)
        if not match:
            raise SchematicError(f"{symbol}: unreadable pin line {line!r}")
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _attributes(device: Device) -> str:
    p = device.params
    if device.is_fet:
        return (f"name={device.name} L={p['l']} W={p['w']} nf=1 mult={p['m']} "
                f"model={device.model} spiceprefix=X")
    if device.model == MIM:
        return f"name={device.name} W={p['w']} L={p['l']} MF=1 model={device.model} spiceprefix=X"
    return f"name={device.name} L={p['l']} mult=1 model={device.model} spiceprefix=X"


def schematic_text(parts: list[Device]) -> str:
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # ports in the port table's order
    for index, port in enumerate(PORTS):
        symbol = "ipin.sym" if port in INPUTS else "opin.sym" if port in OUTPUTS else "iopin.sym"
        lines.append(f"C {{{symbol}}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
        lines.append(f"C {{lab_pin.sym}} -400 {index * 40} 0 1 {{name=l{index + 1} lab={port}}}")

    # devices on a grid, each pin tied to its net by a label
    label = len(PORTS)
    for index, device in enumerate(parts):
        x = (index % COLUMNS) * PITCH
        y = (index // COLUMNS) * PITCH
        lines.append(f"C {{sky130_fd_pr/{device.model}.sym}} {x} {y} 0 0 {{{_attributes(device)}}}")
        for pin, (dx, dy) in PIN_OFFSETS[device.model].items():
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx >= 0 else 1} "
                         f"{{name=l{label} lab={device.pins[pin]}}}")
    return "\n".join(lines) + "\n"


def check_pin_offsets() -> None:
    """The offsets above must still match the kit's symbols."""
    for model, offsets in PIN_OFFSETS.items():
        symbol = kit_symbol_dir() / "sky130_fd_pr" / f"{model}.sym"
        found = read_pin_offsets(symbol)
        for symbol_pin, pin in SYMBOL_PIN_NAMES[model].items():
            if symbol_pin not in found:
                raise SchematicError(f"{symbol}: no pin {symbol_pin}")
            if found[symbol_pin] != offsets[pin]:
                raise SchematicError(f"{symbol}: pin {symbol_pin} at {found[symbol_pin]}, expected {offsets[pin]}")


def netlist(schematic: Path, output: Path) -> Path:
    """Runs xschem in batch; the top level must come out as an active subcircuit."""
    schematic, output = schematic.resolve(), output.resolve()
    rcfile = kit_symbol_dir() / "xschemrc"
    Path(os.environ.get("HOME", "/root"), ".xschem").mkdir(parents=True, exist_ok=True)

    # xschem closes its stdout and stderr when its stdin is a file or /dev/null, as under
    # make, so its messages are read from a log file.
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder, "xschem.log")
        command = [
            "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
            "--tcl", "set top_is_subckt 1; set undo_type memory", "--log", str(log),
            "-o", str(output.parent), "-N", output.name, str(schematic),
        ]
        result = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent,
                                stdin=subprocess.DEVNULL)
        messages = log.read_text(errors="replace") if log.is_file() else ""

    # xschem writes the netlist even when it reports errors, and make would take it as built
    if result.returncode != 0 or not output.is_file():
        output.unlink(missing_ok=True)
        raise SchematicError(f"xschem failed ({result.returncode}) on {schematic}:\n"
                             f"{_xschem_text(messages, result)}")
    header = subckt_header(output.read_text())
    if header != ["doubler", *PORTS]:
        output.unlink()
        raise SchematicError(f"{output}: top level is {header}, expected doubler {' '.join(PORTS)}; "
                             "the netlist is removed")
    return output


def _xschem_text(messages: str, result: subprocess.CompletedProcess) -> str:
    """xschem's own messages without its start-up lines, or whatever it printed."""
    lines = [line for line in messages.splitlines() if line.strip() and not STARTUP.match(line)]
    return "\n".join(lines) or result.stderr.strip() or result.stdout.strip() or "xschem gave no message"


def subckt_header(text: str) -> list[str]:
    """Name and ports of the first active .subckt, continuation lines joined."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    return []


def write(parts: list[Device], folder: Path) -> Path:
    check_pin_offsets()
    schematic = folder / "doubler.sch"
    schematic.write_text(schematic_text(parts))
    return netlist(schematic, folder / "doubler.spice")
