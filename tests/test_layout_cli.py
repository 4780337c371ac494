# ------------------------------------------------------------------
# test_layout_cli.py  thimo layout command and its GDS
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from thimo.cli import main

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
