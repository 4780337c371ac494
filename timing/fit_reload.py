#!/usr/bin/env python3
# ------------------------------------------------------------------
# fit_reload.py  one deck a corner against a reload a sample
# ------------------------------------------------------------------

import os
import platform
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thimo import fit, kit  # noqa: E402
from thimo.arguments import Parser, checked  # noqa: E402

OUT = ROOT / "build" / "timing" / "fit_reload"


# ------------------------------------------------------------------
# The two ways
# ------------------------------------------------------------------

def timed_run(folder, deck, sizes, runs):
    start = time.perf_counter()
    raw = fit.run_deck(folder, deck)
    elapsed = time.perf_counter() - start
    fit.read_currents(raw, sizes, runs)
    return elapsed


def one_deck(device, corner, sizes, runs, seed, folder):
    deck = fit.deck_text(device, corner, sizes, runs, seed)
    return timed_run(folder, deck, sizes, runs)


def reload_each_run(device, corner, sizes, runs, seed, folder):
    total = 0.0
    for run in range(runs):
        deck = fit.deck_text(device, corner, sizes, 1, seed + run)
        total += timed_run(folder / f"run{run:03d}", deck, sizes, 1)
    return total


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def table(device, corner, runs, sizes, single, reload):
    header = ("device", "corner", "runs", "sizes", "one deck (s)", "reload (s)", "ratio")
    values = (device, corner, str(runs), str(sizes), f"{single:.2f}", f"{reload:.2f}", f"{reload / single:.2f}")
    widths = [max(len(a), len(b)) for a, b in zip(header, values)]
    lines = []
    for row in (header, values):
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:], widths[2:])]
        lines.append("  ".join(cells))
    return lines


def machine():
    name = platform.processor() or platform.machine() or "unknown processor"
    return f"machine: {os.cpu_count()} CPUs, {name}"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def command_parser():
    parser = Parser(prog="fit_reload", description="one Monte Carlo deck a corner against a kit reload a run")
    parser.add_argument("--device", default="pfet_g5v0d10v5")
    parser.add_argument("--runs", type=checked(fit.check_runs), default=10,
                        help=f"Monte Carlo runs, {fit.FEWEST_RUNS} to {fit.MOST_RUNS} (default 10)")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--grid", metavar="FILE", help="YAML with lists w and l in um")
    return parser


def main(argv=None):
    arguments = command_parser().parse_args(argv)

    try:
        kit.check_device(arguments.device)
        kit.check_corner(arguments.corner)
        grid = fit.load_grid(arguments.grid) if arguments.grid else fit.DEFAULT_GRID
        sizes = fit.grid_sizes(arguments.device, grid)

        # Load spicelib before the first timed run, because run_deck imports
        # it on its first call and that would be charged to the single deck.
        from spicelib import RawRead  # noqa: F401
        from spicelib.simulators.ngspice_simulator import NGspiceSimulator  # noqa: F401

        folder = OUT / f"{arguments.device}_{arguments.corner}"
        if folder.exists():
            shutil.rmtree(folder)
        common = (arguments.device, arguments.corner, sizes, arguments.runs, arguments.seed)
        single = one_deck(*common, folder / "one_deck")
        reload = reload_each_run(*common, folder / "reload")
    except (ValueError, OSError) as error:
        print(f"fit_reload: {error}", file=sys.stderr)
        return 1

    for line in table(arguments.device, arguments.corner, arguments.runs, len(sizes), single, reload):
        print(line)
    print(machine())
    return 0


if __name__ == "__main__":
    sys.exit(main())
