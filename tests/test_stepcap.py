import pytest

from bloom_ladder.stepcap import StepError, compare, widths


def test_widths_reads_time_figures_only():
    found = widths("fs_us = 8.000000\nk_pos = 0.820000\nw_out_p25_us = 1.500000\nedge_zero_a_pos_us = 2.000000\n")
    assert found == {"fs_us": 8.0, "w_out_p25_us": 1.5, "edge_zero_a_pos_us": 2.0}


@pytest.mark.parametrize("text", ["", "k_pos = 0.82\n", "w_out_p25_us = failed\n", "w_out_p25_us = 1.5 us\n",
                                  "w_out_p25_us = x\n", "error: no data\n"])
def test_widths_refuses_missing_or_garbled(text):
    with pytest.raises(StepError):
        widths(text)


def test_just_inside_and_just_past_one_ns():
    free = {"w_a_us": 1.0, "w_b_us": 2.0}
    assert compare(free, {"w_a_us": 1.0009, "w_b_us": 2.0})[2] == []
    assert compare(free, {"w_a_us": 1.0011, "w_b_us": 2.0})[2] == ["w_a_us"]


def test_worst_is_found_in_both_orders():
    free = {"w_a_us": 1.0, "w_b_us": 2.0}
    assert compare(free, {"w_a_us": 1.002, "w_b_us": 2.005})[0] == "w_b_us"
    assert compare(free, {"w_a_us": 1.005, "w_b_us": 2.002})[0] == "w_a_us"
    name, difference, _ = compare(free, {"w_a_us": 0.995, "w_b_us": 2.0})
    assert name == "w_a_us" and difference == pytest.approx(5.0)


def test_different_figure_sets_fail():
    with pytest.raises(StepError):
        compare({"w_a_us": 1.0}, {"w_a_us": 1.0, "w_b_us": 2.0})
