"""One power-up transient of the extracted doubler at tt, the first timing of the CI budget."""

import json
import subprocess
from pathlib import Path

from cedil.benches import transient

CODE = 4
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


def run(folder: Path) -> dict:
    netlist = extract()
    result = transient.run(netlist, folder / "smoke", code=CODE, vinj=VINJ)
    figures = {key: float(value) for key, value in result.figures().items()}
    figures.update(code=CODE, vinj=VINJ, netlist=str(netlist), lock_reason=result.lock.reason)
    (folder / "smoke.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures
