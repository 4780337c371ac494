# ------------------------------------------------------------------
# test_passives.py  threshold resistor and timing capacitor layouts
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from thimo.cli import main
from thimo.layout import mirror as mirror_array
from thimo.layout import passives
from thimo.layout.layers import LAYERS
from thimo.layout.netlist import NetlistError, read_capacitor, read_resistor_chain

ROOT      = Path(__file__).parents[1]
CASES     = Path(__file__).parent / "cases" / "netlists"
PLACEMENT = str(ROOT / "layout" / "placement.yaml")
BUILT     = ROOT / "build" / "netlists"


def resistor_netlist(count=3, lengths=None, extra="", body="vss", params="mult=1 m=1"):
    lengths = lengths or [149.8] * count
    nodes = ["top"] + [f"r{index}" for index in range(1, count)] + ["vss"]
    lines = [".subckt threshold_resistor top vss"]
    for index in range(count):
        lines.append(f"XRt{index + 1} {nodes[index]} {nodes[index + 1]} {body} "
                     f"sky130_fd_pr__res_high_po_0p35 L={lengths[index]} {params}")
    lines += [extra, ".ends", ""]
    return "\n".join(lines)


def capacitor_netlist(width="15.52", length="15.52", nodes="ramp vss", params="MF=1 m=1", extra=""):
    return "\n".join([".subckt timing_cap ramp vss",
                      f"XCt {nodes} sky130_fd_pr__cap_mim_m3_1 W={width} L={length} {params}",
                      extra, ".ends", ""])


def write(tmp_path, name, text):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


# ------------------------------------------------------------------
# Netlist reader, threshold resistor
# ------------------------------------------------------------------

def test_committed_case_reads():
    chain = read_resistor_chain(CASES / "threshold_resistor.spice")
    assert (chain.count, chain.length, chain.ends, chain.body) == (4, 20.0, ("top", "vss"), "vss")
    assert chain.names == ("XRt1", "XRt2", "XRt3", "XRt4")


def test_chain_read_in_series_order(tmp_path):
    text = resistor_netlist(3).replace("XRt1 top r1", "XRt1 r1 top")
    lines = text.splitlines()
    lines[1], lines[3] = lines[3], lines[1]
    chain = read_resistor_chain(write(tmp_path, "shuffled", "\n".join(lines)))
    assert chain.names == ("XRt1", "XRt2", "XRt3")


@pytest.mark.parametrize("length", [0.5, 200.0])
def test_segment_at_limit_reads(tmp_path, length):
    chain = read_resistor_chain(write(tmp_path, "limit", resistor_netlist(2, [length, length])))
    assert chain.length == length


def test_segment_count_at_limit_reads(tmp_path):
    assert read_resistor_chain(write(tmp_path, "most", resistor_netlist(200, [1.0] * 200))).count == 200


@pytest.mark.parametrize(
    "text, message",
    [
        (resistor_netlist(201, [1.0] * 201), "holds 201 segments, outside 1 to 200"),
        (resistor_netlist(2, [0.49, 0.49]), "XRt1 L=0.49 um is outside 0.5 to 200 um"),
        (resistor_netlist(2, [200.01, 200.01]), "XRt1 L=200.01 um is outside 0.5 to 200 um"),
        (resistor_netlist(2, ["1x5", "1x5"]), "XRt1 L=1x5 is not a number"),
        (resistor_netlist(2, ["-3", "-3"]), "XRt1 L=-3 um is outside"),
        (resistor_netlist(2, ["nan", "nan"]), "XRt1 L=nan is not a number"),
        (resistor_netlist(2, [10, 12]), "XRt2 has L=12 um, but the serpentine draws equal segments of 10 um"),
        (resistor_netlist(2, params="mult=2 m=2"), "XRt1 has m=2, but every unit must be its own instance"),
        (resistor_netlist(2, body="top"), "XRt1 has its body on top, not vss"),
        (resistor_netlist(3).replace("XRt2 r1 r2", "XRt2 r1 rx"), "not one series chain from top to vss"),
        (resistor_netlist(2, extra="XRt9 top vss vss sky130_fd_pr__res_high_po_0p35 L=149.8"),
         "not one series chain from top to vss (XRt1 and XRt9 at top)"),
        (resistor_netlist(1, extra="XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4"),
         "holds XC1 (sky130_fd_pr__cap_mim_m3_1), which the serpentine does not draw"),
        (".subckt threshold_resistor top vss\n.ends\n", "holds no sky130_fd_pr__res_high_po_0p35 segment"),
        (".subckt timing_cap ramp vss\n.ends\n", "holds no .subckt threshold_resistor"),
        (resistor_netlist(2).replace("L=149.8", "L=149.8 =3", 1), "'=3' is not a key=value parameter"),
        (resistor_netlist(2).replace("L=149.8", "", 1), "XRt1 has no L"),
        ("\x00\x01garbled", "holds no .subckt threshold_resistor"),
        (resistor_netlist(2, extra="R9 top vss 1meg"), "holds R9, which is no kit subcircuit"),
    ],
)
def test_bad_resistor_netlist_fails(tmp_path, text, message):
    with pytest.raises(NetlistError, match=None) as error:
        read_resistor_chain(write(tmp_path, "bad", text))
    assert message in str(error.value)
    assert len(str(error.value).splitlines()) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="threshold_resistor.spice is missing"):
        read_resistor_chain(tmp_path / "threshold_resistor.spice")


def test_continuation_lines_read(tmp_path):
    text = resistor_netlist(2).replace(" L=149.8 mult=1", "\n+ L=149.8\n+ mult=1")
    assert read_resistor_chain(write(tmp_path, "continued", text)).length == 149.8


# ------------------------------------------------------------------
# Netlist reader, timing capacitor
# ------------------------------------------------------------------

@pytest.mark.parametrize("side", ["2", "30"])
def test_mim_at_limit_reads(tmp_path, side):
    capacitor = read_capacitor(write(tmp_path, "limit", capacitor_netlist(side, side)))
    assert (capacitor.width, capacitor.length) == (float(side), float(side))


@pytest.mark.parametrize(
    "text, message",
    [
        (capacitor_netlist("1.99"), "XCt W=1.99 um is outside 2 to 30 um"),
        (capacitor_netlist("15", "30.01"), "XCt L=30.01 um is outside 2 to 30 um"),
        (capacitor_netlist("15..5"), "XCt W=15..5 is not a number"),
        (capacitor_netlist(nodes="vss ramp"), "joins vss ramp, not ramp vss with the top plate first"),
        (capacitor_netlist(params="MF=2 m=1"), "XCt has mf=2"),
        (capacitor_netlist(extra="XCt2 ramp vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4"),
         "holds 2 sky130_fd_pr__cap_mim_m3_1 units, not one"),
        (".subckt timing_cap ramp vss\n.ends\n", "holds 0 sky130_fd_pr__cap_mim_m3_1 units, not one"),
        (capacitor_netlist(extra="XR1 ramp vss vss sky130_fd_pr__res_high_po_0p35 L=4"),
         "holds XR1 (sky130_fd_pr__res_high_po_0p35), which the MIM unit does not draw"),
    ],
)
def test_bad_capacitor_netlist_fails(tmp_path, text, message):
    with pytest.raises(NetlistError) as error:
        read_capacitor(write(tmp_path, "bad", text))
    assert message in str(error.value)
    assert len(str(error.value).splitlines()) == 1


# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 2, 3, 50])
def test_serpentine_draws_every_segment(tmp_path, count):
    chain = read_resistor_chain(write(tmp_path, "chain", resistor_netlist(count, [12.5] * count)))
    layout = mirror_array.new_layout()
    cell = passives.draw_threshold_resistor(chain, layout)

    bodies = list(region(layout, cell, "polyres").each())
    assert len(bodies) == count + 2
    for body in bodies:
        box = body.bbox().to_dtype(layout.dbu)
        assert (round(box.width(), 3), round(box.height(), 3)) == (passives.RES_WIDTH, 12.5)


def test_built_resistor_matches_its_netlist():
    chain = read_resistor_chain(BUILT / "threshold_resistor.spice")
    layout = mirror_array.new_layout()
    cell = passives.draw_threshold_resistor(chain, layout)
    bodies = list(region(layout, cell, "polyres").each())
    assert len(bodies) == chain.count + 2
    assert {round(body.bbox().height() * layout.dbu, 3) for body in bodies} == {chain.length}


def test_mim_drawn_at_netlist_size(tmp_path):
    capacitor = read_capacitor(write(tmp_path, "cap", capacitor_netlist("12.3", "7.5")))
    layout = mirror_array.new_layout()
    cell = passives.draw_timing_cap(capacitor, layout)
    box = region(layout, cell, "capm").bbox().to_dtype(layout.dbu)
    assert (round(box.width(), 3), round(box.height(), 3)) == (12.3, 7.5)
    assert region(layout, cell, "met4").area() * layout.dbu ** 2 <= 4.0 + 1e-6


def test_layout_without_netlists_writes_nothing(tmp_path, capsys):
    out = tmp_path / "gds"
    assert main(["layout", PLACEMENT, "--out", str(out), "--netlists", str(tmp_path / "none")]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1
    assert ".spice is missing" in error[0]
    assert not out.exists() or not any(out.iterdir())


def test_layout_writes_every_drawn_cell(tmp_path):
    out = tmp_path / "gds"
    assert main(["layout", PLACEMENT, "--out", str(out), "--netlists", str(BUILT)]) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "bias_reference.gds", "charge_mirror.gds", "comparator.gds", "threshold_resistor.gds", "timing_cap.gds"]
