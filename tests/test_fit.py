# ------------------------------------------------------------------
# test_fit.py  thimo fit against the model card and by hand
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from thimo import fit
from thimo.cli import command_parser, main

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "fit"
DEVICES = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")


def model_card(device):
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
            / "models_global.spice").read_text()
    value = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text).group(1)
    return float(value) * 1e3


def committed(device):
    return tomllib.loads((ROOT / "fits" / f"{device}_tt.toml").read_text())


# ------------------------------------------------------------------
# Committed fits
# ------------------------------------------------------------------

@pytest.mark.parametrize("device", DEVICES)
def test_avt_against_model_card(device):
    card = model_card(device)
    assert card == pytest.approx({"pfet_g5v0d10v5": 12.0, "nfet_g5v0d10v5": 8.2}[device])
    assert committed(device)["avt_mv_um"] == pytest.approx(card, rel=0.15)


# Listed miss: the kit's V_T also enters its mobility degradation, so at i_f
# 100 the pair spread runs 2.5 to 7 % above gm/ID sigma_VT, and the
# non-negative solve books that excess as A_beta.
@pytest.mark.xfail(strict=True, reason="listed miss: A_beta of the committed fits is 1.54 % um (pMOS) "
                   "and 0.59 % um (nMOS), over 0.5 % um, from the kit's V_T in mobility degradation")
@pytest.mark.parametrize("device", DEVICES)
def test_abeta_small(device):
    assert committed(device)["abeta_pct_um"] < 0.5


@pytest.mark.parametrize("device", DEVICES)
def test_committed_fit_rebuilt(device):
    built = ROOT / "build" / "fit" / f"{device}_tt.toml"
    assert built.is_file(), f"{built} is missing, so make fit has not run"
    fresh = tomllib.loads(built.read_text())
    old = committed(device)
    assert fresh.keys() == old.keys()
    for key, value in old.items():
        if isinstance(value, float):
            assert fresh[key] == pytest.approx(value, rel=1e-3), key
        elif key != "size":
            assert fresh[key] == value, key
    assert len(fresh["size"]) == len(old["size"])
    for new_size, old_size in zip(fresh["size"], old["size"]):
        for key, value in old_size.items():
            assert new_size[key] == (pytest.approx(value, rel=1e-3, abs=1e-3) if isinstance(value, float) else value)


# ------------------------------------------------------------------
# One curve read by hand
# ------------------------------------------------------------------

# Read from the tt gm/ID curve of pfet_g5v0d10v5 at W = L = 10 um, drain at
# half the supply: the plateau is 21.4 /V near 0.2 nA, so n = 1/(21.4 x 25.865 mV)
# = 1.81, and gm/ID falls to 0.828 of the plateau (i_f = 1) at 50 nA.
HAND_N = 1.81
HAND_I_SQ = 50e-9


def test_n_and_i_sq_against_hand_reading(tmp_path):
    grid = fit.load_grid(CASES / "grid_10x10.yaml")
    results, _ = fit.fit("pfet_g5v0d10v5", 2, 7, ["tt"], grid, tmp_path)
    assert results[0].n == pytest.approx(HAND_N, rel=0.10)
    assert results[0].i_sq == pytest.approx(HAND_I_SQ, rel=0.10)


# ------------------------------------------------------------------
# Solver and Pelgrom line
# ------------------------------------------------------------------

RATIO = np.linspace(3, 20, 12)


def test_solver_forces_beta_to_zero():
    # the data ask for a negative sigma_beta^2, which the solver must clip
    variance = RATIO ** 2 * 0.004 ** 2 - 1e-6
    sigma_vt, sigma_beta = fit.solve_mismatch(RATIO, variance)
    assert sigma_beta == 0.0
    assert sigma_vt == pytest.approx(0.004, rel=0.05)


@pytest.mark.parametrize("sigma_vt, sigma_beta", [(0.004, 0.001), (0.0005, 0.01)])
def test_solver_recovers_unequal_terms(sigma_vt, sigma_beta):
    variance = RATIO ** 2 * sigma_vt ** 2 + sigma_beta ** 2
    found = fit.solve_mismatch(RATIO, variance)
    assert found == pytest.approx((sigma_vt, sigma_beta), rel=1e-6)


@pytest.mark.parametrize("variance", [np.zeros(12), np.full(12, np.nan)])
def test_solver_refuses_bad_variance(variance):
    with pytest.raises(fit.FitError):
        fit.solve_mismatch(RATIO, variance)


def test_pelgrom_line_by_hand():
    # 10 mV at 1 um^2 and 5 mV at 4 um^2 both lie on 10 mV um
    assert fit.pelgrom([1.0, 4.0], [10.0, 5.0]) == pytest.approx(10.0)
    assert fit.pelgrom([4.0, 1.0], [5.0, 10.0]) == pytest.approx(10.0)


# ------------------------------------------------------------------
# Bad input writes no fit
# ------------------------------------------------------------------

@pytest.mark.parametrize("arguments, named", [
    (["--device", "nokit"], "nokit"),
    (["--device", "pfet_g5v0d10v5", "--runs", "1"], "1"),
    (["--device", "pfet_g5v0d10v5", "--runs", "forty"], "forty"),
    (["--device", "pfet_g5v0d10v5", "--seed", "7.5"], "7.5"),
    (["--device", "pfet_g5v0d10v5", "--corner", "nokit"], "nokit"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "garbled.yaml")], "garbled"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "empty.yaml")], "empty"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "not_numbers.yaml")], "two"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "w_below_limit.yaml")], "0.41"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "w_past_limit.yaml")], "100.01"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "l_below_limit.yaml")], "0.49"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "l_past_limit.yaml")], "20.01"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "none.yaml")], "not found"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "binary.yaml")],
     f"grid file {CASES / 'binary.yaml'} is not UTF-8 text (byte 0x89 at offset 0)"),
    (["--device", "pfet_g5v0d10v5", "--grid", str(CASES / "w_exponent_past_limit.yaml")],
     "grid W 1e+300 um is outside 0.42 to 100.0 um"),
])
def test_bad_input_refused(arguments, named, tmp_path, capsys):
    out = tmp_path / "fit"
    try:
        code = main(["fit", *arguments, "--out", str(out)])
    except SystemExit as stop:
        code = stop.code
    assert code != 0
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and named in error[0]
    assert not list(out.glob("*.toml")) if out.exists() else True


def test_runs_past_limit_write_no_deck(tmp_path, capsys):
    out = tmp_path / "fit"
    with pytest.raises(SystemExit) as stop:
        main(["fit", "--device", "pfet_g5v0d10v5", "--runs", "201", "--out", str(out)])
    assert stop.value.code != 0
    assert capsys.readouterr().err.splitlines() == [
        "thimo fit: argument --runs: runs must be a whole number from 2 to 200, not 201"]
    assert not out.exists()
    with pytest.raises(fit.FitError, match="not 201"):
        fit.fit("pfet_g5v0d10v5", 201, 7, ["tt"], fit.DEFAULT_GRID, out)
    assert not out.exists()


def test_runs_at_limits_accepted():
    for runs in (fit.FEWEST_RUNS, fit.MOST_RUNS):
        arguments = command_parser().parse_args(["fit", "--device", "pfet_g5v0d10v5", "--runs", str(runs)])
        assert arguments.runs == fit.check_runs(runs) == runs


def test_runs_limit_in_help(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["fit", "--help"])
    assert stop.value.code == 0
    assert "2 to 200" in capsys.readouterr().out


def test_grid_at_limits_accepted():
    sizes = fit.grid_sizes("pfet_g5v0d10v5", fit.load_grid(CASES / "at_limits.yaml"))
    assert len(sizes) == 4


def test_grid_in_exponent_forms_accepted():
    sizes = fit.grid_sizes("pfet_g5v0d10v5", fit.load_grid(CASES / "exponent_forms.yaml"))
    assert sizes == fit.grid_sizes("pfet_g5v0d10v5", fit.load_grid(CASES / "at_limits.yaml"))


def test_ngspice_failure_refused(tmp_path, monkeypatch):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text("* garbled library\n.lib tt_mm\n.include nowhere.spice\n.endl tt_mm\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.fit("pfet_g5v0d10v5", 2, 7, ["tt"], {"w": [10], "l": [10]}, tmp_path / "fit")
    assert not list((tmp_path / "fit").glob("*.toml"))


def test_missing_figure_refused(tmp_path):
    sizes = [(10.0, 10.0)]
    raw = fit.run_deck(tmp_path / "run", fit.deck_text("pfet_g5v0d10v5", "tt", sizes, 2, 7))
    fit.read_currents(raw, sizes, 2)
    with pytest.raises(fit.FitError, match="lacks"):
        fit.read_currents(raw, sizes, 3)
