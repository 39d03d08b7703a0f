"""The device list read from devices.json and split into the instances that are drawn."""

import json
import math
import pathlib
from dataclasses import dataclass, field

from cedil.circuit import EXTRA_HIGH_RESISTOR, MIM, NFET, PFET, POLY_RESISTOR, RESISTORS, Device
from cedil.layout import rules

MODELS = (NFET, PFET, MIM, *RESISTORS)
PINS = {NFET: "dgsb", PFET: "dgsb", MIM: ("c0", "c1"), POLY_RESISTOR: "pmb", EXTRA_HIGH_RESISTOR: "pmb"}

GROUND = "VSS"
SUPPLY = "VDDC"


class LayoutError(Exception):
    """A step of the layout build failed or its input cannot be drawn."""


@dataclass
class Instance:
    """One drawn cell: a whole device or a dummy. A transistor's source is on its even strips,
    counted from the left, and its drain on the odd ones."""

    name: str
    device: str
    model: str
    cell: str
    nets: dict
    group: str = ""
    role: str = ""
    dummy: bool = False
    params: dict = field(default_factory=dict)


@dataclass
class Circuit:
    cell: str
    ports: list
    devices: list

    def nets(self) -> set:
        return {net for device in self.devices for net in device.pins.values()}


def load(path: pathlib.Path) -> Circuit:
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"reading {path}: {error}") from error

    try:
        devices = [
            Device(item["name"], item["model"], dict(item["pins"]), dict(item["params"]),
                   item["group"], item["role"])
            for item in data["devices"]
        ]
        circuit = Circuit(data["cell"], list(data["ports"]), devices)
    except (KeyError, TypeError) as error:
        raise LayoutError(f"{path}: device list lacks {error}") from error
    check(circuit)
    return circuit


def check(circuit: Circuit) -> None:
    for device in circuit.devices:
        if device.model not in MODELS:
            raise LayoutError(f"device {device.name} has model {device.model}, which the layout cannot draw")
        if set(device.pins) != set(PINS[device.model]):
            raise LayoutError(f"device {device.name} has pins {sorted(device.pins)}, "
                              f"expected {sorted(PINS[device.model])}")
        if device.model == NFET and device.pins["b"] != GROUND:
            raise LayoutError(f"nfet {device.name} has its body on {device.pins['b']}, not {GROUND}")
        if device.model == PFET and device.pins["b"] != SUPPLY:
            raise LayoutError(f"pfet {device.name} has its body on {device.pins['b']}, not {SUPPLY}")
        if device.model in RESISTORS and device.pins["b"] != GROUND:
            raise LayoutError(f"resistor {device.name} has its body on {device.pins['b']}, not {GROUND}")
        if device.is_fet and device.pins["g"] in (GROUND, SUPPLY):
            raise LayoutError(f"{device.name} has its gate on the supply {device.pins['g']}")
        if device.model == NFET and SUPPLY in (device.pins["d"], device.pins["s"]):
            raise LayoutError(f"nfet {device.name} reaches {SUPPLY}, which the nfet row has no rail for")
        if device.model == PFET and GROUND in (device.pins["d"], device.pins["s"]):
            raise LayoutError(f"pfet {device.name} reaches {GROUND}, which the pfet row has no rail for")

    missing = [port for port in circuit.ports if port not in circuit.nets()]
    if missing:
        raise LayoutError(f"ports {', '.join(missing)} reach no device")


def snap(value: float) -> float:
    return round(round(value / rules.SIZE_GRID) * rules.SIZE_GRID, 3)


def cell_name(model: str, params: dict) -> str:
    def nm(value):
        return int(round(value * 1000))

    if model in (NFET, PFET):
        fingers = params.get("nf", 1)
        suffix = f"_f{fingers}" if fingers > 1 else ""
        return f"{model[:4]}_lvt_w{nm(params['w'])}_l{nm(params['l'])}{suffix}"
    if model == MIM:
        return f"mim_w{nm(params['w'])}_l{nm(params['l'])}"
    return f"{'xhpoly' if model == EXTRA_HIGH_RESISTOR else 'hpoly'}_l{nm(params['l'])}"


# The DAC's legs are drawn in this many pieces, two in each half of the core and mirrored
# about the centre line, so that every leg has the same centroid.
DAC_PIECES = 4


def instances(circuit: Circuit) -> list:
    """One instance for each device, or DAC_PIECES for a leg of the DAC. A transistor's m copies,
    and the equal parts of a wide one, become the fingers of that instance."""
    parts = []
    for device in circuit.devices:
        if device.is_fet and device.group == "dac":
            parts += pieces(transistor(device))
        elif device.is_fet:
            parts.append(transistor(device))
        elif device.model == MIM:
            params = {"w": snap(device.params["w"]), "l": snap(device.params["l"])}
            parts.append(Instance(device.name, device.name, device.model, cell_name(device.model, params),
                                  {"top": device.pins["c0"], "bottom": device.pins["c1"]},
                                  device.group, device.role, params=params))
        else:
            params = {"l": snap(device.params["l"])}
            parts.append(Instance(device.name, device.name, device.model, cell_name(device.model, params),
                                  {"p": device.pins["p"], "m": device.pins["m"]},
                                  device.group, device.role, params=params))
    return parts


def transistor(device: Device) -> Instance:
    copies = device.params.get("m", 1)
    if copies != int(copies) or copies < 1:
        raise LayoutError(f"{device.name} has m = {copies}, not a whole number of parallel devices")
    count = max(1, math.ceil(device.params["w"] / rules.FINGER_WIDTH_MAX - 1e-9))
    width = snap(device.params["w"] / count)
    if width < 0.42:
        raise LayoutError(f"{device.name} would be drawn {width} um wide, below the model's 0.42 um")
    if abs(width * count - device.params["w"]) > rules.WIDTH_TOLERANCE * device.params["w"]:
        raise LayoutError(f"{device.name} is {device.params['w']} um wide, which {count} fingers on the "
                          f"{rules.SIZE_GRID} um grid cannot draw within {rules.WIDTH_TOLERANCE:.1%}")
    length = snap(device.params["l"])
    if abs(length - device.params["l"]) > 1e-6:
        raise LayoutError(f"{device.name} has L = {device.params['l']} um, off the {rules.SIZE_GRID} um grid "
                          "that the generators draw")
    params = {"w": width, "l": length, "nf": count * int(copies)}
    nets = {"left": device.pins["s"], "right": device.pins["d"], "gate": device.pins["g"]}
    return Instance(device.name, device.name, device.model, cell_name(device.model, params), nets,
                    device.group, device.role, params=params)


def pieces(whole: Instance) -> list:
    """A transistor split into DAC_PIECES instances of nearly equal finger counts, the larger
    first, or into one a finger when it has fewer fingers than that."""
    fingers = whole.params["nf"]
    count = min(DAC_PIECES, fingers)
    found = []
    for index in range(count):
        share = fingers // count + (1 if index < fingers % count else 0)
        params = {**whole.params, "nf": share}
        found.append(Instance(f"{whole.name}.{index}", whole.device, whole.model, cell_name(whole.model, params),
                              dict(whole.nets), whole.group, whole.role, params=params))
    return found


def single_finger(params: dict) -> dict:
    return {**params, "nf": 1}


def kinds(parts: list) -> dict:
    """Model and parameters of every cell that the layout may use, by cell name: those of the
    instances, and a single finger of each transistor for the dummies."""
    found = {part.cell: (part.model, part.params) for part in parts}
    for part in parts:
        if part.model in (NFET, PFET):
            params = single_finger(part.params)
            found.setdefault(cell_name(part.model, params), (part.model, params))
    return found


def dummy(model: str, params: dict, name: str) -> Instance:
    rail = GROUND if model == NFET else SUPPLY
    params = single_finger(params)
    return Instance(name, name, model, cell_name(model, params),
                    {"left": rail, "right": rail, "gate": rail}, "dummy", dummy=True, params=params)
