# ------------------------------------------------------------------
# test_reference.py  bias reference layout from its netlist
# ------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest
import yaml

from thimo.layout import mirror as mirror_array
from thimo.layout import reference, rows
from thimo.layout.layers import LAYERS
from thimo.layout.netlist import Instance, Mos, NetlistError, chain_ends, find_stacks
from thimo.placement import Mirror

ROOT    = Path(__file__).parents[1]
CELLS   = ROOT / "layout" / "cells.yaml"
BUILT   = ROOT / "build" / "netlists"
NETLIST = BUILT / "bias_reference.spice"


def plan_of(tmp_path, change=None):
    entry = yaml.safe_load(CELLS.read_text())["bias_reference"]
    if change:
        change(entry)
    path = tmp_path / "cells.yaml"
    path.write_text(yaml.safe_dump({"bias_reference": entry}))
    return rows.load_plans(path)[0]


def netlist_of(tmp_path, *changes):
    text = NETLIST.read_text()
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count, pattern
    (tmp_path / "bias_reference.spice").write_text(text)
    return tmp_path


def draw(tmp_path, change=None, *changes):
    layout = mirror_array.new_layout()
    folder = netlist_of(tmp_path, *changes) if changes else BUILT
    return layout, reference.draw(plan_of(tmp_path, change), folder, layout)


def labels(layout, cell, name):
    found = {}
    for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


# ------------------------------------------------------------------
# Committed cell
# ------------------------------------------------------------------

def test_ports_on_the_spine_in_its_order(tmp_path):
    layout, cell = draw(tmp_path)
    found = labels(layout, cell, "met3.label")
    assert set(found) == {"vdd", "vss", "bp", "bn"}
    spine = yaml.safe_load(CELLS.read_text())["bias_reference"]["spine"]
    xs = [found[net][0] for net in spine if net in found]
    assert xs == sorted(xs)

    # bp and bn are the outermost straps, on the side that faces the floorplan's spine
    assert max(found, key=lambda net: found[net][0]) == "bp"
    metal = region(layout, cell, "met3")
    for net, (x, y) in found.items():
        assert metal.interacting(kdb.Region(kdb.Box(int(x * 1000), int(y * 1000), int(x * 1000) + 1,
                                                    int(y * 1000) + 1))).count() == 1, net


def test_every_gate_drawn(tmp_path):
    layout, cell = draw(tmp_path)
    gates = (region(layout, cell, "poly") & region(layout, cell, "diff")).area() * layout.dbu ** 2

    # 12 stacks (4 of them dummies) of three 2.17 x 19.64 um gates, nine
    # 16 x 8 um nMOS with two 16 x 8 um dummies a row, and the start-up devices
    assert gates == pytest.approx(12 * 3 * 2.17 * 19.64 + 9 * 16 * 8 + 4 * 16 * 8 + 0.42 * 2 + 2 * 1, abs=0.01)


def test_one_mim_on_the_start_up_node(tmp_path):
    layout, cell = draw(tmp_path)
    assert region(layout, cell, "capm").area() * layout.dbu ** 2 == pytest.approx(100.0, abs=1e-6)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_stack_rows_that_miscount_fail(tmp_path):
    def change(entry):
        entry["stacks"]["rows"][0] = ["bp", "bn", "bn", "bn"]
    with pytest.raises(rows.PlacementError, match="place 5 stacks on bn, but the netlist has 4"):
        draw(tmp_path, change)


def test_stack_rows_off_centroid_fail(tmp_path):
    def change(entry):
        entry["stacks"]["rows"] = [["bp", "bp", "bn", "bn"], ["bp", "bp", "bn", "bn"]]
    with pytest.raises(rows.PlacementError, match="stack array: centroid of bp lies"):
        draw(tmp_path, change)


def test_missing_dummy_stack_fails(tmp_path):
    with pytest.raises(rows.PlacementError, match="the netlist has 3 stacks with both ends on vdd"):
        draw(tmp_path, None, (r"^XMdm4_\d .*\n(\+.*\n)*", ""))


@pytest.mark.parametrize("spine, message", [
    (["vdd", "nr", "vss", "bn", "bp"], "su joins parts of the cell but has no strap"),
    (["vdd", "su", "nr", "vss", "bn", "bp", "clk"], "spine strap clk joins nothing"),
    (["su", "vdd", "nr", "vss", "bn", "bp"], "the spine must begin with vdd"),
])
def test_spine_faults_fail(tmp_path, spine, message):
    def change(entry):
        entry["spine"] = spine
    with pytest.raises(rows.PlacementError, match=message):
        draw(tmp_path, change)


def test_second_mim_fails(tmp_path):
    with pytest.raises(NetlistError, match="holds 2 sky130_fd_pr__cap_mim_m3_1 units, not one"):
        draw(tmp_path, None, (r"^(XCs su vdd .*)$", r"\1\nXCs2 su vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1"))


def test_mim_past_its_side_fails(tmp_path):
    with pytest.raises(NetlistError, match=r"XCs W=31 um is outside 2 to 30 um"):
        draw(tmp_path, None, (r"^XCs su vdd (\S+) W=10", r"XCs su vdd \1 W=31"))


def test_stack_unit_of_another_length_fails(tmp_path):
    with pytest.raises(NetlistError, match="XMpd1_1 differs from XMpd1_3 in gate, bulk or size"):
        draw(tmp_path, None, (r"^(XMpd1_1 .*) L=19\.64", r"\1 L=10"))


def test_stack_of_two_fails(tmp_path):
    # Mpd1 loses its middle unit, its top unit feeding the bottom one directly
    changes = [(r"^XMpd1_2 .*\n(\+.*\n)*", ""), (r"^XMpd1_1 bp bp pd1_s1", "XMpd1_1 bp bp pd1_s2")]
    with pytest.raises(NetlistError, match="differs from stack .* in gate, bulk, size or length"):
        draw(tmp_path, None, *changes)


def test_resistor_off_its_chain_fails(tmp_path):
    with pytest.raises(NetlistError, match="are not one chain ending on the net of their bodies"):
        draw(tmp_path, None, (r"^XRb16 rb15 vss vss", "XRb16 rb15 vss vdd"))


def test_cell_without_resistor_fails(tmp_path):
    with pytest.raises(NetlistError, match="holds no sky130_fd_pr__res_high_po_0p35 segment for R_b"):
        draw(tmp_path, None, (r"^XRb\d+ .*\n", ""))


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

def mos(name, drain, gate, source, width=1.0, length=2.0, bulk="vdd"):
    return Mos(name, "p", drain, gate, source, bulk, width, length)


def test_stack_found_in_series_order():
    devices = {device.name: device for device in [
        mos("M3", "s2", "g", "vdd"), mos("M1", "out", "g", "s1"), mos("M2", "s1", "g", "s2")]}
    stacks = find_stacks("x.spice", "cell", devices, {"vdd", "out", "g"})
    assert len(stacks) == 1
    assert set(stacks[0].ends) == {"vdd", "out"}
    names = stacks[0].names
    assert names in (("M3", "M2", "M1"), ("M1", "M2", "M3"))


def test_stack_ends_where_another_part_joins():
    devices = {device.name: device for device in [mos("M1", "out", "g", "s1"), mos("M2", "s1", "g", "vdd")]}
    stacks = find_stacks("x.spice", "cell", devices, {"vdd", "out", "g", "s1"})
    assert sorted(stack.names for stack in stacks) == [("M1",), ("M2",)]


@pytest.mark.parametrize("width", [0.995, 1.005])
def test_stack_of_unequal_units_fails(width):
    devices = {device.name: device for device in [mos("M1", "out", "g", "s1"), mos("M2", "s1", "g", "vdd", width)]}
    with pytest.raises(NetlistError, match="in gate, bulk or size, but the two lie in one stack"):
        find_stacks("x.spice", "cell", devices, {"vdd", "out", "g"})


def segment(name, a, b, body="vss"):
    return Instance(name, (a, b, body), "sky130_fd_pr__res_high_po_0p35", {"l": "10"})


@pytest.mark.parametrize("order", [1, -1])
def test_chain_ends_put_the_body_net_last(order):
    found = chain_ends("x.spice", "cell", [segment("R1", "nr", "r1"), segment("R2", "r1", "vss")][::order])
    assert found == ("nr", "vss")


def test_chain_with_a_branch_fails():
    parts = [segment("R1", "nr", "r1"), segment("R2", "r1", "vss"), segment("R3", "r1", "tap")]
    with pytest.raises(NetlistError, match="are not one chain"):
        chain_ends("x.spice", "cell", parts)


# ------------------------------------------------------------------
# Stack array with its gate bar on a bus
# ------------------------------------------------------------------

def bank():
    return Mirror("bank", "pfet_g5v0d10v5", "bp", "vdd", "vdd", 2.17, 5.0, 1, {"bp": 2, "bn": 2},
                  (("bp", "bn"), ("bn", "bp")))


@pytest.mark.parametrize("joined", [True, False])
def test_gate_bar_joined_to_its_bus(joined):
    layout = mirror_array.new_layout()
    array = mirror_array.draw_array(bank(), layout, labels=False, gate_bus="bp" if joined else None)
    y, low, _ = array.buses["bp"]
    via = kdb.Region(array.cell.begin_shapes_rec(layout.layer(*LAYERS["via"])))
    spot = kdb.Region(kdb.DBox(mirror_array.GATE_BAR - 0.01, y - 0.01, mirror_array.GATE_BAR + 0.01,
                               y + 0.01).to_itype(layout.dbu))
    assert (not (via & spot).is_empty()) == joined
    assert (low < 0) == joined
    assert not labels(layout, array.cell, "met1.label")


def test_stacks_gated_off_their_buses_fail():
    stacks = find_stacks("x.spice", "cell", {device.name: device for device in [
        mos("M1", "bp", "bg", "vdd"), mos("M2", "bn", "bg", "vdd"), mos("M3", "vdd", "bg", "vdd"),
        mos("M4", "vdd", "bg", "vdd")]}, {"vdd", "bp", "bn", "bg"})
    with pytest.raises(NetlistError, match="gate on bg, which no stack drains into"):
        reference.stack_array("x.spice", "cell", stacks, [("bp", "bn")])
