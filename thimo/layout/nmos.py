# ------------------------------------------------------------------
# nmos.py  5 V nMOS unit and p+ substrate ring
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

from ..placement import DEVICES, GRID
from .primitives import DBU, LICON, MCON, MCON_SPACE, diff_contact_row, guard_ring

DEVICE = "nfet_g5v0d10v5"

# ------------------------------------------------------------------
# Unit rules (um)
# ------------------------------------------------------------------

SOURCE_DRAIN   = 0.29     # diffusion beyond the outer gates, licon.5a and licon.11 at 0.06
GATE_GAP       = 0.40     # uncontacted diffusion between stacked gates
CONTACT_ROW    = 0.06     # diffusion end to its contact row
POLY_HEAD      = 0.60     # poly beyond the diffusion on the contact side
POLY_END       = 0.30     # poly.8, 0.13
GATE_CUT_FAR   = 0.50     # gate licon column, left edge to diffusion
GATE_CUT_NEAR  = 0.33     # licon.14, 0.19 from poly licon to diffusion
GATE_CUT_END   = 0.10     # licon.15 npc, also licon.8 and li.5
GATE_METAL     = 0.06     # met1.5, mcon enclosure across the column
NSDM_MARGIN    = 0.125    # nsd.5a
HVNTM_MARGIN   = 0.185    # hvntm.3
TAB            = 0.50     # poly, li1 and met1 of a gate contacted at one end

# ------------------------------------------------------------------
# Placement rules (um)
# ------------------------------------------------------------------

# Outlines of two units must be this far apart. hvntm is drawn only
# 0.115 um inside the outline on the far side, so abutting outlines would
# break hvntm.2 (0.70) and short the poly ends together.
UNIT_SPACE     = 0.70     # hvntm.2, hvi.2a

# A unit outline to the inner edge of the substrate ring. The outline is the
# hvntm edge at the top and bottom (hvntm.6a, 0.185 to p+ tap) and 0.10 um
# beyond the poly licon column at the contact side (licon.9 with psd.5a,
# 0.235 to p+ tap), so these two rules set the value.
RING_SPACE     = 0.20
RING_WIDTH     = 0.45
RING_HVI       = 0.18     # hvdifftap.22 around the ring tap


@dataclass(frozen=True)
class NmosUnit:
    """Met1 rectangles of the terminals and the drawn outline, all (x0, y0, x1, y1) in um."""
    source: tuple
    drain: tuple
    gate: tuple
    outline: tuple


@dataclass(frozen=True)
class SubstrateRing:
    """Outer edge of the ring's tap and met1, and the drawn outline including psdm and hvi."""
    outer: tuple
    outline: tuple


# ------------------------------------------------------------------
# Size checks
# ------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{DEVICE} {name} is not a number: {value!r}")
    return float(value)


def _on_grid(name, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{DEVICE} {name} {value:g} um is off the {GRID} um grid")


def check_size(width, length, series, device=DEVICE):
    """Refuses a unit outside the kit's size limits, with one line naming the value."""
    limits = DEVICES[device]
    width = _number("w", width)
    length = _number("l", length)
    if not limits["w_min"] <= width <= limits["w_max"]:
        raise ValueError(f"{device} w {width:g} um is outside {limits['w_min']:g} to {limits['w_max']:g} um")
    if not limits["l_min"] <= length <= limits["l_max"]:
        raise ValueError(f"{device} l {length:g} um is outside {limits['l_min']:g} to {limits['l_max']:g} um")
    _on_grid("w", width)
    _on_grid("l", length)
    if isinstance(series, bool) or not isinstance(series, int):
        raise ValueError(f"{DEVICE} series is not a whole number: {series!r}")
    if series < 1:
        raise ValueError(f"{DEVICE} series must be at least 1, not {series}")
    return width, length, series


def unit_height(length, series):
    """Drawn diffusion height of a stack of series gates."""
    return 2 * SOURCE_DRAIN + series * length + (series - 1) * GATE_GAP


# ------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------

def _rounded(box):
    return tuple(round(value, 4) for value in box)


def draw_nmos_unit(canvas, x, y, width, length, series=1):
    """Draws one unit with the lower-left corner of its diffusion at (x, y)."""
    return draw_mos_unit(canvas, x, y, width, length, series, "n")


def draw_mos_unit(canvas, x, y, width, length, series=1, polarity="n", tab=None, row_metal=True):
    """One nMOS or pMOS unit; the pMOS unit needs an n-well from its group.

    With tab = 1 or -1 a single gate is contacted only at its top or bottom
    end, which keeps a long gate's contact column off the node it drives.
    Without row_metal the source and drain stop at li1, and the boxes returned
    for them are their li1 rows.
    """
    device = DEVICE if polarity == "n" else "pfet_g5v0d10v5"
    width, length, series = check_size(width, length, series, device)
    _on_grid("x", x)
    _on_grid("y", y)
    height = unit_height(length, series)
    top = y + height

    # diffusion and implants
    canvas.rect("diff", x, y, x + width, top)
    implant = "nsdm" if polarity == "n" else "psdm"
    canvas.rect(implant, x - NSDM_MARGIN, y - NSDM_MARGIN, x + width + NSDM_MARGIN, top + NSDM_MARGIN)
    if polarity == "n":
        canvas.rect("hvntm", x - HVNTM_MARGIN, y - HVNTM_MARGIN, x + width + HVNTM_MARGIN, top + HVNTM_MARGIN)

    cut_left, cut_right = x - GATE_CUT_FAR, x - GATE_CUT_NEAR
    if tab is not None and series == 1 and length >= 2 * TAB:
        bottom = y + SOURCE_DRAIN
        canvas.rect("poly", x - POLY_END, bottom, x + width + POLY_END, bottom + length)
        low = bottom + length - TAB if tab == 1 else bottom
        canvas.rect("poly", x - POLY_HEAD, low, x, low + TAB)
        canvas.cuts("licon1", cut_left, low + GATE_CUT_END, cut_right, low + TAB - GATE_CUT_END, LICON, MCON_SPACE)
        canvas.cuts("mcon", cut_left, low + GATE_CUT_END, cut_right, low + TAB - GATE_CUT_END, MCON, MCON_SPACE)
        canvas.rect("npc", cut_left - GATE_CUT_END, low, cut_right + GATE_CUT_END, low + TAB)
        canvas.rect("li1", cut_left, low, cut_right, low + TAB)
        gate = (cut_left - GATE_METAL, low, cut_right + GATE_METAL, low + TAB)
        canvas.rect("met1", *gate)
        return _finish(canvas, x, y, width, top, gate, row_metal)

    # stacked gates; poly licon and mcon share one array at the mcon pitch (ct.2)
    for segment in range(series):
        bottom = y + SOURCE_DRAIN + segment * (length + GATE_GAP)
        canvas.rect("poly", x - POLY_HEAD, bottom, x + width + POLY_END, bottom + length)
        canvas.cuts("licon1", cut_left, bottom + GATE_CUT_END, cut_right, bottom + length - GATE_CUT_END,
                    LICON, MCON_SPACE)
        canvas.cuts("mcon", cut_left, bottom + GATE_CUT_END, cut_right, bottom + length - GATE_CUT_END,
                    MCON, MCON_SPACE)

    # gate column joining the stack in li1 and met1
    gates_low, gates_high = y + SOURCE_DRAIN, top - SOURCE_DRAIN
    canvas.rect("npc", cut_left - GATE_CUT_END, gates_low, cut_right + GATE_CUT_END, gates_high)
    canvas.rect("li1", cut_left, gates_low, cut_right, gates_high)
    gate = (cut_left - GATE_METAL, gates_low, cut_right + GATE_METAL, gates_high)
    canvas.rect("met1", *gate)
    return _finish(canvas, x, y, width, top, gate, row_metal)


def _finish(canvas, x, y, width, top, gate, row_metal=True):
    # source row at the bottom, drain row at the top
    source_row = y + CONTACT_ROW
    drain_row = top - CONTACT_ROW - LICON
    source = diff_contact_row(canvas, x, x + width, source_row, to_metal1=row_metal)
    drain = diff_contact_row(canvas, x, x + width, drain_row, to_metal1=row_metal)
    if row_metal:
        source = tuple(value * DBU for value in (source.left, source.bottom, source.right, source.top))
        drain = tuple(value * DBU for value in (drain.left, drain.bottom, drain.right, drain.top))
    else:
        source = (x - 0.02, source_row, x + width + 0.02, source_row + LICON)
        drain = (x - 0.02, drain_row, x + width + 0.02, drain_row + LICON)

    # thick oxide over the whole unit, past hvntm and so past hvdifftap.22 (0.18)
    outline = (x - POLY_HEAD, y - HVNTM_MARGIN, max(x + width + POLY_END, source[2]), top + HVNTM_MARGIN)
    canvas.rect("hvi", *outline)
    return NmosUnit(_rounded(source), _rounded(drain), _rounded(gate), _rounded(outline))


# ------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------

def substrate_ring(canvas, x0, y0, x1, y1, thick_oxide=True):
    """P+ tap ring whose inner edge is the box, under one hvi sheet that covers the box too.

    The ring is drawn as thick-oxide tap so that it may sit close to the 5 V units
    inside, which would otherwise need hvdifftap.23 clearance to every hvi edge.
    Around passives alone it is drawn without hvi.
    """
    outer = guard_ring(canvas, x0, y0, x1, y1, width=RING_WIDTH, implant="psdm")
    if not thick_oxide:
        return SubstrateRing(_rounded(outer), _rounded(outer))
    outline = (outer[0] - RING_HVI, outer[1] - RING_HVI, outer[2] + RING_HVI, outer[3] + RING_HVI)
    canvas.rect("hvi", *outline)
    return SubstrateRing(_rounded(outer), _rounded(outline))
