import subprocess
from pathlib import Path

import numpy as np
import pytest

from eucans import decimator, measure, selftest
from test_model import IDEAL

CASES = Path(__file__).parent / "cases"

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


# decimation filter beside bist_seq

PERIOD = 976.5625e-9
VDD = 1.2


def deck_waves(decisions, release=PERIOD / 4, step=5e-9):
    """CLK, RSTN and DOUT as in the self-test deck: CLK falls at each whole period, RSTN rises at release and
    DOUT holds the decision of each falling edge (the first at one period) from 50 ns after the rising edge
    before it. The run ends 60 ns after the last falling edge."""
    time = np.arange(0.0, len(decisions) * PERIOD + 60e-9, step)
    phase = time / PERIOD % 1
    clock = np.where(phase >= 0.5, VDD, 0.0)
    taken = np.floor(time / PERIOD - 0.5 - 50e-9 / PERIOD).astype(int)
    levels = np.concatenate(([1], decisions))
    data = VDD * levels[np.clip(taken + 1, 0, len(decisions))]
    return {"time": time, "v(clk)": clock, "v(rstn)": np.where(time > release, VDD, 0.0), "v(dout)": data}


@pytest.fixture(scope="module")
def cosim_words(tmp_path_factory):
    """The cosim wrapper's words file and the decisions that it ran on, from Icarus."""
    folder = tmp_path_factory.mktemp("cosim")
    decisions = np.loadtxt(CASES / "selftest_dout.txt", dtype=int)
    np.savetxt(folder / "bits.txt", decisions, fmt="%d")
    root = selftest.ROOT
    sources = [root / "rtl" / "bist_seq.sv", root / "rtl" / "decimator.sv", root / "benches" / "bist_seq_cosim.sv",
               CASES / "selftest_cosim_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(root / "rtl"), "-s", "selftest_cosim_tb", "-o", "tb.vvp"]
                   + [str(source) for source in sources], cwd=folder, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp", "+bits=bits.txt"], cwd=folder, check=True, capture_output=True)
    return folder / selftest.WORDS, decisions


def test_decisions_start_at_the_fifth_falling_edge_after_rstn_rises():
    decisions = np.arange(20) % 3 == 0
    bits, read = measure.decisions_after_release(deck_waves(decisions.astype(int)), decimator.START_EDGE)
    assert list(bits) == list(decisions[4:].astype(int)) and read == 15
    # RSTN rising after the first falling edge moves the start one edge later
    bits, read = measure.decisions_after_release(deck_waves(decisions.astype(int), release=1.25 * PERIOD), 5)
    assert list(bits) == list(decisions[5:].astype(int)) and read == 14


def test_decisions_need_one_rise_of_rstn():
    table = deck_waves([1, 0] * 10)
    for rstn in (np.zeros_like(table["time"]), np.where(table["time"] % (4 * PERIOD) > PERIOD, VDD, 0.0)):
        with pytest.raises(measure.MeasureError, match="not once"):
            measure.decisions_after_release(dict(table, **{"v(rstn)": rstn}), 5)


def test_filter_words_of_icarus_match_the_reference_on_the_sampled_decisions(cosim_words):
    path, decisions = cosim_words
    values, lines = selftest.decimator_figures(deck_waves(decisions), path)
    # 263 decisions from the start edge: 4, 2 and 1 words at OSR 128, 256 and 512
    assert values == {"decimator_words_compared": 7, "decimator_words_differ": 0}
    assert [len(words) for words in selftest.read_words(path).values()] == [4, 2, 1]
    assert "0 of 4 words differ" in lines[0]


def test_one_edge_shift_of_the_decisions_gives_differences(cosim_words):
    path, decisions = cosim_words
    for shifted in (np.concatenate(([1], decisions[:-1])), np.concatenate((decisions[1:], [1]))):
        values, _ = selftest.decimator_figures(deck_waves(shifted), path)
        assert values["decimator_words_compared"] == 7
        assert values["decimator_words_differ"] == 7


def bumped(line):
    mode, index, word, settling = line.split()
    return f"{mode} {index} {int(word) + 1} {settling}"


def test_words_missing_extra_or_flagged_wrong_are_counted(cosim_words, tmp_path):
    path, decisions = cosim_words
    lines = path.read_text().splitlines()
    last_osr128 = max(index for index, line in enumerate(lines) if line.startswith("0 3 "))
    cases = {
        "missing": (lines[:last_osr128] + lines[last_osr128 + 1:], 6, 1),
        "extra": (lines + ["1 2 100 0"], 7, 1),
        "settling": ([line[:-1] + "0" if line.startswith("2 0 ") else line for line in lines], 7, 1),
        "value": ([bumped(line) if line.startswith("0 1 ") else line for line in lines], 7, 1),
    }
    for name, (changed, compared, differ) in cases.items():
        (tmp_path / name).write_text("\n".join(changed) + "\n")
        values, _ = selftest.decimator_figures(deck_waves(decisions), tmp_path / name)
        assert values == {"decimator_words_compared": compared, "decimator_words_differ": differ}, name


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    ("0 0 12 1\n1 0 34 1\n", "no word at OSR 512"),
    ("0 0 12 1\n1 0 34 1\n2 0 56\n", "unparsed"),
    ("0 0 12 1\n1 0 34 1\n2 0 5x6 1\n", "unparsed"),
    ("0 0 12 1\n1 0 34 1\n2 0 56 2\n", "unparsed"),
    ("0 0 12 1\n1 0 34 1\n2 0 56 1\n3 0 78 1\n", "out of place"),
    ("0 0 12 1\n1 0 34 1\n2 1 56 1\n", "out of place"),
    ("0 0 12 1\n0 0 12 1\n1 0 34 1\n2 0 56 1\n", "out of place"),
    ("0 0 8388608 1\n1 0 34 1\n2 0 56 1\n", "out of place"),
    ("0 0 12 1\n1 0 34 1\n\n2 0 56 1\n", "unparsed"),
])
def test_words_file_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / selftest.WORDS
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        selftest.read_words(path)


def test_a_run_too_short_for_a_word_at_osr_512_fails(cosim_words):
    path, decisions = cosim_words
    with pytest.raises(measure.MeasureError, match="OSR 512"):
        selftest.decimator_figures(deck_waves(decisions[:200]), path)
