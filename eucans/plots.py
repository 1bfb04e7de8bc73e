"""Datasheet curves drawn from the records of runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spectrum

REFERENCE = 0.5
SAMPLE_RATE = 1.024e6
OSR = 128
SWING_LIMIT = 0.6
PHASES = ("v(xdut.ph1)", "v(xdut.ph2)")
OUTPUTS = {"x1": ("v(xdut.x1p)", "v(xdut.x1n)"), "x2": ("v(xdut.x2p)", "v(xdut.x2n)")}
SWEEP_LINE = re.compile(r"^snr_sweep_m(\d+(?:\.\d+)?)_db\s*=\s*(\S+)\s*$")
LEVEL_LINES = {"snr_m5_db": -5.0, "snr_m2p5_db": -2.5}


class PlotError(Exception):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(figure, path, caption):
    if not caption or not caption.strip():
        raise PlotError("every plot needs a caption that names its run")
    figure.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    _pyplot().close(figure)


# inputs

def read_decisions(path):
    """Decisions of a model record (characters 0 and 1, whitespace ignored) as -1 and +1."""
    try:
        text = "".join(Path(path).read_text().split())
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    if not text or set(text) - {"0", "1"}:
        raise PlotError(f"{path} holds no decisions or characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(float) * 2 - 97


def read_sweep(path):
    """Input levels (dBFS), SNR (dB) and the dynamic range (None if not printed) from the model bench's figures."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    points = {}
    dr = None
    for line in lines:
        words = line.strip()
        match = SWEEP_LINE.match(words)
        name = words.split("=")[0].strip() if "=" in words else None
        if match:
            level, text = -float(match[1]), match[2]
        elif name in LEVEL_LINES or name == "dr_db":
            level, text = LEVEL_LINES.get(name), words.split("=", 1)[1].strip()
        else:
            continue
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {words!r} holds no number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}: {words!r} is not finite")
        if level is None:
            dr = value
            continue
        if level in points:
            raise PlotError(f"{path}: the level {level:g} dBFS is printed twice")
        points[level] = value
    if len(points) < 2:
        raise PlotError(f"{path} holds {len(points)} SNR figures, at least 2 are needed")
    levels = np.array(sorted(points))
    return levels, np.array([points[level] for level in levels]), dr


def settled_samples(waves, positive, negative, phases=PHASES, reset="v(rst)", before=2e-9):
    """Times and values of positive - negative a little before each falling phase edge after reset.

    These are the instants at which the swing bench takes its settled peak.
    """
    for name in (positive, negative, reset, *phases):
        if name not in waves:
            raise PlotError(f"the waveform file has no column {name}")
    time = waves["time"]
    released = measure.crossings(time, waves[reset], measure.logic_high(waves[reset]) / 2, falling=True)
    if not released.size:
        raise PlotError("reset is never released")
    edges = np.concatenate([measure.crossings(time, waves[phase], measure.logic_high(waves[phase]) / 2, falling=True)
                            for phase in phases])
    when = np.sort(edges[edges > released[0] + before]) - before
    if when.size < 2:
        raise PlotError("fewer than two phase edges after reset")
    difference = waves[positive] - waves[negative]
    return when, measure.sample(time, difference, when)


# plots

def spectrum_plot(decisions, path, caption, tone_bin=spectrum.TONE_BIN):
    """Output spectrum of one coherent record in dBFS per bin, with its SNR."""
    result = spectrum.analyse(decisions, full_scale=1.0, full_scale_volts=REFERENCE, tone_bin=tone_bin)
    power = spectrum.power_spectrum(decisions)
    frequency = np.arange(power.size) * SAMPLE_RATE / spectrum.POINTS

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / 0.5), linewidth=0.5)
    axes.axvline(SAMPLE_RATE / (2 * OSR), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_ylim(-180, 5)
    axes.set_title(f"tone at {result.signal_dbfs:.2f} dBFS, SNR {result.snr_db:.2f} dB in 4 kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    _save(figure, path, caption)
    return result


def sweep_plot(levels_dbfs, snr_db, path, caption, dr=None, row_db=78.0):
    """SNR against input level with the unit-slope line of the dynamic range.

    Without a printed dynamic range the line is fitted to the levels at or below -20 dBFS, where the
    noise does not depend on the level.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    snr = np.asarray(snr_db, dtype=float)
    if levels.shape != snr.shape or levels.ndim != 1:
        raise PlotError("the sweep needs one SNR for each level")
    if dr is None:
        noise_limited = levels <= -20
        if np.count_nonzero(noise_limited) < 2:
            raise PlotError("the sweep needs at least two levels at or below -20 dBFS for the fit")
        dr = spectrum.dynamic_range(levels[noise_limited], snr[noise_limited])

    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(levels, snr, "o-", markersize=4, linewidth=0.8, label="model")
    line = np.array([-dr, 0.0])
    axes.plot(line, line + dr, "--", color="grey", linewidth=0.8, label=f"unit slope, DR {dr:.1f} dB")
    axes.axhline(row_db, color="red", linewidth=0.6, linestyle=":", label=f"{row_db:g} dB at -5 dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNR in 4 kHz (dB)")
    axes.set_xlim(min(-dr, levels.min()) - 5, 0)
    axes.set_ylim(0, max(snr.max(), row_db) + 10)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, linewidth=0.3)
    _save(figure, path, caption)
    return dr


def swing_plot(waves, path, caption):
    """Differential outputs of both integrators (Vref) against time, with the settled samples marked."""
    time = waves.get("time")
    if time is None:
        raise PlotError("the waveform file has no time column")
    peaks = {}

    plt = _pyplot()
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for axis, (name, (positive, negative)) in zip(axes, OUTPUTS.items()):
        when, settled = settled_samples(waves, positive, negative)
        peaks[name] = float(np.max(np.abs(settled))) / REFERENCE
        axis.plot(time * 1e6, (waves[positive] - waves[negative]) / REFERENCE, linewidth=0.4, color="C0",
                  label=f"{name} waveform")
        axis.plot(when * 1e6, settled / REFERENCE, ".", markersize=2, color="C1",
                  label=f"{name} settled, peak {peaks[name]:.3f} Vref")
        for sign in (1, -1):
            axis.axhline(sign * SWING_LIMIT, color="red", linewidth=0.6, linestyle=":")
        axis.set_ylabel(f"{name} (Vref)")
        axis.legend(loc="lower right", fontsize=7)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    _save(figure, path, caption)
    return peaks


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.plots", description="Datasheet curves from runs")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind, source in (("swing", "wave.txt of the swing bench"), ("spectrum", "decision record of the model"),
                         ("sweep", "printed figures of the model bench")):
        command = kinds.add_parser(kind)
        command.add_argument("source", help=source)
        command.add_argument("png")
        command.add_argument("--caption", required=True, help="the run that made the source")
    args = parser.parse_args(argv)

    try:
        if args.kind == "swing":
            peaks = swing_plot(measure.read_waves(args.source), args.png, args.caption)
            print(", ".join(f"{name} settled peak {value:.4f} Vref" for name, value in peaks.items()))
        elif args.kind == "spectrum":
            result = spectrum_plot(read_decisions(args.source), args.png, args.caption)
            print(f"SNR {result.snr_db:.2f} dB at {result.signal_dbfs:.2f} dBFS")
        else:
            levels, snr, printed = read_sweep(args.source)
            dr = sweep_plot(levels, snr, args.png, args.caption, dr=printed)
            print(f"dynamic range {dr:.2f} dB")
    except (PlotError, measure.MeasureError, spectrum.SpectrumError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
