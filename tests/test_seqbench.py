import pytest

from eucans import seqbench

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def bench_log():
    return (CASES / "seqbench_run.log").read_text()


def test_known_figures():
    assert seqbench.read_figures(bench_log(), ["failures"], "checks") == {"failures": 7, "checks": 249428}
    reset = (CASES / "seqbench_reset.log").read_text()
    assert seqbench.read_figures(reset, ["unknown_outputs"], "reset checks") == {"unknown_outputs": 12,
                                                                                 "reset checks": 1560}


def test_table_lines_are_not_figures():
    figures = seqbench.read_figures(bench_log(), ["failures"], "checks")
    assert "pattern  0" not in figures and len(figures) == 2


def test_missing_figure_fails():
    text = bench_log().replace("failures = 7\n", "")
    with pytest.raises(seqbench.BenchError, match="no line 'failures = N'"):
        seqbench.read_figures(text, ["failures"], "checks")


def test_garbled_figure_fails():
    text = bench_log().replace("failures = 7", "failures = seven")
    with pytest.raises(seqbench.BenchError, match="failures"):
        seqbench.read_figures(text, ["failures"], "checks")


def test_figure_printed_twice_fails():
    text = bench_log().replace("failures = 7\n", "failures = 7\nfailures = 0\n")
    with pytest.raises(seqbench.BenchError, match="twice"):
        seqbench.read_figures(text, ["failures"], "checks")


def test_run_that_stopped_early_fails():
    text = "\n".join(line for line in bench_log().splitlines() if "$finish" not in line)
    with pytest.raises(seqbench.BenchError, match="finish"):
        seqbench.read_figures(text, ["failures"], "checks")


def test_bench_without_checks_fails():
    text = bench_log().replace("checks = 249428", "checks = 0")
    with pytest.raises(seqbench.BenchError, match="no check"):
        seqbench.read_figures(text, ["failures"], "checks")


@pytest.mark.parametrize("line", ["ERROR: rtl/tb/seqbench_tb.sv:12: assertion failed",
                                  "rtl/tb/seq_checker.sv:40: sorry: constant selects are not supported",
                                  "VVP error: out of memory"])
def test_simulator_error_fails(line):
    with pytest.raises(seqbench.BenchError, match="simulator reported an error"):
        seqbench.read_figures(line + "\n" + bench_log(), ["failures"], "checks")


def test_reset_test_finds_unknown_output(tmp_path):
    # A sequencer whose PASS register has no reset value must show unknown outputs
    source = seqbench.SEQUENCER.read_text()
    broken = source.replace("            pass <= 1'b0;\n", "            pass <= pass;\n", 1)
    assert broken != source
    (tmp_path / "bist_seq.sv").write_text(broken)
    text = seqbench.simulate("reset", [tmp_path / "bist_seq.sv", seqbench.BENCH / "bist_seq_reset_tb.sv"],
                             "bist_seq_reset_tb", tmp_path)
    figures = seqbench.read_figures(text, ["unknown_outputs"], "reset checks")
    assert figures["unknown_outputs"] > 0


def test_reset_test_passes_the_sequencer(tmp_path):
    text = seqbench.simulate("reset", [seqbench.SEQUENCER, seqbench.BENCH / "bist_seq_reset_tb.sv"],
                             "bist_seq_reset_tb", tmp_path)
    assert seqbench.read_figures(text, ["unknown_outputs"], "reset checks")["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module broken; initial begin x = ; end endmodule\n")
    with pytest.raises(seqbench.BenchError, match="iverilog failed"):
        seqbench.simulate("broken", [tmp_path / "broken.sv"], "broken", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(seqbench.BenchError, match="missing source"):
        seqbench.simulate("none", [tmp_path / "none.sv"], "none", tmp_path)
