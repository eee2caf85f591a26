import argparse
import pathlib
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bloom-ladder")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="schematic, netlist, bench decks and layout of one cell")
    cell.add_argument("name")
    cell.add_argument("--build", default="build", help="output folder (default build)")
    cell.add_argument("--sizing", help="sizing file (default the cell's own in the package)")
    cell.add_argument("--no-layout", action="store_true", help="leave out the Magic layout")
    args = parser.parse_args(argv)

    from .flow import build_cell
    try:
        built = build_cell(args.name, pathlib.Path(args.build), layout=not args.no_layout, sizing_path=args.sizing)
    except FileNotFoundError as error:
        print(f"bloom-ladder: {error}", file=sys.stderr)
        return 1
    print(f"netlist {built['netlist']}")
    for bench, deck in built["decks"].items():
        print(f"bench {bench} {deck}")
    if built["gds"]:
        print(f"layout {built['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
