"""Sequencer bench: bist_seq around the real-number model, and its reset test, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "bist_seq.sv"
BENCH = ROOT / "rtl" / "tb"
MODEL = ROOT / "rtl" / "model"

FIGURE = re.compile(r"^(\w+(?: \w+)*) = (-?\d+)\s*$")
SIMULATOR_FAULT = re.compile(r"^\s*(ERROR|FATAL|Error|error|VVP error|internal error|Segmentation)\b|:\s*(error|sorry):",
                             re.M)
FINISHED = re.compile(r"\$finish called at \d+", re.M)


class BenchError(Exception):
    pass


def read_figures(text, names, checks_name):
    """Integer figures that a bench printed as 'name = N', each exactly once.

    The run must have reached $finish, printed no simulator error, and made at least one check.
    """
    if SIMULATOR_FAULT.search(text):
        raise BenchError(f"the simulator reported an error: {SIMULATOR_FAULT.search(text)[0].strip()}")
    if not FINISHED.search(text):
        raise BenchError("the bench stopped before $finish")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], int(match[2])
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    for name in (*names, checks_name):
        if name not in found:
            raise BenchError(f"no line '{name} = N'")
        if found[name] < 0:
            raise BenchError(f"{name} is negative ({found[name]})")
    if found[checks_name] == 0:
        raise BenchError("the bench made no check")
    return {name: found[name] for name in (*names, checks_name)}


def simulate(name, sources, top, folder, includes=(), plusargs=()):
    """Compile with iverilog into folder and run; returns what the run printed."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *(f"-I{path}" for path in includes), "-o", str(binary), "-s", top,
               *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        tail = "\n".join((ran.stdout + ran.stderr).strip().splitlines()[-5:])
        raise BenchError(f"vvp exited with {ran.returncode} on {name}:\n{tail}")
    return ran.stdout + ran.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.seqbench", description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        print("seqbench failed: no run folder (set SIGNOFF_DIR or give --out)", file=sys.stderr)
        return 1
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    models = sorted(MODEL.glob("*.sv"))
    try:
        if not models:
            raise BenchError(f"no model sources in {MODEL}")
        bench_text = simulate("seqbench", [SEQUENCER, *models, BENCH / "seq_checker.sv", BENCH / "dout_pattern.sv",
                                           BENCH / "seqbench_tb.sv"], "seqbench_tb", folder)
        reset_text = simulate("reset", [SEQUENCER, BENCH / "bist_seq_reset_tb.sv"], "bist_seq_reset_tb", folder)
        bench = read_figures(bench_text, ["failures"], "checks")
        reset = read_figures(reset_text, ["unknown_outputs"], "reset checks")
    except (BenchError, OSError) as error:
        print(f"seqbench failed: {error}", file=sys.stderr)
        return 1

    for line in (bench_text + reset_text).splitlines():
        if "check failed" in line or line.startswith("unknown output"):
            print(line, file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_checks = {reset['reset checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
