import tomllib
from pathlib import Path

import numpy as np
import pytest

from bloom_ladder import benches, measure
from bloom_ladder.crossings import (CROSSINGS, Crossing, CrossingError, DEAD_BAND_LEVELS, TOP_LEVELS, clipped,
                                    crossing_named, dead_band_figures, dead_band_verdict, level_figures, model_files,
                                    model_header, spice_options, startup_verdicts)

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff")
WORDS = {"nom": "typical", "high": "high", "low": "low"}


def fake_kit(root, drop=None):
    """Empty files at every path a header can name, less drop."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    paths = [combined / "continuous" / f"models_{kind}.spice"
             for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    for process in PROCESSES:
        paths += [combined / "continuous" / f"parameters_fet_{process}.spice",
                  combined / "corners" / f"{process}.spice",
                  combined / "corners" / process / "specialized_cells.spice"]
    for suffix, word in WORDS.items():
        paths += [combined / "continuous" / f"parameters_res_{suffix}.spice",
                  combined / "continuous" / f"parameters_cap_{suffix}.spice",
                  combined / "rescap" / f"res_{word}__cap_{word}.spice",
                  combined / "rescap" / f"res_{word}__cap_{word}__lin.spice"]
    for path in paths:
        if drop and path.name == drop:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    return root


def names_in(header):
    return [Path(line.split()[1]).name for line in header if line.startswith(".include")]


# CROSSING TABLE

def test_ci_corners_match_the_locked_limits():
    with open(ROOT / "signoff" / "palmo_cell.limits.toml", "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    assert set(corners) == {"tt", "ss_hot", "ff_cold"}
    for name, corner in corners.items():
        crossing = CROSSINGS[name]
        assert (crossing.process, crossing.vdd, crossing.temp) == (corner["process"], corner["vdd"], corner["temp"])
        assert crossing.rc == corner.get("res", "typical") == corner.get("cap", "typical")


@pytest.mark.parametrize("name, process, vdd, temp, rc", [
    ("ss_cold", "ss", 1.62, -40, "typical"),
    ("ff_hot_low", "ff", 1.62, 85, "typical"),
    ("ss_rc_low", "ss", 1.62, 85, "low"),
    ("ff_rc_high", "ff", 1.98, -40, "high"),
    ("ff_cold_1v62", "ff", 1.62, -40, "typical"),
])
def test_crossings_outside_ci(name, process, vdd, temp, rc):
    assert crossing_named(name) == Crossing(process, vdd, temp, rc)


@pytest.mark.parametrize("name", ["", "SS_COLD", "ss-cold", "nokit", "tt "])
def test_unknown_crossing_fails(name):
    with pytest.raises(CrossingError, match="unknown crossing"):
        crossing_named(name)


def test_a_bad_table_entry_fails():
    with pytest.raises(CrossingError, match="process"):
        crossing_named("odd", {"odd": Crossing("xx", 1.8, 27, "typical")})
    with pytest.raises(CrossingError, match="R and C"):
        crossing_named("odd", {"odd": Crossing("tt", 1.8, 27, "nominal")})


# MODEL HEADER

@pytest.mark.parametrize("name, fet, parameters, rescap", [
    ("tt", "tt", "nom", "res_typical__cap_typical"),
    ("ss_hot", "ss", "high", "res_high__cap_high"),
    ("ff_cold", "ff", "low", "res_low__cap_low"),
    ("ss_cold", "ss", "nom", "res_typical__cap_typical"),
    ("ff_hot_low", "ff", "nom", "res_typical__cap_typical"),
    ("ss_rc_low", "ss", "low", "res_low__cap_low"),
    ("ff_rc_high", "ff", "high", "res_high__cap_high"),
])
def test_header_picks_the_files_of_each_crossing(tmp_path, name, fet, parameters, rescap):
    header = model_header(name, fake_kit(tmp_path), "method=gear")
    included = names_in(header)
    assert included[:3] == [f"parameters_fet_{fet}.spice", f"parameters_res_{parameters}.spice",
                            f"parameters_cap_{parameters}.spice"]
    assert included[-2:] == [f"{rescap}.spice", f"{rescap}__lin.spice"]
    corner_lines = [line for line in header if "/corners/" in line]
    assert corner_lines[0].endswith(f"/corners/{fet}.spice")
    assert corner_lines[1].endswith(f"/corners/{fet}/specialized_cells.spice")
    crossing = CROSSINGS[name]
    assert f".temp {crossing.temp:g}" in header and f".param vdd={crossing.vdd:g}" in header


def test_rc_high_and_low_are_not_swapped(tmp_path):
    kit = fake_kit(tmp_path)
    high = names_in(model_header("ff_rc_high", kit, ""))
    low = names_in(model_header("ss_rc_low", kit, ""))
    assert "parameters_res_high.spice" in high and "parameters_res_low.spice" not in high
    assert "parameters_res_low.spice" in low and "parameters_res_high.spice" not in low


def test_header_carries_options_and_a_fixed_seed(tmp_path):
    header = model_header("tt", fake_kit(tmp_path), "method=gear reltol=1e-4")
    assert ".option seed=1 method=gear reltol=1e-4" in header
    assert ".param MC_MM_SWITCH=0" in header and ".param MC_PR_SWITCH=0" in header
    assert ".option seed=1" in model_header("tt", tmp_path, "")


@pytest.mark.parametrize("missing", ["parameters_res_low.spice", "res_low__cap_low__lin.spice",
                                     "specialized_cells.spice", "models_fet.spice"])
def test_missing_model_file_fails(tmp_path, missing):
    kit = fake_kit(tmp_path, drop=missing)
    with pytest.raises(CrossingError, match="missing model file"):
        model_header("ss_rc_low", kit, "")


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(CrossingError, match="missing model file"):
        model_files(CROSSINGS["tt"], tmp_path / "nokit")


def test_spice_options_from_a_config(tmp_path):
    config = tmp_path / "cell.toml"
    config.write_text('[spice]\noptions = "method=gear reltol=1e-4"\n')
    assert spice_options(config) == "method=gear reltol=1e-4"
    config.write_text('[spice]\noptions = "reltol=1e-4"\ninit = ["set ngbehavior=hsa"]\n')
    with pytest.raises(CrossingError, match="not applied"):
        spice_options(config)
    config.write_text("[spice]\noptions = [1]\n")
    with pytest.raises(CrossingError):
        spice_options(config)
    config.write_text("[spice\n")
    with pytest.raises(CrossingError):
        spice_options(config)
    with pytest.raises(CrossingError):
        spice_options(tmp_path / "absent.toml")


# START-UP VERDICT

def test_startup_just_past_half_of_nominal():
    verdicts = dict((name, passes) for name, _, passes in
                    startup_verdicts({"tt": 200.0, "ss_cold": 100.0, "ff_cold_1v62": 99.99}))
    assert verdicts == {"ss_cold": True, "ff_cold_1v62": False}


def test_startup_nominal_is_tt_in_either_order():
    first = startup_verdicts({"tt": 200.0, "ss_cold": 150.0})
    second = startup_verdicts({"ss_cold": 150.0, "tt": 200.0})
    assert first == second == [("ss_cold", 0.75, True)]


@pytest.mark.parametrize("currents", [{"ss_cold": 100.0}, {"tt": 0.0, "ss_cold": 1.0}, {"tt": -5.0}])
def test_startup_without_a_nominal_fails(currents):
    with pytest.raises(CrossingError):
        startup_verdicts(currents)


# PWM LEVELS

def pwm_waves(tmp_path, widths, clip=(), levels=(0.5,) + DEAD_BAND_LEVELS, silent=()):
    """A pwm data file whose OUT pulse in each named half has the given width in us, starting 1 us into RUN.

    Every edge is a 2 ns ramp centred on its time, so the interpolated crossings are exact. Both probes stay low
    in the halves named in silent.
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

    out, probes = points(out), points(probes)
    time = np.union1d(out[:, 0], probes[:, 0])
    data = np.column_stack([time, np.interp(time, *out.T), np.full_like(time, 1.8),
                            np.interp(time, *probes.T), np.interp(time, *probes.T)])
    path = tmp_path / "pwm.dat"
    header = "time v(out) v(vdd) v(xdut.zero) v(xdut.main)"
    np.savetxt(path, data, header=header, comments="", fmt="%.12e")
    return measure.Waveforms(path), schedule


def linear_widths(fs=8.0, bend=None):
    widths = {("dv_p500mv", "pos"): fs}
    for level in DEAD_BAND_LEVELS:
        widths[(benches.level_name(level), "neg")] = -level / 0.5 * fs
    if bend:
        widths[(benches.level_name(bend[0]), "neg")] += bend[1]
    return widths


def figures_of(waves, schedule, fs):
    return [("fs_us", fs)] + level_figures(waves, schedule)


def test_every_level_converts_on_a_straight_line(tmp_path):
    waves, schedule = pwm_waves(tmp_path, linear_widths())
    figures = figures_of(waves, schedule, 8.0)
    found = dict(figures + dead_band_figures(figures))
    assert found["levels_converting"] == 8 and found["dead_band_inl_pct_fs"] < 1e-6
    assert dead_band_verdict(found.items())
    assert clipped(waves, schedule) == []


def test_a_missing_level_fails(tmp_path):
    widths = linear_widths()
    widths[("dv_m300mv", "neg")] = 0.0
    waves, schedule = pwm_waves(tmp_path, widths)
    figures = figures_of(waves, schedule, 8.0)
    found = dict(figures + dead_band_figures(figures))
    assert found["dv_m300mv_converts"] == 0 and found["levels_converting"] == 7
    assert not dead_band_verdict(found.items())


def test_a_pulse_in_the_wrong_half_does_not_convert(tmp_path):
    widths = linear_widths()
    widths[("dv_m200mv", "pos")] = 1.0
    waves, schedule = pwm_waves(tmp_path, widths)
    assert dict(level_figures(waves, schedule))["dv_m200mv_converts"] == 0


def test_inl_just_inside_and_just_past_half_a_percent(tmp_path):
    # a bend of b us at dv = -0.25 V leaves a residual of 0.869 b after the fit, 0.04 us at b = 0.04603 us
    for bend, passes in ((0.045, True), (0.047, False)):
        waves, schedule = pwm_waves(tmp_path, linear_widths(bend=(-0.25, bend)))
        figures = figures_of(waves, schedule, 8.0)
        found = dict(figures + dead_band_figures(figures))
        assert dead_band_verdict(found.items()) is passes, found["dead_band_inl_pct_fs"]


def test_inl_takes_the_worse_of_measured_and_line_fs():
    names = [benches.level_name(level) for level in DEAD_BAND_LEVELS]
    base = {"levels": 8, "levels_converting": 8}
    assert not dead_band_verdict({**base, "dead_band_inl_pct_fs": 0.1, "dead_band_inl_pct_line_fs": 0.6}.items())
    assert not dead_band_verdict({**base, "dead_band_inl_pct_fs": 0.6, "dead_band_inl_pct_line_fs": 0.1}.items())
    assert dead_band_verdict({**base, "dead_band_inl_pct_fs": 0.5, "dead_band_inl_pct_line_fs": 0.1}.items())
    with pytest.raises(CrossingError):
        dead_band_verdict({"levels": 8}.items())
    with pytest.raises(CrossingError):
        dead_band_figures([("fs_us", 0.0)] + [(f"{name}_{key}", 1.0) for name in names
                                              for key in ("w_pos_us", "w_neg_us", "converts")])



def test_no_pulse_below_vref_fails_without_a_line(tmp_path):
    waves, schedule = pwm_waves(tmp_path, {("dv_p500mv", "pos"): 8.0})
    figures = figures_of(waves, schedule, 8.0)
    found = dict(figures + dead_band_figures(figures))
    assert found["levels_converting"] == 0 and found["dead_band_inl_pct_line_fs"] is None
    assert not dead_band_verdict(found.items())
    base = {"levels": 8, "levels_converting": 8, "dead_band_inl_pct_fs": 0.1}
    assert not dead_band_verdict({**base, "dead_band_inl_pct_line_fs": float("nan")}.items())

def test_a_clipped_full_scale_is_found(tmp_path):
    waves, schedule = pwm_waves(tmp_path, linear_widths(), clip=[("dv_p500mv", "pos")])
    assert clipped(waves, schedule) == ["dv_p500mv pos"]
    assert dict(level_figures(waves, schedule))["dv_p500mv_converts"] == 0


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "pwm.dat"
    path.write_text("time v(out) v(vdd)\n0 0 1.8\n1e-6 x 1.8\n2e-6 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.Waveforms(path)


def test_clip_margin_just_inside_and_just_past(tmp_path):
    for gap, found in ((0.099, ["dv_p500mv pos"]), (0.101, [])):
        sources, lines, schedule = benches.pwm_deck("cell", 1.0, levels=(0.5,) + DEAD_BAND_LEVELS)
        start, end = schedule["cases"][0]["pos"]
        fs_end = (end - start) * 1e6 - 1 - gap
        widths = linear_widths()
        widths[("dv_p500mv", "pos")] = fs_end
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

def test_startup_probe_names_the_drawn_mirror_model():
    from bloom_ladder.crossings import mirror_probe
    from bloom_ladder.palmo import build_circuit, load_sizing

    circuit = build_circuit(load_sizing())
    model = next(device.model for device in circuit.devices if device.name == "MIRD")
    probe = mirror_probe(circuit)
    assert probe == f"@m.xdut.xmmird.msky130_fd_pr__{model}[id]"
    _, lines, schedule = benches.startup_deck(circuit.name, 1.0)
    assert schedule["current"] == probe and any(probe in line for line in lines)
