"""Tables 1 and 2 of the current-reuse ILFM paper, read from the project's copies of its text.

The text was extracted from the published article. Each table cell stands on lines of its
own, and cells are parted by lines that hold a single tab. Table 1 puts each cell on one
line that starts with a tab."""

import re
from dataclasses import dataclass
from pathlib import Path

TABLE1 = Path(__file__).resolve().parent.parent / "tests/fixtures/ilfm-table1.txt"
TABLE2 = Path(__file__).resolve().parent.parent / "tests/fixtures/ilfm-table2.txt"

# input capacitance of the output buffer, added to C1 (Section 2.3)
BUFFER_LOAD = 26.3e-15

UNITS = {"pH": 1e-12, "fF": 1e-15, "": 1.0}
RESONATOR_PARAMETERS = ("L1", "L2", "L3", "k", "C1", "C2")
GROUPED_ROWS = {"Output freq. locking range": ("GHz", "%"), "Phase noise (dBc/Hz)": ("At 100 kHz", "At 1 MHz")}
COLUMN = re.compile(r"^(This Work|\[\d+\])")
NUMBER = r"[0-9]+(?:\.[0-9]+)?"
DASHES = str.maketrans({"\u2013": "-", "\u2212": "-"})


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    """One column of Table 2, with the figures that the locking range and FoM need."""

    reference: str
    low_ghz: float
    high_ghz: float
    range_printed: str
    power_mw: float
    fom_printed: str | None

    @property
    def range_percent(self) -> float:
        return float(self.range_printed)


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error


def resonator(path: Path = TABLE1) -> dict:
    """L1, L2, L3, k, C1 and C2 of Table 1, in henry, farad and plain numbers."""
    cells = [line.strip() for line in read_text(path).splitlines() if line.startswith("\t") and line.strip()]
    if len(cells) % 2:
        raise TableError(f"{path}: Table 1 has an odd number of cells ({len(cells)})")
    pairs = dict(zip(cells[0::2], cells[1::2]))

    values = {}
    for name in RESONATOR_PARAMETERS:
        if name not in pairs:
            raise TableError(f"{path}: Table 1 has no {name}")
        match = re.fullmatch(rf"({NUMBER})\s*(pH|fF|)", pairs[name])
        if not match:
            raise TableError(f"{path}: Table 1 gives {name} as {pairs[name]!r}")
        values[name] = float(match.group(1)) * UNITS[match.group(2)]
    return values


def cells(text: str) -> tuple[list[str], str]:
    """Table 2's cells in reading order, and the footnote line that ends it."""
    groups, current = [], []
    for line in text.splitlines()[1:]:
        if line == "\t":
            groups.append(" ".join(current))
            current = []
        elif line.strip():
            current.append(line.strip())

    # the last cell runs into the footnote, which has no tab line before it
    tail = [line for line in current if not line.startswith("FoM:")]
    footnote = [line for line in current if line.startswith("FoM:")]
    if not footnote:
        raise TableError("Table 2 ends without its footnote")
    groups.append(" ".join(tail))
    return groups, footnote[0]


def rows(text: str) -> tuple[list[str], dict]:
    """Column names and a mapping from row label to its cells, one per column.

    A grouped row such as the locking range has one entry per unit, for example
    'Output freq. locking range / GHz'."""
    groups, _ = cells(text)
    columns = []
    while groups and COLUMN.match(groups[0]):
        columns.append(groups.pop(0))
    if not columns:
        raise TableError("Table 2 has no column headings")

    table, position = {}, 0
    while position < len(groups):
        label = groups[position]
        position += 1
        for unit in GROUPED_ROWS.get(label, (None,)):
            key = label
            if unit is not None:
                if position >= len(groups) or groups[position] != unit:
                    raise TableError(f"Table 2 row {label!r} lacks its {unit!r} part")
                key = f"{label} / {unit}"
                position += 1
            values = groups[position:position + len(columns)]
            if len(values) < len(columns):
                raise TableError(f"Table 2 row {key!r} has {len(values)} cells for {len(columns)} columns")
            table[key] = values
            position += len(columns)
    return columns, table


def band(cell: str) -> tuple[float, float]:
    match = re.fullmatch(rf"({NUMBER})-({NUMBER})(?:\s*\^)?", cell.translate(DASHES))
    if not match:
        raise TableError(f"Table 2 locking range {cell!r} is not a band in GHz")
    return float(match.group(1)), float(match.group(2))


def power(cell: str) -> float:
    """The total power where the table gives it, else the core's (marked '*')."""
    match = re.fullmatch(rf"(?:({NUMBER})\s*)?(?:\(({NUMBER})\s*\*\))?", cell.strip())
    if not match or not (match.group(1) or match.group(2)):
        raise TableError(f"Table 2 power {cell!r} is not a figure in mW")
    return float(match.group(1) or match.group(2))


def designs(path: Path = TABLE2) -> list[Design]:
    """Every column of Table 2 whose output locking range is given in GHz."""
    columns, table = rows(read_text(path))
    needed = ("Output freq. locking range / GHz", "Output freq. locking range / %",
              "Total power consumption (mW)", "FoM (%/mW)")
    for key in needed:
        if key not in table:
            raise TableError(f"{path}: Table 2 has no row {key!r}")

    found = []
    for index, column in enumerate(columns):
        ghz = table[needed[0]][index]
        if ghz.strip() == "-":
            continue
        low, high = band(ghz)
        printed = table[needed[1]][index].strip()
        if not re.fullmatch(NUMBER, printed):
            raise TableError(f"{path}: Table 2 gives the range of {column} as {printed!r}")
        fom = table[needed[3]][index].strip()
        if fom == "-":
            fom = None
        elif not re.fullmatch(NUMBER, fom):
            raise TableError(f"{path}: Table 2 gives the FoM of {column} as {fom!r}")
        found.append(Design(column.split()[0] if column.startswith("[") else column, low, high, printed, power(table[needed[2]][index]), fom))
    return found


def decimals(printed: str) -> int:
    return len(printed.split(".")[1]) if "." in printed else 0


def same_to_printed_digits(value: float, printed: str) -> bool:
    return round(value, decimals(printed)) == float(printed)
