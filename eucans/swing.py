"""Swing bench: the whole core at 0.75 of full scale for 200 cycles, on transistors."""

import sys

from . import measure, spicerun

REFERENCE = 0.5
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


def main():
    try:
        header, netlist, folder = spicerun.signoff_paths()
        body = spicerun.deck_body(spicerun.ROOT / "benches" / "swing.sp", skip=spicerun.subcircuits(netlist.read_text()))
        spicerun.run("swing", body, folder, header, netlist, minutes=85)
        values = figures(measure.read_waves(folder / "wave.txt"))
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"swing failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
