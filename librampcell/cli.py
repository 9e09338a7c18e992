# ======================================================================
# cli.py   librampcell command line
# ======================================================================

import argparse
import sys

from . import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="librampcell", description="Power-clocked cells for IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="remake GDS, LEF, Verilog and Liberty of the named cells (default: all)")
    making.add_argument("cells", nargs="*", metavar="CELL")
    making.add_argument("--kit", default="ihp-sg13g2")
    making.add_argument("--out", default="build", help="output folder under the project root")
    arguments = parser.parse_args(argv)

    if arguments.command == "build":
        try:
            made = build.build(".", arguments.cells, arguments.out, arguments.kit)
        except build.BuildError as error:
            print(f"librampcell: {error}", file=sys.stderr)
            return 1
        for name, view in made.items():
            print(f"{name:16} {view.drawing.width / 1000:5.2f} um wide  {view.area_um2:6.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
