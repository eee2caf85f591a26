import json
import math
import os
import re
import sys

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DATA_LINE = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER})*\s*")
NOT_NUMERIC = re.compile(r"[^0-9eE+\-. \t\n]")
CASE_NAME = re.compile(r"[A-Za-z0-9_]+")
VOLTAGE = re.compile(r"v\(([^,()]+)\)")

KGAIN_CASES = ("p25", "p75", "n25", "n75", "mix")
STARTUP_CASES = ("mix", "p25")
CHARGE_CASES = ("p05", "p25", "p75", "n05", "n25", "n75")
STATE_FULL_SCALE = 0.5                  # volts, V_C - VREF at full scale
SUPPLY_UP = 0.9                         # share of the final supply that starts the settling time
SETTLE_BAND = 0.01                      # share of the final bias voltage
EQUAL_WIDTHS = 1e-3                     # us, below the width accuracy of a bench
RUN_FALL = 20e-9                        # s; RUN falls over the last 5 ns of a conversion window
HALVES = ("pos", "neg")
BOUND_MARGIN = 0.3                      # volts a bounded node may pass either rail by
LEAST_VPRE = 5e-3                       # volts; a smaller settled start level is a broken reset, not a figure
RAMP_FIT = (0.2, 0.8)                   # shares of the ramp's travel from its start level to V_C fitted for t_on
WINDOW_USE = 0.9                        # share of the conversion window that a full-scale conversion may take
PRESET_TOLERANCE = 10e-3                # volts; an idle level read further from its preset is a failed preset
THERMAL_VOLTAGE_PER_KELVIN = 8.617333e-5  # k/q, volts per kelvin
# Shares of a copy slot, counted back from its end, over which C_M is averaged: the settled level and the level a
# quarter of the slot earlier. The simulator leaves tens of microvolts of step-to-step scatter on C_M.
SETTLED_SPAN = (0.125, 0.0)
EARLIER_SPAN = (0.375, 0.25)
# shares of a copy slot after its end over which the held C_M is averaged
HELD_AFTER = (0.125, 0.25)
# shares of the quiet span at its start and at its end over which C_M is averaged for the drift
QUIET_EDGE = 0.25


class MeasureError(Exception):
    pass


# WAVEFORMS

def column_key(name):
    key = name.strip().lower()
    match = VOLTAGE.fullmatch(key)
    return match[1].strip() if match else key


class Waveforms:
    def __init__(self, path):
        self.path = path
        try:
            with open(path) as file:
                lines = file.read().splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read waveforms {path}: {error.strerror}")
        while lines and not lines[-1].strip():
            lines.pop()
        if len(lines) < 3:
            raise MeasureError(f"{path}: fewer than two samples")

        self.names = lines[0].split()
        if not self.names or DATA_LINE.fullmatch(lines[0]):
            raise MeasureError(f"{path}: no header line (the deck must set wr_vecnames)")
        if self.names[0] != "time":
            raise MeasureError(f"{path}: first column is '{self.names[0]}', not time")
        self.index = {}
        for position, name in enumerate(self.names):
            key = column_key(name)
            if key in self.index:
                raise MeasureError(f"{path}: column '{name}' appears twice (the deck must set wr_singlescale)")
            self.index[key] = position

        # a scan of the whole body is quick, and only a bad file is read line by line
        body = lines[1:]
        rows = [line.split() for line in body]
        if NOT_NUMERIC.search("\n".join(body)) or any(len(row) != len(self.names) for row in rows):
            self.find_bad_line(body)
        try:
            self.data = np.array(rows, dtype=float)
        except ValueError:
            self.find_bad_line(body)
        if not np.all(np.isfinite(self.data)):
            raise MeasureError(f"{path}: a value is out of range")
        self.time = self.data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{path}: time goes backwards")

    def find_bad_line(self, body):
        for number, line in enumerate(body, start=2):
            if not DATA_LINE.fullmatch(line):
                raise MeasureError(f"{self.path}:{number}: not a line of numbers: {line.strip()[:60]}")
            count = len(line.split())
            if count != len(self.names):
                raise MeasureError(f"{self.path}:{number}: {count} values under {len(self.names)} names")
        raise MeasureError(f"{self.path}: unreadable numbers")

    def column(self, name):
        position = self.index.get(column_key(name))
        if position is None:
            raise MeasureError(f"{self.path}: no column '{name}'")
        return self.data[:, position]

    def check_span(self, start, end, what):
        if start < self.time[0] or end > self.time[-1]:
            raise MeasureError(
                f"{what}: [{start:.9g}, {end:.9g}] s lies outside the data "
                f"[{self.time[0]:.9g}, {self.time[-1]:.9g}] s")

    def value(self, name, moment, what):
        self.check_span(moment, moment, what)
        return float(np.interp(moment, self.time, self.column(name)))


# THRESHOLD CROSSINGS

def crossings(waves, signal, supply, window, what):
    """Interpolated supply/2 crossings of signal in window, with the level at each end."""
    return margin_crossings(waves, waves.column(signal) - waves.column(supply) / 2, window, what)


def margin_crossings(waves, margin, window, what):
    """Interpolated zero crossings of margin, a column's worth of values, in window, with the margin at each end."""
    start, end = window
    waves.check_span(start, end, what)
    inside = (waves.time > start) & (waves.time < end)
    times = np.concatenate(([start], waves.time[inside], [end]))
    levels = np.concatenate((
        [np.interp(start, waves.time, margin)],
        margin[inside],
        [np.interp(end, waves.time, margin)]))

    high = levels > 0
    found = []
    for step in np.nonzero(high[1:] != high[:-1])[0]:
        t0, t1 = times[step], times[step + 1]
        v0, v1 = levels[step], levels[step + 1]
        found.append(t0 - v0 * (t1 - t0) / (v1 - v0))
    return found, levels[0], levels[-1]


def pulse_edges(waves, signal, supply, window, what):
    """Rise and fall of the one high pulse in window, or [] when the signal stays low."""
    found, first, last = crossings(waves, signal, supply, window, what)
    if first >= 0:
        raise MeasureError(f"{what}: {signal} is high at the window start {window[0]:.9g} s")
    if last >= 0:
        raise MeasureError(f"{what}: {signal} is high at the window end {window[1]:.9g} s")
    if len(found) > 2:
        raise MeasureError(f"{what}: {signal} has {len(found) // 2} pulses in [{window[0]:.9g}, {window[1]:.9g}] s")
    return found


def pulse_width(waves, signal, supply, window, what):
    """Width in seconds of the one high pulse in window, or 0 when the signal stays low."""
    found = pulse_edges(waves, signal, supply, window, what)
    return found[1] - found[0] if found else 0.0


def output_width(waves, signal, supply, window, what):
    """Width in us of the one output pulse in a conversion window, 0 when the output stays low.

    None for a pulse that ends as RUN falls: no comparator ended it, so its width is no measure of the state.
    """
    found = pulse_edges(waves, signal, supply, window, what)
    if not found:
        return 0.0
    if window[1] - found[1] < RUN_FALL:
        return None
    return (found[1] - found[0]) * 1e6


def first_edge(waves, signal, supply, window, what):
    """Seconds from the window start to the first supply/2 crossing, or None."""
    found, _, _ = crossings(waves, signal, supply, window, what)
    return found[0] - window[0] if found else None


# SCHEDULE FIELDS

def need(table, key, what):
    if not isinstance(table, dict):
        raise MeasureError(f"{what}: expected an object")
    if key not in table:
        raise MeasureError(f"{what}: missing field '{key}'")
    return table[key]


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what}: expected a number, got {value!r}")
    return float(value)


def text(value, what):
    if not isinstance(value, str) or not value.strip():
        raise MeasureError(f"{what}: expected a name, got {value!r}")
    return value


def window(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise MeasureError(f"{what}: expected [start, end], got {value!r}")
    start, end = (number(each, what) for each in value)
    if not start < end:
        raise MeasureError(f"{what}: window [{start:.9g}, {end:.9g}] is empty")
    return start, end


def named_cases(schedule, fixed):
    cases = need(schedule, "cases", "schedule")
    if not isinstance(cases, list):
        raise MeasureError("schedule: 'cases' must be a list")
    found = {}
    for case in cases:
        name = text(need(case, "name", "case"), "case name")
        if name in found:
            raise MeasureError(f"case {name} appears twice")
        if fixed and name not in fixed:
            raise MeasureError(f"case {name} is not one of {', '.join(fixed)}")
        found[name] = case
    missing = [name for name in fixed if name not in found]
    if missing:
        raise MeasureError(f"missing case {', '.join(missing)}")
    return found


def inputs(case, name, count):
    listed = need(case, "inputs", f"case {name}")
    if not isinstance(listed, list) or len(listed) != count:
        raise MeasureError(f"case {name}: expected {count} input(s)")
    return [(text(need(each, "signal", f"case {name} input"), f"case {name} signal"),
             window(need(each, "window", f"case {name} input"), f"case {name} input window"))
            for each in listed]


# SHARED STEPS

def input_width(waves, supply, signal, span, what):
    width = pulse_width(waves, signal, supply, span, what) * 1e6
    if width == 0:
        raise MeasureError(f"{what}: no input pulse on {signal}")
    return width


def full_scale(waves, schedule):
    supply = text(need(schedule, "supply", "schedule"), "supply")
    output = text(need(schedule, "output", "schedule"), "output")
    span = window(need(need(schedule, "fs", "schedule"), "out", "fs"), "fs window")
    return output_width(waves, output, supply, span, "fs")


def output_widths(waves, output, supply, cases, names):
    """Output width in us of each named case, in its out window."""
    widths = {}
    for name in names:
        span = window(need(cases[name], "out", f"case {name}"), f"case {name} out window")
        widths[name] = output_width(waves, output, supply, span, f"case {name} out")
    return widths


def mix_widths(waves, supply, case, positive, negative=None):
    """Dump and removal widths in us of case mix.

    A swapped dump and removal would pass every width check, so the dump must be on the positive input and the
    removal on the negative one, or on any other input when negative is None.
    """
    (dump_signal, dump_span), (remove_signal, remove_span) = inputs(case, "mix", 2)
    dump = input_width(waves, supply, dump_signal, dump_span, "case mix dump")
    remove = input_width(waves, supply, remove_signal, remove_span, "case mix remove")
    removed_on = column_key(remove_signal)
    if column_key(dump_signal) != positive or removed_on == positive or negative not in (None, removed_on):
        raise MeasureError("case mix must dump on the p input and then remove on the n input")
    if dump <= remove:
        raise MeasureError(f"case mix: the dump ({dump:.6f} us) is not wider than the removal ({remove:.6f} us)")
    return dump, remove


def sign_balance(widths_in, widths_out):
    """100 (K of mix / K of p25 - 1) in %, mix dumping and removing, p25 dumping alone; None if either is undefined."""
    balance = ratio(ratio(widths_out["mix"], widths_in["mix"]), ratio(widths_out["p25"], widths_in["p25"]))
    return None if balance is None else 100 * (balance - 1)


def slope(rise, run, what):
    if abs(run) < EQUAL_WIDTHS:
        raise MeasureError(f"{what}: the 25% and 75% inputs have equal widths")
    return None if rise is None else rise / run


def difference(high, low):
    return None if high is None or low is None else high - low


def ratio(top, bottom):
    return None if top is None or bottom is None or bottom == 0 else top / bottom


def percent_fs(value, fs):
    return None if value is None or fs is None or fs <= 0 else 100 * value / fs


# BOUNDED NODES

def check_bounds(waves, schedule):
    """Voids a run in which a bounded node leaves -0.3 V to VDD + 0.3 V, VDD read at the same sample."""
    supply = text(need(schedule, "supply", "schedule"), "supply")
    listed = need(schedule, "bounded", "schedule")
    if not isinstance(listed, list) or not listed:
        raise MeasureError(f"schedule: 'bounded' must list one or more nodes, got {listed!r}")
    names = [text(each, "bounded node") for each in listed]

    values = np.column_stack([waves.column(name) for name in names])
    top = waves.column(supply)[:, np.newaxis] + BOUND_MARGIN
    outside = np.argwhere((values < -BOUND_MARGIN) | (values > top))
    if len(outside):
        sample, node = outside[0]
        raise MeasureError(
            f"{column_key(names[node])} reaches {values[sample, node]:.6g} V at {waves.time[sample]:.6g} s, "
            f"outside -{BOUND_MARGIN:g} V to VDD + {BOUND_MARGIN:g} V")


# RESET

def reset_figures(waves, schedule):
    """Share of the settled VPRE that the ramp has reached as RUN rises, for each listed half, and the least share."""
    plan = need(schedule, "reset", "schedule")
    ramp = text(need(plan, "ramp", "reset"), "reset ramp")
    reference = text(need(plan, "reference", "reset"), "reset reference")
    levels = need(plan, "levels", "reset")
    starts = {half: text(need(levels, half, "reset levels"), f"reset {half} level") for half in HALVES}
    listed = need(plan, "halves", "reset")
    if not isinstance(listed, list) or not listed:
        raise MeasureError(f"reset: 'halves' must list one or more halves, got {listed!r}")

    figures, seen, start_levels = [], set(), []
    for entry in listed:
        name = text(need(entry, "name", "reset half"), "reset half name")
        what = f"reset {name}"
        if not CASE_NAME.fullmatch(name):
            raise MeasureError(f"{what}: a name may hold only letters, digits and underscores")
        if name in seen:
            raise MeasureError(f"{what} appears twice")
        seen.add(name)
        half = need(entry, "half", what)
        if half not in HALVES:
            raise MeasureError(f"{what}: half must be 'pos' or 'neg', got {half!r}")
        run = number(need(entry, "run", what), f"{what} run")
        settled = number(need(entry, "settled", what), f"{what} settled")

        # the ramp starts below VREF in a positive half and above it in a negative one
        side = -1.0 if half == "pos" else 1.0
        vpre = side * (waves.value(starts[half], settled, what) - waves.value(reference, settled, what))
        if vpre < LEAST_VPRE:
            raise MeasureError(
                f"{what}: VPRE on {starts[half]} is {vpre * 1e3:.4g} mV at {settled:.9g} s, not "
                f"{LEAST_VPRE * 1e3:g} mV or more {'below' if half == 'pos' else 'above'} VREF")
        reached = side * (waves.value(ramp, run, what) - waves.value(reference, run, what))
        figures.append((f"reset_settle_{name}", reached / vpre))
        start_levels.append(vpre)

    figures.append(("reset_settle", min(value for _, value in figures)))
    figures += [("vpre_least_mv", 1e3 * min(start_levels)), ("vpre_most_mv", 1e3 * max(start_levels))]
    return figures


# KGAIN AND KGAIN50

def measure_kgain(waves, schedule, temperature=None):
    gain = number(need(schedule, "k_programmed", "schedule"), "k_programmed")
    if gain <= 0:
        raise MeasureError(f"k_programmed must be positive, got {gain}")
    supply = text(need(schedule, "supply", "schedule"), "supply")
    output = text(need(schedule, "output", "schedule"), "output")
    fs = full_scale(waves, schedule)
    cases = named_cases(schedule, KGAIN_CASES)
    reset = reset_figures(waves, schedule)

    widths_in, signals = {}, {}
    for name in ("p25", "p75", "n25", "n75"):
        (signal, span), = inputs(cases[name], name, 1)
        signals[name] = signal
        widths_in[name] = input_width(waves, supply, signal, span, f"case {name} input")
    positive = {column_key(signals["p25"]), column_key(signals["p75"])}
    negative = {column_key(signals["n25"]), column_key(signals["n75"])}
    if len(positive) != 1 or len(negative) != 1 or positive == negative:
        raise MeasureError("p cases must share one input signal and n cases another")
    dump, remove = mix_widths(waves, supply, cases["mix"], *positive, *negative)
    widths_in["mix"] = dump - remove
    widths_out = output_widths(waves, output, supply, cases, KGAIN_CASES)

    def gain_of(low, high):
        return slope(difference(widths_out[high], widths_out[low]), widths_in[high] - widths_in[low],
                     f"cases {low} and {high}")

    def dead_zone(name, k):
        return percent_fs(difference(widths_in[name], ratio(widths_out[name], k)), fs)

    # K is the slope between inputs of 25% and 75% FS, so a full-scale conversion that RUN cut short leaves no K
    k_pos, k_neg = (None, None) if fs is None else (gain_of("p25", "p75"), gain_of("n25", "n75"))
    dead_pos, dead_neg = dead_zone("p25", k_pos), dead_zone("n25", k_neg)
    dead = None if dead_pos is None or dead_neg is None else max(dead_pos, dead_neg, key=abs)

    copy = copy_figures(waves, schedule, cases, widths_in, temperature)

    balance = sign_balance(widths_in, widths_out)
    parts = [k_pos, k_neg, balance]
    error = None if None in parts else 100 * max(abs(k_pos / gain - 1), abs(k_neg / gain - 1), abs(balance) / 100)

    figures = [
        ("fs_us", fs), ("k_pos", k_pos), ("k_neg", k_neg),
        ("dead_zone_pos_pct_fs", dead_pos), ("dead_zone_neg_pct_fs", dead_neg), ("dead_zone_pct_fs", dead),
        ("sign_balance_pct", balance), ("k_error_pct", error)]
    for name in KGAIN_CASES:
        if name == "mix":
            figures += [("w_in_mix_dump_us", dump), ("w_in_mix_remove_us", remove)]
        else:
            figures.append((f"w_in_{name}_us", widths_in[name]))
        figures.append((f"w_out_{name}_us", widths_out[name]))
    return figures + copy + reset


# SINK COPY

def state_steps(waves, state, cases, names):
    """|V_C after - V_C before| of each case's input, at the case's two state_at times. A p case must raise V_C
    and an n case lower it, or the inputs were swapped."""
    steps = {}
    for name in names:
        before, after = window(need(cases[name], "state_at", f"case {name}"), f"case {name} state_at")
        step = waves.value(state, after, f"case {name} state_at") - waves.value(state, before, f"case {name} state_at")
        if step * (1 if name.startswith("p") else -1) <= 0:
            raise MeasureError(f"case {name}: V_C moves by {step * 1e3:.6g} mV, the wrong way for a "
                               f"{'dump' if name.startswith('p') else 'removal'}")
        steps[name] = abs(step)
    return steps


def average(waves, name, start, end, what):
    """Time-weighted mean of a column over [start, end]."""
    if end <= start:
        raise MeasureError(f"{what}: empty span [{start:.9g}, {end:.9g}] s")
    waves.check_span(start, end, what)
    column = waves.column(name)
    inside = (waves.time > start) & (waves.time < end)
    times = np.concatenate(([start], waves.time[inside], [end]))
    values = np.concatenate(([np.interp(start, waves.time, column)], column[inside],
                             [np.interp(end, waves.time, column)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


def thermal_voltage(temperature):
    if temperature is None:
        raise MeasureError("the copy figures need the corner's temperature (SIGNOFF_TEMP)")
    if isinstance(temperature, str):
        try:
            temperature = float(temperature)
        except ValueError:
            raise MeasureError(f"temperature {temperature!r} is not a number")
    kelvin = number(temperature, "temperature") + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temperature} C lies below absolute zero")
    return THERMAL_VOLTAGE_PER_KELVIN * kelvin


def copy_slots(copy):
    slots = need(copy, "slots", "copy")
    if not isinstance(slots, list) or len(slots) < 2:
        raise MeasureError("copy: 'slots' must list two or more [start, end] intervals")
    spans = [window(slot, "copy slot") for slot in slots]
    if any(later[0] <= earlier[1] for earlier, later in zip(spans, spans[1:])):
        raise MeasureError("copy: slots must follow one another without overlap")
    return spans


def worst(values):
    """The value of largest magnitude; the first of equal ones."""
    return max(values, key=abs)


def copy_figures(waves, schedule, cases, widths_in, temperature):
    """The ratio I_n / I_p from equal dump and removal widths on C_INT, and how C_M settles and holds.

    A change of the sink's gate voltage dV moves its current by at most dV / U_T, since gm / I_D of a MOS device
    never exceeds 1 / U_T, so the settling and the drift are bounds on the current's change in %.
    """
    state = text(need(schedule, "state", "schedule"), "state")
    copy = need(schedule, "copy", "schedule")
    memory = text(need(copy, "memory", "copy"), "memory")
    period = number(need(copy, "period", "copy"), "copy period")
    if period <= 0:
        raise MeasureError(f"copy: period {period} s is not positive")
    slots = copy_slots(copy)
    thermal = thermal_voltage(temperature)

    steps = state_steps(waves, state, cases, ("p25", "p75", "n25", "n75"))
    rate_p = slope(steps["p75"] - steps["p25"], widths_in["p75"] - widths_in["p25"], "cases p25 and p75")
    rate_n = slope(steps["n75"] - steps["n25"], widths_in["n75"] - widths_in["n25"], "cases n25 and n75")
    copy_ratio = ratio(rate_n, rate_p)

    def span_mean(start, end, shares, what):
        length = end - start
        return average(waves, memory, end - shares[0] * length, end - shares[1] * length, what)

    settling = []
    for start, end in slots:
        what = f"copy slot at {start:.9g} s"
        settling.append(span_mean(start, end, SETTLED_SPAN, what) - span_mean(start, end, EARLIER_SPAN, what))

    # The drift is read over a span in which nothing switches, so that what couples onto C_M from nets whose state
    # differs between two copies does not count as drift.
    quiet_start, quiet_end = window(need(copy, "quiet", "copy"), "copy quiet span")
    edge = QUIET_EDGE * (quiet_end - quiet_start)
    first = average(waves, memory, quiet_start, quiet_start + edge, "copy quiet span")
    last = average(waves, memory, quiet_end - edge, quiet_end, "copy quiet span")
    drift = (last - first) * period / (quiet_end - quiet_start - edge)

    return [
        ("copy_ratio", copy_ratio),
        ("copy_ratio_pct", None if copy_ratio is None else 100 * (copy_ratio - 1)),
        ("copy_settle_pct", 100 * worst(settling) / thermal),
        ("copy_drift_pct", 100 * drift / thermal),
        ("copy_held_mv", 1000 * average(waves, memory, slots[0][1] + HELD_AFTER[0] * (slots[0][1] - slots[0][0]),
                                        slots[0][1] + HELD_AFTER[1] * (slots[0][1] - slots[0][0]), "held C_M")),
    ]


# PWM

def converted_halves(case, name, level):
    """The halves a case converts in, with their windows, as its schedule lists them."""
    listed = need(case, "halves", f"case {name}")
    if not isinstance(listed, list) or not listed or any(half not in HALVES for half in listed) \
            or len(set(listed)) != len(listed):
        raise MeasureError(f"case {name}: halves must list 'pos', 'neg' or both once, got {listed!r}")
    own = "pos" if level > 0 else "neg"
    if len(listed) == 1 and (level == 0 or listed[0] != own):
        raise MeasureError(f"case {name}: a level of {level:g} V converted in the '{listed[0]}' half alone")
    if stray := [half for half in HALVES if half in case and half not in listed]:
        raise MeasureError(f"case {name}: a window for the '{stray[0]}' half, which it does not convert in")
    return {half: window(need(case, half, f"case {name}"), f"case {name} {half} window") for half in listed}


def measure_pwm(waves, schedule):
    supply = text(need(schedule, "supply", "schedule"), "supply")
    output = text(need(schedule, "output", "schedule"), "output")
    cases = named_cases(schedule, ())
    if not cases:
        raise MeasureError("schedule: no cases")

    levels, signed, edges = [], [], []
    missing = {"zero": 0, "main": 0}
    seen = set()
    for name, case in cases.items():
        if not CASE_NAME.fullmatch(name):
            raise MeasureError(f"case name '{name}' may hold only letters, digits and underscores")
        if name.lower() in seen:
            raise MeasureError(f"case {name} appears twice")
        seen.add(name.lower())
        level = number(need(case, "dv", f"case {name}"), f"case {name} dv")
        levels.append(level)
        halves = converted_halves(case, name, level)
        widths = {half: output_width(waves, output, supply, span, f"case {name} {half}")
                  for half, span in halves.items()}

        # a level converted in one half reads from that half alone, as the other holds another level
        if None in widths.values():
            signed.append(None)
        else:
            signed.append(widths.get("pos", 0.0) - widths.get("neg", 0.0))

        probes = case.get("probes")
        if probes is None:
            continue
        for probe in ("zero", "main"):
            signal = text(need(probes, probe, f"case {name} probes"), f"case {name} {probe} probe")
            for half, span in halves.items():
                edge = first_edge(waves, signal, supply, span, f"case {name} {half} {probe} probe")
                if edge is None:
                    missing[probe] += 1
                else:
                    edges.append((f"edge_{probe}_{name}_{half}_us", edge * 1e6))

    full = [width for level, width in zip(levels, signed) if level == 0.5]
    if len(full) != 1:
        raise MeasureError(f"expected one case with dv = 0.5, found {len(full)}")
    fs = full[0]
    if len(set(levels)) < 2:
        raise MeasureError("the line needs cases at two or more levels")

    residual = intercept = None
    if None not in signed:
        levels, signed = np.array(levels), np.array(signed)
        centre = levels - levels.mean()
        gradient = float(np.dot(centre, signed - signed.mean()) / np.dot(centre, centre))
        intercept = float(signed.mean() - gradient * levels.mean())
        residual = float(np.max(np.abs(signed - (gradient * levels + intercept))))

    offset = percent_fs(intercept, fs)
    figures = [
        ("fs_us", fs), ("inl_pct_fs", percent_fs(residual, fs)),
        ("zero_offset_pct_fs", None if offset is None else abs(offset)), ("zero_offset_signed_pct_fs", offset)]
    figures += edges
    if any("probes" in case for case in cases.values()):
        figures += [("zero_edges_missing", missing["zero"]), ("main_edges_missing", missing["main"])]
    return figures + window_terms(waves, schedule, fs)


def first_crossing(waves, margin, window, what):
    found, _, _ = margin_crossings(waves, margin, window, what)
    return found[0] if found else None


def ramp_start(waves, ramp, rise, target, level, end, what):
    """t_on in us: from RUN rising to the ramp's straight part extrapolated back to its start level.

    The line is fitted to the ramp between the RAMP_FIT shares of its travel from the start level to target,
    with the band's ends interpolated, so that a coarse time step still leaves two points.
    """
    bottom, top = (level + share * (target - level) for share in RAMP_FIT)
    values = waves.column(ramp)
    low = first_crossing(waves, values - bottom, (rise, end), what)
    high = None if low is None else first_crossing(waves, values - top, (low, end), what)
    if high is None:
        return None
    inside = (waves.time > low) & (waves.time < high)
    times = np.concatenate(([low], waves.time[inside], [high])) - rise
    gradient, intercept = np.polyfit(times * 1e6, np.concatenate(([bottom], values[inside], [top])), 1)
    return float((level - intercept) / gradient)


def window_terms(waves, schedule, fs):
    """The terms of t_on + FS (1 + VPRE / 0.5 V) + t_d <= 0.9 of the conversion window, in the full-scale half."""
    plan = need(schedule, "full_scale", "schedule")
    what = "full_scale"
    supply = text(need(schedule, "supply", "schedule"), "supply")
    half = window(need(plan, "half", what), f"{what} half")
    span = window(need(plan, "window", what), f"{what} window")
    if not half[0] <= span[0] < span[1] <= half[1]:
        raise MeasureError(f"{what}: the window [{span[0]:.9g}, {span[1]:.9g}] s lies outside its half")
    run, ramp, state, reference, main = (text(need(plan, key, what), f"{what} {key}")
                                         for key in ("run", "ramp", "state", "reference", "main"))

    edges = pulse_edges(waves, run, supply, half, f"{what} run")
    if not edges:
        raise MeasureError(f"{what}: {run} does not rise in [{half[0]:.9g}, {half[1]:.9g}] s")
    rise = edges[0]
    level = waves.value(ramp, rise, what)
    target = waves.value(state, rise, what)
    if target <= level:
        raise MeasureError(f"{what}: the ramp starts at {level:.6g} V, not below V_C at {target:.6g} V")
    vpre = abs(level - waves.value(reference, rise, what))

    # the window ends where RUN falls, so a later crossing or edge counts as none
    late = (rise, span[1])
    crossing = first_crossing(waves, waves.column(ramp) - waves.column(state), late, f"{what} ramp")
    edge = first_edge(waves, main, supply, late, f"{what} main")
    edge = None if edge is None else rise + edge
    t_on = ramp_start(waves, ramp, rise, target, level, span[1], f"{what} ramp")
    t_d = None if crossing is None or edge is None else (edge - crossing) * 1e6
    ramp_time = None if fs is None else fs * (1 + vpre / STATE_FULL_SCALE)
    total = None if t_on is None or ramp_time is None or t_d is None else t_on + ramp_time + t_d
    limit = WINDOW_USE * (span[1] - span[0]) * 1e6
    return [
        ("fs_t_on_us", t_on), ("fs_vpre_mv", vpre * 1e3), ("fs_t_d_us", t_d), ("fs_sum_us", total),
        ("fs_total_us", None if edge is None else (edge - rise) * 1e6), ("fs_window_us", limit),
        ("fs_window_share", None if total is None else total / limit)]


# CHARGE

def measure_charge(waves, schedule):
    supply = text(need(schedule, "supply", "schedule"), "supply")
    state = text(need(schedule, "state", "schedule"), "state")
    fs = full_scale(waves, schedule)
    cases = named_cases(schedule, CHARGE_CASES)

    widths = {}
    for name in CHARGE_CASES:
        (signal, span), = inputs(cases[name], name, 1)
        widths[name] = input_width(waves, supply, signal, span, f"case {name} input")
    steps = state_steps(waves, state, cases, CHARGE_CASES)

    figures = [("fs_us", fs)]
    for sign in "pn":
        low, high = f"{sign}25", f"{sign}75"
        rate = slope(steps[high] - steps[low], widths[high] - widths[low], f"cases {low} and {high}")
        for name in (f"{sign}05", low, high):
            loss = None if rate == 0 else widths[name] - steps[name] / rate
            figures += [
                (f"turn_on_loss_{name}_ns", None if loss is None else loss * 1000),
                (f"turn_on_loss_{name}_pct_fs", percent_fs(loss, fs))]
    return figures


# IDLE

def idle_level(waves, state, reference, entry, name):
    """The preset of one level and V_C - VREF at each of its readings."""
    what = f"idle level {name}"
    level = number(need(entry, "dv", what), f"{what} dv")
    listed = need(entry, "readings", what)
    if not isinstance(listed, list) or len(listed) < 3:
        raise MeasureError(f"{what}: 'readings' must list three or more times")
    times = [number(each, f"{what} readings") for each in listed]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{what}: 'readings' must rise")

    values = np.array([waves.value(state, moment, what) - waves.value(reference, moment, what) for moment in times])
    if abs(values[0] - level) > PRESET_TOLERANCE:
        raise MeasureError(f"{what}: V_C - VREF is {values[0] * 1e3:.4g} mV at the first reading, not within "
                           f"{PRESET_TOLERANCE * 1e3:g} mV of its preset {level * 1e3:g} mV")
    return level, values


def measure_idle(waves, schedule):
    state = text(need(schedule, "state", "schedule"), "state")
    reference = text(need(schedule, "reference", "schedule"), "reference")
    levels = need(schedule, "levels", "schedule")
    if not isinstance(levels, list) or not levels:
        raise MeasureError(f"schedule: 'levels' must list one or more levels, got {levels!r}")

    figures, seen = [], set()
    for entry in levels:
        name = text(need(entry, "name", "idle level"), "idle level name")
        if not CASE_NAME.fullmatch(name):
            raise MeasureError(f"idle level {name}: a name may hold only letters, digits and underscores")
        if name in seen:
            raise MeasureError(f"idle level {name} appears twice")
        seen.add(name)
        level, values = idle_level(waves, state, reference, entry, name)
        drift = np.diff(values)
        worst = max(drift, key=abs)
        figures += [(f"idle_drift_{name}_pct_fs", 100 * float(worst) / STATE_FULL_SCALE),
                    (f"idle_drift_mean_{name}_pct_fs", 100 * float(np.mean(drift)) / STATE_FULL_SCALE)]
        if level == 0:
            continue

        # the share of the state lost over each sample, positive as V_C moves towards VREF; a state that has
        # reached or crossed VREF has no such share
        start = values[:-1]
        lost = None if np.any(start * level <= 0) else 100 * float(np.mean(-drift / start))
        figures.append((f"idle_loss_{name}_pct", lost))
    return figures


# STARTUP

def rise_time(waves, signal, level, end, what):
    """Interpolated first time signal reaches level, before end."""
    margin = waves.column(signal) - level
    reached = np.nonzero((waves.time <= end) & (margin >= 0))[0]
    if len(reached) == 0 or reached[0] == 0:
        raise MeasureError(f"{what}: {signal} does not rise through {level:.6g} V before {end:.9g} s")
    step = reached[0]
    t0, t1 = waves.time[step - 1], waves.time[step]
    v0, v1 = margin[step - 1], margin[step]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def measure_startup(waves, schedule):
    supply = text(need(schedule, "supply", "schedule"), "supply")
    output = text(need(schedule, "output", "schedule"), "output")
    bias = text(need(schedule, "bias", "schedule"), "bias")
    current = text(need(schedule, "current", "schedule"), "current")
    quiet = number(need(schedule, "settled_at", "schedule"), "settled_at")
    first = window(need(need(schedule, "fs", "schedule"), "out", "fs"), "fs window")
    cases = named_cases(schedule, STARTUP_CASES)
    if quiet > first[0]:
        raise MeasureError(f"settled_at {quiet:.9g} s lies after the FS conversion starts")

    # SUPPLY UP
    final_supply = waves.value(supply, quiet, "settled_at")
    if final_supply <= 0:
        raise MeasureError(f"{supply} is {final_supply:.6g} V at settled_at")
    supply_up = rise_time(waves, supply, SUPPLY_UP * final_supply, quiet, "supply ramp")

    # BIAS SETTLED
    final = waves.value(bias, quiet, "settled_at")
    if final <= 0:
        raise MeasureError(f"{bias} is {final:.6g} V at settled_at: the reference has not started")
    span = (waves.time >= supply_up) & (waves.time < quiet)
    band = SETTLE_BAND * final
    times = np.append(waves.time[span], quiet)
    excess = np.append(np.abs(waves.column(bias)[span] - final) - band, -band)
    outside = np.nonzero(excess > 0)[0]
    settled = supply_up
    if len(outside):
        last = outside[-1]
        e0, e1 = excess[last], excess[last + 1]
        settled = times[last] + e0 * (times[last + 1] - times[last]) / (e0 - e1)
    # a bias still moving late in the quiet interval has no final value to settle to
    if settled > (supply_up + quiet) / 2:
        raise MeasureError(f"{bias} settles at {settled:.9g} s, in the second half of the quiet interval "
                           f"[{supply_up:.9g}, {quiet:.9g}] s")

    # CONVERSIONS
    fs = full_scale(waves, schedule)
    (signal, span), = inputs(cases["p25"], "p25", 1)
    widths_in = {"p25": input_width(waves, supply, signal, span, "case p25 input")}
    dump, remove = mix_widths(waves, supply, cases["mix"], column_key(signal))
    widths_in["mix"] = dump - remove
    widths_out = output_widths(waves, output, supply, cases, STARTUP_CASES)

    # the bias kick is read from the FS conversion to the end of the last one
    end = max(window(need(cases[name], "out", f"case {name}"), f"case {name} out window")[1]
              for name in STARTUP_CASES)
    converting = (waves.time >= first[0]) & (waves.time <= end)
    if not np.any(converting):
        raise MeasureError("no samples in the conversions")
    kick = float(np.max(np.abs(waves.column(bias)[converting] - final)))

    return [
        ("ref_settle_us", (settled - supply_up) * 1e6),
        ("iref_na", abs(waves.value(current, quiet, "settled_at")) * 1e9),
        ("bias_v", final),
        ("bias_kick_pct", 100 * kick / final),
        ("fs_us", fs),
        ("sign_balance_pct", sign_balance(widths_in, widths_out)),
        ("w_in_mix_dump_us", dump), ("w_in_mix_remove_us", remove), ("w_out_mix_us", widths_out["mix"]),
        ("w_in_p25_us", widths_in["p25"]), ("w_out_p25_us", widths_out["p25"])]


# COMMAND LINE

BENCHES = {
    "kgain": measure_kgain,
    "kgain50": measure_kgain,
    "pwm": measure_pwm,
    "charge": measure_charge,
    "idle": measure_idle,
    "startup_bias": measure_startup,
}


def measure(schedule_path, run_folder, temperature=None):
    try:
        with open(schedule_path) as file:
            schedule = json.load(file)
    except OSError as error:
        raise MeasureError(f"cannot read schedule {schedule_path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise MeasureError(f"{schedule_path}: not JSON ({error})")

    bench = need(schedule, "bench", "schedule")
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench!r}")
    data = text(need(schedule, "data", "schedule"), "data")
    if os.path.basename(data) != data:
        raise MeasureError(f"data must be a file name in the run folder, got {data!r}")
    waves = Waveforms(os.path.join(run_folder, data))
    check_bounds(waves, schedule)
    if BENCHES[bench] is measure_kgain:
        return measure_kgain(waves, schedule, temperature)
    return BENCHES[bench](waves, schedule)


def format_value(value):
    if value is None:
        return "failed"
    if isinstance(value, int):
        return str(value)
    shown = f"{value:.6f}"
    return "0.000000" if float(shown) == 0 else shown


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise MeasureError("usage: python3 -m bloom_ladder.measure SCHEDULE.json")
        run_folder = os.environ.get("SIGNOFF_DIR")
        if not run_folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(argv[0], run_folder, os.environ.get("SIGNOFF_TEMP"))
    except MeasureError as error:
        print(f"error: {error}")
        return 1

    # an undefined ratio prints as a failed measure, so the figure fails rather than vanishing
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
