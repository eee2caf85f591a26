import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import benches, measure
from .palmo import build_circuit, load_sizing

LIMIT_NS = 1.0
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.62, 85), "ff_cold": ("ff", 1.98, -40)}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class StepError(RuntimeError):
    pass


def widths(text):
    """The time figures of a measure printout, in us: fs_us and every w_*_us and edge_*_us."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise StepError(f"unparsed line: {line!r}")
        name, value = match.groups()
        if not name.endswith("_us"):
            continue
        if value == "failed":
            raise StepError(f"{name} failed")
        try:
            found[name] = float(value)
        except ValueError:
            raise StepError(f"{name}: {value!r} is not a number")
    if not found:
        raise StepError("no widths in the printout")
    return found


def compare(free, capped, limit_ns=LIMIT_NS):
    """Returns (worst name, worst difference in ns, failing names) over the widths both runs print."""
    if set(free) != set(capped):
        raise StepError(f"the runs print different widths: {sorted(set(free) ^ set(capped))}")
    differences = {name: abs(free[name] - capped[name]) * 1000 for name in free}
    worst = max(differences, key=differences.get)
    failing = sorted(name for name, value in differences.items() if value > limit_ns)
    return worst, differences[worst], failing


def spice_options(config):
    with open(config, "rb") as stream:
        return tomllib.load(stream).get("spice", {}).get("options", "")


def run_bench(folder, deck_lines, sources, schedule, circuit, corner, options, cap):
    process, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(circuit.spice())
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    lines = [f".option {options}"] if options else []
    for line in deck_lines:
        if cap and line.startswith("tran "):
            line = f"{line} 0 {cap}"
        lines.append(line)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = benches.plain_deck(schedule["bench"], [port.name for port in circuit.ports], circuit.name, sources, lines,
                              models=f"{models} {process}", temp=temp, vdd=vdd, include="cell.spice")
    (folder / "run.sp").write_text(deck)
    schedule_path = folder / "schedule.json"
    benches.write_schedule(schedule, schedule_path)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StepError(f"ngspice failed in {folder}")
    figures = measure.measure(schedule_path, folder)
    return "\n".join(f"{name} = {measure.format_value(value)}" for name, value in figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bloom_ladder.stepcap")
    parser.add_argument("--bench", default="kgain", choices=["kgain", "pwm"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--config", default="signoff/palmo_cell.toml")
    parser.add_argument("--cap", default="1n")
    parser.add_argument("--folder", default="build/stepcap")
    args = parser.parse_args(argv)

    circuit = build_circuit(load_sizing())
    k = circuit.notes["k_programmed"]
    maker = {"kgain": benches.kgain_deck, "pwm": benches.pwm_deck}[args.bench]
    sources, lines, schedule = maker(circuit.name, k)
    options = spice_options(args.config)
    try:
        printed = {}
        for label, cap in (("free", None), ("capped", args.cap)):
            folder = Path(args.folder) / f"{args.bench}_{args.corner}_{label}"
            printed[label] = run_bench(folder, lines, sources, schedule, circuit, args.corner, options, cap)
        free, capped = widths(printed["free"]), widths(printed["capped"])
        worst, difference, failing = compare(free, capped)
    except (StepError, measure.MeasureError) as error:
        print(f"error: {error}")
        return 1
    for name in sorted(free):
        print(f"{name}: {free[name]:.6f} us free, {capped[name]:.6f} us with a {args.cap} cap, "
              f"{abs(free[name] - capped[name]) * 1000:.2f} ns apart")
    print(f"worst {worst}: {difference:.2f} ns (limit {LIMIT_NS} ns)")
    print("STEP CAP FAIL" if failing else "STEP CAP PASS")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
