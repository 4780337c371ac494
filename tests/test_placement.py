# ------------------------------------------------------------------
# test_placement.py  placement file reader and kit limits
# ------------------------------------------------------------------

from pathlib import Path

import math

import pytest
import yaml

from thimo import yamlfile
from thimo.placement import PlacementError, load

ROOT  = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "placement"


# ------------------------------------------------------------------
# Committed placement
# ------------------------------------------------------------------


def test_committed_placement_loads():
    mirrors = load(ROOT / "layout" / "placement.yaml")
    assert [mirror.name for mirror in mirrors] == ["charge_mirror"]
    mirror = mirrors[0]
    assert mirror.device   == "pfet_g5v0d10v5"
    assert mirror.polarity == "p"
    # written by thimo size at the held i_f of 5.6: W/(3 L) = 10 nA / (5.6 x 48.4827 nA)
    assert mirror.width / (3 * mirror.length) == pytest.approx(10 / (5.6 * 48.4827), rel=0.005)
    assert mirror.series   == 3
    assert mirror.outputs  == {"ith": 8, "ich": 2}
    assert mirror.rows     == (("ith", "ith", "ich", "ith", "ith"),) * 2


# ------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------


@pytest.mark.parametrize(
    "name, width, length",
    [
        ("l_at_upper_limit", 2.2,  20.0),
        ("l_at_lower_limit", 2.2,  0.5),
        ("w_at_lower_limit", 0.42, 20.0),
    ],
)
def test_values_at_limit_load(name, width, length):
    mirror = load(CASES / f"{name}.yaml")[0]
    assert (mirror.width, mirror.length) == (width, length)


# ------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------


@pytest.mark.parametrize(
    "name, message",
    [
        ("l_past_limit",      r"l 20\.01 um is outside"),
        ("w_below_limit",     r"w 0\.41 um is outside"),
        ("off_grid",          r"w 2\.203 um is off the 0\.005 um grid"),
        ("zero_units",        r"units of ich must be at least 1, not 0"),
        ("fractional_series", r"series is not a whole number: 1\.5"),
        ("unknown_device",    r"unknown device 'nokit'"),
        ("missing_key",       r"missing well"),
        ("unknown_key",       r"unknown key bulk"),
        ("rows_disagree",     r"ith has 8 units but 9 are placed"),
        ("garbled",           r"garbled\.yaml is not YAML"),
        ("empty",             r"empty\.yaml holds no cells"),
        ("binary",            r"binary\.yaml is not UTF-8 text \(byte 0x89 at offset 0\)"),
        ("w_exponent_past_limit", r"w 1e\+300 um is outside 0\.42 to 100\.0 um"),
    ],
)
def test_bad_file_fails(name, message):
    with pytest.raises(PlacementError, match=message) as caught:
        load(CASES / f"{name}.yaml")
    assert "\n" not in str(caught.value)
    assert str(caught.value).startswith(f"placement file {CASES / name}.yaml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlacementError, match=r"absent\.yaml not found"):
        load(tmp_path / "absent.yaml")


# ------------------------------------------------------------------
# YAML numbers
# ------------------------------------------------------------------


def test_exponent_forms_load():
    mirror = load(CASES / "exponent_forms.yaml")[0]
    assert (mirror.width, mirror.length, mirror.series) == (2.17, 19.64, 3)


@pytest.mark.parametrize(
    "text, value",
    [
        ("1e300",  1e300),
        ("2E3",    2000.0),
        ("-2e-1",  -0.2),
        ("+3e2",   300.0),
        (".5e3",   500.0),
        ("1.0e5",  1e5),
        ("1.5e-3", 0.0015),
        ("1e400",  math.inf),
    ],
)
def test_exponent_read_as_float(text, value):
    read = yaml.load(f"w: {text}", Loader=yamlfile.Loader)["w"]
    assert isinstance(read, float) and read == value


@pytest.mark.parametrize("text, value", [("3", 3), ("1_000", 1000), ("1e", "1e"), ("e5", "e5"), ("1e3x", "1e3x")])
def test_other_scalars_unchanged(text, value):
    read = yaml.load(f"w: {text}", Loader=yamlfile.Loader)["w"]
    assert type(read) is type(value) and read == value


def test_safe_loader_left_alone():
    yaml.load("w: 1", Loader=yamlfile.Loader)
    assert yaml.safe_load("w: 1e300") == {"w": "1e300"}
