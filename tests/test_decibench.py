from pathlib import Path

import numpy as np
import pytest

from eucans import decibench, decimator, seqbench

CASES = Path(__file__).parent / "cases"


def narrow_log():
    return (CASES / "decibench_osr512_narrow.log").read_text()


def reset_log():
    return (CASES / "decibench_reset.log").read_text()


def reference_rows(bits, mode):
    return [tuple(int(field) for field in line.split()) for line in decibench.reference_text(bits, mode).splitlines()]


# reference and stimulus

def test_reference_edges_and_flags():
    bits = np.ones(3 * 64 + 1, dtype=np.int64)
    rows = reference_rows(bits, 0)
    assert [row[0] for row in rows] == [64, 128, 192]
    assert [row[2] for row in rows] == [1, 1, 1]
    assert [row[1] for row in rows] == list(decimator.words(bits, 0))

    # one decision short of the third word at OSR 256, so two words at twice the spacing
    assert [row[0] for row in reference_rows(np.ones(3 * 128, dtype=np.int64), 1)] == [128, 256]


def test_reference_settling_ends_after_eleven_words():
    rows = reference_rows(np.ones(13 * 64 + 1, dtype=np.int64), 0)
    assert [row[2] for row in rows] == [1] * 11 + [0, 0]
    assert rows[-1][1] == 2**22


def test_stimulus_ends_with_ones_then_zeros():
    bits = decibench.stimulus(np.array([0, 1, 1]), full_scale=4)
    assert list(bits) == [0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert decibench.stimulus(np.zeros(decibench.MODEL_DECISIONS, np.int64)).size == decibench.MODEL_DECISIONS + 8192


def test_stream_text_lines_of_64():
    bits = decibench.stimulus(np.array([0, 1, 0]), full_scale=70)
    text = decibench.stream_text(bits)
    assert [len(line) for line in text.splitlines()] == [64, 64, 15]
    assert np.array_equal(decimator.stream(text), bits)


# figures

def test_bench_figures_known_answer():
    assert decibench.bench_figures(narrow_log(), 95) == {"failures": 25, "unknown_outputs": 0, "words": 95,
                                                         "reference words": 95, "checks": 24870}


def test_bench_that_read_part_of_its_reference_fails():
    with pytest.raises(seqbench.BenchError, match="read 95 reference words of 96"):
        decibench.bench_figures(narrow_log(), 96)


def test_bench_missing_figure_fails():
    text = "\n".join(line for line in narrow_log().splitlines() if line != "words = 95")
    with pytest.raises(seqbench.BenchError, match="no line 'words = N'"):
        decibench.bench_figures(text, 95)


def test_bench_garbled_figure_fails():
    with pytest.raises(seqbench.BenchError, match="unknown_outputs"):
        decibench.bench_figures(narrow_log().replace("unknown_outputs = 0", "unknown_outputs = x"), 95)


def test_reset_figures_known_answer():
    assert seqbench.read_figures(reset_log(), decibench.RESET_FIGURES, "reset checks") == {
        "unknown_outputs": 0, "failures": 0, "reset checks": 30683}


def bench_run(failures, unknowns, checks, words):
    return {"failures": failures, "unknown_outputs": unknowns, "checks": checks, "words": words,
            "reference words": words}


def test_summary_sums_and_keeps_each_mode():
    per_mode = {0: bench_run(1, 16, 100, 383), 1: bench_run(2, 32, 200, 191), 2: bench_run(4, 64, 400, 95)}
    reset = {"failures": 8, "unknown_outputs": 128, "reset checks": 800}
    values = decibench.summary(per_mode, reset)
    assert values == {"failures": 15, "failures_osr128": 1, "failures_osr256": 2, "failures_osr512": 4,
                      "reset_failures": 8, "unknown_outputs": 240, "reset_unknown_outputs": 128, "checks": 1500,
                      "reset_checks": 800, "words_osr128": 383, "words_osr256": 191, "words_osr512": 95}


def test_summary_without_a_mode_fails():
    per_mode = {0: bench_run(0, 0, 100, 383), 2: bench_run(0, 0, 400, 95)}
    with pytest.raises(seqbench.BenchError, match="mode 1"):
        decibench.summary(per_mode, {"failures": 0, "unknown_outputs": 0, "reset checks": 800})


# model record

class RecordedModel:
    text = ""

    def __init__(self, folder, **settings):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, **plusargs):
        path = self.folder / f"{name}.txt"
        path.write_text(self.text)
        return path, self.text.count("1")


def test_model_stream_reads_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(decibench.model, "Simulator", RecordedModel)
    monkeypatch.setattr(RecordedModel, "text", ("10" * 32 + "\n") * (decibench.MODEL_DECISIONS // 64))
    bits = decibench.model_stream(tmp_path)
    assert bits.size == decibench.MODEL_DECISIONS and list(bits[:3]) == [1, 0, 1]


@pytest.mark.parametrize("text, message", [("10" * 32 + "\n", "holds 64 decisions"),
                                           ("1x" * (decibench.MODEL_DECISIONS // 2), "other than 0 and 1"),
                                           ("", "empty")])
def test_model_stream_short_or_garbled_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(decibench.model, "Simulator", RecordedModel)
    monkeypatch.setattr(RecordedModel, "text", text)
    with pytest.raises(seqbench.BenchError, match=message):
        decibench.model_stream(tmp_path)


# benches in Icarus

def short_stimulus():
    rng = np.random.default_rng(7)
    return decibench.stimulus((rng.random(1000) < 0.7).astype(np.int64))


def write_stream(folder, bits):
    (folder / "stream.txt").write_text(decibench.stream_text(bits))


def test_bench_passes_the_filter(tmp_path):
    bits = short_stimulus()
    write_stream(tmp_path, bits)
    figures, _ = decibench.run_mode(bits, 1, tmp_path)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["words"] == (bits.size - 1) // 128


def test_bench_finds_a_narrow_cic(tmp_path, monkeypatch):
    source = decibench.FILTER.read_text()
    narrow = source.replace("localparam int CIC_WIDTH = 26;", "localparam int CIC_WIDTH = 25;")
    assert narrow != source
    (tmp_path / "decimator.sv").write_text(narrow)
    monkeypatch.setattr(decibench, "FILTER", tmp_path / "decimator.sv")
    bits = short_stimulus()
    write_stream(tmp_path, bits)
    assert decibench.run_mode(bits, 1, tmp_path)[0]["failures"] == 0
    assert decibench.run_mode(bits, 2, tmp_path)[0]["failures"] > 0


def test_bench_garbled_reference_fails(tmp_path):
    write_stream(tmp_path, short_stimulus())
    (tmp_path / "reference.txt").write_text("256 12 1\n512 twelve 1\n")
    with pytest.raises(seqbench.BenchError, match="not 'edge word settling'"):
        seqbench.simulate("garbled", [decibench.FILTER, decibench.BENCH / "decimator_tb.sv"], "decimator_tb", tmp_path,
                          includes=[decibench.RTL], plusargs=["+mode=2", "+stream=stream.txt", "+reference=reference.txt"])


def test_bench_missing_stream_fails(tmp_path):
    (tmp_path / "reference.txt").write_text("256 12 1\n")
    with pytest.raises(seqbench.BenchError, match="can't open the stream"):
        seqbench.simulate("missing", [decibench.FILTER, decibench.BENCH / "decimator_tb.sv"], "decimator_tb", tmp_path,
                          includes=[decibench.RTL], plusargs=["+mode=2", "+stream=none.txt", "+reference=reference.txt"])


def reset_test(folder, source):
    text = seqbench.simulate("reset", [source, decibench.BENCH / "decimator_reset_tb.sv"], "decimator_reset_tb", folder,
                             includes=[decibench.RTL])
    return seqbench.read_figures(text, decibench.RESET_FIGURES, "reset checks")


def test_reset_test_passes_the_filter(tmp_path):
    figures = reset_test(tmp_path, decibench.FILTER)
    assert figures["unknown_outputs"] == 0 and figures["failures"] == 0


def test_reset_test_finds_an_unreset_flag(tmp_path):
    source = decibench.FILTER.read_text()
    broken = source.replace("            settling <= 1'b1;\n", "            settling <= settling;\n", 1)
    assert broken != source
    (tmp_path / "decimator.sv").write_text(broken)
    figures = reset_test(tmp_path, tmp_path / "decimator.sv")
    assert figures["unknown_outputs"] > 0 and figures["failures"] > 0


def test_reset_test_finds_a_mode_change_that_does_not_restart(tmp_path):
    source = decibench.FILTER.read_text()
    broken = source.replace("run && mode_used == mode_synced && mode_used != UNDEFINED",
                            "run && mode_used != UNDEFINED")
    assert broken != source
    (tmp_path / "decimator.sv").write_text(broken)
    figures = reset_test(tmp_path, tmp_path / "decimator.sv")
    assert figures["unknown_outputs"] == 0 and figures["failures"] > 0
