# ------------------------------------------------------------------
# mirror.py  common-centroid mirror array with dummies and ring
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as kdb

from .primitives import Canvas, diff_contact_row, guard_ring, via_stack

DUMMY = "dummy"

# ------------------------------------------------------------------
# Array pitches (um)
# ------------------------------------------------------------------

SOURCE_DRAIN = 0.55      # diffusion beyond the outer gates
GATE_GAP = 0.40          # uncontacted diffusion between stacked gates
COLUMN_SPACE = 0.40      # diffusion to diffusion across columns
TRACK_PITCH = 1.00       # met2 buses in the channel between rows
STUB = 0.40              # met1 stub from a drain to its bus
STRAP = 0.90             # met1 source strap
GATE_BAR = -0.415        # centre of the met1 bar over the gate contact columns
RING_CLEARANCE = 1.00    # content to the inner edge of the ring
RING_WIDTH = 0.45
WELL_MARGIN = 0.40       # ring to the n-well and hvi edge

# ------------------------------------------------------------------
# Size limits
# ------------------------------------------------------------------

# The whole oscillator must fit in 40,000 um^2, so no mirror array may draw
# more than that, and no unit stack may be taller than 200 um, the side of
# that area taken as a square (9 units at the kit's longest L of 20 um).
STACK_LIMIT = 200.0      # um, drawn height of one unit stack
AREA_LIMIT = 40000.0     # um^2, drawn array to the well edge


@dataclass(frozen=True)
class PlacedUnit:
    device: str
    row: int
    column: int
    x: float
    y: float


@dataclass(frozen=True)
class Array:
    """A drawn array with its channel buses, each (y, x_low, x_high) in um."""
    cell: object
    units: list
    buses: dict


def unit_columns(mirror):
    """Every row with one dummy unit added at each end."""
    return [(DUMMY,) + tuple(row) + (DUMMY,) for row in mirror.rows]


def unit_height(mirror):
    return 2 * SOURCE_DRAIN + mirror.series * mirror.length + (mirror.series - 1) * GATE_GAP


def outline(mirror):
    """Width and height (um) of the drawn two-row array, well edge to well edge."""
    columns = max(len(row) for row in unit_columns(mirror))
    span = (columns - 1) * (mirror.width + COLUMN_SPACE) + mirror.width
    margin = RING_CLEARANCE + RING_WIDTH + WELL_MARGIN
    channel = (len(mirror.outputs) + 2) * TRACK_PITCH
    width = span + 0.60 + 1.30 + 2 * margin
    height = 2 * unit_height(mirror) + channel + 2 * (STRAP - 0.32 + margin)
    return width, height


def check_size(mirror):
    """Refuses a mirror whose rows, stack or array lie outside what is drawn."""
    given = len(mirror.rows)
    if given != 2:
        raise ValueError(f"{mirror.name}: {given} row{'' if given == 1 else 's'} given, but the array is drawn "
                         f"in two rows about one drain channel")

    stack = unit_height(mirror)
    if stack > STACK_LIMIT + 1e-6:
        most = math.floor((STACK_LIMIT - 2 * SOURCE_DRAIN + GATE_GAP) / (mirror.length + GATE_GAP) + 1e-9)
        raise ValueError(f"{mirror.name}: series {mirror.series} of l {mirror.length:g} um draws a stack "
                         f"{stack:.2f} um tall, more than {STACK_LIMIT:g} um (at most {most} at this l)")

    width, height = outline(mirror)
    if width * height > AREA_LIMIT + 1e-6:
        units = " and ".join(f"{count} {net}" for net, count in mirror.outputs.items())
        columns = max(len(row) for row in unit_columns(mirror))
        raise ValueError(f"{mirror.name}: {units} units in rows of up to {columns} columns draw a "
                         f"{width:.2f} x {height:.2f} um array ({width * height:.0f} um^2), "
                         f"more than {AREA_LIMIT:g} um^2")


def draw(mirror, layout):
    """Draws the mirror as a new top cell and returns it with its placed units."""
    array = draw_array(mirror, layout)
    return array.cell, array.units


def draw_array(mirror, layout, labels=True, gate_bus=None):
    """Draws the array; with gate_bus the gate bar is joined to that output's bus, as in a diode-connected bank."""
    if mirror.polarity != "p":
        raise ValueError(f"{mirror.name}: only the pMOS mirror array is drawn so far")
    check_size(mirror)
    cell = layout.create_cell(mirror.name)
    canvas = Canvas(layout, cell)

    width = mirror.width
    pitch = width + COLUMN_SPACE
    height = unit_height(mirror)
    rows = unit_columns(mirror)
    columns = max(len(row) for row in rows)
    span = (columns - 1) * pitch + width

    # channel tracks between the rows, one for each output and one for the dummies
    nets = list(mirror.outputs) + [mirror.source]
    channel = (len(nets) + 1) * TRACK_PITCH
    track_y = {net: height + (index + 1) * TRACK_PITCH for index, net in enumerate(nets)}
    row_base = [0.0, height + channel]

    placed = []
    stubs = {net: [] for net in nets}
    strap_y = []
    for row_index, row in enumerate(rows):
        flipped = row_index == 1
        base = row_base[row_index]

        def local(y):
            return base + (height - y if flipped else y)

        # diffusion and its implant
        for column, device in enumerate(row):
            x = column * pitch
            canvas.rect("diff", x, local(0), x + width, local(height))
            if device != DUMMY:
                placed.append(PlacedUnit(device, row_index, column, x + width / 2, base + height / 2))
        left, right = -0.125, (len(row) - 1) * pitch + width + 0.125
        canvas.rect("psdm", left, local(-0.125), right, local(height + 0.125))

        # stacked gates, sharing poly across the row
        for segment in range(mirror.series):
            bottom = SOURCE_DRAIN + segment * (mirror.length + GATE_GAP)
            canvas.rect("poly", -0.60, local(bottom), span + 0.30, local(bottom + mirror.length))
            canvas.cuts("licon1", -0.50, local(bottom + 0.10), -0.33, local(bottom + mirror.length - 0.10), 0.17, 0.33)
            canvas.cuts("mcon", -0.50, local(bottom + 0.10), -0.33, local(bottom + mirror.length - 0.10), 0.17, 0.33)
        gates_low, gates_high = SOURCE_DRAIN, height - SOURCE_DRAIN
        canvas.rect("npc", -0.60, local(gates_low), -0.23, local(gates_high))
        # li1 covers the end cuts by 0.08 (li.5) even where the cut array fills its gate
        canvas.rect("li1", -0.50, local(gates_low + 0.02), -0.33, local(gates_high - 0.02))

        # source row and strap on the far side, drain rows on the channel side
        for column, device in enumerate(row):
            x = column * pitch
            source_row = 0.12 if not flipped else height - 0.12 - 0.17
            drain_row = height - 0.12 - 0.17 if not flipped else 0.12
            diff_contact_row(canvas, x, x + width, base + source_row)
            diff_contact_row(canvas, x, x + width, base + drain_row)
            net = mirror.source if device == DUMMY else device
            stub_x = x + 0.20 if not flipped else x + width - 0.20 - STUB
            pad = base + drain_row + 0.085
            stubs[net].append(stub_x + STUB / 2)
            canvas.rect("met1", stub_x, pad, stub_x + STUB, track_y[net] + (0.2 if not flipped else -0.2))
            via_stack(canvas, stub_x + STUB / 2, track_y[net])
        outer = base - STRAP + 0.32 if not flipped else base + height - 0.32
        canvas.rect("met1", 0.0, outer, span + 1.30, outer + STRAP)
        strap_y.append(outer + STRAP / 2)

    # gate bar joining every gate contact column
    top = row_base[-1] + height
    canvas.rect("met1", GATE_BAR - 0.145, SOURCE_DRAIN + 0.05, GATE_BAR + 0.145, top - SOURCE_DRAIN - 0.05)

    # channel buses; the source track also ties the dummy drains to the straps
    buses = {}
    for net in nets:
        low, high = min(stubs[net]), max(stubs[net])
        if net == mirror.source:
            high = span + 0.85
        if net == gate_bus:
            low = GATE_BAR
            via_stack(canvas, GATE_BAR, track_y[net])
        canvas.rect("met2", low - 0.25, track_y[net] - 0.25, high + 0.25, track_y[net] + 0.25)
        buses[net] = (track_y[net], low - 0.25, high + 0.25)
    riser = span + 0.85
    canvas.rect("met2", riser - 0.25, min(strap_y), riser + 0.25, max(strap_y))
    for y in strap_y:
        via_stack(canvas, riser, y)

    # port labels, never on the ring
    if labels:
        canvas.label("met1.label", mirror.source, span / 2, strap_y[0])
        canvas.label("met1.label", mirror.gate, GATE_BAR, height / 2)
        for net in mirror.outputs:
            canvas.label("met2.label", net, (min(stubs[net]) + max(stubs[net])) / 2, track_y[net])

    # guard ring and well
    inner = (-0.60 - RING_CLEARANCE, strap_y[0] - STRAP / 2 - RING_CLEARANCE,
             span + 1.30 + RING_CLEARANCE, strap_y[-1] + STRAP / 2 + RING_CLEARANCE)
    guard_ring(canvas, *inner)
    canvas.rect("met1", span / 2 - 0.5, inner[1], span / 2 + 0.5, strap_y[0])
    reach = RING_WIDTH + WELL_MARGIN
    well = (inner[0] - reach, inner[1] - reach, inner[2] + reach, inner[3] + reach)
    canvas.rect("nwell", *well)
    canvas.rect("hvi", *well)
    return Array(cell, placed, buses)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
