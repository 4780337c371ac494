# ------------------------------------------------------------------
# netlist.py  device sizes read from a cell's netlist
# ------------------------------------------------------------------

import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

RESISTOR = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# ------------------------------------------------------------------
# Size limits (um)
# ------------------------------------------------------------------

# The kit's generators take res_high_po segments from 0.5 um and MIM
# sides from 2 to 30 um. A segment longer than 200 um, the side of the
# oscillator's 40,000 um^2 taken as a square, cannot fit the floorplan.
SEGMENT_LENGTH = (0.5, 200.0)
SEGMENT_COUNT = (1, 200)
MIM_SIDE = (2.0, 30.0)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class ResistorChain:
    cell: str
    ends: tuple
    body: str
    length: float
    names: tuple

    @property
    def count(self):
        return len(self.names)


@dataclass(frozen=True)
class Capacitor:
    cell: str
    name: str
    top: str
    bottom: str
    width: float
    length: float


# ------------------------------------------------------------------
# SPICE subcircuit reader
# ------------------------------------------------------------------

def _lines(text):
    """Logical lines with '+' continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subcircuit(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"netlist {path} is missing (make netlists writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read: {getattr(error, 'strerror', None) or error}") from None

    ports = None
    instances = []
    for line in _lines(text):
        try:
            words = shlex.split(line)
        except ValueError:
            raise NetlistError(f"netlist {path}: unbalanced quotes in '{line}'") from None
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) >= 2 and words[1] == cell:
                ports = tuple(words[2:])
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            instances.append(_instance(path, words))
        elif not keyword.startswith("."):
            # a primitive element such as R1 or C1 would be dropped from the layout unseen
            raise NetlistError(f"netlist {path}: {cell} holds {words[0]}, which is no kit subcircuit")
    if ports is None:
        raise NetlistError(f"netlist {path} holds no .subckt {cell}")
    return Subcircuit(cell, ports, tuple(instances))


def _instance(path, words):
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, rest = words[:split], words[split:]
    if len(positional) < 3:
        raise NetlistError(f"netlist {path}: instance line '{' '.join(words)}' has no nodes and model")
    params = {}
    for word in rest:
        key, mark, value = word.partition("=")
        if not mark or not key or not value:
            raise NetlistError(f"netlist {path}: {positional[0]}: '{word}' is not a key=value parameter")
        params[key.lower()] = value
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params)


def number(path, instance, key):
    if key not in instance.params:
        raise NetlistError(f"netlist {path}: {instance.name} has no {key.upper()}")
    text = instance.params[key]
    if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", text):
        raise NetlistError(f"netlist {path}: {instance.name} {key.upper()}={text} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise NetlistError(f"netlist {path}: {instance.name} {key.upper()}={text} is not a number")
    return value


def _single(path, instance):
    """Refuses a multiplier, since every unit is drawn as its own instance."""
    for key in ("m", "mult", "mf"):
        if key in instance.params and number(path, instance, key) != 1:
            raise NetlistError(f"netlist {path}: {instance.name} has {key}={instance.params[key]}, "
                               f"but every unit must be its own instance")


def _within(path, instance, key, value, limits, unit="um"):
    low, high = limits
    if not low <= value <= high:
        raise NetlistError(f"netlist {path}: {instance.name} {key.upper()}={value:g} {unit} is outside "
                           f"{low:g} to {high:g} {unit}")


# ------------------------------------------------------------------
# Threshold resistor
# ------------------------------------------------------------------

def read_resistor_chain(path, cell="threshold_resistor"):
    """Segments of equal length in series from the first port to the second, body on the second."""
    subcircuit = read_subcircuit(path, cell)
    if len(subcircuit.ports) != 2:
        raise NetlistError(f"netlist {path}: {cell} has ports {' '.join(subcircuit.ports)}, not two ends")
    for instance in subcircuit.instances:
        if instance.model != RESISTOR:
            raise NetlistError(f"netlist {path}: {cell} holds {instance.name} ({instance.model}), which the "
                               f"serpentine does not draw")
    return resistor_chain(path, cell, subcircuit.instances, *subcircuit.ports)


def chain_ends(path, cell, instances):
    """The two nets that only one segment reaches, the one that carries the bodies last."""
    seen = {}
    for instance in instances:
        for node in instance.nodes[:2]:
            seen[node] = seen.get(node, 0) + 1
    ends = [node for node, count in seen.items() if count == 1]
    bodies = {instance.nodes[2] for instance in instances if len(instance.nodes) == 3}
    if len(ends) != 2 or len(bodies) != 1 or not bodies & set(ends):
        raise NetlistError(f"netlist {path}: the {RESISTOR} segments of {cell} are not one chain ending on "
                           f"the net of their bodies")
    body = bodies.pop()
    return tuple(sorted(ends, key=lambda node: node == body))


def resistor_chain(path, cell, instances, start, end):
    segments = []
    for instance in instances:
        if len(instance.nodes) != 3:
            raise NetlistError(f"netlist {path}: {instance.name} has {len(instance.nodes)} nodes, not 3")
        _single(path, instance)
        length = number(path, instance, "l")
        _within(path, instance, "l", length, SEGMENT_LENGTH)
        if instance.nodes[2] != end:
            raise NetlistError(f"netlist {path}: {instance.name} has its body on {instance.nodes[2]}, not {end}")
        segments.append((instance, length))
    if not segments:
        raise NetlistError(f"netlist {path}: {cell} holds no {RESISTOR} segment")
    low, high = SEGMENT_COUNT
    if not low <= len(segments) <= high:
        raise NetlistError(f"netlist {path}: {cell} holds {len(segments)} segments, outside {low} to {high}")

    first = segments[0][1]
    for instance, length in segments:
        if abs(length - first) > 1e-9:
            raise NetlistError(f"netlist {path}: {instance.name} has L={length:g} um, but the serpentine draws "
                               f"equal segments of {first:g} um")

    # walk the chain from one end to the other
    order = []
    node = start
    left = list(segments)
    while node != end:
        touching = [item for item in left if node in item[0].nodes[:2]]
        if len(touching) != 1:
            where = "no segment" if not touching else " and ".join(item[0].name for item in touching)
            raise NetlistError(f"netlist {path}: {cell} is not one series chain from {start} to {end} "
                               f"({where} at {node})")
        instance = touching[0][0]
        left.remove(touching[0])
        order.append(instance.name)
        a, b = instance.nodes[:2]
        node = b if node == a else a
    if left:
        names = ", ".join(item[0].name for item in left)
        raise NetlistError(f"netlist {path}: {cell} is not one series chain from {start} to {end} "
                           f"({names} off the chain)")
    return ResistorChain(cell, (start, end), end, first, tuple(order))


# ------------------------------------------------------------------
# Timing capacitor
# ------------------------------------------------------------------

def read_capacitor(path, cell="timing_cap"):
    """One MIM unit with its top plate (the first terminal) on the first port."""
    subcircuit = read_subcircuit(path, cell)
    if len(subcircuit.ports) != 2:
        raise NetlistError(f"netlist {path}: {cell} has ports {' '.join(subcircuit.ports)}, not two plates")
    units = [instance for instance in subcircuit.instances if instance.model == MIM]
    others = [instance for instance in subcircuit.instances if instance.model != MIM]
    if others:
        raise NetlistError(f"netlist {path}: {cell} holds {others[0].name} ({others[0].model}), which the MIM "
                           f"unit does not draw")
    if len(units) != 1:
        raise NetlistError(f"netlist {path}: {cell} holds {len(units)} {MIM} units, not one")
    unit = units[0]
    if unit.nodes != subcircuit.ports:
        raise NetlistError(f"netlist {path}: {unit.name} joins {' '.join(unit.nodes)}, not "
                           f"{' '.join(subcircuit.ports)} with the top plate first")
    _single(path, unit)
    width = number(path, unit, "w")
    length = number(path, unit, "l")
    _within(path, unit, "w", width, MIM_SIDE)
    _within(path, unit, "l", length, MIM_SIDE)
    return Capacitor(cell, unit.name, unit.nodes[0], unit.nodes[1], width, length)


# ------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------

MOS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "n",
    "sky130_fd_pr__pfet_g5v0d10v5": "p",
}


@dataclass(frozen=True)
class Mos:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


def mos_device(path, instance):
    """One 5 V MOS unit of one finger, or a refusal naming the instance."""
    if instance.model not in MOS:
        raise NetlistError(f"netlist {path}: {instance.name} ({instance.model}) is no 5 V MOS unit")
    if len(instance.nodes) != 4:
        raise NetlistError(f"netlist {path}: {instance.name} has {len(instance.nodes)} nodes, not 4")
    _single(path, instance)
    if "nf" in instance.params and number(path, instance, "nf") != 1:
        raise NetlistError(f"netlist {path}: {instance.name} has nf={instance.params['nf']}, but units "
                           f"are drawn with one finger")
    width = number(path, instance, "w")
    length = number(path, instance, "l")
    drain, gate, source, bulk = instance.nodes
    return Mos(instance.name, MOS[instance.model], drain, gate, source, bulk, width, length)


def read_mos(path, cell):
    """Every device of the cell, which must all be 5 V MOS units of one finger."""
    subcircuit = read_subcircuit(path, cell)
    devices = {}
    for instance in subcircuit.instances:
        if instance.model not in MOS:
            raise NetlistError(f"netlist {path}: {cell} holds {instance.name} ({instance.model}), which the row "
                               f"placer does not draw")
        if instance.name in devices:
            raise NetlistError(f"netlist {path}: {cell} holds {instance.name} twice")
        devices[instance.name] = mos_device(path, instance)
    if not devices:
        raise NetlistError(f"netlist {path}: {cell} holds no MOS device")
    return subcircuit.ports, devices


# ------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    names: tuple         # from one end to the other
    ends: tuple          # the nets at those two ends
    gate: str
    bulk: str
    polarity: str
    width: float
    length: float

    @property
    def series(self):
        return len(self.names)


def find_stacks(path, cell, devices, outside):
    """Devices in series through nets that nothing else reaches; outside holds the nets of ports and other parts."""
    gates = {net for device in devices.values() for net in (device.gate, device.bulk)}
    touches = {}
    for device in devices.values():
        for net in (device.drain, device.source):
            touches.setdefault(net, []).append(device.name)
    inner = {net for net, names in touches.items()
             if len(names) == 2 and net not in outside and net not in gates}

    stacks = []
    left = dict(devices)
    while left:
        # start from a device with an end that is not inner
        name = next((name for name, device in left.items()
                     if device.drain not in inner or device.source not in inner), None)
        if name is None:
            raise NetlistError(f"netlist {path}: {cell} holds devices in a closed loop ({', '.join(sorted(left))})")
        device = left.pop(name)
        start = device.drain if device.drain not in inner else device.source
        names, node = [name], device.source if start == device.drain else device.drain
        while node in inner:
            following = [other for other in touches[node] if other in left]
            if len(following) != 1:
                raise NetlistError(f"netlist {path}: the stack through {node} in {cell} is broken")
            device = left.pop(following[0])
            names.append(device.name)
            node = device.source if node == device.drain else device.drain
        members = [devices[member] for member in names]
        first = members[0]
        for member in members[1:]:
            if (member.gate, member.bulk, member.polarity, member.width, member.length) != \
                    (first.gate, first.bulk, first.polarity, first.width, first.length):
                raise NetlistError(f"netlist {path}: {member.name} differs from {first.name} in gate, bulk or "
                                   f"size, but the two lie in one stack")
        stacks.append(Stack(tuple(names), (start, node), first.gate, first.bulk, first.polarity, first.width,
                            first.length))
    return stacks
