"""Batch ngspice runs on one thread, each in a run folder of its own."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from cedil import kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the specification's nine corners as (name, process, temperature)
CORNERS = (("tt", "tt", 27), ("ss_cold", "ss", -20), ("ss_hot", "ss", 85), ("ff_cold", "ff", -20),
           ("ff_hot", "ff", 85), ("sf_cold", "sf", -20), ("sf_hot", "sf", 85), ("fs_cold", "fs", -20),
           ("fs_hot", "fs", 85))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class NgspiceError(RuntimeError):
    pass


@dataclass
class Run:
    figures: dict
    log: str
    cpu_seconds: float
    folder: Path


def model_library() -> Path:
    path = kit.root() / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"no model library at {path}")
    return path


def header(process: str, temp: float) -> str:
    if process not in PROCESSES:
        raise NgspiceError(f"unknown process corner {process}")
    return f".lib {model_library()} {process}\n.temp {temp}\n"


def parse_figures(log: str) -> dict:
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck: str, folder: Path, expect: tuple[str, ...] = ()) -> Run:
    """Runs a deck in batch and returns its printed figures.

    Any ngspice error, and any expected figure that was not printed, fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # reap the child ourselves so that its own CPU time is known
    with open(folder / "ngspice.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    log = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|error)\b", line)]
    if process.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {process.returncode}"
        raise NgspiceError(f"ngspice failed in {folder}: {detail}")

    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise NgspiceError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return Run(figures, log, cpu, folder)
