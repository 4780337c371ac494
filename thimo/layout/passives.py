# ------------------------------------------------------------------
# passives.py  poly resistor serpentine and MIM capacitor unit
# ------------------------------------------------------------------

from dataclasses import dataclass

from .nmos import RING_WIDTH, substrate_ring
from .primitives import MCON, MCON_SPACE, VIA, VIA_SPACE, Canvas

# ------------------------------------------------------------------
# res_high_po_0p35 segment (um)
# ------------------------------------------------------------------

RES_WIDTH = 0.35         # the 0p35 device
RES_SPACE = 0.21         # poly.2 between precision resistors
RES_PITCH = RES_WIDTH + RES_SPACE
HEAD = 2.08              # poly past the body; extraction grows xpc by 0.08 to the 2.16 of licon.1c + li.5
HEAD_CUT = 2.00          # licon.1c, 0.19 um wide (licon.1b)
HEAD_CUT_WIDTH = 0.19
CUT_INSET = 0.08         # poly and li1 around the head cut
NPC_MARGIN = 0.095
RPM_MARGIN = 0.20        # rpm.3
TAP_CLEARANCE = 0.60     # poly to the ring's tap, more than the 0.48 of poly.9

# ------------------------------------------------------------------
# cap_mim_m3_1 unit (um)
# ------------------------------------------------------------------

MET3_MARGIN = 0.20       # capm.3 asks 0.14
TOP_PLATE_INSET = 0.195  # met4 inside capm
TOP_PAD = (1.00, 4.00)   # met4 over the top plate, width and height
VIA3 = 0.20              # via3.1a
VIA3_SPACE = 0.20        # via3.2
VIA3_INSET = 0.065       # m4.3, which leaves 0.26 to capm (capm.4 asks 0.14)
VIA2 = 0.20
VIA2_SPACE = 0.20
STRAP_REACH = 2.00       # met3 past capm for the bottom plate's vias
CAP_CLEARANCE = 0.50     # met3 to the ring's tap


@dataclass(frozen=True)
class Serpentine:
    start: tuple         # li1 of the first segment's free head
    end: tuple           # li1 of the last segment's free head
    dummy_heads: tuple   # li1 of the heads of both dummies
    bbox: tuple          # poly, heads included


@dataclass(frozen=True)
class MimUnit:
    top_plate: tuple     # met4
    bottom_plate: tuple  # met3
    capm: tuple


# ------------------------------------------------------------------
# Resistor segment and serpentine
# ------------------------------------------------------------------

def resistor_segment(canvas, x, y, length):
    """One segment with its body from y to y + length and a contacted head at each end; returns both heads' li1."""
    right = x + RES_WIDTH
    canvas.rect("poly", x, y - HEAD, right, y + length + HEAD)
    canvas.rect("polyres", x, y, right, y + length)
    heads = []
    for cut_low in (y - HEAD_CUT, y + length):
        canvas.rect("licon1", x + CUT_INSET, cut_low, right - CUT_INSET, cut_low + HEAD_CUT)
        li = (x, cut_low - CUT_INSET, right, cut_low + HEAD_CUT + CUT_INSET)
        canvas.rect("li1", *li)
        heads.append(li)
    return tuple(heads)


def serpentine(canvas, x, y, length, count):
    """count segments in series at the poly pitch, joined head to head in li1, with a dummy at each end."""
    if count < 1:
        raise ValueError(f"a serpentine needs at least one segment, not {count}")
    heads = []
    for index in range(count + 2):
        heads.append(resistor_segment(canvas, x + index * RES_PITCH, y, length))
    dummies = heads[0] + heads[-1]
    segments = heads[1:-1]

    # neighbours joined at the top, then the bottom, in turn
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        left, right = segments[index][side], segments[index + 1][side]
        canvas.rect("li1", left[0], left[1], right[2], right[3])
    end_side = 0 if count % 2 == 0 else 1

    left_edge = x
    right_edge = x + (count + 1) * RES_PITCH + RES_WIDTH
    bottom, top = y - HEAD, y + length + HEAD
    canvas.rect("npc", left_edge - NPC_MARGIN, bottom - NPC_MARGIN, right_edge + NPC_MARGIN, top + NPC_MARGIN)
    canvas.rect("rpm", left_edge - RPM_MARGIN, bottom - RPM_MARGIN, right_edge + RPM_MARGIN, top + RPM_MARGIN)
    return Serpentine(segments[0][0], segments[-1][end_side], dummies, (left_edge, bottom, right_edge, top))


def metal_pad(canvas, li):
    """mcon column and met1 over a head's li1; returns the met1 box."""
    x0, y0, x1, y1 = li
    canvas.cuts("mcon", x0 + 0.09, y0 + 0.1, x1 - 0.09, y1 - 0.1, MCON, MCON_SPACE)
    pad = (x0 + 0.03, y0 + 0.04, x1 - 0.03, y1 - 0.04)
    canvas.rect("met1", *pad)
    return pad


# ------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------

def mim_unit(canvas, x, y, width, length):
    """capm of width x length over a met3 bottom plate, with a met4 pad on the top plate."""
    capm = (x, y, x + width, y + length)
    canvas.rect("capm", *capm)
    bottom = (x - MET3_MARGIN, y - MET3_MARGIN, x + width + MET3_MARGIN, y + length + MET3_MARGIN)
    canvas.rect("met3", *bottom)

    # Magic counts met4 over capm as met4 to met3 overlap, which the top
    # plate screens in silicon (23.4 fF for a full 15.5 um plate), so the
    # top plate is reached through a small met4 pad at one edge.
    pad_width, pad_height = TOP_PAD
    pad_height = min(pad_height, length - 2 * TOP_PLATE_INSET)
    middle = y + length / 2
    top = (x + TOP_PLATE_INSET, middle - pad_height / 2, x + TOP_PLATE_INSET + pad_width, middle + pad_height / 2)
    canvas.rect("met4", *top)
    canvas.cuts("via3", top[0] + VIA3_INSET, top[1] + VIA3_INSET, top[2] - VIA3_INSET, top[3] - VIA3_INSET,
                VIA3, VIA3_SPACE)
    return MimUnit(top, bottom, capm)


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

@dataclass(frozen=True)
class ChainBlock:
    start: tuple         # met1 pad on the first segment's free head
    ring: tuple          # outer edge of the substrate ring, met1 all round


def draw_chain(canvas, chain):
    """Serpentine of the chain inside a substrate ring on its body net, with the far end and dummies tied to it."""
    drawn = serpentine(canvas, 0.0, 0.0, chain.length, chain.count)

    # substrate ring on the body net, with psdm over all it holds
    left, bottom, right, top = drawn.bbox
    inner = (left - TAP_CLEARANCE, bottom - TAP_CLEARANCE, right + TAP_CLEARANCE, top + TAP_CLEARANCE)
    outer = substrate_ring(canvas, *inner, thick_oxide=False).outer
    canvas.rect("psdm", *inner)

    # dummies and the far end tied to the ring in li1
    for head in drawn.dummy_heads:
        if head[1] < 0:
            canvas.rect("li1", head[0], inner[1], head[2], head[1])
        else:
            canvas.rect("li1", head[0], head[3], head[2], inner[3])
    end = drawn.end
    dummy = drawn.dummy_heads[2] if end[1] < 0 else drawn.dummy_heads[3]
    canvas.rect("li1", end[0], end[1], dummy[2], end[3])
    return ChainBlock(metal_pad(canvas, drawn.start), outer)


def draw_threshold_resistor(chain, layout):
    cell = layout.create_cell(chain.cell)
    canvas = Canvas(layout, cell)
    block = draw_chain(canvas, chain)

    # ports
    pad, ring = block.start, block.ring
    canvas.label("met1.label", chain.ends[0], (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2)
    canvas.label("met1.label", chain.body, (ring[0] + ring[2]) / 2, ring[1] + RING_WIDTH / 2)
    return cell


def draw_timing_cap(capacitor, layout):
    cell = layout.create_cell(capacitor.cell)
    canvas = Canvas(layout, cell)
    unit = mim_unit(canvas, 0.0, 0.0, capacitor.width, capacitor.length)

    # bottom plate brought down to met1 beside the capm
    x0, y0, x1, y1 = unit.bottom_plate
    canvas.rect("met3", x1, y0, x1 + STRAP_REACH, y1)
    strap = (x1 + 0.5, y0 + 0.5, x1 + STRAP_REACH - 0.1, y1 - 0.5)
    canvas.cuts("via2", strap[0] + 0.1, strap[1] + 0.1, strap[2] - 0.1, strap[3] - 0.1, VIA2, VIA2_SPACE)
    canvas.rect("met2", *strap)
    canvas.cuts("via", strap[0] + 0.1, strap[1] + 0.1, strap[2] - 0.1, strap[3] - 0.1, VIA, VIA_SPACE)

    # substrate ring on the bottom plate's net
    inner = (x0 - CAP_CLEARANCE, y0 - CAP_CLEARANCE, x1 + STRAP_REACH + CAP_CLEARANCE, y1 + CAP_CLEARANCE)
    substrate_ring(canvas, *inner, thick_oxide=False)
    canvas.rect("met1", strap[0], strap[1], inner[2], strap[3])

    # ports
    top = unit.top_plate
    canvas.label("met4.label", capacitor.top, (top[0] + top[2]) / 2, (top[1] + top[3]) / 2)
    canvas.label("met1.label", capacitor.bottom, (inner[0] + inner[2]) / 2, inner[1] - RING_WIDTH / 2)
    return cell
