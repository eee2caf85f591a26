import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bloom-ladder")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="schematic, Magic Tcl and layout of one cell")
    cell.add_argument("name")
    args = parser.parse_args(argv)
    parser.error(f"{args.command} is not built yet")


if __name__ == "__main__":
    sys.exit(main())
