# ------------------------------------------------------------------
# primitives.py  drawing primitives on klayout.db cells
# ------------------------------------------------------------------

import math

import klayout.db as kdb

from .layers import LAYERS

DBU = 0.001


def to_dbu(value):
    return int(round(value / DBU))


# ------------------------------------------------------------------
# Contact rules used by every primitive
# ------------------------------------------------------------------

LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
MET1_AREA = 0.083        # met1.6


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            layer, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def rect(self, name, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        box = kdb.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(kdb.Text(text, kdb.Trans(to_dbu(x), to_dbu(y))))

    def cuts(self, name, x0, y0, x1, y1, size, space):
        """Fills the box with a centred array of square cuts."""
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        pitch = size + space
        columns = max(0, math.floor((right - left - size) / pitch + 1e-9) + 1)
        rows = max(0, math.floor((top - bottom - size) / pitch + 1e-9) + 1)
        if columns == 0 or rows == 0:
            raise ValueError(f"no {name} cut fits in {right - left:.3f} x {top - bottom:.3f} um")
        start_x = _snap(left + (right - left - (columns * pitch - space)) / 2)
        start_y = _snap(bottom + (top - bottom - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.rect(name, x, y, x + size, y + size)
        return columns * rows


def _snap(value, grid=0.005):
    return round(value / grid) * grid


# ------------------------------------------------------------------
# Stacked contacts
# ------------------------------------------------------------------

def diff_contact_row(canvas, x0, x1, y0, to_metal1=True):
    """One row of licon, li1, mcon and met1 over diffusion, 0.17 um tall starting at y0; returns the met1 box."""
    canvas.cuts("licon1", x0 + 0.06, y0, x1 - 0.06, y0 + LICON, LICON, LICON_SPACE)
    canvas.rect("li1", x0 + 0.06 - 0.08, y0, x1 - 0.06 + 0.08, y0 + LICON)
    if to_metal1:
        canvas.cuts("mcon", x0 + 0.12, y0, x1 - 0.12, y0 + MCON, MCON, MCON_SPACE)

        # a narrow row is stretched to the right to reach met1.6
        height = MCON + 0.06
        right = max(x1 - 0.06, x0 + 0.06 + math.ceil(MET1_AREA / height / 0.005 - 1e-6) * 0.005)
        return canvas.rect("met1", x0 + 0.06, y0 - 0.03, right, y0 + MCON + 0.03)
    return None


def via_stack(canvas, x, y):
    """A via between met1 and met2 centred on (x, y), with both landings."""
    half = VIA / 2
    canvas.rect("via", x - half, y - half, x + half, y + half)
    canvas.rect("met1", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)
    canvas.rect("met2", x - half - 0.085, y - half - 0.085, x + half + 0.085, y + half + 0.085)


# ------------------------------------------------------------------
# Tap guard ring
# ------------------------------------------------------------------

def guard_ring(canvas, x0, y0, x1, y1, width=0.45, implant="nsdm", metal1=True):
    """Tap ring whose inner edge is the box; tap, li1 and met1, contacted all round.

    Without metal1 the ring stops at li1, so met1 wires may cross it.
    """
    sides = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]
    for side in sides:
        canvas.rect("tap", *side)
        canvas.rect("li1", *side)
        if metal1:
            canvas.rect("met1", *side)
    canvas.rect(implant, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    canvas.rect(implant, x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    canvas.rect(implant, x0 - width - 0.125, y0 - 0.125, x0 + 0.125, y1 + 0.125)
    canvas.rect(implant, x1 - 0.125, y0 - 0.125, x1 + width + 0.125, y1 + 0.125)

    # cuts, kept clear of the corners so that the arrays never meet
    for left, bottom, right, top in sides[:2]:
        canvas.cuts("licon1", left + 0.14, bottom, right - 0.14, top, LICON, 0.33)
        if metal1:
            canvas.cuts("mcon", left + 0.14, bottom, right - 0.14, top, MCON, 0.33)
    for left, bottom, right, top in sides[2:]:
        canvas.cuts("licon1", left, bottom + 0.2, right, top - 0.2, LICON, 0.33)
        if metal1:
            canvas.cuts("mcon", left, bottom + 0.2, right, top - 0.2, MCON, 0.33)
    return (x0 - width, y0 - width, x1 + width, y1 + width)
