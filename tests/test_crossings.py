import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bloom_ladder import benches, measure
from bloom_ladder.crossings import (DEAD_BAND_LEVELS, TOP_LEVELS, VARIANTS, CrossingError, clipped, dead_band_figures,
                                    level_figures, main, output_windows, post_figures, printed_figures, run_figures,
                                    startup_verdicts, write_decks)
from bloom_ladder.flow import bench_builders, build_cell
from bloom_ladder.palmo import build_circuit, load_sizing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "palmo_cell_crossings.toml"
CROSSINGS = {
    "ss_cold": ("ss", 1.62, -40, None),
    "ff_hot_low": ("ff", 1.62, 85, None),
    "ss_rc_low": ("ss", 1.62, 85, "low"),
    "ff_rc_high": ("ff", 1.98, -40, "high"),
    "ff_cold_1v62": ("ff", 1.62, -40, None),
}


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def validate(path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    return subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def row_limit(name):
    return next(row["max"] for row in load(CONFIG)["spec"] if row["name"] == name)


# CONFIGURATION

def test_signoff_reads_the_crossing_configuration():
    run = validate(CONFIG)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "valid" in run.stdout


def test_signoff_refuses_a_crossing_that_moves_r_without_c(tmp_path):
    broken = tmp_path / "broken.toml"
    text = CONFIG.read_text().replace('res = "low"\ncap = "low"\n', 'res = "low"\n', 1)
    broken.write_text(text)
    assert text != CONFIG.read_text()
    run = validate(broken)
    assert run.returncode == 2 and "res and cap" in run.stdout


def test_the_locked_limits_and_the_project_rows_are_included_as_in_ci():
    included = ["signoff/palmo_cell.limits.toml", "signoff/palmo_cell.rows.toml"]
    assert load(CONFIG)["include"] == load(ROOT / "signoff" / "palmo_cell.toml")["include"] == included
    limits = {corner["name"] for corner in load(ROOT / "signoff" / "palmo_cell.limits.toml")["corner"]}
    assert limits == {"tt", "ss_hot", "ff_cold"}


@pytest.mark.parametrize("name", sorted(CROSSINGS))
def test_crossings_outside_ci(name):
    corners = {corner["name"]: corner for corner in load(CONFIG)["corner"]}
    assert set(corners) == set(CROSSINGS)
    corner = corners[name]
    process, vdd, temp, rc = CROSSINGS[name]
    assert (corner["process"], corner["vdd"], corner["temp"]) == (process, vdd, temp)
    assert corner.get("res") == corner.get("cap") == rc


def test_crossings_run_the_cell_and_simulator_settings_of_ci():
    crossings, ci = load(CONFIG), load(ROOT / "signoff" / "palmo_cell.toml")
    assert crossings["spice"] == ci["spice"] and crossings["vars"]["cell"] == ci["vars"]["cell"]
    assert crossings["cell"][0] == ci["cell"][0]


def test_every_bench_of_ci_runs_at_the_crossings_with_the_same_deck():
    crossings = {bench["name"]: bench for bench in load(CONFIG)["bench"]}
    for bench in load(ROOT / "signoff" / "palmo_cell.toml")["bench"]:
        assert crossings[bench["name"]]["deck"] == bench["deck"]
    assert {"startup", "inject_plus", "inject_minus", *VARIANTS} <= set(crossings)


def test_every_bench_with_an_output_has_a_clipped_row():
    rows = {row["figure"]: row for row in load(CONFIG)["spec"]}
    circuit = build_circuit(load_sizing())
    builders = bench_builders(circuit) | {name: lambda deck=deck: deck(circuit.name, 1.0)
                                          for name, deck in VARIANTS.items()}
    for name, builder in builders.items():
        _, _, schedule = builder()
        row = rows.get(f"{name}.clipped_pulses")
        assert (row is not None) == ("output" in schedule), name
        assert row is None or row["max"] == 0


def test_the_dead_band_rows_hold_the_inl_limit_and_every_level():
    inl = next(row["max"] for row in load(ROOT / "signoff" / "palmo_cell.limits.toml")["spec"] if row["name"] == "inl")
    assert row_limit("dead_band_inl") == row_limit("dead_band_inl_line") == inl
    assert row_limit("dead_band_levels") == 0


# DECKS

def test_variant_decks_are_written_beside_the_cell(tmp_path):
    build_cell("palmo_cell", tmp_path, layout=False)
    write_decks(tmp_path, "palmo_cell")
    folder = tmp_path / "palmo_cell" / "benches"
    for name in VARIANTS:
        deck = (folder / f"{name}.sp").read_text()
        assert "palmo_cell" in deck and "wrdata pwm.dat" in deck
        assert (folder / f"{name}.json").is_file()
    dead_band = [case["dv"] for case in json.loads((folder / "dead_band.json").read_text())["cases"]]
    assert sorted(dead_band) == sorted((0.5,) + DEAD_BAND_LEVELS)


def test_variant_decks_need_the_built_cell(tmp_path):
    with pytest.raises(CrossingError, match="build the cell first"):
        write_decks(tmp_path, "palmo_cell")


# PWM LEVELS

def pwm_waves(tmp_path, widths, clip=(), levels=(0.5,) + DEAD_BAND_LEVELS, silent=()):
    """A pwm data file whose OUT pulse in each named half has the given width in us, starting 1 us into RUN.

    Every edge is a 2 ns ramp centred on its time, so the interpolated crossings are exact. Both probes stay low
    in the halves named in silent. The bounded nodes sit at VDD/2.
    """
    sources, lines, schedule = benches.pwm_deck("cell", 1.0, levels=levels)
    out, probes = [], []
    for case in schedule["cases"]:
        for half in case["halves"]:
            start, end = case[half]
            width = widths.get((case["name"], half), 0.0) * 1e-6
            if (case["name"], half) in clip:
                out.append((start + 1e-6, end - 5e-9))
            elif width:
                out.append((start + 1e-6, start + 1e-6 + width))
            if (case["name"], half) not in silent:
                probes.append((start + 0.5e-6, end - 0.1e-6))
    stop = max(case[half][1] for case in schedule["cases"] for half in case["halves"]) + 1e-6

    def points(pulses):
        found = [(0.0, 0.0)]
        for rise, fall in sorted(pulses):
            found += [(rise - 1e-9, 0.0), (rise + 1e-9, 1.8), (fall - 1e-9, 1.8), (fall + 1e-9, 0.0)]
        return np.array(found + [(stop, 0.0)])

    # RUN high in every window; in the full-scale half V_C sits at VREF + 0.5 V and the ramp rises from
    # 40 mV below VREF to cross it as OUT falls
    windows = [tuple(case[half]) for case in schedule["cases"] for half in case["halves"]]
    fs_start, _ = schedule["full_scale"]["window"]
    fs_end = fs_start + 1e-6 + widths.get(("dv_p500mv", "pos"), 8.0) * 1e-6
    run, state = points(windows), np.array([(0.0, 0.9), (fs_start - 2e-6, 0.9), (fs_start - 1e-6, 1.4),
                                            (fs_end + 1e-6, 1.4), (fs_end + 2e-6, 0.9), (stop, 0.9)])
    ramp = np.array([(0.0, 0.86), (fs_start, 0.86), (fs_end, 1.4), (fs_end + 1e-6, 0.86), (stop, 0.86)])
    out, probes = points(out), points(probes)
    time = np.unique(np.concatenate([out[:, 0], probes[:, 0], run[:, 0], state[:, 0], ramp[:, 0]]))
    bounded = np.full((len(time), len(schedule["bounded"])), 0.9)
    bounded[:, schedule["bounded"].index("v(vc)")] = np.interp(time, *state.T)
    bounded[:, schedule["bounded"].index("v(xdut.ramp)")] = np.interp(time, *ramp.T)
    data = np.column_stack([time, np.interp(time, *out.T), np.full_like(time, 1.8),
                            np.interp(time, *probes.T), np.interp(time, *probes.T), np.interp(time, *run.T),
                            np.full_like(time, 0.9), bounded])
    path = tmp_path / "pwm.dat"
    header = " ".join(["time v(out) v(vdd) v(xdut.zero) v(xdut.main) v(run) v(vref)", *schedule["bounded"]])
    np.savetxt(path, data, header=header, comments="", fmt="%.12e")
    benches.write_schedule(schedule, tmp_path / "pwm.json")
    return measure.Waveforms(path), schedule


def linear_widths(fs=8.0, bend=None):
    widths = {("dv_p500mv", "pos"): fs}
    for level in DEAD_BAND_LEVELS:
        widths[(benches.level_name(level), "neg")] = -level / 0.5 * fs
    if bend:
        widths[(benches.level_name(bend[0]), "neg")] += bend[1]
    return widths


def dead_band_of(tmp_path, widths, **options):
    pwm_waves(tmp_path, widths, **options)
    figures, notes = post_figures(tmp_path / "pwm.json", tmp_path, dead_band=True)
    return dict(figures), notes


def test_every_level_converts_on_a_straight_line(tmp_path):
    found, notes = dead_band_of(tmp_path, linear_widths())
    assert found["levels_not_converting"] == 0 and found["dead_band_inl_pct_fs"] < 1e-6
    assert found["clipped_pulses"] == 0 and notes == []
    assert abs(found["fs_us"] - 8.0) < 1e-6 and abs(found["line_fs_us"] - 8.0) < 1e-6


def test_a_missing_level_is_counted(tmp_path):
    widths = linear_widths()
    widths[("dv_m300mv", "neg")] = 0.0
    found, _ = dead_band_of(tmp_path, widths)
    assert found["dv_m300mv_converts"] == 0 and found["levels_not_converting"] == 1


def test_a_pulse_in_the_wrong_half_does_not_convert(tmp_path):
    widths = linear_widths()
    widths[("dv_m200mv", "pos")] = 1.0
    waves, schedule = pwm_waves(tmp_path, widths)
    assert dict(level_figures(waves, schedule))["dv_m200mv_converts"] == 0


def test_inl_just_inside_and_just_past_the_row(tmp_path):
    # a bend of b us at dv = -0.25 V leaves a residual of 0.869 b after the fit, 0.04 us at b = 0.04603 us
    limit = row_limit("dead_band_inl")
    for bend, passes in ((0.045, True), (0.047, False)):
        found, _ = dead_band_of(tmp_path, linear_widths(bend=(-0.25, bend)))
        assert bool(found["dead_band_inl_pct_fs"] <= limit) is passes, found["dead_band_inl_pct_fs"]
        assert bool(found["dead_band_inl_pct_line_fs"] <= limit) is passes, found["dead_band_inl_pct_line_fs"]


def test_either_full_scale_can_carry_the_inl_past_its_row(tmp_path):
    widths = linear_widths(bend=(-0.25, 0.045))
    widths[("dv_p500mv", "pos")] = 7.0
    found, _ = dead_band_of(tmp_path, widths)
    assert found["dead_band_inl_pct_line_fs"] <= row_limit("dead_band_inl_line") < found["dead_band_inl_pct_fs"]
    widths = linear_widths(bend=(-0.25, 0.047))
    widths[("dv_p500mv", "pos")] = 9.0
    found, _ = dead_band_of(tmp_path, widths)
    assert found["dead_band_inl_pct_fs"] <= row_limit("dead_band_inl") < found["dead_band_inl_pct_line_fs"]


def test_no_pulse_below_vref_leaves_no_line(tmp_path):
    found, _ = dead_band_of(tmp_path, {("dv_p500mv", "pos"): 8.0})
    assert found["levels_not_converting"] == 8 and found["dead_band_inl_pct_line_fs"] is None


def test_dead_band_figures_need_a_full_scale_and_every_level():
    names = [benches.level_name(level) for level in DEAD_BAND_LEVELS]
    figures = [(f"{name}_{key}", 1.0) for name in names for key in ("w_pos_us", "w_neg_us", "converts")]
    with pytest.raises(CrossingError, match="FS"):
        dead_band_figures([("fs_us", 0.0)] + figures)
    with pytest.raises(CrossingError, match="not a dead-band run"):
        dead_band_figures([("fs_us", 8.0)] + figures[3:])


def test_a_clipped_full_scale_is_found(tmp_path):
    pwm_waves(tmp_path, linear_widths(), clip=[("dv_p500mv", "pos")])
    figures, notes = post_figures(tmp_path / "pwm.json", tmp_path)
    found = dict(figures)
    assert found["clipped_pulses"] == 1 and found["dv_p500mv_converts"] == 0 and found["fs_us"] is None
    assert notes == ["note: dv_p500mv pos: the pulse ends with RUN, with no comparator edge"]


def test_clip_margin_just_inside_and_just_past(tmp_path):
    for gap, found in ((0.099, ["dv_p500mv pos"]), (0.101, [])):
        sources, lines, schedule = benches.pwm_deck("cell", 1.0, levels=(0.5,) + DEAD_BAND_LEVELS)
        start, end = schedule["cases"][0]["pos"]
        widths = linear_widths()
        widths[("dv_p500mv", "pos")] = (end - start) * 1e6 - 1 - gap
        waves, schedule = pwm_waves(tmp_path, widths)
        assert clipped(waves, schedule) == found


def test_default_pwm_deck_converts_each_level_in_its_listed_halves(tmp_path):
    widths = {(benches.level_name(level), "pos" if level > 0 else "neg"): abs(level) / 0.5 * 8.0
              for level in benches.PWM_LEVELS if level}
    waves, schedule = pwm_waves(tmp_path, widths, levels=benches.PWM_LEVELS)
    found = dict(level_figures(waves, schedule))
    assert all(found[f"{benches.level_name(level)}_converts"] == 1 for level in benches.PWM_LEVELS if level)
    assert "dv_p0mv_converts" not in found and found["dv_p0mv_w_pos_us"] == found["dv_p0mv_w_neg_us"] == 0
    assert "dv_m500mv_w_pos_us" not in found and "dv_p400mv_w_neg_us" not in found
    assert "dv_p1mv_w_neg_us" not in found and abs(found["dv_m1mv_w_neg_us"] - 0.016) < 1e-6


def test_top_band_without_a_main_edge_does_not_convert(tmp_path):
    levels = TOP_LEVELS + (0.5,)
    widths = {(benches.level_name(level), "pos"): level / 0.5 * 8.0 for level in levels}
    clip = [("dv_p480mv", "pos"), ("dv_p500mv", "pos")]
    waves, schedule = pwm_waves(tmp_path, widths, clip=clip, levels=levels, silent=[("dv_p480mv", "pos")])
    found = dict(level_figures(waves, schedule))
    assert [found[f"{benches.level_name(level)}_converts"] for level in levels] == [1, 1, 1, 1, 0, 0]
    assert clipped(waves, schedule) == ["dv_p480mv pos", "dv_p500mv pos"]


def test_a_level_without_a_probe_edge_does_not_convert(tmp_path):
    waves, schedule = pwm_waves(tmp_path, linear_widths(), silent=[("dv_m100mv", "neg")])
    found = dict(level_figures(waves, schedule))
    assert found["dv_m100mv_converts"] == 0 and found["dv_m150mv_converts"] == 1


@pytest.mark.parametrize("garble", ["other_half", "no_halves", "no_probes", "no_dv", "no_window"])
def test_a_garbled_pwm_schedule_fails(tmp_path, garble):
    waves, schedule = pwm_waves(tmp_path, {}, levels=benches.PWM_LEVELS)
    case = next(case for case in schedule["cases"] if case["dv"] == -0.5)
    if garble == "other_half":
        case["halves"], case["pos"] = ["pos"], case.pop("neg")
    elif garble == "no_window":
        del case["neg"]
    else:
        del case[garble.removeprefix("no_")]
    with pytest.raises((CrossingError, measure.MeasureError)):
        level_figures(waves, schedule)


def test_garbled_waveforms_fail_the_post_script(tmp_path):
    pwm_waves(tmp_path, linear_widths())
    (tmp_path / "pwm.dat").write_text("time v(out) v(vdd)\n0 0 1.8\n1e-6 x 1.8\n2e-6 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        post_figures(tmp_path / "pwm.json", tmp_path)


def test_the_post_script_fails_without_its_run_folder(tmp_path, monkeypatch, capsys):
    pwm_waves(tmp_path, linear_widths())
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["post", str(tmp_path / "pwm.json")]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert main(["post", str(tmp_path / "pwm.json")]) == 1


def test_the_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    pwm_waves(tmp_path, linear_widths())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["post", str(tmp_path / "pwm.json"), "--dead-band"]) == 0
    printed = capsys.readouterr().out
    (tmp_path / "post.log").write_text(printed)
    found = printed_figures(tmp_path / "post.log")
    assert found["levels_not_converting"] == 0 and found["clipped_pulses"] == 0 and "inl_pct_fs" in found


# PRINTED FIGURES

def test_printed_figures_read_numbers_counts_and_failed_measures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("fs_us = 8.1\nclipped_pulses = 0\ninl_pct_fs = failed\nnote: dv_p500mv pos: ends with RUN\n")
    assert printed_figures(log) == {"fs_us": 8.1, "clipped_pulses": 0, "inl_pct_fs": None}
    assert isinstance(printed_figures(log)["clipped_pulses"], int)


@pytest.mark.parametrize("text", ["fs_us = 8.1\nerror: case dv_p1mv: no pulse\n", "fs_us = 8.1.2\n",
                                  "fs_us: 8.1\n", "Traceback (most recent call last):\n"])
def test_a_garbled_post_log_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(CrossingError):
        printed_figures(log)


def test_ngspice_logs_are_read_loosely_but_not_past_an_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * pwm\nDoing analysis at TEMP = 27\nidd_ua = 1.25e+01\n")
    assert printed_figures(log, strict=False) == {"idd_ua": 12.5}
    log.write_text("idd_ua = 1.25e+01\nError: no such vector v(xdut.zero)\n")
    with pytest.raises(CrossingError):
        printed_figures(log, strict=False)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        printed_figures(tmp_path / "post.log")


def fake_runs(tmp_path, bench, currents):
    for corner, current in currents.items():
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Doing analysis at TEMP = 27\nidd_ua = 12.5\n")
        if current is not None:
            (folder / "post.log").write_text(f"ref_settle_us = 1.0\niref_na = {current}\n")
    return tmp_path


def test_run_figures_join_the_deck_and_post_figures(tmp_path):
    runs = run_figures(fake_runs(tmp_path, "startup", {"tt": 200.0, "ss_cold": 150.0}), "startup")
    assert runs == {"ss_cold": {"idd_ua": 12.5, "ref_settle_us": 1.0, "iref_na": 150.0},
                    "tt": {"idd_ua": 12.5, "ref_settle_us": 1.0, "iref_na": 200.0}}


def test_a_run_without_a_post_log_fails(tmp_path):
    fake_runs(tmp_path, "startup", {"tt": 200.0, "ss_cold": None})
    with pytest.raises(CrossingError, match="ss_cold"):
        run_figures(tmp_path, "startup")
    with pytest.raises(CrossingError, match="no run"):
        run_figures(tmp_path, "pwm")


# START-UP VERDICT

def test_startup_clipped_pulses_cover_every_conversion():
    _, _, schedule = benches.startup_deck("palmo_cell", 1.0)
    assert [label for label, _ in output_windows(schedule)] == ["fs", "mix out", "p25 out"]


def test_startup_just_past_half_of_nominal():
    verdicts = dict((name, passes) for name, _, passes in
                    startup_verdicts({"tt": 200.0, "ss_cold": 100.0, "ff_cold_1v62": 99.99}))
    assert verdicts == {"ss_cold": True, "ff_cold_1v62": False}


def test_startup_nominal_is_tt_in_either_order():
    first = startup_verdicts({"tt": 200.0, "ss_cold": 150.0})
    second = startup_verdicts({"ss_cold": 150.0, "tt": 200.0})
    assert first == second == [("ss_cold", 0.75, True)]


@pytest.mark.parametrize("currents", [{"ss_cold": 100.0}, {"tt": 0.0, "ss_cold": 1.0}, {"tt": -5.0}, {"tt": 200.0}])
def test_startup_without_a_nominal_or_a_crossing_fails(currents):
    with pytest.raises(CrossingError):
        startup_verdicts(currents)


def test_startup_figures_print_each_share(tmp_path, capsys):
    assert main(["figures", str(fake_runs(tmp_path, "startup", {"tt": 200.0, "ss_cold": 99.0})), "startup"]) == 1
    printed = capsys.readouterr().out
    assert "ss_cold.iref_na = 99.000000" in printed and "ss_cold.iref_share_of_tt = 0.495000" in printed
    assert "ss_cold: start-up FAIL" in printed


def test_startup_figures_fail_without_a_current(tmp_path, capsys):
    fake_runs(tmp_path, "startup", {"tt": 200.0, "ss_cold": 150.0})
    (tmp_path / "spec" / "startup" / "ss_cold" / "post.log").write_text("ref_settle_us = 1.0\n")
    assert main(["figures", str(tmp_path), "startup"]) == 1
    assert "error: no iref_na at ss_cold" in capsys.readouterr().out
    assert main(["figures", str(tmp_path), "pwm"]) == 1
