"""Counts and samples taken from ngspice waveforms written by wrdata."""

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_waves(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numbers: {error}") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: the first line must name the columns, starting with {scale}")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(header)} names, or no data")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def crossings(time, wave, level, falling):
    """Times where the wave crosses level, on falling or rising edges, by linear interpolation."""
    above = wave > level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def sample(time, wave, when):
    when = np.atleast_1d(when)
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasureError("a sample time lies outside the simulated run")
    return np.interp(when, time, wave)


def logic_high(wave):
    return float(wave.max())


def falling_edges(waves, clock, *columns):
    """Time, the clock's high level and its falling edges, once the clock and the other columns are found."""
    for name in (clock, *columns):
        if name not in waves:
            raise MeasureError(f"the waveform file has no column {name}")
    time = waves["time"]
    high = logic_high(waves[clock])
    if high <= 0:
        raise MeasureError("the clock never rises")
    return time, high, crossings(time, waves[clock], high / 2, falling=True)


def count_windows(waves, cycles, clock="v(clk)", reset="v(rst)", data="v(dout)"):
    """Ones of data at the first cycles falling clock edges of each stretch with reset low."""
    return [int(np.sum(bits)) for bits in window_decisions(waves, cycles, clock, reset, data)]


def window_decisions(waves, cycles, clock="v(clk)", reset="v(rst)", data="v(dout)"):
    """Data as 0 and 1 at the first cycles falling clock edges of each stretch with reset low.

    A stretch starts at the first falling edge after reset falls and ends before reset rises again (or at the
    end of the run). A data sample within 20 % of the supply around mid-rail is undecided and fails.
    """
    time, high, edges = falling_edges(waves, clock, reset, data)
    released = crossings(time, waves[reset], high / 2, falling=True)
    asserted = crossings(time, waves[reset], high / 2, falling=False)
    counts = []
    for start in released:
        later = asserted[asserted > start]
        stop = later[0] if later.size else time[-1]
        inside = edges[(edges > start) & (edges < stop)][:cycles]
        if inside.size < cycles:
            raise MeasureError(f"{inside.size} clock edges between reset release at {start:.6g} s and {stop:.6g} s, not {cycles}")
        counts.append(logic_levels(time, waves[data], inside, high))
    return counts


def logic_levels(time, wave, when, high):
    """The wave as 0 and 1 at the times when. A sample within 20 % of high around mid-rail is undecided and fails."""
    levels = sample(time, wave, when)
    undecided = np.abs(levels - high / 2) < 0.2 * high
    if undecided.any():
        raise MeasureError(f"data is undecided ({levels[undecided][0]:.3f} V) at {np.atleast_1d(when)[undecided][0]:.6g} s")
    return (levels > high / 2).astype(int)


def decisions_after_release(waves, first, clock="v(clk)", release="v(rstn)", data="v(dout)"):
    """Data as 0 and 1 at every falling clock edge from edge number first after release rises (the next edge
    is 1) to the end of the run, and how many of those edges a rising clock edge follows within the run.

    Release must rise once and stay high.
    """
    time, high, edges = falling_edges(waves, clock, release, data)
    risen = crossings(time, waves[release], high / 2, falling=False)
    fallen = crossings(time, waves[release], high / 2, falling=True)
    if risen.size != 1 or np.any(fallen > risen[0]):
        raise MeasureError(f"{release} rises {risen.size} times or falls again, not once")
    edges = edges[edges > risen[0]][first - 1:]
    if not edges.size:
        raise MeasureError(f"fewer than {first} falling clock edges after {release} rises")
    rising = crossings(time, waves[clock], high / 2, falling=False)
    followed = int(np.sum(edges < rising.max())) if rising.size else 0
    return logic_levels(time, waves[data], edges, high), followed


def release_states(waves, reset="v(xdut.rsti)", vcmi="v(xdut.vcmi)", vcm="v(vcm)",
                   outputs=(("v(xdut.x1p)", "v(xdut.x1n)"), ("v(xdut.x2p)", "v(xdut.x2n)")), before=2e-9):
    """VCMI, VCM and each integrator's output common mode less VCM, a little before each falling edge of reset.

    Returns one (vcmi, vcm, [common-mode error of each integrator]) per release, in volts.
    """
    names = [reset, vcmi, vcm] + [name for pair in outputs for name in pair]
    for name in names:
        if name not in waves:
            raise MeasureError(f"the waveform file has no column {name}")
    time = waves["time"]
    high = logic_high(waves[reset])
    if high <= 0:
        raise MeasureError("reset is never asserted")
    released = crossings(time, waves[reset], high / 2, falling=True)
    if not released.size:
        raise MeasureError("reset is never released")
    states = []
    for when in released - before:
        level = {name: float(sample(time, waves[name], when)[0]) for name in names}
        errors = [(level[p] + level[n]) / 2 - level[vcm] for p, n in outputs]
        states.append((level[vcmi], level[vcm], errors))
    return states


def release_figures(states, vcmi_ratio=0.5):
    """Each release's VCMI and output common-mode errors, and the worst of each over every release.

    VCMI is held against vcmi_ratio times VCM. Common-mode errors are printed in mV.
    """
    figures = {}
    worst_vcmi = worst_cm = 0.0
    for index, (vcmi, vcm, errors) in enumerate(states, start=1):
        figures[f"release{index}_vcmi"] = vcmi
        worst_vcmi = max(worst_vcmi, abs(vcmi - vcmi_ratio * vcm))
        for stage, error in enumerate(errors, start=1):
            figures[f"release{index}_cm{stage}_mv"] = 1e3 * error
            worst_cm = max(worst_cm, abs(error))
    figures["release_vcmi_error_mv"] = 1e3 * worst_vcmi
    figures["release_cm_error_mv"] = 1e3 * worst_cm
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.measure", description="Ones counted over the stretches out of reset")
    parser.add_argument("file")
    parser.add_argument("--names", nargs="+", required=True, help="one figure name for each stretch, in order")
    parser.add_argument("--cycles", type=int, required=True, help="cycles each stretch must hold")
    parser.add_argument("--expect", nargs="+", type=int, help="expected ones of each stretch")
    parser.add_argument("--error-name", default="count_error")
    parser.add_argument("--release", action="store_true", help="also print VCMI and the output common modes at each reset release")
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.file)
        counts = count_windows(waves, args.cycles)
        released = release_figures(release_states(waves)) if args.release else {}
        if len(counts) != len(args.names):
            raise MeasureError(f"{len(counts)} stretches out of reset, for {len(args.names)} names")
        if args.expect and len(args.expect) != len(counts):
            raise MeasureError(f"{len(args.expect)} expected counts for {len(counts)} stretches")
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, ones in zip(args.names, counts):
        print(f"{name} = {ones}")
    if args.expect:
        print(f"{args.error_name} = {max(abs(a - b) for a, b in zip(counts, args.expect))}")
    for name, value in released.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def settled_peak(waves, positive, negative, phases, reset="v(rst)", before=2e-9):
    """Largest |positive - negative| sampled a little before each falling edge of the phases, after reset falls.

    These are the settled states that the next stage and the model see; the feedthrough spike at the start of
    a phase is not one of them. Returns (settled peak, waveform peak over the same stretch), in volts.
    """
    for name in (positive, negative, reset, *phases):
        if name not in waves:
            raise MeasureError(f"the waveform file has no column {name}")
    time = waves["time"]
    high = logic_high(waves[reset])
    released = crossings(time, waves[reset], high / 2, falling=True)
    if not released.size:
        raise MeasureError("reset is never released")
    start = released[0]
    when = np.concatenate([crossings(time, waves[phase], logic_high(waves[phase]) / 2, falling=True) for phase in phases])
    when = np.sort(when[when > start + before]) - before
    if when.size < 2:
        raise MeasureError("fewer than two phase edges after reset")
    difference = waves[positive] - waves[negative]
    settled = float(np.max(np.abs(sample(time, difference, when))))
    return settled, float(np.max(np.abs(difference[time > start])))


def read_complex(path, scale="frequency"):
    """Columns of a wrdata file of complex vectors (each name twice: real, then imaginary part)."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numbers: {error}") from None
    names = header[1:]
    if not header or header[0] != scale or len(names) % 2 or names[::2] != names[1::2]:
        raise MeasureError(f"{path}: the first line must be {scale} and then each name twice")
    if rows.shape[0] < 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(header)} names, no data, or a value that is not finite")
    table = {scale: rows[:, 0]}
    for index, name in enumerate(names[::2]):
        table[name.lower()] = rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]
    return table
