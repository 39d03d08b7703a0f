"""Where the SKY130 kit lies on this machine."""

import os
from pathlib import Path


def name() -> str:
    return os.environ.get("PDK", "sky130A")


def root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name()
