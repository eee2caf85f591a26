import dataclasses
import json

import pytest

from bloom_ladder.flow import build_cell
from bloom_ladder.inject import InjectError, edges_in_every_half, injected_netlist, main, write_decks
from bloom_ladder.palmo import build_circuit, load_sizing


def plain_netlist():
    return build_circuit(load_sizing()).spice()


def moved_lines(text):
    return [line for line in text.splitlines() if "VREF_ZERO" in line]


# INJECTED CELL

def test_only_the_cmp_zero_reference_gates_move():
    text = injected_netlist(plain_netlist(), "palmo_cell", "palmo_cell_inject")
    moved = moved_lines(text)
    assert len(moved) == 3
    assert any(line.startswith("XMZERON2 ") for line in moved) and any(line.startswith("XMZEROP2 ") for line in moved)
    assert "VINJECT VREF_ZERO VREF {inject}" in text
    main_input = next(line for line in text.splitlines() if line.startswith("XMMAINN2"))
    assert "VREF_ZERO" not in main_input
    assert text.index("VINJECT") < text.index(".ends palmo_cell_inject")
    assert text.startswith(".subckt palmo_cell_inject ") and ".subckt palmo_cell " not in text


def test_the_schematic_netlist_keeps_its_continuation_lines(tmp_path):
    built = build_cell("palmo_cell", tmp_path, layout=False)
    original = built["netlist"].read_text()
    text = injected_netlist(original, "palmo_cell", "palmo_cell_inject")
    assert len(moved_lines(text)) == 3
    assert len(text.splitlines()) == len(original.splitlines()) + 1
    assert sum(line.startswith("+") for line in text.splitlines()) == sum(
        line.startswith("+") for line in original.splitlines())
    assert ".subckt palmo_cell_inject VDD VSS VREF" in text


def test_a_cell_without_the_cmp_zero_pair_fails():
    circuit = build_circuit(load_sizing())
    circuit = dataclasses.replace(circuit, devices=[device for device in circuit.devices if device.name != "ZEROP2"])
    with pytest.raises(InjectError, match="1 of the 2"):
        injected_netlist(circuit.spice(), "palmo_cell", "palmo_cell_inject")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("XMZERON2 ZERO_D2N VREF ", "XMZERON2 ZERO_D2N VC "), "not VREF"),
    (lambda text: text.replace(".subckt palmo_cell ", ".subckt other "), "expected one"),
    (lambda text: text + text, "expected one"),
    (lambda text: text.replace(".ends palmo_cell", ""), "no .ends"),
])
def test_a_garbled_netlist_fails(garble, message):
    with pytest.raises(InjectError, match=message):
        injected_netlist(garble(plain_netlist()), "palmo_cell", "palmo_cell_inject")


# DECKS

def test_one_deck_for_each_sign(tmp_path):
    build_cell("palmo_cell", tmp_path, layout=False)
    write_decks(tmp_path, "palmo_cell")
    folder = tmp_path / "palmo_cell"
    assert "VINJECT" in (folder / "palmo_cell_inject.spice").read_text()
    for name, value in (("inject_plus", "0.0036"), ("inject_minus", "-0.0036")):
        deck = (folder / "benches" / f"{name}.sp").read_text()
        assert f".param inject={value}\n" in deck
        assert next(line for line in deck.splitlines() if line.startswith("xdut")).endswith(" palmo_cell_inject")
        assert ".include" not in deck
    schedule = json.loads((folder / "benches" / "inject.json").read_text())
    assert [case["dv"] for case in schedule["cases"]] == [0.5, 1e-3, -1e-3]


def test_decks_need_the_built_cell(tmp_path):
    with pytest.raises(InjectError, match="build the cell first"):
        write_decks(tmp_path, "palmo_cell")


# VERDICT

def schedule():
    return {"cases": [{"name": "dv_p500mv", "dv": 0.5, "halves": ["pos"]},
                      {"name": "dv_p1mv", "dv": 1e-3, "halves": ["pos", "neg"]},
                      {"name": "dv_m1mv", "dv": -1e-3, "halves": ["pos", "neg"]}]}


EDGES = [("edge_zero_dv_p1mv_pos_us", 0.7), ("edge_zero_dv_p1mv_neg_us", 0.8),
         ("edge_zero_dv_m1mv_pos_us", 0.7), ("edge_zero_dv_m1mv_neg_us", 0.8)]


def test_every_half_of_the_near_zero_levels_needs_an_edge():
    assert edges_in_every_half(EDGES, schedule()) == []
    assert edges_in_every_half(EDGES[:3], schedule()) == ["edge_zero_dv_m1mv_neg_us"]
    assert edges_in_every_half(EDGES[1:], schedule()) == ["edge_zero_dv_p1mv_pos_us"]
    failed = EDGES[:3] + [("edge_zero_dv_m1mv_neg_us", None)]
    assert edges_in_every_half(failed, schedule()) == ["edge_zero_dv_m1mv_neg_us"]


def fake_runs(tmp_path, plus=EDGES, minus=EDGES):
    for name, edges in (("inject_plus", plus), ("inject_minus", minus)):
        folder = tmp_path / "spec" / name / "tt"
        folder.mkdir(parents=True)
        lines = ["fs_us = 8.4", "zero_offset_pct_fs = 0.74"]
        lines += [f"{edge} = {'failed' if value is None else value}" for edge, value in edges]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    path = tmp_path / "inject.json"
    path.write_text(json.dumps(schedule()))
    return ["verdict", str(tmp_path), "--corner", "tt", "--schedule", str(path)]


def test_both_signs_with_every_edge_pass(tmp_path, capsys):
    assert main(fake_runs(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "-3.6 mV: edge_zero_dv_m1mv_neg_us = 0.800000" in printed and printed.endswith("INJECTION PASS\n")


@pytest.mark.parametrize("plus, minus", [(EDGES[:3], EDGES), (EDGES, EDGES[1:]),
                                         (EDGES, EDGES[:3] + [("edge_zero_dv_m1mv_neg_us", None)])])
def test_a_missing_edge_of_either_sign_fails(tmp_path, capsys, plus, minus):
    assert main(fake_runs(tmp_path, plus, minus)) == 1
    printed = capsys.readouterr().out
    assert "no CMP_ZERO edge in" in printed and printed.endswith("INJECTION FAIL\n")


def test_a_missing_run_fails(tmp_path, capsys):
    argv = fake_runs(tmp_path)
    (tmp_path / "spec" / "inject_minus" / "tt" / "post.log").unlink()
    assert main(argv) == 1
    assert capsys.readouterr().out.endswith("INJECTION FAIL\n")
    assert main(argv[:3] + ["ss_cold"] + argv[4:]) == 1


@pytest.mark.parametrize("garble", ["post", "schedule", "no_schedule"])
def test_garbled_input_fails(tmp_path, capsys, garble):
    argv = fake_runs(tmp_path)
    if garble == "post":
        (tmp_path / "spec" / "inject_plus" / "tt" / "post.log").write_text("error: case dv_p1mv: no pulse\n")
    elif garble == "schedule":
        (tmp_path / "inject.json").write_text('{"cases": [{"name": "dv_p1mv"}]}')
    else:
        (tmp_path / "inject.json").write_text("{")
    assert main(argv) == 1
    assert capsys.readouterr().out.endswith("INJECTION FAIL\n")
