"""Guard-ring check on a small written layout and on copies of the built block."""

from pathlib import Path

import klayout.db as db
import pytest

from cedil.layout import core, guard, rules

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build/wake-rx-400/doubler.gds"


def frame(left, bottom, right, top, width=rules.RING_WIDTH):
    return db.Region(db.Box(left, bottom, right, top)) - db.Region(
        db.Box(left + width, bottom + width, right - width, top - width))


def small():
    """An nfet in a substrate ring 20 um across and a pfet in an n-tap ring 8.2 um across, drawn in nm."""
    substrate = frame(0, 0, 20000, 20000)
    ntap = frame(8400, 8400, 16600, 16600)
    nfet = db.Region(db.Box(3000, 3000, 5000, 4000))
    pfet = db.Region(db.Box(11000, 11000, 13000, 12000))
    grow = rules.IMPLANT_OVERLAP
    shapes = {
        rules.TAP: substrate + ntap, rules.LI: substrate + ntap, rules.MET1: substrate + ntap,
        rules.PSDM: substrate.sized(grow) + pfet.sized(grow), rules.NSDM: ntap.sized(grow) + nfet.sized(grow),
        rules.DIFF: nfet + pfet, rules.NWELL: db.Region(db.Box(8000, 8000, 17000, 17000)),
        rules.POLY: db.Region(db.Box(3900, 2800, 4050, 4200)) + db.Region(db.Box(11900, 10800, 12050, 12200)),
    }
    labels = {"VSS": (250, 10000), "VDDC": (8650, 12000)}
    return shapes, labels


def write(path, shapes, labels, name="doubler"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, region in shapes.items():
        cell.shapes(layout.layer(*layer)).insert(region)
    for text, (x, y) in labels.items():
        cell.shapes(layout.layer(*rules.MET1_LABEL)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


def cut(shapes, area, layers=(rules.TAP, rules.LI, rules.MET1)):
    for layer in layers:
        shapes[layer] -= area


def no_substrate_ring(shapes, labels):
    cut(shapes, frame(-10, -10, 20010, 20010, 510))


def substrate_gap(shapes, labels):
    cut(shapes, db.Region(db.Box(-10, 9000, 510, 9500)))


def no_ntap_ring(shapes, labels):
    cut(shapes, frame(8390, 8390, 16610, 16610, 520))


def label_off_ring(shapes, labels):
    labels["VSS"] = (3000, 10000)


def no_nfet(shapes, labels):
    shapes[rules.DIFF] -= db.Region(db.Box(3000, 3000, 5000, 4000))


def no_nwell(shapes, labels):
    shapes[rules.NWELL] = db.Region()


def test_the_small_layout_holds(tmp_path):
    assert guard.check(write(tmp_path / "small.gds", *small()), "doubler") == []


@pytest.mark.parametrize("change, words", [
    (no_substrate_ring, "substrate ring"), (substrate_gap, "substrate ring"), (no_ntap_ring, "n-tap ring"),
    (label_off_ring, "VSS label"), (no_nfet, "no nfet"), (no_nwell, "no n-well"),
])
def test_a_broken_small_layout_fails(tmp_path, change, words):
    shapes, labels = small()
    change(shapes, labels)
    problems = guard.check(write(tmp_path / "small.gds", shapes, labels), "doubler")
    assert any(words in problem for problem in problems), problems


@pytest.mark.parametrize("layer, name", [(rules.MET1, "met1"), (rules.LI, "li1")])
def test_a_gap_in_one_metal_fails(tmp_path, layer, name):
    shapes, labels = small()
    cut(shapes, db.Region(db.Box(-10, 9000, 510, 9500)), [layer])
    assert guard.check(write(tmp_path / "small.gds", shapes, labels), "doubler") == [
        f"substrate ring at (0, 0) to (20, 20) um: its {name} is not one closed loop"]


def test_main_prints_the_verdict(tmp_path, capsys):
    write(tmp_path / "doubler.gds", *small())
    assert guard.main(tmp_path) == 0
    assert capsys.readouterr().out == "guard rings: PASS\n"
    assert guard.main(tmp_path / "absent") == 1
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: FAIL (1 problems)"


def built():
    assert BLOCK.is_file(), f"{BLOCK} is missing, and the layout build should have made it before the tests"
    return BLOCK


def block():
    layout = db.Layout()
    layout.read(str(built()))
    top = layout.cell("doubler")
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    shapes = db.Region(top.shapes(layout.layer(*layer)))
    shapes.merge()
    return shapes


def replace(layout, top, layer, shapes):
    top.shapes(layout.layer(*layer)).clear()
    top.shapes(layout.layer(*layer)).insert(shapes)


def test_the_block_holds():
    assert guard.check(built(), "doubler") == []


def test_the_block_without_its_substrate_ring_fails(tmp_path):
    layout, top = block()
    tap, psdm, nwell = (region(layout, top, layer) for layer in (rules.TAP, rules.PSDM, rules.NWELL))
    replace(layout, top, rules.TAP, tap - ((tap & psdm) - nwell))
    layout.write(str(tmp_path / "copy.gds"))
    problems = guard.check(tmp_path / "copy.gds", "doubler")
    assert any("substrate ring: no closed p+ tap loop" in problem for problem in problems), problems


def test_the_block_with_a_gap_in_its_substrate_ring_fails(tmp_path):
    layout, top = block()
    tap, psdm, nwell = (region(layout, top, layer) for layer in (rules.TAP, rules.PSDM, rules.NWELL))
    ring = ((tap & psdm) - nwell).bbox()

    # 0.5 um across the left side, halfway up
    middle = ring.center().y
    gap = db.Region(db.Box(ring.left - 500, middle, ring.left + rules.RING_WIDTH + 100, middle + 500))
    for layer in (rules.TAP, rules.LI, rules.MET1):
        replace(layout, top, layer, region(layout, top, layer) - gap)
    layout.write(str(tmp_path / "copy.gds"))
    problems = guard.check(tmp_path / "copy.gds", "doubler")
    assert any("substrate ring: no closed p+ tap loop" in problem for problem in problems), problems


def test_the_block_without_its_ntap_rings_fails(tmp_path):
    layout, top = block()
    tap, nsdm, nwell = (region(layout, top, layer) for layer in (rules.TAP, rules.NSDM, rules.NWELL))
    replace(layout, top, rules.TAP, tap - (tap & nsdm & nwell))
    layout.write(str(tmp_path / "copy.gds"))
    problems = guard.check(tmp_path / "copy.gds", "doubler")
    assert sum("n-tap ring: no closed n+ tap loop" in problem for problem in problems) == nwell.count(), problems


def cut_inner_side(tmp_path, layers):
    """A copy of the block with a 0.5 um gap in the layers across the inner side of the upper
    core half's n-tap ring, the side that crosses the gap, and the problems found in it."""
    layout, top = block()
    tap, nsdm, nwell = (region(layout, top, layer) for layer in (rules.TAP, rules.NSDM, rules.NWELL))
    loops = sorted((polygon.bbox() for polygon in (tap & nsdm & nwell).each() if polygon.holes()),
                   key=lambda box: box.area(), reverse=True)
    ring = max(loops[:2], key=lambda box: box.bottom)
    x = ring.center().x
    gap = db.Region(db.Box(x, ring.bottom - 500, x + 500, ring.bottom + core.INNER_SIDE + 100))
    for layer in layers:
        replace(layout, top, layer, region(layout, top, layer) - gap)
    layout.write(str(tmp_path / "copy.gds"))
    return guard.check(tmp_path / "copy.gds", "doubler")


def test_the_block_with_a_gap_in_an_inner_side_fails(tmp_path):
    problems = cut_inner_side(tmp_path, (rules.TAP, rules.LI, rules.MET1))
    assert sum("n-tap ring: no closed n+ tap loop" in problem for problem in problems) == 1, problems


def test_the_block_with_a_gap_in_an_inner_side_of_met1_fails(tmp_path):
    problems = cut_inner_side(tmp_path, (rules.MET1,))
    assert len(problems) == 1 and "n-tap ring at" in problems[0] and "its met1 is not one closed loop" in problems[0], \
        problems


def test_a_gds_without_the_top_cell_fails(tmp_path):
    path = write(tmp_path / "other.gds", *small(), name="other")
    assert guard.check(path, "doubler") == [f"{path}: no cell doubler"]


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a GDS file\n")
    problems = guard.check(path, "doubler")
    assert len(problems) == 1 and "KLayout cannot read it" in problems[0]


def test_a_missing_file_fails(tmp_path):
    assert guard.check(tmp_path / "absent.gds", "doubler") == [f"{tmp_path / 'absent.gds'}: no such file"]
