"""Pull-down margin of B1 and pull-up margin of A1 against the injectors' quiescent current.

Ring B's first-stage driver must pull B1 below the trip point of the next stage
while the PMOS injector pair pushes its quiescent current into B1, and ring A's
driver must lift A1 above that trip point while the NMOS pair draws its current
out of A1. The rings are cut open in a fixture of the same devices, fed with VR,
VBN and VBP as the whole block sets them at the lowest trim code."""

import json
from dataclasses import dataclass
from pathlib import Path

from cedil import ngspice
from cedil.circuit import NFET, PFET
from cedil.benches import lock

MARGIN = 0.1  # volts between the driven node and the next stage's trip point
CORNERS = ngspice.CORNERS

# The lock bench's power-up run without injection. Its means are taken over the last 16
# input periods, which then start at 50 ns, once the bias has settled.
POWER_UP_STOP = 130e-9  # s


@dataclass(frozen=True)
class Margin:
    corner: str
    vr: float
    vbn: float
    vbp: float
    b1_low: float
    a1_high: float
    trip: float
    antiphase: bool

    @property
    def pull_down(self) -> float:
        return self.trip - self.b1_low

    @property
    def pull_up(self) -> float:
        return self.a1_high - self.trip

    @property
    def holds(self) -> bool:
        return self.pull_down >= MARGIN and self.pull_up >= MARGIN


def _fet(name, d, g, s, b, model, size):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} W={size['w']} L={size['l']}"


def fixture(sizes: dict, process: str, temp: float, vr: float, vbn: float, vbp: float) -> str:
    n, p = NFET, PFET
    ring_n, ring_p = sizes["ring_n"], sizes["ring_p"]
    lines = [
        "* injector margin fixture",
        ngspice.header(process, temp).rstrip(),
        "vddc vddc 0 1.0",
        f"vr vr 0 {vr}",
        f"vbn vbn 0 {vbn}",
        f"vbp vbp 0 {vbp}",

        # B1 driven low, PMOS pair pushing in
        _fet("DBN", "b1", "vr", "0", "0", n, ring_n),
        _fet("DBP", "b1", "vr", "vr", "vddc", p, ring_p),
        _fet("I7", "b1", "vbp", "vddc", "vddc", p, sizes["injector_p"]),
        _fet("I8", "b1", "vbp", "vddc", "vddc", p, sizes["injector_p"]),

        # A1 driven high, NMOS pair drawing out
        _fet("DAN", "a1", "0", "0", "0", n, ring_n),
        _fet("DAP", "a1", "0", "vr", "vddc", p, ring_p),
        _fet("I5", "a1", "vbn", "0", "0", n, sizes["injector_n"]),
        _fet("I6", "a1", "vbn", "0", "0", n, sizes["injector_n"]),

        # trip point of the next stage
        _fet("TN", "trip", "trip", "0", "0", n, ring_n),
        _fet("TP", "trip", "trip", "vr", "vddc", p, ring_p),
        ".control",
        "op",
        "let b1_low = v(b1)",
        "let a1_high = v(a1)",
        "let trip = v(trip)",
        "print b1_low a1_high trip",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(folder: Path, corner: str, process: str, temp: float) -> Margin:
    """Power-up run at code 0 without injection, then the fixture at its VR, VBN and VBP."""
    work = folder / "margin" / corner
    start = lock.run(folder / "doubler.spice", work / "power-up", process=process, temp=temp,
                     code=0, vinj=0.0, stop=POWER_UP_STOP)
    sizes = json.loads((folder / "sizes.json").read_text())
    deck = fixture(sizes, process, temp, start.vr, start.vbn, start.vbp)
    op = ngspice.run(deck, work / "fixture", expect=("b1_low", "a1_high", "trip"))
    return Margin(corner, start.vr, start.vbn, start.vbp, op.figures["b1_low"], op.figures["a1_high"],
                  op.figures["trip"], start.antiphase)


def table(margins: list[Margin]) -> str:
    lines = ["| Corner | VR (V) | VBN (V) | VBP (V) | trip (V) | B1 low (V) | A1 high (V) | pull-down (V) | pull-up (V) | antiphase |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for m in margins:
        lines.append(f"| {m.corner} | {m.vr:.3f} | {m.vbn:.3f} | {m.vbp:.3f} | {m.trip:.3f} | {m.b1_low:.3f} | "
                     f"{m.a1_high:.3f} | {m.pull_down:.3f} | {m.pull_up:.3f} | {'yes' if m.antiphase else 'no'} |")
    return "\n".join(lines)
