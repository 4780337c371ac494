# ------------------------------------------------------------------
# centroid.py  common-centroid and dummy check of drawn units
# ------------------------------------------------------------------

TOLERANCE = 0.01


class CentroidError(ValueError):
    pass


def centroids(units):
    sums = {}
    for unit in units:
        x, y, count = sums.get(unit.device, (0.0, 0.0, 0))
        sums[unit.device] = (x + unit.x, y + unit.y, count + 1)
    return {device: (x / count, y / count) for device, (x, y, count) in sums.items()}


def check_centroids(units, tolerance=TOLERANCE):
    """Every device's units must share one centroid, within the tolerance in um."""
    found = centroids(units)
    if len(found) < 2:
        raise CentroidError(f"a mirror needs at least two devices, found {len(found)}")
    names = sorted(found)
    reference = names[0]
    worst, worst_name = 0.0, reference
    for name in names[1:]:
        distance = max(abs(found[name][0] - found[reference][0]), abs(found[name][1] - found[reference][1]))
        if distance > worst:
            worst, worst_name = distance, name
    if worst > tolerance:
        raise CentroidError(
            f"centroid of {worst_name} lies {worst:.4f} um from that of {reference}, more than {tolerance} um")
    return worst


def check_dummies(rows, dummy):
    """Every row must begin and end with a dummy unit."""
    for index, row in enumerate(rows):
        if len(row) < 3 or row[0] != dummy or row[-1] != dummy:
            raise CentroidError(f"row {index} has no dummy unit at each end")
