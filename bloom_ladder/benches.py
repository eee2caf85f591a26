"""Stimulus schedules of the cell benches and the ngspice decks that run them."""

import dataclasses
import json
from pathlib import Path

from .palmo import build_circuit, load_sizing

BOUNDARY = 0.2  # share of a half taken by the boundary interval
EDGE = 5e-9  # rise and fall of every bench logic signal
INPUT_DELAY = 0.04  # share of a half; an input pulse starts this long after RUN rises, as a neighbour's pulse would
FS_GUESS = 0.13  # share of the period, FS before the bench has measured it
PRINT_STEPS = 100  # print steps of a period; with no tmax, ngspice also caps its step here
FULL_SCALE = 0.5  # volts, V_C - VREF
PWM_LEVELS = tuple(level / 10 for level in range(-5, 6)) + (-1e-3, 1e-3)
IDLE_LEVELS = (0.4, -0.4, 0.0)  # volts from VREF, held in turn
IDLE_SAMPLES = 2  # samples at each idle level
STARTUP_RAMP = 10e-6
STARTUP_DELAY = 40e-6  # from t = 0 to the first sample
MIRROR_DEVICE = "MIRD"  # the bias mirror's diode
# nodes that a run must keep inside the supply, or the post script voids it
BOUNDED = ("v(vc)", "v(xdut.ramp)", "v(xdut.vh)", "v(xdut.vl)")
START_LEVELS = {"pos": "v(xdut.vl)", "neg": "v(xdut.vh)"}
MEMORY = "v(xdut.cm)"  # C_M, the sink copy's memory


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
    def window_length(self):
        return self.half - self.boundary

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

    def nth(self, index):
        """(sample, phase, positive) of a half counted from the start; S is high in the even ones."""
        sample, rest = divmod(index, 4)
        return sample, "AB"[rest // 2], rest % 2 == 0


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
    """S, RUN and CONV over a number of halves, S high in the even ones.

    converting lists the halves with CONV high, every half when None. RUN pulses in every half, as a filter drives
    it. The cell reads RUN in the integrate phase too, where its steering joins the common node to V_C only once RUN
    has risen.
    """

    def __init__(self, timing, halves, converting=None):
        self.timing, self.halves = timing, halves
        t = timing
        self.end = t.start + halves * t.half
        self.s, self.run, self.conv = Wave("s"), Wave("run"), Wave("conv")
        on = set(range(halves) if converting is None else converting)
        if stray := sorted(index for index in on if not 0 <= index < halves):
            raise ValueError(f"conv: halves {stray} lie outside the {halves} halves of the run")
        for index in range(halves):
            start = t.half_start(*t.nth(index))
            if index % 2 == 0:
                self.s.pulse(start, start + t.half - EDGE)
            self.run.pulse(start + t.boundary, start + t.half - EDGE)

        # CONV moves with S, at the start of the boundary interval, so that the copy has the whole interval
        for first in sorted(index for index in on if index - 1 not in on):
            last = first
            while last + 1 in on:
                last += 1
            rise = t.half_start(*t.nth(first))
            fall = self.end if last + 1 == halves else t.half_start(*t.nth(last + 1))
            self.conv.pulse(rise, fall - EDGE)

    def sources(self):
        return [("VS", "S", "0", self.s.pwl(self.end)), ("VRUN", "RUN", "0", self.run.pwl(self.end)),
                ("VCONV", "CONV", "0", self.conv.pwl(self.end))]


def phase_a(samples):
    """The halves of phase A in each sample, where a cell that integrates in phase B converts."""
    return [4 * sample + offset for sample in samples for offset in (0, 1)]


class MeasuredPulses:
    """Input pulses on one logic signal, each as wide as a fraction of the FS that the same run measures.

    The source starts with widths from a guess of FS. The run pauses after the FS conversion, and the control lines
    rewrite the pulse ends from the measured FS before it resumes, so every edge keeps its breakpoints. A
    behavioural source that ends each pulse from a bench timer has no breakpoint there, and ngspice stepped over
    one such end in a single step of 94 ns. Any XSPICE model in the deck, such as a one-shot, added about 45% to the
    Newton iterations of the whole run.
    """

    def __init__(self, name):
        self.name = name
        self.pulses = []

    @property
    def source_name(self):
        return f"V{self.name.upper()}"

    def pulse(self, start, fraction):
        if not 0 < fraction < 1:
            raise ValueError(f"{self.name}: fraction {fraction} of FS lies outside (0, 1)")
        if start <= 0:
            raise ValueError(f"{self.name}: pulse starts at {time_text(start)} s, not after t = 0")
        self.pulses.append((start, fraction))

    def check(self, timing, end):
        """Every FS up to the conversion window must keep the pulses apart and inside the run."""
        pulses = sorted(self.pulses)
        longest = timing.window_length
        for (earlier, fraction), (later, _) in zip(pulses, pulses[1:]):
            if later < earlier + fraction * longest + 2 * EDGE:
                raise ValueError(f"{self.name}: pulses at {time_text(earlier)} and {time_text(later)} s may overlap")
        if pulses and end < pulses[-1][0] + pulses[-1][1] * longest + 2 * EDGE:
            raise ValueError(f"{self.name}: the run ends at {time_text(end)} s, before the last pulse may end")

    def points(self, fs, end, high="{vdd}"):
        """(time, level) corners for a given FS, levels as text."""
        pulses = sorted(self.pulses)
        points = [(0.0, "0")]
        for start, fraction in pulses:
            stop = start + fraction * fs
            points += [(start, "0"), (start + EDGE, high), (stop, high), (stop + EDGE, "0")]
        points.append((end, "0"))
        for (earlier, _), (later, _) in zip(points, points[1:]):
            if later <= earlier:
                raise ValueError(f"{self.name}: corners at {time_text(earlier)} and {time_text(later)} s are out of "
                                 f"order for FS = {time_text(fs)} s")
        return points

    def source(self, timing, end):
        self.check(timing, end)
        return (self.source_name, self.name.upper(), "0", pwl_text(self.points(fs_guess_for(timing), end)))

    def rewrite(self, end):
        """Control lines that set the pulse ends from the vector fs_first and the level from vdd_level.

        The corners go to alter as a vector, because a $& substitution keeps only six digits, 1 ns at 260 us.
        """
        lines, corners = [], ["0 0"]
        for index, (start, fraction) in enumerate(sorted(self.pulses)):
            stop, fall = f"{self.name}_stop{index}", f"{self.name}_fall{index}"
            lines += [f"let {stop} = {time_text(start)}+{fraction:g}*fs_first", f"let {fall} = {stop}+{EDGE:g}"]
            corners += [f"{time_text(start)} 0", f"{time_text(start + EDGE)} vdd_level", f"{stop} vdd_level",
                        f"{fall} 0"]
        corners.append(f"{time_text(end)} 0")
        vector = f"{self.name}_corners"
        return lines + [f"compose {vector} values {' '.join(corners)}",
                        f"alter @{self.source_name.lower()}[pwl] = {vector}"]


def fs_guess_for(timing):
    return FS_GUESS * timing.period


def measured_fs_lines(fs_window, pause, tran, inputs, end):
    """Runs tran up to pause, measures FS in fs_window and sets the inputs from it, then resumes.

    A missing FS pulse leaves the guessed widths, as the post script then has no FS and fails the figures that
    need it. The supply level is the largest VDD so far, because the start-up bench ramps VDD from 0 V.
    """
    fs_start, _ = fs_window
    rewrites = [line for wave in inputs for line in wave.rewrite(end)]
    return [
        f"stop when time > {time_text(pause)}",
        tran,
        "let vdd_level = vecmax(v(vdd))",
        "let half = vdd_level/2",
        "let fs_first = 0",
        f"meas tran fs_first trig v(out) val=$&half rise=1 td={time_text(fs_start)} "
        f"targ v(out) val=$&half fall=1 td={time_text(fs_start)}",
        "if fs_first > 0",
        *rewrites,
        "end",
        "delete all",
        "resume",
    ]


def preset_level(fs_stop, end, ramp=0.0):
    """VREF + 0.5 V for the FS conversion, VREF after it. A ramp brings the level up from 0 V with the supply."""
    full = f"{{vdd/2+{FULL_SCALE:g}}}"
    start = [(0.0, "0"), (ramp, full)] if ramp else [(0.0, full)]
    return pwl_text(start + [(fs_stop, full), (fs_stop + EDGE, "{vdd/2}"), (end, "{vdd/2}")])


def preset_switch(level):
    """V_C is preset through an ideal switch of the bench, which is open outside PRE."""
    return [f"SPRE VC {level} PRE 0 presw", ".model presw sw vt={vdd/2} vh=0.1 ron=100 roff=1e12"]


def written(vectors):
    """The bench's own vectors and every bounded node."""
    return list(vectors) + [vector for vector in BOUNDED if vector not in vectors]


def save_line(vectors, currents=()):
    """Keeps only what the deck writes or measures. Keeping every node at every time step cost up to 3% of a run."""
    return "save " + " ".join(written(vectors) + list(currents))


def data_lines(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(written(vectors))]


def reset_entry(timing, index, name):
    """Where the reset figure reads a converting half: the ramp as RUN rises, the start level late in the window."""
    sample, phase, positive = timing.nth(index)
    start, end = timing.window(sample, phase, positive)
    return {"name": name, "half": "pos" if positive else "neg", "run": start, "settled": end - timing.boundary / 8}


def reset_plan(timing, halves):
    """halves are (half index, case name) of the converting halves."""
    return {"ramp": "v(xdut.ramp)", "reference": "v(vref)", "levels": dict(START_LEVELS),
            "halves": [reset_entry(timing, index, name) for index, name in halves]}


# KGAIN AND KGAIN50

# (case, sign of the state, integrating halves with input and fraction of FS, converting half), halves counted from
# t = 0. Half 0 converts FS. A state converts in the half right after its integration, whose S has the state's sign,
# so a positive state integrates in an S-low half and a negative one in an S-high half. Half 5 idles so that the
# negative cases start in an S-high half. Mix dumps in an S-high half, removes in the S-low half after it and
# converts in the next S-high half.
KGAIN_PLAN = (
    ("p25", True, [(1, "xip", 0.25)], 2),
    ("p75", True, [(3, "xip", 0.75)], 4),
    ("n25", False, [(6, "xin", 0.25)], 7),
    ("n75", False, [(8, "xin", 0.75)], 9),
    ("mix", True, [(10, "xip", 0.75), (11, "xin", 0.5)], 12),
)
KGAIN_SUPPLY_HALVES = (1, 5)  # p25 and p75: two integrations and two conversions
KGAIN_IDLE_HALF = 5


def planned_run(timing, plan):
    """Clocks, bench preset, inputs, run end and case entries of a plan whose half 0 converts FS.

    Halves count from timing.start. V_C is preset to VREF + 0.5 V from t = 0 up to half 0, and input widths are
    fractions of the FS that half 0 converts.
    """
    t = timing

    def start_of(index):
        return t.half_start(*t.nth(index))

    def window_of(index):
        return list(t.window(*t.nth(index)))

    converting = [0] + [out for *_, out in plan]
    last = max(converting)
    # one idle half past the last conversion, so that the sources outlast the run
    clocks = Clocks(t, last + 2, converting=converting)
    preset = Wave("preset")
    xip, xin = MeasuredPulses("xip"), MeasuredPulses("xin")
    waves = {"xip": xip, "xin": xin}
    preset.pulse(0.0, start_of(0) + t.boundary / 4)

    cases = []
    for case, positive, inputs, out in plan:
        if t.nth(out)[2] != positive:
            raise ValueError(f"case {case} converts in a half whose S has the other sign")
        if inputs[-1][0] + 1 != out:
            raise ValueError(f"case {case} does not convert in the half after its last input")

        # V_C back to VREF in the boundary interval before the first integrating half. The switch closes on the S
        # edge, so that the simulator takes both disturbances in one run of short steps.
        reset = start_of(inputs[0][0])
        preset.pulse(reset, reset + t.boundary * 3 / 4)
        entry = {"name": case, "inputs": [], "out": window_of(out)}
        for index, signal, fraction in inputs:
            window = window_of(index)
            pulse_start = window[0] + INPUT_DELAY * t.half
            waves[signal].pulse(pulse_start, fraction)
            entry["inputs"].append({"signal": f"v({signal})", "window": window})
        if len(inputs) == 1:
            # V_C before and after the input, for the copy's current ratio, as in the charge bench
            window = window_of(inputs[0][0])
            entry["state_at"] = [window[0] + INPUT_DELAY * t.half / 2, window[1] - t.boundary / 2]
        cases.append(entry)

    end = start_of(last + 1) + t.boundary / 8
    return clocks, preset, xip, xin, end, cases


def kgain_schedule(timing, k, name="kgain"):
    """Sources and windows of the gain bench."""
    t = timing
    clocks, preset, xip, xin, end, cases = planned_run(t, KGAIN_PLAN)
    fs_window = list(t.window(*t.nth(0)))
    converting = [0] + [out for *_, out in KGAIN_PLAN]
    reset = reset_plan(t, [(0, "fs")] + [(out, case) for case, *_, out in KGAIN_PLAN])
    # The sink copies the source in the boundary interval of every converting half. The first half starts from the
    # operating point, whose C_M has not been set by a copy of the running cell, so its slot is left out.
    # The drift is read in the window of the idle half, where nothing switches.
    starts = [t.half_start(*t.nth(index)) for index in converting]
    idle_start, idle_end = t.window(*t.nth(KGAIN_IDLE_HALF))
    copy = {"memory": MEMORY, "period": t.period,
            "slots": [[start, start + t.boundary] for start in starts if start > 0],
            "quiet": [idle_start + t.boundary / 4, idle_end - t.boundary / 4]}
    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)", "state": "v(vc)",
                "k_programmed": k, "bounded": list(BOUNDED), "fs": {"out": fs_window}, "cases": cases,
                "reset": reset, "copy": copy}
    return clocks, preset, xip, xin, end, schedule


def integrating_sources(clocks, xip, xin, preset, fs_stop, rate):
    """Sources of a bench that integrates inputs on an undriven V_C, preset through the bench switch."""
    return clocks.sources() + [
        xip.source(clocks.timing, clocks.end),
        xin.source(clocks.timing, clocks.end),
        ("VPRE", "PRE", "0", preset.pwl(clocks.end)),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
        ("VSET", "VSET", "0", preset_level(fs_stop, clocks.end)),
    ]


def integrating_run(timing, fs_window, end, clocks, xip, xin):
    """The one transient run of an integrating bench, paused after the FS conversion to set the inputs."""
    return measured_fs_lines(fs_window, fs_window[1] + timing.boundary / 2,
                             f"tran {time_text(timing.step)} {time_text(end)}", (xip, xin), clocks.end)


def kgain_deck(cell, k, timing=Timing(), name="kgain", rate=False):
    clocks, preset, xip, xin, end, schedule = kgain_schedule(timing, k, name)
    fs_window = schedule["fs"]["out"]
    supply_from, supply_to = (timing.half_start(*timing.nth(index)) for index in KGAIN_SUPPLY_HALVES)
    sources = integrating_sources(clocks, xip, xin, preset, fs_window[1], rate)
    vectors = ["v(out)", "v(xip)", "v(xin)", "v(vdd)", "v(vc)", "v(vref)", MEMORY]
    lines = [
        *preset_switch("VSET"),
        ".control",
        save_line(vectors, ["i(vdd)"]),
        *integrating_run(timing, fs_window, end, clocks, xip, xin),
        # four halves holding two integrations and two conversions, a sample's worth of activity at 10 kHz
        f"meas tran idd_avg avg i(vdd) from={time_text(supply_from)} to={time_text(supply_to)}",
        "let idd_ua = -idd_avg*1e6",
        "print idd_ua",
        *data_lines(name, vectors),
        ".endc",
    ]
    return sources, lines, schedule


def kgain50_deck(cell, k):
    return kgain_deck(cell, k, Timing(period=20e-6), name="kgain50", rate=True)


# PWM

def level_name(level):
    return f"dv_{'m' if level < 0 else 'p'}{abs(level) * 1000:g}mv".replace(".", "p")


def default_two_halves(levels):
    """The bench's level at VREF, which has no sign; every level of a caller's own list.

    A caller's list converts each level in both halves, since a reader of its runs may look for a pulse in the half
    of the other sign.
    """
    if tuple(levels) != PWM_LEVELS:
        return tuple(levels)
    # VREF +- 1 mV convert in their own half, as every other level; the injection run (bloom_ladder.inject)
    # converts them in both halves
    return tuple(level for level in levels if level == 0)


def pwm_schedule(timing, levels=PWM_LEVELS, name="pwm", two_halves=None):
    """Levels of V_C, each converted in the half of its own sign or, for those in two_halves, in both halves.

    Positive levels take S-high halves and negative ones S-low halves, in order of size; the levels in two_halves
    follow, each in an S-high half and the S-low half after it. V_C moves in the first quarter of the boundary
    interval.
    """
    if list(levels).count(FULL_SCALE) != 1:
        raise ValueError(f"the levels need one full-scale level of {FULL_SCALE} V")
    if any(abs(level) > FULL_SCALE for level in levels):
        raise ValueError(f"a level lies beyond +-{FULL_SCALE} V")
    if len({level_name(level) for level in levels}) != len(levels):
        raise ValueError("two levels share a case name")
    two_halves = default_two_halves(levels) if two_halves is None else tuple(two_halves)
    if stray := [level for level in two_halves if level not in levels]:
        raise ValueError(f"two-half levels {stray} are not among the levels")
    if any(level == 0 for level in levels if level not in two_halves):
        raise ValueError("the level at VREF has no sign, so it needs both halves")

    # levels of each half
    positive = sorted((level for level in levels if level > 0 and level not in two_halves), key=abs)
    negative = sorted((level for level in levels if level < 0 and level not in two_halves), key=abs)
    slots = []
    for rank in range(max(len(positive), len(negative))):
        slots.append([positive[rank]] if rank < len(positive) else [])
        slots.append([negative[rank]] if rank < len(negative) else [])
    for level in levels:
        if level in two_halves:
            slots += [[level], [level]]

    t = timing
    # V_C is driven, so nothing integrates and CONV stays high; one spare half lets the sources outlast the run
    clocks = Clocks(t, len(slots) + 1)
    points, cases = [], {}
    # an empty half holds the level before it, or the first level at the start
    level = next(held[0] for held in slots if held)
    for index, held in enumerate(slots):
        start = t.half_start(*t.nth(index))
        level = held[0] if held else level
        value = f"{{vdd/2{level:+.10g}}}"
        if not points:
            points.append((0.0, value))
        elif value != points[-1][1]:
            # from the S edge on, which the simulator resolves anyway
            points.append((start, points[-1][1]))
            points.append((start + t.boundary / 4, value))
        if held:
            half = "pos" if index % 2 == 0 else "neg"
            case = cases.setdefault(level, {"name": level_name(level), "dv": level, "halves": [],
                                            "probes": {"zero": "v(xdut.zero)", "main": "v(xdut.main)"}})
            case["halves"].append(half)
            case[half] = list(t.window(*t.nth(index)))
    end = t.half_start(*t.nth(len(slots))) + t.boundary / 8
    points.append((clocks.end, points[-1][1]))

    # the terms of the window budget (R18) are read in the half that converts full scale
    window = cases[FULL_SCALE]["pos"]
    full_scale = {"half": [window[0] - t.boundary, window[1]], "window": window, "run": "v(run)",
                  "ramp": "v(xdut.ramp)", "state": "v(vc)", "reference": "v(vref)", "main": "v(xdut.main)"}
    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)",
                "bounded": list(BOUNDED), "cases": [cases[level] for level in levels], "full_scale": full_scale}
    return clocks, pwl_text(points), end, schedule


def pwm_deck(cell, k, timing=Timing(), name="pwm", rate=False, levels=PWM_LEVELS, two_halves=None):
    clocks, vc, end, schedule = pwm_schedule(timing, levels, name, two_halves)
    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", "0"),
        ("VXIN", "XIN", "0", "0"),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
        ("VVC", "VC", "0", vc),
    ]
    vectors = ["v(out)", "v(vdd)", "v(xdut.zero)", "v(xdut.main)", "v(vc)", "v(vref)", "v(run)"]
    lines = [
        ".control",
        save_line(vectors),
        f"tran {time_text(timing.step)} {time_text(end)}",
        *data_lines(name, vectors),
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
    # CONV high for the FS half alone, so that every later half integrates
    clocks = Clocks(t, 8, converting=[0])
    preset = Wave("preset")
    xip, xin = MeasuredPulses("xip"), MeasuredPulses("xin")
    fs_window = list(t.window(*halves[0]))
    preset.pulse(0.0, t.half_start(*halves[0]) + t.boundary / 4)

    plan = [("n05", 0.05), ("p05", 0.05), ("n25", 0.25), ("p25", 0.25), ("n75", 0.75), ("p75", 0.75)]
    cases = []
    for (case, fraction), half in zip(plan, halves[1:]):
        sample, phase, positive = half
        if positive != (case[0] == "p"):
            raise ValueError(f"case {case} falls in a half of the other sign")
        start = t.half_start(*half)
        # closed on the S edge, as in kgain
        preset.pulse(start, start + t.boundary * 3 / 4)
        window_start, window_end = t.window(*half)
        pulse_start = window_start + INPUT_DELAY * t.half
        wave = xip if positive else xin
        wave.pulse(pulse_start, fraction)
        cases.append({"name": case, "inputs": [{"signal": f"v({wave.name})", "window": [window_start, window_end]}],
                      "state_at": [window_start + INPUT_DELAY * t.half / 2, window_end - t.boundary / 2]})
    end = t.half_start(*halves[len(plan) + 1]) + t.boundary / 8
    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)", "state": "v(vc)",
                "bounded": list(BOUNDED), "fs": {"out": fs_window}, "cases": cases}
    return clocks, preset, xip, xin, end, schedule


def charge_deck(cell, k, timing=Timing(), name="charge", rate=False):
    clocks, preset, xip, xin, end, schedule = charge_schedule(timing, name)
    fs_window = schedule["fs"]["out"]
    sources = integrating_sources(clocks, xip, xin, preset, fs_window[1], rate)
    vectors = ["v(out)", "v(xip)", "v(xin)", "v(vdd)", "v(vc)"]
    lines = [
        *preset_switch("VSET"),
        ".control",
        save_line(vectors),
        *integrating_run(timing, fs_window, end, clocks, xip, xin),
        *data_lines(name, vectors),
        ".endc",
    ]
    return sources, lines, schedule


# IDLE

def idle_tag(level):
    return "vref" if level == 0 else level_name(level).removeprefix("dv_")


def idle_schedule(timing, levels=IDLE_LEVELS, samples=IDLE_SAMPLES, name="idle"):
    """V_C preset to each level in turn and left undriven over a number of samples, each converting in phase A.

    V_C is read early in the first boundary interval of every sample, just after CONV has risen with S, so that each
    interval between readings holds exactly one sample's events, one CONV rise and its copy slot included; the half
    after the last sample converts too, for the last interval. The bench switch closes after the last reading of the level
    before, from 3/16 to 7/16 of the boundary interval, and the level's first reading follows the release. The
    switch holds V_C while the steering follower and CMP_MAIN slew to the new level: released after 1/8 of the
    interval, V_C went on moving by 0.9 mV for 0.8 us at ss_hot, which the first drift then counted.
    """
    t = timing
    tags = [idle_tag(level) for level in levels]
    if len(set(tags)) != len(tags):
        raise ValueError("two idle levels share a name")
    if samples < 2:
        raise ValueError("an idle level needs two or more samples")
    count = len(levels) * samples
    clocks = Clocks(t, 4 * count + 1, converting=phase_a(range(count)) + [4 * count])
    preset = Wave("preset")
    held = [(0.0, f"{{vdd/2{levels[0]:+.10g}}}")]
    entries = []
    for rank, (level, tag) in enumerate(zip(levels, tags)):
        first = rank * samples
        close = t.half_start(first, "A", True) + t.boundary * 3 / 16
        release = t.half_start(first, "A", True) + t.boundary * 7 / 16
        if rank:
            # the preset level moves with the switch's own edge, so that it adds no breakpoints
            held += [(close, held[-1][1]), (close + EDGE, f"{{vdd/2{level:+.10g}}}")]
        # the first level holds V_C from t = 0, so that the operating point has a defined state
        preset.pulse(close if rank else 0.0, release)
        later = range(first + 1, first + samples + 1)
        readings = [release + t.boundary / 32] + [t.half_start(sample, "A", True) + t.boundary / 8 for sample in later]
        entries.append({"name": tag, "dv": level, "readings": readings})
    end = entries[-1]["readings"][-1] + t.boundary / 8
    held.append((clocks.end, held[-1][1]))
    schedule = {"bench": name, "data": f"{name}.dat", "supply": "v(vdd)", "bounded": list(BOUNDED), "state": "v(vc)",
                "reference": "v(vref)", "levels": entries}
    return clocks, preset, pwl_text(held), end, schedule


def idle_deck(cell, k, timing=Timing(), name="idle", rate=False, levels=IDLE_LEVELS, samples=IDLE_SAMPLES):
    clocks, preset, held, end, schedule = idle_schedule(timing, levels, samples, name)
    sources = clocks.sources() + [
        ("VXIP", "XIP", "0", "0"),
        ("VXIN", "XIN", "0", "0"),
        ("VPRE", "PRE", "0", preset.pwl(clocks.end)),
        ("VDD", "VDD", "0", "{vdd}"),
        ("VREF", "VREF", "0", "{vdd/2}"),
        ("VRATE", "RATE", "0", "{vdd}" if rate else "0"),
        ("VSET", "VSET", "0", held),
    ]
    vectors = ["v(vc)", "v(vdd)", "v(vref)"]
    lines = [
        *preset_switch("VSET"),
        ".control",
        save_line(vectors),
        f"tran {time_text(timing.step)} {time_text(end)}",
        *data_lines(name, vectors),
        ".endc",
    ]
    return sources, lines, schedule


# STARTUP

def mirror_current(cell):
    """The drain-current probe of the bias mirror's diode, named by the model the cell draws it with."""
    found = [device for device in build_circuit(load_sizing(cell)).devices if device.name == MIRROR_DEVICE]
    if len(found) != 1:
        raise ValueError(f"{cell}: expected one device {MIRROR_DEVICE}, found {len(found)}")
    device = found[0]
    return f"@m.xdut.x{device.prefix.lower()}{device.name.lower()}.msky130_fd_pr__{device.model}[id]"


def probe_guard(vector, what):
    """Control lines that stop ngspice with exit status 1 when vector is missing.

    ngspice logs a probe of a device it does not have, goes on and exits 0, and wrdata then writes nothing.
    """
    return ["let probe_points = 0", f"let probe_points = length({vector})", "if probe_points = 0",
            f"echo error: no probe of {what}", "quit 1", "end"]


# (case, sign of the state, integrating halves with input and fraction of FS, converting half) as in KGAIN_PLAN,
# halves counted from the first sample. CONV stays low from half 1 to half 3, so the mix removal in half 3 follows
# the single copy of half 0's boundary interval, the first after power-up.
STARTUP_PLAN = (
    ("mix", True, [(2, "xip", 0.75), (3, "xin", 0.5)], 4),
    ("p25", True, [(5, "xip", 0.25)], 6),
)


def startup_schedule(timing, current, name="startup", ramp=STARTUP_RAMP):
    """VDD, VREF and the preset level ramp from 0 V; from the first sample on, FS, mix and p25 as in kgain."""
    t = timing
    if t.start < ramp:
        raise ValueError(f"the first sample starts at {t.start} s, inside the {ramp} s supply ramp")
    clocks, preset, xip, xin, end, cases = planned_run(t, STARTUP_PLAN)
    schedule = {"bench": "startup_bias", "data": f"{name}.dat", "supply": "v(vdd)", "output": "v(out)",
                "bounded": list(BOUNDED), "bias": "v(xdut.bg)", "current": current, "settled_at": t.start,
                "fs": {"out": list(t.window(*t.nth(0)))}, "cases": cases}
    return clocks, preset, xip, xin, end, schedule


def startup_deck(cell, k, timing=Timing(start=STARTUP_DELAY), name="startup", rate=False, ramp=STARTUP_RAMP,
                 current=None):
    current = mirror_current(cell) if current is None else current
    clocks, preset, xip, xin, end, schedule = startup_schedule(timing, current, name, ramp)
    fs_window = schedule["fs"]["out"]

    def ramped(value):
        return pwl_text([(0.0, "0"), (ramp, value), (clocks.end, value)])

    sources = clocks.sources() + [
        xip.source(timing, clocks.end),
        xin.source(timing, clocks.end),
        ("VPRE", "PRE", "0", preset.pwl(clocks.end)),
        ("VDD", "VDD", "0", ramped("{vdd}")),
        ("VREF", "VREF", "0", ramped("{vdd/2}")),
        ("VRATE", "RATE", "0", ramped("{vdd}") if rate else "0"),
        ("VSET", "VSET", "0", preset_level(fs_window[1], clocks.end, ramp)),
    ]
    lines = [
        *preset_switch("VSET"),
        ".control",
        # the reference current is a device probe, so this bench runs on the schematic only
        f"save all {current}",
        *integrating_run(timing, fs_window, end, clocks, xip, xin),
        *probe_guard(current, "the drain current of the mirror diode"),
        *data_lines(name, ["v(vdd)", "v(xdut.bg)", "v(out)", "v(xip)", "v(xin)", current]),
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
