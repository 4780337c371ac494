# ------------------------------------------------------------------
# test_layout_cli.py  thimo layout command and its GDS
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from thimo.cli import main
from thimo.layout import build as gds_build
from thimo.layout import mirror as mirror_array
from thimo.layout.ringcheck import check_ring_file
from thimo.placement import load

ROOT      = Path(__file__).parents[1]
CASES     = Path(__file__).parent / "cases" / "placement"
PLACEMENT = str(ROOT / "layout" / "placement.yaml")


def shapes_per_layer(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        counts[(info.layer, info.datatype)] = sum(1 for _ in top.begin_shapes_rec(index))
    return counts


# ------------------------------------------------------------------
# Good placement
# ------------------------------------------------------------------


def test_layout_writes_gds(tmp_path, capsys):
    out = tmp_path / "gds"
    assert main(["layout", PLACEMENT, "--out", str(out)]) == 0
    assert capsys.readouterr().err == ""

    gds = out / "charge_mirror.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["charge_mirror"]
    assert sum(shapes_per_layer(gds).values()) > 0


def test_layout_repeats_same_shapes(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert main(["layout", PLACEMENT, "--out", str(first)]) == 0
    assert main(["layout", PLACEMENT, "--out", str(second)]) == 0
    assert shapes_per_layer(first / "charge_mirror.gds") == shapes_per_layer(second / "charge_mirror.gds")


def test_rebuild_same_bytes(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert main(["layout", PLACEMENT, "--out", str(first)]) == 0
    assert main(["layout", PLACEMENT, "--out", str(second)]) == 0
    assert (first / "charge_mirror.gds").read_bytes() == (second / "charge_mirror.gds").read_bytes()


def test_gds_carries_no_timestamp(tmp_path):
    # BGNLIB and BGNSTR records (28 bytes, types 0x01 and 0x05) hold twelve date fields after their header
    assert main(["layout", PLACEMENT, "--out", str(tmp_path)]) == 0
    data = (tmp_path / "charge_mirror.gds").read_bytes()
    for header in (b"\x00\x1c\x01\x02", b"\x00\x1c\x05\x02"):
        start = data.find(header)
        assert start >= 0
        assert data[start + 4:start + 28] == bytes(24)


# ------------------------------------------------------------------
# Bad placements
# ------------------------------------------------------------------


@pytest.mark.parametrize(
    "name",
    [
        "l_past_limit",
        "w_below_limit",
        "zero_units",
        "garbled",
        "empty",
        "unknown_device",
        "rows_disagree",
        "off_grid",
        "absent",
        "second_cell_off_centre",
        "second_cell_side_by_side",
        "binary",
        "w_exponent_past_limit",
        "series_past_limit",
        "stack_past_limit",
        "series_thousand",
        "series_million",
        "area_past_limit",
        "one_row",
    ],
)
def test_bad_placement_writes_nothing(name, tmp_path, capsys):
    placement = CASES / f"{name}.yaml"
    assert placement.exists() == (name != "absent")
    out = tmp_path / "gds"

    assert main(["layout", str(placement), "--out", str(out)]) != 0

    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("thimo layout:")
    assert captured.out == ""
    assert not out.exists() or not any(out.iterdir())


# ------------------------------------------------------------------
# Size limits of the drawn array
# ------------------------------------------------------------------


@pytest.mark.parametrize(
    "name, message",
    [
        ("series_past_limit", "series 222 of l 0.5 um draws a stack 200.50 um tall, more than 200 um"),
        ("stack_past_limit",  "series 10 of l 19.535 um draws a stack 200.05 um tall, more than 200 um"),
        ("series_thousand",   "series 1000 of l 20 um draws a stack 20400.70 um tall"),
        ("series_million",    "series 1000000 of l 20 um draws a stack 20400000.70 um tall"),
        ("area_past_limit",   "229 ith and 2 ich units in rows of up to 118 columns draw a 308.46 x 130.50 um "
                              "array (40254 um^2), more than 40000 um^2"),
        ("one_row",           "1 row given, but the array is drawn in two rows"),
    ],
)
def test_past_size_limit_named(name, message, tmp_path, capsys):
    placement = CASES / f"{name}.yaml"
    assert main(["layout", str(placement), "--out", str(tmp_path / "gds")]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1
    assert error[0].startswith(f"thimo layout: placement file {placement}: charge_mirror: ")
    assert message in error[0]


def test_second_cell_off_centre_named(tmp_path, capsys):
    placement = CASES / "second_cell_side_by_side.yaml"
    assert main(["layout", str(placement), "--out", str(tmp_path / "gds")]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"thimo layout: placement file {placement}: pair_mirror: centroid of ith lies 2.6000 um from that of ich, "
        f"more than 0.01 um"]
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize(
    "name, stack, area",
    [
        ("series_at_limit", 199.60, 9548.60),
        ("stack_at_limit",  200.00, 9567.32),
        ("area_at_limit",   60.82,  39918.65),
    ],
)
def test_at_size_limit_drawn(name, stack, area, tmp_path):
    mirror = load(CASES / f"{name}.yaml")[0]
    assert mirror_array.unit_height(mirror) == pytest.approx(stack, abs=1e-6)
    width, height = mirror_array.outline(mirror)
    assert width * height == pytest.approx(area, abs=0.01)

    # the outline is worked out before drawing, so it is held against the drawn cell
    assert main(["layout", str(CASES / f"{name}.yaml"), "--out", str(tmp_path)]) == 0
    gds = tmp_path / "charge_mirror.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    assert (box.width(), box.height()) == pytest.approx((width, height), abs=0.001)
    assert check_ring_file(gds, "charge_mirror", "vdd")


def test_committed_outline_matches_drawing():
    mirror = load(PLACEMENT)[0]
    layout = mirror_array.new_layout()
    cell, _ = mirror_array.draw(mirror, layout)
    box = cell.dbbox()
    assert (box.width(), box.height()) == pytest.approx(mirror_array.outline(mirror), abs=0.001)


# ------------------------------------------------------------------
# GDS that cannot be written
# ------------------------------------------------------------------

# Tests run as root, where a read-only folder still takes a write, so the
# failures are provoked by paths that no user can write.


def run_layout(out, capsys):
    code = main(["layout", PLACEMENT, "--out", str(out)])
    captured = capsys.readouterr()
    assert captured.out == ""
    error = captured.err.splitlines()
    assert code == 1 and len(error) == 1 and "Traceback" not in captured.err
    return error[0]


def test_folder_in_place_of_gds(tmp_path, capsys):
    (tmp_path / "charge_mirror.gds").mkdir()
    assert run_layout(tmp_path, capsys) == (
        f"thimo layout: GDS file {tmp_path}/charge_mirror.gds cannot be written: "
        f"Path exists and is a directory (--out {tmp_path})")


def test_dangling_link_in_place_of_gds(tmp_path, capsys):
    (tmp_path / "charge_mirror.gds").symlink_to(tmp_path / "absent" / "charge_mirror.gds")
    assert run_layout(tmp_path, capsys) == (
        f"thimo layout: GDS file {tmp_path}/charge_mirror.gds cannot be written: "
        f"No such file or directory (--out {tmp_path})")


def test_out_below_a_file(tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    out = tmp_path / "plain" / "gds"
    assert run_layout(out, capsys) == (
        f"thimo layout: GDS folder {out} cannot be made: Not a directory (--out {out})")


def test_out_is_a_file(tmp_path, capsys):
    out = tmp_path / "plain"
    out.write_text("")
    assert run_layout(out, capsys) == f"thimo layout: GDS folder {out} is a file, not a folder (--out {out})"
    assert out.read_text() == ""


def test_refused_write_named(tmp_path, capsys, monkeypatch):
    # klayout's own words for a write into a read-only folder, which root cannot provoke
    def refuse(layout, path, options):
        raise RuntimeError(f"Unable to open file: {path} (errno=13) in Layout.write")

    monkeypatch.setattr(kdb.Layout, "write", refuse)
    assert run_layout(tmp_path, capsys) == (
        f"thimo layout: GDS file {tmp_path}/charge_mirror.gds cannot be written: Permission denied (--out {tmp_path})")


def test_cut_short_write_leaves_no_file(tmp_path):
    # a full disk stops klayout after it has opened the file
    class Full:
        def write(self, path, options):
            Path(path).write_bytes(b"\x00\x06\x00\x02")
            raise RuntimeError(f"Write error on file: {path} (errno=28) in Layout.write")

    with pytest.raises(gds_build.WriteError, match="No space left on device"):
        gds_build.write_gds(Full(), tmp_path / "cut.gds")
    assert not (tmp_path / "cut.gds").exists()
