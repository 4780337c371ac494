# ------------------------------------------------------------------
# test_guard_ring.py  closed, contacted ring on the bulk supply
# ------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from thimo.layout import mirror as mirror_array
from thimo.layout.layers import LAYERS
from thimo.layout.ringcheck import RingError, check_ring, check_ring_file
from thimo.placement import load

ROOT = Path(__file__).parents[1]
PLACEMENT = ROOT / "layout" / "placement.yaml"


def drawn():
    mirror = load(PLACEMENT)[0]
    layout = mirror_array.new_layout()
    mirror_array.draw(mirror, layout)
    return layout, mirror


def erase(layout, name, box_um):
    layer = layout.layer(*LAYERS[name])
    cell = layout.top_cell()
    box = kdb.Region(kdb.DBox(*box_um).to_itype(layout.dbu))
    kept = kdb.Region(cell.shapes(layer)) - box
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(kept)


def ring_box(layout):
    tap = kdb.Region(layout.top_cell().shapes(layout.layer(*LAYERS["tap"])))
    return tap.bbox().to_dtype(layout.dbu)


# ------------------------------------------------------------------
# Drawn charge mirror
# ------------------------------------------------------------------

def test_charge_mirror_ring_passes():
    layout, mirror = drawn()
    assert check_ring(layout, mirror.name, mirror.well)


def test_ring_on_another_net_fails():
    layout, mirror = drawn()
    with pytest.raises(RingError, match="not on bp"):
        check_ring(layout, mirror.name, "bp")


def test_ring_with_a_gap_fails():
    layout, mirror = drawn()
    box = ring_box(layout)
    middle = (box.bottom + box.top) / 2
    erase(layout, "tap", (box.left - 1, middle - 1, box.left + 1, middle + 1))
    with pytest.raises(RingError, match="no closed tap ring"):
        check_ring(layout, mirror.name, mirror.well)


def test_ring_cut_to_one_tap_fails():
    layout, mirror = drawn()
    box = ring_box(layout)
    erase(layout, "tap", (box.left + 2, box.bottom - 1, box.right + 1, box.top + 1))
    with pytest.raises(RingError, match="no closed tap ring"):
        check_ring(layout, mirror.name, mirror.well)


def test_bare_stretch_of_ring_fails():
    layout, mirror = drawn()
    box = ring_box(layout)
    middle = (box.bottom + box.top) / 2
    erase(layout, "licon1", (box.left - 1, middle - 1.5, box.left + 0.6, middle + 1.5))
    with pytest.raises(RingError, match="no contact"):
        check_ring(layout, mirror.name, mirror.well)


def test_stretch_just_inside_reach_passes():
    layout, mirror = drawn()
    box = ring_box(layout)
    middle = (box.bottom + box.top) / 2
    erase(layout, "licon1", (box.left - 1, middle - 0.6, box.left + 0.6, middle + 0.6))
    assert check_ring(layout, mirror.name, mirror.well)


def test_ring_without_its_strap_fails():
    layout, mirror = drawn()
    box = ring_box(layout)
    erase(layout, "met1", (box.left + 1, box.bottom + 0.55, box.right - 1, box.bottom + 1.35))
    with pytest.raises(RingError, match="not on vdd"):
        check_ring(layout, mirror.name, mirror.well)


# ------------------------------------------------------------------
# Planted fault, applied to a copy of the package
# ------------------------------------------------------------------

def test_deleted_guard_ring_patch_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "thimo", copy / "thimo")
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = ROOT / "tests" / "faults" / "deleted_guard_ring.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "thimo.cli", "layout", "--out", "gds",
                    "--netlists", str(ROOT / "build" / "netlists")], cwd=copy, check=True, capture_output=True)
    with pytest.raises(RingError, match="no closed tap ring"):
        check_ring_file(copy / "gds" / "charge_mirror.gds", "charge_mirror", "vdd")


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(RingError, match="not found"):
        check_ring_file(tmp_path / "none.gds", "charge_mirror", "vdd")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(RingError, match="cannot be read"):
        check_ring_file(garbled, "charge_mirror", "vdd")


def test_missing_cell_fails():
    layout, _ = drawn()
    with pytest.raises(RingError, match="no cell"):
        check_ring(layout, "nokit_cell", "vdd")


def test_cell_without_devices_fails():
    layout = mirror_array.new_layout()
    layout.create_cell("empty")
    with pytest.raises(RingError, match="no diffusion"):
        check_ring(layout, "empty", "vdd")
