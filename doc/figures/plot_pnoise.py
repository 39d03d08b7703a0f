"""Phase-noise spectra of a pnoise bench run: the input, the output, and the output with a clean input.

    python3 doc/figures/plot_pnoise.py RUN doc/figures/pnoise_tt_100mv.png

RUN is the bench's pnoise folder under signoff's run folder for tt, holding the
tracking and device runs that `python3 -m cedil bench pnoise` leaves."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cedil.benches import phase, pnoise  # noqa: E402

FREQUENCY = 200e6


def spectra(folder: Path) -> dict:
    stop = pnoise.stop_time()
    curves = {}
    for run, noisy in (("tracking", True), ("device", False)):
        time, waves = pnoise.read_waves(folder / run / "waves.txt")
        case = pnoise.analyse(time, waves, FREQUENCY, pnoise.START, stop, 0.0)
        if not case.locked:
            raise SystemExit(f"{folder / run}: {case.reason}")
        if noisy:
            curves["input + 6.02 dB"] = (case.input, 20 * math.log10(2))
            curves["output"] = (case.output, 0.0)
        else:
            curves["output, clean input"] = (case.output, 0.0)
            curves["clean input (floor)"] = (case.input, 0.0)
    return curves


def main(folder: Path, output: Path) -> None:
    figure, axes = plt.subplots(figsize=(6, 3.6))
    styles = {"input + 6.02 dB": ("#1f77b4", "--"), "output": ("#d62728", "-"),
              "output, clean input": ("#2ca02c", "-"), "clean input (floor)": ("#7f7f7f", ":")}
    for name, (spectrum, offset) in spectra(folder).items():
        shown = (spectrum.frequency >= 0.5e6) & (spectrum.frequency <= 50e6)
        colour, line = styles[name]
        axes.semilogx(spectrum.frequency[shown] / 1e6, 10 * np.log10(spectrum.ssb[shown]) + offset,
                      color=colour, linestyle=line, marker=".", label=name)
    axes.axvspan(*(edge / 1e6 for edge in phase.BAND), color="#eeeeee", zorder=0)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("wake-rx-400 at tt, 100 mV, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]))
