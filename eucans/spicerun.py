"""ngspice runs for the command benches: a bench deck placed under signoff's model header and cell netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|"
                   r"Unable to open input file|no such vector|is not a valid .* line", re.M)


class SimulationError(Exception):
    pass


def deck_body(path):
    """The deck's lines without its title and .end, with its .include paths made absolute."""
    path = Path(path)
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and not os.path.isabs(match[1]):
            line = f".include {(path.parent / match[1]).resolve()}"
        body.append(line)
    return "\n".join(body)


def signoff_paths():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this through a command bench") from None


def run(name, body, folder, header, netlist, minutes=30):
    """Write NAME.sp in folder and run it; returns the log text or raises SimulationError."""
    deck = Path(folder) / f"{name}.sp"
    cells = ""
    if "sg13g2_" in body:
        # the kit's standard cells that the bench drives its test pins with
        cells = f".include {STDCELLS}\n"
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{cells}{body}\n.end\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice had not finished {deck} after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FATAL.search(text):
        found = FATAL.search(text)
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {found[0] if found else 'see the log'}")
    return text
