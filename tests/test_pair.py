# ------------------------------------------------------------------
# test_pair.py  mirror units and the fit reader
# ------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from thimo.pair import SizeError, Side, read_fit, size_pair, split

ROOT = Path(__file__).parents[1]
DEVICE = "pfet_g5v0d10v5"


# ------------------------------------------------------------------
# Units within the kit's limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("width, length, series, parallel", [
    (10.0, 20.0, 1, 1), (10.0, 20.01, 2, 1), (10.0, 45.0, 3, 1),
    (100.0, 10.0, 1, 1), (100.01, 10.0, 1, 2), (250.0, 10.0, 1, 3),
    (250.0, 45.0, 3, 3),
])
def test_split_counts(width, length, series, parallel):
    side = split(DEVICE, width, length)
    assert (side.series, side.parallel) == (series, parallel)
    assert 0.5 <= side.l <= 20.0 and 0.42 <= side.w <= 100.0
    assert side.length >= length and side.width >= width
    assert side.length < length + 0.01 * series + 1e-9 and side.width < width + 0.01 * parallel + 1e-9


def test_split_clamps_to_the_least_size():
    side = split(DEVICE, 0.3, 0.2)
    assert (side.w, side.l, side.series, side.parallel) == (0.42, 0.5, 1, 1)


@pytest.mark.parametrize("inversion", [0.05, 1.0, 100.0])
def test_pair_meets_its_sigma(inversion):
    fit = read_fit(DEVICE)
    pair = size_pair(fit, inversion, 2.0)
    assert 1.98 <= pair.sigma <= 2.0
    assert pair.current == pytest.approx(inversion * fit.i_sq * pair.side.width / pair.side.length)


def test_area_falls_with_inversion():
    fit = read_fit(DEVICE)
    low, high = size_pair(fit, 1.0, 2.0), size_pair(fit, 10.0, 2.0)
    assert low.side.area > high.side.area


def test_large_area_is_split():
    fit = read_fit(DEVICE)
    pair = size_pair(fit, 0.05, 0.2)
    assert pair.side.series > 1
    assert pair.side.l <= 20.0 and pair.side.w <= 100.0
    assert pair.sigma <= 0.2


# ------------------------------------------------------------------
# Fit file
# ------------------------------------------------------------------

def test_reads_the_committed_fit():
    fit = read_fit(DEVICE)
    assert fit.avt == pytest.approx(11.8882)
    assert fit.i_sq == pytest.approx(48.4827e-9)


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("avt_mv_um = [", "garbled"),
    ('device = "pfet_g5v0d10v5"\nabeta_pct_um = 1\nn = 1.8\ni_sq_na = 48\n', "avt_mv_um"),
    ('device = "pfet_g5v0d10v5"\navt_mv_um = "twelve"\nabeta_pct_um = 1\nn = 1.8\ni_sq_na = 48\n', "avt_mv_um"),
    ('device = "nfet_g5v0d10v5"\navt_mv_um = 12\nabeta_pct_um = 1\nn = 1.8\ni_sq_na = 48\n', "is for"),
    ('device = "pfet_g5v0d10v5"\navt_mv_um = 12\nabeta_pct_um = 1\nn = 0\ni_sq_na = 48\n', "out of range"),
])
def test_bad_fit_file(tmp_path, text, message):
    if text is not None:
        (tmp_path / f"{DEVICE}_tt.toml").write_text(text)
    with pytest.raises(SizeError, match=message):
        read_fit(DEVICE, "tt", tmp_path)


def test_unknown_device():
    with pytest.raises(ValueError, match="nokit"):
        read_fit("nokit")


def test_area_equals_units():
    side = Side(DEVICE, 10.0, 15.0, 3, 2)
    assert side.area == pytest.approx(20.0 * 45.0)
    assert math.isclose(side.width / side.length, 20.0 / 45.0)
