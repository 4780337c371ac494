# ------------------------------------------------------------------
# test_prediction.py  predicted mirror sigma against Monte Carlo
# ------------------------------------------------------------------

import functools
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from thimo import prediction
from thimo.cli import command_parser, main
from thimo.pair import Pair, Side, read_fit, size_pair

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"
DEVICES = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Both devices in turn, each with its decks side by side."""
    folder = tmp_path_factory.mktemp("prediction")
    return {device: prediction.predict(device, prediction.POINTS, prediction.COPIES, prediction.SEED, folder)
            for device in DEVICES}


def point_of(simulated, device, inversion):
    _, points = simulated[device]
    return next(point for point in points if point.inversion == inversion)


# ------------------------------------------------------------------
# The prediction test
# ------------------------------------------------------------------

# Listed miss: the EKV form reads about 19 % high at i_f 100 from the form
# alone, and this draw adds about two standard errors to that.
NMOS_STRONG = pytest.mark.xfail(strict=True, reason="listed miss: nMOS at i_f 100 reads +30.3 % "
                                "(predicted 1.999 %, Monte Carlo 1.534 %) at seeds 11 to 13")


@pytest.mark.parametrize("device, inversion", [
    pytest.param(device, inversion, marks=NMOS_STRONG if (device, inversion) == ("nfet_g5v0d10v5", 100.0) else ())
    for device in DEVICES for inversion in prediction.POINTS
])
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
# Decks
# ------------------------------------------------------------------

def sized(device, points=prediction.POINTS):
    fit = read_fit(device)
    return [size_pair(fit, inversion, prediction.SIGMA) for inversion in points]


def made_up(inversion, series, parallel):
    """A pMOS pair of the given unit counts, for the split alone."""
    return Pair(Side("pfet_g5v0d10v5", 10.0, 10.0, series, parallel), inversion, 1e-7, 2.0, 2.0)


def kit_lines(text):
    return [line for line in text.splitlines() if line.startswith("X") and " sky130_fd_pr__" in line]


def check_split(device, decks, pairs, copies):
    for deck in decks:
        counted = len(kit_lines(prediction.deck_text(device, deck)))
        assert counted == deck.devices < prediction.LIMIT, f"deck {deck.index} holds {counted} kit devices"
    drawn = sorted((pair.inversion, copy) for deck in decks for pair, copy in deck.mirrors)
    assert drawn == sorted((pair.inversion, copy) for pair in pairs for copy in range(copies))


@pytest.mark.parametrize("device", DEVICES)
def test_split_committed_sizes(device):
    pairs = sized(device)
    decks = prediction.split(pairs, prediction.COPIES, prediction.SEED)
    assert len(decks) == 3
    check_split(device, decks, pairs, prediction.COPIES)


@pytest.mark.parametrize("series, parallel", [(10, 15), (5, 1), (1, 499), (499, 1)])
def test_split_many_units(series, parallel):
    # at (10, 15) one copy of the five mirrors alone is 1,500 kit devices
    pairs = [made_up(inversion, series, parallel) for inversion in prediction.POINTS]
    decks = prediction.split(pairs, 7, prediction.SEED)
    check_split("pfet_g5v0d10v5", decks, pairs, 7)


def test_split_refuses_a_mirror_of_the_limit():
    with pytest.raises(prediction.PredictionError, match="1000 kit devices"):
        prediction.split([made_up(1.0, 1, 500)], 4, prediction.SEED)


def test_decks_have_their_own_seeds():
    decks = prediction.split(sized("pfet_g5v0d10v5"), prediction.COPIES, prediction.SEED)
    seeds = [deck.seed for deck in decks]
    assert seeds == [prediction.SEED + index for index in range(len(decks))]
    assert len(set(seeds)) == len(seeds)
    for deck in decks:
        text = prediction.deck_text("pfet_g5v0d10v5", deck)
        title, _, option = text.splitlines()[:3]
        assert title.startswith("* ") and f" deck {deck.index} seed {deck.seed} " in title
        assert option == f".option seed={deck.seed}"


def small_decks():
    # a limit of 50 cuts 30 copies at i_f 1 and 100 into three decks
    pairs = sized("pfet_g5v0d10v5", (1.0, 100.0))
    decks = prediction.split(pairs, 30, prediction.SEED, limit=50)
    assert len(decks) == 3
    return decks


def test_one_worker_or_two(tmp_path):
    decks = small_decks()
    alone = prediction.simulate("pfet_g5v0d10v5", decks, tmp_path / "one", workers=1)
    shared = prediction.simulate("pfet_g5v0d10v5", decks, tmp_path / "two", workers=2)
    assert alone.keys() == shared.keys() == {1.0, 100.0}
    for inversion in alone:
        assert alone[inversion].size == 30
        assert np.array_equal(alone[inversion], shared[inversion])
    for deck in decks:
        folder = tmp_path / "two" / f"deck{deck.index:02d}"
        assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
        assert (folder / "prediction.raw").is_file()


def test_failed_deck_fails_prediction(tmp_path, monkeypatch):
    written = prediction.deck_text

    def broken(device, deck):
        text = written(device, deck)
        return re.sub(r"^\.lib \S+", ".lib /nonexistent/nokit.lib", text, flags=re.M) if deck.index == 1 else text

    monkeypatch.setattr(prediction, "deck_text", broken)
    monkeypatch.setattr(prediction, "split", functools.partial(prediction.split, limit=50))
    with pytest.raises(prediction.PredictionError, match="deck 1 \\(seed 12\\): ngspice failed"):
        prediction.predict("pfet_g5v0d10v5", (1.0, 100.0), 30, prediction.SEED, tmp_path, workers=2)


@pytest.mark.parametrize("act, message", [
    ("kill -KILL $$", "exit -9"),
    ("exit 0", "exit 0"),
])
def test_crashed_deck_fails(tmp_path, monkeypatch, act, message):
    # deck 2 dies or leaves no output, decks 0 and 1 run the real ngspice
    real = prediction.ngspice()
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\nfor last; do :; done\n"
                    f"if head -1 \"$last\" | grep -q ' deck 2 '; then {act}; fi\n"
                    f"exec {' '.join(real)} \"$@\"\n")
    fake.chmod(0o755)
    monkeypatch.setattr(prediction, "ngspice", lambda: [str(fake)])
    with pytest.raises(prediction.PredictionError, match=f"deck 2 \\(seed 13\\): ngspice failed.*{message}"):
        prediction.simulate("pfet_g5v0d10v5", small_decks(), tmp_path / "run", workers=2)


def test_no_workers(tmp_path):
    with pytest.raises(prediction.PredictionError, match="workers"):
        prediction.simulate("pfet_g5v0d10v5", small_decks(), tmp_path, workers=0)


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


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

@pytest.mark.parametrize("arguments, named", [
    (["--device", "nokit"], "nokit"),
    ([], "--device"),
    (["--device", "pfet_g5v0d10v5", "--copies", "two"], "two"),
    (["--device", "pfet_g5v0d10v5", "--copies", "0"], "0"),
    (["--device", "pfet_g5v0d10v5", "--copies", "-5"], "-5"),
    (["--device", "pfet_g5v0d10v5", "--copies", "1"], "1"),
    (["--device", "pfet_g5v0d10v5", "--copies", "100001"], "--copies: copies must be a whole number from 2 to 100000, "
                                                          "not 100001"),
    (["--device", "pfet_g5v0d10v5", "--copies", "100000000"], "not 100000000"),
    (["--device", "pfet_g5v0d10v5", "--seed", "11.5"], "11.5"),
    (["--device", "pfet_g5v0d10v5", "--workers", "0"], "0"),
])
def test_command_refuses_in_one_line(arguments, named, tmp_path, capsys):
    out = tmp_path / "prediction"
    try:
        code = main(["predict", *arguments, "--out", str(out)])
    except SystemExit as stop:
        code = stop.code
    assert code != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    error = captured.err.splitlines()
    assert len(error) == 1 and error[0].startswith("thimo predict: ") and named in error[0]
    assert not out.exists()


def test_command_defaults_and_least_copies():
    given = command_parser().parse_args(["predict", "--device", "pfet_g5v0d10v5"])
    assert (given.copies, given.seed, given.out, given.workers) == (200, 11, "build/prediction", None)
    assert command_parser().parse_args(["predict", "--device", "pfet_g5v0d10v5", "--copies", "2"]).copies == 2


def test_most_copies_accepted():
    given = command_parser().parse_args(["predict", "--device", "pfet_g5v0d10v5", "--copies", "100000"])
    assert given.copies == prediction.check_copies(100000) == prediction.MOST_COPIES


@pytest.mark.parametrize("copies", [1, 100001, 100000000, 2.0, True])
def test_copies_refused_before_the_split(copies):
    # the split would hold every copy in memory, so it checks the count first
    message = f"copies must be a whole number from 2 to 100000, not {copies}"
    with pytest.raises(prediction.PredictionError, match=message):
        prediction.split([None], copies, prediction.SEED)


def test_copies_limit_in_help(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["predict", "--help"])
    assert stop.value.code == 0
    assert "2 to 100000" in capsys.readouterr().out


ENTRIES = {"command": lambda given: main(["predict", *given]), "module": lambda given: prediction.main(given)}


@pytest.mark.parametrize("entry", sorted(ENTRIES))
def test_entry_prints_the_table(entry, monkeypatch, capsys):
    calls = []

    def predict(*arguments, **options):
        calls.append((arguments, options))
        return "fit", ["point"]

    monkeypatch.setattr(prediction, "predict", predict)
    monkeypatch.setattr(prediction, "table", lambda fit, results: f"table of {fit} and {results}")
    given = ["--device", "nfet_g5v0d10v5", "--copies", "2", "--seed", "5", "--out", "elsewhere", "--workers", "3"]
    assert ENTRIES[entry](given) == 0
    assert calls == [(("nfet_g5v0d10v5", prediction.POINTS, 2, 5, "elsewhere"), {"workers": 3})]
    assert capsys.readouterr().out == "table of fit and ['point']\n"


def test_module_entry_runs_the_command(tmp_path, capsys):
    assert prediction.main(["--device", "nokit", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("thimo predict: ") and "nokit" in error


# ------------------------------------------------------------------
# Module entry against thimo predict
# ------------------------------------------------------------------

PROBES = ["2", "1", "0", "-5", "200", "two", "11.5", ""]


def options(parser):
    """Each option with its destination, default, requirement and what its type makes of a few texts."""
    found = {}
    for action in parser._actions:
        if action.dest == "help":
            continue
        outcomes = []
        for text in PROBES:
            if action.type is None:
                outcomes.append(text)
                continue
            try:
                outcomes.append(action.type(text))
            except Exception as error:
                outcomes.append(f"{type(error).__name__}: {error}")
        found[tuple(action.option_strings)] = (action.dest, action.default, action.required, action.nargs,
                                               action.choices, outcomes)
    return found


def test_module_entry_has_the_options_of_the_command():
    command = command_parser()._subparsers._group_actions[0].choices["predict"]
    assert options(prediction.command_parser()) == options(command)
    refused = "ArgumentTypeError: copies must be a whole number from 2 to 100000, not"
    assert options(command)[("--copies",)][5][:4] == [2, f"{refused} 1", f"{refused} 0", f"{refused} -5"]


@pytest.mark.parametrize("arguments", [
    ["--device", "nokit"],
    [],
    ["--device", "pfet_g5v0d10v5", "--copies", "1"],
    ["--device", "pfet_g5v0d10v5", "--copies", "two"],
    ["--device", "pfet_g5v0d10v5", "--seed", "11.5"],
    ["--device", "pfet_g5v0d10v5", "--workers", "0"],
    ["--device", "pfet_g5v0d10v5", "--colour", "red"],
])
def test_module_entry_refuses_as_the_command(arguments, tmp_path, capsys):
    def outcome(entry):
        try:
            code = entry([*arguments, "--out", str(tmp_path / "prediction")])
        except SystemExit as stop:
            code = stop.code
        captured = capsys.readouterr()
        prefix, _, message = captured.err.partition(": ")
        return code, captured.out, prefix, message

    code, out, prefix, message = outcome(prediction.main)
    assert code != 0 and out == "" and prefix == "thimo predict" and message.count("\n") == 1

    # thimo reports an unknown option from its top parser, so only the prefix may differ
    command_code, _, _, command_message = outcome(lambda given: main(["predict", *given]))
    assert (command_code, command_message) == (code, message)
    assert not (tmp_path / "prediction").exists()


def test_module_runs_without_the_command_line(tmp_path):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-m", "thimo.prediction", "--device", "nokit", "--out",
                           str(tmp_path / "prediction")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("thimo predict: ") and "nokit" in done.stderr
    done = subprocess.run([sys.executable, "-c", "import sys, thimo.prediction; print(sorted(sys.modules))"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    assert "thimo.prediction" in done.stdout and "thimo.cli" not in done.stdout
