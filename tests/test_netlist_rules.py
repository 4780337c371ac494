# ------------------------------------------------------------------
# test_netlist_rules.py  multiplier checks and the built netlist
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from thimo.netlist_rules import check_multipliers

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OWN   = {"charge_mirror", "bias_reference", "threshold_resistor", "timing_cap", "comparator",
         "reset_latch", "toggle", "osc", "stack"}

DRAWN = {
    "bias_reference":     "vdd vss bp bn",
    "threshold_resistor": "top vss",
    "timing_cap":         "ramp vss",
    "comparator":         "vdd vss inp inn bp bn out",
    "reset_latch":        "vdd vss set ramp pulse bp bn",
    "toggle":             "vdd vss pulse clk bp bn",
    "osc":                "vdd vss clk",
}


def kit_line(parameters):
    return f"XM1 d bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=2.2 nf=1 {parameters}\n"


# ------------------------------------------------------------------
# Rule cases
# ------------------------------------------------------------------


def test_good_netlist_passes():
    check_multipliers((CASES / "multipliers_good.spice").read_text(), OWN)


def test_equal_multipliers_pass():
    check_multipliers(kit_line("m=2 mult=2"), OWN)


@pytest.mark.parametrize("parameters", ["m=2 mult=1", "mult=1 m=2", "m=1 mult=2", "mult=2 m=1"])
def test_unequal_multipliers_fail(parameters):
    with pytest.raises(ValueError, match="XM1"):
        check_multipliers(kit_line(parameters), OWN)


@pytest.mark.parametrize("parameters", ["m=2", "mult=2", "m=1.5"])
def test_lone_multiplier_fails(parameters):
    with pytest.raises(ValueError, match="XM1"):
        check_multipliers(kit_line(parameters), OWN)


@pytest.mark.parametrize("parameters", ["m=1", "mult=1"])
def test_lone_unit_multiplier_passes(parameters):
    check_multipliers(kit_line(parameters), OWN)


@pytest.mark.parametrize("parameters", ["m=2", "mult=2", "M=1"])
def test_own_cell_multiplier_fails(parameters):
    with pytest.raises(ValueError, match="Xmirror"):
        check_multipliers(f"Xmirror vdd bp ith ich charge_mirror {parameters}\n", OWN)


def test_continuation_line_is_read():
    check_multipliers(kit_line("mult=2") + "+ m=2\n", OWN)
    with pytest.raises(ValueError, match="XM1"):
        check_multipliers(kit_line("mult=2") + "+ m=1\n", OWN)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "* comment only\n.end\n",
        "Vdd vdd 0 3.3\n",
        kit_line("m=abc mult=1"),
        kit_line("m='1 mult=1"),
    ],
)
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        check_multipliers(text, OWN)


# ------------------------------------------------------------------
# Built netlist
# ------------------------------------------------------------------


def netlist_of(tmp_path, schematic, name):
    # A missing xschem must fail the run, because the netlist is then never checked.
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    subprocess.run(
        ["xschem", "--rcfile", "xschem/xschemrc", "--tcl", "set undo_type memory",
         "-n", "-s", "-q", "-x", "-o", str(tmp_path), "-N", f"{name}.spice", str(schematic)],
        cwd=ROOT, env=environment, check=True, timeout=120,
        stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )
    return (tmp_path / f"{name}.spice").read_text()


def test_built_netlist(tmp_path):
    schematic = tmp_path / "charge_mirror.sch"
    subprocess.run(
        [sys.executable, "xschem/make_charge_mirror.py", "--output", str(schematic)],
        cwd=ROOT, check=True, timeout=60,
    )
    netlist = netlist_of(tmp_path, schematic, "charge_mirror")
    check_multipliers(netlist, OWN)

    cell = yaml.safe_load((ROOT / "layout" / "placement.yaml").read_text())["charge_mirror"]
    stacks = sum(cell["outputs"].values()) + 2 * len(cell["rows"])
    devices = [line for line in netlist.splitlines() if "sky130_fd_pr__pfet_g5v0d10v5" in line]
    assert ".subckt charge_mirror vdd bp ith ich" in netlist.splitlines()
    assert len(devices) == stacks * cell["unit"]["series"]


# ------------------------------------------------------------------
# Drawn schematics
# ------------------------------------------------------------------


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_drawn_netlist(tmp_path, cell):
    netlist = netlist_of(tmp_path, ROOT / "xschem" / f"{cell}.sch", cell)
    check_multipliers(netlist, OWN)
    assert f".subckt {cell} {DRAWN[cell]}" in netlist.splitlines()

    # Every device of a drawn cell is a kit device or one of the project's
    # cells, so no ideal element is left.
    devices = [line for line in netlist.splitlines() if line and line[0] in "XxRrCcMmVvIiEeGgFfHhBb"]
    assert devices
    stray = [line for line in devices if "sky130_fd_pr__" not in line and line.split()[-1] not in OWN]
    assert not stray, stray


# ------------------------------------------------------------------
# Netlist runs open no port
# ------------------------------------------------------------------

# The kit's xschemrc asks for a bespice listener on a fixed TCP port,
# which parallel netlist runs then share. Every bind of a netlist run is
# read with strace.
def inet_binds(tmp_path, rcfile):
    if shutil.which("strace") is None:
        pytest.fail("strace is not on PATH")

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    trace = tmp_path / "trace.txt"

    subprocess.run(
        ["strace", "-f", "-e", "trace=bind", "-o", str(trace),
         "xschem", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
         "-n", "-s", "-q", "-x", "-o", str(tmp_path), "-N", "comparator.spice", "xschem/comparator.sch"],
        cwd=ROOT, env=environment, check=True, timeout=120,
        stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )
    assert (tmp_path / "comparator.spice").is_file()
    return [line for line in trace.read_text().splitlines() if "bind(" in line and "AF_INET" in line]


def test_netlist_run_opens_no_port(tmp_path):
    assert inet_binds(tmp_path, ROOT / "xschem" / "xschemrc") == []


# the same trace finds the listener when the project's rc is left out
def test_kit_rc_alone_opens_a_port(tmp_path):
    rc = tmp_path / "kitrc"
    rc.write_text("set ::env(PDK) sky130A\nsource $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc\n"
                  f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\nset top_is_subckt 1\n")
    assert inet_binds(tmp_path, rc)
