"""Stability bench: loop gain of each OTA in both phase configurations, differential and common mode, each loop
broken inside the integrator that holds it.

Integrator 1 drives integrator 2, which drives the comparator, as in the core, each held in one clock phase.
The differential loop is broken at the OTA outputs, where every drain and source on outp and outn moves to a
node of its own (the OTA's side) and the capacitors, gates and ports stay (the network's side); the common-mode
loop is broken at the CMFB control node, whose controlled gates move to a node of their own. This finds the
same break in a schematic hierarchy and in a flat extraction, so the figures carry whatever wiring the
integrators' netlists hold. A Tian probe stands at each break (a series voltage source and a shunt current
source), and four AC runs of each OTA inject differential voltage and current at the outputs, then common-mode
voltage and current at the control node. Each figure is the lower margin of the two phases. The integrators of
the bench's cells give the plain figures, and their schematics give the same figures again with _schematic.
"""

import re
import sys

from . import loops, measure, spicerun
from .spicerun import ROOT

INTEGRATORS = {"int1": "ota1", "int2": "ota2"}
SCHEMATIC = {cell: ROOT / "spice" / f"{cell}.spice" for cell in INTEGRATORS}
FORMS = ("", "_schematic")
RUNS = {"dv": ("vd", 0.5, -0.5), "di": ("id", 0.5, -0.5), "cv": ("vcm", 1, None), "ci": ("icm", 1, None)}


def renamed(text, cell, name):
    """A netlist's .subckt cell under another name."""
    text, count = re.subn(rf"(?im)^(\.subckt\s+){cell}(\s)", rf"\g<1>{name}\g<2>", text)
    text = re.sub(rf"(?im)^(\.ends\s+){cell}\b", rf"\g<1>{name}", text)
    if count != 1:
        raise loops.NetlistError(f"{count} definitions of .subckt {cell}, not one")
    return text


def control_node(netlist, cell):
    """The OTA's CMFB control node as cell names it: INSTANCE.cmc in a hierarchy, a flat net ending in _cmc."""
    cells = loops.subcircuits(netlist)
    if cell not in cells:
        raise loops.NetlistError(f"the netlist has no .subckt {cell}")
    children = [(words[0], loops.instance(words, cells)[0]) for words in (line.split() for line in cells[cell][1]) if words]
    hierarchy = [name for name, child in children if child and child.startswith("ota")]
    if len(hierarchy) == 1:
        return f"{hierarchy[0].lower()}.cmc"
    flat = {word.lower() for line in cells[cell][1] if line.strip() and line.split()[0][0] in "xXmM"
            for word in line.split()[1:] if word.lower().endswith("_cmc")}
    if len(hierarchy) > 1 or len(flat) != 1:
        raise loops.NetlistError(f"{cell} has {len(hierarchy)} OTA instances and {len(flat)} nets ending in _cmc, not one")
    return flat.pop()


def opened(netlist, cell):
    """CELL_open, the copy of cell with its OTA outputs and CMFB control node broken, and its added ports."""
    control = control_node(netlist, cell)
    return loops.open_nets(netlist, cell, [("outp", "channel"), ("outn", "channel"), (control, "gate")])


def connections(phase, tag, inputs):
    """Each integrator port's net in phase 1 or 2, with the decision at 1 and the test levels off."""
    level = lambda on: "hi" if on else "lo"
    one, two = phase == 1, phase == 2
    index = tag[-1]
    nets = {"vinp": "VCM", "vinn": "VCM", "x1p": inputs[0], "x1n": inputs[1], "vrefp": "VREFP", "vrefn": "VREFN",
            "vcm": "VCM", "vcmi": "vcmi", "outp": f"{tag}_op", "outn": f"{tag}_on", "vdd": "VDD", "vss": "VSS"}
    for name, on in (("ph1", one), ("ph1d", one), ("sin", one), ("ph2", two), ("ph2d", two), ("sdp", two),
                     ("scm", False), ("stp", False), ("stn", False), ("sdn", False), ("rst", False)):
        nets[name], nets[name + "b"] = level(on), level(not on)
    nets.update({name: f"{name}{index}" for name in ("vbp", "vbpc", "vbnc", "vbn")})
    return nets


def instance_line(name, subckt, ports, nets, added, tag):
    """An X line that ties every port by its name, and the added ports to the probe nodes of tag."""
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise loops.NetlistError(f"no connection for port {missing[0]} of {subckt}")
    probes = dict(zip(added, [f"{tag}_oap", f"{tag}_oan", f"{tag}_cmc", f"{tag}_cmcg"]))
    return f"{name} " + " ".join([nets[port.lower()] for port in ports] + [probes[port] for port in added]) + f" {subckt}"


def deck(netlist, phase, form):
    """Both integrators and the comparator held in phase 1 or 2, with probes at the four breaks."""
    cells = loops.subcircuits(netlist)
    lines = [f"* loop gains in phase {phase}"]
    body = []
    inputs = ("VCM", "VCM")
    for cell, tag in INTEGRATORS.items():
        name = f"{cell}{form}"
        text, added = opened(netlist, name)
        lines.append(text)
        body.append(instance_line(f"x{cell}", f"{name}_open", cells[name][0], connections(phase, tag, inputs), added, tag))
        inputs = (f"{tag}_op", f"{tag}_on")
        for side in "pn":
            body += [f"vd{side}{tag} {tag}_o{side} {tag}_oa{side} dc 0 ac 0", f"id{side}{tag} 0 {tag}_oa{side} dc 0 ac 0"]
        body += [f"vcm{tag} {tag}_cmcg {tag}_cmc dc 0 ac 0", f"icm{tag} 0 {tag}_cmc dc 0 ac 0"]

        # DC-only servo paths, sensed on the OTA's side of the output breaks
        sense_p, sense_n, index = f"{tag}_oap", f"{tag}_oan", tag[-1]
        body += [f"e{tag}sp {tag}_fsp 0 vol='v(vcmi)+0.5*(v({sense_p})-v({sense_n}))'",
                 f"e{tag}sn {tag}_fsn 0 vol='v(vcmi)-0.5*(v({sense_p})-v({sense_n}))'",
                 f"l{tag}sp {tag}_fsp x{cell}.sump {loops.SERVO}", f"l{tag}sn {tag}_fsn x{cell}.sumn {loops.SERVO}",
                 f"e{tag}cm {tag}_fcm 0 vol='v(vbn{index})+0.5*(v({sense_p})+v({sense_n}))-v(VCM)'",
                 f"l{tag}cm {tag}_fcm {tag}_cmc {loops.SERVO}"]
    lines += ["vdd VDD 0 {vdd}", "vss VSS 0 0", "vbench bench 0 1.2", "ibias bench IBIAS 5u", "rbias bench IBIAS 10meg",
              "vcmsrc VCM 0 0.6", "vrpsrc VREFP 0 0.85", "vrnsrc VREFN 0 0.35", "vhi hi 0 {vdd}", "vlo lo 0 0",
              "xbias IBIAS VCM vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 VDD VSS bias"]
    lines += body
    lines.append("xcmp ota2_op ota2_on lo lo q qb VDD VSS comparator")

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for tag in INTEGRATORS.values():
        vectors = " ".join([f"v({tag}_oap)", f"v({tag}_oan)", f"v({tag}_op)", f"v({tag}_on)", f"i(vdp{tag})",
                            f"i(vdn{tag})", f"v({tag}_cmc)", f"v({tag}_cmcg)", f"i(vcm{tag})"])
        for run, (prefix, first, second) in RUNS.items():
            names = [f"{prefix}{tag}"] if second is None else [f"{prefix}p{tag}", f"{prefix}n{tag}"]
            control.append(f"alter @{names[0]}[acmag]={first}")
            if second is not None:
                control += [f"alter @{names[1]}[acmag]={abs(second)}", f"alter @{names[1]}[acphase]=180"]
            control += ["ac dec 40 1 1g", f"wrdata {files(form, phase, tag, run)} {vectors}"]
            control += [f"alter @{name}[acmag]=0" for name in names]
    control.append(".endc")
    return "\n".join(lines + control)


def files(form, phase, tag, run):
    return f"{form.strip('_') or 'block'}_p{phase}_{tag}_{run}.txt"


def ratios(voltage, current, tag, mode):
    """Middlebrook's voltage and current ratios at one break, differential ('d') or common mode ('c')."""
    if mode == "d":
        forward = voltage[f"v({tag}_op)"] - voltage[f"v({tag}_on)"]
        back = voltage[f"v({tag}_oap)"] - voltage[f"v({tag}_oan)"]
        # i(v) flows from the network side through the probe back to the OTA's side
        into_network = -(current[f"i(vdp{tag})"] - current[f"i(vdn{tag})"])
    else:
        forward, back = voltage[f"v({tag}_cmcg)"], voltage[f"v({tag}_cmc)"]
        into_network = -current[f"i(vcm{tag})"]
    tv = -back / forward
    ti = -(into_network - 1.0) / into_network
    return tv, ti


def figures(tables, form=""):
    """tables[(ota, phase)][run] holds the vectors of each AC run; form is put into every figure's name."""
    values = {}
    for ota in INTEGRATORS.values():
        index = ota[-1]
        for mode, name in (("d", f"pm{index}"), ("c", f"cm_pm{index}")):
            margins = []
            for phase in (1, 2):
                runs = tables[(ota, phase)]
                vrun, irun = ("dv", "di") if mode == "d" else ("cv", "ci")
                gain = loops.combine(*ratios(runs[vrun], runs[irun], ota, mode))
                margin, crossing = loops.phase_margin(runs[vrun]["frequency"], gain)
                values[f"{name}_ph{phase}{form}_deg"] = margin
                values[f"{name}_ph{phase}{form}_ugf_mhz"] = crossing / 1e6
                margins.append(margin)
            values[f"{name}{form}_deg"] = min(margins)
    return values


def netlists(text):
    """The cells' netlist with both integrators as the bench's cells give them, and their schematics beside,
    named CELL_schematic. An integrator that is no listed cell comes from its schematic."""
    defined = loops.subcircuits(text)
    extra = []
    for cell, path in SCHEMATIC.items():
        schematic = path.read_text()
        if cell not in defined:
            extra.append(schematic)
        extra.append(renamed(schematic, cell, f"{cell}_schematic"))
    return text + "\n" + "\n".join(extra)


def kinds(text):
    """Whether each integrator of the plain figures is flat (extracted) or a hierarchy."""
    cells = loops.subcircuits(text)
    return {cell: "flat" if not any(loops.instance(line.split(), cells)[0] for line in cells[cell][1]) else "hierarchical"
            for cell in INTEGRATORS}


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
        text = netlists(netlist.read_text())
        values = {}
        for form in FORMS:
            tables = {}
            for phase in (1, 2):
                body = deck(text, phase, form)
                # the deck carries its own integrators, which the cells' netlist may not hold
                spicerun.run(f"stability{form}_p{phase}", body, folder, header, netlist)
                for ota in INTEGRATORS.values():
                    tables[(ota, phase)] = {run: measure.read_complex(folder / files(form, phase, ota, run)) for run in RUNS}
            values.update(figures(tables, form))
        built = kinds(text)
    except (spicerun.SimulationError, measure.MeasureError, loops.NetlistError, ValueError, KeyError, OSError) as error:
        print(f"stability failed: {error}", file=sys.stderr)
        return 1
    for cell, kind in built.items():
        print(f"{cell} of the plain figures: {kind} netlist")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
