# ------------------------------------------------------------------
# cli.py  thimo command line
# ------------------------------------------------------------------

import argparse
import math
import sys

from . import area, fit, mismatch, prediction
from .arguments import Parser, checked, predict_options, whole
from .layout.build import WriteError, build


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


def _within(low, high, unit=""):
    def convert(text):
        value = _number(text)
        if not low <= value <= high:
            raise argparse.ArgumentTypeError(f"{text} is outside {low:g} to {high:g}{unit}")
        return value
    return convert


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


# ------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------

# Each option is set back to its handout value in turn, and the first one
# whose change alone brings the area into range is named.
ORDINARY = {
    "--avt":   mismatch.HANDOUT["avt"],
    "--abeta": mismatch.HANDOUT["abeta"],
    "--n":     mismatch.HANDOUT["n"],
    "--sigma": mismatch.HANDOUT["sigma"],
    "--if":    1.0,
    "--temp":  300.0,
}


def _in_range(values):
    try:
        for form in mismatch.FORMS:
            mismatch.least_area(values["--sigma"], values["--avt"], values["--abeta"], values["--n"],
                                values["--if"], values["--temp"], form)
    except mismatch.RangeError:
        return False
    return True


def _out_of_range(arguments, inversion):
    given = {"--avt": arguments.avt, "--abeta": arguments.abeta, "--n": arguments.n, "--sigma": arguments.sigma,
             "--if": inversion, "--temp": arguments.temp}
    named = [option for option in given if _in_range({**given, option: ORDINARY[option]})][:1] or list(given)
    listed = ", ".join(f"{option} {given[option]:g}" for option in named)
    verb = "gives" if len(named) == 1 else "give"
    return f"{listed} {verb} a least area at i_f {inversion:g} that is not a finite number above 0"


def _area(arguments):
    try:
        table = area.rows(arguments.avt, arguments.abeta, arguments.n, arguments.sigma, arguments.inversion,
                          arguments.temp)
    except mismatch.RangeError as error:
        raise ValueError(_out_of_range(arguments, error.inversion)) from None
    if arguments.plot:
        try:
            area.plot(table, arguments.avt, arguments.abeta, arguments.n, arguments.sigma, arguments.temp,
                      arguments.plot)
        except mismatch.RangeError as error:
            raise ValueError(f"{_out_of_range(arguments, error.inversion)}, so the plot is not drawn") from None
    if arguments.format == "csv":
        print(area.format_csv(table), end="")
    else:
        print(area.format_table(table, arguments.temp))


def _layout(arguments):
    try:
        written = build(arguments.placement, arguments.out, arguments.netlists, arguments.cells)
    except WriteError as error:
        raise ValueError(f"{error} (--out {arguments.out})") from None
    for path in written:
        print(f"wrote {path}")


def _size(arguments):
    from . import simulate, sizing

    try:
        sizing.size(arguments.design, arguments.root, ramp_file=arguments.ramp)
    except simulate.SimulationError as error:
        raise ValueError(str(error)) from None


def _fit(arguments):
    grid = fit.load_grid(arguments.grid) if arguments.grid else fit.DEFAULT_GRID
    results, written = fit.fit(arguments.device, arguments.runs, arguments.seed, arguments.corner, grid,
                               arguments.out)
    for result, path in zip(results, written):
        print(f"{result.device} {result.corner}: A_VT {result.avt:.3f} mV um (model card {result.model_avt:.3f}), "
              f"A_beta {result.abeta:.3f} % um, n {result.n:.3f}, I_SQ {result.i_sq * 1e9:.2f} nA, "
              f"gm/ID residual {result.joint_residual * 100:.2f} %")
        print(f"wrote {path}")


def _predict(arguments):
    fitted, results = prediction.predict(arguments.device, prediction.POINTS, arguments.copies, arguments.seed,
                                         arguments.out, workers=arguments.workers)
    print(prediction.table(fitted, results))


# ------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------

def command_parser():
    parser = Parser(prog="thimo", description="mismatch-aware sizing of nanowatt current mirrors")
    commands = parser.add_subparsers(dest="command", required=True)

    least = commands.add_parser("area", help="least gate area of a mirror pair at each inversion level")
    least.add_argument("--avt", type=_positive, required=True, help="A_VT of one device, mV um")
    least.add_argument("--abeta", type=_not_negative, required=True, help="A_beta, %% um")
    least.add_argument("--n", type=_positive, required=True, help="slope factor")
    least.add_argument("--sigma", type=_positive, required=True, help="pair sigma(dI/I), %%")
    lowest, highest = area.INVERSIONS
    least.add_argument("--if", dest="inversion", type=_within(lowest, highest), nargs="+", required=True,
                       help=f"inversion levels, {lowest:g} to {highest:g}")
    coldest, hottest = area.TEMPERATURES
    least.add_argument("--temp", type=_within(coldest, hottest, " K"), default=300.0,
                       help=f"temperature, {coldest:g} to {hottest:g} K (default 300)")
    least.add_argument("--format", choices=("table", "csv"), default="table")
    least.add_argument("--plot", metavar="FILE.png")
    least.set_defaults(run=_area)

    layout = commands.add_parser("layout", help="draw the mirror, the passive cells and the row-placed cells into GDS")
    layout.add_argument("placement", nargs="?", default="layout/placement.yaml")
    layout.add_argument("--out", default="build/gds")
    layout.add_argument("--netlists", default="build/netlists", help="folder of the cells' netlists from xschem")
    layout.add_argument("--cells", default="layout/cells.yaml", help="row placement of the cells drawn from netlists")
    layout.set_defaults(run=_layout)

    fitting = commands.add_parser("fit", help="fit A_VT, A_beta, n and I_SQ from a pair Monte Carlo")
    fitting.add_argument("--device", required=True)
    fitting.add_argument("--runs", type=checked(fit.check_runs), default=40,
                         help=f"Monte Carlo runs, {fit.FEWEST_RUNS} to {fit.MOST_RUNS} (default 40)")
    fitting.add_argument("--seed", type=whole, default=7)
    fitting.add_argument("--corner", nargs="+", default=["tt"])
    fitting.add_argument("--grid", metavar="FILE", help="YAML with lists w and l in um")
    fitting.add_argument("--out", default="build/fit")
    fitting.set_defaults(run=_fit)

    predicting = commands.add_parser("predict", help="predicted against Monte Carlo sigma of 2 %% mirrors")
    predict_options(predicting, prediction.COPIES, prediction.SEED, prediction.check_copies,
                    prediction.FEWEST_COPIES, prediction.MOST_COPIES)
    predicting.set_defaults(run=_predict)

    sizing = commands.add_parser("size", help="size the oscillator and write its schematics and placement")
    sizing.add_argument("design", nargs="?", default="designs/osc.yaml")
    sizing.add_argument("--root", default=".", help="tree whose xschem/, layout/ and fits/ are read and written")
    sizing.add_argument("--ramp", metavar="FILE", help="recorded ramp figures in place of the ramp runs")
    sizing.set_defaults(run=_size)

    return parser


def main(argv=None):
    arguments = command_parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (ValueError, OSError) as error:
        print(f"thimo {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
