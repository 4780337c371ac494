# ------------------------------------------------------------------
# cli.py  thimo command line
# ------------------------------------------------------------------

import argparse
import sys

from . import area, fit
from .layout.build import build


class Parser(argparse.ArgumentParser):
    """Reports a bad argument in one line, without the usage text."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def _positive(text):
    value = _number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} must be above 0")
    return value


def _not_negative(text):
    value = _number(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"{text} must be 0 or more")
    return value


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


# ------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------

def _area(arguments):
    table = area.rows(arguments.avt, arguments.abeta, arguments.n, arguments.sigma, arguments.inversion,
                      arguments.temp)
    if arguments.plot:
        area.plot(table, arguments.avt, arguments.abeta, arguments.n, arguments.sigma, arguments.temp,
                  arguments.plot)
    if arguments.format == "csv":
        print(area.format_csv(table), end="")
    else:
        print(area.format_table(table, arguments.temp))


def _layout(arguments):
    for path in build(arguments.placement, arguments.out):
        print(f"wrote {path}")


def _not_written(name):
    def run(arguments):
        raise ValueError(f"thimo {name} is not written yet")
    return run


def _whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def _fit(arguments):
    grid = fit.load_grid(arguments.grid) if arguments.grid else fit.DEFAULT_GRID
    results, written = fit.fit(arguments.device, arguments.runs, arguments.seed, arguments.corner, grid,
                               arguments.out)
    for result, path in zip(results, written):
        print(f"{result.device} {result.corner}: A_VT {result.avt:.3f} mV um (model card {result.model_avt:.3f}), "
              f"A_beta {result.abeta:.3f} % um, n {result.n:.3f}, I_SQ {result.i_sq * 1e9:.2f} nA, "
              f"gm/ID residual {result.joint_residual * 100:.2f} %")
        print(f"wrote {path}")


def main(argv=None):
    parser = Parser(prog="thimo", description="mismatch-aware sizing of nanowatt current mirrors")
    commands = parser.add_subparsers(dest="command", required=True)

    least = commands.add_parser("area", help="least gate area of a mirror pair at each inversion level")
    least.add_argument("--avt", type=_positive, required=True, help="A_VT of one device, mV um")
    least.add_argument("--abeta", type=_not_negative, required=True, help="A_beta, % um")
    least.add_argument("--n", type=_positive, required=True, help="slope factor")
    least.add_argument("--sigma", type=_positive, required=True, help="pair sigma(dI/I), %")
    least.add_argument("--if", dest="inversion", type=_positive, nargs="+", required=True, help="inversion levels")
    least.add_argument("--temp", type=_positive, default=300.0, help="temperature, K")
    least.add_argument("--format", choices=("table", "csv"), default="table")
    least.add_argument("--plot", metavar="FILE.png")
    least.set_defaults(run=_area)

    layout = commands.add_parser("layout", help="draw the placed mirror cells into GDS")
    layout.add_argument("placement", nargs="?", default="layout/placement.yaml")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    fitting = commands.add_parser("fit", help="fit A_VT, A_beta, n and I_SQ from a pair Monte Carlo")
    fitting.add_argument("--device", required=True)
    fitting.add_argument("--runs", type=_whole, default=40)
    fitting.add_argument("--seed", type=_whole, default=7)
    fitting.add_argument("--corner", nargs="+", default=["tt"])
    fitting.add_argument("--grid", metavar="FILE", help="YAML with lists w and l in um")
    fitting.add_argument("--out", default="build/fit")
    fitting.set_defaults(run=_fit)

    for name in ("size",):
        commands.add_parser(name, help="not written yet").set_defaults(run=_not_written(name))

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError) as error:
        print(f"thimo {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
