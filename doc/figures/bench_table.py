"""Tables of the lock and range benches' figures from a signoff run's folder.

    python3 doc/figures/bench_table.py build/signoff/wake-rx-400/spec

Each run folder's command.log holds the lines that the bench printed."""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")


def figures(folder: Path) -> dict:
    text = (folder / "command.log").read_text()
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    if "locked" not in found:
        raise SystemExit(f"{folder}: no figures in command.log")
    return found


def one(found: dict, name: str, form: str) -> str:
    return form.format(found[name][0]) if name in found else "-"


def lock_table(spec: Path) -> list[str]:
    lines = ["| Corner | vinj (V) | locked | code | core (uA) | spur (dBc) | lock time (ns) | duty LOP, LON (%) | runs | CPU s |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        for vinj in ("0.1", "0.2"):
            found = figures(spec / "lock" / f"{corner}_vinj_{vinj}")
            duty = ", ".join(f"{value:.1f}" for value in found.get("duty_pct", [])) or "-"
            lines.append(f"| {corner} | {vinj} | {one(found, 'locked', '{:.0f}')} | {one(found, 'code', '{:.0f}')} | "
                         f"{one(found, 'core_ua', '{:.1f}')} | {one(found, 'spur_dbc', '{:.1f}')} | "
                         f"{one(found, 'tlock_ns', '{:.0f}')} | {duty} | {one(found, 'runs', '{:.0f}')} | "
                         f"{one(found, 'cpu_s', '{:.0f}')} |")
    return lines


def sample_summary(spec: Path) -> list[str]:
    samples = [figures(folder) for folder in sorted((spec / "lock").glob("tt_vinj_0.2_sample_*"))]
    spurs = [found["spur_dbc"][0] for found in samples if "spur_dbc" in found]
    locked = sum(int(found["locked"][0]) for found in samples)
    runs = sum(int(found["runs"][0]) for found in samples)
    cpu = sum(found["cpu_s"][0] for found in samples)
    return [f"| samples | locked | worst spur (dBc) | median spur (dBc) | runs | CPU s |",
            "| --- | --- | --- | --- | --- | --- |",
            f"| {len(samples)} | {locked} | {max(spurs):.1f} | {statistics.median(spurs):.1f} | {runs} | {cpu:.0f} |"]


def range_table(spec: Path) -> list[str]:
    lines = ["| vinj (V) | code | range (%) | low edge (MHz) | high edge (MHz) | predicted (%) | runs | CPU s |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for vinj in ("0.1", "0.2"):
        found = figures(spec / "range" / f"tt_vinj_{vinj}")
        lines.append(f"| {vinj} | {one(found, 'code', '{:.0f}')} | {one(found, 'lock_pct', '{:.2f}')} | "
                     f"{one(found, 'f_low_mhz', '{:.1f}')} | {one(found, 'f_high_mhz', '{:.1f}')} | "
                     f"{one(found, 'predicted_pct', '{:.1f}')} | {one(found, 'runs', '{:.0f}')} | "
                     f"{one(found, 'cpu_s', '{:.0f}')} |")
    return lines


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    print("\n".join(lock_table(folder) + [""] + sample_summary(folder) + [""] + range_table(folder)))
