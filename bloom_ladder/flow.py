import json
import pathlib

from . import benches, xschem
from .palmo import build_circuit, load_sizing

BUILD = pathlib.Path("build")


def bench_builders(circuit):
    k = circuit.notes["k_programmed"]
    name = circuit.name
    builders = {
        "kgain": lambda: benches.kgain_deck(name, k),
        "kgain50": lambda: benches.kgain50_deck(name, k),
        "pwm": lambda: benches.pwm_deck(name, k),
        "charge": lambda: benches.charge_deck(name, k),
        "idle": lambda: benches.idle_deck(name, k),
        "startup": lambda: benches.startup_deck(name, k),
    }
    return builders


def write_bench(circuit, symbol, name, builder, folder):
    """Writes the xschem testbench of one bench, its plain ngspice deck and the schedule of its post script."""
    sources, lines, schedule = builder()
    folder.mkdir(parents=True, exist_ok=True)
    nets = {port.name: ("0" if port.name == "VSS" else port.name) for port in circuit.ports}
    schematic = folder / f"{name}.sch"
    xschem.write_testbench(schematic, symbol, nets, elements=sources, code="\n".join(lines))
    deck = xschem.netlist(schematic, folder / f"{name}.sp", subckt=False, cells=False, erc=False)
    (folder / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")
    return deck


def build_cell(name, build=BUILD, layout=True, sizing_path=None):
    sizing = load_sizing(name, sizing_path)
    circuit = build_circuit(sizing)
    cell_folder = build / name
    netlist = xschem.build_cell(circuit, cell_folder)
    symbol = cell_folder / f"{name}.sym"

    decks = {}
    for bench, builder in bench_builders(circuit).items():
        decks[bench] = write_bench(circuit, symbol, bench, builder, cell_folder / "benches")

    gds = None
    if layout:
        from .layout import build_gds
        floorplan = sizing.get("floorplan", {})
        gds = build / "gds" / f"{name}.gds"
        build_gds(circuit, floorplan, cell_folder / "layout" / f"{name}.tcl", gds)
    return {"netlist": netlist, "decks": decks, "gds": gds}
