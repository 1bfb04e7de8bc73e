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


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def deck_body(path, skip=()):
    """The deck's lines without its title and .end, with the project's own includes read in.

    Subcircuits named in skip are left out wherever they are defined, because the cell netlist already holds
    them (a drawn block comes as its extraction). Includes outside the project keep their absolute paths.
    """
    path = Path(path)
    return "\n".join(_lines(path, path.read_text().split("\n")[1:], {name.lower() for name in skip}))


def _lines(path, lines, skip):
    body, dropping = [], None
    for line in lines:
        words = line.split()
        if line.strip().lower() == ".end":
            continue
        if dropping:
            if words[:1] and words[0].lower() == ".ends":
                dropping = None
            continue
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in skip:
            dropping = words[1]
            continue
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            included = Path(match[1]) if os.path.isabs(match[1]) else (path.parent / match[1]).resolve()
            if ROOT in included.parents:
                body += _lines(included, included.read_text().split("\n"), skip)
                continue
            line = f".include {included}"
        body.append(line)
    if dropping:
        raise SimulationError(f"{path}: .subckt {dropping} has no .ends")
    return body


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
