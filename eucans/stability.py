"""Stability bench: loop gain of each OTA in both phase configurations, differential and common mode.

Each loop is broken by a Tian probe (a series voltage source and a shunt current source at one point) and
measured by four AC runs: differential voltage and current injection at the OTA outputs, then common-mode
voltage and current injection at the CMFB control node, where the gates of the controlled sinks are split
from the node that the sense capacitors drive. Each figure is the lower margin of the two phases.
"""

import sys

import numpy as np

from . import loops, measure, spicerun

CIRCUITS = [(ota, phase) for ota in ("ota1", "ota2") for phase in (1, 2)]
RUNS = {"dv": ("vd", 0.5, -0.5), "di": ("id", 0.5, -0.5), "cv": ("vcm", 1, None), "ci": ("icm", 1, None)}


def deck(netlist_text, ota, phase):
    """One circuit a deck: with several, a single hard operating point stops them all."""
    tag = f"{ota}p{phase}"
    lines = [f"* {ota} loop gain in phase {phase}", loops.open_cmfb(netlist_text, ota),
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "vbench bench 0 1.2", "ibias bench IBIAS 5u", "rbias bench IBIAS 10meg",
             "vcmsrc VCM 0 0.6", "vrpsrc VREFP 0 0.85", "vrnsrc VREFN 0 0.35", loops.network(ota, phase, "loop")]
    vectors = " ".join([f"v({tag}_oap)", f"v({tag}_oan)", f"v({tag}_op)", f"v({tag}_on)", f"i(vdp{tag})", f"i(vdn{tag})",
                        f"v({tag}_cmc)", f"v({tag}_cmcg)", f"i(vcm{tag})"])
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for run, (prefix, first, second) in RUNS.items():
        names = [f"{prefix}{tag}"] if second is None else [f"{prefix}p{tag}", f"{prefix}n{tag}"]
        control.append(f"alter @{names[0]}[acmag]={first}")
        if second is not None:
            control += [f"alter @{names[1]}[acmag]={abs(second)}", f"alter @{names[1]}[acphase]=180"]
        control += ["ac dec 40 1 1g", f"wrdata {tag}_{run}.txt {vectors}"]
        control += [f"alter @{name}[acmag]=0" for name in names]
    control.append(".endc")
    return "\n".join(lines + control)


def ratios(voltage, current, tag, mode):
    """Middlebrook's voltage and current ratios at one break, differential ('d') or common mode ('c')."""
    if mode == "d":
        forward = voltage[f"v({tag}_op)"] - voltage[f"v({tag}_on)"]
        back = voltage[f"v({tag}_oap)"] - voltage[f"v({tag}_oan)"]
        # i(v) flows from the network side through the probe back to the OTA pin
        into_network = -(current[f"i(vdp{tag})"] - current[f"i(vdn{tag})"])
        injected = 1.0
    else:
        forward, back = voltage[f"v({tag}_cmcg)"], voltage[f"v({tag}_cmc)"]
        into_network, injected = -current[f"i(vcm{tag})"], 1.0
    tv = -back / forward
    from_driver = into_network - injected
    ti = -from_driver / into_network
    return tv, ti


def figures(tables):
    """tables[(ota, phase)][run] holds the vectors of each AC run."""
    margins = {}
    for ota, phase in CIRCUITS:
        tag, runs = f"{ota}p{phase}", tables[(ota, phase)]
        for mode, (vrun, irun) in (("d", ("dv", "di")), ("c", ("cv", "ci"))):
            gain = loops.combine(*ratios(runs[vrun], runs[irun], tag, mode))
            margins[(ota, phase, mode)] = loops.phase_margin(runs[vrun]["frequency"], gain)
    values = {}
    for ota in ("ota1", "ota2"):
        index = ota[-1]
        for mode, name in (("d", f"pm{index}_deg"), ("c", f"cm_pm{index}_deg")):
            for phase in (1, 2):
                margin, crossing = margins[(ota, phase, mode)]
                values[f"{name.replace('_deg', '')}_ph{phase}_deg"] = margin
                values[f"{name.replace('_deg', '')}_ph{phase}_ugf_mhz"] = crossing / 1e6
            values[name] = min(margins[(ota, phase, mode)][0] for phase in (1, 2))
    return values


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
        tables = {}
        for ota, phase in CIRCUITS:
            tag = f"{ota}p{phase}"
            spicerun.run(f"stability_{tag}", deck(netlist.read_text(), ota, phase), folder, header, netlist)
            tables[(ota, phase)] = {run: measure.read_complex(folder / f"{tag}_{run}.txt") for run in RUNS}
        values = figures(tables)
    except (spicerun.SimulationError, measure.MeasureError, loops.NetlistError, ValueError, KeyError) as error:
        print(f"stability failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
