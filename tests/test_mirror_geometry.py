# ------------------------------------------------------------------
# test_mirror_geometry.py  contact rows and gate column of the mirror
# ------------------------------------------------------------------

import dataclasses
from pathlib import Path

import klayout.db as kdb
import pytest

from thimo.layout import mirror as mirror_array
from thimo.layout.layers import LAYERS
from thimo.layout.primitives import Canvas, diff_contact_row
from thimo.placement import load

ROOT = Path(__file__).parents[1]


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


@pytest.mark.parametrize("width", [0.42, 0.5, 2.17])
def test_contact_row_metal_meets_least_area(width):
    layout = mirror_array.new_layout()
    cell = layout.create_cell("row")
    diff_contact_row(Canvas(layout, cell), 0.0, width, 0.0)
    metal = region(layout, cell, "met1").merged()
    assert metal.area() * layout.dbu ** 2 >= 0.083 - 1e-9
    assert (region(layout, cell, "mcon") - metal).is_empty()


@pytest.mark.parametrize("length", [0.87, 1.37, 19.64])
def test_gate_column_covers_its_end_cuts(length):
    mirror = load(ROOT / "layout" / "placement.yaml")[0]
    mirror = dataclasses.replace(mirror, length=length)
    layout = mirror_array.new_layout()
    cell, _ = mirror_array.draw(mirror, layout)
    column = kdb.Box(-600, -10**9, -200, 10**9)
    cuts = region(layout, cell, "licon1") & kdb.Region(column)
    li = region(layout, cell, "li1").merged()
    assert cuts.count() > 0
    # li.5: 0.08 um past every gate cut along the column, where li1 is no wider than the cut
    assert (cuts.sized(0, 80, 2) - li).is_empty()
