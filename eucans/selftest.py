"""Self-test post: ones of both counts, the state at each reset release, the first decisions of each count
against those of the real-number model driven by bist_seq on the same pins and clock, and the decimation
filter's words against its reference on the transistors' decisions."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import decimator, loops, measure, model
from .spicerun import ROOT

NAMES = ("count_pos", "count_neg")
CYCLES = 128
FIRST = 16
TESTBENCH = ROOT / "benches" / "model" / "selftest_tb.sv"
SEQUENCER = ROOT / "rtl" / "bist_seq.sv"
WORDS = "decimator_words.txt"
WORD_LINE = re.compile(r"(\d+) (\d+) (-?\d+) ([01])")
WORD_LIMIT = 2 ** (decimator.WORD_WIDTH - 1)


def edge_windows(levels, cycles):
    """Data at the first cycles falling edges of each stretch with reset low, from (reset, data) at each edge.

    A stretch starts at the first edge after one that saw reset high, as in the transistors' count.
    """
    levels = np.asarray(levels, dtype=int)
    if levels.ndim != 2 or levels.shape[1] != 2 or levels.shape[0] < 2 or np.any((levels != 0) & (levels != 1)):
        raise measure.MeasureError("the model's record must hold a reset and a data bit at each falling edge")
    reset, data = levels[:, 0], levels[:, 1]
    windows = []
    for start in np.nonzero((reset[:-1] == 1) & (reset[1:] == 0))[0] + 1:
        stop = start
        while stop < reset.size and reset[stop] == 0:
            stop += 1
        if stop - start < cycles:
            raise measure.MeasureError(f"{stop - start} edges with reset low from edge {start}, not {cycles}")
        windows.append(data[start:start + cycles])
    return windows


def model_windows(folder, values=None, simulator="icarus", rst_delay_ps=0, cycles=CYCLES):
    """The count windows of the model on the self-test, noiseless, as the transistor transient has no noise."""
    runner = model.Simulator(folder, values, noise_scale=0.0, simulator=simulator, testbench=TESTBENCH,
                             top="selftest_tb", sources=[SEQUENCER])
    path, _ = runner.record("selftest", rst_delay=int(rst_delay_ps))
    try:
        levels = np.loadtxt(path, dtype=int, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return edge_windows(levels, cycles)


def run_share(cells):
    """Group A's share of Cs1 in the netlist that the deck ran, with the plan's unit capacitor."""
    unit = loops.capacitors()["int1"]["unit"]["capacitance_ff"] * 1e-15
    return model.group_a_share(Path(cells).read_text(), unit)


def compare(transistors, models, first=FIRST):
    """Counts of both stretches, and how many of the first decisions of each differ from the model's."""
    if len(transistors) != len(NAMES) or len(models) != len(NAMES):
        raise measure.MeasureError(f"{len(transistors)} transistor and {len(models)} model stretches, not {len(NAMES)}")
    values, lines = {}, []
    for name, ours, theirs in zip(NAMES, transistors, models):
        if len(ours) < first or len(theirs) < first:
            raise measure.MeasureError(f"{name} holds fewer than {first} decisions")
        values[name] = int(np.sum(ours))
        values[f"model_{name}"] = int(np.sum(theirs))
        values[f"{name}_first_differ"] = int(np.sum(np.asarray(ours[:first]) != np.asarray(theirs[:first])))
        lines.append(f"{name} first {first} decisions: transistors {''.join(map(str, ours[:first]))}, "
                     f"model {''.join(map(str, theirs[:first]))}")
    values["first_decisions_differ"] = sum(values[f"{name}_first_differ"] for name in NAMES)
    return values, lines


def read_words(path):
    """Words that the filter wrote in the deck, by mode, as a list of (word, settling) in the order written.

    Each line holds the mode, the word's index within its mode, the word and the settling flag.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error.strerror}") from None
    found = {mode: [] for mode in decimator.MODES}
    for number, line in enumerate(text.splitlines(), start=1):
        match = WORD_LINE.fullmatch(line)
        if not match:
            raise measure.MeasureError(f"{path}:{number}: unparsed line '{line}'")
        mode, index, word, settling = (int(field) for field in match.groups())
        if mode not in found or index != len(found[mode]) or not -WORD_LIMIT <= word < WORD_LIMIT:
            raise measure.MeasureError(f"{path}:{number}: mode {mode}, index {index} or word {word} out of place")
        found[mode].append((word, bool(settling)))
    for mode, words in found.items():
        if not words:
            raise measure.MeasureError(f"{path} holds no word at OSR {decimator.MODES[mode]}")
    return found


def compare_words(bits, read, found):
    """The filter's words against the reference's on the decisions from its start edge, in every mode.

    The deck's filter writes a word at a falling edge and the wrapper takes it at the next rising edge, so
    only the first read decisions give words that the file can hold. A word differs in value or settling
    flag, and each word missing or extra counts as one more.
    """
    values = {"decimator_words_compared": 0, "decimator_words_differ": 0}
    lines = []
    for mode, osr in decimator.MODES.items():
        try:
            reference = decimator.words(bits[:read], mode)
        except decimator.DecimatorError as error:
            raise measure.MeasureError(f"reference at OSR {osr}: {error}") from None
        expected = list(zip(reference.tolist(), decimator.settling(reference.size).tolist()))
        written = found[mode]
        compared = min(len(expected), len(written))
        differ = sum(a != b for a, b in zip(expected, written)) + abs(len(expected) - len(written))
        values["decimator_words_compared"] += compared
        values["decimator_words_differ"] += differ
        lines.append(f"decimator at OSR {osr}: {differ} of {len(expected)} words differ; filter "
                     f"{' '.join(str(word) for word, _ in written)}, reference {' '.join(str(word) for word, _ in expected)}")
    return values, lines


def decimator_figures(waves, path):
    """Decisions at every falling edge from the filter's start edge, and its words against the reference's."""
    bits, read = measure.decisions_after_release(waves, decimator.START_EDGE)
    return compare_words(bits, read, read_words(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.selftest")
    parser.add_argument("file", help="the self-test deck's wave.txt")
    parser.add_argument("--simulator", choices=["icarus", "verilator"], default="icarus")
    args = parser.parse_args(argv)
    try:
        waves = measure.read_waves(args.file)
        transistors = measure.window_decisions(waves, CYCLES)
        released = measure.release_figures(measure.release_states(waves))
        folder = Path(args.file).resolve().parent
        words, word_lines = decimator_figures(waves, folder / WORDS)
        share = run_share(folder / "cells.spice")
        models = model_windows(folder / "model", {"TEST_SHARE": share}, simulator=args.simulator)
        values, lines = compare(transistors, models)
    except (measure.MeasureError, model.ModelError, loops.NetlistError, OSError) as error:
        print(f"selftest failed: {error}", file=sys.stderr)
        return 1
    print(f"The model runs on its typical defaults without noise, with the test share of the run's netlist ({share:.5f}).")
    for line in lines + word_lines:
        print(line)
    for name, value in dict(values, **words, **released).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
