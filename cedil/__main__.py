"""Command line of Cedil, run as python3 -m cedil."""

import argparse
import sys
from pathlib import Path

# Each command imports its own module when it runs, so that one command's
# heavy or broken imports do not stop the others.


def check(arguments: argparse.Namespace) -> int:
    from cedil.spec import SpecError, load

    try:
        spec = load(arguments.spec)
    except SpecError as error:
        print(f"{arguments.spec}: {error}", file=sys.stderr)
        return 2

    print(
        f"{arguments.spec}: {spec.block} on {spec.kit}, "
        f"{spec.injection_frequency / 1e6:g} MHz in, {spec.output_frequency / 1e6:g} MHz out, "
        f"{len(spec.injection_amplitudes)} injection amplitudes, {spec.trim_bits} trim bits"
    )
    return 0


def build(arguments: argparse.Namespace) -> int:
    import json

    from cedil import targets
    from cedil.build import build as build_block
    from cedil.gmid import TableError
    from cedil.schematic import SchematicError
    from cedil.spec import SpecError, load

    try:
        folder = build_block(Path(arguments.spec))
    except targets.Missed as refusal:
        print(targets.table(refusal.rows))
        for row in refusal.missed:
            print(f"{arguments.spec}: {row.field}: {row.problem()}", file=sys.stderr)
        print(f"{refusal.folder}: sizes.json and predicted.json kept, no schematic, netlist or layout",
              file=sys.stderr)
        return 2
    except (SpecError, SchematicError, TableError) as error:
        print(f"{arguments.spec}: {error}", file=sys.stderr)
        return 2
    except targets.PredictionError as error:
        print(f"{arguments.spec}: predicted.json: {error}", file=sys.stderr)
        return 1

    # the table of a met build is read back from the predicted.json that it leaves
    predicted = json.loads((folder / "predicted.json").read_text())
    print(targets.table(targets.compare(load(arguments.spec), predicted)))
    print(f"{folder}: sizes.json, predicted.json, devices.json, doubler.sch, doubler.spice")
    return 0


def smoke(arguments: argparse.Namespace) -> int:
    from cedil.smoke import run

    figures = run(Path(arguments.folder))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def margins(arguments: argparse.Namespace) -> int:
    from concurrent.futures import ThreadPoolExecutor

    from cedil.benches import margin

    folder = Path(arguments.folder)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda corner: margin.measure(folder, *corner), margin.CORNERS))
    print(margin.table(results))
    return 0 if all(result.holds and result.antiphase for result in results) else 1


def compare(arguments: argparse.Namespace) -> int:
    from cedil.benches import compare as comparison
    from cedil.spec import load

    folder = Path(arguments.folder)
    netlist = Path(arguments.netlist) if arguments.netlist else folder / "doubler.spice"
    spec = load(arguments.spec)
    rows = comparison.compare(folder, netlist, Path(arguments.runs), arguments.laid_out,
                              spec.injection_frequency, arguments.jobs, arguments.allowance * 1e-9,
                              arguments.resolution * 1e6)
    print(comparison.table(rows))
    return 0


def bench(arguments: argparse.Namespace) -> int:
    from cedil.benches import command
    from cedil.spec import SpecError, load

    try:
        spec = load(arguments.spec)
        setting = command.Setting.from_environment()
    except (SpecError, command.BenchError) as error:
        print(f"bench {arguments.bench}: {error}", file=sys.stderr)
        return 2
    predicted = Path(arguments.build or f"build/{spec.block}") / "predicted.json"
    measure = {"lock": command.lock_bench, "range": command.range_bench, "pnoise": command.pnoise_bench}[arguments.bench]
    command.print_figures(measure(setting, spec, predicted))
    return 0


def steps(arguments: argparse.Namespace) -> int:
    from cedil.benches import compare as comparison
    from cedil.spec import load

    spec = load(arguments.spec)
    print(comparison.step_check(Path(arguments.netlist), Path(arguments.runs), arguments.code, arguments.vinj,
                                spec.injection_frequency))
    return 0


def theory(arguments: argparse.Namespace) -> int:
    from cedil import theory as figures

    print(figures.table(figures.rows()))
    return 0


def layout(arguments: argparse.Namespace) -> int:
    from cedil.layout import LayoutError
    from cedil.layout import build as build_layout

    try:
        gds = build_layout(Path(arguments.folder))
    except LayoutError as error:
        print(f"{arguments.folder}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {gds}")
    return 0


def tables(arguments: argparse.Namespace) -> int:
    from cedil import gmid
    from cedil.ngspice import NgspiceError

    try:
        record = gmid.sweep(Path(arguments.folder), arguments.jobs)
    except (NgspiceError, gmid.TableError) as error:
        print(f"{arguments.folder}: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.folder}: {len(record['runs'])} tables, {record['cpu_seconds']:.1f} CPU s "
          f"in {record['wall_seconds']:.1f} s on {record['jobs']} jobs")
    return 0


def wiring(arguments: argparse.Namespace) -> int:
    from cedil import extraction

    limit = extraction.WIRING_LIMIT if arguments.limit is None else arguments.limit * 1e-15
    if not 0 < limit < float("inf"):
        print(f"wiring: limit {arguments.limit} fF is not a positive number", file=sys.stderr)
        return 2
    try:
        netlist = extraction.read(Path(arguments.netlist))
        nets = extraction.ring_wiring(netlist)
    except extraction.ExtractionError as error:
        print(error, file=sys.stderr)
        return 2

    for net, value in nets.items():
        print(f"{net}_fF = {value * 1e15:.3f}")
    net, value = extraction.worst(nets)
    print(f"worst_net = {net}")
    print(f"worst_fF = {value * 1e15:.3f}")
    print(f"limit_fF = {limit * 1e15:g}")
    print(f"resistors = {netlist.resistors}")
    print(f"capacitors = {len(netlist.capacitors)}")
    print(f"devices = {netlist.devices}")

    missed = extraction.over(nets, limit)
    for net in missed:
        print(f"{arguments.netlist}: {net} carries {nets[net] * 1e15:.3f} fF of wiring, "
              f"above the limit of {limit * 1e15:g} fF", file=sys.stderr)
    return 1 if missed else 0


def check_layout(arguments: argparse.Namespace) -> int:
    from cedil.layout import guard

    return guard.main(Path(arguments.folder))


def antenna(arguments: argparse.Namespace) -> int:
    from cedil.layout import antenna as antennas

    return antennas.main(Path(arguments.folder))


def free_running(arguments: argparse.Namespace) -> int:
    from cedil.benches import free, waveform
    from cedil.ngspice import NgspiceError
    from cedil.spec import SpecError, load

    folder = Path(arguments.folder)
    try:
        spec = load(arguments.spec)
        schematic, extracted = free.measure(folder / "doubler.spice", Path(arguments.netlist), Path(arguments.runs),
                                            spec.injection_frequency, arguments.jobs)
    except (SpecError, NgspiceError, waveform.WaveformError, OSError) as error:
        print(f"free-running: {error}", file=sys.stderr)
        return 2

    judgement = free.judge([result.ring_mhz for result in schematic], [result.ring_mhz for result in extracted])
    print(free.table(judgement))
    if judgement.least is not None:
        print(f"least ratio {judgement.least.ratio:.3f} at code {judgement.least.code}, "
              f"at least {free.MINIMUM_RATIO:g} wanted")
    print(f"CPU s of one run, the mean of {len(free.CODES)}: "
          f"extracted {sum(result.cpu_seconds for result in extracted) / len(extracted):.1f}, "
          f"schematic {sum(result.cpu_seconds for result in schematic) / len(schematic):.1f}")
    for problem in judgement.problems:
        print(f"free-running: {problem}", file=sys.stderr)
    return 0 if judgement.holds else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="cedil", description="Size analog blocks on SKY130 from a YAML specification."
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    check_parser = commands.add_parser("check", help="read and check a specification")
    check_parser.add_argument("spec", metavar="SPEC.yaml")
    check_parser.set_defaults(run=check)

    build_parser = commands.add_parser("build", help="size the block and write its schematic and netlist")
    build_parser.add_argument("spec", metavar="SPEC.yaml")
    build_parser.set_defaults(run=build)

    smoke_parser = commands.add_parser("smoke", help="one lock run of the extracted block at tt")
    smoke_parser.add_argument("folder", metavar="BUILD_FOLDER")
    smoke_parser.set_defaults(run=smoke)

    margins_parser = commands.add_parser("margins", help="injector margins and power-up at every corner")
    margins_parser.add_argument("folder", metavar="BUILD_FOLDER")
    margins_parser.add_argument("--jobs", type=int, default=2)
    margins_parser.set_defaults(run=margins)

    compare_parser = commands.add_parser("compare", help="the sizer's predictions beside ngspice at tt")
    compare_parser.add_argument("folder", metavar="BUILD_FOLDER")
    compare_parser.add_argument("--spec", default="specs/wake-rx-400.yaml")
    compare_parser.add_argument("--netlist", help="an extracted netlist, held against the laid-out predictions")
    compare_parser.add_argument("--laid-out", action="store_true", help="use the predictions with wiring")
    compare_parser.add_argument("--runs", default="build/compare", help="folder for the ngspice runs")
    compare_parser.add_argument("--jobs", type=int, default=4)
    compare_parser.add_argument("--allowance", type=float, default=100.0,
                                help="ns after the injection starts before the lock test's window")
    compare_parser.add_argument("--resolution", type=float, default=0.25, help="MHz, range edges at the input")
    compare_parser.set_defaults(run=compare)

    bench_parser = commands.add_parser("bench", help="a signoff bench on the cell that signoff hands over")
    bench_parser.add_argument("bench", choices=("lock", "range", "pnoise"))
    bench_parser.add_argument("--spec", default="specs/wake-rx-400.yaml")
    bench_parser.add_argument("--build", help="folder of predicted.json, build/BLOCK by default")
    bench_parser.set_defaults(run=bench)

    steps_parser = commands.add_parser("steps", help="the lock bench's solver and step against a 20 ps reference")
    steps_parser.add_argument("netlist", metavar="NETLIST")
    steps_parser.add_argument("--spec", default="specs/wake-rx-400.yaml")
    steps_parser.add_argument("--code", type=int, default=2)
    steps_parser.add_argument("--vinj", type=float, default=0.1)
    steps_parser.add_argument("--runs", default="build/steps", help="folder for the ngspice runs")
    steps_parser.set_defaults(run=steps)

    theory_parser = commands.add_parser("theory", help="the paper's figures beside the equation module's")
    theory_parser.set_defaults(run=theory)

    layout_parser = commands.add_parser("layout", help="draw the block's GDS from its device list")
    layout_parser.add_argument("folder", metavar="BUILD_FOLDER")
    layout_parser.set_defaults(run=layout)

    tables_parser = commands.add_parser("tables", help="sweep the gm/ID tables of both devices at every corner")
    tables_parser.add_argument("folder", metavar="TABLE_FOLDER")
    tables_parser.add_argument("--jobs", type=int, help="parallel ngspice runs, one per core by default")
    tables_parser.set_defaults(run=tables)

    wiring_parser = commands.add_parser("wiring", help="wiring capacitance of the ring nets of an extracted netlist")
    wiring_parser.add_argument("netlist", metavar="NETLIST")
    wiring_parser.add_argument("--limit", type=float, default=None,
                               help="fF on any ring net, the layout target by default")
    wiring_parser.set_defaults(run=wiring)

    free_parser = commands.add_parser("free-running",
                                      help="free-running frequency of the extracted block against the schematic's")
    free_parser.add_argument("folder", metavar="BUILD_FOLDER")
    free_parser.add_argument("--netlist", required=True, help="the extracted netlist")
    free_parser.add_argument("--spec", default="specs/wake-rx-400.yaml")
    free_parser.add_argument("--runs", default="build/free-running", help="folder for the ngspice runs")
    free_parser.add_argument("--jobs", type=int, default=2)
    free_parser.set_defaults(run=free_running)

    guard_parser = commands.add_parser("check-layout", help="the guard rings of a built block's GDS")
    guard_parser.add_argument("folder", metavar="BUILD_FOLDER")
    guard_parser.set_defaults(run=check_layout)

    antenna_parser = commands.add_parser("antenna", help="Magic's antenna check of a built block's GDS")
    antenna_parser.add_argument("folder", metavar="BUILD_FOLDER")
    antenna_parser.set_defaults(run=antenna)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
