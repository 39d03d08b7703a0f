"""Table 2 of the current-reuse ILFM paper, read from its copied text and recomputed."""

import pytest

from cedil import paper, theory
from cedil.equations.locking import locking_range

DESIGNS = {design.reference: design for design in paper.designs()}

# Rows whose printed figures the module does not reproduce from the printed band
RANGE_MISSES = {
    "[11]": "22.5 to 26.5 GHz gives 16.3%, printed 14.8%",
    "[27]": "22.8 to 24.4 GHz gives 6.8%, printed 12.7%",
    "[29]": "33.9 to 48.6 GHz gives 35.6%, printed 35%",
    "[30]": "49.25 to 50.33 GHz gives 2.2%, printed 6.1%",
}
FOM_MISSES = {
    "[11]": "16.3% over 10.4 mW gives 1.57, printed 1.22",
    "[27]": "6.8% over 2.53 mW gives 2.69, printed 2.41",
    "[29]": "36% over 2.95 mW gives 12.20, printed 5.02",
    "[30]": "2.2% over 34 mW gives 0.06, printed 1.4",
}


def listed(reference, misses):
    if reference in misses:
        return pytest.param(reference, marks=pytest.mark.xfail(strict=True, reason=misses[reference]))
    return reference


def range_percent(design):
    return 100 * locking_range(design.low_ghz, design.high_ghz)


def figure_of_merit(design):
    # the table divides its range, rounded as printed, by the power
    return round(range_percent(design), paper.decimals(design.range_printed)) / design.power_mw


def test_every_column_with_a_band_is_read():
    assert list(DESIGNS) == ["This Work", "[18]", "[26]", "[8]", "[11]", "[27]", "[28]", "[29]", "[30]"]
    assert DESIGNS["This Work"].power_mw == 10.38
    assert DESIGNS["[27]"].power_mw == 2.53
    assert (DESIGNS["[30]"].low_ghz, DESIGNS["[30]"].high_ghz) == (49.25, 50.33)


@pytest.mark.parametrize("reference", [listed(name, RANGE_MISSES) for name in DESIGNS])
def test_range_as_printed(reference):
    design = DESIGNS[reference]
    assert paper.same_to_printed_digits(range_percent(design), design.range_printed), (
        f"{reference}: {range_percent(design):.2f}% against {design.range_printed}% printed")


@pytest.mark.parametrize("reference", [listed(name, FOM_MISSES) for name in DESIGNS
                                       if DESIGNS[name].fom_printed])
def test_figure_of_merit_as_printed(reference):
    design = DESIGNS[reference]
    assert paper.same_to_printed_digits(figure_of_merit(design), design.fom_printed), (
        f"{reference}: FoM {figure_of_merit(design):.3f} against {design.fom_printed} printed")


def test_table1_resonator():
    values = paper.resonator()
    assert values["L1"] == pytest.approx(72e-12) and values["L2"] == pytest.approx(151e-12)
    assert values["C1"] + paper.BUFFER_LOAD == pytest.approx(105.3e-15)


def test_missing_table(tmp_path):
    with pytest.raises(paper.TableError, match="absent"):
        paper.designs(tmp_path / "absent.txt")
    with pytest.raises(paper.TableError, match="absent"):
        paper.resonator(tmp_path / "absent.txt")


def garbled(tmp_path, old, new, count=1):
    text = paper.TABLE2.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "table2.txt"
    path.write_text(text.replace(old, new, count), encoding="utf-8")
    return path


def test_row_short_of_a_cell(tmp_path):
    # drop the FoM of the first column, so the last row runs out of cells
    with pytest.raises(paper.TableError, match="cells for 9 columns"):
        paper.designs(garbled(tmp_path, "\t\n6.22\n", ""))


def test_band_that_is_not_a_band(tmp_path):
    with pytest.raises(paper.TableError, match="not a band"):
        paper.designs(garbled(tmp_path, "17.8\u201334.8", "17.8 to 34.8"))


def test_power_that_is_not_a_figure(tmp_path):
    with pytest.raises(paper.TableError, match="not a figure"):
        paper.designs(garbled(tmp_path, "10.38 (7.48 *)", "ten"))


def test_missing_footnote(tmp_path):
    with pytest.raises(paper.TableError, match="footnote"):
        paper.designs(garbled(tmp_path, "FoM: Locking range/power", "Locking range/power"))


def test_garbled_table1(tmp_path):
    path = tmp_path / "table1.txt"
    path.write_text(paper.TABLE1.read_text(encoding="utf-8").replace("\t72 pH", "\t72 nH?"), encoding="utf-8")
    with pytest.raises(paper.TableError, match="L1"):
        paper.resonator(path)


def test_theory_table_disagrees_only_at_the_listed_misses():
    found = theory.rows()
    disagreeing = {row.figure.split(",")[1].strip() for row in found if row.agrees == "no"}
    assert disagreeing == set(RANGE_MISSES) | set(FOM_MISSES)
    assert sum(row.agrees == "no" for row in found) == len(RANGE_MISSES) + len(FOM_MISSES)
    assert theory.table(found).count("\n") == len(found) + 1
