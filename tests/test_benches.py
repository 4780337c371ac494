# ------------------------------------------------------------------
# test_benches.py  bias and comparator benches on stand-in cells
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from thimo.kit import model_library

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS   = Path(__file__).resolve().parent / "cases" / "benches"

# start-up lines of a signoff run, so the deck is parsed the same way
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# ramp of the comparator bench
PERIOD = 16.39e-6
REST   = 0.3e-6
HOLD   = 1.5e-6
FALL   = 0.1e-6
RISE   = PERIOD - REST - HOLD - FALL

# stand-in values
TAU    = 10e-6
LOAD   = 330e6
IDLE   = 50e-9
EXTRA  = 200e-9
CHARGE = 20e-15
EDGE   = 2 * CHARGE / PERIOD * 1e9


@dataclass
class Run:
    figures: dict
    log: str
    returncode: int


# ------------------------------------------------------------------
# Decks and figures
# ------------------------------------------------------------------

def cell(name, **values):
    text = (CELLS / f"{name}.spice").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?<![\w.]){key}=\S+", f"{key}={value:.12g}", text)
        assert count == 1, f"{name}.spice has {count} defaults of {key}"
    return text


def deck(bench, cells, tail=""):
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.end\s*\Z", f"{tail}\n.end\n", body)
    assert count == 1, f"{bench} does not end in .end"
    header = [title, f".lib {model_library()} tt", ".temp 27", ".param vdd=3.3"]
    return "\n".join(header + cells + [body])


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match is None:
            continue
        name, value = match.groups()
        if value.lower() == "failed":
            continue
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise AssertionError(f"unparsed figure line: {line!r}") from None
    return found


def simulate(folder, text):
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return Run(figures(done.stdout), done.stdout + done.stderr, done.returncode)


# ------------------------------------------------------------------
# Bias bench
# ------------------------------------------------------------------

SETTLE = TAU * math.log(100) * 1e6


def bias(folder, mirror=None, reference=None):
    """Both starts reach 10 nA a unit and 100 nA a start-up device, unless told otherwise."""
    mirror = cell("charge_mirror", **{"final_fast": 10e-9, "final_slow": 10e-9, "tau": TAU, **(mirror or {})})
    reference = cell("bias_reference", **{"load": LOAD, "start_fast": 100e-9, "start_slow": 100e-9, **(reference or {})})
    run = simulate(folder, deck("bias.spice", [mirror, reference]))
    assert run.returncode == 0, run.log[-2000:]
    return run


def test_clean_settle(tmp_path):
    found = bias(tmp_path).figures

    # the last sample still 1 % out lies at most one maximum step before the hand value
    assert SETTLE - 0.5 < found["settle_fast_us"] <= SETTLE
    assert SETTLE - 2.0 < found["settle_slow_us"] <= SETTLE
    assert found["unit_na"] == pytest.approx(10.0, rel=1e-3)
    assert found["reference_na"] == pytest.approx(3.3 / LOAD * 1e9, rel=1e-3)


@pytest.mark.parametrize("final, settled", [(0.9e-9, False), (1.1e-9, True)])
def test_zero_current_floor(tmp_path, final, settled):
    found = bias(tmp_path, {"final_fast": final, "final_slow": final}).figures
    assert ("unit_na" in found) == settled
    assert ("settle_fast_us" in found) == settled
    if settled:
        assert found["unit_na"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("start", ["fast", "slow"])
@pytest.mark.parametrize("drift, settled", [(0.0009, True), (0.0011, False)])
def test_flatness_limit(tmp_path, start, drift, settled):
    found = bias(tmp_path, {f"drift_{start}": drift}).figures
    assert ("unit_na" in found) == settled
    assert (f"settle_{start}_us" in found) == settled


@pytest.mark.parametrize("higher", ["fast", "slow"])
@pytest.mark.parametrize("step, agreed", [(0.0045, True), (0.0055, False)])
def test_agreement_limit(tmp_path, higher, step, agreed):
    found = bias(tmp_path, {f"final_{higher}": 10e-9 * (1 + step)}).figures
    assert "settle_fast_us" in found and "settle_slow_us" in found
    assert ("unit_na" in found) == agreed


@pytest.mark.parametrize("fast, slow", [(150e-9, 100e-9), (100e-9, 150e-9)])
def test_startup_larger_start(tmp_path, fast, slow):
    found = bias(tmp_path, reference={"start_fast": fast, "start_slow": slow}).figures

    # Ms1 and Ms2 each carry the forced current
    assert found["startup_na"] == pytest.approx(2 * max(fast, slow) * 1e9, rel=0.01)


@pytest.mark.parametrize("mirror, reference", [("charge_mirror_no_ith", "bias_reference"),
                                               ("charge_mirror", "bias_reference_no_ms1")])
def test_garbled_cell(tmp_path, mirror, reference):
    run = simulate(tmp_path, deck("bias.spice", [cell(mirror), cell(reference)]))
    assert "unit_na" not in run.figures
    assert re.search(r"(?im)^\s*error\b", run.log), run.log[-2000:]


# ------------------------------------------------------------------
# Comparator bench
# ------------------------------------------------------------------

def crossing(cycle):
    return cycle * PERIOD + REST + RISE


def falling(cycle):
    return crossing(cycle) + HOLD + FALL * HOLD / (RISE + HOLD)


def comparator(folder, trip, release, vth=None, **values):
    edges = {"rise1": crossing(0) + trip, "fall1": falling(0) + release,
             "rise2": crossing(1) + trip, "fall2": falling(1) + release}
    cells = [cell("bias_reference_held"), cell("comparator", idle=IDLE, extra=EXTRA, charge=CHARGE, **edges, **values)]
    run = simulate(folder, deck("comparator.spice", cells, "" if vth is None else f".param vth={vth}"))
    assert run.returncode == 0, run.log[-2000:]
    return run.figures


def gate_current(found):
    return (found["q_rise_fc"] + found["q_fall_fc"]) / (PERIOD * 1e6)


# signoff passes --at vth as a .param after the bench, and ngspice keeps the last one
@pytest.mark.parametrize("vth, trip, release", [(None, 0.5e-6, 0.2e-6), (0.85, 0.8e-6, 0.05e-6)])
def test_delays_and_charge(tmp_path, vth, trip, release):
    found = comparator(tmp_path, trip, release, vth)
    slope = (vth or 0.6) / RISE
    tripped = falling(1) + release - crossing(1) - trip

    assert found["trip_us"] == pytest.approx(trip * 1e6, abs=2e-3)
    assert found["release_us"] == pytest.approx(release * 1e6, abs=2e-3)
    assert found["delay_us"] == pytest.approx((trip + release) * 1e6, abs=4e-3)
    assert found["vtrip_mv"] == pytest.approx(slope * trip * 1e3, abs=slope * 2e-9 * 1e3)

    idd = (IDLE * PERIOD + EXTRA * tripped + 2 * CHARGE) / PERIOD * 1e9
    assert found["idd_na"] == pytest.approx(idd, rel=0.01)
    assert found["crowbar_na"] - gate_current(found) == pytest.approx(EDGE, rel=0.05)


@pytest.mark.parametrize("first, second", [(0, 0), (1, 0)], ids=["never", "first_only"])
def test_no_second_trip(tmp_path, first, second):
    found = comparator(tmp_path, 0.5e-6, 0.2e-6, first=first, second=second)
    assert "trip_us" not in found
    assert "delay_us" not in found


def test_first_cycle_dip(tmp_path):
    found = comparator(tmp_path, 0.5e-6, 0.2e-6, dip=1)
    assert found["trip_us"] == pytest.approx(0.5, abs=2e-3)
    assert found["release_us"] == pytest.approx(0.2, abs=2e-3)


# the tripped current needs 0.05 us of window from 0.1 us after the trip to the discharge
@pytest.mark.parametrize("trip, measured", [(1.33e-6, True), (1.37e-6, False)])
def test_late_trip(tmp_path, trip, measured):
    found = comparator(tmp_path, trip, 0.05e-6)
    assert found["trip_us"] == pytest.approx(trip * 1e6, abs=2e-3)
    assert ("crowbar_na" in found) == measured
    assert ("idd_na" in found) == measured
    if measured:
        assert found["crowbar_na"] - gate_current(found) == pytest.approx(EDGE, rel=0.05)
