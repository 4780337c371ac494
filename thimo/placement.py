# ------------------------------------------------------------------
# placement.py  reads and checks the mirror placement file
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from . import yamlfile


class PlacementError(ValueError):
    pass


# ------------------------------------------------------------------
# Kit size limits of the 5 V devices
# ------------------------------------------------------------------

DEVICES = {
    "pfet_g5v0d10v5": {"polarity": "p", "l_min": 0.5, "l_max": 20.0, "w_min": 0.42, "w_max": 100.0},
    "nfet_g5v0d10v5": {"polarity": "n", "l_min": 0.5, "l_max": 20.0, "w_min": 0.42, "w_max": 100.0},
}

GRID = 0.005


@dataclass(frozen=True)
class Mirror:
    name: str
    device: str
    gate: str
    source: str
    well: str
    width: float
    length: float
    series: int
    outputs: dict
    rows: tuple

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]


# ------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------

def _number(cell, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlacementError(f"{cell}: {key} is not a number: {value!r}")
    return float(value)


def _count(cell, key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlacementError(f"{cell}: {key} is not a whole number: {value!r}")
    if value < 1:
        raise PlacementError(f"{cell}: {key} must be at least 1, not {value}")
    return value


def _net(cell, key, value):
    if not isinstance(value, str) or not value.isidentifier():
        raise PlacementError(f"{cell}: {key} is not a net name: {value!r}")
    return value


def _on_grid(cell, key, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise PlacementError(f"{cell}: {key} {value} um is off the {GRID} um grid")


# ------------------------------------------------------------------
# One mirror
# ------------------------------------------------------------------

def parse_mirror(name, entry):
    if not isinstance(entry, dict):
        raise PlacementError(f"{name}: entry is not a mapping")
    known = {"device", "gate", "source", "well", "unit", "outputs", "rows"}
    missing = sorted(known - set(entry))
    if missing:
        raise PlacementError(f"{name}: missing {', '.join(missing)}")
    extra = sorted(set(entry) - known)
    if extra:
        raise PlacementError(f"{name}: unknown key {', '.join(extra)}")

    device = entry["device"]
    if device not in DEVICES:
        raise PlacementError(f"{name}: unknown device {device!r}")
    limits = DEVICES[device]

    unit = entry["unit"]
    if not isinstance(unit, dict) or set(unit) != {"w", "l", "series"}:
        raise PlacementError(f"{name}: unit must hold exactly w, l and series")
    width = _number(name, "w", unit["w"])
    length = _number(name, "l", unit["l"])
    series = _count(name, "series", unit["series"])
    if not limits["w_min"] <= width <= limits["w_max"]:
        raise PlacementError(f"{name}: w {width} um is outside {limits['w_min']} to {limits['w_max']} um")
    if not limits["l_min"] <= length <= limits["l_max"]:
        raise PlacementError(f"{name}: l {length} um is outside {limits['l_min']} to {limits['l_max']} um")
    _on_grid(name, "w", width)
    _on_grid(name, "l", length)

    outputs = entry["outputs"]
    if not isinstance(outputs, dict) or not outputs:
        raise PlacementError(f"{name}: outputs must map each output net to its unit count")
    counts = {_net(name, "output", net): _count(name, f"units of {net}", units) for net, units in outputs.items()}

    gate = _net(name, "gate", entry["gate"])
    source = _net(name, "source", entry["source"])
    well = _net(name, "well", entry["well"])
    clash = {gate, source} & set(counts)
    if clash:
        raise PlacementError(f"{name}: output {sorted(clash)[0]} is also the gate or source net")

    rows = entry["rows"]
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
        raise PlacementError(f"{name}: rows must be a list of non-empty lists")
    placed = {}
    for row in rows:
        for net in row:
            if net not in counts:
                raise PlacementError(f"{name}: row holds {net!r}, which is not an output")
            placed[net] = placed.get(net, 0) + 1
    for net, units in counts.items():
        if placed.get(net, 0) != units:
            raise PlacementError(f"{name}: {net} has {units} units but {placed.get(net, 0)} are placed")

    return Mirror(name, device, gate, source, well, width, length, series, counts, tuple(tuple(row) for row in rows))


# ------------------------------------------------------------------
# Whole file
# ------------------------------------------------------------------

def load(path):
    path = Path(path)
    data = yamlfile.read(path, "placement file", PlacementError)
    if not isinstance(data, dict) or not data:
        raise PlacementError(f"placement file {path} holds no cells")
    try:
        return [parse_mirror(name, entry) for name, entry in data.items()]
    except PlacementError as error:
        raise PlacementError(f"placement file {path}: {error}") from None
