# ------------------------------------------------------------------
# build.py  draws every placed cell into GDS
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import klayout.db as kdb

from ..placement import load
from . import mirror as mirror_array
from . import passives
from . import reference
from . import rows as row_cells
from .centroid import CentroidError, check_centroids, check_dummies
from .netlist import read_capacitor, read_resistor_chain

# Cells drawn from their netlists alone, with the reader of their sizes
PASSIVES = {
    "threshold_resistor": (read_resistor_chain, passives.draw_threshold_resistor),
    "timing_cap":         (read_capacitor, passives.draw_timing_cap),
}


class WriteError(ValueError):
    pass


def klayout_reason(error, call, path):
    """First line of a klayout error, without the path, the call name or a bare errno."""
    text = str(error).splitlines()[0] if str(error) else type(error).__name__
    number = re.search(r"\(errno=(\d+)\)", text)
    if number:
        return os.strerror(int(number.group(1)))
    text = text.removesuffix(f" in {call}")
    for named in (f": '{path}'", f": {path}"):
        text = text.replace(named, "")
    return text


def write_gds(layout, path):
    """Writes without the GDS timestamps, so a rebuild is identical byte for byte."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        layout.write(str(path), options)
    except (RuntimeError, OSError) as error:
        # a write cut short leaves a file that make would take as built
        if path.is_file() and not path.is_symlink():
            path.unlink()
        reason = klayout_reason(error, "Layout.write", path)
        raise WriteError(f"GDS file {path} cannot be written: {reason}") from None


def build(placement_path, out_folder, netlist_folder="build/netlists", cells_path=None):
    """Draws and checks every cell first, and writes GDS only when all pass."""
    mirrors = load(placement_path)
    drawn = []
    for mirror in mirrors:
        try:
            layout = mirror_array.new_layout()
            cell, units = mirror_array.draw(mirror, layout)
            check_dummies(mirror_array.unit_columns(mirror), mirror_array.DUMMY)
            check_centroids(units)
        except CentroidError as error:
            raise CentroidError(f"placement file {placement_path}: {mirror.name}: {error}") from None
        except ValueError as error:
            raise ValueError(f"placement file {placement_path}: {error}") from None
        drawn.append((mirror.name, layout, cell))

    if cells_path is not None:
        for plan in row_cells.load_plans(cells_path):
            layout = mirror_array.new_layout()
            draw = row_cells.draw if plan.stacks is None else reference.draw
            try:
                drawn.append((plan.name, layout, draw(plan, netlist_folder, layout)))
            except row_cells.PlacementError as error:
                raise ValueError(f"placement file {cells_path}: {error}") from None

    for name, (read, draw) in PASSIVES.items():
        sizes = read(Path(netlist_folder) / f"{name}.spice", name)
        layout = mirror_array.new_layout()
        drawn.append((name, layout, draw(sizes, layout)))

    out_folder = Path(out_folder)
    if out_folder.exists() and not out_folder.is_dir():
        raise WriteError(f"GDS folder {out_folder} is a file, not a folder")
    try:
        out_folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WriteError(f"GDS folder {out_folder} cannot be made: {error.strerror}") from None
    written = []
    for name, layout, cell in drawn:
        path = out_folder / f"{name}.gds"
        write_gds(layout, path)
        written.append(path)
    return written
