import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import benches, measure
from .palmo import build_circuit, load_sizing

MAX_JOBS = 3
SEED = 1
NOMINAL = "tt"
STARTUP_SHARE = 0.5  # of the nominal reference current
INL_LIMIT = 0.5  # % FS, the INL row
DEAD_BAND_LEVELS = tuple(round(-0.45 + 0.05 * step, 3) for step in range(8))
TOP_LEVELS = (0.40, 0.42, 0.44, 0.46, 0.48)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_KINDS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
MONTE_CARLO_OFF = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                   "mismatch_factor=1")
FIGURE = re.compile(rf"(\w+) = ({measure.NUMBER})")
TROUBLE = re.compile(r"\b(error|fatal|aborted)\b|too small|no such vector", re.IGNORECASE)
MIRROR_DEVICE = "MIRD"
CLIP_MARGIN = 100e-9  # s; RUN falls 5 ns before the window end


class CrossingError(RuntimeError):
    pass


# CROSSING TABLE

@dataclasses.dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float
    rc: str  # R and C together: typical, high or low


# (parameters file suffix, rescap file word) for each R and C setting
RC_FILES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

CROSSINGS = {
    "tt": Crossing("tt", 1.8, 27, "typical"),
    "ss_hot": Crossing("ss", 1.62, 85, "high"),
    "ff_cold": Crossing("ff", 1.98, -40, "low"),
    "ss_cold": Crossing("ss", 1.62, -40, "typical"),
    "ff_hot_low": Crossing("ff", 1.62, 85, "typical"),
    "ss_rc_low": Crossing("ss", 1.62, 85, "low"),
    "ff_rc_high": Crossing("ff", 1.98, -40, "high"),
    "ff_cold_1v62": Crossing("ff", 1.62, -40, "typical"),
}


def crossing_named(name, table=CROSSINGS):
    if name not in table:
        raise CrossingError(f"unknown crossing {name!r}; known: {', '.join(table)}")
    crossing = table[name]
    if crossing.process not in PROCESSES:
        raise CrossingError(f"crossing {name}: unknown process {crossing.process!r}")
    if crossing.rc not in RC_FILES:
        raise CrossingError(f"crossing {name}: R and C must be one of {', '.join(RC_FILES)}, not {crossing.rc!r}")
    return crossing


# MODEL HEADER

def model_files(crossing, pdk_root):
    parameters, rescap = RC_FILES[crossing.rc]
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    continuous = combined / "continuous"
    files = [continuous / f"parameters_fet_{crossing.process}.spice",
             continuous / f"parameters_res_{parameters}.spice",
             continuous / f"parameters_cap_{parameters}.spice"]
    files += [continuous / f"models_{kind}.spice" for kind in MODEL_KINDS]
    files += [combined / "corners" / f"{crossing.process}.spice",
              combined / "corners" / crossing.process / "specialized_cells.spice",
              combined / "rescap" / f"res_{rescap}__cap_{rescap}.spice",
              combined / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CrossingError("missing model file(s): " + ", ".join(missing))
    return files


def model_header(name, pdk_root, options, table=CROSSINGS):
    """The lines signoff puts before a bench: Monte Carlo off, the corner's model files, options, temperature, VDD."""
    crossing = crossing_named(name, table)
    lines = [f".param {parameter}" for parameter in MONTE_CARLO_OFF]
    lines += [f".include {path}" for path in model_files(crossing, pdk_root)]
    lines.append(f".option seed={SEED} {options}".rstrip())
    lines += [f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    return lines


def spice_options(config):
    try:
        with open(config, "rb") as stream:
            settings = tomllib.load(stream)
    except OSError as error:
        raise CrossingError(f"cannot read {config}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{config}: {error}")
    spice = settings.get("spice", {})
    # a run without the project's other simulator settings would not match CI, so it stops instead
    if unknown := sorted(set(spice) - {"options"}):
        raise CrossingError(f"{config}: [spice] {', '.join(unknown)} not applied by this runner")
    options = spice.get("options", "")
    if not isinstance(options, str):
        raise CrossingError(f"{config}: [spice] options must be a string")
    return options


# DECKS

def dead_band_deck(cell, k):
    return benches.pwm_deck(cell, k, levels=(benches.FULL_SCALE,) + DEAD_BAND_LEVELS)


def top_band_deck(cell, k):
    return benches.pwm_deck(cell, k, levels=TOP_LEVELS + (benches.FULL_SCALE,))


DECKS = {
    "kgain": benches.kgain_deck,
    "kgain50": benches.kgain50_deck,
    "pwm": benches.pwm_deck,
    "charge": benches.charge_deck,
    "idle": benches.idle_deck,
    "startup": benches.startup_deck,
    "dead_band": dead_band_deck,
    "top_band": top_band_deck,
}


def mirror_probe(circuit):
    """The drain-current probe of the bias mirror's diode, named by the model the circuit draws it with."""
    found = [device for device in circuit.devices if device.name == MIRROR_DEVICE]
    if len(found) != 1:
        raise CrossingError(f"{circuit.name}: expected one device {MIRROR_DEVICE}, found {len(found)}")
    device = found[0]
    return f"@m.xdut.x{device.prefix.lower()}{device.name.lower()}.msky130_fd_pr__{device.model}[id]"


def write_deck(folder, bench, crossing, circuit, options, pdk_root):
    sources, lines, schedule = DECKS[bench](circuit.name, circuit.notes["k_programmed"])
    header = model_header(crossing, pdk_root, options)
    deck = benches.plain_deck(f"{bench} at {crossing}", [port.name for port in circuit.ports], circuit.name,
                              sources, lines, include="cell.spice")
    title, rest = deck.split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (schedule["data"], "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "cell.spice").write_text(circuit.spice())
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text("\n".join([title, *header, rest]))
    benches.write_schedule(schedule, folder / "schedule.json")
    return schedule


# RUNS

def run_ngspice(folder):
    """Runs run.sp in folder; returns the CPU seconds of ngspice."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise CrossingError(f"ngspice exited with {code} in {folder}")
    trouble = [line.strip() for line in (folder / "run.log").read_text().splitlines() if TROUBLE.search(line)]
    if trouble:
        raise CrossingError(f"ngspice in {folder}: {trouble[0]}")
    return usage.ru_utime + usage.ru_stime


def log_figures(folder):
    """The "name = value" lines the deck itself prints, such as idd_ua."""
    found = []
    for line in (folder / "run.log").read_text().splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            found.append((match[1], float(match[2])))
    return found


def level_figures(waves, schedule, margin=CLIP_MARGIN):
    """Widths of each pwm level in both halves, and whether it converts in the half of its sign.

    A level converts when its pulse lies in that half alone, both comparators give an edge there, and the pulse
    ends before RUN falls. The level at VREF itself is left out.
    """
    supply = measure.text(measure.need(schedule, "supply", "schedule"), "supply")
    output = measure.text(measure.need(schedule, "output", "schedule"), "output")
    found = []
    for case in measure.need(schedule, "cases", "schedule"):
        name = measure.text(measure.need(case, "name", "case"), "case name")
        level = measure.number(measure.need(case, "dv", f"case {name}"), f"case {name} dv")
        halves = measure.converted_halves(case, name, level)
        widths = {half: measure.pulse_width(waves, output, supply, span, f"{name} {half}") * 1e6
                  for half, span in halves.items()}
        found += [(f"{name}_w_{half}_us", width) for half, width in widths.items()]
        if level == 0:
            continue
        own, other = ("pos", "neg") if level > 0 else ("neg", "pos")
        probes = measure.need(case, "probes", f"case {name}")
        if not isinstance(probes, dict) or not probes:
            raise CrossingError(f"case {name}: no comparator probes")
        edges = [measure.first_edge(waves, measure.text(signal, f"case {name} {probe} probe"), supply, halves[own],
                                    f"{name} {own} {probe}")
                 for probe, signal in probes.items()]
        ends, _, _ = measure.crossings(waves, output, supply, halves[own], f"{name} {own}")
        converts = (widths[own] > 0 and widths.get(other, 0) == 0 and None not in edges
                    and halves[own][1] - ends[-1] >= margin)
        found.append((f"{name}_converts", int(converts)))
    return found


def dead_band_figures(figures):
    """How many levels below VREF convert, and the INL of a line through those levels alone."""
    found = dict(figures)
    names = [benches.level_name(level) for level in DEAD_BAND_LEVELS]
    levels = np.array(DEAD_BAND_LEVELS)
    signed = np.array([found[f"{name}_w_pos_us"] - found[f"{name}_w_neg_us"] for name in names])
    gradient, intercept = np.polyfit(levels, signed, 1)
    residual = signed - (gradient * levels + intercept)
    worst = float(np.max(np.abs(residual)))
    fs = found["fs_us"]
    if fs is None or not fs > 0:
        raise CrossingError(f"FS is {fs} us, so no INL in % FS")
    # a clipped FS conversion would flatter the INL, so it is also given against the FS of the line itself
    line_fs = abs(gradient) * benches.FULL_SCALE
    result = [(f"{name}_residual_pct_fs", 100 * value / fs) for name, value in zip(names, residual)]
    return result + [
        ("levels", len(names)), ("levels_converting", sum(found[f"{name}_converts"] for name in names)),
        ("dead_band_inl_pct_fs", 100 * worst / fs),
        ("line_fs_us", line_fs), ("dead_band_inl_pct_line_fs", 100 * worst / line_fs if line_fs > 0 else None)]


def output_windows(schedule):
    """(label, window) of every output pulse a schedule measures."""
    found = []
    if "fs" in schedule:
        found.append(("fs", schedule["fs"]["out"]))
    for key, window in schedule.get("out", {}).items():
        found.append((f"out {key}", window))
    for case in schedule.get("cases", []):
        for key in ("out", "pos", "neg"):
            if key in case:
                found.append((f"{case['name']} {key}", case[key]))
    return found


def clipped(waves, schedule, margin=CLIP_MARGIN):
    """Output pulses still high when RUN falls at the end of their window: the ramp never crossed."""
    found = []
    for label, (start, end) in output_windows(schedule):
        edges, _, _ = measure.crossings(waves, schedule["output"], schedule["supply"], (start, end), label)
        if len(edges) >= 2 and end - edges[-1] < margin:
            found.append(label)
    return found


def run_one(bench, crossing, folder, circuit, options, pdk_root):
    """(figures, ngspice CPU seconds, problems) of one bench at one crossing."""
    schedule = write_deck(folder, bench, crossing, circuit, options, pdk_root)
    seconds = run_ngspice(folder)
    if not (folder / schedule["data"]).is_file():
        raise CrossingError(f"ngspice wrote no {schedule['data']} in {folder}")
    figures = log_figures(folder) + list(measure.measure(folder / "schedule.json", folder))
    waves = measure.Waveforms(folder / schedule["data"])
    if schedule["bench"] == "pwm":
        figures += level_figures(waves, schedule)
    if bench == "dead_band":
        figures += dead_band_figures(figures)
    problems = [f"failed measure {name}" for name, value in figures if value is None]
    if "output" in schedule:
        problems += [f"{label}: the pulse ends with RUN, with no comparator edge" for label in clipped(waves, schedule)]
    return figures, seconds, problems


# VERDICTS

def startup_verdicts(currents, nominal=NOMINAL, share=STARTUP_SHARE):
    """(crossing, share of nominal, passes) for every crossing but the nominal one."""
    if nominal not in currents:
        raise CrossingError(f"the start-up verdict needs the {nominal} run for the nominal reference current")
    reference = currents[nominal]
    if not reference > 0:
        raise CrossingError(f"the nominal reference current is {reference} nA")
    return [(name, current / reference, current >= share * reference)
            for name, current in currents.items() if name != nominal]


def dead_band_verdict(figures, limit=INL_LIMIT):
    found = dict(figures)
    wanted = ("levels", "levels_converting", "dead_band_inl_pct_fs", "dead_band_inl_pct_line_fs")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CrossingError(f"dead-band figures missing: {', '.join(missing)}")
    inls = [found["dead_band_inl_pct_fs"], found["dead_band_inl_pct_line_fs"]]
    if any(inl is None or not math.isfinite(inl) for inl in inls):
        return False
    return bool(found["levels_converting"] == found["levels"] and max(inls) <= limit)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bloom_ladder.crossings",
                                     description="Runs one bench at named corners and crossings outside CI.")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("crossings", nargs="+", metavar="CROSSING", help=", ".join(CROSSINGS))
    parser.add_argument("--config", default="signoff/palmo_cell.toml")
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=1, help=f"ngspice runs at once, {MAX_JOBS} at most")
    args = parser.parse_args(argv)

    try:
        for name in args.crossings:
            crossing_named(name)
        if not 1 <= args.jobs <= MAX_JOBS:
            raise CrossingError(f"--jobs must lie between 1 and {MAX_JOBS}")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CrossingError("PDK_ROOT is not set")
        options = spice_options(args.config)
        circuit = build_circuit(load_sizing())
    except CrossingError as error:
        print(f"error: {error}")
        return 1

    # the start-up verdict is a share of the nominal run
    names = list(dict.fromkeys(args.crossings))
    if args.bench == "startup" and NOMINAL not in names:
        names.insert(0, NOMINAL)

    def attempt(name):
        try:
            return run_one(args.bench, name, Path(args.folder) / f"{args.bench}_{name}", circuit, options, pdk_root)
        except (CrossingError, measure.MeasureError, OSError) as error:
            return error

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(names, pool.map(attempt, names)))

    failures = 0
    for name, result in results.items():
        if isinstance(result, Exception):
            print(f"error: {args.bench} at {name}: {result}")
            failures += 1
            continue
        figures, seconds, problems = result
        for figure, value in figures:
            print(f"{name}.{figure} = {measure.format_value(value)}")
        print(f"{name}.ngspice_cpu_s = {seconds:.1f}")
        for problem in problems:
            print(f"error: {args.bench} at {name}: {problem}")
        failures += bool(problems)
        if args.bench == "dead_band":
            passes = dead_band_verdict(figures)
            print(f"{name}: dead band {'PASS' if passes else 'FAIL'} (every level converts, INL at most {INL_LIMIT}% FS)")
            failures += not passes

    if args.bench == "startup":
        currents = {name: dict(result[0]).get("iref_na") for name, result in results.items()
                    if not isinstance(result, Exception)}
        try:
            verdicts = startup_verdicts({name: value for name, value in currents.items() if value is not None})
        except CrossingError as error:
            print(f"error: no start-up verdict: {error}")
            return 1
        for name, share, passes in verdicts:
            print(f"{name}.iref_share_of_{NOMINAL} = {share:.6f}")
            print(f"{name}: start-up {'PASS' if passes else 'FAIL'} (at least {STARTUP_SHARE:g} of {NOMINAL})")
            failures += not passes
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
