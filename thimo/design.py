# ------------------------------------------------------------------
# design.py  reads and checks the design file of thimo size
# ------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .placement import DEVICES

PASSIVES = {"res_high_po_0p35", "cap_mim_m3_1"}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Bank:
    device: str
    inversion: float
    series: int
    outputs: dict
    voltages: dict
    ratio_row: float
    sigma_row: float
    placement: dict
    reference_schematic: str
    stacks: tuple


@dataclass(frozen=True)
class Pairs:
    schematic: str
    current: float
    offset_row: float
    pair_device: str
    pair_sides: tuple
    load_device: str
    load_sides: tuple


@dataclass(frozen=True)
class Design:
    path: Path
    frequency: float
    supply_current: float
    sigma_f: float
    unit_current: float
    threshold: float
    supply_min: float
    saturation: float
    input_range: tuple
    dead_time: tuple
    samples: int
    shares: dict
    bank: Bank
    comparator: Pairs
    resistor: dict
    capacitor: dict


# ------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------

def _table(entry, where, keys):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} is not a mapping")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise DesignError(f"{where}: missing key {missing[0]}")
    extra = sorted(set(entry) - set(keys))
    if extra:
        raise DesignError(f"{where}: unknown key {extra[0]}")
    return entry


def _number(value, where, low=0.0, high=math.inf, above=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} is not a number: {value!r}")
    value = float(value)
    if (value <= low if above else value < low) or value > high:
        bound = f"above {low:g}" if above else f"{low:g} or more"
        raise DesignError(f"{where} {value:g} is out of range ({bound}, at most {high:g})")
    return value


def _count(value, where, low=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where} is not a whole number: {value!r}")
    if value < low:
        raise DesignError(f"{where} must be at least {low}, not {value}")
    return value


def _span(value, where, what, high, above=True):
    if not isinstance(value, list) or len(value) != 2:
        raise DesignError(f"{where} must give the lowest and highest {what}")
    low = _number(value[0], f"{where} low", above=above, high=high)
    top = _number(value[1], f"{where} high", high=high)
    if not low < top:
        raise DesignError(f"{where} {low:g} to {top:g} is empty")
    return low, top


def _name(value, where):
    if not isinstance(value, str) or not value.replace("_", "a").isalnum():
        raise DesignError(f"{where} is not a name: {value!r}")
    return value


def _device(value, where, kinds):
    if value not in kinds:
        raise DesignError(f"{where}: {value!r} is not a device of the kit ({', '.join(sorted(kinds))})")
    return value


def _sides(value, where):
    if not isinstance(value, list) or len(value) != 2 or not all(isinstance(side, list) for side in value):
        raise DesignError(f"{where} must be two lists of instance names")
    sides = tuple(tuple(_name(name, f"{where} instance") for name in side) for side in value)
    if len(sides[0]) != len(sides[1]) or len(sides[0]) < 2:
        raise DesignError(f"{where}: a 1:1 pair needs the same count of at least two units a side, "
                          f"not {len(sides[0])} and {len(sides[1])}")
    names = [name for side in sides for name in side]
    if len(set(names)) != len(names):
        raise DesignError(f"{where} names an instance twice")
    return sides


# ------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------

def _bank(entry):
    where = "charge_mirror"
    _table(entry, where, ["device", "inversion", "series", "outputs", "voltages_v", "ratio_row_pct",
                          "sigma_row_pct", "placement", "reference"])
    device = _device(entry["device"], f"{where}.device", DEVICES)
    outputs = entry["outputs"]
    if not isinstance(outputs, dict) or len(outputs) != 2:
        raise DesignError(f"{where}.outputs must give the unit counts of two outputs")
    counts = {_name(net, f"{where}.outputs"): _count(units, f"{where}.outputs.{net}") for net, units in outputs.items()}
    voltages = _table(entry["voltages_v"], f"{where}.voltages_v", list(counts))
    voltages = {net: _number(voltages[net], f"{where}.voltages_v.{net}", high=3.6) for net in counts}
    placement = _table(entry["placement"], f"{where}.placement", ["gate", "source", "well"])
    placement = {key: _name(placement[key], f"{where}.placement.{key}") for key in ("gate", "source", "well")}
    reference = _table(entry["reference"], f"{where}.reference", ["schematic", "stacks"])
    stacks = reference["stacks"]
    if not isinstance(stacks, list) or not stacks:
        raise DesignError(f"{where}.reference.stacks must list the stacks of the reference")
    return Bank(
        device=device,
        inversion=_number(entry["inversion"], f"{where}.inversion", high=1000),
        series=_count(entry["series"], f"{where}.series"),
        outputs=counts,
        voltages=voltages,
        ratio_row=_number(entry["ratio_row_pct"], f"{where}.ratio_row_pct", high=100),
        sigma_row=_number(entry["sigma_row_pct"], f"{where}.sigma_row_pct", high=100),
        placement=placement,
        reference_schematic=_name(reference["schematic"], f"{where}.reference.schematic"),
        stacks=tuple(_name(stack, f"{where}.reference.stacks") for stack in stacks),
    )


def _comparator(entry):
    where = "comparator"
    _table(entry, where, ["schematic", "pair_current_na", "offset_row_mv", "pair", "load"])
    pair = _table(entry["pair"], f"{where}.pair", ["device", "sides"])
    load = _table(entry["load"], f"{where}.load", ["device", "sides"])
    pair_sides = _sides(pair["sides"], f"{where}.pair.sides")
    load_sides = _sides(load["sides"], f"{where}.load.sides")
    if set(sum(pair_sides, ())) & set(sum(load_sides, ())):
        raise DesignError(f"{where}: the pair and the load share an instance")
    return Pairs(
        schematic=_name(entry["schematic"], f"{where}.schematic"),
        current=_number(entry["pair_current_na"], f"{where}.pair_current_na", high=1e4) * 1e-9,
        offset_row=_number(entry["offset_row_mv"], f"{where}.offset_row_mv", high=1e3),
        pair_device=_device(pair["device"], f"{where}.pair.device", DEVICES),
        pair_sides=pair_sides,
        load_device=_device(load["device"], f"{where}.load.device", DEVICES),
        load_sides=load_sides,
    )


def _resistor(entry):
    where = "threshold_resistor"
    _table(entry, where, ["schematic", "device", "prefix", "segments"])
    if entry["device"] != "res_high_po_0p35":
        _device(entry["device"], f"{where}.device", {"res_high_po_0p35"})
    return {"schematic": _name(entry["schematic"], f"{where}.schematic"), "device": entry["device"],
            "prefix": _name(entry["prefix"], f"{where}.prefix"),
            "segments": _count(entry["segments"], f"{where}.segments")}


def _capacitor(entry):
    where = "timing_cap"
    _table(entry, where, ["schematic", "device", "instance"])
    _device(entry["device"], f"{where}.device", {"cap_mim_m3_1"})
    return {"schematic": _name(entry["schematic"], f"{where}.schematic"), "device": entry["device"],
            "instance": _name(entry["instance"], f"{where}.instance")}


# ------------------------------------------------------------------
# Whole file
# ------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"design file {path} is not YAML: {str(error).splitlines()[0]}") from None
    _table(data, "design file", ["targets", "choices", "charge_mirror", "comparator", "threshold_resistor",
                                 "timing_cap"])
    targets = _table(data["targets"], "targets", ["frequency_khz", "supply_current_ua", "sigma_f_pct"])
    choices = _table(data["choices"], "choices", ["unit_current_na", "threshold_v", "supply_min_v",
                                                  "saturation_v", "input_range_v", "dead_time_us",
                                                  "estimate_samples", "shares_pct"])
    shares = _table(choices["shares_pct"], "choices.shares_pct", ["charge_mirror", "comparator", "passives"])
    shares = {key: _number(value, f"choices.shares_pct.{key}", high=100) for key, value in shares.items()}
    low, high = _span(choices["input_range_v"], "choices.input_range_v", "input in V", 3.6, above=False)
    dead_time = _span(choices["dead_time_us"], "choices.dead_time_us", "dead time in us", 100.0)

    design = Design(
        path=path,
        frequency=_number(targets["frequency_khz"], "targets.frequency_khz", high=1e4) * 1e3,
        supply_current=_number(targets["supply_current_ua"], "targets.supply_current_ua", high=1e3) * 1e-6,
        sigma_f=_number(targets["sigma_f_pct"], "targets.sigma_f_pct", high=100),
        unit_current=_number(choices["unit_current_na"], "choices.unit_current_na", high=1e4) * 1e-9,
        threshold=_number(choices["threshold_v"], "choices.threshold_v", high=3.6),
        supply_min=_number(choices["supply_min_v"], "choices.supply_min_v", high=5.5),
        saturation=_number(choices["saturation_v"], "choices.saturation_v", high=3.6),
        input_range=(low, high),
        dead_time=(dead_time[0] * 1e-6, dead_time[1] * 1e-6),
        samples=_count(choices["estimate_samples"], "choices.estimate_samples", low=3),
        shares=shares,
        bank=_bank(data["charge_mirror"]),
        comparator=_comparator(data["comparator"]),
        resistor=_resistor(data["threshold_resistor"]),
        capacitor=_capacitor(data["timing_cap"]),
    )
    budget = math.sqrt(sum(share ** 2 for share in shares.values()))
    if budget > design.sigma_f:
        raise DesignError(f"choices.shares_pct add up to {budget:.3g} %, over the sigma_f_pct target "
                          f"{design.sigma_f:g} %")
    _check_currents(design)
    _check_inputs(design)
    return design


# ------------------------------------------------------------------
# Checks across sections
# ------------------------------------------------------------------

def least_supply_current(design):
    """Current of the mirror outputs and the comparator tail, which flow at every instant."""
    return design.unit_current * sum(design.bank.outputs.values()) + 2.0 * design.comparator.current


def _check_currents(design):
    least = least_supply_current(design)
    if design.supply_current <= least:
        raise DesignError(f"targets.supply_current_ua {design.supply_current * 1e6:g} is not above the "
                          f"{least * 1e6:.4g} uA that the charge mirror outputs and the comparator tail "
                          f"draw alone")


def _check_inputs(design):
    low, high = design.input_range
    if not low <= design.threshold <= high:
        raise DesignError(f"choices.threshold_v {design.threshold:g} lies outside choices.input_range_v "
                          f"{low:g} to {high:g} V, over which the comparator is sized")

    # The tail also drops V_SG of the pair, so equality already fails.
    if design.supply_min - high <= design.saturation:
        raise DesignError(f"choices.input_range_v high {high:g} V leaves the comparator tail at most "
                          f"{design.supply_min - high:.4g} V below choices.supply_min_v {design.supply_min:g} V, "
                          f"not more than choices.saturation_v {design.saturation:g} V")
