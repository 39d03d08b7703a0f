"""Where the SKY130 kit lies on this machine."""

import os
from pathlib import Path

# Top of the gm/ID tables' VGS and VDS grids, so the highest supply at which the sizer can
# read a device
HIGHEST_SUPPLY = 1.2  # V


def name() -> str:
    return os.environ.get("PDK", "sky130A")


def root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name()
