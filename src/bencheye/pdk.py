"""Where the sky130A kit lives, and which model corners it offers."""

import os
from pathlib import Path

from .errors import BenchError

# Sections of libs.tech/combined/sky130.lib.spice. In this kit `fs` is the SLOW nfet / FAST pfet corner
# and `sf` the opposite (continuous/parameters_fet_fs.spice).
CORNERS = ("tt", "ff", "ss", "fs", "sf", "ll", "hh", "hl", "lh")
MISMATCH_CORNERS = tuple(c + "_mm" for c in CORNERS)
ALL_CORNERS = CORNERS + MISMATCH_CORNERS


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise BenchError("PDK_ROOT is not set: point it at the folder that holds sky130A (for example /opt/pdk)")
    root = Path(value)
    if not (root / "sky130A").is_dir():
        raise BenchError(f"PDK_ROOT={root} holds no sky130A folder")
    return root


def model_lib() -> Path:
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise BenchError(f"PDK_ROOT={pdk_root()}: no combined model library at {lib}")
    return lib


def spiceinit() -> Path:
    path = pdk_root() / "sky130A/libs.tech/combined/spinit"
    if not path.is_file():
        raise BenchError(f"PDK_ROOT={pdk_root()}: the kit's ngspice init file {path} is missing")
    return path


def check_corner(corner: str) -> str:
    if corner not in ALL_CORNERS:
        raise BenchError(f"unknown model corner {corner!r}: choose one of {', '.join(ALL_CORNERS)}")
    return corner
