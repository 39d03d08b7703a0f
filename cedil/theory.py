"""The paper's figures beside the equation module's, for `python3 -m cedil theory`."""

from dataclasses import dataclass

import math

from cedil import paper
from cedil.equations import injection
from cedil.equations.locking import doubler_ceiling, locking_range
from cedil.equations.resonator import Resonator


@dataclass(frozen=True)
class Row:
    figure: str
    printed: str
    module: str
    agrees: str


def verdict(value: float, printed: str) -> str:
    return "yes" if paper.same_to_printed_digits(value, printed) else "no"


def percent(value: float, printed: str) -> str:
    return f"{value:.{paper.decimals(printed) + 2}f}"


def locking_rows() -> list[Row]:
    rows = []
    for figure, value, printed in (
            ("doubler ceiling, equation 5 (%)", 100 * doubler_ceiling(), "66.7"),
            ("measured range 17.8 to 34.8 GHz (%)", 100 * locking_range(17.8, 34.8), "64.6"),
            ("simulated range 19 to 35 GHz (%)", 100 * locking_range(19.0, 35.0), "59")):
        rows.append(Row(figure, printed, percent(value, printed), verdict(value, printed)))
    return rows


def table2_rows() -> list[Row]:
    rows = []
    for design in paper.designs():
        value = 100 * locking_range(design.low_ghz, design.high_ghz)
        rows.append(Row(f"Table 2, {design.reference}, {design.low_ghz:g} to {design.high_ghz:g} GHz (%)",
                        design.range_printed, percent(value, design.range_printed),
                        verdict(value, design.range_printed)))
        if design.fom_printed:
            # the table divides its range, rounded as printed, by the power
            fom = round(value, paper.decimals(design.range_printed)) / design.power_mw
            rows.append(Row(f"Table 2, {design.reference}, FoM over {design.power_mw:g} mW (%/mW)",
                            design.fom_printed, percent(fom, design.fom_printed),
                            verdict(fom, design.fom_printed)))
    return rows


def injection_rows() -> list[Row]:
    rows = []
    # one pair always on, and one pair below threshold that conducts for part of the period
    for label, nmos, pmos_overdrive in (("always on", injection.Pair(4e-3, 0.25, 0.2), 0.30),
                                        ("part off", injection.Pair(4e-3, 0.04, 0.1), -0.02)):
        pmos = injection.Pair(injection.matching_k(nmos, pmos_overdrive, nmos.amplitude), pmos_overdrive,
                              nmos.amplitude)
        ratio = injection.dual_injection(nmos, pmos).second / injection.single_injection(nmos).second
        rows.append(Row(f"dual over single second harmonic, {label}", "2", f"{ratio:.6f}",
                        verdict(ratio, "2")))
    for ratio in (0.2, 0.5, 0.9):
        angle = math.degrees(injection.alpha_max(ratio / injection.DUAL_INJECTION, 1.0, 1.0))
        rows.append(Row(f"alpha_max at Iinj/Iso = {ratio:g}, equation 10 (degrees)", "-", f"{angle:.3f}", "-"))
    return rows


def resonator_rows() -> list[Row]:
    values = paper.resonator()
    c1 = values["C1"] + paper.BUFFER_LOAD
    network = Resonator(values["L1"], values["L2"], values["L3"], values["k"], c1, values["C2"])
    printed = Resonator(values["L1"], values["L2"], 0.0, values["k"], c1, values["C2"])
    rows = []
    for name, index in (("lower", 0), ("upper", 1)):
        rows.append(Row(f"{name} pole of the network (GHz)", "-", f"{network.poles()[index] / 1e9:.3f}", "-"))
    for name, index in (("lower", 0), ("upper", 1)):
        rows.append(Row(f"{name} pole of equation 14 as printed (GHz)", "-",
                        f"{printed.poles()[index] / 1e9:.3f}", "-"))
    return rows


def rows() -> list[Row]:
    return locking_rows() + table2_rows() + injection_rows() + resonator_rows()


def table(found: list[Row]) -> str:
    lines = ["| Figure | Paper | Module | Agrees |", "| --- | --- | --- | --- |"]
    lines += [f"| {row.figure} | {row.printed} | {row.module} | {row.agrees} |" for row in found]
    return "\n".join(lines)
