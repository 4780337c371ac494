# ------------------------------------------------------------------
# cli.py  thimo command line
# ------------------------------------------------------------------

import argparse
import sys

from .layout.build import build


def _layout(arguments):
    for path in build(arguments.placement, arguments.out):
        print(f"wrote {path}")


def _not_written(name):
    def run(arguments):
        raise ValueError(f"thimo {name} is not written yet")
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thimo", description="mismatch-aware sizing of nanowatt current mirrors")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw the placed mirror cells into GDS")
    layout.add_argument("placement", nargs="?", default="layout/placement.yaml")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    for name in ("area", "fit", "size"):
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
