"""Floorplan of the built block: every placed device as a box coloured by its part.

    python3 doc/figures/plot_floorplan.py build/wake-rx-400 doc/figures/floorplan.png

The folder is a built block's, holding devices.json and the layout_devices.gds that
`python3 -m cedil layout` leaves."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

from cedil.layout import assembled, netlist  # noqa: E402

COLOURS = {
    "ring A": "#d62728", "ring B": "#1f77b4", "latch": "#9467bd", "injector": "#2ca02c", "return": "#8c564b",
    "dac": "#ff7f0e", "buffer": "#e377c2", "capacitor": "#bcbd22", "resistor": "#17becf",
    "periphery": "#7f7f7f", "dummy": "#c7c7c7",
}


def part(instance) -> str:
    if instance.dummy:
        return "dummy"
    if instance.model in netlist.RESISTORS:
        return "resistor"
    if instance.model == netlist.MIM:
        return "capacitor"
    if instance.group == "ring":
        return f"ring {instance.role[0]}"
    if instance.group in ("latch", "injector", "return", "dac", "buffer"):
        return instance.group
    return "periphery"


def main(folder: Path, output: Path) -> None:
    circuit, _, block = assembled(folder)

    figure, axes = plt.subplots(figsize=(4.2, 5.6), dpi=110)
    left, bottom, right, top = (value / 1000 for value in block.outline)
    axes.add_patch(patches.Rectangle((left, bottom), right - left, top - bottom, fill=False, lw=1.2, ec="black"))
    seen = set()
    for item in block.items():
        box = item.box(item.cell.bbox)
        name = part(item.instance)
        axes.add_patch(patches.Rectangle((box.left / 1000, box.bottom / 1000), box.width() / 1000,
                                         box.height() / 1000, fc=COLOURS[name], ec="none", alpha=0.85,
                                         label=None if name in seen else name))
        seen.add(name)
    axes.axvline(0, color="black", lw=0.5, ls=":")
    axes.set_xlim(left - 1, right + 1)
    axes.set_ylim(bottom - 1, top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
