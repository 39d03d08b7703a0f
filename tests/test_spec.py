import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from cedil import kit
from cedil.spec import SpecError, load, parse

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "wake-rx-400.yaml"
CASES = Path(__file__).resolve().parent / "cases"


def rejected(case: str) -> SpecError:
    with pytest.raises(SpecError) as caught:
        load(CASES / case)
    return caught.value


def names(error: SpecError, field: str) -> bool:
    return error.field == field and str(error).startswith(f"{field}: ")


def test_committed_spec():
    spec = load(SPEC)

    assert spec.block == "wake-rx-400"
    assert spec.kit == "sky130"
    assert (spec.vddc, spec.vddo) == (1.0, 1.0)
    assert spec.injection_frequency == 200e6
    assert spec.injection_amplitudes == (0.1, 0.2)
    assert spec.output_frequency == 400e6
    assert spec.output_load == 35e-15
    assert spec.reference_current == 5e-6
    assert spec.trim_bits == 3
    assert spec.core_current_budget == 250e-6
    assert spec.locking_range == 0.15
    assert (spec.nfet, spec.pfet) == ("nfet_01v8_lvt", "pfet_01v8_lvt")
    assert spec.pfet_minimum_length == 0.35e-6


def test_spec_is_frozen():
    spec = load(SPEC)
    with pytest.raises(AttributeError):
        spec.vddc = 1.2


def test_missing_field():
    error = rejected("missing-field.yaml")
    assert names(error, "supplies.vddo")
    assert "missing" in str(error)


def test_unknown_key():
    error = rejected("unknown-key.yaml")
    assert names(error, "supplies.vss")
    assert "unknown key" in str(error)


@pytest.mark.parametrize(
    "case, field, line",
    [
        ("garbled-colon.yaml", "supplies.vddc", 6),
        ("garbled-bracket.yaml", "injection.amplitudes", 13),
        ("duplicate-key.yaml", "supplies.vddc", 8),
    ],
)
def test_garbled_yaml(case, field, line):
    error = rejected(case)
    assert names(error, field)
    assert "not valid YAML" in str(error)
    assert f"line {line}, column" in str(error)


def test_top_level_not_a_mapping():
    error = rejected("not-a-mapping.yaml")
    assert error.field is None
    assert "top level must be a mapping" in str(error)


def test_wrong_unit():
    error = rejected("wrong-unit.yaml")
    assert names(error, "injection.frequency")
    assert "'200 mV' is not a value in Hz" in str(error)


def test_bare_number():
    error = rejected("bare-number.yaml")
    assert names(error, "output.load")
    assert "has no unit" in str(error)


def test_unknown_device():
    error = rejected("unknown-device.yaml")
    assert names(error, "devices.pfet")
    assert "pfet_01v8_lvt" in str(error)


def test_wrong_kit():
    error = rejected("wrong-kit.yaml")
    assert names(error, "kit")
    assert "nokit" in str(error)


def limit_rows():
    rows = yaml.safe_load((CASES / "limits.yaml").read_text())
    return [pytest.param(row["set"], row.get("rejects"), id=limit_id(row)) for row in rows]


def limit_id(row: dict) -> str:
    values = ",".join(f"{path}={value}" for path, value in row["set"].items())
    return f"{values}-{'rejected' if 'rejects' in row else 'accepted'}"


@pytest.mark.parametrize("settings, field", limit_rows())
def test_range_limit(settings, field):
    document = yaml.safe_load(SPEC.read_text())
    for path, value in settings.items():
        section, _, key = path.partition(".")
        if key:
            document[section][key] = value
        else:
            document[section] = value
    text = yaml.safe_dump(document)

    if field is None:
        parse(text)
    else:
        with pytest.raises(SpecError) as caught:
            parse(text)
        assert names(caught.value, field)


def run_check(spec: Path) -> subprocess.CompletedProcess:
    return subprocess.run(
        [sys.executable, "-m", "cedil", "check", str(spec)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_check_command_rejects():
    result = run_check(CASES / "wrong-unit.yaml")
    assert result.returncode == 2
    assert "injection.frequency" in result.stderr
    assert result.stdout == ""


def test_check_command_accepts():
    result = run_check(SPEC)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 1
    assert "wake-rx-400" in result.stdout


def test_check_command_rejects_a_supply_above_the_tables():
    result = run_check(CASES / "vddc-above-tables.yaml")
    assert result.returncode == 2
    assert "supplies.vddc: 1.8 V is above 1.2 V" in result.stderr
    assert "gm/ID tables" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("field", ["supplies.vddc", "supplies.vddo"])
def test_supply_limit_is_the_top_of_the_tables(field):
    # the edge follows the tables' grids, where the rows of limits.yaml pin it at 1.2 V
    document = yaml.safe_load(SPEC.read_text())
    section, key = field.split(".")

    document[section][key] = f"{kit.HIGHEST_SUPPLY * 1000:g} mV"
    parse(yaml.safe_dump(document))

    document[section][key] = f"{kit.HIGHEST_SUPPLY * 1000 + 1:g} mV"
    with pytest.raises(SpecError) as caught:
        parse(yaml.safe_dump(document))
    assert names(caught.value, field)


def test_the_reader_does_not_load_the_tables():
    # the supply limit is the kit's, so reading a specification imports nothing of the sizer's
    code = (f"import sys, cedil.spec; cedil.spec.load({str(SPEC)!r}); "
            "sys.exit(sorted(name for name in sys.modules if name.startswith('cedil.')) != ['cedil.kit', 'cedil.spec'])")
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0
