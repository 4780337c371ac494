# ------------------------------------------------------------------
# arguments.py  argument types and the predict options
# ------------------------------------------------------------------

import argparse
import sys


class Parser(argparse.ArgumentParser):
    """Reports a bad argument in one line, without the usage text."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def whole_from(lowest):
    def convert(text):
        value = whole(text)
        if value < lowest:
            raise argparse.ArgumentTypeError(f"{text} must be {lowest} or more")
        return value
    return convert


# ------------------------------------------------------------------
# Predict options
# ------------------------------------------------------------------

def checked(check):
    """A whole number passed through check, whose ValueError becomes a one-line refusal."""
    def convert(text):
        try:
            return check(whole(text))
        except ValueError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return convert


# The defaults and the copy check are passed in because this module must
# not import prediction.py, which imports this module for its own command
# line.
def predict_options(parser, copies, seed, check_copies, fewest, most):
    parser.add_argument("--device", required=True)
    parser.add_argument("--copies", type=checked(check_copies), default=copies,
                        help=f"Monte Carlo copies of each mirror, {fewest} to {most} (default {copies})")
    parser.add_argument("--seed", type=whole, default=seed)
    parser.add_argument("--out", default="build/prediction")
    parser.add_argument("--workers", type=whole_from(1), help="decks run side by side (default one a CPU)")
    return parser
