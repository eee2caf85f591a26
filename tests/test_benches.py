import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bloom_ladder import benches, measure
from bloom_ladder.benches import EDGE, Timing, Wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "benches"
VDD = 1.8
K = 9 / 11
HIGH = 0.9 * VDD
LOW = 0.1 * VDD

DECKS = {
    "kgain": lambda: benches.kgain_deck("palmo_cell", K),
    "kgain50": lambda: benches.kgain50_deck("palmo_cell", K),
    "pwm": lambda: benches.pwm_deck("palmo_cell", K),
    "charge": lambda: benches.charge_deck("palmo_cell", K),
    "idle": lambda: benches.idle_deck("palmo_cell", K),
    "startup": lambda: benches.startup_deck("palmo_cell", K),
}


# DECK READING

def parameters(lines):
    names = {"vdd": VDD}
    for line in lines:
        if line.startswith(".param"):
            for pair in line.split()[1:]:
                key, value = pair.split("=")
                names[key] = float(value)
    return names


def number(token, names):
    if token.startswith("{"):
        return float(eval(token[1:-1], {"__builtins__": {}}, names))
    return float(token)


def pwl(value, names):
    match = re.fullmatch(r"pwl\((.*)\)", value)
    assert match, value
    tokens = match[1].split()
    assert len(tokens) % 2 == 0, value
    return [(number(t, names), number(v, names)) for t, v in zip(tokens[::2], tokens[1::2])]


def rewritten_inputs(lines, fs):
    """The input sources as the deck's control lines rewrite them once the run has measured FS = fs."""
    names = {"fs_first": fs, "vdd_level": VDD}
    vectors, found = {}, {}
    for line in lines:
        if match := re.fullmatch(r"let (\w+_(?:stop|fall)\d+) = (.+)", line):
            names[match[1]] = float(eval(match[2], {"__builtins__": {}}, names))
        elif match := re.fullmatch(r"compose (\w+) values (.*)", line):
            vectors[match[1]] = [names[token] if token in names else float(token) for token in match[2].split()]
        elif match := re.fullmatch(r"alter @v(\w+)\[pwl\] = (\w+)", line):
            values = vectors[match[2]]
            found[match[1].upper()] = list(zip(values[::2], values[1::2]))
    return found


def waves(deck, fs=None):
    """Every source as (time, level) points; with fs, the inputs as the run sets them from that FS."""
    sources, lines, schedule = deck
    names = parameters(lines)
    found = {}
    for name, plus, minus, value in sources:
        if value.startswith("pwl("):
            found[plus] = pwl(value, names)
        else:
            level = number(value, names)
            found[plus] = [(0.0, level), (1.0, level)]
    if fs is not None:
        found.update(rewritten_inputs(lines, fs))
    return found


def level(points, moment):
    times, values = zip(*points)
    return float(np.interp(moment, times, values))


def levels_over(points, start, end):
    """Every level the source takes in [start, end], corners included."""
    inside = [value for moment, value in points if start <= moment <= end]
    return inside + [level(points, start), level(points, end)]


def high_over(points, start, end):
    """High over a window, leaving out one edge at each end, where RUN and S move."""
    return min(levels_over(points, start + EDGE, end - EDGE)) > HIGH


def low_over(points, start, end):
    return max(levels_over(points, start + EDGE, end - EDGE)) < LOW


def tran_end(lines):
    ends = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    assert ends
    return ends[-1]


# PWL WRITERS

def test_pulse_from_zero_is_high_at_start_once():
    wave = Wave("s")
    wave.pulse(0.0, 1e-6)
    points = pwl(wave.pwl(2e-6), {"vdd": VDD})
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[0] == (0.0, VDD)


def test_pulse_ending_at_the_run_end_gives_one_end_point():
    wave = Wave("run")
    wave.pulse(1e-6, 0.7e-3 - EDGE)
    points = pwl(wave.pwl(0.1e-3 * 7), {"vdd": VDD})
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[-1][1] == 0


def test_pulse_past_the_end_fails():
    wave = Wave("run")
    wave.pulse(1e-6, 2e-6)
    with pytest.raises(ValueError, match="ends after"):
        wave.pwl(2e-6)


def test_overlapping_pulses_fail():
    wave = Wave("run")
    wave.pulse(1e-6, 2e-6)
    wave.pulse(2e-6, 3e-6)
    with pytest.raises(ValueError, match="overlap"):
        wave.pwl(5e-6)


def test_measured_pulses_start_from_the_guess():
    pulses = benches.MeasuredPulses("xip")
    pulses.pulse(3e-6, 0.25)
    pulses.pulse(30e-6, 0.75)
    t = Timing(period=40e-6)
    name, plus, minus, value = pulses.source(t, 60e-6)
    assert (name, plus, minus) == ("VXIP", "XIP", "0")
    points = pwl(value, {"vdd": VDD})
    guess = benches.FS_GUESS * t.period
    assert [moment for moment, high in points if high == VDD] == pytest.approx(
        [3e-6 + EDGE, 3e-6 + 0.25 * guess, 30e-6 + EDGE, 30e-6 + 0.75 * guess], rel=0, abs=1e-15)


def test_measured_pulses_rewrite_from_the_measured_fs():
    pulses = benches.MeasuredPulses("xin")
    pulses.pulse(30e-6, 0.5)
    pulses.pulse(3e-6, 0.25)
    lines = pulses.rewrite(60e-6)
    points = rewritten_inputs(lines, 8e-6)["XIN"]
    expected = [(0.0, 0), (3e-6, 0), (3e-6 + EDGE, VDD), (5e-6, VDD), (5e-6 + EDGE, 0),
                (30e-6, 0), (30e-6 + EDGE, VDD), (34e-6, VDD), (34e-6 + EDGE, 0), (60e-6, 0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-15)


@pytest.mark.parametrize("start, fraction, words", [(3e-6, 1.0, "outside"), (3e-6, 0.0, "outside"),
                                                     (0.0, 0.25, "not after")])
def test_measured_pulse_out_of_range_fails(start, fraction, words):
    with pytest.raises(ValueError, match=words):
        benches.MeasuredPulses("xip").pulse(start, fraction)


def test_measured_pulses_out_of_order_fail():
    pulses = benches.MeasuredPulses("xip")
    pulses.pulse(3e-6, 0.75)
    pulses.pulse(10e-6, 0.25)
    with pytest.raises(ValueError, match="out of order"):
        pulses.points(10e-6, 60e-6)


# the conversion window of 20 us is the longest FS: 0.75 of it ends at 18 us, and 0.25 of it at 45 us
@pytest.mark.parametrize("pulses, words", [([(3e-6, 0.75), (18.005e-6, 0.25)], "may overlap"),
                                           ([(3e-6, 0.25), (40e-6, 0.75)], "before the last pulse"),
                                           ([(3e-6, 0.25), (45e-6, 0.25)], "before the last pulse")])
def test_measured_pulses_that_a_long_fs_would_spoil_fail(pulses, words):
    wave = benches.MeasuredPulses("xip")
    for start, fraction in pulses:
        wave.pulse(start, fraction)
    with pytest.raises(ValueError, match=words):
        wave.check(Timing(), 50e-6)


@pytest.mark.parametrize("pulses", [[(3e-6, 0.75), (18.015e-6, 0.25)], [(3e-6, 0.25), (44.985e-6, 0.25)]])
def test_measured_pulses_just_clear_of_a_long_fs_pass(pulses):
    wave = benches.MeasuredPulses("xip")
    for start, fraction in pulses:
        wave.pulse(start, fraction)
    wave.check(Timing(), 50e-6)


@pytest.mark.parametrize("bench", DECKS)
@pytest.mark.parametrize("fs", [5e-6, 20e-6])
def test_every_source_rises_in_time(bench, fs):
    deck = DECKS[bench]()
    for node, points in waves(deck, fs * (0.2 if bench == "kgain50" else 1)).items():
        times = [moment for moment, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), node


@pytest.mark.parametrize("bench", DECKS)
def test_decks_leave_models_and_options_to_signoff(bench):
    sources, lines, _ = DECKS[bench]()
    text = "\n".join(lines).lower()
    for word in (".lib", ".temp", ".option", ".subckt", ".include"):
        assert word not in text
    assert all(" tmax" not in line and len(line.split()) == 3 for line in lines if line.startswith("tran "))


@pytest.mark.parametrize("bench", ["kgain", "kgain50", "pwm", "charge", "idle"])
def test_decks_keep_what_they_write_and_measure(bench):
    sources, lines, schedule = DECKS[bench]()
    (save,) = [line for line in lines if line.startswith("save ")]
    kept = set(save.split()[1:])
    (data,) = [line for line in lines if line.startswith("wrdata ")]
    read = set(data.split()[2:])
    for line in lines:
        if line.startswith(("meas ", "let ")):
            read |= set(re.findall(r"[vi]\([\w.]+\)", line))
    assert read <= kept, sorted(read - kept)
    assert lines.index(save) < min(index for index, line in enumerate(lines) if line.startswith(("tran ", "stop ")))


# KGAIN AND KGAIN50

def kgain_times(schedule):
    times = list(schedule["fs"]["out"])
    for case in schedule["cases"]:
        times += case["out"]
        for each in case["inputs"]:
            times += each["window"]
    return np.array(times)


def test_kgain_cases_are_those_measure_reads():
    _, _, schedule = DECKS["kgain"]()
    assert [case["name"] for case in schedule["cases"]] == list(measure.KGAIN_CASES)


def test_kgain50_is_kgain_five_times_faster():
    slow_sources, slow_lines, slow = DECKS["kgain"]()
    fast_sources, fast_lines, fast = DECKS["kgain50"]()
    assert np.allclose(kgain_times(fast) * 5, kgain_times(slow), rtol=0, atol=1e-12)
    for node in ("XIP", "XIN"):
        fast_points = np.array(rewritten_inputs(fast_lines, 2e-6)[node])
        slow_points = np.array(rewritten_inputs(slow_lines, 10e-6)[node])
        assert np.allclose(fast_points[:, 0] * 5, slow_points[:, 0], rtol=0, atol=5 * EDGE), node
    assert tran_end(fast_lines) * 5 == pytest.approx(tran_end(slow_lines))
    steps = [float(line.split()[1]) for line in fast_lines if line.startswith("tran ")]
    assert all(step == pytest.approx(20e-6 / benches.PRINT_STEPS) for step in steps)
    assert dict((name, value) for name, _, _, value in fast_sources)["VRATE"] == "{vdd}"
    assert dict((name, value) for name, _, _, value in slow_sources)["VRATE"] == "0"


@pytest.mark.parametrize("bench", ["kgain", "kgain50"])
def test_kgain_windows_sit_in_their_halves(bench):
    deck = DECKS[bench]()
    schedule = deck[2]
    fs = (20e-6 if bench == "kgain" else 4e-6) * 0.9
    source = waves(deck, fs)
    start, end = schedule["fs"]["out"]
    assert high_over(source["S"], start, end) and high_over(source["CONV"], start, end)
    assert low_over(source["PRE"], start, end)
    for case in schedule["cases"]:
        start, end = case["out"]
        positive = case["name"] != "n25" and case["name"] != "n75"
        assert high_over(source["CONV"], start, end), case["name"]
        assert (high_over if positive else low_over)(source["S"], start, end), case["name"]
        for each in case["inputs"]:
            start, end = each["window"]
            node = each["signal"][2:-1].upper()
            assert low_over(source["CONV"], start, end), case["name"]
            assert level(source[node], start) < LOW and level(source[node], end) < LOW, case["name"]
            assert max(levels_over(source[node], start, end)) == VDD, case["name"]


def kgain_run(bench):
    """The deck, schedule, timing and source levels of kgain or kgain50, inputs set from an FS of 0.18 T."""
    deck = DECKS[bench]()
    t = Timing(period=100e-6 if bench == "kgain" else 20e-6)
    return deck, deck[2], t, waves(deck, 0.18 * t.period)


@pytest.mark.parametrize("bench", ["kgain", "kgain50"])
def test_kgain_reads_the_copy_drift_where_nothing_switches(bench):
    deck, schedule, t, source = kgain_run(bench)
    start, end = schedule["copy"]["quiet"]
    assert end - start > t.half / 2
    window = t.window(*t.nth(benches.KGAIN_IDLE_HALF))
    assert window[0] < start < end < window[1]
    for name in ("CONV", "XIP", "XIN"):
        assert low_over(source[name], start, end), name
    assert high_over(source["RUN"], start, end)


@pytest.mark.parametrize("bench", ["kgain", "kgain50"])
def test_kgain_converts_in_the_half_after_its_integration(bench):
    deck, schedule, t, source = kgain_run(bench)
    halves = [list(t.window(*t.nth(index))) for index in range(14)]
    converting = {0}
    for case in schedule["cases"]:
        out = halves.index(case["out"])
        spans = [halves.index(each["window"]) for each in case["inputs"]]
        assert spans == list(range(out - len(spans), out)), case["name"]
        converting.add(out)
        # V_C is reset in the boundary interval before the first integrating half and left alone after it
        reset_start = t.half_start(*t.nth(spans[0]))
        assert level(source["PRE"], reset_start + t.boundary / 2) == VDD, case["name"]
        assert low_over(source["PRE"], halves[spans[0]][0], case["out"][1]), case["name"]
    mix = next(case for case in schedule["cases"] if case["name"] == "mix")
    dump, remove = (halves.index(each["window"]) for each in mix["inputs"])
    assert dump % 2 == 0 and remove % 2 == 1 and halves.index(mix["out"]) % 2 == 0
    assert converting == {0, 2, 4, 7, 9, 12}
    for index, span in enumerate(halves[:13]):
        # CONV holds over the boundary interval too, where the sink copies the source
        assert (high_over if index in converting else low_over)(source["CONV"], span[0] - t.boundary, span[1]), index
        assert high_over(source["RUN"], *span), index
        # RUN is low over the boundary interval before each window
        assert low_over(source["RUN"], span[0] - t.boundary, span[0]), index
    # CONV moves only with S, at the start of a boundary interval
    for moment, _ in source["CONV"][1:-1]:
        offset = (moment - t.start) % t.half
        assert min(offset, t.half - offset) <= EDGE * 1.001, moment


@pytest.mark.parametrize("name, period", [("kgain", 100e-6), ("kgain50", 20e-6)])
def test_kgain_runs_are_short(name, period):
    # the run takes 3.25625 periods, and one more half (0.25 periods) would pass 3.3
    _, lines, schedule = DECKS[name]()
    ends = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    (pause,) = [float(line.split()[-1]) for line in lines if line.startswith("stop when time >")]
    assert len(ends) == 1
    assert pause <= 0.3 * period
    assert ends[0] <= 3.3 * period

    # the run must still hold every window that a figure reads, and the FS conversion must end before the pause
    assert schedule["fs"]["out"][1] <= pause
    assert max(case["out"][1] for case in schedule["cases"]) <= ends[0]
    assert max(half["settled"] for half in schedule["reset"]["halves"]) <= ends[0]
    t = Timing(period=period)
    (meas,) = [line for line in lines if line.startswith("meas tran idd_avg")]
    assert f"from={benches.time_text(t.half)} to={benches.time_text(5 * t.half)}" in meas


@pytest.mark.parametrize("bench", ["kgain", "kgain50", "charge", "startup"])
def test_one_run_pauses_between_the_fs_conversion_and_the_first_input(bench):
    sources, lines, schedule = DECKS[bench]()
    control = lines[lines.index(".control") + 1:]
    stop = next(index for index, line in enumerate(control) if line.startswith("stop when"))
    assert [line for line in control if line.startswith("tran ")] == [control[stop + 1]]
    pause = float(re.fullmatch(r"stop when time > (\S+)", control[stop])[1])
    t = Timing(period=20e-6 if bench == "kgain50" else 100e-6)
    first = min(each["window"][0] for case in schedule["cases"] for each in case["inputs"])
    first += benches.INPUT_DELAY * t.half
    assert schedule["fs"]["out"][1] < pause < first
    # the rewrite happens only with a measured FS, and the pause is cleared before the run resumes
    measured = control.index("let fs_first = 0")
    test, end = control.index("if fs_first > 0"), control.index("end")
    assert measured < test < end and control[test + 1:end]
    assert all(line.startswith(("let ", "compose ", "alter ")) for line in control[test + 1:end])
    assert control[end + 1:end + 3] == ["delete all", "resume"]
    assert sorted(re.findall(r"alter @(\w+)\[pwl\]", "\n".join(control))) == ["vxin", "vxip"]


@pytest.mark.parametrize("period", [100e-6, 20e-6])
def test_clocks_run_in_every_half_after_the_boundary_interval(period):
    t = Timing(period=period)
    assert t.boundary == pytest.approx(0.2 * period / 4) and t.window_length == pytest.approx(0.8 * period / 4)
    for converting in ([1, 2, 5], None):
        clocks = benches.Clocks(t, 8, converting=converting)
        found = [moment for pulse in clocks.run.pulses for moment in pulse]
        expected = [moment for index in range(8) for moment in (index * t.half + t.boundary, (index + 1) * t.half - EDGE)]
        assert found == pytest.approx(expected, rel=0, abs=1e-15)


def test_clocks_merge_neighbouring_conversions():
    t = Timing()
    clocks = benches.Clocks(t, 8, converting=[1, 2, 5, 7])
    found = [moment for pulse in clocks.conv.pulses for moment in pulse]
    assert found == pytest.approx([
        t.half, 3 * t.half - EDGE,
        5 * t.half, 6 * t.half - EDGE,
        7 * t.half, 8 * t.half - EDGE], rel=0, abs=1e-12)


@pytest.mark.parametrize("converting", [[8], [-1]])
def test_clocks_conversion_outside_the_run_fails(converting):
    with pytest.raises(ValueError, match="outside"):
        benches.Clocks(Timing(), 8, converting=converting)


# PWM

def test_pwm_cases_cover_the_levels():
    _, _, schedule = DECKS["pwm"]()
    levels = sorted(case["dv"] for case in schedule["cases"])
    assert levels == sorted([step / 10 for step in range(-5, 6)] + [-1e-3, 1e-3])
    assert [case["dv"] for case in schedule["cases"]].count(0.5) == 1
    assert len({case["name"] for case in schedule["cases"]}) == 13
    for case in schedule["cases"]:
        assert case["probes"] == {"zero": "v(xdut.zero)", "main": "v(xdut.main)"}


def test_pwm_windows_sit_in_their_halves_at_their_level():
    deck = DECKS["pwm"]()
    source = waves(deck)
    schedule = deck[2]
    windows = []
    for case in schedule["cases"]:
        name, dv = case["name"], case["dv"]
        expected = ["pos", "neg"] if dv == 0 else ["pos" if dv > 0 else "neg"]
        assert case["halves"] == expected, name
        assert not [half for half in ("pos", "neg") if half in case and half not in expected], name
        for half in case["halves"]:
            span = case[half]
            windows.append(span)
            assert (high_over if half == "pos" else low_over)(source["S"], *span), name
            assert high_over(source["RUN"], *span), name
            assert high_over(source["CONV"], *span), name
            held = levels_over(source["VC"], span[0] - Timing().boundary / 2, span[1])
            assert all(value == pytest.approx(VDD / 2 + dv) for value in held), name
    windows.sort()
    assert all(later[0] > earlier[1] for earlier, later in zip(windows, windows[1:]))
    # every half of the run converts a level
    assert len(windows) == 14 and windows[-1][1] == pytest.approx(14 * Timing().half)
    assert windows[-1][1] <= tran_end(deck[1]) < windows[-1][1] + Timing().boundary


@pytest.mark.parametrize("levels", [benches.PWM_LEVELS, (-0.2, 0.5, 1e-3)])
def test_pwm_full_scale_half_carries_run_and_window(levels):
    deck = benches.pwm_deck("palmo_cell", K, levels=levels)
    source = waves(deck)
    sources, lines, schedule = deck
    t = Timing()
    (full,) = [case for case in schedule["cases"] if case["dv"] == 0.5]
    plan = schedule["full_scale"]
    assert plan["window"] == full["pos"]
    start, end = plan["half"]
    assert plan["window"][0] - start == pytest.approx(t.boundary) and end == plan["window"][1]
    assert end - start == pytest.approx(t.half)
    assert low_over(source["RUN"], start, plan["window"][0]) and high_over(source["RUN"], *plan["window"])
    assert level(source["RUN"], start) == 0 and level(source["RUN"], end) == 0
    assert all(level(source["VC"], moment) == pytest.approx(VDD / 2 + 0.5) for moment in plan["window"])
    (data,) = [line for line in lines if line.startswith("wrdata ")]
    for key in ("run", "ramp", "state", "reference", "main"):
        assert plan[key] in data.split()[2:], key


def test_pwm_custom_levels_convert_in_both_halves():
    levels = (0.5, -0.45, -0.1)
    schedule = benches.pwm_schedule(Timing(), levels)[-1]
    assert [case["halves"] for case in schedule["cases"]] == [["pos", "neg"]] * 3
    schedule = benches.pwm_schedule(Timing(), levels, two_halves=())[-1]
    assert [case["halves"] for case in schedule["cases"]] == [["pos"], ["neg"], ["neg"]]


def test_pwm_one_sign_leaves_the_other_halves_empty():
    clocks, vc, end, schedule = benches.pwm_schedule(Timing(), (0.5, -0.45, -0.1), two_halves=())
    t = Timing()
    cases = {case["name"]: case for case in schedule["cases"]}
    assert cases["dv_m100mv"]["neg"] == list(t.window(*t.nth(1)))
    assert cases["dv_p500mv"]["pos"] == list(t.window(*t.nth(0)))
    assert cases["dv_m450mv"]["neg"] == list(t.window(*t.nth(3)))
    assert end == pytest.approx(t.half_start(*t.nth(4)) + t.boundary / 8)
    # the empty S-high half 2 holds the level before it
    assert level(pwl(vc, {"vdd": VDD}), t.half_start(*t.nth(2)) + t.half / 2) == pytest.approx(VDD / 2 - 0.1)


@pytest.mark.parametrize("levels, words", [
    ((0.4, -0.5), "full-scale"),
    ((0.5, 0.5, 0.0), "full-scale"),
    ((0.5, 0.6), "beyond"),
    ((0.5, 1e-3, 1e-3), "share"),
])
def test_pwm_wrong_levels_fail(levels, words):
    with pytest.raises(ValueError, match=words):
        benches.pwm_schedule(Timing(), levels)


@pytest.mark.parametrize("two_halves, words", [((0.2,), "not among"), ((), "no sign")])
def test_pwm_wrong_two_half_levels_fail(two_halves, words):
    with pytest.raises(ValueError, match=words):
        benches.pwm_schedule(Timing(), (0.5, 0.0, -0.3), two_halves=two_halves)


# CHARGE

@pytest.mark.parametrize("fs", [5e-6, 20e-6])
def test_charge_inputs_integrate_between_their_readings(fs):
    deck = DECKS["charge"]()
    source = waves(deck, fs)
    schedule = deck[2]
    assert sorted(case["name"] for case in schedule["cases"]) == sorted(measure.CHARGE_CASES)
    start, end = schedule["fs"]["out"]
    assert high_over(source["CONV"], start, end) and high_over(source["S"], start, end)
    assert low_over(source["PRE"], start, end)
    assert level(source["VSET"], end) == pytest.approx(VDD / 2 + 0.5)

    for case in schedule["cases"]:
        name = case["name"]
        (each,) = case["inputs"]
        node = each["signal"][2:-1].upper()
        assert node == ("XIP" if name[0] == "p" else "XIN")
        start, end = each["window"]
        before, after = case["state_at"]
        assert start < before < after < end, name
        assert low_over(source["CONV"], start, end), name
        assert (high_over if name[0] == "p" else low_over)(source["S"], start, end), name
        assert low_over(source["PRE"], before, after), name
        assert level(source["VSET"], before) == pytest.approx(VDD / 2), name
        # the reset before this case ends before its first reading
        resets = [moment for moment, value in source["PRE"] if value > LOW and moment < before]
        assert resets and resets[-1] > start - benches.Timing().half, name
        # the whole input pulse lies between the readings
        pulse = [moment for moment, value in source[node] if start <= moment <= end and value > LOW]
        assert before < min(pulse) and max(pulse) < after, name
        width = int(name[1:]) / 100 * fs
        assert max(pulse) - min(pulse) == pytest.approx(width - EDGE, abs=2 * EDGE), name
    assert tran_end(deck[1]) > max(case["inputs"][0]["window"][1] for case in schedule["cases"])


# IDLE

def test_idle_holds_three_levels_two_samples_each():
    deck = DECKS["idle"]()
    source = waves(deck)
    schedule = deck[2]
    t = Timing()
    levels = schedule["levels"]
    assert [(entry["name"], entry["dv"]) for entry in levels] == [("p400mv", 0.4), ("m400mv", -0.4), ("vref", 0.0)]
    for rank, entry in enumerate(levels):
        first = t.half_start(2 * rank, "A", True)
        assert entry["readings"] == pytest.approx(
            [first + t.boundary * 15 / 32, first + t.period + t.boundary / 8, first + 2 * t.period + t.boundary / 8],
            rel=0, abs=1e-12)
        # the bench switch holds the level up to its release, and V_C is undriven at every reading
        close = 0.0 if rank == 0 else first + t.boundary * 3 / 16
        release = first + t.boundary * 7 / 16
        assert min(levels_over(source["PRE"], close + EDGE, release)) == pytest.approx(VDD), entry["name"]
        assert level(source["VSET"], close + EDGE) == pytest.approx(VDD / 2 + entry["dv"]), entry["name"]
        assert level(source["VSET"], release) == pytest.approx(VDD / 2 + entry["dv"]), entry["name"]
        for moment in entry["readings"]:
            assert low_over(source["PRE"], moment - t.boundary / 32 + EDGE, moment + EDGE), (entry["name"], moment)
            assert level(source["S"], moment) == VDD, (entry["name"], moment)
    # a level's last reading and the next level's preset share a boundary interval
    for earlier, later in zip(levels, levels[1:]):
        assert earlier["readings"][-1] < later["readings"][0] < earlier["readings"][-1] + t.boundary / 2
    assert levels[-1]["readings"][-1] < tran_end(deck[1]) <= levels[-1]["readings"][-1] + t.boundary / 8 * 1.001
    assert source["XIP"][0][1] == 0 and source["XIN"][0][1] == 0


def test_idle_readings_hold_one_sample_of_events_each():
    clocks, preset, held, end, schedule = benches.idle_schedule(Timing())
    readings = [moment for entry in schedule["levels"] for moment in entry["readings"]]
    intervals = [(earlier, later) for entry in schedule["levels"]
                 for earlier, later in zip(entry["readings"], entry["readings"][1:])]
    assert len(intervals) == 6

    def inside(times, span):
        return sum(span[0] < moment < span[1] for moment in times)

    for span in intervals:
        assert inside([start for start, _ in clocks.s.pulses], span) == 2, span
        assert inside([stop for _, stop in clocks.s.pulses], span) == 2, span
        assert inside([stop for _, stop in clocks.conv.pulses], span) == 1, span
        assert inside([start for start, _ in clocks.run.pulses], span) == 4, span
        assert inside([moment for pulse in preset.pulses for moment in pulse], span) == 0, span
    # the presets between levels fall between the readings of one boundary interval
    assert sorted(readings) == readings and len(set(readings)) == 9


def test_idle_reads_after_conv_rises_once_a_sample():
    clocks, preset, held, end, schedule = benches.idle_schedule(Timing())
    t = Timing()
    readings = [moment for entry in schedule["levels"] for moment in entry["readings"]]
    intervals = [(earlier, later) for entry in schedule["levels"]
                 for earlier, later in zip(entry["readings"], entry["readings"][1:])]
    rises = [start for start, _ in clocks.conv.pulses]
    # every later reading comes after its sample's CONV rise, inside the boundary interval
    for entry in schedule["levels"]:
        for moment in entry["readings"][1:]:
            assert any(0 < moment - rise < t.boundary for rise in rises), moment
    for span in intervals:
        assert sum(span[0] < rise < span[1] for rise in rises) == 1, span


def test_idle_deck_writes_vref_and_vc():
    sources, lines, schedule = DECKS["idle"]()
    (data,) = [line for line in lines if line.startswith("wrdata ")]
    for key in ("state", "reference", "supply"):
        assert schedule[key] in data.split()[2:], key
    assert "SPRE VC VSET PRE 0 presw" in lines


@pytest.mark.parametrize("levels, samples, words", [((0.4, 0.4), 2, "share a name"), ((0.4, -0.4), 1, "two or more")])
def test_idle_wrong_levels_fail(levels, samples, words):
    with pytest.raises(ValueError, match=words):
        benches.idle_schedule(Timing(), levels, samples)


# STARTUP

@pytest.mark.parametrize("fs", [5e-6, 20e-6])
def test_startup_runs_fs_mix_and_p25_after_the_supply_ramp(fs):
    deck = DECKS["startup"]()
    source = waves(deck, fs)
    schedule = deck[2]
    t = Timing(start=benches.STARTUP_DELAY)
    assert level(source["VDD"], 0.0) == 0 and level(source["VDD"], benches.STARTUP_RAMP) == VDD
    assert level(source["VREF"], benches.STARTUP_RAMP) == VDD / 2
    assert schedule["settled_at"] == t.start >= benches.STARTUP_RAMP
    for node in ("S", "RUN", "CONV", "XIP", "XIN"):
        assert low_over(source[node], 0.0, schedule["settled_at"]), node

    # full scale from the preset, which ramps with the supply
    halves = [list(t.window(*t.nth(index))) for index in range(7)]
    start, end = schedule["fs"]["out"]
    assert [start, end] == halves[0]
    assert high_over(source["S"], start, end) and high_over(source["CONV"], start, end)
    assert low_over(source["PRE"], start, end)
    assert level(source["VSET"], 0.0) == 0
    for moment in (benches.STARTUP_RAMP, end - EDGE):
        assert level(source["VSET"], moment) == pytest.approx(VDD / 2 + 0.5), moment
    assert level(source["VSET"], end + 2 * EDGE) == pytest.approx(VDD / 2)

    # CONV stays low from half 1 to the mix conversion, so the removal follows the one copy of half 0
    for index, span in enumerate(halves):
        assert (high_over if index in (0, 4, 6) else low_over)(source["CONV"], *span), index
        assert (high_over if index % 2 == 0 else low_over)(source["S"], *span), index
    assert low_over(source["CONV"], t.half_start(*t.nth(1)), t.half_start(*t.nth(4)))

    cases = {case["name"]: case for case in schedule["cases"]}
    assert list(cases) == ["mix", "p25"]
    expected = {"mix": [("v(xip)", 2, 0.75), ("v(xin)", 3, 0.5)], "p25": [("v(xip)", 5, 0.25)]}
    for name, case in cases.items():
        assert case["out"] == halves[expected[name][-1][1] + 1], name
        for each, (signal, index, fraction) in zip(case["inputs"], expected[name], strict=True):
            assert each["signal"] == signal and each["window"] == halves[index], name
            node = signal[2:-1].upper()
            pulse = [moment for moment, value in source[node] if halves[index][0] <= moment <= halves[index][1]
                     and value > LOW]
            assert max(pulse) - min(pulse) == pytest.approx(fraction * fs - EDGE, abs=2 * EDGE), name
        # V_C back to VREF in the boundary interval before the first integrating half, and left alone after it
        first = expected[name][0][1]
        assert level(source["PRE"], t.half_start(*t.nth(first)) + t.boundary / 2) == VDD, name
        assert low_over(source["PRE"], halves[first][0], case["out"][1]), name
    assert tran_end(deck[1]) > cases["p25"]["out"][1]


def test_startup_keeps_its_probe_of_the_mirror_diode():
    deck = DECKS["startup"]()
    probe = benches.mirror_current("palmo_cell")
    assert deck[2]["current"] == probe
    assert any(line == f"save all {probe}" for line in deck[1])
    assert any(line.startswith("let probe_points = length(") and probe in line for line in deck[1])


def test_startup_probe_uses_the_drawn_mirror_model():
    from bloom_ladder import palmo

    model = palmo.build_circuit(palmo.load_sizing()).device("MIRD").model
    assert benches.mirror_current("palmo_cell") == f"@m.xdut.xmmird.msky130_fd_pr__{model}[id]"


@pytest.mark.parametrize("probe, status", [("@r1[i]", 0), ("@r9[i]", 1)])
def test_probe_guard_stops_ngspice_when_the_probe_is_missing(tmp_path, probe, status):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text((CASES / "spiceinit").read_text())
    lines = ["guard", "v1 a 0 1", "r1 a 0 1k", ".control", f"save all {probe}", "tran 1u 10u",
             *benches.probe_guard(probe, "the resistor current"), "echo finished", ".endc", ".end"]
    (tmp_path / "guard.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "guard.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == status, log
    assert ("error: no probe of the resistor current" in log) == bool(status), log
    assert ("finished" in log) != bool(status), log


@pytest.mark.parametrize("out_width, expected", [(6e-6, 6e-6), (None, benches.FS_GUESS * 40e-6)])
def test_paused_run_sets_inputs_from_the_measured_fs(tmp_path, out_width, expected):
    """ngspice on ideal sources: OUT pulses in the FS window, the inputs follow; no pulse leaves the guess."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text((CASES / "spiceinit").read_text())
    t = Timing(period=40e-6)
    fs_window = list(t.window(*t.nth(0)))
    out = [(0.0, 0), (fs_window[1], 0)]
    if out_width:
        out = [(0.0, 0), (2e-6, 0), (2e-6 + EDGE, VDD), (2e-6 + out_width, VDD), (2e-6 + out_width + EDGE, 0)]
    xip, xin = benches.MeasuredPulses("xip"), benches.MeasuredPulses("xin")
    xip.pulse(t.half + 2e-6, 0.25)
    xin.pulse(2 * t.half + 2e-6, 0.75)
    end = 4 * t.half
    lines = ["paused run", f"vdd vdd 0 {VDD}", "vout out 0 " + benches.pwl_text(out + [(end, 0)]),
             *(" ".join(source) for source in (xip.source(t, end), xin.source(t, end))),
             "rxip xip 0 1k", "rxin xin 0 1k", ".control",
             *benches.measured_fs_lines(fs_window, fs_window[1] + t.boundary / 2, f"tran 1e-7 {end}", (xip, xin), end),
             "set wr_singlescale", "set wr_vecnames", "wrdata paused.dat v(xip) v(xin) v(vdd)", ".endc", ".end"]
    (tmp_path / "paused.sp").write_text("\n".join(lines).replace("{vdd}", str(VDD)) + "\n")
    run = subprocess.run(["ngspice", "-b", "paused.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    data = measure.Waveforms(str(tmp_path / "paused.dat"))
    assert data.time[-1] == pytest.approx(end)
    for signal, span, fraction in (("v(xip)", (t.half, 2 * t.half), 0.25), ("v(xin)", (2 * t.half, 3 * t.half), 0.75)):
        width = measure.pulse_width(data, signal, "v(vdd)", span, signal)
        assert width == pytest.approx(fraction * expected, rel=0, abs=1e-12), signal


def test_startup_inside_the_ramp_fails():
    with pytest.raises(ValueError, match="inside"):
        benches.startup_deck("palmo_cell", K, Timing(start=5e-6))


# STARTUP MEASURE

CURRENT = "@m.xdut.xmmird.msky130_fd_pr__pfet_01v8[id]"
# pulses of a start-up run: FS 10 us, mix 7.5 us less 5 us in and 2.55 us out, p25 2.5 us in and out
STARTUP_PULSES = {"v(out)": [(46e-6, 56e-6), (146e-6, 148.55e-6), (196e-6, 198.5e-6)],
                  "v(xip)": [(96e-6, 103.5e-6), (171e-6, 173.5e-6)], "v(xin)": [(121e-6, 126e-6)]}
STARTUP_END = 215e-6


def startup_schedule(**changes):
    cases = [
        {"name": "mix", "inputs": [{"signal": "v(xip)", "window": [95e-6, 115e-6]},
                                   {"signal": "v(xin)", "window": [120e-6, 140e-6]}], "out": [145e-6, 160e-6]},
        {"name": "p25", "inputs": [{"signal": "v(xip)", "window": [170e-6, 190e-6]}], "out": [195e-6, 210e-6]}]
    schedule = {"bench": "startup_bias", "data": "startup.dat", "supply": "v(vdd)", "output": "v(out)",
                "bounded": list(benches.BOUNDED), "bias": "v(xdut.bg)", "current": CURRENT, "settled_at": 40e-6,
                "fs": {"out": [45e-6, 60e-6]}, "cases": cases}
    schedule.update(changes)
    return schedule


def write_startup(folder, bias=(), current=270e-9, pulses=None, supply=None, end=STARTUP_END):
    """Supply ramp to VDD in 10 us; bias 0.5 V from 8 us with the extra (time, volts) points given."""
    pulses = {**STARTUP_PULSES, **(pulses or {})}
    edges = [edge + delta for spans in pulses.values() for span in spans for edge in span for delta in (-1e-9, 1e-9)]
    grid = np.unique(np.concatenate([np.linspace(0, end, 2151), [moment for moment, _ in bias], edges]))
    supply = np.interp(grid, *zip(*(supply or [(0, 0), (10e-6, VDD), (end, VDD)])))
    base = [(0, 0), (8e-6, 0.5), (end, 0.5)]
    points = sorted(base + list(bias))
    bias_values = np.interp(grid, *zip(*points))
    logic = {}
    for name, spans in pulses.items():
        corners = [(0, 0)] + [(edge + delta, level) for start, stop in spans
                              for edge, delta, level in ((start, -1e-9, 0), (start, 1e-9, VDD), (stop, -1e-9, VDD),
                                                         (stop, 1e-9, 0))] + [(end, 0)]
        logic[name] = np.interp(grid, *zip(*corners))
    columns = {"time": grid, "v(vdd)": supply, "v(xdut.bg)": bias_values, **logic,
               CURRENT: np.full_like(grid, current), **{node: supply / 2 for node in benches.BOUNDED}}
    with open(folder / "startup.dat", "w") as file:
        file.write(" ".join(columns) + "\n")
        for row in zip(*(columns[name] for name in columns)):
            file.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def run_measure(folder, schedule, monkeypatch, capsys):
    path = folder / "startup.json"
    path.write_text(json.dumps(schedule))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main([str(path)])
    out = capsys.readouterr().out
    found = {}
    if status == 0:
        for line in out.splitlines():
            name, value = line.split(" = ")
            found[name] = float(value)
    return status, out, found


def test_startup_figures(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, bias=[(9.5e-6, 0.52), (12e-6, 0.5)])
    status, out, found = run_measure(tmp_path, startup_schedule(), monkeypatch, capsys)
    assert status == 0, out
    # 0.52 V at 9.5 us falls to 0.505 V, the band edge, at 9.5 + 2.5 * 0.75 = 11.375 us; VDD is up at 9 us
    assert found == pytest.approx({
        "ref_settle_us": 2.375, "iref_na": 270, "bias_v": 0.5, "bias_kick_pct": 0, "fs_us": 10,
        "sign_balance_pct": 2.0, "w_in_mix_dump_us": 7.5, "w_in_mix_remove_us": 5, "w_out_mix_us": 2.55,
        "w_in_p25_us": 2.5, "w_out_p25_us": 2.5}, abs=1e-5)


@pytest.mark.parametrize("peak, counted", [(0.50505, True), (0.50495, False)])
def test_startup_band_edge(tmp_path, monkeypatch, capsys, peak, counted):
    write_startup(tmp_path, bias=[(9.5e-6, 0.5), (15e-6, peak), (15.5e-6, 0.5)])
    status, out, found = run_measure(tmp_path, startup_schedule(), monkeypatch, capsys)
    assert status == 0, out
    if counted:
        assert found["ref_settle_us"] > 6
    else:
        assert found["ref_settle_us"] < 1


def spikes(*peaks):
    return [point for moment, value in peaks for point in ((moment - 1e-7, 0.5), (moment, value), (moment + 1e-7, 0.5))]


@pytest.mark.parametrize("kicks, worst", [
    (spikes((50e-6, 0.506), (205e-6, 0.49)), 2.0),
    (spikes((50e-6, 0.49), (205e-6, 0.506)), 2.0),
    (spikes((50e-6, 0.512), (205e-6, 0.495)), 2.4),
    (spikes((50e-6, 0.495), (205e-6, 0.512)), 2.4),
])
def test_startup_kick_is_the_worst_of_both_signs(tmp_path, monkeypatch, capsys, kicks, worst):
    write_startup(tmp_path, bias=kicks)
    status, out, found = run_measure(tmp_path, startup_schedule(), monkeypatch, capsys)
    assert status == 0, out
    assert found["bias_kick_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("moment, counted", [(209.85e-6, True), (210.15e-6, False)])
def test_startup_kick_ends_with_the_last_conversion(tmp_path, monkeypatch, capsys, moment, counted):
    write_startup(tmp_path, bias=spikes((moment, 0.51)))
    status, out, found = run_measure(tmp_path, startup_schedule(), monkeypatch, capsys)
    assert status == 0, out
    assert found["bias_kick_pct"] == pytest.approx(2.0 if counted else 0, abs=1e-6)


@pytest.mark.parametrize("settled_at, words", [(45e-6, None), (45.001e-6, "after the FS conversion starts")])
def test_startup_quiet_interval_just_past_the_fs_conversion_fails(tmp_path, monkeypatch, capsys, settled_at, words):
    write_startup(tmp_path)
    status, out, _ = run_measure(tmp_path, startup_schedule(settled_at=settled_at), monkeypatch, capsys)
    assert (status == 0) == (words is None), out
    assert words is None or words in out, out


@pytest.mark.parametrize("bias, changes, words", [
    ([(8e-6, 0.0), (40e-6, 0.0), (41e-6, 0.5)], {}, "has not started"),
    (spikes((30e-6, 0.52)), {}, "second half"),
    ([(39.9e-6, 0.5), (40e-6, 0.6), (40.1e-6, 0.5)], {}, "second half"),
    ([], {"current": "@m.xdut.nothing[id]"}, "no column"),
    ([], {"fs": {}}, "missing field 'out'"),
    ([], {"settled_at": "40u"}, "expected a number"),
])
def test_startup_bad_cases_fail(tmp_path, monkeypatch, capsys, bias, changes, words):
    write_startup(tmp_path, bias=bias)
    status, out, _ = run_measure(tmp_path, startup_schedule(**changes), monkeypatch, capsys)
    assert status != 0
    assert out.startswith("error:") and words in out, out


def test_startup_supply_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, supply=[(0, VDD), (STARTUP_END, VDD)])
    status, out, _ = run_measure(tmp_path, startup_schedule(), monkeypatch, capsys)
    assert status != 0 and "does not rise" in out, out


def test_startup_garbled_data_fails(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, out, _ = run_measure(tmp_path, startup_schedule(), monkeypatch, capsys)
    assert status != 0 and "not a line of numbers" in out, out


@pytest.mark.parametrize("stop, clipped", [(209.85e-6, 0), (209.999e-6, 1)])
def test_startup_post_counts_a_clipped_conversion(tmp_path, monkeypatch, stop, clipped):
    from bloom_ladder import crossings

    write_startup(tmp_path, pulses={"v(out)": [(46e-6, 56e-6), (146e-6, 148.55e-6), (196e-6, stop)]})
    path = tmp_path / "startup.json"
    path.write_text(json.dumps(startup_schedule()))
    figures, notes = crossings.post_figures(path, tmp_path)
    found = dict(figures)
    assert found["clipped_pulses"] == clipped
    assert (found["w_out_p25_us"] is None) == bool(clipped)
    assert (found["sign_balance_pct"] is None) == bool(clipped)
    assert notes == (["note: p25 out: the pulse ends with RUN, with no comparator edge"] if clipped else [])


def test_startup_deck_writes_every_column_the_schedule_reads():
    sources, lines, schedule = DECKS["startup"]()
    (written,) = [line for line in lines if line.startswith("wrdata")]
    columns = written.split()[2:]
    for key in ("supply", "bias", "output", "current"):
        assert schedule[key] in columns, key
    for case in schedule["cases"]:
        for each in case["inputs"]:
            assert each["signal"] in columns, case["name"]


# ONE SHORT NGSPICE RUN

def test_short_pwm_run_in_ngspice(tmp_path):
    """The only test that runs ngspice: three levels, 150 us of the schematic at tt, about 10 s."""
    from bloom_ladder import palmo

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), models
    cell = palmo.build_circuit(palmo.load_sizing())
    (tmp_path / "cell.spice").write_text(cell.spice())
    (tmp_path / ".spiceinit").write_text((CASES / "spiceinit").read_text())
    sources, lines, schedule = benches.pwm_deck(cell.name, K, levels=(0.5, 0.0, -0.5))
    lines = [".option method=gear chgtol=1e-13"] + lines
    deck = benches.plain_deck("pwm", [port.name for port in cell.ports], cell.name, sources, lines,
                              models=f"{models} tt", temp=27, vdd=VDD, include="cell.spice")
    (tmp_path / "pwm.sp").write_text(deck)
    benches.write_schedule(schedule, tmp_path / "pwm.json")

    run = subprocess.run(["ngspice", "-b", "pwm.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "non-increasing" not in log and "rror" not in log, log[-2000:]

    post = subprocess.run([sys.executable, "-m", "bloom_ladder.measure", str(tmp_path / "pwm.json")], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stdout
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    assert 5 < float(figures["fs_us"]) < 20
    assert "failed" not in figures.values()
