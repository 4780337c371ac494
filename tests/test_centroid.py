# ------------------------------------------------------------------
# test_centroid.py  common-centroid and dummy checks
# ------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from thimo.layout.centroid import CentroidError, check_centroids, check_dummies
from thimo.layout.mirror import DUMMY, PlacedUnit, draw, new_layout, unit_columns
from thimo.placement import load

ROOT      = Path(__file__).parents[1]
PLACEMENT = ROOT / "layout" / "placement.yaml"


def committed_mirror():
    return load(PLACEMENT)[0]


def pair(offset_x=0.0, offset_y=0.0):
    return [
        PlacedUnit("ich", 0, 0, 0.0,            0.0),
        PlacedUnit("ith", 0, 1, 1.0 + offset_x, offset_y),
        PlacedUnit("ich", 0, 2, 2.0,            0.0),
    ]


# ------------------------------------------------------------------
# Committed placement
# ------------------------------------------------------------------


def test_committed_units_share_centroid():
    _, units = draw(committed_mirror(), new_layout())
    assert {unit.device for unit in units} == {"ith", "ich"}
    assert check_centroids(units) <= 0.01


def test_committed_rows_have_dummies():
    rows = unit_columns(committed_mirror())
    check_dummies(rows, DUMMY)
    for row in rows:
        assert row[0] == DUMMY and row[-1] == DUMMY


# ------------------------------------------------------------------
# Tolerance edge
# ------------------------------------------------------------------


@pytest.mark.parametrize("axis", ["x", "y"])
def test_offset_just_past_tolerance_fails(axis):
    units = pair(offset_x=0.0101) if axis == "x" else pair(offset_y=0.0101)
    with pytest.raises(CentroidError, match="centroid of ith"):
        check_centroids(units)


@pytest.mark.parametrize("axis", ["x", "y"])
def test_offset_just_inside_tolerance_passes(axis):
    units = pair(offset_x=0.0099) if axis == "x" else pair(offset_y=0.0099)
    assert check_centroids(units) == pytest.approx(0.0099)


# ------------------------------------------------------------------
# Unequal centroids
# ------------------------------------------------------------------


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_centroids_fail_in_either_order(reverse):
    units = pair(offset_x=0.5)
    if reverse:
        units = units[::-1]
    with pytest.raises(CentroidError, match="centroid of ith"):
        check_centroids(units)


def test_third_device_off_centre_is_named():
    units = pair() + [PlacedUnit("itrim", 1, 0, 1.0, 0.3)]
    with pytest.raises(CentroidError, match="centroid of itrim"):
        check_centroids(units)


def test_side_by_side_pair_fails():
    # two rows, since a single row is refused before drawing
    mirror = replace(committed_mirror(), outputs={"ith": 2, "ich": 2}, rows=(("ith", "ich"), ("ith", "ich")))
    _, units = draw(mirror, new_layout())
    with pytest.raises(CentroidError, match="ith"):
        check_centroids(units)


def test_single_device_fails():
    units = [PlacedUnit("ith", 0, column, float(column), 0.0) for column in range(3)]
    with pytest.raises(CentroidError, match="at least two devices"):
        check_centroids(units)


# ------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------


@pytest.mark.parametrize(
    "row",
    [
        ("ith", "ich", "ith", DUMMY),
        (DUMMY, "ith", "ich", "ith"),
    ],
)
def test_row_without_end_dummy_fails(row):
    with pytest.raises(CentroidError, match="row 1"):
        check_dummies([(DUMMY, "ith", "ich", "ith", DUMMY), row], DUMMY)
