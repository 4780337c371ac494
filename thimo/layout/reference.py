# ------------------------------------------------------------------
# reference.py  bias reference from its netlist and row placement
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from ..placement import Mirror
from . import mirror as mirror_array
from .centroid import CentroidError, check_centroids
from .netlist import (MIM, MIM_SIDE, RESISTOR, NetlistError, _single, _within, chain_ends, find_stacks,
                      mos_device, number, read_subcircuit, resistor_chain)
from .nmos import RING_WIDTH
from .passives import draw_chain, mim_unit
from .primitives import Canvas, via_stack
from .rows import DUMMY, FLIP, PlacementError, place_rows

# ------------------------------------------------------------------
# Floorplan of the cell (um)
# ------------------------------------------------------------------

# From the bottom: R_b on its side, the MOS rows with the start-up MIM at
# their right, and the stack array on its side. A spine of met3 straps at
# the right joins the parts and carries the ports.
PART_SPACE   = 2.00      # between parts stacked upwards, past hvi.2a and the n-well rules
MIM_SPACE    = 1.50      # rows to the MIM's met3
SPINE_SPACE  = 1.00      # widest part above R_b to the first strap
STRAP_WIDTH  = 0.50      # met3
STRAP_PITCH  = 1.20
STRAP_END    = 0.50      # strap past its last via
FEED_WIDTH   = 0.50      # met4 from the stack array and the MIM
FEED_PITCH   = 2.00      # between the array's met4 feeds

# ------------------------------------------------------------------
# Vias above met2
# ------------------------------------------------------------------

VIA2 = 0.20              # via2.1a
VIA3 = 0.20              # via3.1
PAD2 = 0.37              # met2 around via2, via2.4a at 0.085
PAD  = 0.50              # met3 and met4 around via2 and via3, met3.6 and met4.4a area 0.24


def via2(canvas, x, y):
    canvas.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    canvas.rect("met2", x - PAD2 / 2, y - PAD2 / 2, x + PAD2 / 2, y + PAD2 / 2)
    canvas.rect("met3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via3(canvas, x, y):
    canvas.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
    canvas.rect("met3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    canvas.rect("met4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def _snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def _placed_names(plan):
    return {entry.removeprefix(FLIP) for group in plan.groups for row in group.rows for entry in row.entries
            if entry != DUMMY}


def split(path, cell, plan):
    """Ports, MOS devices of the rows, the series stacks, R_b as a chain, and the one MIM unit."""
    subcircuit = read_subcircuit(path, cell)
    placed = _placed_names(plan)
    rows, stacked, resistors, mims = {}, {}, [], []
    for instance in subcircuit.instances:
        if instance.name in rows or instance.name in stacked:
            raise NetlistError(f"netlist {path}: {cell} holds {instance.name} twice")
        if instance.model == RESISTOR:
            resistors.append(instance)
        elif instance.model == MIM:
            mims.append(instance)
        elif instance.name in placed:
            rows[instance.name] = mos_device(path, instance)
        else:
            stacked[instance.name] = mos_device(path, instance)
    if not resistors:
        raise NetlistError(f"netlist {path}: {cell} holds no {RESISTOR} segment for R_b")
    if len(mims) != 1:
        raise NetlistError(f"netlist {path}: {cell} holds {len(mims)} {MIM} units, not one")
    if not stacked:
        raise NetlistError(f"netlist {path}: {cell} holds no device for the stack array, since every MOS is "
                           f"placed in a row")

    chain = resistor_chain(path, cell, resistors, *chain_ends(path, cell, resistors))
    mim = mims[0]
    if len(mim.nodes) != 2:
        raise NetlistError(f"netlist {path}: {mim.name} has {len(mim.nodes)} nodes, not 2")
    _single(path, mim)
    sides = [number(path, mim, key) for key in ("w", "l")]
    for key, value in zip(("w", "l"), sides):
        _within(path, mim, key, value, MIM_SIDE)

    outside = set(subcircuit.ports)
    for instance in subcircuit.instances:
        if instance.name not in stacked:
            outside |= set(instance.nodes)
    stacks = find_stacks(path, cell, stacked, outside)
    return subcircuit.ports, rows, stacks, chain, (mim.name, mim.nodes, *sides)


def stack_array(path, cell, stacks, rows):
    """The stacks as one mirror: a shared gate and source, and the drain nets that the rows name."""
    first = stacks[0]
    for stack in stacks:
        if (stack.gate, stack.bulk, stack.polarity, stack.width, stack.length, stack.series) != \
                (first.gate, first.bulk, first.polarity, first.width, first.length, first.series):
            raise NetlistError(f"netlist {path}: stack {stack.names[0]} differs from stack {first.names[0]} in "
                               f"gate, bulk, size or length, but the array draws equal stacks")
    if first.polarity != "p":
        raise NetlistError(f"netlist {path}: the stacks of {cell} are nMOS, but the array draws pMOS only")
    common = set(first.ends)
    for stack in stacks[1:]:
        common &= set(stack.ends)
    if len(common) != 1:
        raise NetlistError(f"netlist {path}: the stacks of {cell} share no one source net")
    source = common.pop()
    if first.bulk != source:
        raise NetlistError(f"netlist {path}: the stacks of {cell} have their bulk on {first.bulk}, but their "
                           f"source and n-well ring on {source}")

    outputs, dummies = {}, 0
    for stack in stacks:
        drain = stack.ends[1] if stack.ends[0] == source else stack.ends[0]
        if drain == source:
            dummies += 1
        else:
            outputs[drain] = outputs.get(drain, 0) + 1
    placed = {}
    for row in rows:
        for net in row:
            placed[net] = placed.get(net, 0) + 1
    for net in sorted(set(outputs) | set(placed)):
        if outputs.get(net, 0) != placed.get(net, 0):
            raise PlacementError(f"cell {cell}: the stacks rows place {placed.get(net, 0)} stacks on {net}, but "
                                 f"the netlist has {outputs.get(net, 0)}")
    if first.gate not in outputs:
        raise NetlistError(f"netlist {path}: the stacks of {cell} have their gate on {first.gate}, which no stack "
                           f"drains into, but the gate bar reaches the spine only through that drain's bus")
    if dummies != 2 * len(rows):
        raise PlacementError(f"cell {cell}: the array draws a dummy stack at each end of {len(rows)} rows, but "
                             f"the netlist has {dummies} stacks with both ends on {source}")
    device = "pfet_g5v0d10v5"
    return Mirror(cell, device, first.gate, source, source, first.width, first.length, first.series, outputs,
                  tuple(rows))


# ------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------

def _paste(canvas, source_cell, trans):
    """Copies a flat part into the cell, moved by trans (um)."""
    layout, target = canvas.layout, canvas.cell
    moved = trans.to_itype(layout.dbu)
    source = source_cell.layout()
    for index in source.layer_indexes():
        shapes = source_cell.shapes(index)
        if shapes.is_empty():
            continue
        into = target.shapes(layout.layer(source.get_info(index)))
        for shape in shapes.each():
            into.insert(shape, moved)
    return trans * source_cell.dbbox()


def _to(trans, box, left, bottom):
    """trans followed by the shift that puts box's lower left corner at (left, bottom)."""
    moved = trans * box
    return kdb.DTrans(kdb.DVector(_snap(left - moved.left), _snap(bottom - moved.bottom))) * trans


def draw(plan, netlist_folder, layout):
    path = Path(netlist_folder) / f"{plan.name}.spice"
    where = f"cell {plan.name}"
    ports, devices, stacks, chain, (_, (mim_top, mim_bottom), mim_width, mim_length) = \
        split(path, plan.name, plan)
    mirror = stack_array(path, plan.name, stacks, plan.stacks)

    # parts, each drawn flat in a layout of its own
    scratch = mirror_array.new_layout()
    resistor_cell = scratch.create_cell("resistor")
    resistor = draw_chain(Canvas(scratch, resistor_cell), chain)
    part_nets = {mirror.source, mirror.gate, *mirror.outputs, *chain.ends, mim_top, mim_bottom, *ports}
    row_nets = {net for device in devices.values() for net in (device.drain, device.gate, device.source)}
    exits = sorted(row_nets & part_nets)
    rows_layout = mirror_array.new_layout()
    try:
        rows_cell, ends = place_rows(plan, (), devices, rows_layout, exits)
        array = mirror_array.draw_array(mirror, scratch, labels=False,
                                        gate_bus=mirror.gate if mirror.gate in mirror.outputs else None)
        check_centroids(array.units)
    except CentroidError as error:
        raise PlacementError(f"{where}: stack array: {error}") from None
    except ValueError as error:
        raise PlacementError(f"{where}: {error}") from None
    mim_cell = scratch.create_cell("mim")
    mim = mim_unit(Canvas(scratch, mim_cell), 0.0, 0.0, mim_width, mim_length)

    # every net that joins two parts or is a port has a strap, and no other
    feeds = {net: [] for net in plan.spine}
    wanted = set(exits) | {chain.ends[0], chain.ends[1], mim_top, mim_bottom, mirror.source, *mirror.outputs,
                           *ports}
    missing = sorted(wanted - set(plan.spine))
    if missing:
        raise PlacementError(f"{where}: {', '.join(missing)} joins parts of the cell but has no strap in the spine")
    spare = sorted(set(plan.spine) - wanted)
    if spare:
        raise PlacementError(f"{where}: spine strap {spare[0]} joins nothing")
    if plan.spine[0] != mim_bottom:
        raise PlacementError(f"{where}: the spine must begin with {mim_bottom}, which the met3 of the MIM's bottom "
                             f"plate reaches without crossing another strap")

    cell = layout.create_cell(plan.name)
    canvas = Canvas(layout, cell)

    # R_b on its side, its first segment's head at the right
    turn = kdb.DTrans(kdb.DTrans.R90)
    place = _to(turn, resistor_cell.dbbox(), 0.0, 0.0)
    bottom_box = _paste(canvas, resistor_cell, place)
    pad = place * kdb.DBox(*resistor.start)
    ring = place * kdb.DBox(*resistor.ring)

    # MOS rows above it
    place = _to(kdb.DTrans(), rows_cell.dbbox(), 0.0, bottom_box.top + PART_SPACE)
    rows_box = _paste(canvas, rows_cell, place)
    ends = {net: place * kdb.DPoint(*point) for net, point in ends.items()}

    # stack array on its side above the rows, the gate bar at the bottom
    place = _to(turn, array.cell.dbbox(), 0.0, rows_box.top + PART_SPACE)
    array_box = _paste(canvas, array.cell, place)
    buses = {}
    for net, (y, low, high) in array.buses.items():
        start, stop = place * kdb.DPoint(low, y), place * kdb.DPoint(high, y)
        buses[net] = (start.x, min(start.y, stop.y), max(start.y, stop.y))

    # MIM at the right of the rows, its top plate pad facing the spine
    flip = kdb.DTrans(kdb.DTrans.M90)
    middle = (rows_box.bottom + rows_box.top) / 2 - mim_length / 2
    place = _to(flip, mim_cell.dbbox(), rows_box.right + MIM_SPACE, middle)
    mim_box = _paste(canvas, mim_cell, place)
    top_pad = place * kdb.DBox(*mim.top_plate)
    plate = place * kdb.DBox(*mim.bottom_plate)

    # spine
    first = _snap(max([array_box.right, mim_box.right] + [point.x for point in ends.values()])
                  + SPINE_SPACE + STRAP_WIDTH / 2)
    strap_x = {net: _snap(first + index * STRAP_PITCH) for index, net in enumerate(plan.spine)}

    # R_b: its free head and the top of its ring, with a met2 jog where the strap lies beyond them
    for net, box, y in ((chain.ends[0], pad, pad.center().y), (chain.ends[1], ring, ring.top - RING_WIDTH / 2)):
        x, y = strap_x[net], _snap(y)
        landing = _snap(min(max(x, box.left + 0.3), box.right - 0.3))
        via_stack(canvas, landing, y)
        canvas.rect("met2", min(x, landing), y - PAD2 / 2, max(x, landing), y + PAD2 / 2)
        via2(canvas, x, y)
        feeds[net].append(y)

    # rows: their exits run on met2 under the MIM to the straps
    for net, point in ends.items():
        x, y = strap_x[net], _snap(point.y)
        canvas.rect("met2", point.x - 0.2, y - 0.16, x, y + 0.16)
        via2(canvas, x, y)
        feeds[net].append(y)

    # stack array: each bus rises to met4, which crosses the array's right half to the strap
    nets = sorted(buses, key=lambda net: plan.spine.index(net))
    span_low = max(low for _, low, _ in buses.values())
    span_high = min(high for _, _, high in buses.values())
    if span_high - span_low < FEED_PITCH * (len(nets) - 1) + 1.0:
        raise PlacementError(f"{where}: the stack array's buses are too short for {len(nets)} met4 feeds")
    for index, net in enumerate(nets):
        bus_x, _, _ = buses[net]
        y = _snap(span_low + 0.5 + index * FEED_PITCH)
        x = strap_x[net]
        via2(canvas, _snap(bus_x), y)
        via3(canvas, _snap(bus_x), y)
        canvas.rect("met4", _snap(bus_x), y - FEED_WIDTH / 2, x, y + FEED_WIDTH / 2)
        via3(canvas, x, y)
        feeds[net].append(y)

    # MIM: bottom plate on met3 into the first strap, top plate pad on met4 to its strap
    x = strap_x[mim_bottom]
    canvas.rect("met3", plate.right - 0.1, plate.bottom, x, plate.top)
    feeds[mim_bottom] += [plate.bottom + STRAP_END, plate.top - STRAP_END]
    x, y = strap_x[mim_top], _snap(top_pad.center().y)
    canvas.rect("met4", top_pad.left, y - FEED_WIDTH / 2, x, y + FEED_WIDTH / 2)
    via3(canvas, x, y)
    feeds[mim_top].append(y)

    # straps and port labels
    for net, ys in feeds.items():
        x = strap_x[net]
        low, high = min(ys) - STRAP_END, max(ys) + STRAP_END
        canvas.rect("met3", x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)
        if net in ports:
            canvas.label("met3.label", net, x, _snap((low + high) / 2))
    return cell
