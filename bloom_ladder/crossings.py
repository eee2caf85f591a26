import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import benches, measure
from .flow import write_bench
from .palmo import build_circuit, load_sizing

NOMINAL = "tt"
STARTUP_SHARE = 0.5  # of the nominal reference current
DEAD_BAND_LEVELS = tuple(round(-0.45 + 0.05 * step, 3) for step in range(8))
TOP_LEVELS = (0.40, 0.42, 0.44, 0.46, 0.48)
FIGURE = re.compile(rf"(\w+) = ({measure.NUMBER}|failed)")
TROUBLE = re.compile(r"\s*error\b", re.IGNORECASE)
CLIP_MARGIN = 100e-9  # s; RUN falls 5 ns before the window end


class CrossingError(RuntimeError):
    pass


# DECKS

def dead_band_deck(cell, k):
    return benches.pwm_deck(cell, k, levels=(benches.FULL_SCALE,) + DEAD_BAND_LEVELS)


def top_band_deck(cell, k):
    return benches.pwm_deck(cell, k, levels=TOP_LEVELS + (benches.FULL_SCALE,))


VARIANTS = {"dead_band": dead_band_deck, "top_band": top_band_deck}


def write_decks(build, cell):
    """The pwm variants beside the cell's own benches, which must be built first."""
    folder = build / cell
    symbol = folder / f"{cell}.sym"
    if not symbol.is_file():
        raise CrossingError(f"no {symbol}: build the cell first")
    circuit = build_circuit(load_sizing(cell))
    k = circuit.notes["k_programmed"]
    for name, deck in VARIANTS.items():
        write_bench(circuit, symbol, name, lambda: deck(cell, k), folder / "benches")


# POST SCRIPT FIGURES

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
    """How many levels below VREF do not convert, and the INL of a line through those levels alone."""
    found = dict(figures)
    names = [benches.level_name(level) for level in DEAD_BAND_LEVELS]
    wanted = ["fs_us"] + [f"{name}_{key}" for name in names for key in ("w_pos_us", "w_neg_us", "converts")]
    if missing := [name for name in wanted if name not in found]:
        raise CrossingError(f"not a dead-band run: no {', '.join(missing[:3])}")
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
        ("levels_not_converting", sum(1 - found[f"{name}_converts"] for name in names)),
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


def post_figures(schedule_path, run_folder, dead_band=False):
    """The bench's own figures, then the level, dead-band and clipped-pulse figures of the crossing runs."""
    figures = list(measure.measure(schedule_path, run_folder, os.environ.get("SIGNOFF_TEMP")))
    schedule = json.loads(Path(schedule_path).read_text())
    waves = measure.Waveforms(Path(run_folder) / schedule["data"])
    if schedule["bench"] == "pwm":
        figures += level_figures(waves, schedule)
    if dead_band:
        figures += dead_band_figures(figures)
    notes = []
    if "output" in schedule:
        ended = clipped(waves, schedule)
        figures.append(("clipped_pulses", len(ended)))
        notes = [f"note: {label}: the pulse ends with RUN, with no comparator edge" for label in ended]
    return figures, notes


# PRINTED FIGURES

def printed_figures(path, strict=True):
    """{name: value} of the "name = value" lines of a run's log, None for a failed one.

    A post script prints figures and notes alone, so any other line of its log fails; ngspice's log is read loosely.
    """
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line in lines:
        if TROUBLE.match(line):
            raise CrossingError(f"{path}: {line.strip()}")
        if match := FIGURE.fullmatch(line.strip()):
            name, value = match.groups()
            found[name] = None if value == "failed" else int(value) if value.isdigit() else float(value)
        elif strict and line.strip() and not line.startswith("note: "):
            raise CrossingError(f"{path}: unread line {line.strip()!r}")
    return found


def run_figures(folder, bench):
    """{corner: figures} of each run of one bench under the --out folder of signoff sim.

    signoff sim prints the first 30 figures of a run, so the rest are read from the deck's log and the post script's.
    """
    runs = Path(folder) / "spec" / bench
    corners = sorted(path for path in runs.glob("*") if path.is_dir())
    if not corners:
        raise CrossingError(f"no run in {runs}")
    return {corner.name: printed_figures(corner / "run.log", strict=False) | printed_figures(corner / "post.log")
            for corner in corners}


def startup_verdicts(currents, nominal=NOMINAL, share=STARTUP_SHARE):
    """(crossing, share of nominal, passes) for every crossing but the nominal one."""
    if nominal not in currents:
        raise CrossingError(f"the start-up verdict needs the {nominal} run for the nominal reference current")
    reference = currents[nominal]
    if not reference > 0:
        raise CrossingError(f"the nominal reference current is {reference} nA")
    if len(currents) < 2:
        raise CrossingError(f"no start-up run beside {nominal}")
    return [(name, current / reference, current >= share * reference)
            for name, current in currents.items() if name != nominal]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bloom_ladder.crossings",
                                     description="Decks, post script and figures of the crossing runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    decks = commands.add_parser("decks", help="write the pwm variants")
    decks.add_argument("--build", default="build")
    decks.add_argument("--cell", default="palmo_cell")
    post = commands.add_parser("post", help="figures of one run, in $SIGNOFF_DIR")
    post.add_argument("schedule")
    post.add_argument("--dead-band", action="store_true")
    figures = commands.add_parser("figures", help="every figure of one bench's runs, and the start-up verdict")
    figures.add_argument("folder", help="the --out folder of signoff sim")
    figures.add_argument("bench")
    args = parser.parse_args(argv)

    try:
        if args.command == "decks":
            write_decks(Path(args.build), args.cell)
        elif args.command == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise CrossingError("SIGNOFF_DIR is not set")
            figures, notes = post_figures(args.schedule, folder, args.dead_band)
            for name, value in figures:
                print(f"{name} = {measure.format_value(value)}")
            for note in notes:
                print(note)
        else:
            runs = run_figures(args.folder, args.bench)
            for corner, found in runs.items():
                for name, value in found.items():
                    print(f"{corner}.{name} = {measure.format_value(value)}")
            if args.bench != "startup":
                return 0
            # the start-up verdict is a share of the nominal run
            currents = {corner: found.get("iref_na") for corner, found in runs.items()}
            if missing := [corner for corner, current in currents.items() if current is None]:
                raise CrossingError(f"no iref_na at {', '.join(missing)}")
            verdicts = startup_verdicts(currents)
            for name, share, passes in verdicts:
                print(f"{name}.iref_share_of_{NOMINAL} = {share:.6f}")
                print(f"{name}: start-up {'PASS' if passes else 'FAIL'} (at least {STARTUP_SHARE:g} of {NOMINAL})")
            return 0 if all(passes for _, _, passes in verdicts) else 1
    except (CrossingError, measure.MeasureError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
