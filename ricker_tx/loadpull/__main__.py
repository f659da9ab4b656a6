"""Command line of the load pull."""

import argparse
import sys

from ricker_tx.loadpull.combine import combine
from ricker_tx.loadpull.sweep import run_corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ricker_tx.loadpull",
                                     description="Output stage load pull, each load at its own P1dB.")
    parser.add_argument("step", nargs="?", choices=["grid", "confirm", "combine"],
                        default="grid",
                        help="grid: every load at SIGNOFF_CORNER (default); confirm: the "
                             "interpolated choice of each feed at SIGNOFF_CORNER; combine: "
                             "the plot and the choice from the tables")
    parser.add_argument("--feed", action="append", help="only this feed (repeatable)")
    parser.add_argument("--points", type=lambda text: [int(item) for item in text.split(",")],
                        help="only these grid indices, with commas between them")
    args = parser.parse_args(argv)
    if args.step == "combine":
        return combine(args)
    return run_corner(args)


if __name__ == "__main__":
    sys.exit(main())
