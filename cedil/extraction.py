"""Wiring capacitance of the nets of a flat extracted netlist.

Magic's "rc" netlist splits each net into nodes named after it, such as a1__a_n4361_4604t13,
joins them by resistors and hangs the wiring capacitance on them. The net of a node is the
part of its name before the first "__", without case, and a net's wiring is the sum of every
capacitor with a terminal on one of its nodes."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

RING_NETS = ("A1", "A2", "A3", "B1", "B2", "B3")
WIRING_LIMIT = 10e-15  # F on each ring net, the layout target

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?|[+-]?nan|[+-]?inf(?:inity)?)(meg|[tgkmunpfa])?",
                   re.IGNORECASE)
CARDS = (".subckt", ".ends", ".end")


class ExtractionError(ValueError):
    pass


def parse_value(text: str) -> float:
    """A SPICE number with its engineering suffix, such as 1.02045e-16, 20f or 1.5meg."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"value {text!r} does not parse")
    value = float(match.group(1)) * SCALES[(match.group(2) or "").lower()]
    if not math.isfinite(value):
        raise ValueError(f"value {text!r} is not finite")
    if value < 0:
        raise ValueError(f"value {text!r} is negative")
    return value


def net_of(node: str) -> str:
    return node.split("__", 1)[0].lower()


@dataclass(frozen=True)
class Netlist:
    path: Path
    capacitors: tuple[tuple[str, str, float], ...]
    resistors: int
    devices: int
    nets: frozenset[str]

    def wiring(self, net: str) -> float:
        """Farads on the net, a capacitor between two nets counted fully on each."""
        net = net.lower()
        return sum(value for first, second, value in self.capacitors if net in (net_of(first), net_of(second)))


def cards(path: Path) -> list[tuple[int, str]]:
    """Each card with the number of its first line, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: {error.strerror or error}") from error

    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ExtractionError(f"{path}:{number}: a continuation line with no card before it")
            first, card = joined[-1]
            joined[-1] = (first, f"{card} {stripped[1:].strip()}")
        else:
            joined.append((number, stripped))
    return joined


def _two_terminal(path: Path, number: int, fields: list[str]) -> tuple[str, str, float]:
    kind = "capacitor" if fields[0][0] in "Cc" else "resistor"
    if len(fields) != 4:
        raise ExtractionError(f"{path}:{number}: {kind} line of {len(fields)} fields, "
                              "expected a name, two nodes and a value")
    try:
        value = parse_value(fields[3])
    except ValueError as error:
        raise ExtractionError(f"{path}:{number}: {kind} {fields[0]}: {error}") from error
    return fields[1], fields[2], value


def read(path: Path) -> Netlist:
    """The capacitors, element counts and nets of a netlist holding one flat .subckt."""
    path = Path(path)
    capacitors, resistors, devices, nodes = [], 0, 0, set()
    state = "before"
    for number, card in cards(path):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword.startswith("."):
            if keyword not in CARDS:
                raise ExtractionError(f"{path}:{number}: unexpected card {fields[0]}")
            if keyword == ".subckt":
                if state != "before":
                    raise ExtractionError(f"{path}:{number}: a second .subckt, the netlist must be flat")
                state = "inside"
                nodes.update(field for field in fields[2:] if "=" not in field)
            elif keyword == ".ends":
                if state != "inside":
                    raise ExtractionError(f"{path}:{number}: .ends without a .subckt")
                state = "after"
            continue

        if state == "before":
            raise ExtractionError(f"{path}:{number}: no .subckt before element {fields[0]}")
        if state == "after":
            raise ExtractionError(f"{path}:{number}: element {fields[0]} after .ends")
        if keyword[0] in "cr":
            first, second, value = _two_terminal(path, number, fields)
            nodes.update((first, second))
            if keyword[0] == "c":
                capacitors.append((first, second, value))
            else:
                resistors += 1
        elif keyword[0] == "x":
            # nodes lie between the name and the model, which is the last field without "="
            bare = [field for field in fields[1:] if "=" not in field]
            if len(bare) < 2:
                raise ExtractionError(f"{path}:{number}: device {fields[0]} has no nodes and model")
            nodes.update(bare[:-1])
            devices += 1
        else:
            raise ExtractionError(f"{path}:{number}: element {fields[0]} is not a capacitor, resistor or device")

    if state == "before":
        raise ExtractionError(f"{path}: no .subckt")
    if state == "inside":
        raise ExtractionError(f"{path}: .subckt without .ends")
    return Netlist(path, tuple(capacitors), resistors, devices, frozenset(net_of(node) for node in nodes))


def ring_wiring(netlist: Netlist, nets: tuple[str, ...] = RING_NETS) -> dict[str, float]:
    """Farads on each ring net. A net that has no node fails, since it would read as no wiring."""
    missing = [net for net in nets if net.lower() not in netlist.nets]
    if missing:
        raise ExtractionError(f"{netlist.path}: no node of ring net {', '.join(missing)}")
    return {net: netlist.wiring(net) for net in nets}


def worst(wiring: dict[str, float]) -> tuple[str, float]:
    """The net with the most wiring, the first of equals."""
    net = max(wiring, key=wiring.__getitem__)
    return net, wiring[net]


def over(wiring: dict[str, float], limit: float = WIRING_LIMIT) -> list[str]:
    return [net for net, value in wiring.items() if value > limit]
