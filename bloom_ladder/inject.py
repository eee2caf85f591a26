import argparse
import json
import re
import sys
from pathlib import Path

from . import benches, measure
from .crossings import CrossingError, printed_figures
from .palmo import build_circuit, load_sizing

INJECTED = 3.6e-3  # volts at the CMP_ZERO reference input, four times the comparator's offset budget
LEVELS = (benches.FULL_SCALE, 1e-3, -1e-3)
ZERO_INPUTS = ("ZERON2", "ZEROP2")  # the CMP_ZERO input devices whose gates take VREF
RUNS = {"inject_plus": INJECTED, "inject_minus": -INJECTED}
SHOWN = re.compile(r"edge_|fs_us|zero_offset")


class InjectError(RuntimeError):
    pass


# CELL AND DECKS

def injected_netlist(text, cell, variant):
    """The cell's netlist as the subcircuit variant, with {inject} volts between VREF and the CMP_ZERO reference gates.

    The variant is for the injection run alone and never stands for the cell.
    """
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise InjectError(f"expected one .subckt {cell}, found {len(heads)}")
    head = heads[0]
    end = next((index for index in range(head, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise InjectError(f".subckt {cell} has no .ends")
    lines[head] = lines[head].replace(cell, variant, 1)
    lines[end] = lines[end].replace(cell, variant, 1)

    moved = 0
    for index in range(head, end):
        fields = lines[index].split()
        if fields and fields[0] in {f"XM{name}" for name in ZERO_INPUTS}:
            if fields[2] != "VREF":
                raise InjectError(f"{fields[0]}: gate is {fields[2]}, not VREF")
            fields[2] = "VREF_ZERO"
            lines[index] = " ".join(fields)
            moved += 1
    if moved != len(ZERO_INPUTS):
        raise InjectError(f"found {moved} of the {len(ZERO_INPUTS)} CMP_ZERO input devices")
    lines.insert(end, "VINJECT VREF_ZERO VREF {inject}")
    return "\n".join(lines) + "\n"


def write_decks(build, cell):
    """The injected cell beside the cell's schematic netlist, and a pwm deck near VREF for each sign."""
    folder = build / cell
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file():
        raise InjectError(f"no {netlist}: build the cell first")
    variant = f"{cell}_inject"
    (folder / f"{variant}.spice").write_text(injected_netlist(netlist.read_text(), cell, variant))

    circuit = build_circuit(load_sizing(cell))
    sources, lines, schedule = benches.pwm_deck(variant, circuit.notes["k_programmed"], levels=LEVELS,
                                                two_halves=LEVELS[1:])
    ports = [port.name for port in circuit.ports]
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    for name, offset in RUNS.items():
        deck = benches.plain_deck(f"pwm with {offset * 1e3:+.1f} mV at CMP_ZERO", ports, variant, sources,
                                  [f".param inject={offset:g}", *lines])
        (folder / "benches" / f"{name}.sp").write_text(deck)
    benches.write_schedule(schedule, folder / "benches" / "inject.json")


# VERDICT

def edges_in_every_half(figures, schedule):
    """Names of the halves of the near-zero levels that have no CMP_ZERO edge."""
    printed = dict(figures)
    missing = []
    for case in schedule["cases"]:
        if abs(case["dv"]) >= 0.1:
            continue
        for half in case["halves"]:
            name = f"edge_zero_{case['name']}_{half}_us"
            if printed.get(name) is None:
                missing.append(name)
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bloom_ladder.inject",
                                     description="Decks and verdict of the pwm run with an offset at CMP_ZERO.")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the injected cell and its decks")
    decks.add_argument("--build", default="build")
    decks.add_argument("--cell", default="palmo_cell")
    verdict = commands.add_parser("verdict", help="read the runs of signoff sim")
    verdict.add_argument("folder", help="the --out folder of signoff sim")
    verdict.add_argument("--corner", default="tt")
    verdict.add_argument("--schedule", default="build/palmo_cell/benches/inject.json")
    args = parser.parse_args(argv)

    if args.command == "decks":
        try:
            write_decks(Path(args.build), args.cell)
        except (InjectError, OSError) as error:
            print(f"error: {error}")
            return 1
        return 0

    try:
        schedule = json.loads(Path(args.schedule).read_text())
    except (OSError, json.JSONDecodeError) as error:
        print(f"error: cannot read the schedule {args.schedule}: {error}")
        print("INJECTION FAIL")
        return 1

    failed = False
    for name, offset in RUNS.items():
        label = f"{offset * 1e3:+.1f} mV"
        try:
            figures = printed_figures(Path(args.folder) / "spec" / name / args.corner / "post.log")
            missing = edges_in_every_half(figures, schedule)
        except (CrossingError, KeyError, TypeError) as error:
            print(f"error: {label}: {error}")
            failed = True
            continue
        for figure, value in figures.items():
            if SHOWN.match(figure):
                print(f"{label}: {figure} = {measure.format_value(value)}")
        if missing:
            failed = True
            print(f"{label}: no CMP_ZERO edge in {', '.join(missing)}")
    print("INJECTION FAIL" if failed else "INJECTION PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
