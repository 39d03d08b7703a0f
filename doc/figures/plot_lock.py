"""Plot of one locked lock-bench run: LOP, LON, their difference and the lock instant.

    python3 doc/figures/plot_lock.py RUN_FOLDER doc/figures/lock_tt_100mv.png

RUN_FOLDER is a lock run's folder (deck.sp and waves.txt), such as the one that the trim
search leaves under build/signoff/wake-rx-400/spec/lock/tt_vinj_0.1/search/."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cedil.benches import lock, waveform  # noqa: E402

INPUT_FREQUENCY = 200e6


def main(folder: Path, output: Path) -> None:
    time, waves = lock.read_waves(folder / "waves.txt")
    enable = float(re.search(r"injection enabled at (\S+) s", (folder / "deck.sp").read_text()).group(1))
    stop = time[-1]
    edges = waveform.crossings(time, waves["lop"] - waves["lon"], 0.0)
    lines = {name.upper(): waveform.crossings(time, waves[name], lock.SUPPLY / 2) for name in ("lop", "lon")}
    settled = enable + lock.lock_time(edges, 1 / INPUT_FREQUENCY, enable, stop, lines)

    # the last two input periods of both lines and their difference
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5))
    tail = time >= stop - 2 / INPUT_FREQUENCY
    axes[0].plot(time[tail] * 1e9, waves["lop"][tail], label="LOP")
    axes[0].plot(time[tail] * 1e9, waves["lon"][tail], label="LON")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(time[tail] * 1e9, waves["lop"][tail] - waves["lon"][tail], color="black", label="LOP - LON")
    axes[1].legend(loc="lower right", fontsize=8)
    for axis in axes[:2]:
        axis.set_ylabel("V")
        axis.set_xlabel("time (ns)")

    # phase of each rising crossing of the difference against the 400 MHz grid of the input
    output_period = 0.5 / INPUT_FREQUENCY
    phase = ((edges - enable) / output_period + 0.5) % 1 - 0.5
    axes[2].plot(edges * 1e9, phase, ".", markersize=2, color="black")
    axes[2].axvline(enable * 1e9, color="grey", linestyle="--", linewidth=0.8, label="injection on")
    axes[2].axvline(settled * 1e9, color="red", linewidth=0.8, label="lock")
    axes[2].set_ylabel("phase (output periods)")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="lower right", fontsize=8)
    run = "/".join(folder.resolve().parts[-5:])
    axes[0].set_title(f"{run}: injection on at {enable * 1e9:.0f} ns, locked from {settled * 1e9:.0f} ns",
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80, metadata={"Description": f"written by doc/figures/plot_lock.py from {run}"})


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
