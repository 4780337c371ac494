# ------------------------------------------------------------------
# test_rows.py  row placement and channel wiring from a netlist
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from thimo.cli import main
from thimo.layout import mirror as mirror_array
from thimo.layout import rows
from thimo.layout.layers import LAYERS
from thimo.layout.netlist import NetlistError, read_mos

ROOT      = Path(__file__).parents[1]
CELLS     = ROOT / "layout" / "cells.yaml"
PLACEMENT = str(ROOT / "layout" / "placement.yaml")
BUILT     = ROOT / "build" / "netlists"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

INVERTER = f"""\
.subckt chain vdd vss a y
XP1 m a vdd vdd {PFET} L=0.5 W=0.84 nf=1 mult=1 m=1
XN1 m a vss vss {NFET} L=0.5 W=0.42 nf=1 mult=1 m=1
XP2 y m vdd vdd {PFET} L=0.5 W=0.84 nf=1 mult=1 m=1
XN2 y m vss vss {NFET} L=4 W=2 nf=1 mult=1 m=1
.ends
"""

PLAN = """\
chain:
  local: [m]
  groups:
  - ring: substrate
    net: vss
    rows:
    - [XN1, XN2]
  - ring: nwell
    net: vdd
    rows:
    - flipped: true
      devices: [XP1, XP2]
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def plan_and_devices(tmp_path, plan=PLAN, netlist=INVERTER):
    write(tmp_path, "chain.spice", netlist)
    plans = rows.load_plans(write(tmp_path, "cells.yaml", plan))
    return plans[0], read_mos(tmp_path / "chain.spice", "chain")


def draw(tmp_path, plan=PLAN, netlist=INVERTER):
    plan, (ports, devices) = plan_and_devices(tmp_path, plan, netlist)
    layout = mirror_array.new_layout()
    return layout, rows.draw_cell(plan, ports, devices, layout)


def gate_area(layout, cell):
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    return (poly & diff).area() * layout.dbu ** 2


# ------------------------------------------------------------------
# Good plans
# ------------------------------------------------------------------

def test_small_cell_draws_its_gate_area(tmp_path):
    layout, cell = draw(tmp_path)
    assert gate_area(layout, cell) == pytest.approx(0.5 * 0.84 * 2 + 0.5 * 0.42 + 4 * 2, abs=1e-6)


def test_port_labels_on_metal(tmp_path):
    layout, cell = draw(tmp_path)
    labels = set()
    for name in ("met2.label", "met3.label"):
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
            labels.add(shape.text.string)
    assert labels == {"vdd", "vss", "a", "y"}


def test_fingers_share_the_width(tmp_path):
    plan = PLAN.replace("[XN1, XN2]", "[XN1, XN2, XN2]")
    layout, cell = draw(tmp_path, plan)
    assert gate_area(layout, cell) == pytest.approx(0.5 * 0.84 * 2 + 0.5 * 0.42 + 4 * 2, abs=1e-6)


def test_committed_comparator_places_every_device():
    plan = [plan for plan in rows.load_plans(CELLS) if plan.name == "comparator"][0]
    ports, devices = read_mos(BUILT / "comparator.spice", "comparator")
    layout = mirror_array.new_layout()
    cell = rows.draw_cell(plan, ports, devices, layout)
    dummies = sum(row.entries.count(rows.DUMMY) for group in plan.groups for row in group.rows)
    drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    assert drawn.count() == sum(rows._fingers(plan).values()) + dummies


@pytest.mark.parametrize("offset", [0, 200])
def test_offset_at_limit_loads(tmp_path, offset):
    plan = PLAN.replace("    - [XN1, XN2]", f"    - offset: {offset}\n      devices: [XN1, XN2]")
    assert rows.load_plans(write(tmp_path, "cells.yaml", plan))[0].groups[0].rows[0].offset == offset


def test_finger_at_width_limit_draws(tmp_path):
    netlist = INVERTER.replace("XN1 m a vss vss " + NFET + " L=0.5 W=0.42", "XN1 m a vss vss " + NFET + " L=0.5 W=0.84")
    layout, cell = draw(tmp_path, PLAN.replace("[XN1, XN2]", "[XN1, XN1, XN2]"), netlist)
    assert gate_area(layout, cell) > 0


# ------------------------------------------------------------------
# Bad plans
# ------------------------------------------------------------------

@pytest.mark.parametrize(
    "change, message",
    [
        (("[XN1, XN2]", "[XN1, XN2, XN9]"), "XN9 is placed but is not in the netlist"),
        (("[XN1, XN2]", "[XN1]"), "XN2 of the netlist is not placed"),
        (("[XN1, XN2]", "['XN1 XN2']"), "places 'XN1 XN2' on one spot"),
        (("[XN1, XN2]", "[XN1, XP2]"), "XP2 is pMOS but is placed in a substrate group"),
        (("[XN1, XN2]", "[dummy, dummy]"), "row 1.1 holds only dummies"),
        (("    net: vss\n", "    net: vdd\n"), "XN1 has its bulk on vss, but its group's ring is on vdd"),
        (("local: [m]", "local: [m, q]"), "local net q is on no terminal of the netlist"),
        (("[XN1, XN2]", "[XN1, XN2, XN1]"), None),
    ],
)
def test_bad_plan_fails(tmp_path, change, message):
    plan, (ports, devices) = plan_and_devices(tmp_path, PLAN.replace(*change))
    if message is None:
        # a device named twice in one row is drawn as two fingers, not refused
        rows.check_plan(plan, devices, "cell chain")
        return
    with pytest.raises(rows.PlacementError) as error:
        rows.check_plan(plan, devices, "cell chain")
    assert message in str(error.value)
    assert len(str(error.value).splitlines()) == 1


@pytest.mark.parametrize(
    "text, message",
    [
        (PLAN.replace("ring: substrate", "ring: deep"), "ring 'deep' is not substrate or nwell"),
        (PLAN.replace("    net: vss\n", "    net: vss\n    tie: left\n"), "tie 'left' is not above, below or inside"),
        (PLAN.replace("    - [XN1, XN2]", "    - offset: 200.005\n      devices: [XN1, XN2]"),
         "offset must be a number from 0 to 200 um"),
        (PLAN.replace("    - [XN1, XN2]", "    - offset: -0.005\n      devices: [XN1, XN2]"),
         "offset must be a number from 0 to 200 um"),
        (PLAN.replace("    - [XN1, XN2]", "    - offset: 1.0001\n      devices: [XN1, XN2]"),
         "offset 1.0001 um is off the 0.005 um grid"),
        (PLAN.replace("    - [XN1, XN2]", "    - offset: wide\n      devices: [XN1, XN2]"),
         "offset must be a number"),
        (PLAN.replace("flipped: true", "flipped: maybe"), "flipped must be true or false"),
        (PLAN.replace("    - [XN1, XN2]", "    - [XN1, 7]"), "must be a list of device names"),
        (PLAN.replace("  local: [m]", "  local: m"), "local must be a list of net names"),
        (PLAN.replace("    rows:\n    - [XN1, XN2]", "    rows: []"), "has no rows"),
        ("chain: [1, 2]\n", "a cell takes groups, local, matched, stacks and spine only"),
        (PLAN + "  stacks: {rows: [[a]]}\n", "stacks and spine are given together or not at all"),
        (PLAN + "  spine: [a]\n", "stacks and spine are given together or not at all"),
        (PLAN + "  stacks: {rows: [[a]]}\n  spine: [a, b, a]\n", "spine names a twice"),
        (PLAN + "  stacks: {rows: [[a]]}\n  spine: a\n", "spine must be a list of net names"),
        (PLAN + "  stacks: {rows: [[a, 3]]}\n  spine: [a]\n", "stacks row 1 must be a list of drain nets"),
        (PLAN + "  stacks: {rows: []}\n  spine: [a]\n", "stacks take rows only"),
        (PLAN + "  stacks: {rows: [[a]], cols: 1}\n  spine: [a]\n", "stacks take rows only"),
        (PLAN + "  matched: [XN1, XN2]\n", "matched must map each group's name to its sides"),
        (PLAN + "  matched: {pair: [[XN1]]}\n", "matched pair needs two sides or more"),
        (PLAN + "  matched: {pair: [[XN1], [XN1, XN2]]}\n", "matched pair names XN1 on two sides"),
        (PLAN + "  matched: {pair: [[XN1], XN2]}\n", "a side of matched pair must be a list of device names"),
        ("", "holds no cell"),
        ("chain: {groups: [\n", "cannot be read"),
    ],
)
def test_bad_placement_file_fails(tmp_path, text, message):
    with pytest.raises(rows.PlacementError) as error:
        rows.load_plans(write(tmp_path, "cells.yaml", text))
    assert message in str(error.value)
    assert len(str(error.value).splitlines()) == 1


def test_ring_tied_inside_without_a_track_fails(tmp_path):
    plan = PLAN.replace("    net: vss\n", "    net: vss\n    tie: inside\n")
    with pytest.raises(rows.PlacementError, match="the ring on vss is tied inside but no track"):
        draw(tmp_path, plan)


def test_ring_tied_inside_between_its_rows(tmp_path):
    plan = PLAN.replace("    net: vss\n", "    net: vss\n    tie: inside\n").replace(
        "    - [XN1, XN2]", "    - [XN1]\n    - [XN2]")
    layout, cell = draw(tmp_path, plan)
    assert gate_area(layout, cell) == pytest.approx(0.5 * 0.84 * 2 + 0.5 * 0.42 + 4 * 2, abs=1e-6)


def test_missing_placement_file_fails(tmp_path):
    with pytest.raises(rows.PlacementError, match="cells.yaml is missing"):
        rows.load_plans(tmp_path / "cells.yaml")


@pytest.mark.parametrize(
    "change, message",
    [
        (("W=0.42", "W=0.4x2"), "XN1 W=0.4x2 is not a number"),
        (("W=0.42", ""), "XN1 has no W"),
        (("W=0.42 nf=1", "W=0.42 nf=2"), "XN1 has nf=2"),
        (("XN1 m a vss vss", "XN1 m a vss"), "XN1 has 3 nodes, not 4"),
        (("XN1 m a vss vss " + NFET, "XN1 m a vss vss sky130_fd_pr__res_high_po_0p35"), "which the row placer"),
        (("XN1 m a vss vss", "C1 m vss 1p\nXN1 m a vss vss"), "holds C1, which is no kit subcircuit"),
        (("XP2 y m vdd vdd", "XN1 y m vdd vdd"), "holds XN1 twice"),
    ],
)
def test_bad_netlist_fails(tmp_path, change, message):
    write(tmp_path, "chain.spice", INVERTER.replace(*change, 1))
    with pytest.raises(NetlistError) as error:
        read_mos(tmp_path / "chain.spice", "chain")
    assert message in str(error.value)


def test_finger_below_width_limit_fails(tmp_path):
    plan, (ports, devices) = plan_and_devices(tmp_path, PLAN.replace("[XN1, XN2]", "[XN1, XN1, XN2]"))
    with pytest.raises(rows.PlacementError, match="XN1: nfet_g5v0d10v5 w 0.21 um is outside 0.42 to 100 um"):
        rows.draw_cell(plan, ports, devices, mirror_array.new_layout())


@pytest.mark.parametrize(
    "second_x, second_net, second_y, fails",
    [
        (0.49, "y", 0.0, True),     # just inside the spacing, heights overlap
        (0.50, "y", 0.0, False),    # at the spacing
        (0.10, "m", 0.0, False),    # same net
        (0.10, "y", 3.5, False),    # heights apart by more than a landing
        (-0.49, "y", 0.0, True),    # the other side, in the other order
    ],
)
def test_stub_spacing(second_x, second_net, second_y, fails):
    first = (rows.Terminal("m", 0.0, 0.0, 1), 2.0)
    second = (rows.Terminal(second_net, second_x, second_y, 1), second_y + 1.0)
    for stubs in ([first, second], [second, first]):
        if fails:
            with pytest.raises(rows.PlacementError, match="stubs of"):
                rows._check_stubs(stubs, "cell chain")
        else:
            rows._check_stubs(stubs, "cell chain")


def test_cli_without_cells_file_writes_nothing(tmp_path, capsys):
    out = tmp_path / "gds"
    assert main(["layout", PLACEMENT, "--out", str(out), "--netlists", str(BUILT),
                 "--cells", str(tmp_path / "cells.yaml")]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and "cells.yaml is missing" in error[0]
    assert not out.exists() or not any(out.iterdir())


# ------------------------------------------------------------------
# Matched groups and exits
# ------------------------------------------------------------------

PAIR = f"""\
.subckt chain vss a b g
XA a g vss vss {NFET} L=1 W=4 nf=1 mult=1 m=1
XB b g vss vss {NFET} L=1 W=4 nf=1 mult=1 m=1
.ends
"""


def pair_plan(row, matched="[[XA], [XB]]"):
    return f"""\
chain:
  matched: {{pair: {matched}}}
  groups:
  - ring: substrate
    net: vss
    rows:
    - [{row}]
"""


def test_matched_common_centroid_passes(tmp_path):
    layout, cell = draw(tmp_path, pair_plan("dummy, XA, XB, XB, XA, dummy"), PAIR)
    # each device as two units of 2 um, and two dummies of their size
    assert gate_area(layout, cell) == pytest.approx(4 * 1 + 4 * 1 + 2 * 2 * 1, abs=1e-6)


@pytest.mark.parametrize("row", ["dummy, XA, XA, XB, XB, dummy", "dummy, XB, XB, XA, XA, dummy"])
def test_matched_off_centroid_fails(tmp_path, row):
    with pytest.raises(rows.PlacementError, match=r"matched pair: centroid of 1 lies 7\.2000 um from that of 0"):
        draw(tmp_path, pair_plan(row), PAIR)


@pytest.mark.parametrize("row", ["XA, XB, XB, XA, dummy", "dummy, XA, XB, XB, XA"])
def test_matched_without_dummy_fails(tmp_path, row):
    with pytest.raises(rows.PlacementError, match="matched pair has no dummy at each end in row 1"):
        draw(tmp_path, pair_plan(row), PAIR)


def test_matched_device_not_placed_fails(tmp_path):
    plan = pair_plan("dummy, XA, XB, XB, XA, dummy", "[[XA], [XC]]")
    with pytest.raises(rows.PlacementError, match="matched pair names XC, which no row places"):
        draw(tmp_path, plan, PAIR)


def test_exits_leave_past_the_right_edge(tmp_path):
    plan, (ports, devices) = plan_and_devices(tmp_path, pair_plan("dummy, XA, XB, XB, XA, dummy"), PAIR)
    layout = mirror_array.new_layout()
    cell, ends = rows.place_rows(plan, (), devices, layout, ["a", "g"])
    assert set(ends) == {"a", "g"}
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met2"])))
    others = kdb.Region()
    for name in ("diff", "poly", "li1", "met1", "met3", "tap"):
        others += kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    for net, (x, y) in ends.items():
        assert x * 1000 > others.bbox().right
        spot = kdb.Box(int(x * 1000) - 10, int(y * 1000) - 10, int(x * 1000), int(y * 1000) + 10)
        assert not (metal & kdb.Region(spot)).is_empty(), net
    assert ends["a"][1] != ends["g"][1]


def test_exit_without_terminal_fails(tmp_path):
    plan, (ports, devices) = plan_and_devices(tmp_path, pair_plan("dummy, XA, XB, XB, XA, dummy"), PAIR)
    with pytest.raises(rows.PlacementError, match="exit vdd reaches no terminal"):
        rows.place_rows(plan, (), devices, mirror_array.new_layout(), ["vdd"])
