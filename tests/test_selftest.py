import numpy as np
import pytest

from eucans import measure, selftest
from test_model import IDEAL

# the ideal loop from reset at +Vref/4 and -Vref/4, the first decision preset to 1
POSITIVE = [1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 1]
NEGATIVE = [1, 0, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0]


def record(stretches, reset_edges=3):
    levels = []
    for bits in stretches:
        levels += [(1, 1)] * reset_edges + [(0, bit) for bit in bits]
    return levels + [(1, 1)]


def test_edge_windows_start_after_the_last_edge_in_reset():
    windows = selftest.edge_windows(record([[1, 0, 1, 1], [0, 0, 1, 0]]), 4)
    assert [list(window) for window in windows] == [[1, 0, 1, 1], [0, 0, 1, 0]]


def test_edge_windows_too_short_or_garbled_fail():
    with pytest.raises(measure.MeasureError, match="not 5"):
        selftest.edge_windows(record([[1, 0, 1, 1]]), 5)
    with pytest.raises(measure.MeasureError, match="reset and a data bit"):
        selftest.edge_windows([(1, 2), (0, 1)], 1)
    with pytest.raises(measure.MeasureError, match="reset and a data bit"):
        selftest.edge_windows([(1,), (0,)], 1)


def test_compare_counts_the_first_decisions_that_differ_in_either_order():
    shifted = [1] + POSITIVE[:-1]
    for ours, theirs in ((POSITIVE, shifted), (shifted, POSITIVE)):
        values, lines = selftest.compare([np.array(ours + [0] * 4), np.array(NEGATIVE + [1] * 4)],
                                         [np.array(theirs + [1] * 4), np.array(NEGATIVE + [1] * 4)])
        assert values["count_pos_first_differ"] == 10
        assert values["count_neg_first_differ"] == 0
        assert values["first_decisions_differ"] == 10
        assert values["count_neg"] == values["model_count_neg"] == 10
    assert "transistors 1001110101101011" in lines[0] or "model 1001110101101011" in lines[0]


def test_compare_needs_both_stretches():
    with pytest.raises(measure.MeasureError, match="not 2"):
        selftest.compare([np.array(POSITIVE)], [np.array(POSITIVE), np.array(NEGATIVE)])


def test_model_self_test_gives_the_ideal_loop_and_its_counts(tmp_path):
    positive, negative = selftest.model_windows(tmp_path, IDEAL)
    assert list(positive[:16]) == POSITIVE and list(negative[:16]) == NEGATIVE
    assert int(positive.sum()) == 80 and int(negative.sum()) == 48


@pytest.mark.parametrize("delay_ps", [200, 3000, 20000])
def test_model_leaves_reset_at_the_next_rising_clock_in_phase_2(tmp_path, delay_ps):
    positive, negative = selftest.model_windows(tmp_path, IDEAL, rst_delay_ps=delay_ps)
    assert list(positive[:16]) == POSITIVE and list(negative[:16]) == NEGATIVE


def test_model_held_a_cycle_longer_when_reset_falls_in_phase_1(tmp_path):
    # 600 ns after clk falls is past the rising edge, so the phase-2 latch takes it a cycle later
    positive, negative = selftest.model_windows(tmp_path, IDEAL, rst_delay_ps=600000)
    assert list(positive[:16]) == [1] + POSITIVE[:15] and list(negative[:16]) == [1] + NEGATIVE[:15]


def test_run_share_of_the_schematic_is_a_quarter_and_a_run_without_counts_fails(tmp_path):
    assert selftest.run_share(selftest.ROOT / "spice" / "int1.spice") == pytest.approx(0.25, abs=1e-12)
    (tmp_path / "wave.txt").write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    assert selftest.main([str(tmp_path / "wave.txt")]) == 1
