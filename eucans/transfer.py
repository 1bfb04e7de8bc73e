"""Transfer bench: ones in 96 cycles at -0.5, 0 and +0.5 of full scale, each level its own run from reset.

The three levels are three ngspice runs, one thread each, in their own folders under the bench's folder,
run side by side so that the bench takes the time of one level.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, spicerun

CYCLES = 96
# figure name, level in full scale, ideal ones in CYCLES
LEVELS = (("count_m05", -0.5, 24), ("count_0", 0.0, 48), ("count_p05", 0.5, 72))
DECK = spicerun.ROOT / "benches" / "transfer.sp"


def level_body(template, level):
    """The deck body with the level set ahead of its sources."""
    return f".param level={level:.6g}\n{template}"


def figures(folders):
    """Ones counted in each level's wave.txt, and the worst distance from the ideal counts.

    folders maps each figure name of LEVELS to the folder of its run.
    """
    values = {}
    for name, _, _ in LEVELS:
        counts = measure.count_windows(measure.read_waves(Path(folders[name]) / "wave.txt"), CYCLES)
        if len(counts) != 1:
            raise measure.MeasureError(f"{name}: {len(counts)} stretches out of reset, not 1")
        values[name] = counts[0]
    values["count_error"] = max(abs(values[name] - ideal) for name, _, ideal in LEVELS)
    return values


def simulate(header, netlist, folder, minutes=55):
    template = spicerun.deck_body(DECK, skip=spicerun.subcircuits(netlist.read_text()))
    folders = {name: Path(folder) / name for name, _, _ in LEVELS}
    for path in folders.values():
        path.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(LEVELS)) as pool:
        runs = [pool.submit(spicerun.run, "transfer", level_body(template, level), folders[name], header, netlist, minutes)
                for name, level, _ in LEVELS]
        for run in runs:
            run.result()
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.transfer", description=__doc__.split("\n")[0])
    parser.add_argument("--waves", metavar="FOLDER", help="count the wave.txt files already in FOLDER/count_* in place of running")
    args = parser.parse_args(argv)
    try:
        if args.waves:
            folders = {name: Path(args.waves) / name for name, _, _ in LEVELS}
        else:
            header, netlist, folder = spicerun.signoff_paths()
            folders = simulate(header, netlist, folder)
        values = figures(folders)
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"transfer failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
