# ------------------------------------------------------------------
# test_benches.py  bias, comparator and oscillator benches on stand-ins
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from thimo.kit import model_library

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import starve_loads  # noqa: E402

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

# oscillator stand-in defaults: clk period, delay of the first edge and
# the number of rising edges after each ramp
CLOCK  = 20e-6
DELAY  = {"fast": 25e-6, "slow": 20e-6}
EDGES  = {"fast": 20, "slow": 14}

# lower limit of the corner row, and the slowest starts of the sign-off
# run scaled to it (119 us at 29.85 kHz, 26 us at 30.94 kHz)
LOWEST = 20.8e3
LATEST = {"fast": 119e-6 * 29.85 / 20.8, "slow": 26e-6 * 30.94 / 20.8}

# figures of the oscillator benches
TRAN   = ("freq_khz", "idd_ua", "duty_pct", "startup_us", "startup_fast", "startup_slow", "ramp_low_mv",
          "pulse_us", "vth_mv", "slope_mv_per_us", "dead_us")
LINE   = ("idd_max_ua", "sensitivity_pct_per_v", "f_2v7_khz", "f_3v0_khz", "f_3v3_khz", "f_3v6_khz")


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


# Stand-ins without kit devices may leave out the model library, which
# takes about 3.5 s of every run to load.
# signoff sets MC_MM_SWITCH to 1 in a Monte Carlo sample and to 0 in a
# corner run
def deck(bench, cells, tail="", models=True, sample=False):
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    body, count = re.subn(r"(?m)^\.end\s*\Z", f"{tail}\n.end\n", body)
    assert count == 1, f"{bench} does not end in .end"
    library = [f".lib {model_library()} tt"] if models else []
    header = [title] + library + [".temp 27", ".param vdd=3.3", f".param MC_MM_SWITCH={int(sample)}"]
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


def bias(folder, mirror=None, reference=None, sample=False):
    """Both starts reach 10 nA a unit with su held at 1 V, unless told otherwise."""
    mirror = cell("charge_mirror", **{"final_fast": 10e-9, "final_slow": 10e-9, "tau": TAU, **(mirror or {})})
    reference = cell("bias_reference", **{"load": LOAD, "su_fast": 1.0, "su_slow": 1.0, **(reference or {})})
    run = simulate(folder, deck("bias.spice", [mirror, reference], sample=sample))
    assert run.returncode == 0, run.log[-2000:]
    return run


def startup_copies(folder, su):
    """Drain currents (nA) of the kit's Ms1 and Ms2 at the stand-in's bias, from an operating point of their own."""
    copies = [line for line in (BENCHES / "bias.spice").read_text().splitlines() if re.match(r"Xs[12]\s", line)]
    assert len(copies) == 2
    text = "\n".join([
        "start-up devices at the stand-in's bias",
        f".lib {model_library()} tt", ".temp 27",
        "Vd1 d1 0 2.2", f"Vg1 g1 0 {su}", f"Vd2 d2 0 {su}", "Vg2 g2 0 0.68", *copies,
        ".control", "op",
        "print @m.xs1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xs2.msky130_fd_pr__nfet_g5v0d10v5[id]",
        ".endc", ".end"])
    (folder / "copies.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "copies.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    currents = re.findall(r"\[id\]\s*=\s*(\S+)", done.stdout)
    assert len(currents) == 2, done.stdout[-2000:]
    return [float(value) * 1e9 for value in currents]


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


@pytest.mark.parametrize("fast, slow", [(1.0, 0.9), (0.9, 1.0)])
def test_startup_larger_start(tmp_path, fast, slow):
    found = bias(tmp_path, reference={"su_fast": fast, "su_slow": slow}).figures

    # the copies of Ms1 and Ms2 carry what the kit's devices carry at that bias
    expected = sum(map(abs, startup_copies(tmp_path, max(fast, slow))))
    assert expected > 1.0
    assert found["startup_na"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("mirror, reference", [("charge_mirror_no_ith", "bias_reference"),
                                               ("charge_mirror", "bias_reference_no_su")])
def test_garbled_cell(tmp_path, mirror, reference):
    run = simulate(tmp_path, deck("bias.spice", [cell(mirror), cell(reference)]))
    assert "unit_na" not in run.figures
    assert re.search(r"(?im)^\s*error\b", run.log), run.log[-2000:]


def test_sample_starts_on_slow_ramp_only(tmp_path):
    found = bias(tmp_path, {"final_fast": 5e-9, "final_slow": 10e-9}, sample=True).figures
    assert found["unit_na"] == pytest.approx(10.0, rel=1e-3)
    for name in ("settle_fast_us", "settle_slow_us", "reference_na", "startup_na"):
        assert name not in found


@pytest.mark.parametrize("final, drift, settled", [(0.9e-9, 0.0, False), (1.1e-9, 0.0, True),
                                                   (10e-9, 0.0011, False), (10e-9, 0.0009, True)])
def test_sample_settle_limits(tmp_path, final, drift, settled):
    found = bias(tmp_path, {"final_slow": final, "drift_slow": drift}, sample=True).figures
    assert ("unit_na" in found) == settled


# ------------------------------------------------------------------
# Slow ramps and supply dip
# ------------------------------------------------------------------

def supply(folder, **mirror):
    cells = [cell("charge_mirror_steady", **mirror), cell("bias_reference_held")]
    run = simulate(folder, deck("bias_supply.spice", cells, models=False))
    assert run.returncode == 0, run.log[-2000:]
    return run.figures


SUPPLY = ("unit_10ms_na", "unit_100ms_na", "unit_before_dip_na", "unit_in_dip_na", "unit_after_dip_na")


def test_supply_cases_print_the_unit_current(tmp_path):
    found = supply(tmp_path, unit=10e-9)
    for name in SUPPLY:
        assert found[name] == pytest.approx(10.0, rel=1e-4), name


@pytest.mark.parametrize("tilt", [0.2, -0.2])
def test_supply_dip_least_and_recovery(tmp_path, tilt):
    found = supply(tmp_path, unit=10e-9, follow=1, tilt=tilt)

    # the current follows the supply, 1.0 V of 3.3 V in the dip, and its
    # least value lies 20 % lower at one end of the dip
    assert found["unit_in_dip_na"] == pytest.approx(0.8 * 10.0 / 3.3, rel=0.01)
    for name in ("unit_before_dip_na", "unit_after_dip_na", "unit_10ms_na", "unit_100ms_na"):
        assert found[name] == pytest.approx(10.0, rel=1e-3), name


@pytest.mark.parametrize("unit, settled", [(0.9e-9, False), (1.1e-9, True)])
def test_supply_zero_current_floor(tmp_path, unit, settled):
    found = supply(tmp_path, unit=unit)
    assert all((name in found) == settled for name in SUPPLY)


# The slow ramps step 20 us, so a 100 us window can miss a fifth of a
# change, and the cases stand that far from the 0.1 % flatness limit.
@pytest.mark.parametrize("growth, settled", [(0.0008, True), (0.00126, False)])
def test_supply_flatness_limit(tmp_path, growth, settled):
    found = supply(tmp_path, unit=10e-9, growth=growth)
    assert all((name in found) == settled for name in SUPPLY)


def test_starve_loads_follow_netlists():
    """The bench's copies of the starve gates are the cells' own, as the script types them out."""
    text = (BENCHES / "bias.spice").read_text().splitlines()
    begin, end = text.index(starve_loads.BEGIN), text.index(starve_loads.END)
    assert text[begin:end + 1] == starve_loads.load_lines(ROOT / "build" / "netlists")
    assert end - begin - 1 > 0


def test_startup_copies_follow_netlist():
    """The bench's copies of Ms1 and Ms2 have the sizes of the cell's own devices."""
    from thimo.layout.netlist import read_subcircuit

    cell = {item.name: item for item in read_subcircuit(ROOT / "build" / "netlists" / "bias_reference.spice",
                                                        "bias_reference").instances}
    copies = {}
    for line in (BENCHES / "bias.spice").read_text().splitlines():
        match = re.match(r"(Xs[12])\s.*\sL=(\S+) W=(\S+)", line)
        if match:
            copies[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    assert copies == {copy: (float(cell[f"XMs{copy[-1]}"].params["l"]), float(cell[f"XMs{copy[-1]}"].params["w"]))
                      for copy in ("Xs1", "Xs2")}


def test_starve_loads_refuse_missing_netlist(tmp_path, capsys):
    assert starve_loads.main(["--netlists", str(tmp_path)]) == 1
    assert "comparator.spice is missing" in capsys.readouterr().err


def test_starve_loads_refuse_garbled_netlist(tmp_path, capsys):
    for name in ("comparator", "reset_latch", "toggle"):
        text = (ROOT / "build" / "netlists" / f"{name}.spice").read_text()
        if name == "toggle":
            text = text.replace("W=20", "W=2x0", 1)
        (tmp_path / f"{name}.spice").write_text(text)
    assert starve_loads.main(["--netlists", str(tmp_path)]) == 1
    assert "W=2x0 is not a number" in capsys.readouterr().err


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


# ------------------------------------------------------------------
# Comparator rows bench
# ------------------------------------------------------------------

ROWS = ("delay_low_us", "delay_middle_us", "delay_high_us", "delay_change_us", "trip_us", "release_us", "vtrip_mv")
ROW_CURRENTS = ("idd_na", "crowbar_na")


def comparator_rows(folder, shift="0", second="1", trip=0.5e-6, release=0.2e-6):
    """The second trip moved by shift us, an expression of the deck's level; the deck holds its own bias."""
    text = cell("comparator", idle=IDLE, extra=EXTRA, charge=CHARGE, rise1=crossing(0) + trip,
                fall1=falling(0) + release, rise2=crossing(1) + trip, fall2=falling(1) + release)
    text, count = re.subn(r"(?<![\w.])rise2=(\S+)", lambda m: f"rise2={{{m.group(1)} + ({shift})*1e-6}}", text)
    assert count == 1
    text, count = re.subn(r"(?<![\w.])second=\S+", f"second={{{second}}}", text)
    assert count == 1
    return simulate(folder, deck("comparator_rows.spice", [text]))


@pytest.mark.parametrize("shift, delays", [
    ("0.2*(level - 3.3)", (0.58, 0.7, 0.76)),
    ("-0.2*(level - 3.3)", (0.82, 0.7, 0.64)),
    ("-0.5*(level - 3.3)*(level - 3.3)", (0.52, 0.7, 0.655))], ids=["rising", "falling", "middle"])
def test_comparator_rows_delays(tmp_path, shift, delays):
    run = comparator_rows(tmp_path, shift)
    assert run.returncode == 0, run.log[-2000:]
    for name, delay in zip(ROWS, delays):
        assert run.figures[name] == pytest.approx(delay, abs=4e-3)
    assert run.figures["delay_change_us"] == pytest.approx(max(delays) - min(delays), abs=4e-3)


# the middle level's figures are those of comparator.spice for the same edges
def test_comparator_rows_middle_figures(tmp_path):
    found = comparator_rows(tmp_path, "0.2*(level - 3.3)").figures
    (tmp_path / "plain").mkdir()
    plain = comparator(tmp_path / "plain", 0.5e-6, 0.2e-6)
    tripped = falling(1) + 0.2e-6 - crossing(1) - 0.5e-6
    assert found["trip_us"] == pytest.approx(0.5, abs=2e-3)
    assert found["release_us"] == pytest.approx(0.2, abs=2e-3)
    assert found["vtrip_mv"] == pytest.approx(0.6 / RISE * 0.5e-6 * 1e3, abs=0.01)
    idd = (IDLE * PERIOD + EXTRA * tripped + 2 * CHARGE) / PERIOD * 1e9
    assert found["idd_na"] == pytest.approx(idd, rel=0.01)
    assert found["idd_na"] == pytest.approx(plain["idd_na"], rel=1e-3)
    assert found["crowbar_na"] == pytest.approx(plain["crowbar_na"], rel=0.02)
    assert found["crowbar_na"] - gate_current(plain) == pytest.approx(EDGE, rel=0.05)


# a level at which the comparator does not trip voids the run, whichever it is
@pytest.mark.parametrize("second", ["level > 3.0 ? 1 : 0", "abs(level - 3.3) > 0.1 ? 1 : 0", "level < 3.5 ? 1 : 0"],
                         ids=["lowest", "middle", "highest"])
def test_comparator_rows_missing_trip(tmp_path, second):
    run = comparator_rows(tmp_path, "0", second)
    assert printed(run.figures, ROWS + ROW_CURRENTS) == []
    assert re.search(r"(?im)^\s*error\b", run.log), run.log[-2000:]


# the tripped current needs 0.05 us of window from 0.1 us after the trip to the discharge
@pytest.mark.parametrize("trip, measured", [(1.33e-6, True), (1.37e-6, False)])
def test_comparator_rows_late_trip(tmp_path, trip, measured):
    run = comparator_rows(tmp_path, trip=trip, release=0.05e-6)
    assert run.figures["trip_us"] == pytest.approx(trip * 1e6, abs=2e-3)
    assert printed(run.figures, ROW_CURRENTS) == (list(ROW_CURRENTS) if measured else [])


# ------------------------------------------------------------------
# Oscillator tran bench
# ------------------------------------------------------------------

# Every deck must run its control script to the end, with the expected
# number of transients started, because a case that expects no figures
# would otherwise pass on a broken run. A start that tran.spice ends at a
# pause prints no row count, so the starts are counted.
DONE = '.control\necho "deck done"\n.endc'


def finished(run, analyses):
    assert run.returncode == 0, run.log[-2000:]
    assert run.log.count("Initial Transient Solution") == analyses, run.log[-2000:]
    assert re.search(r"(?m)^deck done$", run.log), run.log[-2000:]
    assert "aborted" not in run.log, run.log[-2000:]
    return run.figures


def tran(folder, models=False, sample=False, tail="", **values):
    text = deck("tran.spice", [cell("osc", **values)], f"{tail}\n{DONE}", models=models, sample=sample)
    starts = 1 if sample and "starts=2" not in tail else 2
    return finished(simulate(folder, text), starts)


def printed(found, names):
    return [name for name in names if name in found]


def step(deviation):
    """Extra length of one period that puts it deviation above the mean of four."""
    return CLOCK * 4 * deviation / (3 - deviation)


# Pauses put beyond the run make every start run its full length, so the
# steady and settle checks see the end of each window.
WHOLE = ".param check_from=1"

SLOWER = {"period": 25e-6, "duty": 0.3, "idd": 3.5e-6, "vth": 0.7, "slope": 60e3, "width": 0.6e-6}


LOWEST_DESIGN = {"period": 1 / LOWEST, "delay_fast": LATEST["fast"], "delay_slow": LATEST["slow"]}


# V_th of 0.3 V is that of the halved charge mirror; its ramp tops out at
# 0.34 V, below the 0.4 V where the slope was read before
@pytest.mark.parametrize("models, values", [(True, {}), (False, SLOWER), (False, {"vth": 0.3, "slope": 35e3}),
                                            (False, LOWEST_DESIGN)],
                         ids=["default", "slower", "low_threshold", "lowest_frequency"])
def test_tran_figures(tmp_path, models, values):
    found = tran(tmp_path, models, **values)
    period = values.get("period", CLOCK)
    vth = values.get("vth", 0.6)
    slope = values.get("slope", 75e3)
    fast = values.get("delay_fast", DELAY["fast"])
    slow = values.get("delay_slow", DELAY["slow"])

    assert found["freq_khz"] == pytest.approx(1e-3 / period, rel=1e-3)
    assert found["idd_ua"] == pytest.approx(values.get("idd", 2e-6) * 1e6, rel=1e-3)
    assert found["duty_pct"] == pytest.approx(values.get("duty", 0.45) * 100, rel=1e-3)
    assert found["startup_fast"] == pytest.approx(fast * 1e6, abs=0.01)
    assert found["startup_slow"] == pytest.approx(slow * 1e6, abs=0.01)
    assert found["startup_us"] == pytest.approx(max(fast, slow) * 1e6, abs=0.01)
    assert found["ramp_low_mv"] == pytest.approx(-50.0, abs=0.05)

    # pulse edges of 50 ns cross half the supply half-way
    assert found["pulse_us"] == pytest.approx((values.get("width", 0.4e-6) + 50e-9) * 1e6, abs=0.002)
    assert found["vth_mv"] == pytest.approx(vth * 1e3, rel=1e-3)
    assert found["slope_mv_per_us"] == pytest.approx(slope * 1e-3, rel=1e-3)
    assert found["dead_us"] == pytest.approx((period / 2 - vth / slope) * 1e6, abs=0.01)


@pytest.mark.parametrize("fast, slow", [
    (45e-6, 20e-6), (65e-6, 20e-6), (5e-6, 20e-6), (25e-6, 60e-6)], ids=["fast_45", "fast_65", "slow_20", "slow_60"])
def test_startup_later_start(tmp_path, fast, slow):
    found = tran(tmp_path, delay_fast=fast, delay_slow=slow)
    assert found["startup_fast"] == pytest.approx(fast * 1e6, abs=0.01)
    assert found["startup_slow"] == pytest.approx(slow * 1e6, abs=0.01)
    assert found["startup_us"] == pytest.approx(max(fast, slow) * 1e6, abs=0.01)


# A positive dip must win over a smaller negative one in either cycle
# order, and over a smaller positive one.
@pytest.mark.parametrize("one, two, low", [
    (0.15, -0.08, 150), (-0.08, 0.15, 150), (0.15, 0.08, 150), (0.08, -0.15, -150), (-0.15, 0.08, -150)])
def test_ramp_low_furthest_from_zero(tmp_path, one, two, low):
    found = tran(tmp_path, dip_one=one, dip_two=two)
    assert found["ramp_low_mv"] == pytest.approx(low, abs=0.05)


@pytest.mark.parametrize("start", ["fast", "slow"])
def test_missed_toggle(tmp_path, start):
    found = tran(tmp_path, tail=WHOLE, **{f"late_{start}": EDGES[start] - 1, f"shift_{start}": CLOCK / 2})
    assert printed(found, TRAN) == []


# The stand-in toggles from 200 us before the end of the 1 ms ramp and
# stops at its end, so every edge lies on the ramp.
def test_clk_stops_after_slow_ramp(tmp_path):
    found = tran(tmp_path, delay_slow=-200e-6, late_slow=11, shift_slow=1)
    assert printed(found, TRAN) == []


@pytest.mark.parametrize("start, delay, edges", [("fast", 325e-6, 5), ("fast", 305e-6, 6),
                                                 ("slow", 195e-6, 5), ("slow", 175e-6, 6)])
def test_edge_limit(tmp_path, start, delay, edges):
    found = tran(tmp_path, **{f"delay_{start}": delay})
    assert printed(found, TRAN) == (list(TRAN) if edges >= 6 else [])
    if edges >= 6:
        assert found[f"startup_{start}"] == pytest.approx(delay * 1e6, abs=0.01)
        assert found["freq_khz"] == pytest.approx(1e-3 / CLOCK, rel=1e-3)


# A design at the corner row's lower limit prints its figures with 8.8 us
# (fast) and 10.9 us (slow) of its sixth edge to spare, so a start 10 us
# later than the scaled slowest start loses them on the 10 us ramp.
@pytest.mark.parametrize("start, later, shown", [("fast", 8e-6, True), ("fast", 10e-6, False),
                                                 ("slow", 10e-6, True), ("slow", 12e-6, False)])
def test_lowest_frequency_start_limit(tmp_path, start, later, shown):
    values = {**LOWEST_DESIGN, f"delay_{start}": LATEST[start] + later}
    found = tran(tmp_path, **values)
    assert printed(found, TRAN) == (list(TRAN) if shown else [])


# ------------------------------------------------------------------
# Pauses of the tran bench
# ------------------------------------------------------------------

# last time point of each start, printed as figures
FAST_END = ".control\nlet fast_end_us = tran1.time[length(tran1.time) - 1]*1e6\nprint fast_end_us\n.endc"
ENDS = (".control\nlet fast_end_us = tran1.time[length(tran1.time) - 1]*1e6\n"
        "let slow_end_us = tran2.time[length(tran2.time) - 1]*1e6\nprint fast_end_us slow_end_us\n.endc")
FULL = {"fast": (10 + 420), "slow": (1000 + 290)}


# The stand-in's sixth edge comes 125 us (fast) and 115 us (slow) after
# the ramp, so the starts end at their pauses 140 and 120 us after the
# ramp, with the figures of a whole run.
def test_pause_ends_a_settled_start(tmp_path):
    (tmp_path / "paused").mkdir()
    (tmp_path / "whole").mkdir()
    paused = tran(tmp_path / "paused", tail=ENDS, delay_slow=15e-6)
    whole = tran(tmp_path / "whole", tail=f"{WHOLE}\n{ENDS}", delay_slow=15e-6)

    assert 150 < paused["fast_end_us"] < 150.2
    assert 1120 < paused["slow_end_us"] < 1120.2
    assert whole["fast_end_us"] == pytest.approx(FULL["fast"], abs=1e-6)
    assert whole["slow_end_us"] == pytest.approx(FULL["slow"], abs=1e-6)
    for name in TRAN:
        assert paused[name] == pytest.approx(whole[name], rel=1e-4, abs=1e-3), name


# A sixth edge late by 0.06 % of the mean of the last four periods keeps
# the fast start running until that period has left the last four, at the
# pause 220 us after the ramp, and 0.04 % lets it end at the first pause
# with six edges. Both lie within the settle tolerance of 0.2 %.
@pytest.mark.parametrize("deviation, end", [(0.0004, 150), (0.0006, 230)])
def test_pause_waits_for_settled_periods(tmp_path, deviation, end):
    found = tran(tmp_path, tail=ENDS, late_fast=6, shift_fast=step(deviation))
    assert end < found["fast_end_us"] < end + 0.2
    assert found["startup_fast"] == pytest.approx(DELAY["fast"] * 1e6, abs=0.01)


# A sample ends at the settle tolerance of 0.2 %, so a sixth edge late by
# 0.15 % lets it end at the first pause with six edges, which a corner run
# does not, and 0.25 % keeps it running.
@pytest.mark.parametrize("sample, deviation, end", [(True, 0.0015, 150), (True, 0.0025, 230), (False, 0.0015, 230)],
                         ids=["sample_inside", "sample_past", "corner"])
def test_sample_pause_tolerance(tmp_path, sample, deviation, end):
    found = tran(tmp_path, sample=sample, tail=FAST_END if sample else ENDS, late_fast=6, shift_fast=step(deviation))
    assert end < found["fast_end_us"] < end + 0.2


# a start with only five edges never settles, so it runs its full length
def test_unsettled_start_runs_whole(tmp_path):
    found = tran(tmp_path, tail=ENDS, delay_fast=325e-6)
    assert found["fast_end_us"] == pytest.approx(FULL["fast"], abs=1e-6)
    assert printed(found, TRAN) == []


# ------------------------------------------------------------------
# Tran bench in a Monte Carlo sample
# ------------------------------------------------------------------

SAMPLE = [name for name in TRAN if name != "startup_slow"]


def test_sample_starts_once(tmp_path):
    found = tran(tmp_path, sample=True)
    assert printed(found, TRAN) == SAMPLE
    assert found["startup_us"] == pytest.approx(DELAY["fast"] * 1e6, abs=0.01)
    assert found["startup_fast"] == pytest.approx(DELAY["fast"] * 1e6, abs=0.01)
    assert found["freq_khz"] == pytest.approx(1e-3 / CLOCK, rel=1e-3)


# a period stretched in the fast start moves the sample's frequency
def test_sample_figures_from_fast_start(tmp_path):
    late = EDGES["fast"] - 1
    found = tran(tmp_path, sample=True, tail=WHOLE, late_fast=late, shift_fast=step(0.009))
    assert found["freq_khz"] == pytest.approx(1e-3 / (CLOCK + step(0.009) / 4), rel=1e-3)


def test_sample_both_starts_on_request(tmp_path):
    found = tran(tmp_path, sample=True, tail=".param starts=2")
    assert printed(found, TRAN) == list(TRAN)
    assert found["startup_slow"] == pytest.approx(DELAY["slow"] * 1e6, abs=0.01)


# The gap of the short form: a clk that stops after the 1 ms ramp voids a
# corner run, but a sample never sees it.
@pytest.mark.parametrize("sample, shown", [(False, []), (True, SAMPLE)], ids=["corner", "sample"])
def test_slow_ramp_stop_seen_by_corner_only(tmp_path, sample, shown):
    found = tran(tmp_path, sample=sample, delay_slow=-200e-6, late_slow=11, shift_slow=1)
    assert printed(found, TRAN) == shown


# One of the last four periods is stretched until it lies just inside or
# just outside 1 % of their mean.
@pytest.mark.parametrize("start", ["fast", "slow"])
@pytest.mark.parametrize("deviation, steady", [(0.009, True), (0.011, False)])
def test_steady_limit(tmp_path, start, deviation, steady):
    late = EDGES[start] - 1
    found = tran(tmp_path, tail=WHOLE, **{f"late_{start}": late, f"shift_{start}": step(deviation)})
    if not steady:
        assert printed(found, TRAN) == []
        return

    # frequency is taken from the slow start only
    period = CLOCK + (step(deviation) / 4 if start == "slow" else 0)
    assert found["freq_khz"] == pytest.approx(1e-3 / period, rel=1e-3)
    settled = DELAY[start] + (late - 1) * CLOCK + step(deviation)
    assert found[f"startup_{start}"] == pytest.approx(settled * 1e6, abs=0.01)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed weakness: the settle walk holds each period against the mean of the "
                          "last four, so a step inside them moves start-up to the last period")
def test_settle_after_late_step(tmp_path):
    late = EDGES["slow"] - 2
    found = tran(tmp_path, tail=WHOLE, late_slow=late, shift_slow=step(0.009))
    settled = DELAY["slow"] + (late - 1) * CLOCK + step(0.009)
    assert found["startup_slow"] == pytest.approx(settled * 1e6, abs=0.01)


# mean(rising)*length(rising) lands just under the whole number for some
# sample counts, which tran.spice must round. Each case checks that its
# run still has such a count, because any change to the stand-in or the
# bench moves the samples.
SAMPLES = '.control\nlet samples = length(tran1.time)\necho "samples $&samples"\n.endc'


@pytest.mark.xfail(strict=True, reason="listed miss: at the 50 ns step and the run lengths of 420 and 290 us "
                                       "the stand-in runs hold 9,800 to 10,400 samples, where mean times length "
                                       "does not land under a whole number, so these cases no longer show the "
                                       "rounding")
@pytest.mark.parametrize("delay, edges", [(169e-6, 6), (55e-6, 12)])
def test_edge_count_rounding(tmp_path, delay, edges):
    run = simulate(tmp_path, deck("tran.spice", [cell("osc", delay_fast=delay)], f"{WHOLE}\n{SAMPLES}\n{DONE}",
                                  models=False))
    found = finished(run, 2)
    rising = int(re.search(r"(?m)^samples (\d+)", run.log).group(1)) - 1
    if edges / rising * rising >= edges:
        pytest.fail(f"{rising} samples no longer round {edges} edges down, so the case shows nothing")
    assert found.get("startup_fast") == pytest.approx(delay * 1e6, abs=0.01)


# ------------------------------------------------------------------
# Oscillator line bench
# ------------------------------------------------------------------

def line(folder, models=False, **values):
    return finished(simulate(folder, deck("line.spice", [cell("osc_supply", **values)], DONE, models=models)), 1)


def levels(frequencies, currents):
    values = {f"f{level}": khz * 1e3 for level, khz in enumerate(frequencies, 1)}
    values.update({f"i{level}": ua * 1e-6 for level, ua in enumerate(currents, 1)})
    return values


@pytest.mark.parametrize("models, frequencies, currents", [
    (True, (40, 45, 50, 55), (2.0, 2.2, 2.4, 2.6)),
    (False, (55, 50, 45, 40), (2.6, 2.4, 2.2, 2.0)),
    (False, (44, 52, 50, 41), (2.3, 2.1, 2.7, 2.2))], ids=["rising", "falling", "middle"])
def test_line_figures(tmp_path, models, frequencies, currents):
    found = line(tmp_path, models, **levels(frequencies, currents))
    sensitivity = (max(frequencies) - min(frequencies)) / frequencies[2] / 0.9 * 100

    for name, khz in zip(LINE[2:], frequencies):
        assert found[name] == pytest.approx(khz, rel=1e-3)
    assert found["sensitivity_pct_per_v"] == pytest.approx(sensitivity, rel=1e-3)
    assert found["idd_max_ua"] == pytest.approx(max(currents), rel=1e-3)


# The first level's window ends 260 us into the run and must hold three
# falling edges of pulse, the first 1.9 us after the stand-in's phase
# starts, so a design at 20.8 kHz prints up to a start at 210 us.
@pytest.mark.parametrize("hold, shown", [(10e-6 + LATEST["fast"], True), (205e-6, True), (215e-6, False)],
                         ids=["slowest_start", "start_205", "start_215"])
def test_line_lowest_frequency(tmp_path, hold, shown):
    found = line(tmp_path, hold=hold, **levels([LOWEST / 1e3] * 4, (2.0, 2.2, 2.4, 2.6)))
    assert printed(found, LINE) == (list(LINE) if shown else [])
    if shown:
        for name in LINE[2:]:
            assert found[name] == pytest.approx(LOWEST / 1e3, rel=1e-3)
        assert found["idd_max_ua"] == pytest.approx(2.6, rel=1e-3)


# The measured clk period of the last level (55 kHz) lies within 9.1 and
# 27.3 us of the run's end at 575 us, so a doubled toggle at 560 us falls
# inside it and one at 100 us, before the first window, does not.
@pytest.mark.parametrize("glitch, shown", [(560e-6, False), (100e-6, True)], ids=["measured", "before"])
def test_line_doubled_toggle(tmp_path, glitch, shown):
    found = line(tmp_path, glitch=glitch)
    assert printed(found, LINE) == (list(LINE) if shown else [])


@pytest.mark.parametrize("level", [1, 2, 3, 4])
def test_line_stopped_level(tmp_path, level):
    # 100 Hz leaves no ramp cycle in a level's window; a frequency of zero
    # parks the stand-in's phase on a corner of its pwl, where ngspice
    # stops on a timestep too small
    found = line(tmp_path, **{f"f{level}": 100})
    assert printed(found, LINE) == []


# ------------------------------------------------------------------
# Oscillator benches on a broken cell
# ------------------------------------------------------------------

@pytest.mark.parametrize("bench, names", [("tran.spice", TRAN), ("line.spice", LINE)], ids=["tran", "line"])
@pytest.mark.parametrize("cells", [["osc_no_clk"], []], ids=["garbled", "missing"])
def test_osc_broken_cell(tmp_path, bench, names, cells):
    run = simulate(tmp_path, deck(bench, [cell(name) for name in cells], models=False))
    assert printed(run.figures, names) == []
    assert re.search(r"(?im)^\s*error\b", run.log), run.log[-2000:]
