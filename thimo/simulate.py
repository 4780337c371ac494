# ------------------------------------------------------------------
# simulate.py  ngspice runs behind thimo size
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


class SimulationError(RuntimeError):
    pass


def workers():
    return max(1, min(8, len(os.sched_getaffinity(0))))


# ------------------------------------------------------------------
# One deck
# ------------------------------------------------------------------

# Printed values of every deck already run in this process, by deck text.
# An operating point gives the same figures each time, so a pass that
# repeats a deck reuses them. A deck that includes a netlist by path must
# not be reused, because the file behind the path can change.
_DONE = {}


def run(folder, deck, names, stem="run", reuse=True):
    """Run a deck in batch mode and read the printed value of each name, all of which must be there."""
    key = (deck, tuple(names))
    if not reuse:
        return _run(folder, deck, names, stem)
    if ".include" in deck:
        raise SimulationError("a deck that includes a file cannot be reused")
    if key in _DONE:
        return dict(_DONE[key])
    values = _run(folder, deck, names, stem)
    _DONE[key] = dict(values)
    return values


def _run(folder, deck, names, stem):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{stem}.spice"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / f"{stem}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "rror" in line][:1]
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}): "
                              f"{errors[0].strip() if errors else 'no error line'}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"^\s*([\w().\[\]@#:-]+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"{path}: ngspice printed no {missing[0]}")
    return {name: values[name.lower()] for name in names}


def run_all(jobs):
    """Run (folder, deck, names) jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def header(corner, temperature):
    kit.check_corner(corner)
    return [f".lib {kit.model_library()} {corner}", f".temp {temperature:g}", ""]


def mos(name, drain, gate, source, body, device, width, length):
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"W={width:g} L={length:g} nf=1 mult=1 m=1")


# ------------------------------------------------------------------
# Netlists of sized schematics
# ------------------------------------------------------------------

def netlist(schematics, top, folder):
    """Netlist of the top cell from a folder of schematics, with xschem."""
    if shutil.which("xschem") is None:
        raise SimulationError("xschem is not on the PATH")
    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    environment.setdefault("PDK_ROOT", str(kit.pdk_root()))
    environment["PDK"] = "sky130A"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(Path(schematics) / "xschemrc"), "--tcl",
               "set undo_type memory", "-o", str(folder.resolve()), "-N", f"{top}.spice",
               str(Path(schematics) / f"{top}.sch")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    path = folder / f"{top}.spice"
    if result.returncode != 0 or not path.is_file() or not path.stat().st_size:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise SimulationError(f"xschem could not netlist {top}: {last}")
    return path


# ------------------------------------------------------------------
# Ramp node of the whole oscillator
# ------------------------------------------------------------------

RAMP_NAMES = ["period", "early", "vth", "slope", "charge_current", "supply_current", "edges"]


def ramp_deck(netlist_path, supply, load, stop, step, skip):
    """The oscillator at TT from a 10 us supply ramp, with a meter on the charge current."""
    return "\n".join([
        "* thimo size ramp node of the oscillator",
        *header("tt", 27),
        f".include {Path(netlist_path).resolve()}",
        f"Vdd  vdd 0 PWL(0 0 10u {supply:g})",
        "xref vdd 0 bp bn bias_reference",
        "xmir vdd bp top ich charge_mirror",
        "Vic  ich ramp 0",
        "xrt  top 0 threshold_resistor",
        "xcap ramp 0 timing_cap",
        "xcmp vdd 0 ramp top bp bn set comparator",
        "xlat vdd 0 set ramp pulse bp bn reset_latch",
        "xtog vdd 0 pulse clk bp bn toggle",
        f"Cload clk 0 {load:g}",
        "",
        "* gear and the Newton tolerance of the tran testbench",
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"let half = {supply / 2:g}",
        "let points = length(time)",
        "let high = v(pulse) gt half",
        "let rising = (high[1, points - 1] gt high[0, points - 2]) * (time[1, points - 1] gt 10u)",
        "let edges = floor(mean(rising)*length(rising) + 0.5)",
        f"let first = edges - {2 * skip}",
        f"let middle = edges - {skip}",
        "meas tran t_first when v(pulse)=$&half rise=$&first from=10u",
        "meas tran t_middle when v(pulse)=$&half rise=$&middle from=10u",
        "meas tran t_last when v(pulse)=$&half rise=$&edges from=10u",
        f"let early = (t_middle - t_first)/{skip}",
        f"let period = (t_last - t_middle)/{skip}",
        "meas tran vth avg v(top) from=$&t_middle to=$&t_last",
        "let before = t_last - period",
        "meas tran low when v(ramp)=0.1 rise=1 from=$&before",
        "meas tran up when v(ramp)=0.4 rise=1 from=$&low",
        "let slope = 0.3/(up - low)",
        "meas tran charge_current avg i(vic) from=$&low to=$&up",
        "meas tran supply_draw avg i(vdd) from=$&t_middle to=$&t_last",
        "let supply_current = -supply_draw",
        "print period early vth slope charge_current supply_current edges",
        ".endc",
        ".end",
        "",
    ])
