# ------------------------------------------------------------------
# rows.py  MOS cells placed in rows and wired over channels
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .centroid import CentroidError, check_centroids
from .mirror import PlacedUnit
from .netlist import read_mos
from .nmos import HVNTM_MARGIN, POLY_HEAD, RING_SPACE, UNIT_SPACE, draw_mos_unit, unit_height
from .primitives import MCON, Canvas, guard_ring, via_stack

DUMMY = "dummy"
FLIP = "~"
GRID = 0.005

# ------------------------------------------------------------------
# Wiring pitches (um)
# ------------------------------------------------------------------

TRACK_PITCH   = 0.80     # met2 tracks in a channel
LOCAL_PITCH   = 0.80     # between two local tracks
TRACK_WIDTH   = 0.32     # via1 landing
STUB_WIDTH    = 0.26     # met1 stub from a terminal to its track
STUB_SPACE    = 0.50     # stub to stub of two nets, landings included
PAD_END       = 0.20     # stub centre to the end of its pad
CUT_COVER     = 0.06     # met1 past the mcon at a stub's foot, m1.5
CLEAR         = 0.50     # unit outline to the nearest track
RISER_PITCH   = 1.50     # met3 risers joining one net's tracks, apart to cut their coupling
RISER_WIDTH   = 0.40
EXIT_REACH    = 1.00     # an exit's met2 past the cell's right edge
RING_WIDTH    = 0.45
RING_TIE      = 1.50     # room inside a ring, right of its rows, for its tie
WELL_SPACE    = 0.30     # pMOS outline to the n-well ring
WELL_MARGIN   = 0.40     # n-well ring to the n-well edge
GROUP_SPACE   = 0.30     # ring or well edge to the tracks outside it
TAB_LENGTH    = 2.00     # gates this long are contacted at their channel end only
OFFSET_LIMIT  = 200.0    # a row's left edge, at most the side of the oscillator's area


class PlacementError(ValueError):
    pass


@dataclass
class Terminal:
    net: str
    x: float
    y: float             # where the stub starts
    face: int            # +1 up, -1 down
    left: float = None   # li1 row along which the stub may move
    right: float = None
    cut: float = None    # bottom of that li1 row, where the stub takes an mcon


@dataclass
class Row:
    entries: list        # device names, "dummy", or "~NAME" for a unit turned over
    flipped: bool = False
    offset: float = 0.0  # left edge of the row (um)


@dataclass
class Group:
    ring: str            # "substrate" or "nwell"
    net: str
    rows: list
    tie: str = "above"   # where the ring is tied to a track: above, below or inside


@dataclass
class CellPlan:
    name: str
    groups: list
    local: list = field(default_factory=list)
    stacks: list = None  # rows of a stack array, by drain net
    spine: list = None   # nets of the straps that join the parts of the cell, from the left
    matched: dict = field(default_factory=dict)  # name: sides whose units share one centroid


def _net_list(value, where, what, noun="net names"):
    if not isinstance(value, list) or not value or not all(isinstance(net, str) and net for net in value):
        raise PlacementError(f"{where}: {what} must be a list of {noun}")
    if len(set(value)) != len(value):
        twice = next(net for net in value if value.count(net) > 1)
        raise PlacementError(f"{where}: {what} names {twice} twice")
    return list(value)


def _snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------
# Placement file
# ------------------------------------------------------------------

def _row(value, where):
    if isinstance(value, dict):
        if set(value) - {"flipped", "devices", "offset"} or "devices" not in value:
            raise PlacementError(f"{where} takes devices, flipped and offset only")
        entries, flipped, offset = value["devices"], value.get("flipped", False), value.get("offset", 0.0)
    else:
        entries, flipped, offset = value, False, 0.0
    if not isinstance(entries, list) or not entries or not all(isinstance(item, str) for item in entries):
        raise PlacementError(f"{where} must be a list of device names")
    if not isinstance(flipped, bool):
        raise PlacementError(f"{where} flipped must be true or false, not {flipped!r}")
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not 0 <= offset <= OFFSET_LIMIT:
        raise PlacementError(f"{where} offset must be a number from 0 to {OFFSET_LIMIT:g} um, not {offset!r}")
    if abs(offset / GRID - round(offset / GRID)) > 1e-6:
        raise PlacementError(f"{where} offset {offset:g} um is off the {GRID} um grid")
    return Row(entries, flipped, float(offset))


def load_plans(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise PlacementError(f"placement file {path} is missing") from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise PlacementError(f"placement file {path} cannot be read: {reason}") from None
    if not isinstance(data, dict) or not data:
        raise PlacementError(f"placement file {path} holds no cell")
    plans = []
    for name, entry in data.items():
        where = f"placement file {path}: {name}"
        if not isinstance(entry, dict) or set(entry) - {"groups", "local", "stacks", "spine", "matched"} \
                or "groups" not in entry:
            raise PlacementError(f"{where}: a cell takes groups, local, matched, stacks and spine only")
        if ("stacks" in entry) != ("spine" in entry):
            raise PlacementError(f"{where}: stacks and spine are given together or not at all")
        if not isinstance(entry["groups"], list) or not entry["groups"]:
            raise PlacementError(f"{where}: groups must be a list")
        groups = []
        for index, group in enumerate(entry["groups"]):
            label = f"{where}: group {index + 1}"
            if not isinstance(group, dict) or set(group) - {"ring", "net", "rows", "tie"}:
                raise PlacementError(f"{label} takes ring, net, rows and tie only")
            if group.get("tie", "above") not in ("above", "below", "inside"):
                raise PlacementError(f"{label} tie {group.get('tie')!r} is not above, below or inside")
            if group.get("ring") not in ("substrate", "nwell"):
                raise PlacementError(f"{label} ring {group.get('ring')!r} is not substrate or nwell")
            if not isinstance(group.get("net"), str):
                raise PlacementError(f"{label} has no ring net")
            rows = group.get("rows")
            if not isinstance(rows, list) or not rows:
                raise PlacementError(f"{label} has no rows")
            groups.append(Group(group["ring"], group["net"],
                                [_row(row, f"{label} row {number + 1}") for number, row in enumerate(rows)],
                                group.get("tie", "above")))
        local = entry.get("local") or []
        if not isinstance(local, list) or not all(isinstance(net, str) for net in local):
            raise PlacementError(f"{where}: local must be a list of net names")
        stacks = spine = None
        if "stacks" in entry:
            value = entry["stacks"]
            if not isinstance(value, dict) or set(value) != {"rows"} or not isinstance(value["rows"], list) \
                    or not value["rows"]:
                raise PlacementError(f"{where}: stacks take rows only, a list of rows of drain nets")
            stacks = []
            for index, row in enumerate(value["rows"]):
                if not isinstance(row, list) or not row or not all(isinstance(net, str) and net for net in row):
                    raise PlacementError(f"{where}: stacks row {index + 1} must be a list of drain nets")
                stacks.append(tuple(row))
            spine = _net_list(entry["spine"], where, "spine")
        plans.append(CellPlan(name, groups, local, stacks, spine, _matched(entry.get("matched", {}), where)))
    return plans


def _matched(value, where):
    if not isinstance(value, dict):
        raise PlacementError(f"{where}: matched must map each group's name to its sides")
    groups = {}
    named = set()
    for name, sides in value.items():
        if not isinstance(sides, list) or len(sides) < 2:
            raise PlacementError(f"{where}: matched {name} needs two sides or more")
        for side in sides:
            devices = _net_list(side, where, f"a side of matched {name}", "device names")
            twice = named & set(devices)
            if twice:
                raise PlacementError(f"{where}: matched {name} names {sorted(twice)[0]} on two sides")
            named |= set(devices)
        groups[str(name)] = [list(side) for side in sides]
    return groups


def _units(row, fingers):
    """(name, turned over, fingers of its device) for each unit of a row."""
    units = []
    for entry in row.entries:
        name = entry.removeprefix(FLIP)
        units.append((name, entry.startswith(FLIP), fingers.get(name, 1)))
    return units


def _fingers(plan):
    """How many units each device is drawn as; its width is shared among them."""
    counts = {}
    for group in plan.groups:
        for row in group.rows:
            for entry in row.entries:
                name = entry.removeprefix(FLIP)
                if name != DUMMY:
                    counts[name] = counts.get(name, 0) + 1
    return counts


def check_plan(plan, devices, where):
    """Every device of the netlist placed, each unit of the right kind, and nothing else but dummies."""
    fingers = _fingers(plan)
    for group_index, group in enumerate(plan.groups):
        polarity = "n" if group.ring == "substrate" else "p"
        for row_index, row in enumerate(group.rows):
            spot = f"{group_index + 1}.{row_index + 1}"
            for entry in row.entries:
                if len(entry.split()) != 1:
                    raise PlacementError(f"{where}: row {spot} places '{entry}' on one spot")
            for name, _, count in _units(row, fingers):
                if name == DUMMY:
                    continue
                if name not in devices:
                    raise PlacementError(f"{where}: {name} is placed but is not in the netlist")
                if devices[name].polarity != polarity:
                    kind = "nMOS" if devices[name].polarity == "n" else "pMOS"
                    raise PlacementError(f"{where}: {name} is {kind} but is placed in a {group.ring} group")
                if devices[name].bulk != group.net:
                    raise PlacementError(f"{where}: {name} has its bulk on {devices[name].bulk}, but its group's "
                                         f"ring is on {group.net}")
            if all(entry == DUMMY for entry in row.entries):
                raise PlacementError(f"{where}: row {spot} holds only dummies")
    for name, sides in plan.matched.items():
        for device in (device for side in sides for device in side):
            if device not in fingers:
                raise PlacementError(f"{where}: matched {name} names {device}, which no row places")
    nets = {net for device in devices.values() for net in (device.drain, device.gate, device.source)}
    for net in plan.local:
        if net not in nets:
            raise PlacementError(f"{where}: local net {net} is on no terminal of the netlist")
    left_out = sorted(set(devices) - set(fingers))
    if left_out:
        verb = "is" if len(left_out) == 1 else "are"
        raise PlacementError(f"{where}: {', '.join(left_out)} of the netlist {verb} not placed")


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def _dummy_size(units, index, devices):
    """A dummy takes the size of its nearest placed neighbour."""
    for offset in range(1, len(units)):
        for neighbour in (index - offset, index + offset):
            if 0 <= neighbour < len(units) and units[neighbour][0] != DUMMY:
                name, _, count = units[neighbour]
                return devices[name].width / count, devices[name].length
    raise PlacementError("a row holds only dummies")


def _draw_row(canvas, row, devices, group, base, where, fingers, left=0.0):
    """Units of one row side by side from x = left; returns their terminals, right edge, top and unit centres."""
    terminals = []
    centres = []
    cursor = left
    top = base
    polarity = "n" if group.ring == "substrate" else "p"
    units = _units(row, fingers)
    sizes = []
    for index, (name, turned, count) in enumerate(units):
        if name == DUMMY:
            sizes.append(_dummy_size(units, index, devices))
        else:
            sizes.append((devices[name].width / count, devices[name].length))
    tallest = max(unit_height(length, 1) for _, length in sizes)
    for index, (name, turned, count) in enumerate(units):
        width, length = sizes[index]
        if name == DUMMY:
            drain = gate = source = group.net
        else:
            drain, gate, source = devices[name].drain, devices[name].gate, devices[name].source
        x = _snap(cursor + POLY_HEAD)

        # the drain and the gate face up unless the row or the unit is turned over, and a
        # unit shorter than the row stands against the channel that its drain faces
        face = -1 if row.flipped != turned else 1
        lift = tallest - unit_height(length, 1) if face == 1 else 0.0
        try:
            unit = draw_mos_unit(canvas, x, _snap(base + lift), _snap(width), length, 1, polarity,
                                 tab=face if length >= TAB_LENGTH and name != DUMMY else None,
                                 row_metal=name == DUMMY)
        except ValueError as error:
            raise PlacementError(f"{where}: {name}: {error}") from None
        if name == DUMMY:
            terminals.append(_tie_dummy(canvas, unit, -face, group.net))
            cursor = unit.outline[2] + UNIT_SPACE
            top = max(top, unit.outline[3])
            continue
        centres.append((name, x + _snap(width) / 2, base + lift + unit_height(length, 1) / 2))
        upper, lower = (drain, source) if face == 1 else (source, drain)
        # met1 reaches a source or drain only where its stub takes the mcon
        terminals.append(Terminal(upper, _snap((unit.drain[0] + unit.drain[2]) / 2), unit.drain[1] - CUT_COVER, 1,
                                  unit.drain[0], unit.drain[2], unit.drain[1]))
        terminals.append(Terminal(lower, _snap((unit.source[0] + unit.source[2]) / 2), unit.source[3] + CUT_COVER,
                                  -1, unit.source[0], unit.source[2], unit.source[1]))
        gate_y = unit.gate[3] if face == 1 else unit.gate[1]
        terminals.append(Terminal(gate, _snap((unit.gate[0] + unit.gate[2]) / 2), gate_y, face))
        cursor = unit.outline[2] + UNIT_SPACE
        top = max(top, unit.outline[3])
    return terminals, cursor - UNIT_SPACE, top, centres


def _tie_dummy(canvas, unit, face, net):
    """Joins a dummy's gate, drain and source in met1, so that it reaches one channel only."""
    bottom, top, gate = unit.source, unit.drain, unit.gate
    right = min(bottom[2], top[2])
    canvas.rect("met1", right - STUB_WIDTH, bottom[1], right, top[3])
    canvas.rect("met1", gate[0], bottom[1], bottom[0] + STUB_WIDTH, gate[1] + STUB_WIDTH)
    pad = top if face == 1 else bottom
    return Terminal(net, _snap(right - STUB_WIDTH / 2), pad[3] if face == 1 else pad[1], face)


def _check_matched(plan, rows, centres, where):
    """Each matched group's sides share one centroid, and a dummy stands beside the group in each of its rows."""
    for name, sides in plan.matched.items():
        side_of = {device: index for index, side in enumerate(sides) for device in side}
        units = [PlacedUnit(str(side_of[device]), row, 0, x, y) for device, x, y, row in centres if device in side_of]
        try:
            check_centroids(units)
        except CentroidError as error:
            raise PlacementError(f"{where}: matched {name}: {error}") from None
        for index, (_, row) in enumerate(rows):
            names = [entry.removeprefix(FLIP) for entry in row.entries]
            spots = [spot for spot, entry in enumerate(names) if entry in side_of]
            if not spots:
                continue
            low, high = min(spots), max(spots)
            if low == 0 or high == len(names) - 1 or names[low - 1] != DUMMY or names[high + 1] != DUMMY:
                raise PlacementError(f"{where}: matched {name} has no dummy at each end in row {index + 1}")


def _tracks(below, above, local):
    """Track order in one channel: nets from below, local nets, then nets from above."""
    lower = sorted({t.net for t in below} - set(local))
    middle = sorted({t.net for t in below + above} & set(local))
    upper = sorted({t.net for t in above} - set(local))
    return [("below", net) for net in lower] + [("local", net) for net in middle] + \
           [("above", net) for net in upper]


def _check_stubs(stubs, where):
    """Stubs of two nets whose heights overlap must stand apart."""
    for index, (first, first_target) in enumerate(stubs):
        for second, second_target in stubs[index + 1:]:
            if first.net == second.net:
                continue
            low_a, high_a = sorted((first.y, first_target))
            low_b, high_b = sorted((second.y, second_target))
            if high_a + TRACK_WIDTH / 2 < low_b or high_b + TRACK_WIDTH / 2 < low_a:
                continue
            if abs(first.x - second.x) < STUB_SPACE:
                raise PlacementError(f"{where}: stubs of {first.net} and {second.net} meet at x {first.x:.2f} um")


# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

def draw_cell(plan, ports, devices, layout):
    cell, _ = place_rows(plan, ports, devices, layout)
    return cell


def place_rows(plan, ports, devices, layout, exits=()):
    """Draws the rows; each net of exits leaves on met2 past the right edge, returned as {net: (x, y)}."""
    where = f"cell {plan.name}"
    check_plan(plan, devices, where)
    cell = layout.create_cell(plan.name)
    canvas = Canvas(layout, cell)
    rows = [(group, row) for group in plan.groups for row in group.rows]

    def ring_ties_in(index):
        """Groups whose ring is tied in channel index, from below (+1) or from above (-1)."""
        ties = []
        if index > 0 and rows[index - 1][0].tie == "above" and (
                index == len(rows) or rows[index][0] is not rows[index - 1][0]):
            ties.append((rows[index - 1][0], 1))
        if index < len(rows) and rows[index][0].tie == "below" and (
                index == 0 or rows[index - 1][0] is not rows[index][0]):
            ties.append((rows[index][0], -1))
        return ties

    # terminals of every row, drawn aside, to size the channels
    scratch_layout = type(layout)()
    scratch_layout.dbu = layout.dbu
    scratch = Canvas(scratch_layout, scratch_layout.create_cell("scratch"))
    fingers = _fingers(plan)
    drafts = [_draw_row(scratch, row, devices, group, 0.0, where, fingers) for group, row in rows]
    faces = [draft[0] for draft in drafts]

    lefts = [row.offset for _, row in rows]
    channels = []
    for index in range(len(rows) + 1):
        below = [t for t in faces[index - 1] if t.face == 1] if index > 0 else []
        above = [t for t in faces[index] if t.face == -1] if index < len(rows) else []
        for group, face in ring_ties_in(index):
            if face == 1:
                below = below + [Terminal(group.net, 0.0, 0.0, 1)]
            else:
                above = above + [Terminal(group.net, 0.0, 0.0, -1)]
        channels.append(_tracks(below, above, plan.local))

    # channels, rings and rows stacked from the bottom
    y = 0.0
    placed = []
    unit_centres = []
    channel_y = []
    ring_boxes = []
    group_bottom = {}
    for index in range(len(rows) + 1):
        start = y + CLEAR
        centres = []
        for side, net in channels[index]:
            step = LOCAL_PITCH if side == "local" and centres and centres[-1][0] == "local" else TRACK_PITCH
            centres.append((side, (centres[-1][1] + step) if centres else start + TRACK_WIDTH / 2))
        channel_y.append([_snap(centre) for _, centre in centres])
        y = (centres[-1][1] + TRACK_PITCH - TRACK_WIDTH / 2) if centres else start + TRACK_PITCH
        if index == len(rows):
            break
        group, row = rows[index]
        well = group.ring == "nwell"
        clearance = WELL_SPACE if well else RING_SPACE
        if index == 0 or rows[index - 1][0] is not group:
            y += GROUP_SPACE + (WELL_MARGIN if well else 0.0)
            group_bottom[id(group)] = y
            y += RING_WIDTH + clearance
        terminals, right, top, units = _draw_row(canvas, row, devices, group, _snap(y + HVNTM_MARGIN), where,
                                                 fingers, lefts[index])
        placed.append((group, terminals, lefts[index], right))
        unit_centres += [(name, x, y_centre, index) for name, x, y_centre in units]
        y = top
        if index == len(rows) - 1 or rows[index + 1][0] is not group:
            ring_boxes.append((group, group_bottom[id(group)], y + clearance))
            y += clearance + RING_WIDTH + GROUP_SPACE + (WELL_MARGIN if well else 0.0)

    _check_matched(plan, rows, unit_centres, where)

    # a stub on a long pad stands at the end nearest the rest of its net
    centres = {}
    for _, terminals, _, _ in placed:
        for terminal in terminals:
            centres.setdefault(terminal.net, []).append(terminal.x)
    for _, terminals, _, _ in placed:
        for terminal in terminals:
            if terminal.left is None or terminal.right - terminal.left < 2 * PAD_END:
                continue
            others = list(centres[terminal.net])
            others.remove(terminal.x)
            if others:
                goal = sum(others) / len(others)
                terminal.x = _snap(min(max(goal, terminal.left + PAD_END), terminal.right - PAD_END))

    # rings and wells, as wide as the widest row of their group
    ring_ties = {}
    for group, bottom, top in ring_boxes:
        left = min(edge for owner, _, edge, _ in placed if owner is group)
        right = max(edge for owner, _, _, edge in placed if owner is group)
        clearance = WELL_SPACE if group.ring == "nwell" else RING_SPACE
        inner = (left - clearance, bottom + RING_WIDTH, right + clearance + RING_TIE, top)
        implant = "nsdm" if group.ring == "nwell" else "psdm"
        guard_ring(canvas, *inner, width=RING_WIDTH, implant=implant, metal1=False)
        outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        if group.ring == "nwell":
            canvas.rect("nwell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN,
                        outer[3] + WELL_MARGIN)
        ring_ties[id(group)] = (outer, inner)

    # met1 stubs from the terminals to their met2 tracks
    spans = {}
    tied = set()
    for index, tracks in enumerate(channels):
        ys = {(side, net): channel_y[index][k] for k, (side, net) in enumerate(tracks)}

        def track_y(side, net):
            return ys.get(("local", net), ys.get((side, net)))

        stubs = []
        if index > 0:
            stubs += [(t, track_y("below", t.net)) for t in placed[index - 1][1] if t.face == 1]
        if index < len(rows):
            stubs += [(t, track_y("above", t.net)) for t in placed[index][1] if t.face == -1]
        for group, face in ring_ties_in(index):
            outer, inner = ring_ties[id(group)]
            x = _snap(inner[2] - RING_TIE / 2)
            if face == 1:
                canvas.cuts("mcon", x - 0.1, inner[3], x + 0.1, outer[3], MCON, 0.19)
                stubs.append((Terminal(group.net, x, inner[3], 1), track_y("below", group.net)))
            else:
                canvas.cuts("mcon", x - 0.1, outer[1], x + 0.1, inner[1], MCON, 0.19)
                stubs.append((Terminal(group.net, x, inner[1], -1), track_y("above", group.net)))
        _check_stubs(stubs, where)
        half = STUB_WIDTH / 2

        # a ring tied inside meets the first track of its net between two of its rows
        if 0 < index < len(rows) and rows[index][0] is rows[index - 1][0]:
            group = rows[index][0]
            target = track_y("below", group.net) or track_y("above", group.net)
            if group.tie == "inside" and target is not None and id(group) not in tied:
                outer, inner = ring_ties[id(group)]
                x = _snap(inner[2] - RING_TIE / 2)
                canvas.cuts("mcon", inner[2], target - 0.1, outer[2], target + 0.1, MCON, 0.19)
                canvas.rect("met1", x - half, target - TRACK_WIDTH / 2, outer[2], target + TRACK_WIDTH / 2)
                via_stack(canvas, x, target)
                spans.setdefault((index, target, group.net), []).append(x)
                tied.add(id(group))

        for terminal, target in stubs:
            low, high = sorted((terminal.y, target))
            canvas.rect("met1", terminal.x - half, low, terminal.x + half, high)
            if terminal.cut is not None:
                canvas.rect("mcon", terminal.x - MCON / 2, terminal.cut, terminal.x + MCON / 2, terminal.cut + MCON)
            vias = spans.setdefault((index, target, terminal.net), [])

            # a via beside another of its net would merge with it, so the stub jogs onto that one
            near = [x for x in vias if abs(x - terminal.x) < STUB_SPACE]
            if near:
                canvas.rect("met1", min(terminal.x, near[0]) - half, target - TRACK_WIDTH / 2,
                            max(terminal.x, near[0]) + half, target + TRACK_WIDTH / 2)
                continue
            via_stack(canvas, terminal.x, target)
            vias.append(terminal.x)

    untied = [group.net for group in plan.groups if group.tie == "inside" and id(group) not in tied]
    if untied:
        raise PlacementError(f"{where}: the ring on {untied[0]} is tied inside but no track of its net lies "
                             f"between two of its rows")

    # each net's tracks, joined by a met3 riser near its terminals where it has several
    per_net = {}
    for (index, target, net), xs in spans.items():
        per_net.setdefault(net, []).append((target, min(xs), max(xs)))
    risers = {}
    taken = []
    for net in sorted(per_net, key=lambda item: (-len(per_net[item]), item)):
        tracks = per_net[net]
        if len(tracks) < 2:
            continue
        low_y, high_y = min(t[0] for t in tracks), max(t[0] for t in tracks)
        xs = sorted(x for _, low, high in tracks for x in (low, high))
        x = _snap(xs[len(xs) // 2])
        while any(abs(x - other) < RISER_PITCH and not (high_y < low or low_y > high) for other, low, high in taken):
            x = _snap(x + RISER_PITCH)
        taken.append((x, low_y, high_y))
        risers[net] = x
    for net, tracks in per_net.items():
        for target, low, high in tracks:
            if net in risers:
                low, high = min(low, risers[net] - 0.1), max(high, risers[net] + 0.1)
            canvas.rect("met2", low - TRACK_WIDTH / 2, target - TRACK_WIDTH / 2, high + TRACK_WIDTH / 2,
                        target + TRACK_WIDTH / 2)
            if net in risers:
                x = risers[net]
                canvas.rect("via2", x - 0.1, target - 0.1, x + 0.1, target + 0.1)
        if net in risers:
            x = risers[net]
            ys = [target for target, _, _ in tracks]
            canvas.rect("met3", x - RISER_WIDTH / 2, min(ys) - 0.2, x + RISER_WIDTH / 2, max(ys) + 0.2)

    # exits along each net's lowest track, which no other net's met2 crosses
    edge = cell.dbbox().right
    ends = {}
    for net in exits:
        if net not in per_net:
            raise PlacementError(f"{where}: exit {net} reaches no terminal")
        target, low, high = min(per_net[net])
        end = _snap(edge + EXIT_REACH)
        canvas.rect("met2", high, target - TRACK_WIDTH / 2, end, target + TRACK_WIDTH / 2)
        ends[net] = (end, target)

    # thick oxide over everything
    box = cell.dbbox()
    canvas.rect("hvi", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)

    # port labels
    for port in ports:
        if port in risers:
            ys = [target for target, _, _ in per_net[port]]
            canvas.label("met3.label", port, risers[port], (min(ys) + max(ys)) / 2)
        elif port in per_net:
            target, low, high = per_net[port][0]
            canvas.label("met2.label", port, (low + high) / 2, target)
        else:
            raise PlacementError(f"{where}: port {port} reaches no terminal")
    return cell, ends


def draw(plan, netlist_folder, layout):
    path = Path(netlist_folder) / f"{plan.name}.spice"
    ports, devices = read_mos(path, plan.name)
    return draw_cell(plan, ports, devices, layout)
