# ------------------------------------------------------------------
# kit.py  paths and model-card values of the sky130A kit
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

from .placement import DEVICES

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit model library {path} not found")
    return path


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, known: {', '.join(sorted(DEVICES))}")
    return device


def check_corner(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, known: {', '.join(CORNERS)}")
    return corner


def model_card_avt(device):
    """sw_mm_vth0 of the device from the kit's global model file, in mV um."""
    check_device(device)
    path = model_library().parent / "continuous" / "models_global.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit file {path} not found")
    pattern = re.compile(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)")
    match = pattern.search(path.read_text())
    if match is None:
        raise ValueError(f"no sw_mm_vth0 for {device} in {path}")
    return float(match.group(1)) * 1e3
