"""Antenna check by Magic: the built block, a gate on a met4 wire, and logs that are refused."""

from pathlib import Path

import klayout.db as db
import pytest

from cedil.layout import antenna, rules
from cedil.layout.antenna import AntennaError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BLOCK = ROOT / "build/wake-rx-400/doubler.gds"

NPC = (95, 20)
MET4_THICKNESS = 0.845  # um, "height allm4" in sky130A.tech
# nm
GATE_WIDTH = 1000
GATE_LENGTH = 150
WIRE_WIDTH = 500
LONG_WIRE = 100_000
SHORT_WIRE = 30_000


def gate_on_met4(path: Path, wire: int) -> None:
    """An nfet, its p tap, and a stack of contacts from its gate poly up to one met4 wire,
    wire nm long, in top cell doubler. Nothing but the gate is on the wire's net."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("doubler")

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    # transistor, with a gate 465 nm from the left of its diffusion
    gate_left, gate_right = 465, 465 + GATE_LENGTH
    box(rules.DIFF, 0, 0, 2 * gate_left + GATE_LENGTH, GATE_WIDTH)
    box(rules.NSDM, -125, -125, 2 * gate_left + GATE_LENGTH + 125, GATE_WIDTH + 125)
    box(rules.POLY, gate_left, -130, gate_right, 1300)
    for left in (200, gate_right + 95):
        box(rules.LICON, left, 415, left + 170, 585)
        box(rules.LI, left, 335, left + 170, 665)

    # substrate tap
    box(rules.TAP, 0, -800, 1080, -500)
    box(rules.PSDM, -125, -925, 1205, -375)
    box(rules.LICON, 455, -735, 625, -565)
    box(rules.LI, 375, -755, 705, -545)

    # gate contact and via stack, all centred on x 540, y 1465
    box(rules.POLY, 405, 1300, 675, 1630)
    box(NPC, 355, 1280, 725, 1650)
    box(rules.LICON, 455, 1380, 625, 1550)
    box(rules.LI, 375, 1345, 705, 1585)
    box(rules.MCON, 455, 1380, 625, 1550)
    box(rules.MET1, 345, 1320, 735, 1610)
    box(rules.VIA1, 465, 1390, 615, 1540)
    box(rules.MET2, 355, 1325, 725, 1605)
    box(rules.VIA2, 440, 1365, 640, 1565)
    box(rules.MET3, 290, 1215, 790, 1715)
    box(rules.VIA3, 440, 1365, 640, 1565)
    box(rules.MET4, 290, 1215, 290 + wire, 1215 + WIRE_WIDTH)
    cell.shapes(layout.layer(*rules.MET4_LABEL)).insert(db.Text("GATE", db.Trans(540, 1465)))

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def test_the_built_block_has_no_antenna_violation(tmp_path):
    assert BLOCK.is_file(), f"{BLOCK} is missing, build it with python3 -m cedil layout build/wake-rx-400"
    assert antenna.check(BLOCK, "doubler", tmp_path) == []


def test_a_gate_on_a_long_met4_wire_fails_and_on_a_short_one_passes(tmp_path, capsys):
    long_folder, short_folder = tmp_path / "long", tmp_path / "short"
    gate_on_met4(long_folder / "doubler.gds", LONG_WIRE)
    gate_on_met4(short_folder / "doubler.gds", SHORT_WIRE)

    violations = antenna.check(long_folder / "doubler.gds", "doubler", tmp_path / "run")
    assert [(violation.cell, violation.layer, violation.nets, violation.limit) for violation in violations] == [
        ("doubler", "metal4", ("GATE",), 400)]

    # On the met4 plane Magic's partial model counts only met4's sidewall: its perimeter where it
    # meets space, times its thickness, over the gate's area. The wire of 100 um by 0.5 um gives
    # 2 x (100 + 0.5) um x 0.845 um = 169.8 um2 over 1 um x 0.15 um = 0.15 um2 of gate, a ratio
    # of 1132 against 400. The via3 cut inside the wire adds its own sidewall, under 1%.
    sidewall = 2 * (LONG_WIRE + WIRE_WIDTH) / 1000 * MET4_THICKNESS
    assert violations[0].ratio == pytest.approx(sidewall / (GATE_WIDTH * GATE_LENGTH / 1e6), rel=0.02)

    assert antenna.main(long_folder) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "antennas: FAIL (1 violations)"

    # 30 um of wire: 2 x 30.5 um x 0.845 um / 0.15 um2 = 344, under 400
    assert antenna.main(short_folder) == 0
    assert capsys.readouterr().out.splitlines() == ["antennas: PASS"]


@pytest.mark.parametrize("case, words", [
    ("no-end", "'antennacheck finished.' 0 times"),
    ("garbled", "cannot read 'Effective antenna ratio 1132.57 > limit'"),
])
def test_a_cut_or_garbled_log_is_refused(case, words):
    with pytest.raises(AntennaError, match=words):
        antenna.parse((CASES / f"antenna-{case}.txt").read_text(), "doubler")
