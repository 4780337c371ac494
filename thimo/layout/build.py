# ------------------------------------------------------------------
# build.py  draws every placed cell into GDS
# ------------------------------------------------------------------

from pathlib import Path

from ..placement import load
from . import mirror as mirror_array
from .centroid import check_centroids, check_dummies


def build(placement_path, out_folder):
    """Draws and checks every cell first, and writes GDS only when all pass."""
    mirrors = load(placement_path)
    drawn = []
    for mirror in mirrors:
        layout = mirror_array.new_layout()
        cell, units = mirror_array.draw(mirror, layout)
        check_dummies(mirror_array.unit_columns(mirror), mirror_array.DUMMY)
        check_centroids(units)
        drawn.append((mirror.name, layout, cell))

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, layout, cell in drawn:
        path = out_folder / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
    return written
