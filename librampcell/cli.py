# ======================================================================
# cli.py   librampcell command line
# ======================================================================

import argparse
import sys

from . import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="librampcell", description="Power-clocked cells for IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="remake the GDS and LEF of the named cells (default: all)")
    making.add_argument("cells", nargs="*", metavar="CELL")
    making.add_argument("--kit", default="ihp-sg13g2")
    making.add_argument("--out", default="build", help="output folder under the project root")
    making.add_argument("--cells", dest="folder", default="cells", help="folder of the schematics and descriptions")
    modelling = commands.add_parser("models", help="write the Verilog and Liberty of every cell from its "
                                    "characterisation and its built LEF")
    modelling.add_argument("--kit", default="ihp-sg13g2")
    modelling.add_argument("--out", default="build", help="output folder under the project root")
    timing = commands.add_parser("characterise", help="tables of the named cells (default: all with an output) "
                                 "from their extracted netlists, at every corner")
    timing.add_argument("cells", nargs="*", metavar="CELL")
    timing.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time")
    timing.add_argument("--corner", action="append", help="only this corner (tt or ss); may be repeated")
    timing.add_argument("--kit", default="ihp-sg13g2")
    timing.add_argument("--out", default="build", help="output folder under the project root")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "models":
            build.models(".", arguments.out, arguments.kit)
        elif arguments.command == "characterise":
            for name, corner, data in build.characterise(".", arguments.cells, arguments.out, arguments.kit,
                                                         arguments.jobs, arguments.corner):
                print(f"{name:16} {corner:3} {data['runs']:4} runs  {data['seconds']:7.1f} s", flush=True)
        else:
            made = build.build(".", arguments.cells, arguments.out, arguments.kit, arguments.folder)
            for name, view in made.items():
                print(f"{name:16} {view.drawing.width / 1000:5.2f} um wide  {view.area_um2:6.2f} um2")
    except build.BuildError as error:
        print(f"librampcell: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
