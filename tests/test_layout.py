import math
import os
import re
import shutil

import pytest

from bloom_ladder import guard
from bloom_ladder.circuit import MODELS, RESISTOR_WIDTH, Circuit, Port
from bloom_ladder.layout import build, mim, tcl
from bloom_ladder.layout.build import LayoutError, array_unit, check_circuit, device_units, expand, interleave
from bloom_ladder.layout.floorplan import Floorplan, FloorplanError, MimArray, floorplan_path
from bloom_ladder.layout.geometry import Box, merge_components
from bloom_ladder.layout.magic import DONE, FIXED_DATE, MagicError, fix_dates, run_magic
from bloom_ladder.layout.probe import CellShape, parse_mag
from bloom_ladder.layout.route import BLOCKED, Grid, Router
from bloom_ladder.palmo import build_circuit, load_sizing

needs_magic = pytest.mark.skipif(shutil.which("magic") is None or not os.environ.get("PDK_ROOT"),
                                 reason="magic or PDK_ROOT is missing")


def small_plan(**changes):
    table = {"rows": [["pair", "misc"]], "pairs": ["pair"]}
    table.update(changes)
    return table


def small_cell():
    cell = Circuit("guard_cell", [
        Port("VDD", "inout", "supply"),
        Port("VSS", "inout", "supply"),
        Port("INP", "in", "analog"),
        Port("INN", "in", "analog"),
        Port("A", "in", "digital"),
        Port("Y", "out", "digital"),
    ])
    cell.add("N1", "nfet_01v8_lvt", ["D1", "INP", "T", "VSS"], w=1.0, l=0.5, group="pair")
    cell.add("N2", "nfet_01v8_lvt", ["D2", "INN", "T", "VSS"], w=1.0, l=0.5, group="pair")
    cell.add("TAIL", "nfet_01v8", ["T", "A", "VSS", "VSS"], w=1.0, l=0.5, group="misc")
    cell.add("L1", "pfet_01v8_lvt", ["D1", "D1", "VDD", "VDD"], w=1.0, l=0.5, group="misc")
    cell.add("L2", "pfet_01v8_lvt", ["D2", "D1", "VDD", "VDD"], w=1.0, l=0.5, group="misc")
    cell.add("IN", "nfet_01v8", ["Y", "D2", "VSS", "VSS"], w=0.42, l=0.15, group="misc")
    cell.add("IP", "pfet_01v8", ["Y", "D2", "VDD", "VDD"], w=0.84, l=0.15, group="misc")
    cell.check()
    return cell


# FLOORPLAN
def test_palmo_floorplan_places_every_device():
    circuit = build_circuit(load_sizing())
    plan = Floorplan.load(floorplan_path("palmo_cell"))
    check_circuit(circuit, plan)
    placed = expand(circuit, plan)
    fingers = sum(device.nf * device.mult for device in circuit.devices if device.family == "mos")
    assert sum(unit.kind in "np" for units in placed.values() for unit in units) >= fingers
    for pair in plan.pairs:
        assert len({unit.device for unit in placed[pair]}) == 2


@pytest.mark.parametrize("key, good, bad", [
    ("channel_tracks", 3, 2),
    ("channel_tracks", 40, 41),
    ("resistor_piece", 2.0, 1.99),
    ("resistor_piece", 100.0, 100.01),
])
def test_floorplan_limits(key, good, bad):
    Floorplan.from_table(small_plan(**{key: good}))
    with pytest.raises(FloorplanError, match=key):
        Floorplan.from_table(small_plan(**{key: bad}))


@pytest.mark.parametrize("key, good, bad", [
    ("columns", 32, 33),
    ("columns", 1, 0),
])
def test_mim_limits(key, good, bad):
    array = {"nets": ["VC"], "columns": 4}
    Floorplan.from_table(small_plan(mim=[{**array, key: good}]))
    with pytest.raises(FloorplanError, match=key):
        Floorplan.from_table(small_plan(mim=[{**array, key: bad}]))


@pytest.mark.parametrize("table, phrase", [
    ({}, "needs rows"),
    ("rows", "not a table"),
    (small_plan(colour="red"), "unknown keys"),
    (small_plan(rows=[["pair"], ["pair"]]), "more than once"),
    (small_plan(rows=[[]]), "non-empty"),
    (small_plan(pairs=["absent"]), "not in any row"),
    (small_plan(digital_side="up"), "digital_side"),
    (small_plan(mim=[{"nets": ["VC"]}]), "needs columns"),
    (small_plan(mim=[{"nets": ["VC"], "columns": 2, "dummies": "some"}]), "dummies"),
    (small_plan(mim=[{"nets": ["VC"], "columns": 2}, {"nets": ["VC"], "columns": 2}]), "more than one array"),
    (small_plan(mim=[{"nets": ["VC"], "columns": 2, "unit": [10.0, 10.0]}]), "unit is not taken"),
    (small_plan(probes="T"), "probes"),
    (small_plan(probes=["T", 1]), "probes"),
    (small_plan(probes=["T", "T"]), "names \\['T'\\] more than once"),
    (small_plan(moves=["IN"]), "moves must be a table"),
    (small_plan(moves={"IN": 1}), "moves must be a table"),
    (small_plan(moves={"IN": "absent"}), "in no row"),
    (small_plan(shielded_nets="T"), "shielded_nets must be a list"),
    (small_plan(shielded_nets=["T", 1]), "shielded_nets must be a list"),
    (small_plan(shielded_nets=["T", "T"]), "shielded_nets names \\['T'\\] more than once"),
    (small_plan(shielded_nets=["T", "VSS"]), "names the supplies \\['VSS'\\]"),
    (small_plan(mim=[{"nets": ["VC"], "columns": 1, "shield": "yes"}]), "shield must be true or false"),
    (small_plan(mim=[{"nets": ["VC"], "columns": 1, "shield": 1}]), "shield must be true or false"),
])
def test_floorplan_garbled(table, phrase):
    with pytest.raises(FloorplanError, match=phrase):
        Floorplan.from_table(table)


def test_floorplan_file_missing_or_garbled(tmp_path):
    with pytest.raises(FloorplanError):
        Floorplan.load(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[layout\nrows = 1\n")
    with pytest.raises(FloorplanError):
        Floorplan.load(broken)
    other = tmp_path / "other.toml"
    other.write_text("[sizes]\nw = 1\n")
    with pytest.raises(FloorplanError, match="no \\[layout\\]"):
        Floorplan.load(other)


def test_empty_floorplan_needs_the_cell_file(tmp_path):
    from bloom_ladder.layout import write_layout

    with pytest.raises(FloorplanError, match="guard_cell.toml"):
        write_layout(small_cell(), {}, tmp_path / "cell.tcl", tmp_path / "cell.gds")


# DEVICES
def test_device_in_no_row_fails():
    plan = Floorplan.from_table({"rows": [["misc"]]})
    with pytest.raises(LayoutError, match="N1 \\(pair\\)"):
        expand(small_cell(), plan)


def test_moved_device_leaves_its_group():
    plan = Floorplan.from_table(small_plan(rows=[["pair", "misc"], ["inverter"]], moves={"IP": "inverter"}))
    placed = expand(small_cell(), plan)
    assert {unit.device for unit in placed["inverter"]} == {"IP"}
    assert "IP" not in {unit.device for unit in placed["misc"]}
    assert "IN" in {unit.device for unit in placed["misc"]}


def test_move_of_an_unknown_device_fails():
    plan = Floorplan.from_table(small_plan(moves={"IX": "misc"}))
    with pytest.raises(LayoutError, match="IX"):
        expand(small_cell(), plan)


def test_bulk_off_the_rail_fails():
    cell = small_cell()
    cell.device("TAIL").nets["b"] = "T"
    with pytest.raises(LayoutError, match="TAIL: bulk on T"):
        check_circuit(cell, Floorplan.from_table(small_plan()))


def well_cell(first="Y", second="Y"):
    cell = small_cell()
    cell.add("SW1", "pfet_01v8_lvt", ["D1", "A", "D2", first], w=1.0, l=0.35, group="switch")
    cell.add("SW2", "pfet_01v8_lvt", ["D2", "A", "D2", second], w=0.42, l=0.35, group="switch")
    cell.add("SWN", "nfet_01v8", ["D1", "A", "D2", "VSS"], w=0.42, l=0.15, group="switch")
    return cell


def well_plan(order=("pair", "misc", "switch"), **changes):
    return small_plan(rows=[list(order)], **changes)


def test_entry_on_its_own_bulk_gets_a_well():
    plan = Floorplan.from_table(well_plan())
    check_circuit(well_cell(), plan)
    assert build.well_nets(well_cell(), plan) == {"switch": "Y"}
    assert build.well_nets(small_cell(), Floorplan.from_table(small_plan())) == {}


@pytest.mark.parametrize("first, second, phrase", [
    ("Y", "VDD", "switch: pfet bulks differ \\(SW2 on VDD; SW1 on Y\\)"),
    ("VDD", "Y", "switch: pfet bulks differ \\(SW1 on VDD; SW2 on Y\\)"),
    ("Y", "D2", "switch: pfet bulks differ \\(SW2 on D2; SW1 on Y\\)"),
    ("VSS", "VSS", "pfet bulk on the ground VSS"),
    ("FLOAT", "FLOAT", "FLOAT, which reaches no terminal but bulks"),
    ("", "Y", "SW1: bulk net '' is missing or garbled"),
    (None, "Y", "SW1: bulk net None is missing or garbled"),
])
def test_own_well_refuses_mixed_or_garbled_bulks(first, second, phrase):
    with pytest.raises(LayoutError, match=phrase):
        check_circuit(well_cell(first, second), Floorplan.from_table(well_plan()))


def test_own_well_takes_no_nfet_and_no_moved_supply_pfet():
    cell = well_cell()
    cell.device("SWN").nets["b"] = "Y"
    with pytest.raises(LayoutError, match="SWN: bulk on Y, the row taps give VSS"):
        check_circuit(cell, Floorplan.from_table(well_plan()))
    with pytest.raises(LayoutError, match="switch: pfet bulks differ \\(IP on VDD; SW1, SW2 on Y\\)"):
        check_circuit(well_cell(), Floorplan.from_table(well_plan(moves={"IP": "switch"})))


def test_fingers():
    plan = Floorplan.from_table(small_plan())
    cell = Circuit("fingers", [Port("VSS", "inout", "supply")])
    wide = cell.add("W", "nfet_01v8", ["a", "b", "VSS", "VSS"], w=2.0, l=0.15, nf=2, mult=3)
    assert len(device_units(wide, plan, paired=False)) == 6
    odd = cell.add("O", "nfet_01v8", ["a", "b", "VSS", "VSS"], w=1.0, l=0.15)
    halves = device_units(odd, plan, paired=True)
    assert len(halves) == 2 and dict(halves[0].variant.params)["w"] == "0.5"
    smallest = cell.add("S", "nfet_01v8", ["a", "b", "VSS", "VSS"], w=0.84, l=0.15, nf=2)
    assert len(device_units(smallest, plan, paired=False)) == 2
    narrow = cell.add("T", "nfet_01v8", ["a", "b", "VSS", "VSS"], w=0.82, l=0.15, nf=2)
    with pytest.raises(LayoutError, match="under the 0.42 um minimum"):
        device_units(narrow, plan, paired=False)


@pytest.mark.parametrize("implant_gap, moved", [(74, False), (75, True), (76, False)])
def test_placement_skips_the_implant_gap_magic_leaves_open(implant_gap, moved):
    diffusion = Box(-100, -50, 100, 50)
    builder = build.RowBuilder({"cell": CellShape({"pdiff": [diffusion]}, diffusion)},
                               Floorplan.from_table(small_plan()))
    free = build.Unit("FREE", "cell", {}, "r", "FREE")
    builder.place_x(free, 0)
    unit = build.Unit("U", "cell", {}, "r", "U")
    builder.place_x(unit, 0, after=free.x + diffusion.x1 - 2 * build.IMPLANT_OVER - implant_gap)
    assert unit.x == free.x + (build.PITCH if moved else 0)


def test_pair_interleaves_and_refuses_unequal_devices():
    plan = Floorplan.from_table(small_plan())
    cell = small_cell()
    first, second = cell.device("N1"), cell.device("N2")
    units_of = {device.name: device_units(device, plan, paired=True) for device in (first, second)}
    order = [unit.device for unit in interleave("pair", [first, second], units_of)]
    assert order == ["N1", "N2", "N2", "N1"]
    for wider, other in ((first, second), (second, first)):
        wider.w = 2.0
        other.w = 1.0
        with pytest.raises(LayoutError, match="differ in size"):
            interleave("pair", [first, second], units_of)


@pytest.mark.parametrize("model, width, passes", [
    ("res_high_po_0p35", 0.35, True),
    ("res_high_po_0p35", 0.3500011, False),
    ("res_high_po_0p35", 0.3499995, True),
    ("res_high_po_0p69", 0.69, True),
    ("res_high_po_0p69", 0.35, False),
    ("res_xhigh_po_0p35", 0.69, False),
    ("res_high_po_1p41", 1.41, True),
])
def test_resistor_width_is_the_drawn_one(model, width, passes):
    cell = small_cell()
    cell.add("R1", model, ["T", "D1", "VSS"], w=width, l=10.0, group="misc")
    plan = Floorplan.from_table(small_plan())
    if passes:
        check_circuit(cell, plan)
    else:
        with pytest.raises(LayoutError, match=f"R1: w={width:g} um, the kit draws {model}"):
            check_circuit(cell, plan)


def test_resistor_without_a_drawn_width_fails(monkeypatch):
    monkeypatch.setitem(MODELS, "res_high_po_2p85", "res")
    cell = small_cell()
    cell.add("R1", "res_high_po_2p85", ["T", "D1", "VSS"], w=2.85, l=10.0, group="misc")
    with pytest.raises(LayoutError, match="no drawn width is known for res_high_po_2p85"):
        check_circuit(cell, Floorplan.from_table(small_plan()))


def test_every_resistor_model_has_a_drawn_width():
    assert {model for model, family in MODELS.items() if family == "res"} == set(RESISTOR_WIDTH)


@pytest.mark.parametrize("probe, phrase", [
    ("INP", "probe INP is a port"),
    ("ABSENT", "probe ABSENT is no net of guard_cell"),
])
def test_probe_must_be_an_internal_net(probe, phrase):
    check_circuit(small_cell(), Floorplan.from_table(small_plan(probes=["T", "D1"])))
    with pytest.raises(LayoutError, match=phrase):
        check_circuit(small_cell(), Floorplan.from_table(small_plan(probes=["T", probe])))


def test_shielded_net_must_be_a_net_of_the_cell():
    check_circuit(small_cell(), Floorplan.from_table(small_plan(shielded_nets=["T", "INP"])))
    with pytest.raises(LayoutError, match="shielded net ABSENT is no net of guard_cell"):
        check_circuit(small_cell(), Floorplan.from_table(small_plan(shielded_nets=["T", "ABSENT"])))


def fake_router(monkeypatch, routes_from):
    def plan_once(circuit, plan, workdir):
        if plan.channel_tracks < routes_from:
            error = build.UnroutedError(f"crowded at {plan.channel_tracks}")
            error.partial = None
            raise error
        return plan.channel_tracks
    monkeypatch.setattr(build, "plan_once", plan_once)


def test_channels_widen_until_routed(monkeypatch):
    fake_router(monkeypatch, routes_from=5)
    plan = Floorplan.from_table(small_plan(channel_tracks=3))
    assert build.plan_layout(small_cell(), plan, widen=2) == 5


def test_channels_widen_a_limited_number_of_times(monkeypatch):
    fake_router(monkeypatch, routes_from=6)
    plan = Floorplan.from_table(small_plan(channel_tracks=3))
    with pytest.raises(LayoutError, match="with 3 tracks.*with 5 tracks: crowded at 5"):
        build.plan_layout(small_cell(), plan, widen=2)


# MIM ARRAY
GEOMETRY = mim.UnitGeometry(
    m3=Box(-1186, -1040, 1186, 1040),
    capm=Box(-1146, -1000, 854, 1000),
    plate=Box(-1107, -961, 815, 961),
    strip=Box(1086, -1012, 1182, 1028),
)


def array_cell(first, second):
    cell = Circuit("caps", [Port("VSS", "inout", "supply")])
    cell.add("INT", "cap_mim_m3_1", ["VC", "VSS"], w=10.0, l=10.0, mult=first)
    cell.add("RAMP", "cap_mim_m3_1", ["RAMP", "VSS"], w=10.0, l=10.0, mult=second)
    return [device for device in cell.devices]


@pytest.mark.parametrize("first, second", [(11, 9), (9, 11)])
def test_array_keeps_counts_and_centroid(first, second):
    spec = MimArray(["VC", "RAMP"], 4, "none")
    built = mim.build_array(spec, array_cell(first, second), GEOMETRY, (0, 5000), "VSS")
    assert built.counts == {"VC": first, "RAMP": second}
    assert len(built.units) == first + second
    for net in ("VC", "RAMP"):
        slots = [(row, column) for unit_net, row, column, _, _ in built.units if unit_net == net]
        assert abs(sum(row for row, _ in slots) / len(slots) - 2.0) < 0.25
        assert abs(sum(column for _, column in slots) / len(slots) - 1.5) < 0.25
    assert set(built.landings) == {"VC", "RAMP", "VSS"}


@pytest.mark.parametrize("columns", [1, 2])
def test_array_bottom_plate_via_lies_in_met3_clear_of_capm(columns):
    cell = Circuit("caps", [Port("VSS", "inout", "supply")])
    cell.add("MEM", "cap_mim_m3_1", ["CM", "VSS"], w=10.0, l=10.0, mult=columns)
    built = mim.build_array(MimArray(["CM"], columns, "none"), cell.devices, GEOMETRY, (0, 5000), "VSS")
    vias = [box for layer, box, net in built.shapes if layer == "via2" and net == "VSS"]
    plates = [box for layer, box, net in built.shapes if layer == "m3" and net == "VSS"]
    assert len(vias) == 1
    assert any(plate.x1 <= vias[0].x1 - 13 and vias[0].x2 + 13 <= plate.x2 and plate.y1 <= vias[0].y1 - 13
               and vias[0].y2 + 13 <= plate.y2 for plate in plates)
    assert all(vias[0].gap(GEOMETRY.capm.shift(x, y)) >= 20 for _, _, _, x, y in built.units)
    assert built.landings["VSS"].gap(vias[0]) <= 0


def test_array_dummies():
    spec = MimArray(["VC", "RAMP"], 4, "sides")
    built = mim.build_array(spec, array_cell(11, 9), GEOMETRY, (0, 5000), "VSS")
    assert sum(net is None for net, *_ in built.units) == 10
    assert built.counts == {"VC": 11, "RAMP": 9}


@pytest.mark.parametrize("shielded", [True, False])
def test_array_shield_lays_ground_under_and_beside_the_trunk(shielded):
    cell = Circuit("caps", [Port("VSS", "inout", "supply")])
    cell.add("MEM", "cap_mim_m3_1", ["CM", "VSS"], w=10.0, l=10.0, mult=1)
    spec = MimArray(["CM"], 1, "none", shield=shielded)
    built = mim.build_array(spec, cell.devices, GEOMETRY, (0, 5000), "VSS")
    ground_m3 = [box for layer, box, net in built.shapes if layer == "m3" and net == "VSS"]
    sheet_bottom = max(ground_m3, key=lambda box: box.width * box.height).y1
    wiring = [box for layer, box, net in built.shapes if layer == "m4" and net == "CM"]
    fences = [box for layer, box, net in built.shapes if layer == "m4" and net == "VSS"]
    trunk = max(wiring, key=lambda box: box.height)
    covered = all(any(box.x1 <= wire.x1 and box.y1 <= max(wire.y1, sheet_bottom) and wire.x2 <= box.x2
                      and wire.y2 <= box.y2 for box in ground_m3) for wire in wiring)
    assert covered == shielded
    assert bool(fences) == shielded
    assert spacing_faults(metal4(built, GEOMETRY) + [(box, "VSS") for box in fences], mim.WIDE_SPACE) == []
    if shielded:
        assert any(fence.x2 < trunk.x1 and fence.y1 <= sheet_bottom and fence.y2 >= trunk.y2 for fence in fences)
        vias = [box for layer, box, net in built.shapes if layer == "via3" and net == "VSS"]
        assert all(any(fence.x1 + 16 <= via.x1 and via.x2 <= fence.x2 - 16 for fence in fences) for via in vias)
    landing_m3 = [box for layer, box, net in built.shapes if layer == "m3" and net == "CM"]
    assert min(plate.gap(landing) for plate in ground_m3 if plate.y2 > sheet_bottom
               for landing in landing_m3) >= mim.PLATE_SPACE
    assert min(plate.gap(landing) for plate in ground_m3 for landing in landing_m3) >= mim.WIDE_SPACE
    reach = sheet_bottom - min(box.y1 for box in ground_m3)
    assert (reach == mim.SHIELD_REACH) == shielded


def unit_members(sizes):
    cell = Circuit("caps", [Port("VSS", "inout", "supply")])
    return [cell.add(f"C{index}", "cap_mim_m3_1", [net, "VSS"], w=w, l=l, mult=mult)
            for index, (net, w, l, mult) in enumerate(sizes)]


def test_array_unit_is_the_size_every_net_has():
    members = unit_members([("VC", 5.3, 5.3, 1), ("VC", 10.0, 10.0, 11), ("RAMP", 10.0, 10.0, 9)])
    assert array_unit(MimArray(["VC", "RAMP"], 4), members) == (10.0, 10.0)


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)])
def test_array_unit_takes_the_most_used_size(first, second):
    members = unit_members([("VC", 10.0, 10.0, first), ("VC", 5.0, 5.0, second)])
    assert array_unit(MimArray(["VC"], 4), members) == ((10.0, 10.0) if first > second else (5.0, 5.0))


def test_array_unit_refuses_a_tie_or_no_common_size():
    with pytest.raises(LayoutError, match="equally often"):
        array_unit(MimArray(["VC"], 4), unit_members([("VC", 10.0, 10.0, 2), ("VC", 5.0, 5.0, 2)]))
    with pytest.raises(LayoutError, match="no capacitor size in common"):
        array_unit(MimArray(["VC", "RAMP"], 4), unit_members([("VC", 10.0, 10.0, 2), ("RAMP", 5.0, 5.0, 2)]))
    with pytest.raises(LayoutError, match="no capacitor size in common"):
        array_unit(MimArray(["VC", "RAMP"], 4), unit_members([("VC", 10.0, 10.0, 2)]))


@pytest.mark.parametrize("w, l, passes", [
    (2.0, 10.0, True),
    (1.99, 10.0, False),
    (10.0, 30.0, True),
    (10.0, 30.01, False),
])
def test_array_unit_limits(w, l, passes):
    members = unit_members([("VC", w, l, 4)])
    if passes:
        assert array_unit(MimArray(["VC"], 4), members) == (w, l)
    else:
        with pytest.raises(LayoutError, match="outside 2 to 30 um"):
            array_unit(MimArray(["VC"], 4), members)


@pytest.mark.parametrize("side", [10.0, 8.0])
def test_palmo_array_unit_comes_from_the_sizing_file(side):
    sizing = load_sizing()
    sizing["capacitors"].update(unit_w=side, unit_l=side)
    circuit = build_circuit(sizing)
    array = Floorplan.load(floorplan_path("palmo_cell")).mim[0]
    members = [device for device in circuit.devices if device.family == "cap" and device.nets["c0"] in array.nets]
    assert array_unit(array, members) == (side, side)


def test_int_units_come_from_one_function(monkeypatch):
    monkeypatch.setattr(mim, "units_drawn", lambda device: device.mult - (device.name == "INT"))
    spec = MimArray(["VC", "RAMP"], 4, "none")
    built = mim.build_array(spec, array_cell(11, 9), GEOMETRY, (0, 5000), "VSS")
    assert built.counts == {"VC": 10, "RAMP": 9}



# TRIM CAPACITORS
TRIM_GEOMETRY = mim.UnitGeometry(
    m3=Box(-716, -570, 716, 570),
    capm=Box(-676, -530, 384, 530),
    plate=Box(-637, -491, 345, 491),
    strip=Box(616, -558, 712, 558),
)


def trim_cell(net="VC", mult=1):
    cell = Circuit("caps", [Port("VSS", "inout", "supply")])
    cell.add("INT", "cap_mim_m3_1", ["VC", "VSS"], w=10.0, l=10.0, mult=11)
    cell.add("RAMP", "cap_mim_m3_1", ["RAMP", "VSS"], w=10.0, l=10.0, mult=9)
    trim = cell.add("TRIM", "cap_mim_m3_1", [net, "VSS"], w=5.3, l=5.3, mult=mult)
    return cell.devices[:2], [mim.Trim(trim, TRIM_GEOMETRY, "trim")]


def metal4(built, geometry):
    """Every met4 box of the array with its net, the generator cells' plates and strips included."""
    boxes = [(box, net) for layer, box, net in built.shapes if layer == "m4"]
    for net, _, _, x, y in built.units:
        boxes += [(geometry.plate.shift(x, y), net or "VSS"), (geometry.strip.shift(x, y), "VSS")]
    for trim, _, x, y in built.trims:
        boxes += [(trim.geometry.plate.shift(x, y), trim.device.nets["c0"]),
                  (trim.geometry.strip.shift(x, y), "VSS")]
    return boxes


def spacing_faults(boxes, space):
    return [(first, second) for index, first in enumerate(boxes) for second in boxes[index + 1:]
            if first[1] != second[1] and first[0].gap(second[0]) < space]


@pytest.mark.parametrize("net, other", [("VC", "RAMP"), ("RAMP", "VC")])
def test_trim_is_drawn_and_joined_to_its_net(net, other):
    spec = MimArray(["VC", "RAMP"], 4, "none")
    capacitors, trims = trim_cell(net)
    built = mim.build_array(spec, capacitors, GEOMETRY, (0, 5000), "VSS", trims)
    assert built.counts == {"VC": 11, "RAMP": 9}
    assert [(trim.device.name, copy) for trim, copy, _, _ in built.trims] == [("TRIM", 0)]
    _, _, x, y = built.trims[0]

    boxes = metal4(built, GEOMETRY)
    plate = TRIM_GEOMETRY.plate.shift(x, y)
    own = next(group for group in merge_components([box for box, box_net in boxes if box_net == net])
               if plate in group)
    landing = built.landings[net]
    assert any(box.overlaps(landing) for box in own)
    assert not any(box.overlaps(built.landings[other]) for box in own)
    assert spacing_faults(boxes, mim.WIDE_SPACE) == []

    sheet = [box for layer, box, _ in built.shapes if layer == "m3" and box.height > 10000]
    bottom = merge_components([box for layer, box, _ in built.shapes if layer == "m3"]
                              + [TRIM_GEOMETRY.m3.shift(x, y)])
    assert any(TRIM_GEOMETRY.m3.shift(x, y) in group and sheet[0] in group for group in bottom)

    capm = TRIM_GEOMETRY.capm.shift(x, y)
    assert min(capm.gap(GEOMETRY.capm.shift(ux, uy)) for *_, ux, uy in built.units) >= mim.CAPM_SPACE
    assert all(GEOMETRY.capm.shift(ux, uy).y2 < capm.y1 for *_, ux, uy in built.units)


def test_trim_leaves_the_int_unit_count_to_one_function(monkeypatch):
    monkeypatch.setattr(mim, "units_drawn", lambda device: device.mult - (device.name == "INT"))
    spec = MimArray(["VC", "RAMP"], 4, "none")
    capacitors, trims = trim_cell()
    built = mim.build_array(spec, capacitors, GEOMETRY, (0, 5000), "VSS", trims)
    assert built.counts == {"VC": 10, "RAMP": 9}
    assert len(built.trims) == 1


def test_trims_must_fit_above_the_array():
    spec = MimArray(["VC", "RAMP"], 4, "none")
    capacitors, trims = trim_cell(mult=6)
    built = mim.build_array(spec, capacitors, GEOMETRY, (0, 5000), "VSS", trims)
    assert len(built.trims) == 6
    assert spacing_faults(metal4(built, GEOMETRY), mim.WIDE_SPACE) == []
    capacitors, trims = trim_cell(mult=7)
    with pytest.raises(ValueError, match="more than the array's width of 47.44 um"):
        mim.build_array(spec, capacitors, GEOMETRY, (0, 5000), "VSS", trims)


def cap_cell(trim_size=(5.3, 5.3), trim_model="cap_mim_m3_1", unit_sized=True):
    cell = small_cell()
    cell.ports += [Port("VC", "inout", "analog"), Port("RAMP", "inout", "analog")]
    size = 4.0 if unit_sized else 5.0
    cell.add("INT", "cap_mim_m3_1", ["VC", "VSS"], w=size, l=size, mult=2)
    cell.add("RAMP", "cap_mim_m3_1", ["RAMP", "VSS"], w=4.0, l=4.0, mult=2)
    trim = cell.add("TRIM", "cap_mim_m3_1", ["VC", "VSS"], w=trim_size[0], l=trim_size[1])
    trim.model = trim_model
    return cell


def cap_plan():
    return small_plan(mim=[{"nets": ["VC", "RAMP"], "columns": 2, "dummies": "none"}])


def test_trim_needs_unit_sized_company_and_one_model(monkeypatch):
    monkeypatch.setitem(MODELS, "cap_mim_m3_2", "cap")
    plan = Floorplan.from_table(cap_plan())
    with pytest.raises(LayoutError, match="no capacitor size in common"):
        build.plan_once(cap_cell(unit_sized=False), plan, None)
    with pytest.raises(LayoutError, match="draws one model"):
        build.plan_once(cap_cell(trim_model="cap_mim_m3_2"), plan, None)


# GEOMETRY AND ROUTING
def test_box_gap_and_merge():
    a = Box(0, 0, 10, 10)
    assert a.gap(Box(15, 0, 20, 10)) == 5
    assert Box(15, 0, 20, 10).gap(a) == 5
    assert a.gap(Box(5, 5, 20, 20)) < 0
    groups = merge_components([a, Box(10, 0, 20, 10), Box(30, 30, 40, 40)])
    assert [len(group) for group in groups] == [2, 1]


@pytest.mark.parametrize("other, width", [
    (Box(40, 90, 70, 300), 30),
    (Box(90, 40, 300, 70), 30),
    (Box(100, 0, 200, 100), 100),
    (Box(96, 95, 300, 300), math.hypot(4, 5)),
    (Box(80, 81, 300, 300), math.hypot(20, 19)),
    (Box(80, 80, 300, 300), math.hypot(20, 20)),
    (Box(100, 100, 200, 200), 0),
    (Box(20, 20, 50, 50), math.inf),
    (Box(-10, 40, 200, 60), math.inf),
])
def test_box_neck(other, width):
    a = Box(0, 0, 100, 100)
    assert a.neck(other) == pytest.approx(width)
    assert other.neck(a) == pytest.approx(width)


def test_box_neck_of_apart_boxes_fails():
    with pytest.raises(ValueError, match="apart"):
        Box(0, 0, 100, 100).neck(Box(101, 0, 200, 100))


# A device's met1 strip whose south-west corner lies just inside the pad of grid point (2, 2); the pad reaches
# x 159 to 225 and y 166 to 218
@pytest.mark.parametrize("overlap, offered", [((4, 5), False), ((20, 19), False), ((20, 20), True)])
def test_access_pad_meets_its_terminal_no_narrower_than_a_wire(overlap, offered):
    grid = Grid(6, 10)
    piece = Box(225 - overlap[0], 218 - overlap[1], 225 - overlap[0] + 46, 718 - overlap[1])
    metal = build.Metal()
    metal.add(piece, "a")
    points = [(row, column) for *_, row, column, _ in build.access_options(grid, piece, "a", metal)]
    assert ((2, 2) in points) == offered


@pytest.mark.parametrize("overlap, legal", [((4, 5), False), ((20, 19), False), ((20, 20), True)])
def test_metal_refuses_a_corner_joint_of_one_net(overlap, legal):
    metal = build.Metal()
    metal.add(Box(0, 0, 66, 52), "a")
    joining = Box(66 - overlap[0], 52 - overlap[1], 66 - overlap[0] + 46, 552 - overlap[1])
    assert metal.legal([joining], "a", None) == legal
    assert not metal.legal([joining], "b", None)


@pytest.mark.parametrize("overlap, held", [((4, 5), False), ((20, 19), False), ((20, 20), True)])
def test_router_blocks_a_point_whose_pad_meets_its_net_at_a_corner(overlap, held):
    grid = Grid(6, 10)
    router = Router(grid, ["a"])
    router.add_fixed("m1", Box(225 - overlap[0], 218 - overlap[1], 271 - overlap[0], 718 - overlap[1]), "a")
    node = grid.node(0, 2, 2)
    assert router.owner(node) == (router.index["a"] if held else BLOCKED)


def test_router_crossing_nets():
    grid = Grid(10, 10)
    router = Router(grid, ["a", "b"])
    terminals = {
        "a": [{grid.node(0, 0, 5)}, {grid.node(0, 9, 5)}],
        "b": [{grid.node(0, 5, 0)}, {grid.node(0, 5, 9)}],
    }
    assert router.negotiate(["a", "b"], terminals) == []
    a = {node for path in router.paths["a"] for node in path}
    b = {node for path in router.paths["b"] for node in path}
    assert not a & b


def shield_terminals(grid, row):
    return {
        "a": [{grid.node(0, 0, 5)}, {grid.node(0, 9, 5)}],
        "b": [{grid.node(0, 0, row)}, {grid.node(0, 9, row)}],
    }


def routed_rows(router, grid, net):
    return {grid.split(node)[2] for path in router.paths[net] for node in path}


@pytest.mark.parametrize("row, clean", [(7, True), (6, False), (4, False)])
def test_router_keeps_signals_off_the_tracks_beside_a_shielded_net(row, clean):
    grid = Grid(10, 12)
    router = Router(grid, ["a", "b"])
    failures = router.negotiate(["a", "b"], shield_terminals(grid, row), shielded={"a"})
    assert (failures == []) == clean
    if not clean:
        assert ("a", -3) in failures and ("b", -3) in failures
    else:
        assert routed_rows(router, grid, "a") == {5}


def test_router_shield_is_off_unless_asked_and_spares_terminals():
    grid = Grid(10, 12)
    router = Router(grid, ["a", "b"])
    assert router.negotiate(["a", "b"], shield_terminals(grid, 6)) == []
    assert routed_rows(router, grid, "b") == {6}

    grid = Grid(10, 12)
    router = Router(grid, ["a", "b"])
    terminals = shield_terminals(grid, 6)
    spared = {node + layer * grid.rows * grid.columns for terminal in terminals["b"] for node in terminal
              for layer in (0, 1)}
    assert router.negotiate(["a", "b"], terminals, shielded={"a"}, spared=spared) == []
    inner = {grid.split(node)[1:] for path in router.paths["b"] for node in path} - {(0, 6), (9, 6)}
    assert all(row >= 7 or column in (0, 9) and row != 5 for column, row in inner)


@pytest.mark.parametrize("free, clean", [(set(), False), ({"b"}, True)])
def test_router_lets_only_a_supply_cross_a_shielded_net(free, clean):
    grid = Grid(10, 10)
    router = Router(grid, ["a", "b"])
    terminals = {
        "a": [{grid.node(0, 0, 5)}, {grid.node(0, 9, 5)}],
        "b": [{grid.node(1, 5, 0)}, {grid.node(1, 5, 9)}],
    }
    failures = router.negotiate(["a", "b"], terminals, shielded={"a"}, free=free)
    assert (failures == []) == clean
    if not clean:
        assert ("b", -3) in failures


def test_router_reports_a_walled_terminal():
    grid = Grid(10, 10)
    router = Router(grid, ["a", "wall"])
    for layer in (0, 1):
        for row in range(10):
            router.reserve(grid.node(layer, 5, row), "wall")
    terminals = {"a": [{grid.node(0, 0, 5)}, {grid.node(0, 9, 5)}]}
    assert router.negotiate(["a"], terminals) == [("a", 1)]


@pytest.mark.parametrize("fixed_net, used_net, passable", [
    ("a", None, True),
    (None, "a", True),
    ("a", "a", True),
    ("wall", None, False),
    (None, "wall", False),
    ("a", "wall", False),
    ("wall", "a", False),
])
def test_router_crosses_only_points_held_for_its_own_net(fixed_net, used_net, passable):
    grid = Grid(10, 10)
    router = Router(grid, ["a", "wall"])
    for layer in (0, 1):
        for row in range(10):
            node = grid.node(layer, 5, row)
            if fixed_net:
                router.reserve(node, fixed_net)
            if used_net:
                router.used[node] = router.index[used_net]
    terminals = {"a": [{grid.node(0, 0, 5)}, {grid.node(0, 9, 5)}]}
    assert router.negotiate(["a"], terminals) == ([] if passable else [("a", 1)])


def test_router_treats_a_blocked_point_as_a_wall():
    grid = Grid(10, 10)
    router = Router(grid, ["a"])
    for layer in (0, 1):
        for row in range(10):
            router.fixed[grid.node(layer, 5, row)] = BLOCKED
    terminals = {"a": [{grid.node(0, 0, 5)}, {grid.node(0, 9, 5)}]}
    assert router.negotiate(["a"], terminals) == [("a", 1)]


def test_paint_order_refuses_unknown_layer():
    with pytest.raises(ValueError, match="metal9"):
        tcl.paint_lines([("metal9", Box(0, 0, 1, 1))])


def test_parse_mag():
    text = "magic\ntech sky130A\n<< checkpaint >>\nrect -1 -1 9 9\n<< metal1 >>\nrect 0 0 4 2\nrect 4 0 6 2\n<< end >>\n"
    assert parse_mag(text) == {"metal1": [Box(0, 0, 4, 2), Box(4, 0, 6, 2)]}


# GDS DATES
def klayout_gds(path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


def test_fix_dates(tmp_path):
    import klayout.db as db

    path = klayout_gds(tmp_path / "dated.gds")
    fix_dates(path)
    data = path.read_bytes()
    assert data.count(FIXED_DATE) == 2
    layout = db.Layout()
    layout.read(str(path))
    assert layout.top_cell().name == "TOP"


@pytest.mark.parametrize("cut", [3, 40])
def test_fix_dates_refuses_a_broken_gds(tmp_path, cut):
    path = klayout_gds(tmp_path / "broken.gds")
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(MagicError):
        fix_dates(path)


# MAGIC
def test_magic_needs_kit(monkeypatch, tmp_path):
    script = tmp_path / "empty.tcl"
    script.write_text("quit -noprompt\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        run_magic(script)


def test_magic_missing_script(tmp_path):
    with pytest.raises(MagicError, match="missing"):
        run_magic(tmp_path / "absent.tcl")


@needs_magic
def test_magic_script_that_stops_early_fails(tmp_path):
    script = tmp_path / "early.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(MagicError, match="stopped before its end"):
        run_magic(script, expect=[tmp_path / "never.gds"])


@needs_magic
def test_small_cell_draws_a_closed_guard_ring(tmp_path):
    from bloom_ladder.layout import build_gds

    gds = tmp_path / "guard_cell.gds"
    layout = build_gds(small_cell(), small_plan(), tmp_path / "guard_cell.tcl", gds, workdir=tmp_path)
    first = gds.read_bytes()
    build_gds(small_cell(), small_plan(), tmp_path / "guard_cell.tcl", gds, workdir=tmp_path)
    assert gds.read_bytes() == first
    assert {text for text, _, _ in layout.labels} == {"VDD", "VSS", "INP", "INN", "A", "Y"}
    lines, problems = guard.check(str(gds), "guard_cell", 2)
    assert problems == []
    assert sorted(line.split("(")[1].split(")")[0] for line in lines) == ["2 pfet", "4 nfet"]


@needs_magic
def test_small_cell_draws_the_trim_on_its_nets(tmp_path):
    from bloom_ladder.layout import build_gds

    gds = tmp_path / "guard_cell.gds"
    build_gds(cap_cell(), cap_plan(), tmp_path / "guard_cell.tcl", gds, workdir=tmp_path)
    script = tmp_path / "extract.tcl"
    spice = tmp_path / "guard_cell.spice"
    script.write_text("\n".join(["gds read guard_cell.gds", "load guard_cell", "extract all", "ext2spice lvs",
                                 "ext2spice -o guard_cell.spice", f'puts "{DONE}"', "quit -noprompt"]) + "\n")
    run_magic(script, expect=[spice])
    netlist = spice.read_text()

    # the kit's MIM cells take the bottom plate first
    cells = dict(re.findall(r"^\.subckt (\S+) m3_\S+ c1_\S+\n\S+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 (l=\S+ w=\S+)$",
                            netlist, flags=re.M))
    placed = re.findall(r"^(XC0_\S+) (\S+) (\S+) (\S+)$", netlist, flags=re.M)
    drawn = sorted((name, bottom, top, cells[cell]) for name, bottom, top, cell in placed)
    assert drawn == [
        ("XC0_0_0", "VSS", "VC", "l=4 w=4"),
        ("XC0_0_1", "VSS", "RAMP", "l=4 w=4"),
        ("XC0_1_0", "VSS", "VC", "l=4 w=4"),
        ("XC0_1_1", "VSS", "RAMP", "l=4 w=4"),
        ("XC0_TRIM_0", "VSS", "VC", "l=5.3 w=5.3"),
    ]


def extract_flat(folder, cell):
    script = folder / "extract.tcl"
    spice = folder / f"{cell}_flat.spice"
    script.write_text("\n".join([f"gds read {cell}.gds", f"load {cell}", f"flatten {cell}_flat", f"load {cell}_flat",
                                 "extract all", "ext2spice lvs", f"ext2spice -o {spice.name}", f'puts "{DONE}"',
                                 "quit -noprompt"]) + "\n")
    run_magic(script, expect=[spice])
    return spice.read_text()


@needs_magic
@pytest.mark.parametrize("order", [("pair", "misc", "switch"), ("switch", "pair", "misc"), ("pair", "switch", "misc")])
def test_small_cell_draws_an_own_well_on_its_net(tmp_path, order):
    from bloom_ladder.layout import build_gds

    gds = tmp_path / "guard_cell.gds"
    layout = build_gds(well_cell(), well_plan(order), tmp_path / "guard_cell.tcl", gds, workdir=tmp_path)
    wells = [(box, net) for layer, box, net in layout.shapes if layer == "nwell"]
    assert {net for _, net in wells} == {"VDD", "Y"}
    for index, (box, net) in enumerate(wells):
        for other, other_net in wells[index + 1:]:
            assert other_net == net or box.gap(other) >= build.NWELL_SPACE
    islands = [box for box, net in wells if net == "Y"]
    supply_taps = [box for layer, box, net in layout.shapes if layer == "nsd" and net == "VDD"]
    assert all(tap.gap(island) > 0 for tap in supply_taps for island in islands)
    lines, problems = guard.check(str(gds), "guard_cell", 3)
    assert problems == []

    netlist = extract_flat(tmp_path, "guard_cell")
    transistors = [line.split() for line in netlist.splitlines() if re.search(r" sky130_fd_pr__pfet", line)]
    bulks = {"A": set(), "other": set()}
    for _, drain, gate, source, bulk, *_ in transistors:
        bulks["A" if gate == "A" else "other"].add(bulk)
    assert bulks == {"A": {"Y"}, "other": {"VDD"}}
    assert len(transistors) == 5


@needs_magic
def test_small_cell_draws_high_po_resistors_and_probe_labels(tmp_path):
    from bloom_ladder.layout import build_gds

    cell = small_cell()
    cell.add("RH", "res_high_po_0p35", ["INP", "INN", "VSS"], w=0.35, l=30.0, group="misc")
    gds = tmp_path / "guard_cell.gds"
    layout = build_gds(cell, small_plan(probes=["T", "D1"]), tmp_path / "guard_cell.tcl", gds, workdir=tmp_path)
    assert [text for text, _, _ in layout.probes] == ["T", "D1"]
    netlist = extract_flat(tmp_path, "guard_cell")

    ports = re.search(r"^\.subckt \S+ (.*)$", netlist, flags=re.M).group(1).split()
    assert sorted(ports) == sorted(port.name for port in cell.ports)

    # the 30 um resistor is drawn as two 15 um pieces in series
    pieces = re.findall(r"^X\S+ (\S+) (\S+) (\S+) sky130_fd_pr__res_high_po_0p35 l=15$", netlist, flags=re.M)
    assert len(pieces) == 2 and all(body == "VSS" for *_, body in pieces)
    ends = [net for piece in pieces for net in piece[:2]]
    middle = [net for net in ends if net not in ("INP", "INN")]
    assert sorted(set(ends) - set(middle)) == ["INN", "INP"] and len(middle) == 2 and len(set(middle)) == 1
    assert "res_xhigh_po" not in netlist

    transistors = [line.split() for line in netlist.splitlines() if re.search(r" sky130_fd_pr__[np]fet", line)]
    gates = {net: {fields[2] for fields in transistors if net in (fields[1], fields[3])} for net in ("T", "D1")}
    assert gates == {"T": {"INP", "INN", "A"}, "D1": {"INP", "D1"}}
