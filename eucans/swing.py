"""Swing bench: the whole core at 0.75 of full scale for 200 cycles, on transistors."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import loops, measure, model, spicerun

REFERENCE = 0.5
LEVEL = 0.75
CYCLES = 200
EXPECTED_ONES = 175


def figures(waves):
    x1, x1_wave = measure.settled_peak(waves, "v(xdut.x1p)", "v(xdut.x1n)", ["v(xdut.ph1)", "v(xdut.ph2)"])
    x2, x2_wave = measure.settled_peak(waves, "v(xdut.x2p)", "v(xdut.x2n)", ["v(xdut.ph1)", "v(xdut.ph2)"])
    (ones,) = measure.count_windows(waves, CYCLES)
    values = {"x1_peak_vref": x1 / REFERENCE, "x2_peak_vref": x2 / REFERENCE, "x1_wave_peak_vref": x1_wave / REFERENCE,
              "x2_wave_peak_vref": x2_wave / REFERENCE, "ones": ones, "ones_error": abs(ones - EXPECTED_ONES)}
    values.update(measure.release_figures(measure.release_states(waves)))
    return values


def model_peaks(header, netlist, folder, kelvin, simulator="verilator"):
    """The model's settled peaks and ones at the swing stimulus, in Vref.

    The model takes its parameters from its own block benches at this corner and runs without noise,
    because the transistor transient has none, and it starts from reset with the first decision at 1.
    """
    parameters = model.parameters(model.block_figures(header, netlist, folder, kelvin))
    simulator = model.Simulator(folder / "model", parameters, noise_scale=0.0, simulator=simulator)
    x1, x2, ones = model.settled_peak(simulator, level=LEVEL, cycles=CYCLES)
    return {"model_x1_peak_vref": x1, "model_x2_peak_vref": x2, "model_ones": ones}


def _comparable(transistor_peak):
    if not transistor_peak > 0:
        raise model.ModelError(f"the transistors' x1 peak of {transistor_peak} Vref can't be compared")


def compare(transistor_peak, peaks):
    """model_error_pct: the model's settled x1 peak against the transistors', in percent of the latter."""
    _comparable(transistor_peak)
    return dict(peaks, model_error_pct=100 * abs(peaks["model_x1_peak_vref"] - transistor_peak) / transistor_peak)


def agreement(transistor_peak, header, netlist, folder, kelvin, simulator="verilator"):
    """The model's settled peak of x1 at the swing stimulus, against the transistors' (in Vref)."""
    _comparable(transistor_peak)  # before the model's runs, which a bad figure would waste
    return compare(transistor_peak, model_peaks(header, netlist, folder, kelvin, simulator))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.swing")
    parser.add_argument("--transistor-peak", type=float,
                        help="compare the model with this recorded x1_peak_vref in place of a transistor run")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = spicerun.signoff_paths()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        if args.transistor_peak is None:
            # The model's block benches and run (a few minutes) go beside the transistor run (most of an
            # hour), each in its own files of the folder
            body = spicerun.deck_body(spicerun.ROOT / "benches" / "swing.sp", skip=spicerun.subcircuits(netlist.read_text()))
            with ThreadPoolExecutor(max_workers=1) as pool:
                peaks = pool.submit(model_peaks, header, netlist, folder, kelvin)
                spicerun.run("swing", body, folder, header, netlist, minutes=85)
                values = figures(measure.read_waves(folder / "wave.txt"))
                values.update(compare(values["x1_peak_vref"], peaks.result()))
        else:
            values = {"recorded_x1_peak_vref": args.transistor_peak}
            values.update(agreement(args.transistor_peak, header, netlist, folder, kelvin))
    except (spicerun.SimulationError, measure.MeasureError, loops.NetlistError, model.ModelError, KeyError,
            ValueError) as error:
        print(f"swing failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
