"""Reading and checking of a block specification.

A specification is a small YAML file whose quantities carry their units as
strings, such as "200 MHz" or "35 fF". The reader checks the keys, converts each
quantity to a plain SI float and holds it to a plausible range. The first
problem found is raised as a SpecError that names the field by its dotted path.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import yaml

from cedil import kit

KIT = "sky130"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


class SpecError(ValueError):
    """A specification that cannot be used. The message starts with the field, if any."""

    def __init__(self, field: str | None, problem: str):
        self.field = field
        self.problem = problem
        super().__init__(f"{field}: {problem}" if field else problem)


@dataclass(frozen=True)
class Spec:
    """Block specification in SI base units."""

    block: str
    kit: str
    vddc: float  # V
    vddo: float  # V
    injection_frequency: float  # Hz
    injection_amplitudes: tuple[float, ...]  # V, peak on each input
    output_frequency: float  # Hz
    output_load: float  # F, per LO line
    reference_current: float  # A
    trim_bits: int
    core_current_budget: float  # A
    locking_range: float  # fraction of the centre frequency
    nfet: str
    pfet: str
    pfet_minimum_length: float  # m


# Top-level keys, with the keys of each section
LAYOUT = {
    "block": None,
    "kit": None,
    "supplies": ("vddc", "vddo"),
    "injection": ("frequency", "amplitudes"),
    "output": ("frequency", "load"),
    "reference_current": None,
    "trim_bits": None,
    "targets": ("core_current_budget", "locking_range"),
    "devices": ("nfet", "pfet", "pfet_minimum_length"),
}

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BLOCK_NAME = re.compile(r"[a-z0-9]+(?:-[a-z0-9]+)*")


def load(path: str | Path) -> Spec:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpecError(None, f"cannot be read, {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise SpecError(None, "is not UTF-8 text") from error
    return parse(text)


def parse(text: str) -> Spec:
    document = _read_yaml(text)
    _check_keys(document)

    def value(path: str):
        section, _, key = path.partition(".")
        return document[section][key] if key else document[section]

    def quantity(path: str, unit: str, **limits: str) -> Decimal:
        return _quantity(path, value(path), unit, **limits)

    # Names
    block = _name("block", value("block"))
    if not BLOCK_NAME.fullmatch(block):
        raise SpecError("block", f"{block!r} is not lower-case words and digits joined by hyphens")
    kit = _choice("kit", value("kit"), KIT)
    nfet = _choice("devices.nfet", value("devices.nfet"), NFET)
    pfet = _choice("devices.pfet", value("devices.pfet"), PFET)

    # Supplies
    vddc = _supply("supplies.vddc", value("supplies.vddc"))
    vddo = _supply("supplies.vddo", value("supplies.vddo"))

    # Injection and output
    injection_frequency = quantity("injection.frequency", "Hz", above="0 Hz", at_most="1 GHz")
    amplitudes = value("injection.amplitudes")
    if not isinstance(amplitudes, list) or not amplitudes:
        raise SpecError("injection.amplitudes", "must be a list of one or more values in V")
    core_supply = value("supplies.vddc")
    injection_amplitudes = tuple(
        _quantity(f"injection.amplitudes[{index}]", item, "V", above="0 V", at_most=core_supply)
        for index, item in enumerate(amplitudes)
    )
    output_frequency = quantity("output.frequency", "Hz")
    if output_frequency != 2 * injection_frequency:
        raise SpecError(
            "output.frequency",
            f"{value('output.frequency')} is not twice the injection frequency"
            f" of {value('injection.frequency')}",
        )
    output_load = quantity("output.load", "F", at_least="1 fF", at_most="1 pF")

    # Bias and trim
    reference_current = quantity("reference_current", "A", at_least="1 uA", at_most="100 uA")
    trim_bits = value("trim_bits")
    if isinstance(trim_bits, bool) or not isinstance(trim_bits, int):
        raise SpecError("trim_bits", f"{trim_bits!r} is not a whole number of bits")
    if not 1 <= trim_bits <= 6:
        raise SpecError("trim_bits", f"{trim_bits} is outside the range of 1 to 6 bits")

    # Targets
    core_current_budget = quantity("targets.core_current_budget", "A", above="0 A", at_most="10 mA")
    locking_range = quantity("targets.locking_range", "%", above="0 %", at_most="100 %")

    # The kit models pfet_01v8_lvt from 0.35 um up, so a shorter minimum cannot be simulated.
    pfet_minimum_length = quantity(
        "devices.pfet_minimum_length", "m", at_least="0.35 um", at_most="2 um"
    )

    return Spec(
        block=block,
        kit=kit,
        vddc=float(vddc),
        vddo=float(vddo),
        injection_frequency=float(injection_frequency),
        injection_amplitudes=tuple(float(amplitude) for amplitude in injection_amplitudes),
        output_frequency=float(output_frequency),
        output_load=float(output_load),
        reference_current=float(reference_current),
        trim_bits=trim_bits,
        core_current_budget=float(core_current_budget),
        locking_range=float(locking_range),
        nfet=nfet,
        pfet=pfet,
        pfet_minimum_length=float(pfet_minimum_length),
    )


class _Loader(yaml.SafeLoader):
    """Safe loader that refuses a key given twice instead of keeping the last one."""


def _construct_mapping(loader: _Loader, node: yaml.MappingNode) -> dict:
    loader.flatten_mapping(node)
    mapping = loader.construct_mapping(node, deep=True)
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=True)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"{key!r} is given twice", key_node.start_mark
            )
        seen.add(key)
    return mapping


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


def _read_yaml(text: str) -> dict:
    try:
        document = yaml.load(text, Loader=_Loader)
    except yaml.MarkedYAMLError as error:
        field = _yaml_field(text, error)
        raise SpecError(field, f"not valid YAML: {_yaml_problem(error)}") from error
    except yaml.YAMLError as error:
        raise SpecError(None, f"not valid YAML: {error}") from error

    if not isinstance(document, dict):
        found = "an empty file" if document is None else f"a {type(document).__name__}"
        raise SpecError(None, f"the top level must be a mapping of fields, found {found}")
    return document


def _yaml_field(text: str, error: yaml.MarkedYAMLError) -> str | None:
    # Name the field at an open quote or bracket, which the context mark points
    # at, since the parser gives up far past it. A block's context mark is only
    # where the block began, so the problem mark is nearer the fault there.
    mark = error.context_mark
    if mark is None or "block" in (error.context or ""):
        mark = error.problem_mark
    return _key_path(text, mark.line) if mark else None


def _yaml_problem(error: yaml.MarkedYAMLError) -> str:
    problem = error.problem or "unreadable"
    if error.problem_mark:
        problem += f" at {_position(error.problem_mark)}"
    if error.context and error.context_mark:
        problem += f", {error.context} from {_position(error.context_mark)}"
    return problem


def _position(mark: yaml.Mark) -> str:
    return f"line {mark.line + 1}, column {mark.column + 1}"


def _key_path(text: str, line: int) -> str | None:
    """Dotted path of the block-style key written on a line, found by indentation."""
    lines = text.splitlines()
    if line >= len(lines):
        return None
    key = re.compile(r"( *)([A-Za-z_][\w-]*)\s*:")
    match = key.match(lines[line])
    if not match:
        return None

    path = [match.group(2)]
    indent = len(match.group(1))
    for above in reversed(lines[:line]):
        if indent == 0:
            break
        match = key.match(above)
        if match and len(match.group(1)) < indent:
            path.insert(0, match.group(2))
            indent = len(match.group(1))
    return ".".join(path)


def _check_keys(document: dict) -> None:
    for key in document:
        if key not in LAYOUT:
            raise SpecError(str(key), f"unknown key, expected one of {', '.join(LAYOUT)}")

    for section, keys in LAYOUT.items():
        if section not in document:
            raise SpecError(section, "missing")
        if keys is None:
            continue
        content = document[section]
        if not isinstance(content, dict):
            raise SpecError(section, f"must be a mapping of {', '.join(keys)}")
        for key in content:
            if key not in keys:
                expected = ", ".join(keys)
                raise SpecError(f"{section}.{key}", f"unknown key, expected one of {expected}")
        for key in keys:
            if key not in content:
                raise SpecError(f"{section}.{key}", "missing")


def _name(path: str, value) -> str:
    if not isinstance(value, str) or not value:
        raise SpecError(path, f"{value!r} is not a name")
    return value


def _choice(path: str, value, allowed: str) -> str:
    name = _name(path, value)
    if name != allowed:
        raise SpecError(path, f"{name!r} is not supported, the only choice is {allowed}")
    return name


def _convert(text: str, unit: str) -> Decimal | None:
    """Value of a quantity such as "35 fF" in SI base units, or None if it is not one.

    Decimal keeps "350 nm" and "0.35 um" equal, so inclusive limits and the
    doubling check hold exactly.
    """
    if unit == "%":
        match = re.fullmatch(rf"\s*({NUMBER})\s*%\s*", text)
        return Decimal(match.group(1)).scaleb(-2) if match else None
    match = re.fullmatch(rf"\s*({NUMBER})\s*([{''.join(PREFIXES)}]?){re.escape(unit)}\s*", text)
    return Decimal(match.group(1)).scaleb(PREFIXES[match.group(2)]) if match else None


def _supply(path: str, value) -> Decimal:
    amount = _quantity(path, value, "V", at_least="0.5 V")
    if amount > _convert(f"{kit.HIGHEST_SUPPLY:g} V", "V"):
        raise SpecError(path, f"{value} is above {kit.HIGHEST_SUPPLY:g} V, the top of the gm/ID tables' VGS and VDS")
    return amount


def _quantity(
    path: str,
    value,
    unit: str,
    above: str | None = None,
    at_least: str | None = None,
    at_most: str | None = None,
) -> Decimal:
    if value is None:
        raise SpecError(path, f"has no value, a value in {unit} is wanted")
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        raise SpecError(path, f"the bare number {value} has no unit, a value in {unit} is wanted")
    amount = _convert(value, unit) if isinstance(value, str) else None
    if amount is None:
        raise SpecError(path, f"{value!r} is not a value in {unit}")

    if above is not None and not amount > _convert(above, unit):
        raise SpecError(path, f"{value} is out of range, it must be above {above}")
    if at_least is not None and amount < _convert(at_least, unit):
        raise SpecError(path, f"{value} is below the lower limit of {at_least}")
    if at_most is not None and amount > _convert(at_most, unit):
        raise SpecError(path, f"{value} is above the upper limit of {at_most}")
    return amount
