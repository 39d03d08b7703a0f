"""Antenna check of a GDS by Magic, with the antenna rules of the kit's own sky130A.tech.

Magic reads the GDS, extracts every cell and runs antennacheck in debug mode, which prints
each violation in five lines. The script prints lines of its own around the check, so that a
check that stopped early or never ran reads as a failure and not as a clean layout. The nets
of the gates are read from the .ext files of the same run."""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cedil import kit
from cedil.layout.netlist import LayoutError

TOP = "doubler"
SCRIPT = "antenna.tcl"
LOG = "antenna.log"
MOSFET_CLASSES = ("mosfet", "msubckt", "asymmetric")

# Magic's log
EXTRACTING = re.compile(r"Extracting (\S+) into \1\.ext:")
START = "Running antenna checks."
END = "antennacheck finished."
STEPS = ("Reading extract file.", "Building flattened netlist.", START, END, "cedil: end")
CELL = re.compile(r"Cell: (\S+)")
PLANE = re.compile(r"Antenna violation detected at plane (\w+(?: contact)?)")
RATIO = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)")
GATE = re.compile(r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")
ANTENNA = re.compile(r"Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")
RECORD = (CELL, PLANE, RATIO, GATE, ANTENNA)
PROGRESS = re.compile(r"\s*\d+ gates analyzed\.")


class AntennaError(LayoutError):
    """Magic's antenna check did not run to its end, or its output cannot be read."""


@dataclass(frozen=True)
class Violation:
    """One gate net over an antenna limit on one plane, such as metal4, or the cuts on it,
    metal4 contact. Magic names the cell instance of the transistor whose gate it checked, and
    gives a rectangle of one of the gates on the net, in um. It compares all layers against
    one limit, the largest that it weighs, and scales the ratio to match: a local interconnect
    ratio of 75, its own limit, reads as 400."""

    cell: str
    layer: str
    ratio: float
    limit: float
    gate: tuple[float, float, float, float]
    nets: tuple[str, ...] = ()

    def line(self) -> str:
        left, bottom, right, top = self.gate
        nets = f", gate net {' or '.join(self.nets)}" if self.nets else ""
        return (f"{self.cell}: {self.layer} ratio {self.ratio:g} above the limit of {self.limit:g}{nets}, "
                f"a gate at ({left:g}, {bottom:g}) to ({right:g}, {top:g}) um")


@dataclass
class Reading:
    """The violations in the log of one run, and the cells that Magic extracted."""

    violations: list[Violation]
    cells: list[str]


def script(gds: Path, top: str) -> str:
    lines = [
        f"# Antenna check of {top} in {gds.name}, with the kit's antenna rules",
        "if {[catch {",
        "    crashbackups stop",
        "    drc off",
        f"    gds read {{{gds}}}",
        f"    if {{[lsearch -exact [cellname list top] {{{top}}}] < 0}} {{",
        f'        error "{gds.name} has no top cell {top}"',
        "    }",
        f"    load {{{top}}}",
        "    select top cell",
        '    puts "cedil: tech [tech name]"',
        '    puts "cedil: micron [cif scale out]"',
        "    extract do local",
        "    extract all",
        '    puts "cedil: feedback [feedback count]"',
        "    antennacheck debug",
        "    antennacheck",
        '    puts "cedil: feedback [feedback count]"',
        '    puts "cedil: end"',
        "} message]} {",
        '    puts stderr "antenna.tcl: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise AntennaError(f"magic: no number in {line!r}") from None
    if not math.isfinite(value):
        raise AntennaError(f"magic: {line!r} has no finite number")
    return value


def printed(lines: list[str], key: str) -> list[str]:
    """The values that the script printed under key."""
    return [line.split(" ", 2)[2] for line in lines if line.startswith(f"cedil: {key} ")]


def parse(text: str, top: str) -> Reading:
    """The violations in the log of one run on cell top. Raises AntennaError unless the log
    shows the extraction of top and the whole check, and every line of the check reads as part
    of a violation."""
    lines = text.splitlines()
    cells = [match[1] for match in map(EXTRACTING.fullmatch, lines) if match]
    if top not in cells:
        raise AntennaError(f"magic: the log shows no extraction of {top}")

    tech = printed(lines, "tech")
    if tech != [kit.name()]:
        raise AntennaError(f"magic: the log gives tech {tech}, not {kit.name()}")
    micron = printed(lines, "micron")
    if len(micron) != 1:
        raise AntennaError("magic: the log does not give the size of Magic's unit")
    unit = number(micron[0], "cedil: micron")

    # each step once, in order
    for step in STEPS:
        if lines.count(step) != 1:
            raise AntennaError(f"magic: the log has {step!r} {lines.count(step)} times, not once")
    where = [lines.index(step) for step in STEPS]
    if where != sorted(where):
        raise AntennaError("magic: the steps of the antenna check are out of order in the log")

    # violations
    violations, record = [], []
    for line in lines[lines.index(START) + 1:lines.index(END)]:
        if not record and PROGRESS.fullmatch(line):
            continue
        match = RECORD[len(record)].fullmatch(line)
        if not match:
            raise AntennaError(f"magic: cannot read {line!r} in the antenna check")
        record.append(match)
        if len(record) == len(RECORD):
            cell, plane, ratio, gate, _ = record
            violations.append(Violation(
                cell[1], plane[1], number(ratio[1], ratio[0]), number(ratio[2], ratio[0]),
                tuple(round(int(value) * unit, 3) for value in gate.groups())))
            record = []
    if record:
        raise AntennaError(f"magic: the antenna check ends inside a violation, after {record[-1][0]!r}")

    # Magic marks the areas of each violation as feedback, which gives a second tally that does
    # not depend on the debug lines. Feedback that the extraction left is taken off.
    feedback = printed(lines, "feedback")
    if len(feedback) != 2 or not all(value.isdigit() for value in feedback):
        raise AntennaError(f"magic: the log gives feedback counts {feedback}, not two")
    marked = int(feedback[1]) - int(feedback[0])
    if (marked > 0) != bool(violations):
        raise AntennaError(f"magic: the check marked {marked} areas but its log lists "
                           f"{len(violations)} violations")
    return Reading(violations, cells)


def read_extraction(path: Path) -> tuple[dict, dict, list]:
    """The instances, the joined node names and the gates of the transistors in one .ext file."""
    if not path.is_file():
        raise AntennaError(f"magic: no {path.name} after the extraction")
    uses, links, gates = {}, {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "use":
            uses[words[2]] = words[1]
        elif words[0] in ("merge", "equiv"):
            first, second = (word.strip('"') for word in words[1:3])
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
        elif words[0] == "device" and words[1] in MOSFET_CLASSES:
            # substrate, then gate
            nodes = [word.strip('"') for word in words if word.startswith('"')]
            if len(nodes) < 2:
                raise AntennaError(f"magic: no gate in {path.name}: {line!r}")
            gates.append(nodes[1])
    return uses, links, gates


def joined(name: str, links: dict) -> set:
    found, waiting = {name}, [name]
    while waiting:
        for other in links.get(waiting.pop(), ()):
            if other not in found:
                found.add(other)
                waiting.append(other)
    return found


def net_name(names: set) -> str:
    """The name a net goes by in the top cell: a label before a made-up name, and either before
    a name inside an instance."""
    return min(names, key=lambda name: ("/" in name, name.endswith("#"), name))


def gate_nets(folder: Path, top: str, cell: str) -> tuple[str, ...]:
    """The nets of the gates of the transistors in an instance of the top cell, or in the top
    cell itself, from the .ext files in folder."""
    uses, links, gates = read_extraction(folder / f"{top}.ext")
    if cell != top:
        if cell not in uses:
            return ()
        _, _, inside = read_extraction(folder / f"{uses[cell]}.ext")
        gates = [f"{cell}/{gate}" for gate in inside]
    return tuple(sorted({net_name(joined(gate, links)) for gate in gates}))


def check(gds: Path, top: str, folder: Path) -> list[Violation]:
    """Run Magic's antenna check on cell top of gds in folder, and return its violations."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"no {gds}")
    rcfile = kit.root() / "libs.tech" / "magic" / f"{kit.name()}.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"magic: no start-up file {rcfile}")

    # Old .ext files are removed, so that only this run's extraction is read.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*folder.glob("*.ext"), folder / SCRIPT, folder / LOG]:
        path.unlink(missing_ok=True)
    (folder / SCRIPT).write_text(script(gds, top))

    # magic
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), SCRIPT]
    try:
        with open(folder / LOG, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise AntennaError(f"magic: cannot run ({error})") from error
    if result.returncode != 0:
        raise AntennaError(f"magic: {SCRIPT} exited with {result.returncode}, see {folder / LOG}")
    reading = parse((folder / LOG).read_text(errors="replace"), top)

    # A layout without a transistor has no gate to check, and would read as clean.
    transistors = sum(len(read_extraction(folder / f"{cell}.ext")[2]) for cell in reading.cells)
    if transistors == 0:
        raise AntennaError(f"magic: no transistor extracted from {gds.name}, so no gate was checked")

    return [Violation(violation.cell, violation.layer, violation.ratio, violation.limit, violation.gate,
                      gate_nets(folder, top, violation.cell))
            for violation in reading.violations]


def main(folder: Path) -> int:
    folder = Path(folder)
    try:
        violations = check(folder / f"{TOP}.gds", TOP, folder / "antenna")
    except AntennaError as error:
        print(f"{folder}: {error}", file=sys.stderr)
        return 1

    for violation in violations:
        print(violation.line())
    if violations:
        print(f"antennas: FAIL ({len(violations)} violations)")
        return 1
    print("antennas: PASS")
    return 0
