import dataclasses

import pytest

from bloom_ladder.inject import InjectError, edges_in_every_half, injected_netlist
from bloom_ladder.palmo import build_circuit, load_sizing


def test_only_the_cmp_zero_reference_gates_move():
    circuit = build_circuit(load_sizing())
    text = injected_netlist(circuit, 3.6e-3)
    moved = [line for line in text.splitlines() if "VREF_ZERO" in line]
    assert len(moved) == 3
    assert any(line.startswith("XMZERON2 ") for line in moved) and any(line.startswith("XMZEROP2 ") for line in moved)
    assert "VINJECT VREF_ZERO VREF 0.0036" in text
    assert "XMMAINN2" in text and "VREF_ZERO" not in next(line for line in text.splitlines() if line.startswith("XMMAINN2"))
    assert text.index("VINJECT") < text.index(".ends")


def test_a_cell_without_the_cmp_zero_pair_fails():
    circuit = build_circuit(load_sizing())
    circuit = dataclasses.replace(circuit, devices=[device for device in circuit.devices if device.name != "ZEROP2"])
    with pytest.raises(InjectError):
        injected_netlist(circuit, 3.6e-3)


def schedule():
    return {"cases": [{"name": "dv_p500mv", "dv": 0.5, "halves": ["pos"]},
                      {"name": "dv_p1mv", "dv": 1e-3, "halves": ["pos", "neg"]},
                      {"name": "dv_m1mv", "dv": -1e-3, "halves": ["pos", "neg"]}]}


def test_every_half_of_the_near_zero_levels_needs_an_edge():
    found = [("edge_zero_dv_p1mv_pos_us", 0.7), ("edge_zero_dv_p1mv_neg_us", 0.8),
             ("edge_zero_dv_m1mv_pos_us", 0.7), ("edge_zero_dv_m1mv_neg_us", 0.8)]
    assert edges_in_every_half(found, schedule()) == []
    assert edges_in_every_half(found[:3], schedule()) == ["edge_zero_dv_m1mv_neg_us"]
    assert edges_in_every_half(found[1:], schedule()) == ["edge_zero_dv_p1mv_pos_us"]
    failed = found[:3] + [("edge_zero_dv_m1mv_neg_us", None)]
    assert edges_in_every_half(failed, schedule()) == ["edge_zero_dv_m1mv_neg_us"]
