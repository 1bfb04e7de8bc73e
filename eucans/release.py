"""Reset release of the switch decoder: when rsti and rstc fall against the phases, for each RST release."""

import argparse
import sys

import numpy as np

from . import measure

COLUMNS = ("v(clk)", "v(rst)", "v(ph1)", "v(ph2)", "v(rsti)", "v(rstc)")


def first_after(times, when, before=np.inf):
    later = times[(times > when) & (times < before)]
    return float(later[0]) if later.size else None


def releases(waves):
    """One record per falling RST edge: its delay after CLK fell, and when rsti and rstc fell against the phases.

    The integrators must leave reset at the first rising ph1 after RST falls, so rsti's fall is taken against
    that edge (negative when rsti fell before it). The comparator's preset follows at the next rising ph2.
    Times are in ns.
    """
    for name in COLUMNS:
        if name not in waves:
            raise measure.MeasureError(f"the waveform file has no column {name}")
    time = waves["time"]
    high = measure.logic_high(waves["v(clk)"])
    if high <= 0:
        raise measure.MeasureError("the clock never rises")
    edge = {name: (measure.crossings(time, waves[name], high / 2, falling=True),
                   measure.crossings(time, waves[name], high / 2, falling=False)) for name in COLUMNS}
    clk_falls = edge["v(clk)"][0]
    rst_falls, rst_rises = edge["v(rst)"]
    if not rst_falls.size:
        raise measure.MeasureError("RST is never released")
    records = []
    for when in rst_falls:
        stop = first_after(rst_rises, when)
        stop = time[-1] if stop is None else stop
        clk = clk_falls[clk_falls <= when]
        ph1 = first_after(edge["v(ph1)"][1], when)
        rsti = first_after(edge["v(rsti)"][0], when, stop)
        if not clk.size or ph1 is None:
            raise measure.MeasureError(f"no CLK fall before, or no ph1 rise after, the RST release at {when:.6g} s")
        if rsti is None:
            raise measure.MeasureError(f"rsti never falls after the RST release at {when:.6g} s")
        ph2 = first_after(edge["v(ph2)"][1], rsti)
        rstc = first_after(edge["v(rstc)"][0], when, stop)
        if ph2 is None or rstc is None:
            raise measure.MeasureError(f"no ph2 rise or no rstc fall after rsti fell at {rsti:.6g} s")
        records.append({"rst_after_clk_ns": 1e9 * (when - clk[-1]), "rsti_after_ph1_ns": 1e9 * (rsti - ph1),
                         "rstc_after_ph2_ns": 1e9 * (rstc - ph2)})
    return records


def figures(records):
    """Each release's figures, the releases where rsti or rstc moved early, and the worst delays."""
    values = {}
    for index, record in enumerate(records, start=1):
        values.update({f"release{index}_{name}": value for name, value in record.items()})
    values["release_early"] = sum(record["rsti_after_ph1_ns"] < 0 for record in records)
    values["release_delay_ns"] = max(record["rsti_after_ph1_ns"] for record in records)
    values["release_rstc_early"] = sum(record["rstc_after_ph2_ns"] < 0 for record in records)
    values["release_rstc_delay_ns"] = max(record["rstc_after_ph2_ns"] for record in records)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.release", description="rsti and rstc against the phases at each RST release")
    parser.add_argument("file")
    parser.add_argument("--releases", type=int, required=True, help="RST releases that the run must hold")
    args = parser.parse_args(argv)
    try:
        records = releases(measure.read_waves(args.file))
        if len(records) != args.releases:
            raise measure.MeasureError(f"{len(records)} RST releases in the run, not {args.releases}")
    except measure.MeasureError as error:
        print(f"release failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(records).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
