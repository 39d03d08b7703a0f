import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from cedil import gmid, kit, ngspice
from cedil.circuit import NFET, PFET

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
CASES = Path(__file__).resolve().parent / "cases"

THERMAL_VOLTAGE_PER_KELVIN = 1.380649e-23 / 1.602176634e-19

# Cox from toxe of the kit's model cards, in F per square micron
OXIDE_CAPACITANCE = {NFET: 3.9 * 8.854e-12 / 4.148e-9 * 1e-12, PFET: 3.9 * 8.854e-12 / 4.23e-9 * 1e-12}

# width, length, VGS and VDS of the fresh device, in the reference width's 1 to 3 um bin
PROBES = {NFET: (1.9, 0.42, 0.55, 0.45), PFET: (1.9, 0.65, 0.6, 0.45)}
DIFFERENCE_STEP = 0.005
AC_FREQUENCY = 1e6


def built(device: str, corner: str = "tt") -> gmid.Table:
    try:
        return gmid.table(device, corner, TABLES)
    except gmid.TableError as error:
        pytest.fail(str(error))


def sign(device: str) -> int:
    return 1 if device == NFET else -1


def probe(device: str, folder: Path) -> dict:
    """Operating point of the probe device, with gate and drain steps and an AC reading of its gate."""
    width, length, vgs, vds = PROBES[device]
    biases = {"c": (vgs, vds), "gu": (vgs + DIFFERENCE_STEP, vds), "gl": (vgs - DIFFERENCE_STEP, vds),
              "du": (vgs, vds + DIFFERENCE_STEP), "dl": (vgs, vds - DIFFERENCE_STEP)}
    lines = ["* probe against the gm/ID table", ngspice.header("tt", 27).rstrip()]
    for name, (gate, drain) in biases.items():
        ac = " ac 1" if name == "c" else ""
        lines += [f"vd{name} d{name} 0 {sign(device) * drain:g}",
                  f"vg{name} g{name} 0 {sign(device) * gate:g}{ac}",
                  f"X{name} d{name} g{name} 0 0 sky130_fd_pr__{device} L={length} W={width} nf=1"]
    inner = f"@m.xc.msky130_fd_pr__{device}"
    lines += [".control", "op"]
    lines += [f"let op_{name} = {inner}[{name}]" for name in gmid.SAVED]
    lines += [f"let drain_{name} = i(vd{name})" for name in biases]
    lines += ["print " + " ".join([f"op_{name}" for name in gmid.SAVED] + [f"drain_{name}" for name in biases]),
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "let gate_imaginary = imag(i(vgc))",
              "print gate_imaginary", ".endc", ".end"]
    expect = tuple(f"op_{name}" for name in gmid.SAVED) + tuple(f"drain_{name}" for name in biases)
    figures = ngspice.run("\n".join(lines) + "\n", folder / device, expect=expect + ("gate_imaginary",)).figures

    # drain current into the drain for the nfet and out of it for the pfet
    def drain(name):
        return -sign(device) * figures[f"drain_{name}"]

    return {
        "op": {"id": figures["op_id"], "gm": figures["op_gm"], "gds": figures["op_gds"],
               "cgg": sum(figures[f"op_{name}"] for name in ("cgg", "cgso", "cgdo", "cgbo")),
               "gm_id": figures["op_gm"] / figures["op_id"]},
        "drain": drain("c"),
        "gm_step": (drain("gu") - drain("gl")) / (2 * DIFFERENCE_STEP),
        "gds_step": (drain("du") - drain("dl")) / (2 * DIFFERENCE_STEP),
        "cgg_ac": -figures["gate_imaginary"] / (2 * math.pi * AC_FREQUENCY),
        "cgg_intrinsic": figures["op_cgg"],
    }


@pytest.fixture(scope="module", params=(NFET, PFET))
def fresh(request, tmp_path_factory):
    device = request.param
    return device, probe(device, tmp_path_factory.mktemp("probe"))


def synthetic(gm_id_curve=(20.0, 15.0, 10.0, 5.0), device=NFET, corner="tt") -> gmid.Table:
    """A small table whose gm/ID runs along VGS as given at every L and VDS."""
    vgs = np.linspace(0.0, 0.1 * (len(gm_id_curve) - 1), len(gm_id_curve))
    shape = (2, len(vgs), 2)
    current = np.broadcast_to(1e-6 * np.exp(vgs)[None, :, None], shape)
    values = {"id": current, "gm": current * np.asarray(gm_id_curve)[None, :, None],
              "gds": np.full(shape, 1e-6), "cgg": np.full(shape, 1e-15)}
    return gmid.Table(device, corner, 2.0, (0.5, 1.0), vgs, (0.1, 0.2), values)


def rewritten(tmp_path: Path, arrays: dict | None = None, header: dict | None = None, drop: tuple = ()) -> Path:
    """Saves the synthetic table with some arrays or header keys replaced or dropped."""
    file = tmp_path / "table.npz"
    gmid.save(synthetic(), file)
    with np.load(file) as archive:
        contents = {name: archive[name] for name in archive.files}
    fields = {key: value for key, value in (json.loads(str(contents["header"])) | (header or {})).items()
              if key not in drop}
    contents = {name: array for name, array in contents.items() if name not in drop}
    contents |= {"header": np.array(json.dumps(fields))} | (arrays or {})
    with open(file, "wb") as output:
        np.savez(output, **contents)
    return file


# fresh simulations

def test_a_table_point_matches_a_device_of_another_width_and_length(fresh):
    device, readings = fresh
    table = built(device)
    width, length, vgs, vds = PROBES[device]
    assert width != table.width and 1 < width < 3
    assert not np.any(np.isclose(table.lengths, length))

    for quantity in ("id", "gm", "gds", "cgg"):
        assert table.lookup(quantity, length, vgs, vds) * width == pytest.approx(
            readings["op"][quantity], rel=0.02), quantity
    assert table.lookup("gm_id", length, vgs, vds) == pytest.approx(readings["op"]["gm_id"], rel=0.02)


def test_each_figure_agrees_with_a_second_reading(fresh):
    device, readings = fresh
    table = built(device)
    width, length, vgs, vds = PROBES[device]

    assert readings["drain"] > 0
    assert table.lookup("id", length, vgs, vds) * width == pytest.approx(readings["drain"], rel=0.02)
    assert table.lookup("gm", length, vgs, vds) * width == pytest.approx(readings["gm_step"], rel=0.02)
    assert table.lookup("gds", length, vgs, vds) * width == pytest.approx(readings["gds_step"], rel=0.02)
    assert table.lookup("cgg", length, vgs, vds) * width == pytest.approx(readings["cgg_ac"], rel=0.02)

    # BSIM4's own cgg, without the overlaps, falls well short at the nfet
    print(f"{device}: cgg without overlaps {readings['cgg_intrinsic'] / readings['cgg_ac']:.3f} of the AC reading")
    if device == NFET:
        assert readings["cgg_intrinsic"] < 0.9 * readings["cgg_ac"]


# hand calculations

def test_gm_id_stays_below_the_thermal_limit_in_every_table():
    for device in gmid.LENGTHS:
        for corner, _, temperature in ngspice.CORNERS:
            table = built(device, corner)
            peak = np.max(table.values["gm"] / table.values["id"])
            limit = 1 / (THERMAL_VOLTAGE_PER_KELVIN * (temperature + 273.15))

            # a subthreshold slope factor below 2 keeps the peak above half the limit
            assert limit / 2 < peak < limit, f"{device} at {corner}: peak gm/ID {peak:.2f}, limit {limit:.2f}"


@pytest.mark.parametrize("device", (NFET, PFET))
def test_gate_capacitance_in_strong_inversion_is_near_cox_times_area(device):
    table = built(device)
    length = 1.0
    per_area = table.lookup("cgg", length, 1.2, 0.01) / length
    assert 0.8 < per_area / OXIDE_CAPACITANCE[device] < 1.2


# interpolation and bins, against fresh sweeps at the reference width

MIDPOINTS = {NFET: (0.155, 0.185, 0.2625, 0.425, 0.65, 0.95), PFET: (0.3625, 0.425, 0.525, 0.65, 0.95)}

# largest error of a lookup between grid points, from the run of this test
INTERPOLATION = {"id": 0.04, "gm": 0.04, "gds": 0.05, "cgg": 0.01, "gm_id": 0.01}


def sweep_deck(device: str, geometries, vgs: tuple, vds: tuple) -> tuple[str, list]:
    lines = ["* fresh sweep against the gm/ID table", ngspice.header("tt", 27).rstrip(), "vd d 0 0", "vg g 0 0"]
    vectors = ["v(d)", "v(g)"]
    shows = []
    for index, (width, length) in enumerate(geometries, start=1):
        lines.append(f"X{index} d g 0 0 sky130_fd_pr__{device} L={length} W={width} nf=1")
        vectors += [f"@m.x{index}.msky130_fd_pr__{device}[{name}]" for name in gmid.SAVED]
        shows.append(f"show m.x{index}.msky130_fd_pr__{device} : id")
    polarity = sign(device)
    drain = " ".join(f"{polarity * value:g}" for value in vds)
    gate = " ".join(f"{polarity * value:g}" for value in vgs)
    lines += [".control", "save " + " ".join(vectors), f"dc vd {drain} vg {gate}",
              "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(vectors),
              "let points = length(v(d))", "print points", *shows, ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def fresh_sweep(device: str, geometries, vgs: tuple, vds: tuple, folder: Path):
    """Per-micron figures of each geometry over the VGS and VDS sweep, and the model bin each took."""
    text, vectors = sweep_deck(device, geometries, vgs, vds)
    run = ngspice.run(text, folder, expect=("points",))
    data = np.loadtxt(run.folder / "sweep.txt", skiprows=1, ndmin=2)
    assert data.shape[1] == len(vectors) + 1
    figures = []
    for index, (width, _) in enumerate(geometries):
        saved = {name: data[:, 3 + len(gmid.SAVED) * index + k] / width for k, name in enumerate(gmid.SAVED)}
        figure = {name: saved[name] for name in ("id", "gm", "gds")}
        figure["cgg"] = saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"]
        figure["gm_id"] = saved["gm"] / saved["id"]
        figures.append(figure)
    bins = dict(re.findall(r"^\s*model\s+x(\d+):(\S+)", run.log, re.M))
    bins = [bins[str(index)] for index in range(1, len(geometries) + 1)]
    return sign(device) * data[:, 2], sign(device) * data[:, 1], figures, bins


@pytest.mark.parametrize("device", (NFET, PFET))
def test_lookups_between_grid_points_match_a_fresh_sweep(device, tmp_path):
    table = built(device)

    # half a step off the grid in VGS and VDS
    geometries = [(gmid.WIDTH, length) for length in MIDPOINTS[device]]
    vgs, vds, figures, _ = fresh_sweep(device, geometries, (0.0125, 1.1875, 0.025), (0.015, 1.195, 0.01), tmp_path)

    worst = {quantity: (0.0,) for quantity in INTERPOLATION}
    for (_, length), figure in zip(geometries, figures):
        for quantity in INTERPOLATION:
            error = np.abs(table.lookup(quantity, length, vgs, vds) / figure[quantity] - 1)
            at = int(np.argmax(error))
            worst[quantity] = max(worst[quantity], (error[at], length, vgs[at], vds[at]))
    for quantity, (error, length, gate, drain) in worst.items():
        print(f"{device} {quantity}: {error:.2%} at L {length:g} um, VGS {gate:.4g} V, VDS {drain:.4g} V")
    for quantity, bound in INTERPOLATION.items():
        assert worst[quantity][0] < bound, quantity


LENGTH_EDGES = {NFET: (0.18, 0.25, 0.5, 1.0), PFET: (0.5, 1.0)}
BIN_WIDTHS = (0.42, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0, 10.0)

# lengths just short of and just past where ngspice changes bin, in um past the edge
JUMP = (0.0009, 0.0011)

# largest step of a figure across a length bin edge, and largest difference per micron
# inside the reference's width bin, from the run of this test
EDGE_STEP = 0.02
IN_BIN = {"id": 0.25, "gm_id": 0.06, "cgg": 0.05}


def model_bins(device: str) -> dict:
    """lmin, lmax, wmin and wmax in um of each model bin of the device, from the kit's model cards."""
    base = "nlowvt_model" if device == NFET else "plowvt_model"
    text = (kit.root() / "libs.tech/combined/continuous/models_fet.spice").read_text()
    bins = {}
    for match in re.finditer(rf"^\.model\s+({base}\.\d+)\s+\w+\s*\n((?:\+.*\n)+)", text, re.M):
        fields = dict(re.findall(r"(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", match.group(2)))
        bins[match.group(1)] = tuple(float(fields[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
    assert bins, f"no {base} bins in the kit's model cards"
    return bins


@pytest.mark.parametrize("device", (NFET, PFET))
def test_bin_edges(device, tmp_path):
    table = built(device)
    ranges = model_bins(device)
    lengths = (table.lengths[0], 0.5, 1.0)
    edges = [(gmid.WIDTH, round(edge + offset, 4)) for edge in LENGTH_EDGES[device] for offset in (0, *JUMP)]
    widths = [(width, length) for length in lengths for width in BIN_WIDTHS]
    geometries = edges + widths
    vgs, vds, figures, names = fresh_sweep(device, geometries, (0.2, 1.2, 0.025), (0.5, 0.5, 0.01), tmp_path)
    taken = {geometry: ranges[name.split(":")[-1]] for geometry, name in zip(geometries, names)}

    # each device inside its bin give or take 1 nm
    for (width, length), (lmin, lmax, wmin, wmax) in taken.items():
        assert lmin - 1e-3 <= length <= lmax + 1e-3 and wmin - 1e-3 <= width <= wmax + 1e-3

    # a length on an edge, and up to 1 nm past it, takes the shorter bin
    steps = {}
    for edge in LENGTH_EDGES[device]:
        on, below, above = ((gmid.WIDTH, round(edge + offset, 4)) for offset in (0, *JUMP))
        assert taken[on][1] == taken[below][1] == pytest.approx(edge)
        assert taken[above][0] == pytest.approx(edge)
        for quantity in ("id", "gm", "gds", "cgg", "gm_id"):
            ratio = figures[geometries.index(above)][quantity] / figures[geometries.index(below)][quantity]
            steps[(edge, quantity)] = np.max(np.abs(ratio - 1))
    print(device, {key: f"{value:.2%}" for key, value in steps.items()})
    assert max(steps.values()) < EDGE_STEP

    # a width on an edge takes the narrower bin, so 3 um shares the reference's bin and 1 um does not
    for length in lengths:
        assert taken[(3.0, length)] == taken[(gmid.WIDTH, length)] == taken[(1.5, length)]
        assert taken[(1.0, length)][3] == pytest.approx(1.0)

    # per micron of width against the table, over VGS from 0.2 V at VDS 0.5 V
    report = []
    for width, length in widths:
        figure, name = figures[geometries.index((width, length))], names[geometries.index((width, length))]
        difference = {quantity: np.max(np.abs(figure[quantity] / table.lookup(quantity, length, vgs, vds) - 1))
                      for quantity in ("id", "gm_id", "cgg")}
        report.append(f"W {width:g} L {length:g} {name.split(':')[-1]}: "
                      + ", ".join(f"{quantity} {value:.1%}" for quantity, value in difference.items()))
        if width == gmid.WIDTH:
            assert max(difference.values()) < 1e-5
        if 1 < width <= 3:
            assert all(difference[quantity] < bound for quantity, bound in IN_BIN.items()), report[-1]
    print("\n".join(report))


# refusals

def test_a_missing_table_fails_with_a_clear_message(tmp_path):
    with pytest.raises(gmid.TableError, match="no gm/ID table of nfet_01v8_lvt at tt at .*run make"):
        gmid.table(NFET, "tt", tmp_path)


def test_a_garbled_table_fails():
    with pytest.raises(gmid.TableError, match="gmid-garbled.npz is not a readable gm/ID table"):
        gmid.read(CASES / "gmid-garbled.npz", NFET, "tt")


def test_a_truncated_table_fails(tmp_path):
    file = tmp_path / "table.npz"
    gmid.save(synthetic(), file)
    file.write_bytes(file.read_bytes()[:len(file.read_bytes()) // 2])
    with pytest.raises(gmid.TableError, match="not a readable gm/ID table"):
        gmid.read(file, NFET, "tt")


def test_a_saved_table_reads_back(tmp_path):
    file = rewritten(tmp_path)
    table = gmid.read(file, NFET, "tt")
    assert table.width == 2.0 and table.temperature == 27
    assert table.lookup("id", 0.5, 0.1, 0.1) == pytest.approx(1e-6 * math.exp(0.1), rel=1e-12)


@pytest.mark.parametrize("changes, message", [
    ({"header": {"device": PFET}}, "header device is 'pfet_01v8_lvt', expected 'nfet_01v8_lvt'"),
    ({"header": {"corner": "ss_cold"}}, "header corner is 'ss_cold', expected 'tt'"),
    ({"header": {"temperature": 85}}, "header temperature is 85, expected 27"),
    ({"header": {"format": "cedil-gmid-0"}}, "header format"),
    ({"header": {"units": {**gmid.UNITS, "id": "A"}}}, "header units"),
    ({"header": {"width": "wide"}}, "header width is 'wide'"),
    ({"header": {"width": -2.0}}, "reference width -2.0 is not positive"),
    ({"drop": ("width",)}, "header width is None"),
    ({"drop": ("gds",)}, "no gds array"),
    ({"arrays": {"header": np.array("[1, 2]")}}, "header is not a mapping"),
    ({"arrays": {"header": np.array("{device")}}, "not a readable gm/ID table"),
    ({"arrays": {"vgs": np.array([0.3, 0.2, 0.1, 0.0])}}, "VGS grid is not a rising list"),
    ({"arrays": {"lengths": np.array([0.5])}}, "L grid is not a rising list"),
    ({"arrays": {"gm": np.ones((2, 3, 2))}}, r"gm has shape \(2, 3, 2\), the grids need \(2, 4, 2\)"),
    ({"arrays": {"id": np.zeros((2, 4, 2))}}, "id holds values that are not finite and positive"),
    ({"arrays": {"cgg": np.full((2, 4, 2), np.nan)}}, "cgg holds values that are not finite and positive"),
    ({"arrays": {"gds": np.full((2, 4, 2), -1e-6)}}, "gds holds values that are not finite and positive"),
])
def test_a_wrong_table_is_refused(tmp_path, changes, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.read(rewritten(tmp_path, **changes), NFET, "tt")


def test_unknown_names_are_refused(tmp_path):
    with pytest.raises(gmid.TableError, match="unknown corner nokit"):
        gmid.table(NFET, "nokit", tmp_path)
    with pytest.raises(gmid.TableError, match="no gm/ID table is made for nfet_01v8_hvt"):
        gmid.table("nfet_01v8_hvt", "tt", tmp_path)
    with pytest.raises(gmid.TableError, match="unknown quantity vth"):
        synthetic().lookup("vth", 0.5, 0.1, 0.1)


GRID_EDGES = [("L", "um", 0.15, 1.0, 0), ("VGS", "V", 0.0, 1.2, 1), ("VDS", "V", 0.01, 1.2, 2)]


@pytest.mark.parametrize("axis, unit, low, high, position", GRID_EDGES)
def test_lookups_reach_each_grid_edge_and_no_further(axis, unit, low, high, position):
    table = built(NFET)
    inside = [0.5, 0.6, 0.5]
    for edge in (low, high):
        point = list(inside)
        point[position] = edge
        assert table.lookup("gm_id", *point) > 0
    for past in (low - 1e-6, high + 1e-6):
        point = list(inside)
        point[position] = past
        message = f"{axis} = {past:.10g} {unit} is outside the nfet_01v8_lvt at tt table's {low:g} to {high:g} {unit}"
        with pytest.raises(gmid.OutOfGridError, match=re.escape(message)):
            table.lookup("id", *point)


def test_an_array_lookup_refuses_any_point_outside():
    table = built(NFET)
    assert table.lookup("id", 0.5, [0.3, 0.6], 0.5).shape == (2,)
    with pytest.raises(gmid.OutOfGridError, match="VGS = 1.3 V"):
        table.lookup("id", 0.5, [0.3, 1.3], 0.5)
    with pytest.raises(gmid.OutOfGridError, match="VDS = nan V"):
        table.lookup("id", 0.5, 0.3, float("nan"))


@pytest.mark.parametrize("device", (NFET, PFET))
def test_a_point_in_floats_reads_as_the_same_point_in_an_array(device):
    table = built(device, "ss_cold")
    rng = np.random.default_rng(3)
    lengths = np.exp(rng.uniform(np.log(table.lengths[0]), np.log(table.lengths[-1]), 200))
    vgs = rng.uniform(table.vgs[0], table.vgs[-1], 200)
    vds = np.exp(rng.uniform(np.log(table.vds[0]), np.log(table.vds[-1]), 200))
    for quantity in (*gmid.QUANTITIES, "gm_id"):
        together = table.lookup(quantity, lengths, vgs, vds)
        alone = [table.lookup(quantity, float(l), float(v), float(d)) for l, v, d in zip(lengths, vgs, vds)]
        assert together == pytest.approx(alone, rel=1e-12)


# VGS for a gm/ID

@pytest.mark.parametrize("device, length", [(NFET, 0.42), (PFET, 0.65)])
def test_vgs_for_gm_id_returns_the_point_that_gives_it(device, length):
    table = built(device)
    for target in (5.0, 10.0, 15.0, 20.0):
        vgs = gmid.vgs_for_gm_id(device, "tt", target, length, 0.45, TABLES)
        assert table.lookup("gm_id", length, vgs, 0.45) == pytest.approx(target, rel=1e-4)

    # the curve's own ends are reached and nothing past them
    curve = table.lookup("gm_id", length, table.vgs, 0.45)
    assert table.vgs_for_gm_id(curve.max(), length, 0.45) == table.vgs[np.argmax(curve)]
    assert table.vgs_for_gm_id(curve[-1], length, 0.45) == pytest.approx(table.vgs[-1])
    for target in (curve.max() * 1.0001, curve[-1] * 0.9999):
        with pytest.raises(gmid.OutOfGridError, match=f"gm/ID = {target:.6g} 1/V is outside the {device} at tt"):
            table.vgs_for_gm_id(target, length, 0.45)


@pytest.mark.parametrize("curve, peak, bracket", [
    ((10.0, 30.0, 20.0, 25.0, 5.0), 0.1, (0.1, 0.2)),
    ((10.0, 25.0, 20.0, 30.0, 5.0), 0.3, (0.3, 0.4)),
])
def test_vgs_for_gm_id_takes_the_falling_side_of_the_highest_peak(curve, peak, bracket):
    table = synthetic(curve)
    assert table.vgs_for_gm_id(30.0, 0.5, 0.1) == pytest.approx(peak)
    vgs = table.vgs_for_gm_id(22.0, 0.5, 0.1)
    assert bracket[0] < vgs < bracket[1]
    assert table.lookup("gm_id", 0.5, vgs, 0.1) == pytest.approx(22.0, rel=1e-4)


# the sweep's deck and its output

def test_the_deck_sweeps_every_length_on_the_source_referred_grid():
    for device in (NFET, PFET):
        text = gmid.deck(device, "tt", 27)
        lengths = [float(x) for x in re.findall(r"^X\d+ d g 0 0 sky130_fd_pr__\w+ L=([\d.]+) W=2.0 nf=1$", text, re.M)]
        assert lengths == list(gmid.LENGTHS[device])
        s = "" if device == NFET else "-"
        assert f"\ndc vd {s}0.01 {s}1.2 {s}0.01 vg 0 {s}1.2 {s}0.025\n" in text


def sweep_output(device: str, rows: int, voltages: bool = True) -> str:
    names = ["v(d)", "v(g)"] + [f"@m.x{index}.msky130_fd_pr__{device}[{name}]"
                                for index in range(1, len(gmid.LENGTHS[device]) + 1) for name in gmid.SAVED]
    vds, vgs = np.meshgrid(gmid.VDS, gmid.VGS)
    data = np.full((len(gmid.VGS) * len(gmid.VDS), len(names) + 1), 1e-6)
    if voltages:
        data[:, 1], data[:, 2] = vds.ravel(), vgs.ravel()
    lines = [" v-sweep " + " ".join(names)] + [" ".join(f"{x:.8e}" for x in row) for row in data[:rows]]
    return "\n".join(lines) + "\n"


def test_the_sweep_output_is_read_into_a_table():
    table = gmid.parse(sweep_output(NFET, len(gmid.VGS) * len(gmid.VDS)), NFET, "tt")
    assert table.lookup("id", 0.5, 0.6, 0.5) == pytest.approx(1e-6 / gmid.WIDTH)
    assert table.lookup("cgg", 0.5, 0.6, 0.5) == pytest.approx(4e-6 / gmid.WIDTH)


def test_a_garbled_sweep_output_is_refused():
    rows = len(gmid.VGS) * len(gmid.VDS)
    with pytest.raises(gmid.TableError, match="the columns are not the deck's vectors"):
        gmid.parse(sweep_output(PFET, rows), NFET, "tt")
    with pytest.raises(gmid.TableError, match=f"3 rows of .* expected {rows} of"):
        gmid.parse(sweep_output(NFET, 3), NFET, "tt")
    with pytest.raises(gmid.TableError, match="the swept voltages are not the grid"):
        gmid.parse(sweep_output(NFET, rows, voltages=False), NFET, "tt")
    with pytest.raises(gmid.TableError, match="unreadable row"):
        gmid.parse(sweep_output(NFET, 3).replace("e-06", "e-0x", 1), NFET, "tt")
    with pytest.raises(gmid.TableError, match="the columns are not the deck's vectors"):
        gmid.parse("", NFET, "tt")


def test_the_grids_reach_the_kit_supply():
    assert gmid.VGS[-1] == gmid.VDS[-1] == kit.HIGHEST_SUPPLY
    assert len(gmid.VGS) == 49 and len(gmid.VDS) == 120
