# ------------------------------------------------------------------
# ringcheck.py  closed, contacted guard ring on the bulk supply
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from .layers import LAYERS

# A ring counts as contacted where a licon lies within this reach (um) of
# every point of its tap, so a cut-down ring or a long bare stretch fails.
CONTACT_REACH = 1.0


class RingError(ValueError):
    pass


def _region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _hole(polygon, index):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))


# ------------------------------------------------------------------
# Net of the ring through tap, li1, met1 and met2
# ------------------------------------------------------------------

def _ring_net(layout, cell, point):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("tap", "licon1", "li1", "mcon", "met1", "via", "met2"):
        layer, datatype = LAYERS[name]
        layers[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    labels = {}
    for name in ("li1.label", "met1.label", "met2.label"):
        layer, datatype = LAYERS[name]
        labels[name] = l2n.make_text_layer(layout.layer(layer, datatype), name)

    chain = ["tap", "licon1", "li1", "mcon", "met1", "via", "met2"]
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, metal in (("li1.label", "li1"), ("met1.label", "met1"), ("met2.label", "met2")):
        l2n.connect(layers[metal], labels[name])
    l2n.extract_netlist()

    net = l2n.probe_net(layers["tap"], kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu))
    if net is None:
        raise RingError("the ring's tap belongs to no extracted net")
    return net.name or ""


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

def check_ring(layout, cell_name, supply):
    """The cell's devices lie inside one closed tap ring, contacted all round, on the supply net."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"no cell {cell_name} in the layout")

    diff = _region(layout, cell, "diff").merged()
    if diff.is_empty():
        raise RingError(f"{cell_name} holds no diffusion to enclose")
    tap = _region(layout, cell, "tap").merged()

    ring = None
    for polygon in tap.each():
        for index in range(polygon.holes()):
            if (diff - _hole(polygon, index)).is_empty():
                ring = polygon
                break
    if ring is None:
        raise RingError(f"{cell_name}: no closed tap ring encloses every device")

    ring_region = kdb.Region(ring)
    reach = int(round(CONTACT_REACH / layout.dbu))
    contacts = _region(layout, cell, "licon1") & ring_region
    bare = ring_region - contacts.sized(reach)
    if not bare.is_empty():
        box = bare.bbox()
        raise RingError(
            f"{cell_name}: the ring has no contact within {CONTACT_REACH} um near "
            f"({box.center().x * layout.dbu:.2f}, {box.center().y * layout.dbu:.2f})")

    name = _ring_net(layout, cell, ring.bbox().p1 + kdb.Vector(1, 1))
    if name != supply:
        raise RingError(f"{cell_name}: the ring is on net {name or 'unnamed'}, not on {supply}")
    return True


def check_ring_file(path, cell_name, supply):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"layout {path} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"layout {path} cannot be read: {str(error).splitlines()[0]}") from None
    return check_ring(layout, cell_name, supply)
