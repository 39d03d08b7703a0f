"""The device list read from devices.json and split into the instances that are drawn."""

import json
import math
import pathlib
from dataclasses import dataclass, field

from cedil.circuit import MIM, NFET, PFET, POLY_RESISTOR, Device
from cedil.layout import rules

MODELS = (NFET, PFET, MIM, POLY_RESISTOR)
PINS = {NFET: "dgsb", PFET: "dgsb", MIM: ("c0", "c1"), POLY_RESISTOR: "pmb"}

GROUND = "VSS"
SUPPLY = "VDDC"


class LayoutError(Exception):
    """A step of the layout build failed or its input cannot be drawn."""


@dataclass
class Instance:
    """One drawn cell: a whole device, one parallel part of a wide one, or a dummy."""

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
        if device.model == POLY_RESISTOR and device.pins["b"] != GROUND:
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
        return f"{model[:4]}_lvt_w{nm(params['w'])}_l{nm(params['l'])}"
    if model == MIM:
        return f"mim_w{nm(params['w'])}_l{nm(params['l'])}"
    return f"hpoly_l{nm(params['l'])}"


def instances(circuit: Circuit) -> list:
    """Wide transistors become equal parallel instances of the same length."""
    parts = []
    for device in circuit.devices:
        if device.is_fet:
            count = max(1, math.ceil(device.params["w"] / rules.FINGER_WIDTH_MAX - 1e-9))
            width = snap(device.params["w"] / count)
            if width < 0.42:
                raise LayoutError(f"{device.name} would be drawn {width} um wide, below the model's 0.42 um")
            if abs(width * count - device.params["w"]) > rules.WIDTH_TOLERANCE * device.params["w"]:
                raise LayoutError(f"{device.name} is {device.params['w']} um wide, which {count} instances on the "
                                  f"{rules.SIZE_GRID} um grid cannot draw within {rules.WIDTH_TOLERANCE:.1%}")
            length = snap(device.params["l"])
            if abs(length - device.params["l"]) > 1e-6:
                raise LayoutError(f"{device.name} has L = {device.params['l']} um, off the {rules.SIZE_GRID} um grid "
                                  "that the generators draw")
            params = {"w": width, "l": length}
            nets = {"left": device.pins["s"], "right": device.pins["d"], "gate": device.pins["g"]}
            for index in range(count):
                name = device.name if count == 1 else f"{device.name}_{index}"
                parts.append(Instance(name, device.name, device.model, cell_name(device.model, params),
                                      dict(nets), device.group, device.role, params=params))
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


def dummy(model: str, params: dict, name: str) -> Instance:
    rail = GROUND if model == NFET else SUPPLY
    return Instance(name, name, model, cell_name(model, params),
                    {"left": rail, "right": rail, "gate": rail}, "dummy", dummy=True, params=dict(params))
