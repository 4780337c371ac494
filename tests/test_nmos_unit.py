# ------------------------------------------------------------------
# test_nmos_unit.py  5 V nMOS unit and substrate ring
# ------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from thimo.layout import nmos
from thimo.layout.layers import LAYERS
from thimo.layout.primitives import Canvas
from thimo.layout.ringcheck import RingError, check_ring


def new_canvas():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("nunit"))


def region(canvas, name):
    layer, datatype = LAYERS[name]
    index = canvas.layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(canvas.cell.shapes(index)).merged()


def um_box(box):
    return kdb.Region(kdb.DBox(*box).to_itype(0.001))


def area(polygons):
    return polygons.area() * 1e-6


def drawn_units():
    """Two units side by side and a third above the first, spaced as the module allows, in one ring."""
    canvas = new_canvas()
    first = nmos.draw_nmos_unit(canvas, nmos.POLY_HEAD, 0.0, 2, 1, 1)
    second = nmos.draw_nmos_unit(canvas, first.outline[2] + nmos.UNIT_SPACE + nmos.POLY_HEAD, 0.0, 5, 8, 2)
    third = nmos.draw_nmos_unit(canvas, nmos.POLY_HEAD, first.outline[3] + nmos.UNIT_SPACE + nmos.HVNTM_MARGIN,
                                0.42, 0.5, 3)
    units = (first, second, third)
    box = (min(unit.outline[0] for unit in units) - nmos.RING_SPACE,
           min(unit.outline[1] for unit in units) - nmos.RING_SPACE,
           max(unit.outline[2] for unit in units) + nmos.RING_SPACE,
           max(unit.outline[3] for unit in units) + nmos.RING_SPACE)
    ring = nmos.substrate_ring(canvas, *box)
    canvas.label("met1.label", "vss", (box[0] + box[2]) / 2, box[1] - nmos.RING_WIDTH / 2)
    return canvas, units, ring


# ------------------------------------------------------------------
# Drawn unit
# ------------------------------------------------------------------

@pytest.mark.parametrize("width, length, series", [
    (2, 1, 1), (5, 8, 2), (0.42, 0.5, 1), (0.42, 0.5, 4), (100, 20, 1), (2.17, 19.64, 3),
])
def test_gate_area_is_w_l_series(width, length, series):
    canvas = new_canvas()
    nmos.draw_nmos_unit(canvas, 0.6, 0.0, width, length, series)
    gates = region(canvas, "poly") & region(canvas, "diff")
    assert gates.count() == series
    assert area(gates) == pytest.approx(width * length * series, abs=1e-6)


@pytest.mark.parametrize("width, length, series", [(0.42, 0.5, 1), (2, 1, 1), (5, 8, 2)])
def test_terminals_are_contacted_metal(width, length, series):
    canvas = new_canvas()
    unit = nmos.draw_nmos_unit(canvas, 0.6, 0.0, width, length, series)
    metal = region(canvas, "met1")
    mcon = region(canvas, "mcon")
    for box in (unit.source, unit.drain, unit.gate):
        terminal = um_box(box)
        assert (terminal - metal).is_empty()
        assert not (mcon & terminal).is_empty()
        assert area(terminal) >= 0.083
    gate_cuts = region(canvas, "licon1") & region(canvas, "poly")
    assert gate_cuts.count() >= series
    assert (gate_cuts - um_box(unit.gate)).is_empty()


def test_outline_holds_every_shape_and_implant():
    canvas = new_canvas()
    unit = nmos.draw_nmos_unit(canvas, 0.6, 0.0, 5, 8, 2)
    outline = um_box(unit.outline)
    assert (kdb.Region(canvas.cell.bbox()) - outline).is_empty()
    diff = region(canvas, "diff")
    assert (diff.sized(125) - region(canvas, "nsdm")).is_empty()
    assert (diff.sized(185) - region(canvas, "hvntm")).is_empty()
    assert (diff.sized(185) - region(canvas, "hvi")).is_empty()


# ------------------------------------------------------------------
# Size limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("width, length, series", [
    (0.42, 1.0, 1), (100.0, 1.0, 1), (2.0, 0.5, 1), (2.0, 20.0, 1), (0.42, 0.5, 1), (100.0, 20.0, 1),
])
def test_sizes_at_limits_draw(width, length, series):
    canvas = new_canvas()
    unit = nmos.draw_nmos_unit(canvas, 0.6, 0.0, width, length, series)
    assert area(region(canvas, "poly") & region(canvas, "diff")) == pytest.approx(width * length, abs=1e-6)
    assert unit.outline[2] > unit.outline[0]


@pytest.mark.parametrize("width, length, series, named", [
    (0.415, 1, 1, "w 0.415"), (100.005, 1, 1, "w 100.005"),
    (2, 0.495, 1, "l 0.495"), (2, 20.005, 1, "l 20.005"),
    (2, 1, 0, "series must be at least 1, not 0"),
])
def test_sizes_past_limits_fail(width, length, series, named):
    canvas = new_canvas()
    with pytest.raises(ValueError, match="outside|at least") as error:
        nmos.draw_nmos_unit(canvas, 0.6, 0.0, width, length, series)
    assert named in str(error.value)
    assert "\n" not in str(error.value)
    assert canvas.cell.is_empty()


@pytest.mark.parametrize("width, length, series, named", [
    (None, 1, 1, "w is not a number: None"),
    (2, None, 1, "l is not a number: None"),
    (2, 1, None, "series is not a whole number: None"),
    ("2", 1, 1, "w is not a number: '2'"),
    (2, "1 um", 1, "l is not a number: '1 um'"),
    (True, 1, 1, "w is not a number: True"),
    (math.nan, 1, 1, "w is not a number: nan"),
    (2, math.inf, 1, "l is not a number: inf"),
    (-2, 1, 1, "w -2 um is outside"),
    (2, -1, 1, "l -1 um is outside"),
    (0, 1, 1, "w 0 um is outside"),
    (2, 0, 1, "l 0 um is outside"),
    (2, 1, -1, "series must be at least 1, not -1"),
    (2, 1, 1.5, "series is not a whole number: 1.5"),
    (2, 1, "2", "series is not a whole number: '2'"),
    (2.171, 1, 1, "w 2.171 um is off the 0.005 um grid"),
])
def test_garbled_sizes_fail_in_one_line(width, length, series, named):
    canvas = new_canvas()
    with pytest.raises(ValueError) as error:
        nmos.draw_nmos_unit(canvas, 0.6, 0.0, width, length, series)
    assert named in str(error.value)
    assert "\n" not in str(error.value)
    assert canvas.cell.is_empty()


def test_missing_size_fails():
    with pytest.raises(TypeError):
        nmos.draw_nmos_unit(new_canvas(), 0.6, 0.0, 2)


# ------------------------------------------------------------------
# Spacing between units and to the ring
# ------------------------------------------------------------------

def test_units_at_unit_space_keep_apart():
    canvas, _, _ = drawn_units()
    for name, space in (("hvntm", 0.70), ("nsdm", 0.38), ("diff", 0.30), ("poly", 0.21), ("met1", 0.14),
                        ("li1", 0.17)):
        assert region(canvas, name).space_check(int(round(space * 1000))).is_empty(), name


def test_ring_at_ring_space_keeps_apart():
    canvas, _, _ = drawn_units()
    tap = region(canvas, "tap")
    assert region(canvas, "hvntm").separation_check(tap, 185).is_empty()
    assert region(canvas, "diff").separation_check(tap, 370).is_empty()
    gate_cuts = region(canvas, "licon1") & region(canvas, "poly")
    assert gate_cuts.separation_check(tap, 235).is_empty()
    assert (region(canvas, "hvntm") & tap).is_empty()
    assert (region(canvas, "psdm") & region(canvas, "diff")).is_empty()


# ------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------

def test_ring_is_closed_contacted_and_on_vss():
    canvas, _, ring = drawn_units()
    assert check_ring(canvas.layout, "nunit", "vss")

    tap = region(canvas, "tap")
    assert tap.count() == 1 and tap[0].holes() == 1
    metal_ring = region(canvas, "met1").interacting(tap)
    assert metal_ring.count() == 1 and metal_ring[0].holes() == 1
    assert (tap - region(canvas, "li1")).is_empty()
    assert (tap.sized(125) - region(canvas, "psdm")).is_empty()
    assert (tap.sized(180) - region(canvas, "hvi")).is_empty()
    assert not (region(canvas, "mcon") & tap).is_empty()
    assert um_box(ring.outer).bbox() == tap.bbox()


def test_ring_covers_its_box_with_thick_oxide():
    canvas, _, ring = drawn_units()
    hvi = region(canvas, "hvi")
    assert hvi.count() == 1 and hvi[0].holes() == 0
    assert hvi.bbox() == um_box(ring.outline).bbox()


def test_ring_with_a_gap_fails():
    canvas, _, ring = drawn_units()
    left = ring.outer[0]
    middle = (ring.outer[1] + ring.outer[3]) / 2
    tap_index = canvas.layer("tap")
    kept = kdb.Region(canvas.cell.shapes(tap_index)) - um_box((left - 1, middle - 1, left + 1, middle + 1))
    canvas.cell.shapes(tap_index).clear()
    canvas.cell.shapes(tap_index).insert(kept)
    with pytest.raises(RingError, match="no closed tap ring"):
        check_ring(canvas.layout, "nunit", "vss")


# ------------------------------------------------------------------
# pMOS unit and gate contacted at one end
# ------------------------------------------------------------------

def test_pmos_unit_takes_p_implant_and_no_hvntm():
    canvas = new_canvas()
    nmos.draw_mos_unit(canvas, 0.6, 0.0, 2.0, 1.0, 1, "p")
    diff = region(canvas, "diff")
    assert (diff.sized(125) - region(canvas, "psdm")).is_empty()
    assert region(canvas, "nsdm").is_empty()
    assert region(canvas, "hvntm").is_empty()
    assert area(region(canvas, "poly") & diff) == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("tab", [1, -1])
def test_tab_contacts_the_gate_at_one_end(tab):
    canvas = new_canvas()
    unit = nmos.draw_mos_unit(canvas, 0.6, 0.0, 0.5, 8.96, 1, "n", tab=tab)
    assert area(region(canvas, "poly") & region(canvas, "diff")) == pytest.approx(0.5 * 8.96, abs=1e-6)
    assert round(unit.gate[3] - unit.gate[1], 3) == nmos.TAB
    middle = nmos.SOURCE_DRAIN + 8.96 / 2
    assert (unit.gate[1] > middle) == (tab == 1)
    assert region(canvas, "licon1").count() > 0


def test_tab_left_out_where_the_gate_is_too_short():
    canvas = new_canvas()
    unit = nmos.draw_mos_unit(canvas, 0.6, 0.0, 0.5, 2 * nmos.TAB - 0.005, 1, "n", tab=1)
    assert round(unit.gate[3] - unit.gate[1], 3) == round(2 * nmos.TAB - 0.005, 3)
