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

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "measure"
VDD = 1.8
RISE = 0.010                            # us, edge around a rising crossing
FALL = 0.040                            # us, slower so a wrong threshold moves the width
VREF = VDD / 2
VPRE = 0.04
BOUNDED = list(benches.BOUNDED)
RESTING = {                             # bounded nodes well inside the supply
    "v(vc)": [(0.0, VREF)], "v(xdut.ramp)": [(0.0, VREF)],
    "v(xdut.vh)": [(0.0, VREF + VPRE)], "v(xdut.vl)": [(0.0, VREF - VPRE)]}


# SYNTHETIC WAVEFORMS

def square(crossings, start_high=False, high=VDD):
    """Points (us, V) of a logic trace that toggles at each supply/2 crossing."""
    level = high if start_high else 0.0
    points = [(0.0, level)]
    for crossing in crossings:
        half = (FALL if level else RISE) / 2
        points += [(crossing - half, level), (crossing + half, high - level)]
        level = high - level
    return points


def pulses(*spans):
    return square([edge for span in spans for edge in span])


def write_waves(path, end, columns, supply=None):
    """Writes a file laid out as wrdata writes it with wr_singlescale and wr_vecnames.

    Values carry more digits than the 9 that wrdata gives, so the hand figures hold to 1e-5. The bounded nodes rest
    inside the supply unless columns draws them, and a column given as None is left out.
    """
    columns = {"v(vdd)": supply or [(0.0, VDD)], **RESTING, **columns}
    columns = {name: points for name, points in columns.items() if points is not None}
    grid = sorted({0.0, end} | {time for points in columns.values() for time, _ in points if 0 <= time <= end})
    grid = np.array(grid)
    table = [grid * 1e-6]
    for points in columns.values():
        times, values = zip(*points)
        table.append(np.interp(grid, times, values))
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<15} " for name in ["time", *columns]) + "\n")
        for row in zip(*table):
            file.write("".join(f"{value: .12e}  " for value in row) + "\n")


def seconds(span):
    return [span[0] * 1e-6, span[1] * 1e-6]


@pytest.fixture(autouse=True)
def corner_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def run(folder, schedule, monkeypatch, capsys):
    path = folder / "bench.json"
    path.write_text(json.dumps(schedule))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main([str(path)])
    return status, capsys.readouterr().out


def figures(folder, schedule, monkeypatch, capsys):
    status, out = run(folder, schedule, monkeypatch, capsys)
    assert status == 0, out
    found = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        found[name] = value if value == "failed" else float(value)
    return found


def fails(folder, schedule, monkeypatch, capsys, words):
    status, out = run(folder, schedule, monkeypatch, capsys)
    assert status != 0
    assert out.startswith("error:"), out
    assert words in out, out


# KGAIN

KGAIN_SLOTS = {                         # us: input windows and output window of each case
    "p25": ([("v(xip)", (20, 40))], (40, 60)),
    "p75": ([("v(xip)", (60, 80))], (80, 100)),
    "n25": ([("v(xin)", (100, 120))], (120, 140)),
    "n75": ([("v(xin)", (140, 160))], (160, 180)),
    "mix": ([("v(xip)", (180, 200)), ("v(xin)", (200, 220))], (220, 240)),
}
KGAIN_END = 250
RESET_HALVES = (                        # name, half, RUN rises (us), start level read (us)
    ("fs", "pos", 2, 19), ("p25", "pos", 42, 59), ("p75", "pos", 82, 99),
    ("n25", "neg", 122, 139), ("n75", "neg", 162, 179), ("mix", "pos", 222, 239))
SETTLE = {"fs": 0.97, "p25": 0.95, "p75": 0.99, "n25": 0.96, "n75": 1.0, "mix": 0.98}
STATE_RATES = {"p": 0.04, "n": 0.0401}  # V/us on C_INT while an input is high
TURN_ON = {"p": 0.05, "n": 0.02}        # us of each input pulse lost before the charge flows
MEMORY = "v(xdut.cm)"
MEMORY_LEVEL = 0.6
COPY_PERIOD = 80                        # us, four halves of the fixture
COPY_SLOTS = [(40, 42), (80, 82), (120, 122), (160, 162), (220, 222)]  # us, before RUN rises in each out window
QUIET_SPAN = (90, 110)                  # us, inside the second hold, where the drift is read
THERMAL_27C = 25.865e-3                 # volts, k T / q at 300.15 K


def reset_plan(settle):
    """The ramp as RUN rises, settle[name] of VPRE from VREF in each half, and the reset schedule that reads it."""
    ramp = sorted((run, VREF + (1 if half == "neg" else -1) * settle[name] * VPRE)
                  for name, half, run, _ in RESET_HALVES)
    plan = {"ramp": "v(xdut.ramp)", "reference": "v(vref)", "levels": {"pos": "v(xdut.vl)", "neg": "v(xdut.vh)"},
            "halves": [{"name": name, "half": half, "run": run * 1e-6, "settled": settled * 1e-6}
                       for name, half, run, settled in RESET_HALVES]}
    return {"v(xdut.ramp)": ramp, "v(vref)": [(0.0, VREF)]}, plan


def kgain_bench(folder, inputs, outputs, full_scale=12.5, extra_out=(), layout=KGAIN_SLOTS, settle=SETTLE,
                rates=STATE_RATES, drawn=None, **changes):
    """inputs: case -> widths (us) in slot order; outputs: case -> width (us).

    settle: reset half -> share of VPRE the ramp has reached as RUN rises; rates: sign -> V/us that a single input
    moves V_C by after its turn-on loss; drawn: columns that replace the bench's own.
    """
    traces = {"v(xip)": [], "v(xin)": [], "v(out)": [(2, 2 + full_scale)] if full_scale else []}
    state = [(0.0, VREF)]
    cases = []
    for name, (slots, out) in layout.items():
        for (signal, span), width in zip(slots, inputs[name]):
            if width:
                traces[signal].append((span[0] + 1, span[0] + 1 + width))
        if outputs[name]:
            traces["v(out)"].append((out[0] + 1, out[0] + 1 + outputs[name]))
        cases.append({
            "name": name,
            "inputs": [{"signal": signal, "window": seconds(span)} for signal, span in slots],
            "out": seconds(out)})

        # V_C moves while a single input is high and returns to VREF after its window
        if len(slots) == 1:
            sign = name[0]
            (_, span), = slots
            width = inputs[name][0]
            step = (1 if sign == "p" else -1) * rates[sign] * (width - TURN_ON[sign])
            start = span[0] + 1 + TURN_ON[sign]
            state += [(start, VREF), (span[0] + 1 + width, VREF + step), (span[1], VREF + step),
                      (span[1] + 0.5, VREF)]
            cases[-1]["state_at"] = seconds((span[0] + 0.5, span[1] - 0.5))
    traces["v(out)"] += list(extra_out)
    reset_columns, reset = reset_plan(settle)
    columns = {name: pulses(*sorted(spans)) for name, spans in traces.items()}
    columns.update({"v(vc)": state, MEMORY: [(0.0, MEMORY_LEVEL)]})
    write_waves(folder / "kgain.dat", KGAIN_END, {**columns, **reset_columns, **(drawn or {})})
    copy = {"memory": MEMORY, "period": COPY_PERIOD * 1e-6, "slots": [seconds(slot) for slot in COPY_SLOTS],
            "quiet": seconds(QUIET_SPAN)}
    schedule = {
        "bench": "kgain", "data": "kgain.dat", "supply": "v(vdd)", "output": "v(out)", "state": "v(vc)",
        "bounded": BOUNDED, "k_programmed": 0.8, "fs": {"out": seconds((0, 20))}, "cases": cases, "reset": reset,
        "copy": copy, "note": "extra field"}
    schedule.update(changes)
    return schedule


BALANCED_IN = {"p25": [3], "p75": [9], "n25": [3], "n75": [9], "mix": [9, 6]}
BALANCED_OUT = {"p25": 2.3, "p75": 7.1, "n25": 2.51125, "n75": 7.43125, "mix": 2.323}


def test_kgain_negative_gain_is_worst(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    expected = {
        "fs_us": 12.5, "k_pos": 0.8, "k_neg": 0.82,
        "dead_zone_pos_pct_fs": 1.0, "dead_zone_neg_pct_fs": -0.5, "dead_zone_pct_fs": 1.0,
        "sign_balance_pct": 1.0, "k_error_pct": 2.5,
        "w_in_p25_us": 3, "w_out_p25_us": 2.3, "w_in_p75_us": 9, "w_out_p75_us": 7.1,
        "w_in_n25_us": 3, "w_out_n25_us": 2.51125, "w_in_n75_us": 9, "w_out_n75_us": 7.43125,
        "w_in_mix_dump_us": 9, "w_in_mix_remove_us": 6, "w_out_mix_us": 2.323,
        "copy_ratio": 1.0025, "copy_ratio_pct": 0.25, "copy_settle_pct": 0, "copy_drift_pct": 0,
        "copy_held_mv": 1e3 * MEMORY_LEVEL,
        **{f"reset_settle_{name}": share for name, share in SETTLE.items()}, "reset_settle": 0.95,
        "vpre_least_mv": 1e3 * VPRE, "vpre_most_mv": 1e3 * VPRE}
    assert found == pytest.approx(expected, abs=1e-5)


def test_kgain_positive_gain_is_worst(tmp_path, monkeypatch, capsys):
    outputs = {"p25": 2.30375, "p75": 6.95975, "n25": 2.499, "n75": 7.395, "mix": 2.3267875}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, outputs), monkeypatch, capsys)
    assert found["k_pos"] == pytest.approx(0.776, abs=1e-6)
    assert found["k_neg"] == pytest.approx(0.816, abs=1e-6)
    assert found["dead_zone_pos_pct_fs"] == pytest.approx(0.25, abs=1e-5)
    assert found["dead_zone_neg_pct_fs"] == pytest.approx(-0.5, abs=1e-5)
    assert found["dead_zone_pct_fs"] == pytest.approx(-0.5, abs=1e-5)
    assert found["sign_balance_pct"] == pytest.approx(1.0, abs=1e-5)
    assert found["k_error_pct"] == pytest.approx(3.0, abs=1e-5)


def test_kgain_sign_balance_is_worst(tmp_path, monkeypatch, capsys):
    inputs = {**BALANCED_IN, "mix": [7.5, 4.5]}
    outputs = {"p25": 2.424, "p75": 7.272, "n25": 2.3562, "n75": 7.1082, "mix": 2.3028}
    found = figures(tmp_path, kgain_bench(tmp_path, inputs, outputs), monkeypatch, capsys)
    assert found["k_pos"] == pytest.approx(0.808, abs=1e-6)
    assert found["k_neg"] == pytest.approx(0.792, abs=1e-6)
    assert found["dead_zone_pos_pct_fs"] == pytest.approx(0.0, abs=1e-5)
    assert found["dead_zone_neg_pct_fs"] == pytest.approx(0.2, abs=1e-5)
    assert found["dead_zone_pct_fs"] == pytest.approx(0.2, abs=1e-5)
    assert found["sign_balance_pct"] == pytest.approx(-5.0, abs=1e-5)
    assert found["k_error_pct"] == pytest.approx(5.0, abs=1e-5)
    assert found["w_in_mix_dump_us"] == pytest.approx(7.5, abs=1e-5)
    assert found["w_in_mix_remove_us"] == pytest.approx(4.5, abs=1e-5)


def test_kgain50_uses_the_same_arithmetic(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, bench="kgain50")
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["k_error_pct"] == pytest.approx(2.5, abs=1e-5)
    assert found["fs_us"] == pytest.approx(12.5, abs=1e-5)


def test_kgain_zero_output_prints_failed_figures(tmp_path, monkeypatch, capsys):
    outputs = {**BALANCED_OUT, "p25": 0}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, outputs), monkeypatch, capsys)
    assert found["w_out_p25_us"] == 0
    assert found["k_pos"] == pytest.approx(7.1 / 6, abs=1e-6)
    assert found["dead_zone_pos_pct_fs"] == pytest.approx(24.0, abs=1e-5)
    assert found["sign_balance_pct"] == "failed"
    assert found["k_error_pct"] == "failed"


def test_kgain_dead_negative_half_prints_failed_dead_zone(tmp_path, monkeypatch, capsys):
    outputs = {**BALANCED_OUT, "n25": 0, "n75": 0}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, outputs), monkeypatch, capsys)
    assert found["k_neg"] == 0
    assert found["dead_zone_neg_pct_fs"] == "failed"
    assert found["dead_zone_pct_fs"] == "failed"
    assert found["k_error_pct"] == pytest.approx(100.0, abs=1e-5)


def test_kgain_zero_full_scale_prints_failed_percentages(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, full_scale=0), monkeypatch, capsys)
    assert found["fs_us"] == 0
    assert found["dead_zone_pct_fs"] == "failed"
    assert found["k_error_pct"] == pytest.approx(2.5, abs=1e-5)


def test_kgain_zero_input_fails(tmp_path, monkeypatch, capsys):
    inputs = {**BALANCED_IN, "n25": [0]}
    fails(tmp_path, kgain_bench(tmp_path, inputs, BALANCED_OUT), monkeypatch, capsys, "no input pulse")


@pytest.mark.parametrize("width", [3, 3.0009, 2.9991])
def test_kgain_equal_inputs_fail(tmp_path, monkeypatch, capsys, width):
    inputs = {**BALANCED_IN, "p75": [width]}
    fails(tmp_path, kgain_bench(tmp_path, inputs, BALANCED_OUT), monkeypatch, capsys, "equal widths")


@pytest.mark.parametrize("width", [3.0011, 2.9989])
def test_kgain_inputs_just_over_a_nanosecond_apart_give_a_slope(tmp_path, monkeypatch, capsys, width):
    inputs = {**BALANCED_IN, "p75": [width]}
    outputs = {**BALANCED_OUT, "p75": width - 0.7}
    found = figures(tmp_path, kgain_bench(tmp_path, inputs, outputs), monkeypatch, capsys)
    assert found["k_pos"] == pytest.approx(1.0, abs=1e-4)
    assert found["copy_ratio"] == pytest.approx(1.0025, abs=1e-4)


@pytest.mark.parametrize("mix", [[6, 9], [6, 6]])
def test_kgain_removal_not_narrower_than_dump_fails(tmp_path, monkeypatch, capsys, mix):
    inputs = {**BALANCED_IN, "mix": mix}
    fails(tmp_path, kgain_bench(tmp_path, inputs, BALANCED_OUT), monkeypatch, capsys, "not wider")


def test_kgain_swapped_mix_signals_fail(tmp_path, monkeypatch, capsys):
    layout = {**KGAIN_SLOTS, "mix": ([("v(xin)", (180, 200)), ("v(xip)", (200, 220))], (220, 240))}
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, layout=layout)
    fails(tmp_path, schedule, monkeypatch, capsys, "case mix must dump")


@pytest.mark.parametrize("field, value, words", [
    ("k_programmed", "0.8", "expected a number"),
    ("k_programmed", 0, "must be positive"),
    ("fs", {"out": [2e-5, 0]}, "is empty"),
    ("fs", {"out": [0]}, "expected [start, end]"),
    ("cases", {"p25": {}}, "must be a list"),
])
def test_kgain_garbled_field_fails(tmp_path, monkeypatch, capsys, field, value, words):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, **{field: value})
    fails(tmp_path, schedule, monkeypatch, capsys, words)


def test_kgain_missing_case_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    schedule["cases"] = schedule["cases"][1:]
    fails(tmp_path, schedule, monkeypatch, capsys, "missing case p25")


def test_kgain_unknown_case_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    schedule["cases"].append({**schedule["cases"][0], "name": "p50"})
    fails(tmp_path, schedule, monkeypatch, capsys, "case p50 is not one of")


@pytest.mark.parametrize("field", ["bench", "data", "supply", "bounded", "output", "k_programmed", "fs", "cases",
                                   "reset", "state", "copy"])
def test_kgain_missing_field_fails(tmp_path, monkeypatch, capsys, field):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    del schedule[field]
    fails(tmp_path, schedule, monkeypatch, capsys, f"missing field '{field}'")


def test_kgain_missing_case_field_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    del schedule["cases"][2]["out"]
    fails(tmp_path, schedule, monkeypatch, capsys, "missing field 'out'")


# SINK COPY

def copy_inputs(folder):
    """Waveforms, schedule and cases of the kgain fixture, for calls into the copy arithmetic."""
    schedule = kgain_bench(folder, BALANCED_IN, BALANCED_OUT)
    waves = measure.Waveforms(folder / "kgain.dat")
    return waves, schedule, measure.named_cases(schedule, measure.KGAIN_CASES)


def drooping_memory(rates):
    """C_M held at its level to each slot's end, then moving at rates[i] V/s up to the next slot, whose first half
    pulls it back."""
    points = [(0.0, MEMORY_LEVEL)]
    for (start, end), (following, _), rate in zip(COPY_SLOTS, COPY_SLOTS[1:], rates):
        points += [(end, MEMORY_LEVEL), (following, MEMORY_LEVEL + rate * (following - end) * 1e-6),
                   (following + (end - start) / 2, MEMORY_LEVEL)]
    return points


def settling_memory(deltas):
    """C_M dropping by deltas[i] volts just before each slot and rising linearly back to its level at the slot's end."""
    points = [(0.0, MEMORY_LEVEL)]
    for (start, end), delta in zip(COPY_SLOTS, deltas):
        points += [(start - 0.1, MEMORY_LEVEL), (start, MEMORY_LEVEL - delta), (end, MEMORY_LEVEL)]
    return points


@pytest.mark.parametrize("rates, ratio", [
    ({"p": 0.04, "n": 0.04}, 1.0),
    ({"p": 0.04, "n": 0.0412}, 1.03),
    ({"p": 0.05, "n": 0.0485}, 0.97),
])
def test_copy_ratio_of_the_state_rates(tmp_path, monkeypatch, capsys, rates, ratio):
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, rates=rates), monkeypatch, capsys)
    assert found["copy_ratio"] == pytest.approx(ratio, abs=1e-6)
    assert found["copy_ratio_pct"] == pytest.approx(100 * (ratio - 1), abs=1e-4)


@pytest.mark.parametrize("share", [1.0051, 0.9949])
def test_copy_ratio_just_past_half_a_percent(tmp_path, monkeypatch, capsys, share):
    rates = {"p": 0.04, "n": 0.04 * share}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, rates=rates), monkeypatch, capsys)
    assert found["copy_ratio_pct"] == pytest.approx(100 * (share - 1), abs=1e-4)
    assert abs(found["copy_ratio_pct"]) > 0.5


@pytest.mark.parametrize("rates", [{"p": -0.04, "n": 0.0401}, {"p": 0.04, "n": -0.0401}])
def test_copy_ratio_of_a_swapped_state_step_fails(tmp_path, monkeypatch, capsys, rates):
    status, out = run(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, rates=rates), monkeypatch, capsys)
    assert status != 0 and "the wrong way" in out, out


@pytest.mark.parametrize("changed, words", [
    ({"p75": 3.0009}, "cases p25 and p75: the 25% and 75% inputs have equal widths"),
    ({"n75": 2.9991}, "cases n25 and n75: the 25% and 75% inputs have equal widths"),
])
def test_copy_ratio_of_equal_input_widths_fails(tmp_path, changed, words):
    waves, schedule, cases = copy_inputs(tmp_path)
    widths = {"p25": 3, "p75": 9, "n25": 3, "n75": 9, **changed}
    with pytest.raises(measure.MeasureError, match=words):
        measure.copy_figures(waves, schedule, cases, widths, 27)


def test_copy_ratio_missing_state_time_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    del schedule["cases"][3]["state_at"]
    fails(tmp_path, schedule, monkeypatch, capsys, "case n75: missing field 'state_at'")


def test_average_weighs_uneven_steps_by_time(tmp_path):
    # trapezoids over [0.5, 4] us: 0.75 + 4 + 3 V us in 3.5 us, where the two samples inside alone would give 2 V
    write_waves(tmp_path / "mean.dat", 8, {"v(a)": [(0, 0), (1, 2), (3, 2), (6, 8), (8, 8)]})
    waves = measure.Waveforms(tmp_path / "mean.dat")
    assert measure.average(waves, "v(a)", 0.5e-6, 4e-6, "mean") == pytest.approx(7.75 / 3.5, abs=1e-9)
    assert measure.average(waves, "v(a)", 3.5e-6, 4.5e-6, "mean") == pytest.approx(4.0, abs=1e-9)
    assert measure.average(waves, "v(a)", 0, 8e-6, "mean") == pytest.approx((1 + 4 + 15 + 16) / 8, abs=1e-9)


@pytest.mark.parametrize("span, words", [
    ((2e-6, 2e-6), "empty span"),
    ((3e-6, 2e-6), "empty span"),
    ((7e-6, 8.001e-6), "outside the data"),
    ((-0.001e-6, 1e-6), "outside the data"),
])
def test_average_over_an_empty_or_outside_span_fails(tmp_path, span, words):
    write_waves(tmp_path / "mean.dat", 8, {"v(a)": [(0, 0), (8, 8)]})
    waves = measure.Waveforms(tmp_path / "mean.dat")
    with pytest.raises(measure.MeasureError, match=words):
        measure.average(waves, "v(a)", *span, "mean")


@pytest.mark.parametrize("temperature", [27, 27.0, "27", " 27.0 "])
def test_thermal_voltage_at_27_degrees(temperature):
    assert measure.thermal_voltage(temperature) == pytest.approx(THERMAL_27C, abs=1e-5)


def test_thermal_voltage_just_above_absolute_zero():
    assert 0 < measure.thermal_voltage(-273.14) < 1e-6


@pytest.mark.parametrize("temperature, words", [
    (None, "SIGNOFF_TEMP"),
    ("hot", "is not a number"),
    ("", "is not a number"),
    ("27C", "is not a number"),
    ("nan", "expected a number"),
    ("inf", "expected a number"),
    (True, "expected a number"),
    (-273.15, "below absolute zero"),
    ("-300", "below absolute zero"),
])
def test_thermal_voltage_of_a_missing_or_garbled_temperature_fails(temperature, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.thermal_voltage(temperature)


@pytest.mark.parametrize("temperature, words", [(None, "SIGNOFF_TEMP"), ("hot", "is not a number")])
def test_kgain_without_a_usable_temperature_fails(tmp_path, monkeypatch, capsys, temperature, words):
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP")
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    fails(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT), monkeypatch, capsys, words)


def test_copy_slots_in_order():
    assert measure.copy_slots({"slots": [[1, 2], [3, 4]]}) == [(1.0, 2.0), (3.0, 4.0)]


@pytest.mark.parametrize("copy, words", [
    ({}, "copy: missing field 'slots'"),
    ({"slots": []}, "two or more"),
    ({"slots": [[1, 2]]}, "two or more"),
    ({"slots": {"first": [1, 2], "second": [3, 4]}}, "two or more"),
    ({"slots": [[1, 3], [2, 4]]}, "without overlap"),
    ({"slots": [[1, 2], [2, 3]]}, "without overlap"),
    ({"slots": [[3, 4], [1, 2]]}, "without overlap"),
    ({"slots": [[1], [2, 3]]}, "expected [start, end]"),
    ({"slots": [["1u", 2], [3, 4]]}, "expected a number"),
    ({"slots": [[2, 1], [3, 4]]}, "is empty"),
])
def test_copy_slots_few_overlapping_or_garbled_fail(copy, words):
    with pytest.raises(measure.MeasureError, match=re.escape(words)):
        measure.copy_slots(copy)


@pytest.mark.parametrize("deltas", [[1e-4] * 5, [-1e-4] * 5])
def test_copy_settle_of_a_linear_approach(tmp_path, monkeypatch, capsys, deltas):
    # the last eighth of a slot and the eighth a quarter of a slot earlier lie a quarter of the ramp apart
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: settling_memory(deltas)})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["copy_settle_pct"] == pytest.approx(100 * deltas[0] / 4 / THERMAL_27C, rel=1e-2)
    assert found["copy_drift_pct"] == pytest.approx(0, abs=1e-6)
    assert found["copy_held_mv"] == pytest.approx(1e3 * MEMORY_LEVEL, abs=1e-6)


@pytest.mark.parametrize("deltas, worst", [
    ([1e-4, -2e-4, 0, 0, 0], -2e-4),
    ([-2e-4, 1e-4, 0, 0, 0], -2e-4),
    ([0, 0, 0, 2e-4, -1e-4], 2e-4),
    ([0, 0, 0, -1e-4, 2e-4], 2e-4),
])
def test_copy_settle_is_the_worst_slot(tmp_path, monkeypatch, capsys, deltas, worst):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: settling_memory(deltas)})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["copy_settle_pct"] == pytest.approx(100 * worst / 4 / THERMAL_27C, rel=1e-2)


@pytest.mark.parametrize("percent", [0.101, -0.101])
def test_copy_settle_just_past_a_tenth_of_a_percent(tmp_path, monkeypatch, capsys, percent):
    delta = 4 * percent / 100 * THERMAL_27C
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: settling_memory([delta] * 5)})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["copy_settle_pct"] == pytest.approx(percent, abs=1e-5)
    assert abs(found["copy_settle_pct"]) > 0.1


@pytest.mark.parametrize("rate", [0.1, -0.1])
def test_copy_drift_of_a_known_rate(tmp_path, monkeypatch, capsys, rate):
    # V/s times the period, in units of U_T; the held spans see the drift and the settling spans do not
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: drooping_memory([rate] * 4)})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["copy_drift_pct"] == pytest.approx(100 * rate * COPY_PERIOD * 1e-6 / THERMAL_27C, rel=1e-2)
    assert found["copy_settle_pct"] == pytest.approx(0, abs=1e-6)
    assert found["copy_held_mv"] == pytest.approx(1e3 * (MEMORY_LEVEL + rate * 0.375e-6), abs=1e-6)


@pytest.mark.parametrize("rates, read", [
    ([0.1, -0.3, 0, 0], -0.3),
    ([-0.3, 0.1, 0, 0], 0.1),
    ([0.3, 0, -0.3, 0.3], 0),
])
def test_copy_drift_is_read_in_the_quiet_span_alone(tmp_path, monkeypatch, capsys, rates, read):
    # a step of C_M between the copies, from a net whose state differs there, is not drift
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: drooping_memory(rates)})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["copy_drift_pct"] == pytest.approx(100 * read * COPY_PERIOD * 1e-6 / THERMAL_27C, abs=1e-6)


@pytest.mark.parametrize("percent", [0.0505, -0.0505])
def test_copy_drift_just_past_five_hundredths_of_a_percent(tmp_path, monkeypatch, capsys, percent):
    rate = percent / 100 * THERMAL_27C / (COPY_PERIOD * 1e-6)
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: drooping_memory([rate] * 4)})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert found["copy_drift_pct"] == pytest.approx(percent, abs=1e-5)
    assert abs(found["copy_drift_pct"]) > 0.05


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),
    ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3),
    ([0.2, -0.2], 0.2), ([-0.2, 0.2], -0.2),
])
def test_worst_is_the_larger_magnitude_with_its_sign(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("change, words", [
    (lambda copy: copy.pop("memory"), "copy: missing field 'memory'"),
    (lambda copy: copy.pop("period"), "copy: missing field 'period'"),
    (lambda copy: copy.update(period=0), "copy: period 0.0 s is not positive"),
    (lambda copy: copy.update(period=-80e-6), "is not positive"),
    (lambda copy: copy.update(period="80u"), "copy period: expected a number"),
    (lambda copy: copy.update(memory="v(xdut.cmx)"), "no column 'v(xdut.cmx)'"),
    (lambda copy: copy.pop("quiet"), "copy: missing field 'quiet'"),
    (lambda copy: copy.update(quiet=[110e-6, 90e-6]), "is empty"),
    (lambda copy: copy.update(quiet=[240e-6, 251e-6]), "outside the data"),
    (lambda copy: copy.update(quiet=["90u", 110e-6]), "expected a number"),
    (lambda copy: copy["slots"].append([248e-6, 250.5e-6]), "outside the data"),
])
def test_copy_garbled_schedule_fails(tmp_path, monkeypatch, capsys, change, words):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    change(schedule["copy"])
    fails(tmp_path, schedule, monkeypatch, capsys, words)


def test_copy_memory_missing_from_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={MEMORY: None})
    fails(tmp_path, schedule, monkeypatch, capsys, f"no column '{MEMORY}'")


# RESET

def reset_figures(found):
    return {name: value for name, value in found.items() if name.startswith("reset_settle")}


@pytest.mark.parametrize("below, above", [(0.031, 0.049), (0.049, 0.031)])
def test_vpre_least_and_most_of_both_start_levels(tmp_path, monkeypatch, capsys, below, above):
    # the ramp reaches the same share of each level, so only the start levels differ
    drawn = {"v(xdut.vl)": [(0.0, VREF - below)], "v(xdut.vh)": [(0.0, VREF + above)]}
    ramp = sorted((run, VREF + (above if half == "neg" else -below) * SETTLE[name])
                  for name, half, run, _ in RESET_HALVES)
    drawn["v(xdut.ramp)"] = ramp
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn=drawn), monkeypatch, capsys)
    assert found["vpre_least_mv"] == pytest.approx(1e3 * min(below, above), abs=1e-6)
    assert found["vpre_most_mv"] == pytest.approx(1e3 * max(below, above), abs=1e-6)
    assert found["reset_settle"] == pytest.approx(min(SETTLE.values()), abs=1e-6)


@pytest.mark.parametrize("shares, least", [
    ({"p25": 0.92, "n25": 0.96}, 0.92),
    ({"p25": 0.96, "n25": 0.92}, 0.92),
    ({"fs": 0.93, "mix": 0.931}, 0.93),
    ({"fs": 0.931, "mix": 0.93}, 0.93),
])
def test_reset_settle_is_the_least_half(tmp_path, monkeypatch, capsys, shares, least):
    settle = {**SETTLE, **shares}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, settle=settle), monkeypatch, capsys)
    expected = {f"reset_settle_{name}": share for name, share in settle.items()}
    assert reset_figures(found) == pytest.approx({**expected, "reset_settle": least}, abs=1e-6)


def test_reset_reads_vref_at_each_time(tmp_path, monkeypatch, capsys):
    # VREF moves between RUN (42 us) and the settled reading (59 us): (0.9 - 0.864) / (0.92 - 0.88) = 0.9
    drawn = {
        "v(vref)": [(0, VREF), (42, VREF), (59, 0.92), (60, VREF)],
        "v(xdut.vl)": [(0, VREF - VPRE), (58, VREF - VPRE), (59, 0.88), (60, VREF - VPRE)],
        "v(xdut.ramp)": reset_plan({**SETTLE, "p25": 0.9})[0]["v(xdut.ramp)"]}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn=drawn), monkeypatch, capsys)
    assert found["reset_settle_p25"] == pytest.approx(0.9, abs=1e-6)
    assert found["reset_settle"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("name", ["p25", "n25"])
def test_reset_ramp_on_the_wrong_side_is_a_negative_figure(tmp_path, monkeypatch, capsys, name):
    settle = {**SETTLE, name: -0.25}
    found = figures(tmp_path, kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, settle=settle), monkeypatch, capsys)
    assert found[f"reset_settle_{name}"] == pytest.approx(-0.25, abs=1e-6)
    assert found["reset_settle"] == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("half, node, level", [
    ("pos", "v(xdut.vl)", VREF - 0.0051),
    ("neg", "v(xdut.vh)", VREF + 0.0051),
])
def test_reset_vpre_just_over_5_mv_gives_a_figure(tmp_path, monkeypatch, capsys, half, node, level):
    # settle is a share of the usual 40 mV, so the ramp reaches 0.9 of 5.1 mV in the halves of this sign
    settle = {name: 0.9 * (0.0051 / VPRE if own == half else 1) for name, own, *_ in RESET_HALVES}
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, settle=settle, drawn={node: [(0, level)]})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert reset_figures(found) == pytest.approx({
        **{f"reset_settle_{name}": 0.9 for name in SETTLE}, "reset_settle": 0.9}, abs=1e-6)


@pytest.mark.parametrize("node, level, message", [
    ("v(xdut.vl)", VREF - 0.0049, "reset fs: VPRE on v(xdut.vl) is 4.9 mV at 1.9e-05 s, not 5 mV or more below VREF"),
    ("v(xdut.vh)", VREF + 0.0049, "reset n25: VPRE on v(xdut.vh) is 4.9 mV at 0.000139 s, not 5 mV or more above VREF"),
    ("v(xdut.vl)", VREF + 0.02, "reset fs: VPRE on v(xdut.vl) is -20 mV at 1.9e-05 s, not 5 mV or more below VREF"),
    ("v(xdut.vh)", VREF - 0.02, "reset n25: VPRE on v(xdut.vh) is -20 mV at 0.000139 s, not 5 mV or more above VREF"),
])
def test_reset_vpre_under_5_mv_or_of_the_wrong_sign_fails(tmp_path, monkeypatch, capsys, node, level, message):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={node: [(0, level)]})
    status, out = run(tmp_path, schedule, monkeypatch, capsys)
    assert status == 1 and out.strip() == f"error: {message}"


@pytest.mark.parametrize("column", ["v(xdut.ramp)", "v(vref)"])
def test_reset_column_missing_from_the_data_fails(tmp_path, monkeypatch, capsys, column):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, drawn={column: None},
                           bounded=[node for node in BOUNDED if node != column])
    fails(tmp_path, schedule, monkeypatch, capsys, f"no column '{column}'")


@pytest.mark.parametrize("change, words", [
    (lambda plan: plan.pop("ramp"), "reset: missing field 'ramp'"),
    (lambda plan: plan.pop("reference"), "reset: missing field 'reference'"),
    (lambda plan: plan.pop("levels"), "reset: missing field 'levels'"),
    (lambda plan: plan["levels"].pop("neg"), "reset levels: missing field 'neg'"),
    (lambda plan: plan.pop("halves"), "reset: missing field 'halves'"),
    (lambda plan: plan.update(halves=[]), "'halves' must list one or more halves"),
    (lambda plan: plan["halves"][1].pop("name"), "reset half: missing field 'name'"),
    (lambda plan: plan["halves"][1].pop("half"), "reset p25: missing field 'half'"),
    (lambda plan: plan["halves"][1].pop("run"), "reset p25: missing field 'run'"),
    (lambda plan: plan["halves"][1].pop("settled"), "reset p25: missing field 'settled'"),
    (lambda plan: plan["halves"][1].update(half="both"), "half must be 'pos' or 'neg'"),
    (lambda plan: plan["halves"][1].update(run="42u"), "reset p25 run: expected a number"),
    (lambda plan: plan["halves"][1].update(name="p-25"), "only letters, digits and underscores"),
    (lambda plan: plan["halves"][1].update(name="fs"), "reset fs appears twice"),
    (lambda plan: plan["halves"][1].update(settled=250.001e-6), "outside the data"),
])
def test_reset_garbled_field_fails(tmp_path, monkeypatch, capsys, change, words):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    change(schedule["reset"])
    fails(tmp_path, schedule, monkeypatch, capsys, words)


# WINDOWS AND PULSES

def test_window_ending_at_the_last_sample_is_read(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    schedule["cases"][-1]["out"] = seconds((220, KGAIN_END))
    assert figures(tmp_path, schedule, monkeypatch, capsys)["w_out_mix_us"] == pytest.approx(2.323, abs=1e-5)


def test_window_beyond_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    schedule["cases"][-1]["out"] = seconds((220, KGAIN_END + 0.001))
    fails(tmp_path, schedule, monkeypatch, capsys, "outside the data")


def test_window_before_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, fs={"out": seconds((-0.001, 20))})
    fails(tmp_path, schedule, monkeypatch, capsys, "outside the data")


@pytest.mark.parametrize("span, width", [((1.99, 20), 12.5), ((0, 14.521), 12.5)])
def test_pulse_just_inside_the_window_is_read(tmp_path, monkeypatch, capsys, span, width):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, fs={"out": seconds(span)})
    assert figures(tmp_path, schedule, monkeypatch, capsys)["fs_us"] == pytest.approx(width, abs=1e-5)


@pytest.mark.parametrize("span, words", [
    ((2.001, 20), "high at the window start"),
    ((0, 14.49), "high at the window end"),
])
def test_pulse_high_at_a_window_edge_fails(tmp_path, monkeypatch, capsys, span, words):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, fs={"out": seconds(span)})
    fails(tmp_path, schedule, monkeypatch, capsys, words)


@pytest.mark.parametrize("end, read", [(14.519, False), (14.521, True), (14.5001, False)])
def test_full_scale_ending_as_run_falls_is_a_failed_figure(tmp_path, monkeypatch, capsys, end, read):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, fs={"out": seconds((0, end))})
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    if read:
        assert found["fs_us"] == pytest.approx(12.5, abs=1e-5)
        assert found["dead_zone_pct_fs"] == pytest.approx(1.0, abs=1e-5)
        assert found["k_error_pct"] == pytest.approx(2.5, abs=1e-5)
    else:
        # the inputs are fractions of an FS the run could not measure, so there is no K either
        for name in ("fs_us", "dead_zone_pct_fs", "k_pos", "k_neg", "k_error_pct"):
            assert found[name] == "failed", name


@pytest.mark.parametrize("case, failed", [
    ("p75", ["w_out_p75_us", "k_pos", "dead_zone_pos_pct_fs", "dead_zone_pct_fs", "k_error_pct"]),
    ("n25", ["w_out_n25_us", "k_neg", "dead_zone_neg_pct_fs", "dead_zone_pct_fs", "k_error_pct"]),
    ("mix", ["w_out_mix_us", "sign_balance_pct", "k_error_pct"]),
])
def test_kgain_output_ending_as_run_falls_is_a_failed_figure(tmp_path, monkeypatch, capsys, case, failed):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    entry = next(each for each in schedule["cases"] if each["name"] == case)
    start = entry["out"][0] * 1e6
    entry["out"] = seconds((start, start + 1 + BALANCED_OUT[case] + 0.015))
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert sorted(name for name, value in found.items() if value == "failed") == sorted(failed)


def test_two_pulses_in_a_window_fail(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, extra_out=[(16, 17)])
    fails(tmp_path, schedule, monkeypatch, capsys, "has 2 pulses")


def test_width_follows_a_moving_supply(tmp_path):
    supply = [(0, 1.8), (3, 1.8), (4, 2.0), (8, 2.0)]
    out = [(0, 0), (1.0, 0), (1.1, 1.8), (3, 1.8), (4, 2.0), (6.0, 2.0), (6.2, 0), (8, 0)]
    write_waves(tmp_path / "supply.dat", 8, {"v(out)": out}, supply=supply)
    waves = measure.Waveforms(tmp_path / "supply.dat")
    width = measure.pulse_width(waves, "v(out)", "v(vdd)", (0.5e-6, 7.5e-6), "supply")
    assert width * 1e6 == pytest.approx(5.05, abs=1e-6)


# PWM

PWM_SCENARIOS = [
    ({"m50": (-0.5, 0, 12.31), "m25": (-0.25, 0, 6.13), "z": (0.0, 0.3, 0.21),
      "p25": (0.25, 6.35, 0), "p50": (0.5, 12.5, 0)},
     {"fs_us": 12.5, "inl_pct_fs": 0.32, "zero_offset_pct_fs": 0.8, "zero_offset_signed_pct_fs": 0.8}),
    ({"m50": (-0.5, 0, 12.59), "m25": (-0.25, 0, 6.3575), "z": (0.0, 0.15, 0.19),
      "p25": (0.25, 6.2375, 0), "p50": (0.5, 12.5, 0)},
     {"fs_us": 12.5, "inl_pct_fs": 0.24, "zero_offset_pct_fs": 0.4, "zero_offset_signed_pct_fs": -0.4}),
]


FS_RUN = 0.5                            # us from the start of the full-scale half to RUN rising
FS_TERMS = {                            # the window terms of fs_half(12.5): a 0.04 V/us ramp travels 0.54 V
    "fs_t_on_us": 0.2, "fs_vpre_mv": 40, "fs_t_d_us": 0.15, "fs_sum_us": 13.85, "fs_total_us": 13.85,
    "fs_window_us": 22.05, "fs_window_share": 13.85 / 22.05}


def fs_half(width, t_on=0.2, vpre=0.04, t_d=0.15, top=0.6, knee=None):
    """The ramp (us from the half start, volts from VREF) and CMP_MAIN edge of a full-scale half of FS = width.

    The ramp is held at VREF - vpre until t_on after RUN and then rises at 0.5 V per FS to top. knee = (share of the
    travel to V_C, "below" or "above") bends the ramp to half its slope below or above that share.
    """
    gradient = 0.5 / width
    begin, travel = FS_RUN + t_on, 0.5 + vpre
    ramp = [(0.01, -vpre), (begin, -vpre)]
    if knee is None:
        ramp.append((begin + (top + vpre) / gradient, top))
        crossing = begin + travel / gradient
    elif knee[1] == "below":
        bend = begin + knee[0] * travel / (gradient / 2)
        ramp += [(bend, -vpre + knee[0] * travel), (bend + (top + vpre - knee[0] * travel) / gradient, top)]
        crossing = bend + (1 - knee[0]) * travel / gradient
    else:
        bend = begin + knee[0] * travel / gradient
        ramp += [(bend, -vpre + knee[0] * travel), (bend + (top + vpre - knee[0] * travel) / (gradient / 2), top)]
        crossing = bend + (1 - knee[0]) * travel / (gradient / 2)
    ramp += [(24.95, top), (25.0, 0.0)]
    return {"ramp": ramp, "main": crossing + t_d, "crossing": crossing}


def pwm_bench(folder, levels, probes=None, halves=None, full_scale=None):
    """levels: case -> (dv, pos width, neg width); probes: case -> {probe: {half: crossings}}.

    halves: case -> the halves its schedule lists, both by default; an unlisted half keeps its pulse in the data.
    full_scale: the ramp and CMP_MAIN edge of the first case at 0.5 V, fs_half of its width by default; a main edge
    of None draws none.
    """
    out, cases = [], []
    edges = {"zero": [], "main": []}
    for slot, (name, (dv, pos, neg)) in enumerate(levels.items()):
        start = 50 * slot
        spans = {"pos": (start, start + 25), "neg": (start + 25, start + 50)}
        for half, width in (("pos", pos), ("neg", neg)):
            if width:
                out.append((spans[half][0] + 1, spans[half][0] + 1 + width))
        listed = (halves or {}).get(name, ["pos", "neg"])
        case = {"name": name, "dv": dv, "halves": listed, **{half: seconds(spans[half]) for half in listed}}
        if probes and name in probes:
            case["probes"] = {"zero": "v(xdut.cmp_zero)", "main": "v(xdut.cmp_main)"}
            for probe, times in probes[name].items():
                edges[probe] += [spans[half][0] + offset for half, offsets in times.items() for offset in offsets]
        cases.append(case)
    end = 50 * len(levels)

    # the full-scale half, with V_C held at VREF + 0.5 V over the whole run
    full = [(50 * slot, pos) for slot, (dv, pos, _) in enumerate(levels.values()) if dv == 0.5]
    start, width = full[0] if full else (0, 12.5)
    drawn = full_scale or fs_half(width)
    ramp = dict([(0.0, VREF), (start, VREF)] + [(start + offset, VREF + volts) for offset, volts in drawn["ramp"]])
    plan = {"half": seconds((start, start + 25)), "window": seconds((start + FS_RUN, start + 25)), "run": "v(run)",
            "ramp": "v(xdut.ramp)", "state": "v(vc)", "reference": "v(vref)", "main": "v(xdut.main)"}
    write_waves(folder / "pwm.dat", end, {
        "v(out)": pulses(*out),
        "v(xdut.cmp_zero)": square(sorted(edges["zero"])),
        "v(xdut.cmp_main)": square(sorted(edges["main"]), start_high=True),
        "v(run)": pulses((start + FS_RUN, start + 24.9)),
        "v(xdut.ramp)": sorted(ramp.items()),
        "v(vc)": [(0.0, VREF + 0.5)],
        "v(vref)": [(0.0, VREF)],
        "v(xdut.main)": square([] if drawn["main"] is None else [start + drawn["main"]])})
    return {"bench": "pwm", "data": "pwm.dat", "supply": "v(vdd)", "output": "v(out)", "bounded": BOUNDED,
            "cases": cases, "full_scale": plan}


@pytest.mark.parametrize("levels, expected", PWM_SCENARIOS)
def test_pwm_line(tmp_path, monkeypatch, capsys, levels, expected):
    found = figures(tmp_path, pwm_bench(tmp_path, levels), monkeypatch, capsys)
    assert found == pytest.approx({**expected, **FS_TERMS}, abs=1e-5)


ONE_HALF = {"m50": ["neg"], "m25": ["neg"], "p25": ["pos"], "p50": ["pos"]}


@pytest.mark.parametrize("levels, expected", PWM_SCENARIOS)
def test_pwm_one_half_cases_read_their_own_half_alone(tmp_path, monkeypatch, capsys, levels, expected):
    # the half a one-half case leaves out holds another level's pulse in a real run
    crowded = {name: (dv, pos or (3.0 if name in ONE_HALF else 0), neg or (3.0 if name in ONE_HALF else 0))
               for name, (dv, pos, neg) in levels.items()}
    found = figures(tmp_path, pwm_bench(tmp_path, crowded, halves=ONE_HALF), monkeypatch, capsys)
    assert found == pytest.approx({**expected, **FS_TERMS}, abs=1e-5)


def test_pwm_probe_edges_of_converted_halves_only(tmp_path, monkeypatch, capsys):
    probes = {
        "m50": {"zero": {"pos": [0.3], "neg": [0.45]}, "main": {"pos": [0.2], "neg": [3.5]}},
        "p25": {"zero": {"pos": [0.4]}, "main": {"neg": [6.75]}},
    }
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0], probes, halves=ONE_HALF)
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    edges = {name: value for name, value in found.items() if name.startswith("edge_") or "missing" in name}
    assert edges == pytest.approx({
        "edge_zero_m50_neg_us": 0.45, "edge_main_m50_neg_us": 3.5,
        "edge_zero_p25_pos_us": 0.4,
        "zero_edges_missing": 0, "main_edges_missing": 1}, abs=1e-5)


@pytest.mark.parametrize("name, clip, failed", [
    ("p50", 0.015, ["fs_us", "inl_pct_fs", "zero_offset_pct_fs", "zero_offset_signed_pct_fs", "fs_sum_us",
                    "fs_window_share"]),
    ("m25", 0.015, ["inl_pct_fs", "zero_offset_pct_fs", "zero_offset_signed_pct_fs"]),
    ("m25", 0.025, []),
])
def test_pwm_output_ending_as_run_falls_is_a_failed_figure(tmp_path, monkeypatch, capsys, name, clip, failed):
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0], halves=ONE_HALF)
    case = next(each for each in schedule["cases"] if each["name"] == name)
    (half,) = case["halves"]
    dv, pos, neg = PWM_SCENARIOS[0][0][name]
    case[half] = [case[half][0], case[half][0] + (1 + pos + neg + clip) * 1e-6]
    found = figures(tmp_path, schedule, monkeypatch, capsys)
    assert sorted(key for key, value in found.items() if value == "failed") == sorted(failed)


@pytest.mark.parametrize("change, words", [
    (lambda case: case.pop("halves"), "missing field 'halves'"),
    (lambda case: case.update(halves=[]), "halves must list"),
    (lambda case: case.update(halves="pos"), "halves must list"),
    (lambda case: case.update(halves=["pos", "pos"]), "halves must list"),
    (lambda case: case.update(halves=["both"]), "halves must list"),
    (lambda case: case.update(halves=["neg"], neg=case["pos"]), "half alone"),
    (lambda case: case.update(halves=["pos"]), "does not convert in"),
    (lambda case: case.pop("neg"), "missing field 'neg'"),
    (lambda case: case.update(neg=[2.5e-5]), "expected [start, end]"),
])
def test_pwm_garbled_halves_fail(tmp_path, monkeypatch, capsys, change, words):
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0])
    change(next(case for case in schedule["cases"] if case["name"] == "p25"))
    fails(tmp_path, schedule, monkeypatch, capsys, words)


@pytest.mark.parametrize("half", [["pos"], ["neg"]])
def test_pwm_level_at_vref_in_one_half_fails(tmp_path, monkeypatch, capsys, half):
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0], halves={"z": half})
    fails(tmp_path, schedule, monkeypatch, capsys, "half alone")


def test_pwm_negative_level_in_the_positive_half_fails(tmp_path, monkeypatch, capsys):
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0], halves={"m25": ["pos"]})
    fails(tmp_path, schedule, monkeypatch, capsys, "half alone")


def test_pwm_window_beyond_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0], halves=ONE_HALF)
    schedule["cases"][-1]["pos"] = seconds((200, 250.001))
    fails(tmp_path, schedule, monkeypatch, capsys, "outside the data")


def test_pwm_probe_edges(tmp_path, monkeypatch, capsys):
    probes = {
        "m50": {"zero": {"neg": [0.45]}, "main": {"pos": [0.2], "neg": [3.5]}},
        "p25": {"zero": {"pos": [0.4], "neg": [0.5, 20]}, "main": {"pos": [6.75]}},
    }
    found = figures(tmp_path, pwm_bench(tmp_path, PWM_SCENARIOS[0][0], probes), monkeypatch, capsys)
    edges = {name: value for name, value in found.items() if name.startswith("edge_") or "missing" in name}
    assert edges == pytest.approx({
        "edge_zero_m50_neg_us": 0.45,
        "edge_main_m50_pos_us": 0.2, "edge_main_m50_neg_us": 3.5,
        "edge_zero_p25_pos_us": 0.4, "edge_zero_p25_neg_us": 0.5,
        "edge_main_p25_pos_us": 6.75,
        "zero_edges_missing": 1, "main_edges_missing": 1}, abs=1e-5)


def test_pwm_without_full_scale_case_fails(tmp_path, monkeypatch, capsys):
    levels = dict(PWM_SCENARIOS[0][0])
    del levels["p50"]
    fails(tmp_path, pwm_bench(tmp_path, levels), monkeypatch, capsys, "dv = 0.5")


def test_pwm_two_full_scale_cases_fail(tmp_path, monkeypatch, capsys):
    levels = {**PWM_SCENARIOS[0][0], "p50_again": (0.5, 12.5, 0)}
    fails(tmp_path, pwm_bench(tmp_path, levels), monkeypatch, capsys, "found 2")


def test_pwm_single_level_fails(tmp_path, monkeypatch, capsys):
    fails(tmp_path, pwm_bench(tmp_path, {"p50": (0.5, 12.5, 0)}), monkeypatch, capsys, "two or more levels")


def test_pwm_bad_case_name_fails(tmp_path, monkeypatch, capsys):
    levels = {("p-25" if name == "p25" else name): value for name, value in PWM_SCENARIOS[0][0].items()}
    fails(tmp_path, pwm_bench(tmp_path, levels), monkeypatch, capsys, "letters, digits and underscores")


def test_pwm_missing_probe_column_fails(tmp_path, monkeypatch, capsys):
    schedule = pwm_bench(tmp_path, PWM_SCENARIOS[0][0])
    schedule["cases"][0]["probes"] = {"zero": "v(xdut.cmp_zero)", "main": "v(xdut.nothere)"}
    fails(tmp_path, schedule, monkeypatch, capsys, "no column 'v(xdut.nothere)'")


# WINDOW TERMS

def window_terms(found):
    return {name: value for name, value in found.items() if name in FS_TERMS}


def fs_bench(folder, **changes):
    return pwm_bench(folder, PWM_SCENARIOS[0][0], full_scale=fs_half(12.5, **changes))


def test_window_terms_add_up_to_the_direct_reading(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, fs_bench(tmp_path, t_on=0.35, vpre=0.03, t_d=0.4), monkeypatch, capsys)
    # 0.53 V at 0.04 V/us takes 13.25 us, and 12.5 us (1 + 0.03 / 0.5) is the same
    assert window_terms(found) == pytest.approx({
        "fs_t_on_us": 0.35, "fs_vpre_mv": 30, "fs_t_d_us": 0.4, "fs_sum_us": 14.0, "fs_total_us": 14.0,
        "fs_window_us": 22.05, "fs_window_share": 14.0 / 22.05}, abs=1e-6)


@pytest.mark.parametrize("knee, exact", [((0.199, "below"), True), ((0.201, "below"), False),
                                         ((0.801, "above"), True), ((0.799, "above"), False)])
def test_window_terms_fit_the_ramp_between_a_fifth_and_four_fifths(tmp_path, monkeypatch, capsys, knee, exact):
    drawn = fs_half(12.5, knee=knee)
    found = figures(tmp_path, pwm_bench(tmp_path, PWM_SCENARIOS[0][0], full_scale=drawn), monkeypatch, capsys)
    # a bend below the band moves the straight part later by the time it would take at full slope
    late = knee[0] * 0.54 / 0.04 if knee[1] == "below" else 0.0
    if exact:
        assert found["fs_t_on_us"] == pytest.approx(0.2 + late, abs=1e-6)
    else:
        assert abs(found["fs_t_on_us"] - 0.2 - late) > 1e-4
    assert found["fs_t_d_us"] == pytest.approx(0.15, abs=1e-6)
    assert found["fs_total_us"] == pytest.approx(drawn["main"] - FS_RUN, abs=1e-6)


def test_window_terms_without_a_main_edge_fail(tmp_path, monkeypatch, capsys):
    drawn = {**fs_half(12.5), "main": None}
    found = figures(tmp_path, pwm_bench(tmp_path, PWM_SCENARIOS[0][0], full_scale=drawn), monkeypatch, capsys)
    assert [name for name, value in window_terms(found).items() if value == "failed"] == [
        "fs_t_d_us", "fs_sum_us", "fs_total_us", "fs_window_share"]
    assert found["fs_t_on_us"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("top, failed", [
    (0.45, ["fs_t_d_us", "fs_sum_us", "fs_window_share"]),
    (0.3925, ["fs_t_d_us", "fs_sum_us", "fs_window_share"]),
    (0.3915, ["fs_t_on_us", "fs_t_d_us", "fs_sum_us", "fs_window_share"]),
])
def test_window_terms_of_a_ramp_short_of_v_c_fail(tmp_path, monkeypatch, capsys, top, failed):
    # four fifths of the travel from VREF - 40 mV to VREF + 0.5 V lie at VREF + 0.392 V
    found = figures(tmp_path, fs_bench(tmp_path, top=top), monkeypatch, capsys)
    assert [name for name, value in window_terms(found).items() if value == "failed"] == failed
    assert found["fs_total_us"] == pytest.approx(13.85, abs=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda schedule: schedule.pop("full_scale"), "missing field 'full_scale'"),
    (lambda schedule: schedule["full_scale"].pop("half"), "missing field 'half'"),
    (lambda schedule: schedule["full_scale"].pop("window"), "missing field 'window'"),
    (lambda schedule: schedule["full_scale"].pop("run"), "missing field 'run'"),
    (lambda schedule: schedule["full_scale"].pop("ramp"), "missing field 'ramp'"),
    (lambda schedule: schedule["full_scale"].pop("state"), "missing field 'state'"),
    (lambda schedule: schedule["full_scale"].pop("reference"), "missing field 'reference'"),
    (lambda schedule: schedule["full_scale"].pop("main"), "missing field 'main'"),
    (lambda schedule: schedule["full_scale"].update(run="v(run_late)"), "no column 'v(run_late)'"),
    (lambda schedule: schedule["full_scale"].update(window=seconds((200.5, 225.001))), "lies outside its half"),
    (lambda schedule: schedule["full_scale"].update(window=seconds((199.999, 225))), "lies outside its half"),
    (lambda schedule: schedule["full_scale"].update(half=[2e-4]), "expected [start, end]"),
    (lambda schedule: schedule["full_scale"].update(half=seconds((175, 200)), window=seconds((175.5, 200))),
     "does not rise"),
    (lambda schedule: schedule["full_scale"].update(half=seconds((201, 225)), window=seconds((201, 225))),
     "high at the window start"),
    (lambda schedule: schedule["full_scale"].update(state="v(xdut.vl)"), "not below V_C"),
    (lambda schedule: schedule["full_scale"].update(state="v(vref)", ramp="v(vc)"), "not below V_C"),
])
def test_window_terms_garbled_schedule_fails(tmp_path, monkeypatch, capsys, change, words):
    schedule = fs_bench(tmp_path)
    change(schedule)
    fails(tmp_path, schedule, monkeypatch, capsys, words)


@pytest.mark.parametrize("column", ["v(run)", "v(xdut.main)", "v(vref)"])
def test_window_terms_missing_column_fails(tmp_path, monkeypatch, capsys, column):
    schedule = fs_bench(tmp_path)
    path = tmp_path / "pwm.dat"
    lines = path.read_text().splitlines()
    position = lines[0].split().index(column)
    path.write_text("\n".join(" ".join(value for index, value in enumerate(line.split()) if index != position)
                              for line in lines) + "\n")
    fails(tmp_path, schedule, monkeypatch, capsys, f"no column '{column}'")


# CHARGE

CHARGE_STEPS = {                        # case: input (us), state step (V)
    "p05": (0.625, 0.0225), "p25": (3.125, 0.123), "p75": (9.375, 0.373),
    "n05": (0.625, 0.031875), "n25": (3.125, 0.1575), "n75": (9.375, 0.47)}


def charge_bench(folder, steps=CHARGE_STEPS):
    traces = {"v(xip)": [], "v(xin)": []}
    state = [(0, 0.9)]
    cases = []
    for slot, (name, (width, step)) in enumerate(steps.items()):
        start = 20 + 20 * slot
        signal = "v(xip)" if name.startswith("p") else "v(xin)"
        traces[signal].append((start + 1, start + 1 + width))
        level = state[-1][1] + (step if signal == "v(xip)" else -step)
        state += [(start + 1, state[-1][1]), (start + 1 + width, level)]
        cases.append({
            "name": name, "inputs": [{"signal": signal, "window": seconds((start, start + 20))}],
            "state_at": seconds((start + 0.5, start + 19.5))})
    write_waves(folder / "charge.dat", 150, {
        "v(out)": pulses((2, 14.5)), "v(xdut.vc)": state,
        **{name: pulses(*spans) for name, spans in traces.items()}})
    return {"bench": "charge", "data": "charge.dat", "supply": "v(vdd)", "output": "v(out)", "bounded": BOUNDED,
            "state": "v(xdut.vc)", "fs": {"out": seconds((0, 20))}, "cases": cases}


def test_charge_turn_on_loss(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, charge_bench(tmp_path), monkeypatch, capsys)
    assert found == pytest.approx({
        "fs_us": 12.5,
        "turn_on_loss_p05_ns": 62.5, "turn_on_loss_p05_pct_fs": 0.5,
        "turn_on_loss_p25_ns": 50, "turn_on_loss_p25_pct_fs": 0.4,
        "turn_on_loss_p75_ns": 50, "turn_on_loss_p75_pct_fs": 0.4,
        "turn_on_loss_n05_ns": -12.5, "turn_on_loss_n05_pct_fs": -0.1,
        "turn_on_loss_n25_ns": -25, "turn_on_loss_n25_pct_fs": -0.2,
        "turn_on_loss_n75_ns": -25, "turn_on_loss_n75_pct_fs": -0.2}, abs=1e-4)


def test_charge_missing_state_field_fails(tmp_path, monkeypatch, capsys):
    schedule = charge_bench(tmp_path)
    del schedule["state"]
    fails(tmp_path, schedule, monkeypatch, capsys, "missing field 'state'")


def test_charge_state_time_beyond_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = charge_bench(tmp_path)
    schedule["cases"][-1]["state_at"] = seconds((140.5, 150.001))
    fails(tmp_path, schedule, monkeypatch, capsys, "outside the data")


# IDLE

IDLE_STATES = {                         # level: (V_C - VREF preset, V_C - VREF at each reading)
    "p400mv": (0.4, [0.4, 0.397, 0.3940225]),
    "m400mv": (-0.4, [-0.4, -0.397, -0.3940225]),
    "vref": (0.0, [0.0, 0.0001, -0.0002])}


def idle_bench(folder, states=None, drawn=None, reference=None):
    """V_C - VREF steps to each listed value 5 us before its reading; levels take 130 us each from 10 us.

    The state is drawn on v(xdut.vc), so that the bounded node v(vc) stays free for the bound tests.
    """
    states = {"vref": (0.0, [0.0, 0.001, 0.002])} if states is None else states
    reference = reference or [(0.0, VREF)]
    vref_times, vref_values = zip(*reference)
    state, levels = [], []
    for rank, (name, (dv, values)) in enumerate(states.items()):
        readings = [10 + 130 * rank + 50 * step for step in range(len(values))]
        for moment, value in zip(readings, values):
            state += [(moment - 5, value + np.interp(moment - 5, vref_times, vref_values)),
                      (moment + 5, value + np.interp(moment + 5, vref_times, vref_values))]
        levels.append({"name": name, "dv": dv, "readings": [moment * 1e-6 for moment in readings]})
    write_waves(folder / "idle.dat", 400, {"v(xdut.vc)": state, "v(vref)": reference, **(drawn or {})})
    return {"bench": "idle", "data": "idle.dat", "supply": "v(vdd)", "bounded": BOUNDED, "state": "v(xdut.vc)",
            "reference": "v(vref)", "levels": levels}


def test_idle_figures_at_three_levels(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, idle_bench(tmp_path, IDLE_STATES), monkeypatch, capsys)
    # drifts of -3 and -2.9775 mV at VREF + 0.4 V, each 0.75% of the state before it
    assert found == pytest.approx({
        "idle_drift_p400mv_pct_fs": -0.6, "idle_drift_mean_p400mv_pct_fs": -0.59775, "idle_loss_p400mv_pct": 0.75,
        "idle_drift_m400mv_pct_fs": 0.6, "idle_drift_mean_m400mv_pct_fs": 0.59775, "idle_loss_m400mv_pct": 0.75,
        "idle_drift_vref_pct_fs": -0.06, "idle_drift_mean_vref_pct_fs": -0.02}, abs=1e-6)


@pytest.mark.parametrize("values, worst", [
    ([0.0, 0.0003, 0.0002], 0.06), ([0.0, -0.0001, 0.0002], 0.06),
    ([0.0, -0.0003, -0.0002], -0.06), ([0.0, 0.0001, -0.0002], -0.06)])
def test_idle_worst_drift_keeps_its_sign_in_either_order(tmp_path, monkeypatch, capsys, values, worst):
    found = figures(tmp_path, idle_bench(tmp_path, {"vref": (0.0, values)}), monkeypatch, capsys)
    assert found["idle_drift_vref_pct_fs"] == pytest.approx(worst, abs=1e-6)


def test_idle_reads_the_state_from_vref(tmp_path, monkeypatch, capsys):
    # VREF rises by 2 mV between the first two readings and V_C follows it
    reference = [(0.0, VREF), (30, VREF), (40, VREF + 0.002), (400, VREF + 0.002)]
    found = figures(tmp_path, idle_bench(tmp_path, {"vref": (0.0, [0.0, 0.0, 0.001])}, reference=reference),
                    monkeypatch, capsys)
    assert found == pytest.approx({"idle_drift_vref_pct_fs": 0.2, "idle_drift_mean_vref_pct_fs": 0.1}, abs=1e-6)


def test_idle_state_moving_away_from_vref_is_a_negative_loss(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, idle_bench(tmp_path, {"m400mv": (-0.4, [-0.4, -0.402, -0.40401])}), monkeypatch, capsys)
    assert found["idle_loss_m400mv_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert found["idle_drift_m400mv_pct_fs"] == pytest.approx(-0.402, abs=1e-6)


@pytest.mark.parametrize("values, failed", [([0.4, 0.001, 0.0005], False), ([0.4, 0.0, 0.0005], True),
                                            ([0.4, -0.001, 0.0005], True)])
def test_idle_loss_of_a_state_at_or_past_vref_is_a_failed_figure(tmp_path, monkeypatch, capsys, values, failed):
    found = figures(tmp_path, idle_bench(tmp_path, {"p400mv": (0.4, values)}), monkeypatch, capsys)
    assert (found["idle_loss_p400mv_pct"] == "failed") is failed
    assert found["idle_drift_p400mv_pct_fs"] == pytest.approx(100 * (values[1] - 0.4) / 0.5, abs=1e-6)


@pytest.mark.parametrize("first, passes", [(0.4099, True), (0.3901, True), (0.4101, False), (0.3899, False)])
def test_idle_first_reading_just_inside_and_just_past_the_preset_tolerance(tmp_path, monkeypatch, capsys, first,
                                                                            passes):
    schedule = idle_bench(tmp_path, {"p400mv": (0.4, [first, 0.397, 0.394])})
    if passes:
        assert "idle_loss_p400mv_pct" in figures(tmp_path, schedule, monkeypatch, capsys)
    else:
        fails(tmp_path, schedule, monkeypatch, capsys, "not within 10 mV of its preset 400 mV")


def test_idle_three_readings_are_enough(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, idle_bench(tmp_path), monkeypatch, capsys)
    assert found == pytest.approx({"idle_drift_vref_pct_fs": 0.2, "idle_drift_mean_vref_pct_fs": 0.2}, abs=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda schedule: schedule["levels"][0]["readings"].pop(), "three or more times"),
    (lambda schedule: schedule["levels"][0]["readings"].reverse(), "must rise"),
    (lambda schedule: schedule["levels"][0].pop("dv"), "missing field 'dv'"),
    (lambda schedule: schedule["levels"][0].pop("readings"), "missing field 'readings'"),
    (lambda schedule: schedule["levels"][0].update(name="p-400"), "letters, digits and underscores"),
    (lambda schedule: schedule["levels"][1].update(name="p400mv", dv=0.4), "appears twice"),
    (lambda schedule: schedule["levels"][0]["readings"].append(400.001e-6), "outside the data"),
    (lambda schedule: schedule["levels"][0].update(readings="10u"), "three or more times"),
    (lambda schedule: schedule.update(levels=[]), "one or more levels"),
    (lambda schedule: schedule.pop("levels"), "missing field 'levels'"),
    (lambda schedule: schedule.pop("reference"), "missing field 'reference'"),
    (lambda schedule: schedule.update(reference="v(vref_far)"), "no column 'v(vref_far)'"),
    (lambda schedule: schedule.pop("state"), "missing field 'state'"),
])
def test_idle_garbled_schedule_fails(tmp_path, monkeypatch, capsys, change, words):
    schedule = idle_bench(tmp_path, IDLE_STATES)
    change(schedule)
    fails(tmp_path, schedule, monkeypatch, capsys, words)


def test_idle_missing_reference_column_fails(tmp_path, monkeypatch, capsys):
    schedule = idle_bench(tmp_path, IDLE_STATES, drawn={"v(vref)": None})
    fails(tmp_path, schedule, monkeypatch, capsys, "no column 'v(vref)'")


# STARTUP

STARTUP_END = 215
STARTUP_SLOTS = {                       # us: the case's input windows, then its output window
    "mix": [(95, 115), (120, 140), (145, 160)],
    "p25": [(170, 190), (195, 210)],
}


def startup_bench(folder, supply=((0, 0), (10, VDD), (STARTUP_END, VDD)), current=270e-9, bias=(), drawn=None,
                  mix=(7.5, 5, 2.55), p25=(2.5, 2.5), signals=("v(xip)", "v(xin)", "v(xip)")):
    """VDD ramps up, the bias reaches 0.5 V at 8 us with the extra (us, V) points given, FS is 10 us.

    mix holds the dump, removal and output widths (us), p25 the input and output widths, each pulse 1 us into its
    window; a width of 0 leaves no pulse. signals are the inputs of the mix dump, the mix removal and p25. The
    bounded nodes ramp up with VDD unless drawn replaces them.
    """
    traces = {"v(xip)": [], "v(xin)": [], "v(out)": [(46, 56)]}
    cases = []
    for name, widths, inputs in (("mix", mix, signals[:2]), ("p25", p25, signals[2:])):
        *spans, out = STARTUP_SLOTS[name]
        for signal, span, width in zip(inputs + ("v(out)",), spans + [out], widths, strict=True):
            if width:
                traces[signal].append((span[0] + 1, span[0] + 1 + width))
        cases.append({"name": name, "inputs": [{"signal": signal, "window": seconds(span)}
                                               for signal, span in zip(inputs, spans)], "out": seconds(out)})
    ramped = {name: [(0, 0), (10, points[0][1]), (STARTUP_END, points[0][1])] for name, points in RESTING.items()}
    write_waves(folder / "startup.dat", STARTUP_END, {
        **ramped, **{name: pulses(*sorted(spans)) for name, spans in traces.items()},
        "v(xdut.bg)": sorted([(0, 0), (8, 0.5), (STARTUP_END, 0.5), *bias]), "@m.xdut.xmmird[id]": [(0, current)],
        **(drawn or {})}, supply=list(supply))
    return {"bench": "startup_bias", "data": "startup.dat", "supply": "v(vdd)", "output": "v(out)",
            "bounded": BOUNDED, "bias": "v(xdut.bg)", "current": "@m.xdut.xmmird[id]", "settled_at": 40e-6,
            "fs": {"out": seconds((45, 60))}, "cases": cases}


@pytest.mark.parametrize("current", [270e-9, -270e-9])
def test_startup_reference_current_of_either_sign(tmp_path, monkeypatch, capsys, current):
    found = figures(tmp_path, startup_bench(tmp_path, current=current), monkeypatch, capsys)
    assert found["iref_na"] == pytest.approx(270, abs=1e-6)
    assert found["fs_us"] == pytest.approx(10, abs=1e-5)


def test_startup_supply_sample_on_the_threshold_then_a_dip(tmp_path, monkeypatch, capsys):
    # 0.9 of 1.8 V is 1.62 V to the last bit, so the sample at 9 us lies on the threshold itself
    supply = [(0, 0), (9, 0.9 * VDD), (9.5, 1.5), (10, VDD), (STARTUP_END, VDD)]
    bias = [(11, 0.5), (11.5, 0.52), (12.5, 0.5)]
    found = figures(tmp_path, startup_bench(tmp_path, supply=supply, bias=bias), monkeypatch, capsys)
    # the bias leaves the 5 mV band for the last time at 11.5 + 0.75 us
    assert found["ref_settle_us"] == pytest.approx(12.25 - 9, abs=1e-6)


@pytest.mark.parametrize("mix, p25, balance", [
    ((7.5, 5, 2.55), (2.5, 2.5), 2.0),
    # the widths of test_kgain_sign_balance_is_worst, which give the same -5%
    ((7.5, 4.5, 2.3028), (3, 2.424), -5.0),
    ((7.5, 5, 0), (2.5, 2.5), -100.0),
])
def test_startup_sign_balance(tmp_path, monkeypatch, capsys, mix, p25, balance):
    found = figures(tmp_path, startup_bench(tmp_path, mix=mix, p25=p25), monkeypatch, capsys)
    assert found["sign_balance_pct"] == pytest.approx(balance, abs=1e-5)
    assert [found[name] for name in ("w_in_mix_dump_us", "w_in_mix_remove_us", "w_out_mix_us")] == \
        pytest.approx(list(mix), abs=1e-5)
    assert [found["w_in_p25_us"], found["w_out_p25_us"]] == pytest.approx(list(p25), abs=1e-5)


def test_startup_dump_just_wider_than_the_removal_gives_a_balance(tmp_path, monkeypatch, capsys):
    found = figures(tmp_path, startup_bench(tmp_path, mix=(5.002, 5, 2.5)), monkeypatch, capsys)
    assert found["sign_balance_pct"] == pytest.approx(100 * (2.5 / 0.002 - 1), rel=1e-3)


@pytest.mark.parametrize("mix, p25, words", [
    ((5, 5, 2.5), (2.5, 2.5), "not wider"),
    ((5, 7.5, 2.5), (2.5, 2.5), "not wider"),
    ((7.5, 0, 2.5), (2.5, 2.5), "case mix remove: no input pulse"),
    ((7.5, 5, 2.5), (0, 2.5), "case p25 input: no input pulse"),
])
def test_startup_bad_inputs_fail(tmp_path, monkeypatch, capsys, mix, p25, words):
    fails(tmp_path, startup_bench(tmp_path, mix=mix, p25=p25), monkeypatch, capsys, words)


@pytest.mark.parametrize("signals", [("v(xin)", "v(xip)", "v(xip)"), ("v(xip)", "v(xip)", "v(xip)"),
                                     ("v(xip)", "v(xin)", "v(xin)")])
def test_startup_mix_off_the_p_then_n_inputs_fails(tmp_path, monkeypatch, capsys, signals):
    fails(tmp_path, startup_bench(tmp_path, signals=signals), monkeypatch, capsys, "case mix must dump on the p input")


@pytest.mark.parametrize("case, failed", [("mix", "w_out_mix_us"), ("p25", "w_out_p25_us")])
def test_startup_output_ending_as_run_falls_is_a_failed_balance(tmp_path, monkeypatch, capsys, case, failed):
    end = STARTUP_SLOTS[case][-1][1]
    mix, p25 = (7.5, 5, end - 146 - 0.01), (2.5, 2.5)
    if case == "p25":
        mix, p25 = (7.5, 5, 2.55), (2.5, end - 196 - 0.01)
    found = figures(tmp_path, startup_bench(tmp_path, mix=mix, p25=p25), monkeypatch, capsys)
    assert found[failed] == "failed" and found["sign_balance_pct"] == "failed"


@pytest.mark.parametrize("change, words", [
    (lambda schedule: schedule["cases"].pop(0), "missing case mix"),
    (lambda schedule: schedule["cases"].append({**schedule["cases"][1], "name": "n25"}), "case n25 is not one of"),
    (lambda schedule: schedule["cases"][0]["inputs"].pop(), "case mix: expected 2 input(s)"),
    (lambda schedule: schedule["cases"][1].pop("out"), "missing field 'out'"),
    (lambda schedule: schedule.update(cases={"mix": {}}), "'cases' must be a list"),
    (lambda schedule: schedule.update(fs={"out": [60e-6, 45e-6]}), "is empty"),
    (lambda schedule: schedule["cases"][0]["inputs"][1].update(signal="v(xim)"), "no column 'v(xim)'"),
])
def test_startup_garbled_schedule_fails(tmp_path, monkeypatch, capsys, change, words):
    schedule = startup_bench(tmp_path)
    change(schedule)
    fails(tmp_path, schedule, monkeypatch, capsys, words)


# BOUNDED NODES

def bounded_message(node, value, time):
    return f"error: {measure.column_key(node)} reaches {value:g} V at {time:g} s, outside -0.3 V to VDD + 0.3 V"


def spike(at, value, rest):
    return [(0, rest), (at - 1, rest), (at, value), (at + 1, rest)]


@pytest.mark.parametrize("node", BOUNDED)
@pytest.mark.parametrize("value", [-0.2999, VDD + 0.2999])
def test_bounded_node_just_inside_passes(tmp_path, monkeypatch, capsys, node, value):
    drawn = {node: spike(200, value, RESTING[node][0][1])}
    schedule = idle_bench(tmp_path, drawn=drawn)
    assert figures(tmp_path, schedule, monkeypatch, capsys)["idle_drift_vref_pct_fs"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("node", BOUNDED)
@pytest.mark.parametrize("value", [-0.3001, VDD + 0.3001])
def test_bounded_node_just_outside_fails(tmp_path, monkeypatch, capsys, node, value):
    drawn = {node: spike(200, value, RESTING[node][0][1])}
    schedule = idle_bench(tmp_path, drawn=drawn)
    status, out = run(tmp_path, schedule, monkeypatch, capsys)
    assert status == 1
    assert out.strip() == bounded_message(node, value, 200e-6)


@pytest.mark.parametrize("value, inside", [(0.4799, True), (0.4801, False)])
def test_bound_follows_a_ramping_supply(tmp_path, monkeypatch, capsys, value, inside):
    # VDD is 0.18 V at 1 us, so the bound there is 0.48 V although VDD ends at 1.8 V
    drawn = {"v(xdut.ramp)": [(0, 0), (1, value), (2, 0), (10, VREF), (STARTUP_END, VREF)]}
    schedule = startup_bench(tmp_path, drawn=drawn)
    status, out = run(tmp_path, schedule, monkeypatch, capsys)
    if inside:
        assert status == 0, out
    else:
        assert status == 1 and out.strip() == bounded_message("v(xdut.ramp)", value, 1e-6)


@pytest.mark.parametrize("first, second", [("v(xdut.vh)", "v(xdut.vl)"), ("v(xdut.vl)", "v(xdut.vh)")])
def test_bounds_name_the_earliest_node_out(tmp_path, monkeypatch, capsys, first, second):
    drawn = {first: spike(100, 212.4, VREF), second: spike(300, -5, VREF)}
    schedule = idle_bench(tmp_path, drawn=drawn)
    status, out = run(tmp_path, schedule, monkeypatch, capsys)
    assert status == 1 and out.strip() == bounded_message(first, 212.4, 100e-6)


def test_bounded_vector_missing_from_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = idle_bench(tmp_path, drawn={"v(xdut.vh)": None})
    fails(tmp_path, schedule, monkeypatch, capsys, "no column 'v(xdut.vh)'")


def test_supply_missing_from_the_data_fails(tmp_path, monkeypatch, capsys):
    schedule = idle_bench(tmp_path)
    schedule["supply"] = "v(vdd_core)"
    fails(tmp_path, schedule, monkeypatch, capsys, "no column 'v(vdd_core)'")


def test_garbled_bounded_column_fails(tmp_path, monkeypatch, capsys):
    schedule = idle_bench(tmp_path)
    path = tmp_path / "idle.dat"
    lines = path.read_text().splitlines()
    position = lines[0].split().index("v(xdut.vh)")
    values = lines[2].split()
    values[position] = "1.1500000O0000e+00"
    lines[2] = "  ".join(values)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, schedule, monkeypatch, capsys, "idle.dat:3: not a line of numbers")


@pytest.mark.parametrize("change, words", [
    (lambda schedule: schedule.pop("bounded"), "missing field 'bounded'"),
    (lambda schedule: schedule.pop("supply"), "missing field 'supply'"),
    (lambda schedule: schedule.update(bounded=[]), "'bounded' must list one or more nodes"),
    (lambda schedule: schedule.update(bounded="v(vc)"), "'bounded' must list one or more nodes"),
    (lambda schedule: schedule.update(bounded=["v(vc)", 3]), "bounded node: expected a name"),
])
def test_garbled_bounded_field_fails(tmp_path, monkeypatch, capsys, change, words):
    schedule = idle_bench(tmp_path)
    change(schedule)
    fails(tmp_path, schedule, monkeypatch, capsys, words)


# FILES AND FORMAT

def test_missing_data_file_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, data="other.dat")
    fails(tmp_path, schedule, monkeypatch, capsys, "cannot read waveforms")


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, output="v(outb)")
    fails(tmp_path, schedule, monkeypatch, capsys, "no column 'v(outb)'")


@pytest.mark.parametrize("garbage", ["1.8O000000e+00", "nan", "-inf", "1_8", "1.8.0", "1e", ""])
def test_garbled_line_fails(tmp_path, monkeypatch, capsys, garbage):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    path = tmp_path / "kgain.dat"
    lines = path.read_text().splitlines()
    values = lines[5].split()
    values[1] = garbage
    lines[5] = "  ".join(values)
    path.write_text("\n".join(lines) + "\n")
    status, out = run(tmp_path, schedule, monkeypatch, capsys)
    assert status != 0 and out.startswith("error:") and "kgain.dat:6" in out, out


def test_overflowing_value_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    path = tmp_path / "kgain.dat"
    path.write_text(path.read_text().replace("1.800000000000e+00", "1.8e999", 1))
    fails(tmp_path, schedule, monkeypatch, capsys, "out of range")


def test_columns_are_found_as_ngspice_names_them(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, supply="vdd", output="V(OUT)")
    assert figures(tmp_path, schedule, monkeypatch, capsys)["k_error_pct"] == pytest.approx(2.5, abs=1e-5)


def test_header_without_names_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    path = tmp_path / "kgain.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    fails(tmp_path, schedule, monkeypatch, capsys, "wr_vecnames")


def test_repeated_time_column_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    path = tmp_path / "kgain.dat"
    lines = path.read_text().splitlines()
    lines[0] += " time"
    lines[1:] = [line + " " + line.split()[0] for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, schedule, monkeypatch, capsys, "wr_singlescale")


def test_time_going_backwards_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    path = tmp_path / "kgain.dat"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, schedule, monkeypatch, capsys, "time goes backwards")


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT, bench="startup")
    fails(tmp_path, schedule, monkeypatch, capsys, "unknown bench")


def test_garbled_schedule_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "bench.json").write_text('{"bench": "kgain",')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([str(tmp_path / "bench.json")]) != 0
    assert capsys.readouterr().out.startswith("error:")


def test_run_folder_must_be_set(tmp_path, monkeypatch, capsys):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    (tmp_path / "bench.json").write_text(json.dumps(schedule))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main([str(tmp_path / "bench.json")]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_exit_status_of_the_module(tmp_path):
    schedule = kgain_bench(tmp_path, BALANCED_IN, BALANCED_OUT)
    good, bad = tmp_path / "good.json", tmp_path / "bad.json"
    good.write_text(json.dumps(schedule))
    del schedule["fs"]
    bad.write_text(json.dumps(schedule))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "PYTHONPATH": str(ROOT)}
    command = [sys.executable, "-m", "bloom_ladder.measure"]
    passed = subprocess.run([*command, str(good)], cwd=ROOT, env=environment, capture_output=True, text=True)
    failed = subprocess.run([*command, str(bad)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert passed.returncode == 0 and "k_error_pct = 2.500000" in passed.stdout
    assert failed.returncode != 0 and failed.stdout.startswith("error: ")


# NGSPICE

def test_ngspice_pulse_width(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "pulse.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    waves = measure.Waveforms(tmp_path / "pulse.dat")
    assert waves.names == ["time", "v(vdd)", "v(out)"]
    width = measure.pulse_width(waves, "v(out)", "v(vdd)", (0.5e-6, 5.5e-6), "ngspice")
    assert abs(width - 3.25e-6) < 1e-9
