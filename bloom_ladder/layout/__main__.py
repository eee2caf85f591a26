import argparse
import pathlib
import sys

from ..palmo import build_circuit, load_sizing
from . import LayoutError, MagicError, build_gds
from .floorplan import Floorplan, FloorplanError, floorplan_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bloom_ladder.layout",
                                     description="Draws a cell in Magic from its sizing file and floorplan.")
    parser.add_argument("--cell", default="palmo_cell")
    parser.add_argument("--build", default="build", help="folder for the script, the GDS and the netlist")
    args = parser.parse_args(argv)

    build = pathlib.Path(args.build)
    circuit = build_circuit(load_sizing(args.cell))
    netlist = build / "netlist" / f"{args.cell}_layout.spice"
    tcl = build / "layout" / f"{args.cell}.tcl"
    gds = build / "gds" / f"{args.cell}.gds"
    netlist.unlink(missing_ok=True)
    try:
        floorplan = Floorplan.load(floorplan_path(args.cell))
        layout = build_gds(circuit, floorplan, tcl, gds)
    except (FloorplanError, LayoutError, MagicError) as error:
        print(f"layout of {args.cell} failed: {error}")
        return 1

    # The netlist is written after the GDS so that a failed run leaves no pair that looks matched.
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(circuit.spice())
    counts = ", ".join(f"{net} {count}" for net, count in sorted(layout.mim_counts.items()))
    print(f"wrote {gds} ({len(layout.units)} device cells, {layout.channel_tracks} channel tracks; MIM units {counts})")
    print(f"wrote {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
