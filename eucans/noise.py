"""Noise bench: OTA1's own input-referred noise from .noise, folded and integrated in band, plus kT/C.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate. OTA1
is held in the phase-2 configuration of integrator 1, and its noise is named at its own input (a 0 V source in
series with it), so the density is the OTA's and not the one seen from the signal source, which is divided by
the signal gain Cs1/Ci1 instead of the noise gain. A charge balance over one cycle refers low-frequency OTA
noise to the modulator input with a gain of one. White noise above the band folds in through the closed
loop's noise bandwidth, and 1/OSR of it lands in band.
"""

import math
import os
import sys

import numpy as np

from . import loops, measure, spicerun

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 1.024e6
OSR = 128
BAND_LOW = SAMPLE_RATE / 65536
BAND_HIGH = SAMPLE_RATE / (2 * OSR)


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


def ktc_uvrms(capacitance, kelvin):
    """Sampled kT/C noise of integrator 1 referred to the input, in band: 4kT/(Cs1 OSR)."""
    return 1e6 * math.sqrt(4 * BOLTZMANN * kelvin / (capacitance * OSR))


def estimate(frequency, input_density, output_density, capacitance, kelvin):
    in_band = integrate(frequency, input_density, BAND_LOW, BAND_HIGH)
    folded = white_density(frequency, input_density) ** 2 * noise_bandwidth(frequency, output_density) / OSR
    ota = 1e6 * math.sqrt(in_band + folded)
    ktc = ktc_uvrms(capacitance, kelvin)
    return {"ota_inband_uvrms": 1e6 * math.sqrt(in_band), "ota_folded_uvrms": 1e6 * math.sqrt(folded),
            "ota_uvrms": ota, "ktc_uvrms": ktc, "vn_uvrms": math.hypot(ota, ktc)}


def deck():
    design = loops.capacitors()["int1"]
    side = design["unit"]["side_um"]
    lines = ["* OTA1 noise in integrator 1, phase 2",
             "vdd VDD 0 {vdd}", "vss VSS 0 0", "vbench bench 0 1.2", "ibias bench IBIAS 5u", "rbias bench IBIAS 10meg",
             "vcmsrc VCM 0 0.6", "vrpsrc VREFP 0 0.85", "vrnsrc VREFN 0 0.35",
             loops.network("ota1", 2, "noise"),
             "* Cs1 of one side, for kT/C",
             f"xcsample csample 0 cap_cmim w={side}u l={side}u m={design['cs']}",
             "vcsample csample 0 dc 0 ac 1",
             ".control",
             "ac lin 1 1meg 1meg",
             "let cs1_farad = mag(i(vcsample))/(2*pi*1e6)",
             "print cs1_farad",
             "noise v(ota1p2_op,ota1p2_on) vnoise dec 20 1 100meg",
             "setplot noise1",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata noise.txt inoise_spectrum onoise_spectrum",
             ".endc"]
    return "\n".join(lines)


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        log = spicerun.run("noise", deck(), folder, header, netlist)
        waves = measure.read_waves(folder / "noise.txt", scale="frequency")
        capacitance = measure_value(log, "cs1_farad")
        values = estimate(waves["frequency"], waves["inoise_spectrum"], waves["onoise_spectrum"], capacitance, kelvin)
    except (spicerun.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    values["cs1_pf"] = capacitance * 1e12
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def measure_value(log, name):
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise measure.MeasureError(f"the noise deck printed no {name}")


if __name__ == "__main__":
    sys.exit(main())
