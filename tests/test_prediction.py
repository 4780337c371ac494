# ------------------------------------------------------------------
# test_prediction.py  predicted mirror sigma against Monte Carlo
# ------------------------------------------------------------------

import math
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thimo import prediction
from thimo.size import read_fit, size_pair

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"
DEVICES = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Both devices' Monte Carlo decks, one a core."""
    folder = tmp_path_factory.mktemp("prediction")
    with ThreadPoolExecutor(max_workers=len(DEVICES)) as pool:
        runs = {device: pool.submit(prediction.predict, device, prediction.POINTS, prediction.COPIES,
                                    prediction.SEED, folder)
                for device in DEVICES}
        return {device: run.result() for device, run in runs.items()}


def point_of(simulated, device, inversion):
    _, points = simulated[device]
    return next(point for point in points if point.inversion == inversion)


# ------------------------------------------------------------------
# The prediction test
# ------------------------------------------------------------------

@pytest.mark.parametrize("inversion", prediction.POINTS)
@pytest.mark.parametrize("device", DEVICES)
def test_point(simulated, device, inversion):
    point = point_of(simulated, device, inversion)
    assert point.copies >= 200
    assert prediction.within_bound(point.pair.sigma, point.sigma_mc), (
        f"{device} i_f {inversion:g}: sigma_pred/sigma_MC - 1 = {point.error * 100:+.1f} %, "
        f"outside the 30 % bound (predicted {point.pair.sigma:.3f} %, Monte Carlo {point.sigma_mc:.3f} %)")


@pytest.mark.parametrize("inversion", prediction.POINTS)
@pytest.mark.parametrize("device", DEVICES)
def test_mean_ratio(simulated, device, inversion):
    # a 1:1 mirror with its output held at the diode voltage averages to 1
    point = point_of(simulated, device, inversion)
    error = 4 * point.sigma_mc / math.sqrt(point.copies)
    assert abs(point.mean_error) < error, f"{device} i_f {inversion:g}: mean ratio error {point.mean_error:+.3f} %"


def test_half_the_copies(simulated, tmp_path):
    _, points = prediction.predict("pfet_g5v0d10v5", (1.0,), prediction.COPIES // 2, prediction.SEED, tmp_path)
    full = point_of(simulated, "pfet_g5v0d10v5", 1.0)
    half = points[0]
    assert half.copies == 100
    scatter = math.sqrt(full.scatter ** 2 + half.scatter ** 2)
    assert abs(half.sigma_mc / full.sigma_mc - 1) < 3 * scatter


# ------------------------------------------------------------------
# One point by hand
# ------------------------------------------------------------------

def test_pmos_at_inversion_one_by_hand():
    data = tomllib.loads((ROOT / "fits" / "pfet_g5v0d10v5_tt.toml").read_text())
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    bracket = (data["avt_mv_um"] * 1e-3 / (data["n"] * thermal)) ** 2 * math.log(2) + (data["abeta_pct_um"] / 100) ** 2
    least = 2 * bracket / 0.02 ** 2

    pair = size_pair(read_fit("pfet_g5v0d10v5"), 1.0, 2.0)
    area = pair.side.area
    assert least <= area <= least * 1.01
    assert pair.sigma == pytest.approx(100 * math.sqrt(2 * bracket / area), rel=1e-6)
    assert pair.sigma <= 2.0
    assert pair.current == pytest.approx(data["i_sq_na"] * 1e-9 * pair.side.width / pair.side.length, rel=1e-6)


def test_spread_by_hand():
    pair = size_pair(read_fit("pfet_g5v0d10v5"), 1.0, 2.0)
    ratios = prediction.read_output(CASES / "good_raw.txt", [pair], 2)[1.0]
    sigma, _ = prediction.spread(ratios)
    assert sigma == pytest.approx(100 * math.log(49 / 48) / math.sqrt(2), rel=1e-6)


# ------------------------------------------------------------------
# The bound
# ------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, inside", [
    (1.299, 1.0, True), (1.301, 1.0, False),
    (0.701, 1.0, True), (0.699, 1.0, False),
    (1.0, 1.299, True), (1.0, 1.43, False),
])
def test_bound_edges(predicted, simulated, inside):
    assert prediction.within_bound(predicted, simulated) is inside


@pytest.mark.parametrize("predicted, simulated", [(2.0, 0.0), (0.0, 2.0), (2.0, math.nan), (math.inf, 2.0)])
def test_bound_refuses_no_sigma(predicted, simulated):
    with pytest.raises(prediction.PredictionError):
        prediction.within_bound(predicted, simulated)


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

def test_missing_fit(tmp_path):
    with pytest.raises(prediction.PredictionError, match="not found"):
        prediction.predict("pfet_g5v0d10v5", (1.0,), 4, prediction.SEED, tmp_path / "run", fits=tmp_path)


@pytest.mark.parametrize("case, message", [
    ("garbled_raw.txt", "unreadable"),
    ("missing_trace_raw.txt", "lacks i\\(vf1c1\\)"),
    ("zero_current_raw.txt", "no usable current"),
])
def test_bad_output(case, message):
    pair = size_pair(read_fit("pfet_g5v0d10v5"), 1.0, 2.0)
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.read_output(CASES / case, [pair], 2)


def test_ngspice_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(prediction, "deck_text",
                        lambda *arguments: "* deck naming a model library that is not there\n"
                                           ".lib /nonexistent/nokit.lib tt_mm\n.op\n.end\n")
    with pytest.raises(prediction.PredictionError, match="ngspice failed"):
        prediction.predict("pfet_g5v0d10v5", (1.0,), 4, prediction.SEED, tmp_path)


@pytest.mark.parametrize("ratios", [[1.0], [1.0, 1.0, 1.0], [1.0, math.nan], [1.0, 0.0]])
def test_spread_refuses(ratios):
    with pytest.raises(prediction.PredictionError):
        prediction.spread(ratios)


def test_too_few_copies(tmp_path):
    with pytest.raises(prediction.PredictionError, match="copies"):
        prediction.predict("pfet_g5v0d10v5", (1.0,), 1, prediction.SEED, tmp_path)


def test_unknown_device(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        prediction.predict("nokit", (1.0,), 4, prediction.SEED, tmp_path)


def test_command_reports_in_one_line(tmp_path, capsys):
    assert prediction.main(["--device", "nokit", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "nokit" in error
