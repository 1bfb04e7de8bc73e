"""Netlist copies with probe points cut in, and loop gain from probe runs, for the stability and noise benches.

A switched-capacitor integrator held in one clock phase has no DC path to its summing nodes, and the
switched-capacitor CMFB none to its control node, so a static phase has no operating point of its own. The
benches therefore add DC-only servo paths through 1 TH inductors (SERVO, open at every frequency we look at):
the summing nodes follow VCMI plus half the output difference, and the CMFB control node sits as far from the
reference (vbn) as the output common mode sits from VCM, as the switched capacitors leave it. They set the
operating point that the clocked circuit reaches and take no part in the AC response.
"""

import json
import re

import numpy as np

from .spicerun import ROOT

SERVO = "1e12"


class NetlistError(Exception):
    pass


def capacitors():
    return json.loads((ROOT / "spice" / "capacitors.json").read_text())


def subcircuits(netlist):
    """Each .subckt of netlist by lower-case name, as its ports and its body lines with continuations joined."""
    text = re.sub(r"\n[ \t]*\+", " ", netlist)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt[ \t]+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*", text):
        ports = [word for word in match[2].split() if "=" not in word]
        found[match[1].lower()] = (ports, match[3].rstrip("\n").split("\n"))
    return found


def is_transistor(words):
    return len(words) > 5 and words[0][0].lower() in "xm" and any(re.fullmatch(r"(?i)sg13_lv_[np]mos", word) for word in words[5:])


def instance(words, cells):
    """The subcircuit that an X line instantiates, if cells hold it, and the line's nodes."""
    if not words or words[0][0].lower() != "x":
        return None, []
    names = [index for index, word in enumerate(words) if index and "=" not in word]
    if not names or words[names[-1]].lower() not in cells:
        return None, []
    return words[names[-1]].lower(), words[1:names[-1]]


SUFFIX = {"gate": "gate", "channel": "drive"}


def open_nets(netlist, cell, cuts):
    """Copies of cell, and of the subcircuits under it, in which each net of cuts is split in two.

    Each cut is (net, kind). Kind "gate" moves every transistor gate on the net to a node of its own, NET_gate;
    kind "channel" moves every transistor drain and source on it to NET_drive, and leaves the gates,
    capacitors, ports and other elements on the net. A net is one of cell, or INSTANCE.NET inside the
    subcircuit of one of its instances. Where the net reaches transistors only through a subcircuit's port,
    that subcircuit is copied with one more port for the new node, so this finds the same terminals in a
    schematic hierarchy and in a flat extracted netlist.

    The copy of cell is named CELL_open, and the copies under it CELL_CHILD_NETS_open, so that copies made
    from two cells can share a deck. For each cut in order CELL_open has one more port, the new node, and
    before it the net itself where that was no port of cell, with dots written as underscores. Returns the
    copies as SPICE text and the names of the added ports.
    """
    cells = subcircuits(netlist)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    for net, kind in cuts:
        if kind not in SUFFIX:
            raise NetlistError(f"a cut of {net} is by 'gate' or 'channel', not {kind!r}")
    copies, made = {}, {}

    def opened(name, local):
        """local: (net, kind, exposed) in cell name. Returns the copy's name, its added ports and the moves of each cut."""
        key = (name, tuple(local))
        if key in made:
            return made[key]
        ports, body = cells[name]
        extra = []
        for net, kind, exposed in local:
            flat = net.replace(".", "_")
            extra += ([flat] if exposed or flat != net else []) + [f"{flat}_{SUFFIX[kind]}"]
        moved = [0] * len(local)
        lines = []
        for line in body:
            words = line.split()
            child, nodes = instance(words, cells)
            if is_transistor(words):
                for index, (net, kind, _) in enumerate(local):
                    for place in ((2,) if kind == "gate" else (1, 3)):
                        if words[place].lower() == net.lower():
                            words[place] = f"{net}_{SUFFIX[kind]}"
                            moved[index] += 1
            elif child:
                below, added, owners = [], [], []
                for index, (net, kind, _) in enumerate(local):
                    if "." in net:
                        head, _, inner = net.partition(".")
                        if head.lower() == words[0].lower():
                            below.append((inner, kind, True))
                            added += [net.replace(".", "_"), f"{net.replace('.', '_')}_{SUFFIX[kind]}"]
                            owners.append(index)
                        continue
                    places = [k for k, word in enumerate(nodes) if word.lower() == net.lower()]
                    if len(places) > 1:
                        raise NetlistError(f"{words[0]} in {name} reaches {net} through more than one port")
                    if places:
                        below.append((cells[child][0][places[0]], kind, False))
                        added.append(f"{net}_{SUFFIX[kind]}")
                        owners.append(index)
                if below:
                    copy, _, counts = opened(child, below)
                    if not any(counts):
                        # nothing of these cuts is under this instance, which stays as it was
                        lines.append(line)
                        continue
                    for owner, count in zip(owners, counts):
                        moved[owner] += count
                    where = 1 + len(nodes)
                    words = words[:where] + added + [copy] + words[where + 1:]
            lines.append(" ".join(words) if words else line)
        copy = f"{name}_open"
        if name != cell.lower():
            copy = f"{cell.lower()}_{name}_{'_'.join(net.replace('.', '_') for net, _, _ in local)}_open"
            if copy in copies:
                copy += str(len(copies))
        copies[copy] = f".subckt {copy} {' '.join(ports + extra)}\n" + "\n".join(lines) + f"\n.ends {copy}\n"
        made[key] = (copy, extra, moved)
        return made[key]

    top_ports = {port.lower() for port in cells[cell.lower()][0]}
    local = []
    for net, kind in cuts:
        dotted = "." in net
        if dotted:
            local.append((net, kind, False))
        else:
            local.append((net, kind, net.lower() not in top_ports))
    copy, extra, moved = opened(cell.lower(), local)
    for (net, kind), count in zip(cuts, moved):
        if not count:
            what = "gate" if kind == "gate" else "drain or source"
            raise NetlistError(f"no transistor {what} in {cell} or under it is on {net}")
    used = set()
    pending = [copy]
    while pending:
        name = pending.pop()
        if name in used:
            continue
        used.add(name)
        pending += [word for word in copies[name].split() if word in copies]
    return "".join(text for name, text in copies.items() if name in used), extra


def open_gate(netlist, cell, net):
    """Copies of cell, and of the subcircuits under it, in which every transistor gate on net sits on a node of its own.

    The copy of cell is named CELL_open and has two more ports, net and NET_gate, so that a probe can stand
    between them (open_nets with one gate cut).
    """
    text, _ = open_nets(netlist, cell, [(net, "gate")])
    return text


def combine(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios at one break point."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the gain crossover, and that frequency.

    The crossover is the first downward unity crossing above the frequency of the largest loop gain. Below
    that peak the servo paths of the operating point shape the response, so the phase is unwrapped from the
    peak, where a negative-feedback loop sits near 0 degrees.
    """
    frequency, gain = np.asarray(frequency), np.asarray(gain)
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise ValueError(f"the loop gain never exceeds one (at most {magnitude[peak]:.3g})")
    below = np.nonzero(magnitude[peak:] < 1)[0]
    if not below.size:
        raise ValueError("the loop gain never falls below one")
    k = peak + below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = float(np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))))
    phase = np.degrees(np.unwrap(np.angle(gain[peak:k + 1])))
    phase -= 360 * np.round(phase[0] / 360)
    at = phase[-2] + fraction * (phase[-1] - phase[-2])
    return float(180 + at), crossing
