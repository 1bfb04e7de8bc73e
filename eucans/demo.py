"""The whole modulator on a short input at the typical corner, with a plot of its waveforms."""

import argparse
import glob
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure, scaling, spicerun

CYCLES = 60
INPUT = 0.5
TYPICAL = """.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
"""


def subcircuit(path):
    """An xschem leaf netlist wrapped as a subcircuit, its ports in the order of its pin lines."""
    lines = Path(path).read_text().splitlines()
    ports = [line.split()[1] for line in lines if line.split()[:1] in (["*.ipin"], ["*.opin"], ["*.iopin"])]
    if not ports:
        raise spicerun.SimulationError(f"{path} has no pin lines")
    body = [line for line in lines if line.strip() and not line.startswith("*") and line.strip().lower() != ".end"]
    return "\n".join([f".subckt {Path(path).stem} {' '.join(ports)}"] + body + [".ends", ""])


def plot(waves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    axes[0].plot(time, (waves["v(xdut.x1p)"] - waves["v(xdut.x1n)"]) / 0.5, linewidth=0.6, label="x1")
    axes[0].plot(time, (waves["v(xdut.x2p)"] - waves["v(xdut.x2n)"]) / 0.5, linewidth=0.6, label="x2")
    axes[0].set_ylabel("output (Vref)")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, waves["v(dout)"], linewidth=0.6)
    axes[1].set_ylabel("DOUT (V)")
    axes[2].plot(time, waves["v(rst)"], linewidth=0.6)
    axes[2].set_ylabel("RST (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("EUCANS at +0.5 FS, tt, 1.2 V, 27 C (schematic)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.demo")
    parser.add_argument("--out", default="build/demo")
    parser.add_argument("--png", default="build/demo/demo_tt.png")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    # the sign-off configuration's solver setting, so that the demo runs as the benches do
    options = tomllib.loads((spicerun.ROOT / "signoff" / "eucans.toml").read_text())["spice"]["options"]
    header.write_text(TYPICAL + f".option {options}\n")
    cells = sorted(glob.glob(str(spicerun.ROOT / "build" / "xschem" / "*.spice")))
    if not cells:
        print("demo failed: no cell netlists in build/xschem (run make netlists)", file=sys.stderr)
        return 1
    netlist = folder / "cells.spice"
    os.environ.setdefault("SPICE_USERINIT_DIR", str(spicerun.ROOT / "build" / "spice"))
    try:
        netlist.write_text("\n".join(subcircuit(cell) for cell in cells))
        spicerun.run("demo", spicerun.deck_body(spicerun.ROOT / "benches" / "demo.sp"), folder, header, netlist)
        waves = measure.read_waves(folder / "wave.txt")
        (ones,) = measure.count_windows(waves, CYCLES)
        x1, x1_wave = measure.settled_peak(waves, "v(xdut.x1p)", "v(xdut.x1n)", ["v(xdut.ph1)", "v(xdut.ph2)"])
        x2, _ = measure.settled_peak(waves, "v(xdut.x2p)", "v(xdut.x2n)", ["v(xdut.ph1)", "v(xdut.ph2)"])
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"demo failed: {error}", file=sys.stderr)
        return 1
    plan = json.loads((spicerun.ROOT / "spice" / "capacitors.json").read_text())
    _, _, ideal = scaling.run_loop(np.full(CYCLES, INPUT), plan["k1"], plan["k2"], plan["k3"], 1)
    print(f"ones in {CYCLES} cycles at +{INPUT} FS: {ones} (ideal loop from reset: {int(np.sum(ideal > 0))})")
    print(f"x1 settled peak: {x1 / 0.5:.3f} Vref, waveform peak {x1_wave / 0.5:.3f} Vref")
    print(f"x2 settled peak: {x2 / 0.5:.3f} Vref")
    plot(waves, args.png)
    print(f"waveforms: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
