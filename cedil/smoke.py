"""One lock run of the extracted doubler at tt, the first timing of the CI budget."""

import json
import subprocess
from pathlib import Path

from cedil.benches import lock

VINJ = 0.1
CONFIG = "signoff/wake-rx-400.toml"


class SmokeError(RuntimeError):
    pass


def extract(cell: str = "doubler") -> Path:
    """The flat netlist with parasitics that signoff extracts from the GDS."""
    result = subprocess.run(["signoff", "extract", CONFIG, cell], capture_output=True, text=True)
    netlist = Path("build/extracted") / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SmokeError(f"signoff extract failed ({result.returncode}): {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


def locking_code(folder: Path) -> int:
    """The code that the sizer predicts for the laid-out block at tt and the smoke's amplitude."""
    path = folder / "predicted.json"
    try:
        return int(json.loads(path.read_text())["laid_out"]["amplitudes"][f"{VINJ:g}"]["locking_code"])
    except (OSError, KeyError, ValueError) as error:
        raise SmokeError(f"{path}: no laid-out locking code at {VINJ:g} V ({error})") from error


def run(folder: Path) -> dict:
    code = locking_code(folder)
    netlist = extract()
    result = lock.run(netlist, folder / "smoke", code=code, vinj=VINJ)
    figures = {key: float(value) for key, value in result.figures().items()}
    figures.update(code=code, vinj=VINJ, netlist=str(netlist), lock_reason=result.lock.reason)
    (folder / "smoke.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures
