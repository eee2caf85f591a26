import argparse
import os
import re
import sys
from pathlib import Path

from . import benches, measure
from .crossings import CrossingError, model_header, run_ngspice, spice_options
from .palmo import build_circuit, load_sizing

INJECTED = 3.6e-3  # volts at the CMP_ZERO reference input, four times the comparator's offset budget
LEVELS = (benches.FULL_SCALE, 1e-3, -1e-3)
ZERO_INPUTS = ("ZERON2", "ZEROP2")  # the CMP_ZERO input devices whose gates take VREF


class InjectError(RuntimeError):
    pass


def injected_netlist(circuit, offset):
    """The cell's netlist with a source between VREF and the CMP_ZERO reference gates. Test use only."""
    lines = circuit.spice().splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in {f"XM{name}" for name in ZERO_INPUTS}:
            if fields[2] != "VREF":
                raise InjectError(f"{fields[0]}: gate is {fields[2]}, not VREF")
            fields[2] = "VREF_ZERO"
            lines[index] = " ".join(fields)
            moved += 1
    if moved != len(ZERO_INPUTS):
        raise InjectError(f"found {moved} of the {len(ZERO_INPUTS)} CMP_ZERO input devices")
    ends = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    lines.insert(ends, f"VINJECT VREF_ZERO VREF {offset:.6g}")
    return "\n".join(lines) + "\n"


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


def run(offset, corner, folder, config):
    circuit = build_circuit(load_sizing())
    sources, lines, schedule = benches.pwm_deck(circuit.name, circuit.notes["k_programmed"], levels=LEVELS,
                                                two_halves=LEVELS[1:])
    header = model_header(corner, os.environ.get("PDK_ROOT", "/opt/pdk"), spice_options(config))
    deck = benches.plain_deck(f"pwm with {offset * 1e3:+.1f} mV at CMP_ZERO", [port.name for port in circuit.ports],
                              circuit.name, sources, lines, include="cell.spice")
    title, rest = deck.split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(injected_netlist(circuit, offset))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text("\n".join([title, *header, rest]))
    benches.write_schedule(schedule, folder / "schedule.json")
    run_ngspice(folder)
    figures = measure.measure(folder / "schedule.json", folder)
    return figures, edges_in_every_half(figures, schedule)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bloom_ladder.inject")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/palmo_cell.toml")
    parser.add_argument("--folder", default="build/inject")
    args = parser.parse_args(argv)

    failed = False
    for offset in (INJECTED, -INJECTED):
        folder = Path(args.folder) / f"{args.corner}_{'plus' if offset > 0 else 'minus'}"
        try:
            figures, missing = run(offset, args.corner, folder, args.config)
        except (CrossingError, InjectError, measure.MeasureError) as error:
            print(f"error: {offset * 1e3:+.1f} mV: {error}")
            failed = True
            continue
        for name, value in figures:
            if re.match(r"edge_|fs_us|zero_offset", name):
                print(f"{offset * 1e3:+.1f} mV: {name} = {measure.format_value(value)}")
        if missing:
            failed = True
            print(f"{offset * 1e3:+.1f} mV: no CMP_ZERO edge in {', '.join(missing)}")
    print("INJECTION FAIL" if failed else "INJECTION PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
