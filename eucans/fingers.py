"""Fingers of one transistor, which Magic extracts as separate devices, joined again into one device with ng.

A multi-finger device extracted finger by finger costs ngspice one model evaluation a finger, which made the
extracted integrator 1 half as slow again as its schematic. Fingers are joined only where they share both
channel nets, gate, bulk, model, length and finger width, so the result is the parallel circuit the layout
holds. Every other line, the parasitic capacitors among them, is kept as it is.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)^sg13_(lv|hv)_[np]mos$")
SUMMED = ("as", "ad", "ps", "pd")
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def device(words):
    """(drain, gate, source, bulk, model, parameters) of a transistor line, or None for any other line."""
    if len(words) < 6 or words[0][:1].lower() != "x" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"{words[0]}: {word!r} is not a name=value parameter")
        parameters[name.lower()] = value
    for name in ("w", "l", *SUMMED):
        if name not in parameters:
            raise NetlistError(f"{words[0]}: no {name}")
    if number(parameters.get("ng", "1")) != 1:
        raise NetlistError(f"{words[0]}: already has ng={parameters['ng']}")
    return words[1], words[2], words[3], words[4], words[5], parameters


def join(lines):
    """The lines with the fingers of each transistor joined, and the transistor counts before and after."""
    groups, order = {}, []
    for line in lines:
        words = line.split()
        parsed = device(words)
        if parsed is None:
            order.append(line)
            continue
        drain, gate, source, bulk, model, parameters = parsed
        key = (frozenset((drain, source)), gate, bulk, model.lower(), number(parameters["l"]), number(parameters["w"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words, parameters))

    joined = []
    for entry in order:
        if isinstance(entry, str):
            joined.append(entry)
            continue
        fingers = groups[entry]
        words, parameters = fingers[0]
        count = len(fingers)
        sums = " ".join(f"{key}={sum(number(finger[1][key]) for finger in fingers):.6g}" for key in SUMMED)
        rest = [f"{key}={value}" for key, value in parameters.items() if key not in ("w", "l", "ng", *SUMMED)]
        width, length = number(parameters["w"]) * count, number(parameters["l"])
        joined.append(" ".join(words[:6] + [f"w={width:.6g}", f"l={length:.6g}", f"ng={count}", sums] + rest))
    return joined, sum(len(fingers) for fingers in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.fingers", description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("joined", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.extracted).read_text().split("\n")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.extracted} holds no subcircuit")
        joined, before, after = join(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers failed: {error}", file=sys.stderr)
        return 1
    Path(args.joined).write_text(f"* written by python3 -m eucans.fingers from {Path(args.extracted).name}\n" + "\n".join(joined))
    print(f"{args.joined}: {before} transistors joined into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
