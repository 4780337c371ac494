# ------------------------------------------------------------------
# test_fit_reload.py  run limits of the fit reload timing script
# ------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from thimo import fit

ROOT   = Path(__file__).parents[1]
SCRIPT = ROOT / "timing" / "fit_reload.py"


def script():
    spec = importlib.util.spec_from_file_location("fit_reload", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------
# --runs
# ------------------------------------------------------------------


@pytest.mark.parametrize("runs", [fit.FEWEST_RUNS, 40, fit.MOST_RUNS])
def test_runs_within_limits_accepted(runs):
    assert script().command_parser().parse_args(["--runs", str(runs)]).runs == runs


@pytest.mark.parametrize("text, message", [
    ("201",       "runs must be a whole number from 2 to 200, not 201"),
    ("1",         "runs must be a whole number from 2 to 200, not 1"),
    ("100000000", "runs must be a whole number from 2 to 200, not 100000000"),
    ("ten",       "'ten' is not a whole number"),
])
def test_runs_past_limits_refused(text, message, tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", text], cwd=tmp_path, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.splitlines() == [f"fit_reload: argument --runs: {message}"]


def test_runs_limit_in_help(capsys):
    with pytest.raises(SystemExit) as stop:
        script().main(["--help"])
    assert stop.value.code == 0
    assert "2 to 200" in capsys.readouterr().out
