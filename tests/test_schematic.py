"""xschem's failures, as the schematic writer reports them."""

from pathlib import Path

import pytest

from cedil import circuit, schematic, sizes
from cedil.spec import load

ROOT = Path(__file__).resolve().parents[1]
SPEC = load(ROOT / "specs/wake-rx-400.yaml")


def test_a_failed_netlist_names_the_schematic_and_carries_xschems_message(tmp_path):
    # without the inverter that drives it, LOP is left undriven, which xschem reports as an error
    parts = [device for device in circuit.devices(sizes.first_cut(SPEC)) if "LOP" not in device.pins.values()]
    (tmp_path / "doubler.spice").write_text("* from an earlier build\n")
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.write(parts, tmp_path)
    message = str(caught.value)
    assert message.startswith(f"xschem failed (10) on {(tmp_path / 'doubler.sch').resolve()}:\n")
    assert "Error: undriven node: LOP" in message
    assert "Sourcing" not in message
    assert not (tmp_path / "doubler.spice").exists()


def test_a_missing_schematic_is_named_by_xschem(tmp_path):
    missing = (tmp_path / "none.sch").resolve()
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.netlist(missing, tmp_path / "none.spice")
    message = str(caught.value)
    assert message.startswith(f"xschem failed (1) on {missing}:\n")
    assert f"unable to open file: {missing}" in message


def test_the_whole_device_list_netlists(tmp_path):
    output = schematic.write(circuit.devices(sizes.first_cut(SPEC)), tmp_path)
    assert schematic.subckt_header(output.read_text()) == ["doubler", *circuit.PORTS]
