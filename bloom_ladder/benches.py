"""Stimulus schedules of the cell benches and the ngspice decks that run them."""

import dataclasses
import json
from pathlib import Path

BOUNDARY = 0.08  # share of a half taken by the boundary interval
EDGE = 5e-9  # rise and fall of every bench logic signal
INPUT_DELAY = 0.04  # share of a half; an input pulse starts this long after RUN rises, as a neighbour's pulse would
FS_GUESS = 0.13  # share of the period, FS before the bench has measured it
PRINT_STEPS = 100  # print steps of a period; with no tmax, ngspice also caps its step here
FULL_SCALE = 0.5  # volts, V_C - VREF
PWM_LEVELS = tuple(level / 10 for level in range(-5, 6)) + (-1e-3, 1e-3)
CHARGE_FRACTIONS = {"f05": 0.05, "f25": 0.25, "f75": 0.75}
IDLE_SAMPLES = 6
STARTUP_RAMP = 10e-6
STARTUP_LEVEL = 0.25  # volts above VREF converted after start-up
STARTUP_DELAY = 40e-6  # from t = 0 to the converting sample
MIRROR_CURRENT = "@m.xdut.xmmird.msky130_fd_pr__pfet_01v8[id]"  # drain current of the bias mirror's diode


@dataclasses.dataclass(frozen=True)
class Timing:
    period: float = 100e-6
    start: float = 0.0  # the first sample begins here, with every clock low before it

    @property
    def half(self):
        return self.period / 4

    @property
    def boundary(self):
        return BOUNDARY * self.half

    @property
    def step(self):
        return self.period / PRINT_STEPS

    def half_start(self, sample, phase, positive):
        """Start of a half. phase is "A" or "B"."""
        return self.start + sample * self.period + (phase == "B") * self.period / 2 + (not positive) * self.half

    def window(self, sample, phase, positive):
        """The conversion window of a half, where RUN is high."""
        start = self.half_start(sample, phase, positive)
        return start + self.boundary, start + self.half

    def halves(self, samples):
        """(sample, phase, positive) of every half in order."""
        return [(sample, phase, positive) for sample in range(samples) for phase in "AB" for positive in (True, False)]


def time_text(time):
    return f"{time:.10g}"


def pwl_text(points):
    """points are (time, level) with a number or an expression as level. Equal neighbours at one printed time merge."""
    kept = []
    for time, level in points:
        if kept and time_text(time) == time_text(kept[-1][0]):
            if level != kept[-1][1]:
                raise ValueError(f"two levels at {time_text(time)} s")
            continue
        if kept and time < kept[-1][0]:
            raise ValueError(f"time goes back from {time_text(kept[-1][0])} to {time_text(time)} s")
        kept.append((time, level))
    return "pwl(" + " ".join(f"{time_text(time)} {level}" for time, level in kept) + ")"


class Wave:
    """A logic level as a piecewise-linear source between 0 and {vdd}. A pulse that starts at 0 is high from t = 0."""

    def __init__(self, name, low=True):
        self.name = name
        self.pulses = []
        self.low = low

    def pulse(self, start, stop):
        if stop <= start:
            raise ValueError(f"{self.name}: empty pulse at {start}")
        if start < 0:
            raise ValueError(f"{self.name}: pulse starts before t = 0")
        self.pulses.append((start, stop))

    def pwl(self, end, scale="vdd"):
        self.pulses.sort()
        for (_, stop), (start, _) in zip(self.pulses, self.pulses[1:]):
            if start < stop + EDGE:
                raise ValueError(f"{self.name}: pulses overlap at {start}")
        last_low = self.pulses[-1][1] + EDGE if self.pulses else 0.0
        if last_low > end and time_text(last_low) != time_text(end):
            raise ValueError(f"{self.name}: the last pulse ends after {time_text(end)} s")
        points = [(0.0, 0)]
        for start, stop in self.pulses:
            if start == 0:
                points = [(0.0, 1)]
            else:
                points += [(start, 0), (start + EDGE, 1)]
            points += [(stop, 1), (stop + EDGE, 0)]
        points.append((end, 0))
        if not self.low:
            points = [(time, 1 - level) for time, level in points]
        return pwl_text([(time, f"{{{level}*{scale}}}" if level else "0") for time, level in points])


class Clocks:
    """S, RUN and CONV of a cell that converts in phase A and integrates in phase B.

    conversions lists the samples whose phase A converts, every sample when None; convert_always holds CONV high
    from the first boundary interval to the end.
    """

    def __init__(self, timing, samples, convert_always=False, conversions=None):
        self.timing, self.samples = timing, samples
        self.end = timing.start + samples * timing.period
        self.s, self.run, self.conv = Wave("s"), Wave("run"), Wave("conv")
        t = timing
        for sample, phase, positive in t.halves(samples):
            start = t.half_start(sample, phase, positive)
            if positive:
                self.s.pulse(start, start + t.half - EDGE)
            self.run.pulse(start + t.boundary, start + t.half - EDGE)

        # CONV moves in the middle of the boundary interval, after the ramp and the steering node have been reset
        if convert_always:
            self.conv.pulse(t.start + t.boundary / 2, self.end - EDGE)
        else:
            for sample in range(samples) if conversions is None else conversions:
                start = t.half_start(sample, "A", True) + t.boundary / 2
                self.conv.pulse(start, start + t.period / 2 - EDGE)

    def sources(self):
        return [("VS", "S", "0", self.s.pwl(self.end)), ("VRUN", "RUN", "0", self.run.pwl(self.end)),
                ("VCONV", "CONV", "0", self.conv.pwl(self.end))]


def param_pwl(wave, end):
    """A pwl whose pulse ends may be expressions, for widths that the deck computes.

    A pulse that starts at 0 is high from t = 0.
    """
    pulses = sorted(wave.pulses, key=lambda pulse: pulse[0])
    for (earlier, _), (later, _) in zip(pulses, pulses[1:]):
        if later <= earlier + EDGE:
            raise ValueError(f"{wave.name}: pulses start at {time_text(earlier)} and {time_text(later)} s")
    if pulses and end <= pulses[-1][0] + EDGE:
        raise ValueError(f"{wave.name}: the run ends at {time_text(end)} s, before the last pulse")

    points = [] if pulses and pulses[0][0] == 0 else ["0 0"]
    for start, stop in pulses:
        if start < 0:
            raise ValueError(f"{wave.name}: pulse starts before t = 0")
        if start == 0:
            points.append("0 {vdd}")
        else:
            points += [f"{time_text(start)} 0", f"{time_text(start + EDGE)} {{vdd}}"]
        points += [f"{{{stop}}} {{vdd}}", f"{{{stop}+{EDGE:g}}} 0"]
    points.append(f"{time_text(end)} 0")
    return "pwl(" + " ".join(points) + ")"


def fs_guess_for(timing):
    return FS_GUESS * timing.period


def preset_level(fs_stop, end):
    """VREF + 0.5 V for the FS conversion, VREF after it."""
    full = f"{{vdd/2+{FULL_SCALE:g}}}"
    return pwl_text([(0.0, full), (fs_stop, full), (fs_stop + EDGE, "{vdd/2}"), (end, "{vdd/2}")])


def preset_switch(level):
    """V_C is preset through an ideal switch of the bench, which is open outside PRE."""
    return [f"SPRE VC {level} PRE 0 presw", ".model presw sw vt={vdd/2} vh=0.1 ron=100 roff=1e12"]


def data_lines(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(vectors)]


def measured_fs_lines(fs_window, first_end, step):
    """A first run up to the FS conversion; the input widths of the second run are fractions of it."""
    fs_start, _ = fs_window
    return [
        f"tran {time_text(step)} {time_text(first_end)}",
        "let half = v(vdd)[0]/2",
        f"meas tran fs_first trig v(out) val=$&half rise=1 td={time_text(fs_start)} "
        f"targ v(out) val=$&half fall=1 td={time_text(fs_start)}",
        "alterparam fs_guess=$&fs_first",
        "reset",
    ]


# KGAIN AND KGAIN50

def kgain_schedule(timing, fs_guess, k, name="kgain"):
    """Sources and windows of the gain bench. Input widths are fractions of fs_guess, a parameter the deck sets from its first run."""
    samples = 7
    clocks = Clocks(timing, samples)
    t = timing
    preset = Wave("preset")
    xip, xin = Wave("xip"), Wave("xin")
    cases = []

    def integrate(sample, positive, fraction_name, wave):
        start = t.window(sample, "B", positive)[0] + INPUT_DELAY * t.half
        wave.pulses.append((start, f"{time_text(start)}+{fraction_name}*fs_guess"))
        return [start, t.window(sample, "B", positive)[1]]

    # full scale: preset V_C to VREF + 0.5 V through phase B of sample 0, convert in sample 1
    preset.pulse(t.half_start(0, "B", True) + t.boundary / 4, t.half_start(1, "A", True) + t.boundary / 4)
    fs_window = list(t.window(1, "A", True))

    plan = [("p25", [(True, "f25")], True), ("p75", [(True, "f75")], True), ("n25", [(False, "f25")], False),
            ("n75", [(False, "f75")], False), ("mix", [(True, "f75"), (False, "f50")], True)]
    for index, (case, inputs, out_positive) in enumerate(plan):
        sample = index + 1
        # V_C back to VREF at the start of the integrating phase
        reset_start = t.half_start(sample, "B", True)
        preset.pulse(reset_start + t.boundary / 4, reset_start + t.boundary * 3 / 4)
        entry = {"name": case, "inputs": [], "out": list(t.window(sample + 1, "A", out_positive))}
        for positive, fraction in inputs:
            wave = xip if positive else xin
            window = integrate(sample, positive, fraction, wave)
            entry["inputs"].append({"signal": f"v({wave.name})", "window": window})
        cases.append(entry)

    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)", "k_programmed": k,
                "fs": {"out": fs_window}, "cases": cases}
    return clocks, preset, xip, xin, schedule


def kgain_deck(cell, k, timing=Timing(), name="kgain", rate=False, fs_guess=None):
    fs_guess = fs_guess_for(timing) if fs_guess is None else fs_guess
    clocks, preset, xip, xin, schedule = kgain_schedule(timing, fs_guess, k, name)
    end = clocks.end
    fs_stop = schedule["fs"]["out"][1]
    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", param_pwl(xip, end)),
        ("VXIN", "XIN", "0", param_pwl(xin, end)),
        ("VPRE", "PRE", "0", preset.pwl(end)),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
        ("VSET", "VSET", "0", preset_level(fs_stop, end)),
    ]
    lines = [
        f".param fs_guess={fs_guess:g} f25=0.25 f75=0.75 f50=0.5",
        *preset_switch("VSET"),
        ".control",
        *measured_fs_lines(schedule["fs"]["out"], fs_stop + timing.boundary / 2, timing.step),
        f"tran {time_text(timing.step)} {time_text(end)}",
        f"meas tran idd_avg avg i(vdd) from={time_text(timing.start + 5 * timing.period)} "
        f"to={time_text(timing.start + 6 * timing.period)}",
        "let idd_ua = -idd_avg*1e6",
        "print idd_ua",
        *data_lines(name, ["v(out)", "v(xip)", "v(xin)", "v(vdd)", "v(vc)"]),
        ".endc",
    ]
    return sources, lines, schedule


def kgain50_deck(cell, k):
    return kgain_deck(cell, k, Timing(period=20e-6), name="kgain50", rate=True)


# PWM

def level_name(level):
    return f"dv_{'m' if level < 0 else 'p'}{abs(level) * 1000:g}mv".replace(".", "p")


def pwm_schedule(timing, levels=PWM_LEVELS, name="pwm"):
    """One level in each phase, converted in both of its halves; V_C moves early in the boundary interval."""
    if list(levels).count(FULL_SCALE) != 1:
        raise ValueError(f"the levels need one full-scale level of {FULL_SCALE} V")
    if any(abs(level) > FULL_SCALE for level in levels):
        raise ValueError(f"a level lies beyond +-{FULL_SCALE} V")
    if len({level_name(level) for level in levels}) != len(levels):
        raise ValueError("two levels share a case name")
    t = timing
    phases = [(index // 2, "AB"[index % 2]) for index in range(len(levels))]
    # V_C is driven, so nothing integrates: CONV stays high and both phases convert, which halves the run
    clocks = Clocks(t, -(-len(levels) // 2), convert_always=True)
    points, cases = [], []
    for level, (sample, phase) in zip(levels, phases):
        start = t.half_start(sample, phase, True)
        value = f"{{vdd/2{level:+.10g}}}"
        if points:
            points.append((start + t.boundary / 8, points[-1][1]))
            points.append((start + t.boundary * 3 / 8, value))
        else:
            points.append((0.0, value))
        cases.append({"name": level_name(level), "dv": level,
                      "pos": list(t.window(sample, phase, True)), "neg": list(t.window(sample, phase, False)),
                      "probes": {"zero": "v(xdut.zero)", "main": "v(xdut.main)"}})
    end = t.window(*phases[-1], False)[1] + t.boundary / 8
    points.append((clocks.end, points[-1][1]))
    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)", "cases": cases}
    return clocks, pwl_text(points), end, schedule


def pwm_deck(cell, k, timing=Timing(), name="pwm", rate=False, levels=PWM_LEVELS):
    clocks, vc, end, schedule = pwm_schedule(timing, levels, name)
    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", "0"),
        ("VXIN", "XIN", "0", "0"),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
        ("VVC", "VC", "0", vc),
    ]
    lines = [
        ".control",
        f"tran {time_text(timing.step)} {time_text(end)}",
        *data_lines(name, ["v(out)", "v(vdd)", "v(xdut.zero)", "v(xdut.main)", "v(vc)"]),
        ".endc",
    ]
    return sources, lines, schedule


# CHARGE

def charge_schedule(timing, name="charge"):
    """FS in the first positive half from a preset V_C, then one integrating half for each case.

    V_C is reset to VREF before each case.
    """
    t = timing
    halves = t.halves(2)
    clocks = Clocks(t, 2, conversions=[])
    # CONV high for the FS half alone, so that every later half integrates
    clocks.conv.pulse(t.half_start(*halves[0]) + t.boundary / 2, t.half_start(*halves[1]) + t.boundary / 2)
    preset = Wave("preset")
    xip, xin = Wave("xip"), Wave("xin")
    fs_window = list(t.window(*halves[0]))
    preset.pulse(0.0, t.half_start(*halves[0]) + t.boundary / 4)

    plan = [("n05", "f05"), ("p05", "f05"), ("n25", "f25"), ("p25", "f25"), ("n75", "f75"), ("p75", "f75")]
    cases = []
    for (case, fraction), half in zip(plan, halves[1:]):
        sample, phase, positive = half
        if positive != (case[0] == "p"):
            raise ValueError(f"case {case} falls in a half of the other sign")
        start = t.half_start(*half)
        preset.pulse(start + t.boundary / 4, start + t.boundary * 3 / 4)
        window_start, window_end = t.window(*half)
        pulse_start = window_start + INPUT_DELAY * t.half
        wave = xip if positive else xin
        wave.pulses.append((pulse_start, f"{time_text(pulse_start)}+{fraction}*fs_guess"))
        cases.append({"name": case, "inputs": [{"signal": f"v({wave.name})", "window": [window_start, window_end]}],
                      "state_at": [window_start + INPUT_DELAY * t.half / 2, window_end - t.boundary / 2]})
    end = t.half_start(*halves[len(plan) + 1]) + t.boundary / 8
    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)", "state": "v(vc)",
                "fs": {"out": fs_window}, "cases": cases}
    return clocks, preset, xip, xin, end, schedule


def charge_deck(cell, k, timing=Timing(), name="charge", rate=False, fs_guess=None):
    fs_guess = fs_guess_for(timing) if fs_guess is None else fs_guess
    clocks, preset, xip, xin, end, schedule = charge_schedule(timing, name)
    fs_stop = schedule["fs"]["out"][1]
    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", param_pwl(xip, clocks.end)),
        ("VXIN", "XIN", "0", param_pwl(xin, clocks.end)),
        ("VPRE", "PRE", "0", preset.pwl(clocks.end)),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
        ("VSET", "VSET", "0", preset_level(fs_stop, clocks.end)),
    ]
    parameters = " ".join(f"{key}={value:g}" for key, value in CHARGE_FRACTIONS.items())
    lines = [
        f".param fs_guess={fs_guess:g} {parameters}",
        *preset_switch("VSET"),
        ".control",
        *measured_fs_lines(schedule["fs"]["out"], fs_stop + timing.boundary / 2, timing.step),
        f"tran {time_text(timing.step)} {time_text(end)}",
        *data_lines(name, ["v(out)", "v(xip)", "v(xin)", "v(vdd)", "v(vc)"]),
        ".endc",
    ]
    return sources, lines, schedule


# IDLE

def idle_schedule(timing, samples=IDLE_SAMPLES, name="idle"):
    """V_C held at VREF until early in the first boundary interval, then read at the same point of every sample."""
    t = timing
    clocks = Clocks(t, samples + 1)
    release = t.start + t.boundary / 4
    readings = [t.half_start(sample, "A", True) + t.boundary * 3 / 8 for sample in range(samples + 1)]
    end = readings[-1] + t.boundary / 8
    preset = Wave("preset")
    preset.pulse(0.0, release)
    schedule = {"bench": name, "data": f"{name}.dat", "state": "v(vc)", "samples": readings}
    return clocks, preset, end, schedule


def idle_deck(cell, k, timing=Timing(), name="idle", rate=False, samples=IDLE_SAMPLES):
    clocks, preset, end, schedule = idle_schedule(timing, samples, name)
    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", "0"),
        ("VXIN", "XIN", "0", "0"),
        ("VPRE", "PRE", "0", preset.pwl(clocks.end)),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
    ]
    lines = [
        *preset_switch("VREF"),
        ".control",
        f"tran {time_text(timing.step)} {time_text(end)}",
        *data_lines(name, ["v(vc)", "v(vdd)"]),
        ".endc",
    ]
    return sources, lines, schedule


# STARTUP

def startup_schedule(timing, name="startup", level=STARTUP_LEVEL, ramp=STARTUP_RAMP):
    """VDD, VREF and the preset level ramp from 0 V; one sample converts V_C = VREF + level in phase A."""
    t = timing
    if t.start < ramp:
        raise ValueError(f"the converting sample starts at {t.start} s, inside the {ramp} s supply ramp")
    clocks = Clocks(t, 1, conversions=[0])
    preset = Wave("preset")
    preset.pulse(0.0, t.half_start(0, "A", True) + t.boundary / 4)
    end = t.window(0, "A", False)[1] + t.boundary / 8
    schedule = {"bench": "startup_bias", "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)",
                "bias": "v(xdut.bg)", "current": MIRROR_CURRENT, "settled_at": t.start, "level": level,
                "out": {"pos": list(t.window(0, "A", True)), "neg": list(t.window(0, "A", False))}}
    return clocks, preset, end, schedule


def startup_deck(cell, k, timing=Timing(start=STARTUP_DELAY), name="startup", rate=False, level=STARTUP_LEVEL,
                 ramp=STARTUP_RAMP):
    clocks, preset, end, schedule = startup_schedule(timing, name, level, ramp)

    def ramped(value):
        return pwl_text([(0.0, "0"), (ramp, value), (clocks.end, value)])

    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", "0"),
        ("VXIN", "XIN", "0", "0"),
        ("VPRE", "PRE", "0", preset.pwl(clocks.end)),
        ("VDD", "VDD", "0", ramped("{vdd}")),
        ("VREF", "VREF", "0", ramped("{vdd/2}")),
        ("VRATE", "RATE", "0", ramped("{vdd}") if rate else "0"),
        ("VSET", "VSET", "0", ramped(f"{{vdd/2{level:+g}}}")),
    ]
    lines = [
        *preset_switch("VSET"),
        ".control",
        # the reference current is a device probe, so this bench runs on the schematic only
        f"save all {schedule['current']}",
        f"tran {time_text(timing.step)} {time_text(end)}",
        *data_lines(name, ["v(vdd)", "v(xdut.bg)", "v(out)", schedule["current"]]),
        ".endc",
    ]
    return sources, lines, schedule


def plain_deck(title, cell_ports, cell, sources, lines, models=None, temp=None, vdd=None, include=None):
    """A deck for direct ngspice runs while designing; signoff's runs use the xschem testbench."""
    out = [f"* {title}"]
    if models:
        out.append(f".lib {models}")
    if include:
        out.append(f".include {include}")
    if temp is not None:
        out.append(f".temp {temp}")
    if vdd is not None:
        out.append(f".param vdd={vdd}")
    out.append("xdut " + " ".join("0" if port == "VSS" else port for port in cell_ports) + f" {cell}")
    out += [f"{name} {plus} {minus} {value}" for name, plus, minus, value in sources]
    out += lines
    out.append(".end")
    return "\n".join(out) + "\n"


def write_schedule(schedule, path):
    Path(path).write_text(json.dumps(schedule, indent=1) + "\n")
