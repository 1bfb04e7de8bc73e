"""Noise bench: .noise on integrator 1 held in phase 2, plus computed kT/C and the comparator's share.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate. The
noise input is a 0 V source between the summing node and the gate of OTA1's input device, so the density read
is the OTA's own and not the one seen from the signal source, which is divided by the signal gain Cs1/Ci1
instead of the noise gain. A charge balance over one cycle refers low-frequency OTA noise to the modulator
input with a gain of one. White noise above the band folds in through the closed loop's noise bandwidth, and
1/OSR of it lands in band. Everything in the held circuit (switches and bias too) is read at that input and
counted as OTA1's, which errs on the safe side.
"""

import math
import os
import re
import sys

import numpy as np

from . import loops, measure, scaling, spicerun
from .spicerun import ROOT

SAMPLE_RATE = 1.024e6
OSR = scaling.OSR
BAND_LOW = SAMPLE_RATE / 65536
BAND_HIGH = SAMPLE_RATE / (2 * OSR)
INT1 = ROOT / "spice" / "int1.spice"
LISTED = 8


def integrate(frequency, density, low, high):
    """Integral of density squared (V2/Hz) from low to high, on a log grid, by the trapezoid rule in log f."""
    if frequency[0] > low or frequency[-1] < high:
        raise measure.MeasureError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.square(density))))
    return float(np.trapezoid(power * grid, np.log(grid)))


def white_density(frequency, density, low=100e3, high=300e3):
    """Input-referred density where flicker noise has died out and the loop still has gain."""
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise measure.MeasureError(f"the spectrum has no point between {low:.3g} and {high:.3g} Hz")
    return float(np.sqrt(np.mean(np.square(density[inside]))))


def noise_bandwidth(frequency, output):
    """Equivalent noise bandwidth of the closed loop, from the output density: its power over the plateau's."""
    plateau = white_density(frequency, output)
    return integrate(frequency, output, frequency[0], frequency[-1]) / plateau ** 2


def ota_power(frequency, density, bandwidth):
    """In-band and folded power (V2) of an input-referred density."""
    return integrate(frequency, density, BAND_LOW, BAND_HIGH), white_density(frequency, density) ** 2 * bandwidth / OSR


def ktc_uvrms(capacitors, kelvin):
    """kT/C of Cs1, Cx2 and Cr2 in band, each through its own noise transfer function, referred to the input."""
    power = scaling.kt_noise(capacitors, temperature_c=kelvin - 273.15)
    return {name: 1e6 * scaling.VREF * math.sqrt(value) for name, value in power.items()}


def comparator_uvrms():
    """The comparator's in-band share as the scaling tool refers it."""
    try:
        return float(loops.capacitors()["figures"]["comparator_noise"]["in_band_uvrms"])
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"the capacitor plan gives no comparator noise ({error})") from None


def estimate(frequency, input_density, output_density, capacitors, kelvin, comparator):
    """Every term of the estimate in uVrms, and their root sum of squares as vn_uvrms."""
    bandwidth = noise_bandwidth(frequency, output_density)
    in_band, folded = ota_power(frequency, input_density, bandwidth)
    ktc = ktc_uvrms(capacitors, kelvin)
    values = {"ota_inband_uvrms": 1e6 * math.sqrt(in_band), "ota_folded_uvrms": 1e6 * math.sqrt(folded),
              "ota_uvrms": 1e6 * math.sqrt(in_band + folded)}
    values.update({f"ktc_{name}_uvrms": value for name, value in ktc.items()})
    values["comparator_uvrms"] = comparator
    values["vn_uvrms"] = math.sqrt(values["ota_uvrms"] ** 2 + sum(value ** 2 for value in ktc.values()) + comparator ** 2)
    values["white_nv"] = 1e9 * white_density(frequency, input_density)
    values["noise_bandwidth_mhz"] = bandwidth / 1e6
    return values


def contributions(frequency, device_densities, output_density, input_density):
    """Each device's in-band and folded share (uVrms) at the OTA input, largest first."""
    gain = output_density / input_density
    bandwidth = noise_bandwidth(frequency, output_density)
    shares = []
    for name, density in device_densities.items():
        in_band, folded = ota_power(frequency, np.maximum(density / gain, 1e-30), bandwidth)
        shares.append((name, 1e6 * math.sqrt(in_band), 1e6 * math.sqrt(folded)))
    return sorted(shares, key=lambda share: -(share[1] ** 2 + share[2] ** 2))


def device_totals(vectors):
    """Output density of each noisy element from ngspice's noise1 plot, by its flattened name.

    ngspice writes a total for each element (onoise_n.x1.xm1.nsg13_lv_pmos) and then each of its sources
    under the total's name plus a suffix (..._flicker), so a name that extends another is skipped.
    """
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in sorted(names):
        path, dot, element = name.rpartition(".")
        pieces = element.split("_")
        if any(path + dot + "_".join(pieces[:k]) in names for k in range(1, len(pieces))):
            continue
        totals[re.sub(r"^[a-z]\.", "", name[len("onoise_"):])] = vectors[name]
    if not totals:
        raise measure.MeasureError("the noise plot holds no device contributions")
    return totals


def merge_fingers(devices, netlist, cell="int1", instance="xint1"):
    """Devices with each finger of a flat cell's transistors summed into one entry per terminal set.

    An extracted netlist has one transistor a finger with a made-up name, and alternate fingers swap drain and
    source, so the fingers of one drawn device are told by their gate and their pair of channel nets.
    """
    labels = {}
    for line in loops.subcircuits(netlist).get(cell, ([], []))[1]:
        words = line.split()
        if loops.is_transistor(words):
            ends = " ".join(sorted((words[1], words[3])))
            labels[f"{instance}.{words[0].lower()}"] = f"{instance} g={words[2]} sd={ends.replace(' ', ',')}"
    merged, fingers = {}, {}
    for name, density in devices.items():
        label = labels.get(name.rpartition(".")[0], name)
        merged[label] = merged.get(label, 0) + np.square(density)
        fingers[label] = fingers.get(label, 0) + 1
    return {(label if fingers[label] == 1 else f"{label} ({fingers[label]} fingers)"): np.sqrt(power)
            for label, power in merged.items()}


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real plot, by lower-case name."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error.strerror}") from None
    start = data.find(b"Binary:\n")
    if start < 0:
        raise measure.MeasureError(f"{path} is not a binary raw file")
    header = data[:start].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + k].split()[1].lower() for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path}: the header does not give the variables and points") from None
    if "complex" in " ".join(header).lower():
        raise measure.MeasureError(f"{path} holds a complex plot")
    body = np.frombuffer(data[start + len(b"Binary:\n"):], dtype="<f8")
    if body.size != count * points:
        raise measure.MeasureError(f"{path} holds {body.size} values for {count} vectors of {points} points")
    table = body.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def has_int1(netlist):
    return re.search(r"(?im)^\.subckt\s+int1\s", netlist) is not None


def inner_node(netlist, cell, instance, node):
    """How the deck names a node of a subcircuit inside cell: instance.node in a hierarchy, instance_node when flat."""
    ports, body = loops.subcircuits(netlist)[cell]
    words = [line.split() for line in body]
    if any(line and line[0].lower() == instance for line in words):
        return f"{instance}.{node}"
    flat = f"{instance}_{node}"
    if any(flat in (word.lower() for word in line[1:]) for line in words if line and not line[0].startswith("*")):
        return flat
    raise loops.NetlistError(f"{cell} has neither an instance {instance} nor a net {flat}")


def deck(netlist, includes=()):
    """The bench deck around integrator 1 of netlist, held in phase 2 with the DAC at +Vref."""
    plan = loops.capacitors()
    unit1, unit2 = plan["int1"]["unit"], plan["int2"]["unit"]
    servo = 1 / (SAMPLE_RATE * plan["int1"]["cs"] * unit1["capacitance_ff"] * 1e-15)
    control = inner_node(netlist, "int1", "xota", "cmc")
    lines = ["* integrator 1 in phase 2, noise input at OTA1's input gate",
             "* ngspice has no noise analysis with the KLU solver of the sign-off setting, so this deck uses its own",
             ".option sparse"]
    lines += [f".include {path}" for path in includes]
    lines += [loops.open_gate(netlist, "int1", "sump"),
              "vdd VDD 0 {vdd}", "vss VSS 0 0", "vbench bench 0 1.2", "ibias bench IBIAS 5u", "rbias bench IBIAS 10meg",
              "vcmsrc VCM 0 0.6", "vrpsrc VREFP 0 0.85", "vrnsrc VREFN 0 0.35", "vinsrc VIN 0 0.6",
              "vhi hi 0 {vdd}", "vlo lo 0 0",
              "xbias IBIAS VCM vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 VDD VSS bias",
              "xint1 VIN VIN VREFP VREFN VCM vcmi outp outn lo hi hi lo lo hi lo hi lo hi lo hi hi lo lo hi lo hi",
              "+ vbp1 vbpc1 vbnc1 vbn1 VDD VSS sump gate int1_open",
              "vnoise gate sump dc 0 ac 1",
              "",
              "* Integrator 2 in phase 2, with its sampling switch open and Cx2 between VCM and OTA2's input"]
    for side, out in (("p", "outp"), ("n", "outn")):
        lines += [f"xcx{side}{k} xt{side} xb{side} cap_cmim w={unit2['side_um']}u l={unit2['side_um']}u" for k in range(plan["int2"]["cx"])]
        lines += [f"xtx{side} xb{side} {out} lo hi VDD VSS tgate", f"xtz{side} xb{side} VCM hi lo VDD VSS tgate",
                  f"xty{side} xt{side} vcmi lo hi VDD VSS tgate", f"xtw{side} xt{side} vcmi hi lo VDD VSS tgate"]
    lines += ["",
              "* DC-only paths. The summing nodes get a noiseless resistor of the Cs1 switch's own equivalent",
              "* resistance, 1/(fs Cs1), because ngspice would otherwise pile up the leakage shot noise of every off",
              "* switch on a node that the clock refreshes each cycle. The CMFB node follows the output common mode.",
              "esp fsp 0 vol='v(vcmi)+0.5*(v(outp)-v(outn))'", "esn fsn 0 vol='v(vcmi)-0.5*(v(outp)-v(outn))'",
              f"rsp fsp sump {servo:.4g} noisy=0", f"rsn fsn xint1.sumn {servo:.4g} noisy=0",
              "ecm fcm 0 vol='v(vbn1)+0.5*(v(outp)+v(outn))-v(VCM)'", f"lcm fcm xint1.{control} {loops.SERVO}",
              "",
              "* One unit capacitor of each integrator, for kT/C at the corner",
              f"xunit1 unit1 0 cap_cmim w={unit1['side_um']}u l={unit1['side_um']}u", "vunit1 unit1 0 dc 0 ac 1",
              f"xunit2 unit2 0 cap_cmim w={unit2['side_um']}u l={unit2['side_um']}u", "vunit2 unit2 0 dc 0 ac 1",
              "",
              ".control",
              "ac lin 1 1meg 1meg",
              "let unit1_farad = mag(i(vunit1))/(2*pi*1e6)",
              "let unit2_farad = mag(i(vunit2))/(2*pi*1e6)",
              "print unit1_farad unit2_farad",
              "noise v(outp,outn) vnoise dec 20 1 100meg 1",
              "setplot noise1",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata noise.txt inoise_spectrum onoise_spectrum",
              "set filetype=binary",
              "write contributions.raw",
              ".endc"]
    return "\n".join(lines)


def capacitors(log):
    """Each capacitor of the plan at the corner, from the simulated unit of its integrator."""
    plan = loops.capacitors()
    unit1, unit2 = measure_value(log, "unit1_farad"), measure_value(log, "unit2_farad")
    return scaling.Capacitors(plan["int1"]["cs"] * unit1, plan["int1"]["ci"] * unit1, plan["int2"]["cx"] * unit2,
                              plan["int2"]["cr"] * unit2, plan["int2"]["ci"] * unit2)


def simulate(body, folder, header, netlist, kelvin, cells=""):
    """Runs the deck; returns the estimate's figures and the device contributions, fingers of cells' int1 merged."""
    log = spicerun.run("noise", body, folder, header, netlist)
    waves = measure.read_waves(folder / "noise.txt", scale="frequency")
    frequency, input_density, output_density = waves["frequency"], waves["inoise_spectrum"], waves["onoise_spectrum"]
    caps = capacitors(log)
    values = estimate(frequency, input_density, output_density, caps, kelvin, comparator_uvrms())
    values.update({"cs1_pf": caps.cs1 * 1e12, "cx2_pf": caps.cx2 * 1e12, "cr2_pf": caps.cr2 * 1e12})
    raw = read_raw(folder / "contributions.raw")
    if not np.allclose(raw["frequency"], frequency, rtol=1e-6):
        raise measure.MeasureError("the raw file and noise.txt hold different frequencies")
    devices = device_totals(raw)
    # the device totals must add up to ngspice's own output density
    summed = np.sqrt(sum(np.square(density) for density in devices.values()))
    if not np.allclose(summed, output_density, rtol=0.01):
        raise measure.MeasureError("the device contributions do not add up to the output density")
    return values, contributions(frequency, merge_fingers(devices, cells), output_density, input_density)


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        text = netlist.read_text()
        includes = []
        if not has_int1(text):
            # integrator 1 is no listed cell yet, so its schematic comes from the project
            text += "\n" + INT1.read_text()
            includes = [INT1]
        values, shares = simulate(deck(text, includes), folder, header, netlist, kelvin, text)
    except (spicerun.SimulationError, measure.MeasureError, loops.NetlistError, KeyError, ValueError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("Largest contributions at OTA1's input, uVrms in band and folded:")
    for name, in_band, folded in shares[:LISTED]:
        print(f"  {name:56s} {in_band:7.3f} {folded:7.3f}")
    return 0


def measure_value(log, name, deck="noise"):
    """The value that a deck printed as 'name = value'."""
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise measure.MeasureError(f"the {deck} deck printed no {name} as a number")


if __name__ == "__main__":
    sys.exit(main())
