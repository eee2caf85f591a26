import pytest

from bloom_ladder.palmo import build_circuit, load_sizing
from bloom_ladder.sizes import CORNERS, SizeError, mos_sizes, probe, probe_deck


def test_every_cell_size_simulates_at_every_corner_and_crossing(tmp_path):
    sizes = mos_sizes(build_circuit(load_sizing()))
    assert len(sizes) > 10
    for corner in CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        currents = probe(sizes, corner, folder)
        assert len(currents) == len(sizes)


def test_size_that_stops_ngspice_at_ss_is_caught(tmp_path):
    # pfet_01v8 at W = 1 um, L = 10 um stops ngspice at ss ("Pclm is not positive")
    with pytest.raises(SizeError):
        probe([("pfet_01v8", 1.0, 10.0)], "ss_hot", tmp_path)


def test_size_without_a_model_bin_is_caught(tmp_path):
    with pytest.raises(SizeError):
        probe([("nfet_01v8_lvt", 0.3, 0.15)], "tt", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        probe([("nfet_01v8", 1.0, 1.0)], "nokit", tmp_path)


def test_deck_biases_each_polarity_towards_its_own_rail():
    deck = probe_deck([("nfet_01v8", 1.0, 1.0), ("pfet_01v8", 2.0, 0.5)], "tt", 1.8, 27, "models.lib")
    assert "V0d d0 0 1.8" in deck and "V1d d1 0 -1.8" in deck
    assert "V1g g1 0 -0.9" in deck
    assert "W=2 L=0.5" in deck
