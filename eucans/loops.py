"""Integrators held in one clock phase, and netlist copies with a probe point cut in, for loop gain and noise.

A switched-capacitor integrator has no DC path to its summing nodes, and the switched-capacitor CMFB none to its
control node, so a static phase has no operating point of its own. Each network therefore gets DC-only servo
paths through 1 TH inductors (open at every frequency we look at): the summing nodes follow VCMI plus half the
output difference, and the CMFB control node sits as far from the reference (vbn) as the output common mode
sits from VCM, as the switched capacitors leave it. They set the operating point that the clocked circuit
reaches and take no part in the AC response.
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


def open_cmfb(netlist, cell, node="cmc"):
    """A copy of cell, named CELL_open, whose transistor gates on the CMFB control node sit on a node of their own.

    The copy has two more ports, the control node and the gates' node, so that a probe can stand between them.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)\n(?!\+)(.*?)^\.ends", netlist)
    if not match:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    ports, body = match[1].replace("\n+", " ").split(), match[2].replace("\n+", " ")
    lines, moved = [], 0
    for line in body.split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0].lower() in "xm" and re.search(r"(?i)sg13_lv_[np]mos", line) and words[2] == node:
            words[2] = f"{node}_gate"
            moved += 1
            line = " ".join(words)
        lines.append(line)
    if not moved:
        raise NetlistError(f"no transistor gate of {cell} is on {node}")
    if not any(node in line.split()[1:] for line in lines if line.strip() and not line.startswith("*")):
        raise NetlistError(f"nothing but gates of {cell} is on {node}")
    return f".subckt {cell}_open {' '.join(ports)} {node} {node}_gate\n" + "\n".join(lines) + f".ends {cell}_open\n"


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


def open_gate(netlist, cell, net):
    """Copies of cell, and of the subcircuits under it, in which every transistor gate on net sits on a node of its own.

    The copy of cell is named CELL_open and has two more ports, net and NET_gate, so that a probe can stand
    between them. Where net reaches a gate only through a subcircuit's port, that subcircuit is copied as
    CHILD_PORT_open with one more port, PORT_gate. This finds the gate alike in a schematic hierarchy and in a
    flat extracted netlist. Returns the copies as SPICE text.
    """
    cells = subcircuits(netlist)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    copies = {}

    def opened(name, node, copy, extra):
        ports, body = cells[name]
        lines, moved = [], 0
        for line in body:
            words = line.split()
            child, nodes = instance(words, cells)
            if is_transistor(words) and words[2].lower() == node.lower():
                words[2] = f"{node}_gate"
                moved += 1
            elif child:
                places = [index for index, word in enumerate(nodes) if word.lower() == node.lower()]
                below = []
                for index in places:
                    port = cells[child][0][index]
                    child_copy = f"{child}_{port}_open"
                    count = copies[child_copy][1] if child_copy in copies else opened(child, port, child_copy, [f"{port}_gate"])
                    if count:
                        below.append(child_copy)
                        moved += count
                if len(below) > 1:
                    raise NetlistError(f"{words[0]} in {name} reaches gates on {node} through more than one port")
                if below:
                    where = 1 + len(nodes)
                    words = words[:where] + [f"{node}_gate", below[0]] + words[where + 1:]
            lines.append(" ".join(words) if words else line)
        copies[copy] = (f".subckt {copy} {' '.join(ports + extra)}\n" + "\n".join(lines) + f"\n.ends {copy}\n", moved)
        return moved

    if not opened(cell.lower(), net, f"{cell}_open", [net, f"{net}_gate"]):
        raise NetlistError(f"no transistor gate in {cell} or under it is on {net}")
    return "".join(text for text, moved in copies.values() if moved)


def network(ota, phase, probe):
    """SPICE lines of one integrator around OTA ota ('ota1' or 'ota2') held in phase 1 or 2.

    probe 'loop' puts Tian probes at the OTA outputs (vdp, vdn, idp, idn + tag) and on the CMFB control node
    (vcm, icm + tag), and needs the CELL_open copy from open_cmfb. Every node carries the circuit's tag, so
    several circuits can share one deck.
    """
    design = capacitors()
    tag = f"{ota}p{phase}"
    n = lambda name: f"{tag}_{name}"
    if ota == "ota1":
        block = design["int1"]
        unit, sampling, integrating, switch = block["unit"]["side_um"], block["cs"], block["ci"], "tgate_x4"
        load, load_side = design["int2"]["cx"], design["int2"]["unit"]["side_um"]
        wires = {"sum": "40f", "top": "30f", "bottom": "30f", "out": "60f"}
    else:
        block = design["int2"]
        unit, sampling, integrating, switch = block["unit"]["side_um"], block["cx"] + block["cr"], block["ci"], "tgate"
        load, load_side = 0, 0
        wires = {"sum": "15f", "top": "15f", "bottom": "10f", "out": "40f"}
    closed, opened = f"{n('hi')} {n('lo')}", f"{n('lo')} {n('hi')}"
    first, second = (closed, opened) if phase == 1 else (opened, closed)
    index = ota[-1]
    bias = " ".join(n(name + index) for name in ("vbp", "vbpc", "vbnc", "vbn"))
    phases = f"{n('ph1')} {n('ph1b')} {n('ph2')} {n('ph2b')}"
    level = lambda high: "{vdd}" if high else "0"
    lines = [f"* {ota} held in phase {phase}",
             f"xbias{tag} IBIAS VCM {n('vcmi')} " + " ".join(n(name + k) for k in "12" for name in ("vbp", "vbpc", "vbnc", "vbn")) + " VDD VSS bias",
             f"v{tag}ph1 {n('ph1')} 0 {level(phase == 1)}", f"v{tag}ph1b {n('ph1b')} 0 {level(phase != 1)}",
             f"v{tag}ph2 {n('ph2')} 0 {level(phase == 2)}", f"v{tag}ph2b {n('ph2b')} 0 {level(phase != 2)}",
             f"v{tag}hi {n('hi')} 0 {{vdd}}", f"v{tag}lo {n('lo')} 0 0"]
    inp, inn, outp, outn = n("sumn"), n("sump"), n("op"), n("on")
    if probe == "loop":
        lines.append(f"x{tag}ota {inp} {inn} {n('oap')} {n('oan')} VCM {bias} {phases} {n('lo')} VDD VSS {n('cmc')} {n('cmcg')} {ota}_open")
        for side in "pn":
            lines += [f"vd{side}{tag} {n('o' + side)} {n('oa' + side)} dc 0 ac 0", f"id{side}{tag} 0 {n('oa' + side)} dc 0 ac 0"]
        lines += [f"vcm{tag} {n('cmcg')} {n('cmc')} dc 0 ac 0", f"icm{tag} 0 {n('cmc')} dc 0 ac 0"]
        sense_p, sense_n, control = n("oap"), n("oan"), n("cmc")
    else:
        lines.append(f"x{tag}ota {inp} {inn} {outp} {outn} VCM {bias} {phases} {n('lo')} VDD VSS {ota}")
        sense_p, sense_n, control = outp, outn, f"x{tag}ota.cmc"

    for side, summing, out, reference in (("p", "sump", outp, "VREFP"), ("n", "sumn", outn, "VREFN")):
        top, bottom = n("top" + side), n("bot" + side)
        lines += [f"x{tag}ci{side} {n(summing)} {out} cap_cmim w={unit}u l={unit}u m={integrating}",
                  f"x{tag}cs{side} {top} {bottom} cap_cmim w={unit}u l={unit}u m={sampling}"]
        lines += [f"x{tag}ts{side} {top} {n(summing)} {second} VDD VSS {switch}",
                  f"x{tag}tv{side} {top} {n('vcmi')} {first} VDD VSS {switch}",
                  f"x{tag}tb{side} {bottom} {reference if phase == 2 else 'VCM'} {closed} VDD VSS {switch}"]
        if load:
            # integrator 2 samples x1 in phase 1; in phase 2 its top plate sits on OTA2's virtual ground
            sample_top, sample_bottom = n("xt" + side), n("xb" + side)
            lines += [f"x{tag}cx{side} {sample_top} {sample_bottom} cap_cmim w={load_side}u l={load_side}u m={load}",
                      f"x{tag}tx{side} {sample_bottom} {out} {first} VDD VSS tgate",
                      f"x{tag}tz{side} {sample_bottom} VCM {second} VDD VSS tgate",
                      f"x{tag}ty{side} {sample_top} {n('vcmi')} {first} VDD VSS tgate",
                      f"x{tag}tw{side} {sample_top} {n('vcmi')} {second} VDD VSS tgate"]
        lines += [f"cw{tag}s{side} {n(summing)} VSS {wires['sum']}", f"cw{tag}t{side} {top} VSS {wires['top']}",
                  f"cw{tag}b{side} {bottom} VSS {wires['bottom']}", f"cw{tag}o{side} {out} VSS {wires['out']}"]
    if ota == "ota2":
        lines.append(f"x{tag}cmp {outp} {outn} {n('lo')} {n('lo')} {n('q')} {n('qb')} VDD VSS comparator")

    # DC-only servo paths
    lines += [f"e{tag}sp {n('fsp')} 0 vol='v({n('vcmi')})+0.5*(v({sense_p})-v({sense_n}))'",
              f"e{tag}sn {n('fsn')} 0 vol='v({n('vcmi')})-0.5*(v({sense_p})-v({sense_n}))'",
              f"l{tag}sp {n('fsp')} {n('sump')} {SERVO}", f"l{tag}sn {n('fsn')} {n('sumn')} {SERVO}",
              f"e{tag}cm {n('fcm')} 0 vol='v({bias.split()[3]})+0.5*(v({sense_p})+v({sense_n}))-v(VCM)'",
              f"l{tag}cm {n('fcm')} {control} {SERVO}"]
    return "\n".join(lines)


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
