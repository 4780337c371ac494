# ------------------------------------------------------------------
# test_area.py  thimo area and the mismatch forms
# ------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from thimo import mismatch
from thimo.area import rows
from thimo.cli import main

ROOT = Path(__file__).parents[1]
HANDOUT = ["--avt", "4", "--abeta", "2", "--n", "1.2", "--sigma", "5"]


# ------------------------------------------------------------------
# Handout example against a separate hand calculation
# ------------------------------------------------------------------

def hand_area(inversion, simple):
    # 4 mV um / (1.2 x 25.852 mV) = 0.128939 um, so its square is 0.016625 um^2
    threshold_squared = (4.0 / (1.2 * 25.852)) ** 2
    factor = (2 / (math.sqrt(1 + inversion) + 1)) ** 2 if simple else math.log(1 + inversion) / inversion
    return 2 / 0.05 ** 2 * (threshold_squared * factor + 0.02 ** 2)


@pytest.mark.parametrize("inversion, ekv, simple", [(0.05, 13.30, 13.30), (1, 9.54, 9.45), (100, 0.934, 0.756)])
def test_handout_areas(inversion, ekv, simple):
    table = rows(4, 2, 1.2, 5, [inversion])[0]
    assert table.area_ekv == pytest.approx(ekv, rel=0.005)
    assert table.area_simple == pytest.approx(simple, rel=0.005)
    assert table.area_ekv == pytest.approx(hand_area(inversion, False), rel=0.001)
    assert table.area_simple == pytest.approx(hand_area(inversion, True), rel=0.001)


def test_printed_areas_marked_compare_only(capsys):
    assert main(["area", *HANDOUT, "--if", "0.05", "1", "100"]) == 0
    out = capsys.readouterr().out
    for printed in ("13112", "9373", "923"):
        line = next(line for line in out.splitlines() if printed in line)
        assert "compare-only" in line
    ratios = [row.printed_ratio for row in rows(4, 2, 1.2, 5, [0.05, 1, 100])]
    assert all(900 < ratio < 1100 for ratio in ratios)


def test_printed_areas_absent_for_other_arguments(capsys):
    assert main(["area", "--avt", "12", "--abeta", "0", "--n", "1.9", "--sigma", "1.1", "--if", "1"]) == 0
    assert "compare-only" not in capsys.readouterr().out


# ------------------------------------------------------------------
# The two forms
# ------------------------------------------------------------------

@pytest.mark.parametrize("inversion", [0.01, 0.1, 0.5, 0.99])
def test_forms_agree_below_one(inversion):
    assert rows(4, 2, 1.2, 5, [inversion])[0].forms_agree


def test_forms_differ_just_past_one(capsys):
    assert not rows(4, 2, 1.2, 5, [1.5])[0].forms_agree
    main(["area", *HANDOUT, "--if", "0.5", "1.5"])
    assert "differ by more than 1% in area at i_f = 1.5" in capsys.readouterr().out


def test_area_falls_with_inversion_in_both_orders():
    for levels in ([0.1, 10], [10, 0.1]):
        table = {row.inversion: row.area_ekv for row in rows(4, 2, 1.2, 5, levels)}
        assert table[0.1] > table[10]


def test_doubling_sigma_quarters_area():
    single = mismatch.least_area(5, 4, 2, 1.2, 1)
    double = mismatch.least_area(10, 4, 2, 1.2, 1)
    assert single / double == pytest.approx(4)


def test_sigma_of_least_area_is_the_target():
    area = mismatch.least_area(1.1, 12, 0, 1.9, 3)
    assert mismatch.pair_sigma(area, 12, 0, 1.9, 3) == pytest.approx(1.1)


def test_thermal_voltage_at_300_kelvin():
    assert mismatch.thermal_voltage(300) * 1e3 == pytest.approx(25.852, abs=0.01)


def test_temperature_option_scales_area(capsys):
    warm = mismatch.least_area(5, 4, 0, 1.2, 1, temperature=400)
    cold = mismatch.least_area(5, 4, 0, 1.2, 1, temperature=200)
    assert cold / warm == pytest.approx(4)
    assert main(["area", *HANDOUT, "--if", "1", "--temp", "400"]) == 0
    assert "400 K" in capsys.readouterr().out


# ------------------------------------------------------------------
# Output forms
# ------------------------------------------------------------------

def test_csv_rows(capsys):
    assert main(["area", *HANDOUT, "--if", "0.05", "1", "100", "--format", "csv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("i_f,")
    assert len(lines) == 4
    assert float(lines[2].split(",")[3]) == pytest.approx(9.539, rel=0.001)


def test_plot_written(tmp_path):
    target = tmp_path / "area.png"
    assert main(["area", *HANDOUT, "--if", "0.05", "1", "100", "--plot", str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

@pytest.mark.parametrize("arguments, named", [
    (["--abeta", "2", "--n", "1.2", "--sigma", "5", "--if", "1"], "--avt"),
    (["--avt", "four", "--abeta", "2", "--n", "1.2", "--sigma", "5", "--if", "1"], "four"),
    ([*HANDOUT, "--if", "0"], "0"),
    ([*HANDOUT, "--if", "-1"], "-1"),
    (["--avt", "4", "--abeta", "2", "--n", "1.2", "--sigma", "0", "--if", "1"], "0"),
    (["--avt", "4", "--abeta", "2", "--n", "0", "--sigma", "5", "--if", "1"], "0"),
    (["--avt", "-4", "--abeta", "2", "--n", "1.2", "--sigma", "5", "--if", "1"], "-4"),
    (["--avt", "4", "--abeta", "-0.1", "--n", "1.2", "--sigma", "5", "--if", "1"], "-0.1"),
    ([*HANDOUT, "--if", "1", "--temp", "0"], "0"),
])
def test_bad_input_refused_in_one_line(arguments, named, capsys, tmp_path):
    plot = tmp_path / "never.png"
    with pytest.raises(SystemExit) as stop:
        main(["area", *arguments, "--plot", str(plot)])
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert named in captured.err
    assert not plot.exists()


# ------------------------------------------------------------------
# Ranges of --if and --temp
# ------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["--if", "1e-4"],
    ["--if", "1e4"],
    ["--if", "0.000101"],
    ["--if", "9999"],
    ["--if", "1", "--temp", "200"],
    ["--if", "1", "--temp", "450"],
    ["--if", "1", "--temp", "200.1"],
    ["--if", "1", "--temp", "449.9"],
])
def test_range_ends_accepted(arguments, capsys):
    assert main(["area", *HANDOUT, *arguments, "--format", "csv"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 2


@pytest.mark.parametrize("arguments, message", [
    (["--if", "9.9e-5"], "argument --if: 9.9e-5 is outside 0.0001 to 10000"),
    (["--if", "10001"], "argument --if: 10001 is outside 0.0001 to 10000"),
    (["--if", "1e300"], "argument --if: 1e300 is outside 0.0001 to 10000"),
    (["--if", "1e-9"], "argument --if: 1e-9 is outside 0.0001 to 10000"),
    (["--if", "1", "--temp", "199.9"], "argument --temp: 199.9 is outside 200 to 450 K"),
    (["--if", "1", "--temp", "450.1"], "argument --temp: 450.1 is outside 200 to 450 K"),
    (["--if", "1", "--temp", "1e300"], "argument --temp: 1e300 is outside 200 to 450 K"),
    (["--if", "1", "--temp", "1e-300"], "argument --temp: 1e-300 is outside 200 to 450 K"),
])
def test_range_ends_refused(arguments, message, capsys):
    with pytest.raises(SystemExit) as stop:
        main(["area", *HANDOUT, *arguments])
    assert stop.value.code == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [f"thimo area: {message}"]


def test_ranges_in_help(capsys):
    with pytest.raises(SystemExit):
        main(["area", "--help"])
    out = capsys.readouterr().out
    assert "0.0001 to 10000" in out and "200 to 450 K" in out


@pytest.mark.parametrize("option", ["--avt", "--abeta", "--n", "--sigma", "--if", "--temp"])
@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "1e400"])
def test_non_finite_refused(option, value, capsys, tmp_path):
    given = {"--avt": "4", "--abeta": "2", "--n": "1.2", "--sigma": "5", "--if": "1", "--temp": "300", option: value}
    plot = tmp_path / "never.png"

    # -inf standing alone reads as an option, so each value is joined to its option by =
    with pytest.raises(SystemExit) as stop:
        main(["area", *[f"{key}={text}" for key, text in given.items()], "--plot", str(plot)])
    assert stop.value.code != 0
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and option in error[0] and repr(value) in error[0]
    assert not plot.exists()


def test_zero_abeta_accepted():
    assert mismatch.least_area(5, 4, 0, 1.2, 1) > 0


@pytest.mark.parametrize("call", [
    lambda: mismatch.log_factor(0),
    lambda: mismatch.simple_factor(-1),
    lambda: mismatch.least_area(0, 4, 2, 1.2, 1),
    lambda: mismatch.pair_sigma(0, 4, 2, 1.2, 1),
    lambda: mismatch.thermal_voltage(0),
])
def test_module_refuses_bad_values(call):
    with pytest.raises(ValueError):
        call()


# ------------------------------------------------------------------
# Areas out of float range
# ------------------------------------------------------------------

PROBE = ["--abeta", "1", "--n", "1.8"]


@pytest.mark.parametrize("arguments, named", [
    (["--avt", "inf", *PROBE, "--sigma", "2", "--if", "1"], "--avt: 'inf'"),
    (["--avt", "12", *PROBE, "--sigma", "2", "--if", "inf"], "--if: 'inf'"),
    (["--avt", "12", *PROBE, "--sigma", "1e-300", "--if", "1"], "--sigma 1e-300"),
    (["--avt", "1e308", *PROBE, "--sigma", "2", "--if", "1"], "--avt 1e+308"),
])
def test_probe_refused_without_traceback(arguments, named, tmp_path):
    plot = tmp_path / "never.png"
    done = subprocess.run([sys.executable, "-m", "thimo.cli", "area", *arguments, "--plot", str(plot)],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    error = done.stderr.splitlines()
    assert len(error) == 1 and error[0].startswith("thimo area: ") and named in error[0]
    assert "Traceback" not in done.stderr
    assert not plot.exists()


@pytest.mark.parametrize("arguments, named", [
    (["--avt", "1.1e154", *PROBE, "--sigma", "2", "--if", "1"], "--avt 1.1e+154"),
    (["--avt", "12", *PROBE, "--sigma", "1e-153", "--if", "1"], "--sigma 1e-153"),
    (["--avt", "1e-200", "--abeta", "0", "--n", "1.2", "--sigma", "5", "--if", "1"], "--avt 1e-200"),
])
def test_area_out_of_range_refused(arguments, named, tmp_path, capsys):
    plot = tmp_path / "never.png"
    assert main(["area", *arguments, "--plot", str(plot)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    error = captured.err.splitlines()
    assert len(error) == 1 and named in error[0]
    assert not plot.exists()


@pytest.mark.parametrize("arguments, area", [
    (["--avt", "1e154", *PROBE, "--sigma", "2", "--if", "1"], 1.6005e308),
    (["--avt", "12", *PROBE, "--sigma", "1e-150", "--if", "1"], 9.239e302),
])
def test_area_just_inside_range(arguments, area, capsys):
    assert main(["area", *arguments, "--format", "csv"]) == 0
    assert float(capsys.readouterr().out.splitlines()[1].split(",")[3]) == pytest.approx(area, rel=1e-4)


def test_plot_sweep_out_of_range_draws_nothing(tmp_path, capsys):
    # i_f 1 lies inside the range at this A_VT, the sweep's i_f 0.01 does not
    plot = tmp_path / "never.png"
    assert main(["area", "--avt", "1e154", *PROBE, "--sigma", "2", "--if", "1", "--plot", str(plot)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [
        "thimo area: --avt 1e+154 gives a least area at i_f 0.01 that is not a finite number above 0, "
        "so the plot is not drawn"]
    assert not plot.exists()


def test_help_printed(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["area", "--help"])
    assert stop.value.code == 0
    assert "A_beta, % um" in capsys.readouterr().out


@pytest.mark.parametrize("call", [
    lambda: mismatch.least_area(1e-300, 12, 1, 1.8, 1),
    lambda: mismatch.least_area(2, 1e308, 1, 1.8, 1),
    lambda: mismatch.pair_sigma(1e-320, 1e150, 1, 1.8, 1),
])
def test_module_refuses_results_out_of_range(call):
    with pytest.raises(mismatch.RangeError):
        call()
