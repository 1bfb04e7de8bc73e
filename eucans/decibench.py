"""Decimation filter bench: the RTL against its reference on a stream of the model, and its reset test."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import decimator, model
from .seqbench import BenchError, read_figures, simulate

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FILTER = RTL / "decimator.sv"
BENCH = RTL / "tb"

# The model at -5 dBFS on its typical defaults is followed by full scale each way, so that a CIC register one
# bit short overflows
TONE_LEVEL_MB = -500
MODEL_DECISIONS = 16384
FULL_SCALE_DECISIONS = 4096

BENCH_FIGURES = ["failures", "unknown_outputs", "words", "reference words"]
RESET_FIGURES = ["unknown_outputs", "failures"]


def model_stream(folder):
    """Decisions of the model's first copy at -5 dBFS, with the model's fixed seed.

    The model runs in Icarus, which takes about 5 s for these decisions, less than Verilator needs to build it.
    """
    simulator = model.Simulator(folder, simulator="icarus", seed=model.SEED)
    path, _ = simulator.run("tone_m5", level_mb=TONE_LEVEL_MB, cycles=MODEL_DECISIONS, warmup=model.WARMUP)
    try:
        bits = decimator.stream(path.read_text())
    except decimator.DecimatorError as error:
        raise BenchError(f"{path}: {error}") from None
    if bits.size != MODEL_DECISIONS:
        raise BenchError(f"{path} holds {bits.size} decisions, not {MODEL_DECISIONS}")
    return bits


def stimulus(model_bits, full_scale=FULL_SCALE_DECISIONS):
    """The model's decisions, then full scale positive, then full scale negative."""
    return np.concatenate([np.asarray(model_bits, dtype=np.int64), np.ones(full_scale, np.int64),
                           np.zeros(full_scale, np.int64)])


def stream_text(bits):
    text = "".join("1" if bit else "0" for bit in bits)
    return "".join(text[start:start + 64] + "\n" for start in range(0, len(text), 64))


def reference_text(bits, mode):
    """One line a word: the edge that writes it (the start edge is 0), the word and its settling flag."""
    values = decimator.words(bits, mode)
    flags = decimator.settling(values.size)
    period = decimator.FIR_DECIMATION * decimator.ratio(mode)
    return "".join(f"{(index + 1) * period} {int(value)} {int(flag)}\n"
                   for index, (value, flag) in enumerate(zip(values, flags)))


def bench_figures(text, expected_words):
    """Figures of one run of the SV bench, which must have read every word of its reference."""
    figures = read_figures(text, BENCH_FIGURES, "checks")
    if figures["reference words"] != expected_words:
        raise BenchError(f"the bench read {figures['reference words']} reference words of {expected_words}")
    return figures


def summary(per_mode, reset):
    """The bench's figures from each mode's run and the reset test's."""
    missing = sorted(set(decimator.MODES) - set(per_mode))
    if missing:
        raise BenchError(f"no run at mode {', '.join(map(str, missing))}")
    values = {"failures": sum(per_mode[mode]["failures"] for mode in decimator.MODES) + reset["failures"]}
    for mode, osr in decimator.MODES.items():
        values[f"failures_osr{osr}"] = per_mode[mode]["failures"]
    values["reset_failures"] = reset["failures"]
    values["unknown_outputs"] = (sum(per_mode[mode]["unknown_outputs"] for mode in decimator.MODES)
                                 + reset["unknown_outputs"])
    values["reset_unknown_outputs"] = reset["unknown_outputs"]
    values["checks"] = sum(per_mode[mode]["checks"] for mode in decimator.MODES) + reset["reset checks"]
    values["reset_checks"] = reset["reset checks"]
    for mode, osr in decimator.MODES.items():
        values[f"words_osr{osr}"] = per_mode[mode]["words"]
    return values


def run_mode(bits, mode, folder):
    osr = decimator.MODES[mode]
    reference = folder / f"reference_osr{osr}.txt"
    lines = reference_text(bits, mode)
    reference.write_text(lines)
    text = simulate(f"decimator_osr{osr}", [FILTER, BENCH / "decimator_tb.sv"], "decimator_tb", folder,
                    includes=[RTL], plusargs=[f"+mode={mode}", "+stream=stream.txt", f"+reference={reference.name}"])
    return bench_figures(text, lines.count("\n")), text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.decibench", description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        print("decibench failed: no run folder (set SIGNOFF_DIR or give --out)", file=sys.stderr)
        return 1
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    texts = []
    try:
        bits = stimulus(model_stream(folder / "model"))
        (folder / "stream.txt").write_text(stream_text(bits))
        per_mode = {}
        for mode in decimator.MODES:
            per_mode[mode], text = run_mode(bits, mode, folder)
            texts.append(text)
        reset_text = simulate("reset", [FILTER, BENCH / "decimator_reset_tb.sv"], "decimator_reset_tb", folder,
                              includes=[RTL])
        texts.append(reset_text)
        values = summary(per_mode, read_figures(reset_text, RESET_FIGURES, "reset checks"))
    except (BenchError, model.ModelError, decimator.DecimatorError, OSError) as error:
        print(f"decibench failed: {error}", file=sys.stderr)
        return 1

    for line in "".join(texts).splitlines():
        if line.startswith(("check failed", "unknown output")):
            print(line, file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
