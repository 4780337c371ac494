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


# ------------------------------------------------------------------
# Passive terms
# ------------------------------------------------------------------

def _continuous(name):
    path = model_library().parent / "continuous" / name
    if not path.is_file():
        raise FileNotFoundError(f"kit file {path} not found")
    return path, path.read_text()


def _find(pattern, text, what, path):
    match = re.search(pattern, text)
    if match is None:
        raise ValueError(f"no {what} in {path}")
    return [float(group) for group in match.groups()]


def resistor_terms():
    """Terms of res_high_po at nominal corner: body sheet resistance, width and length offsets, head, TC."""
    path, text = _continuous("models_resistors.spice")
    start = text.find(".subckt  sky130_fd_pr__res_high_po ")
    body = text[start:text.find(".ends sky130_fd_pr__res_high_po", start)] if start >= 0 else ""
    if not body:
        raise ValueError(f"no res_high_po subcircuit in {path}")
    number = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    dw, = _find(rf"rbody_dw = \{{{number}\+sw_polycd\*2e6\}}", body, "body width offset", path)
    head, = _find(rf"rhead_ps = {number}", body, "head resistance", path)
    narrow, knee = _find(rf"weff = \{{w\+rbody_dw-{number}\*max\({number}-w,0\)\+2\*sw_polycd\}}", body,
                         "effective width", path)
    dl, = _find(rf"leff = \{{l\+{number}\}}", body, "effective length", path)
    head_dw, = _find(rf"rhead r0 rb rhead_model w = \{{weff\+{number}\}} l = 1", body, "head width", path)
    tnom, = _find(rf"tnom = {number}", body, "nominal temperature", path)
    tc1, = _find(rf"tc1sky130_fd_pr__res_generic_pobody\s*=\s*{number}", text, "body TC1", path)
    nominal, nominal_text = _continuous("parameters_res_nom.spice")
    rsh, = _find(rf"sw_sky130_fd_pr__res_high_po_rs = \{{{number}\+corner_factor", nominal_text,
                 "sheet resistance", nominal)
    head_factor, = _find(rf"sw_poly_head_res = \{{{number}\+corner_factor", nominal_text, "head factor", nominal)
    return {"rsh": rsh, "dw": dw, "narrow": narrow, "knee": knee, "dl": dl, "head": head * head_factor,
            "head_dw": head_dw, "tc1": tc1, "tnom": tnom}


def mim_terms():
    """Area capacitance (F/um^2) and edge offset (um) of cap_mim_m3_1 at nominal corner."""
    path, text = _continuous("parameters_cap_nom.spice")
    number = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    area, = _find(rf"sw_cap_mim_ca = \{{{number}\+corner_factor", text, "MIM area capacitance", path)
    offset, = _find(rf"sw_cap_mim_dw = \{{{number}\+corner_factor", text, "MIM edge offset", path)
    return {"area": area, "dw": offset * 1e6}


def global_values(names):
    """Parameters of the kit's global model file, by name."""
    path, text = _continuous("models_global.spice")
    number = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    return {name: _find(rf"\b{re.escape(name)}\s*=\s*{number}", text, name, path)[0] for name in names}
