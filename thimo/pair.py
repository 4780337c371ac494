# ------------------------------------------------------------------
# pair.py  1:1 mirror pair sizing from the committed fit
# ------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, mismatch
from .placement import DEVICES

FITS = Path(__file__).resolve().parent.parent / "fits"
TEMPERATURE = 300.15
GRID = 0.01


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    device: str
    corner: str
    avt: float
    abeta: float
    n: float
    i_sq: float
    path: Path
    widths: tuple = (0.0, math.inf)
    lengths: tuple = (0.0, math.inf)


@dataclass(frozen=True)
class Side:
    """One side of a mirror: parallel strings of series units."""
    device: str
    w: float
    l: float
    series: int
    parallel: int

    @property
    def width(self):
        return self.w * self.parallel

    @property
    def length(self):
        return self.l * self.series

    @property
    def area(self):
        return self.width * self.length


@dataclass(frozen=True)
class Pair:
    side: Side
    inversion: float
    current: float
    sigma_target: float
    sigma: float


# ------------------------------------------------------------------
# Fit file
# ------------------------------------------------------------------

FIT_KEYS = {"avt_mv_um": "avt", "abeta_pct_um": "abeta", "n": "n", "i_sq_na": "i_sq"}


def read_fit(device, corner="tt", folder=FITS):
    kit.check_device(device)
    path = Path(folder) / f"{device}_{corner}.toml"
    if not path.is_file():
        raise SizeError(f"fit file {path} not found; run thimo fit --device {device} --corner {corner}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"fit file {path} is garbled: {error}") from None
    values = {}
    for key, name in FIT_KEYS.items():
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"fit file {path} has no number for {key}")
        values[name] = float(value)
    if data.get("device") != device:
        raise SizeError(f"fit file {path} is for {data.get('device')!r}, not {device}")
    if values["avt"] <= 0 or values["abeta"] < 0 or values["n"] <= 0 or values["i_sq"] <= 0:
        raise SizeError(f"fit file {path} holds a coefficient out of range")
    sizes = data.get("size", [])
    try:
        widths = [float(entry["w_um"]) for entry in sizes]
        lengths = [float(entry["l_um"]) for entry in sizes]
    except (TypeError, KeyError, ValueError):
        raise SizeError(f"fit file {path} has a size without w_um and l_um") from None
    grid = ((min(widths), max(widths)), (min(lengths), max(lengths))) if sizes else ((0.0, math.inf),) * 2
    return Fit(device, corner, values["avt"], values["abeta"], values["n"], values["i_sq"] * 1e-9, path, *grid)


# ------------------------------------------------------------------
# 1:1 pair
# ------------------------------------------------------------------

def _up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def split(device, width, length):
    """Units within the kit's limits for a total W and L: series where L is long, parallel where W is wide."""
    limits = DEVICES[device]
    length = max(length, limits["l_min"])
    width = max(width, limits["w_min"])
    series = math.ceil(round(length / limits["l_max"], 9))
    parallel = math.ceil(round(width / limits["w_max"], 9))
    unit_l = min(_up(length / series), limits["l_max"])
    unit_w = min(_up(width / parallel), limits["w_max"])
    return Side(device, round(unit_w, 4), round(unit_l, 4), series, parallel)


def size_pair(fit, inversion, sigma_pct, temperature=TEMPERATURE, form="ekv"):
    """Square 1:1 mirror of least area for a pair sigma, biased at i_f."""
    area = mismatch.least_area(sigma_pct, fit.avt, fit.abeta, fit.n, inversion, temperature, form)
    side = math.sqrt(area)
    unit = split(fit.device, side, side)
    current = inversion * fit.i_sq * unit.width / unit.length
    sigma = mismatch.pair_sigma(unit.area, fit.avt, fit.abeta, fit.n, inversion, temperature, form)
    return Pair(unit, inversion, current, sigma_pct, sigma)
