"""Model bench: block benches at the corner, then 65536-point spectra of the real-number loop model."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import decimator, loops, measure, noise, spectrum, spicerun
from .spicerun import ROOT

DECKS = ROOT / "benches" / "model"
TESTBENCH = DECKS / "model_tb.sv"
SOURCES = ROOT / "rtl" / "model"
INT1 = ROOT / "spice" / "int1.spice"
INT2 = ROOT / "spice" / "int2.spice"

REFERENCE = 0.5
SAMPLE_RATE = noise.SAMPLE_RATE
OSR = noise.OSR
PERIOD = 1 / SAMPLE_RATE
SEED = 2016
COPIES = 4

# Cycles from reset to a record: long enough for the decimation filter's slowest mode to settle on the
# decisions before the record (2,944 at OSR 512)
WARMUP = 4096
WORD_LEVEL = "snr_m5_db"

# spectrum levels (dBFS) and the sweep that the dynamic range is fitted to
LEVELS = {"snr_m5_db": -5.0, "snr_m2p5_db": -2.5}
SWEEP_DBFS = (-70.0, -60.0, -50.0, -40.0, -30.0, -20.0)

# DC stimulus of the swing rows
SWING_LEVEL = 0.75
SWING_CYCLES = 200


class ModelError(Exception):
    pass


# block benches

def deck(name, netlist_text, replace=()):
    body = spicerun.deck_body(DECKS / f"{name}.sp", skip=spicerun.subcircuits(netlist_text))
    for old, new in replace:
        body = body.replace(old, new)
    return body


def capacitor_counts(netlist_text):
    """Unit counts of every capacitor of both integrators, each side's mean, from the cell netlists.

    Integrator 1 may be flat (extracted), so its plates are told by their nets alone.
    """
    cells = loops.subcircuits(netlist_text + "\n" + INT2.read_text())
    wanted = {"int1": {"ci1": ("sum", "out"), "group_a": ("top", "bota"), "group_b": ("top", "botb")},
              "int2": {"ci2": ("sum", "out"), "cx2": ("top", "botx"), "cr2": ("top", "botr")}}
    counts = {}
    for cell, plates in wanted.items():
        if cell not in cells:
            raise loops.NetlistError(f"the netlist has no .subckt {cell}")
        pairs = [tuple(sorted(line.split()[1:3])) for line in cells[cell][1]
                 if re.search(r"(?i)\bcap_cmim\b", line) and line.split()[:1] and line.split()[0][0] in "xX"]
        for name, (first, second) in plates.items():
            sides = [sum(1 for pair in pairs if pair == tuple(sorted((first + side, second + side))))
                     for side in "pn"]
            if not all(sides):
                raise loops.NetlistError(f"{cell} has no cap_cmim between {first}p and {second}p, or its n side")
            counts[name] = sum(sides) / 2
    counts["cs1"] = counts["group_a"] + counts["group_b"]
    return counts


def group_a_share(netlist_text, unit_farad):
    """Group A's share of Cs1 as the top plate sees it, the mean of both sides.

    A drawn integrator 1 adds the wiring between each group's bottom-plate route and the top plate (extracted
    capacitors between the two nets), and that wiring samples and delivers charge as the group's capacitors
    do, so it counts in the test charge and in the DAC alike.
    """
    cells = loops.subcircuits(netlist_text)
    if "int1" not in cells:
        raise loops.NetlistError("the netlist has no .subckt int1")
    counts = capacitor_counts(netlist_text)
    shares = []
    for side in "pn":
        wiring = {"a": 0.0, "b": 0.0}
        for line in cells["int1"][1]:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "cC" and "=" not in words[3]:
                pair = {words[1].lower(), words[2].lower()}
                for group in wiring:
                    if pair == {f"top{side}", f"bot{group}{side}"}:
                        try:
                            wiring[group] += float(re.sub(r"(?i)f$", "e-15", words[3]))
                        except ValueError:
                            raise loops.NetlistError(f"{words[0]} in int1 has no capacitance value: {words[3]}") from None
        group_a = counts["group_a"] * unit_farad + wiring["a"]
        group_b = counts["group_b"] * unit_farad + wiring["b"]
        shares.append(group_a / (group_a + group_b))
    return sum(shares) / 2


def ota_gain(name, netlist_text, control, header, netlist, folder):
    log = spicerun.run(name, deck(name, netlist_text, control), folder, header, netlist)
    return noise.measure_value(log, "gain_db", name), noise.measure_value(log, "clip_v", name), noise.measure_value(log, "offset_v", name)


def comparator_threshold(waves):
    """Input difference at which the decisions turn, on the rising and on the falling ramp (volts).

    Each decision is read just before the next rising clock edge and belongs to the input at its own edge.
    """
    time, clock = waves["time"], waves["v(clk)"]
    high = measure.logic_high(clock)
    edges = measure.crossings(time, clock, high / 2, falling=False)
    released = measure.crossings(time, waves["v(rst)"], high / 2, falling=True)
    if not released.size:
        raise measure.MeasureError("the comparator is never released from reset")
    edges = edges[edges > released[0]]
    if edges.size < 8:
        raise measure.MeasureError(f"only {edges.size} comparator decisions after reset")
    inputs = measure.sample(time, waves["v(diff)"], edges[:-1])
    ones = measure.sample(time, waves["v(q)"], edges[1:] - 2e-9) > high / 2
    turn = int(np.argmax(inputs))
    thresholds = []
    for part in (slice(0, turn + 1), slice(turn, None)):
        level, decided = inputs[part], ones[part]
        zeros = int(np.sum(~decided))
        if zeros in (0, decided.size):
            raise measure.MeasureError(f"the comparator gives {'all ones' if zeros == 0 else 'all zeros'} over "
                                       f"{level.min() * 1e3:.3g} to {level.max() * 1e3:.3g} mV")
        ordered = np.sort(level)
        thresholds.append(float((ordered[zeros - 1] + ordered[zeros]) / 2))
    return thresholds


def settling_errors(waves, before=2e-9):
    """One-step settling error of each integrator: the step still missing at the normal end of phase 2,
    over the whole step, for the largest step after reset.

    The deck stretches phase 2, so a step is read where phase 2 normally ends (half a period after CLK
    falls, plus the delay from a rising CLK to the fall of ph2) and again where the stretched phase ends.
    """
    time = waves["time"]
    high = measure.logic_high(waves["v(clk)"])
    rises = measure.crossings(time, waves["v(clk)"], high / 2, falling=False)
    falls = measure.crossings(time, waves["v(clk)"], high / 2, falling=True)
    ph1_falls = measure.crossings(time, waves["v(ph1)"], high / 2, falling=True)
    ph2_falls = measure.crossings(time, waves["v(ph2)"], high / 2, falling=True)
    released = measure.crossings(time, waves["v(rst)"], high / 2, falling=True)
    if not released.size:
        raise measure.MeasureError("reset is never released in the settling run")
    first = rises[rises > released[0]]
    if not first.size:
        raise measure.MeasureError("the clock never rises after reset in the settling run")
    errors = {}
    for stage in ("1", "2"):
        difference = waves[f"v(x{stage}p)"] - waves[f"v(x{stage}n)"]
        steps = []
        for fall in falls[falls > first[0]]:
            rise = rises[rises > fall]
            start = ph1_falls[ph1_falls > fall - 0.5 * PERIOD]
            end = ph2_falls[ph2_falls > fall]
            if not rise.size or not start.size or not end.size:
                continue
            delay = end[0] - rise[0]
            held, normal, settled = measure.sample(time, difference, [start[0] - before, fall + PERIOD / 2 + delay - before,
                                                                       end[0] - before])
            steps.append((settled - held, settled - normal))
        if not steps:
            raise measure.MeasureError("no whole phase 2 after reset in the settling run")
        step, missing = max(steps, key=lambda pair: abs(pair[0]))
        if abs(step) < 1e-3:
            raise measure.MeasureError(f"integrator {stage} moved by only {step * 1e3:.3g} mV in the settling run")
        errors[stage] = missing / step
    return errors["1"], errors["2"]


def block_figures(header, netlist, folder, kelvin):
    """Every figure that the model takes, from the block benches at this corner."""
    text = netlist.read_text()
    includes = []
    if not noise.has_int1(text):
        # integrator 1 is no listed cell, so its schematic comes from the project
        text += "\n" + INT1.read_text()
        includes = [INT1]
    control = [("xint1.xota.cmc", "xint1." + noise.inner_node(text, "int1", "xota", "cmc"))]
    # integrator 2 is flat too once drawn; its decks include the schematic otherwise
    if "int2" in loops.subcircuits(text):
        control.append(("xint2.xota.cmc", "xint2." + noise.inner_node(text, "int2", "xota", "cmc")))
    figures = {}

    gain1, clip1, offset1 = ota_gain("ota1_gain", text, control, header, netlist, folder)
    gain2, clip2, offset2 = ota_gain("ota2_gain", text, control, header, netlist, folder)
    figures.update(a1_db=gain1, range1_v=clip1, ota1_offset_v=offset1, a2_db=gain2, range2_v=clip2, ota2_offset_v=offset2)

    log = spicerun.run("capacitance", deck("capacitance", text, control), folder, header, netlist)
    unit1, unit2 = noise.measure_value(log, "unit1_farad", "capacitance"), noise.measure_value(log, "unit2_farad", "capacitance")
    summing1, summing2 = noise.measure_value(log, "sum1_farad", "capacitance"), noise.measure_value(log, "sum2_farad", "capacitance")
    counts = capacitor_counts(text)
    figures.update({f"{name}_units": value for name, value in counts.items()})
    figures["test_share"] = group_a_share(text, unit1)
    figures.update(unit1_ff=unit1 * 1e15, unit2_ff=unit2 * 1e15, summing1_pf=summing1 * 1e12, summing2_pf=summing2 * 1e12)

    spicerun.run("comparator_offset", deck("comparator_offset", text), folder, header, netlist)
    rising, falling = comparator_threshold(measure.read_waves(folder / "offset.txt"))
    figures.update(comparator_threshold_up_uv=rising * 1e6, comparator_threshold_down_uv=falling * 1e6)

    spicerun.run("settling", deck("settling", text, control), folder, header, netlist, minutes=20)
    settle1, settle2 = settling_errors(measure.read_waves(folder / "settling.txt"))
    figures.update(settle1=settle1, settle2=settle2)

    values, _ = noise.simulate(noise.deck(text, includes), folder, header, netlist, kelvin, text)
    figures.update(ota1_inband_uvrms=values["ota_inband_uvrms"], ota1_folded_uvrms=values["ota_folded_uvrms"],
                   ota1_white_nv=values["white_nv"], ota1_noise_bandwidth_mhz=values["noise_bandwidth_mhz"])
    figures["temp_c"] = kelvin - 273.15
    return figures


def parameters(figures, comparator_vrms=None):
    """The model's parameters, by their SystemVerilog names, from the block figures."""
    if comparator_vrms is None:
        comparator_vrms = float(loops.capacitors()["figures"]["comparator_noise"]["input_vrms"])
    unit1, unit2 = figures["unit1_ff"] * 1e-15, figures["unit2_ff"] * 1e-15
    cs1, ci1 = figures["cs1_units"] * unit1, figures["ci1_units"] * unit1
    cx2, cr2, ci2 = figures["cx2_units"] * unit2, figures["cr2_units"] * unit2, figures["ci2_units"] * unit2
    values = {
        "VREF": REFERENCE, "FS": SAMPLE_RATE, "TEMP_C": figures["temp_c"],
        "CS1": cs1, "CI1": ci1, "CP1": figures["summing1_pf"] * 1e-12 - cs1 - ci1,
        "TEST_SHARE": figures["test_share"],
        "GAIN1": 10 ** (figures["a1_db"] / 20), "SETTLE1": figures["settle1"], "RANGE1": figures["range1_v"],
        # the OTA needs offset_v across its inputs for zero output, which the integrator sees as -offset_v
        "OFFSET1": -figures["ota1_offset_v"],
        "CX2": cx2, "CR2": cr2, "CI2": ci2, "CP2": figures["summing2_pf"] * 1e-12 - cx2 - cr2 - ci2,
        "GAIN2": 10 ** (figures["a2_db"] / 20), "SETTLE2": figures["settle2"], "RANGE2": figures["range2_v"],
        "OFFSET2": -figures["ota2_offset_v"],
        "OFFSET_COMP": -1e-6 * (figures["comparator_threshold_up_uv"] + figures["comparator_threshold_down_uv"]) / 2,
        "COMP_NOISE": comparator_vrms,
        "OTA1_INBAND_DENSITY": 1e-6 * figures["ota1_inband_uvrms"] / math.sqrt(SAMPLE_RATE / (2 * OSR)),
        "OTA1_WHITE_DENSITY": 1e-9 * figures["ota1_white_nv"],
        "OTA1_NOISE_BANDWIDTH": 1e6 * figures["ota1_noise_bandwidth_mhz"],
    }
    for name in ("CP1", "CP2"):
        if values[name] < 0:
            raise ModelError(f"{name} comes out negative ({values[name] * 1e15:.4g} fF): the summing-node "
                             "capacitance is smaller than the capacitors on it")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"parameters that are not finite: {', '.join(bad)}")
    return values


def parameter_figures(values):
    """The model's parameters as printed figures, in the units the datasheet uses."""
    return {
        "cs1_pf": values["CS1"] * 1e12, "ci1_pf": values["CI1"] * 1e12, "cp1_pf": values["CP1"] * 1e12,
        "test_share": values["TEST_SHARE"],
        "a1_db": 20 * math.log10(values["GAIN1"]), "settle1": values["SETTLE1"], "range1_vref": values["RANGE1"] / REFERENCE,
        "offset1_uv": values["OFFSET1"] * 1e6,
        "cx2_pf": values["CX2"] * 1e12, "cr2_pf": values["CR2"] * 1e12, "ci2_pf": values["CI2"] * 1e12,
        "cp2_pf": values["CP2"] * 1e12,
        "a2_db": 20 * math.log10(values["GAIN2"]), "settle2": values["SETTLE2"], "range2_vref": values["RANGE2"] / REFERENCE,
        "offset2_uv": values["OFFSET2"] * 1e6,
        "comparator_offset_uv": values["OFFSET_COMP"] * 1e6, "comparator_noise_uvrms": values["COMP_NOISE"] * 1e6,
        "ota1_inband_nv": values["OTA1_INBAND_DENSITY"] * 1e9, "ota1_white_nv": values["OTA1_WHITE_DENSITY"] * 1e9,
        "ota1_noise_bandwidth_mhz": values["OTA1_NOISE_BANDWIDTH"] / 1e6, "temp_c": values["TEMP_C"],
    }


# model runs

def parameter_text(values, noise_scale=1.0, seed=SEED):
    """model_parameters.svh: the parameter list that the testbench hands to eucans_model, and its seed."""
    items = [f".{name}({value:.12g})" for name, value in values.items()] + [f".NOISE({noise_scale:.12g})"]
    return ("// written by python3 -m eucans.model\n`define MODEL_PARAMETERS " + ", ".join(items)
            + f"\n`define MODEL_SEED {int(seed)}\n")


class Simulator:
    """The model and its testbench compiled once into a folder, then run with plusargs."""

    def __init__(self, folder, values=None, noise_scale=1.0, simulator="verilator", seed=SEED, testbench=TESTBENCH,
                 top="model_tb", sources=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.kind = simulator
        include = self.folder / "model_parameters.svh"
        include.write_text(parameter_text({} if values is None else values, noise_scale, seed))
        models = sorted(SOURCES.glob("*.sv"))
        if not models:
            raise ModelError(f"no model sources in {SOURCES}")
        files = [str(testbench)] + [str(path) for path in list(sources) + models]
        if simulator == "verilator":
            build = self.folder / "verilator"
            shutil.rmtree(build, ignore_errors=True)
            command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
                       "-Wno-style", f"-I{self.folder}", "--top-module", top, "-Mdir", str(build),
                       "-o", top] + files
            self.command = [str(build / top)]
        elif simulator == "icarus":
            image = self.folder / f"{top}.vvp"
            command = ["iverilog", "-g2012", f"-I{self.folder}", "-s", top, "-o", str(image)] + files
            self.command = ["vvp", "-n", str(image)]
        else:
            raise ModelError(f"unknown simulator {simulator}")
        self._call(command, "compile")

    def _call(self, command, what):
        try:
            done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                  timeout=1800)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{self.kind} did not finish the {what} step in 30 minutes") from None
        (self.folder / f"{what}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            tail = (done.stdout + done.stderr).strip().split("\n")[-5:]
            raise ModelError(f"{self.kind} failed to {what} the model (exit {done.returncode}): " + " / ".join(tail))
        return done.stdout

    def run(self, name, **plusargs):
        """Runs the testbench; returns the path of what it wrote and the ones it counted."""
        out, text = self.record(name, **plusargs)
        match = re.search(r"^ones = (\d+)$", text, re.M)
        if not match:
            raise ModelError(f"the {name} run of the model wrote no result")
        return out, int(match[1])

    def record(self, name, **plusargs):
        """Runs the testbench; returns the path of what it wrote and what it printed."""
        out = self.folder / f"{name}.txt"
        for old in records(out) + records(out.with_name("lead_" + out.name)):
            old.unlink(missing_ok=True)
        arguments = [f"+{key}={value}" for key, value in plusargs.items()] + [f"+out={out.name}"]
        text = self._call(self.command + arguments, name)
        if not out.exists():
            raise ModelError(f"the {name} run of the model wrote no result")
        return out, text


def records(path):
    """The record files of one run: the first copy's and then each other copy's."""
    path = Path(path)
    found = [path] + sorted(path.parent.glob(path.name + ".*"), key=lambda other: int(other.suffix[1:]))
    return found


def read_decisions(path, count):
    """The decisions of a record file as +1 and -1."""
    text = "".join(Path(path).read_text().split())
    if len(text) != count or set(text) - {"0", "1"}:
        raise ModelError(f"{path} holds {len(text)} decisions or other characters, not {count} ones and zeros")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(float) * 2 - 97


def tone_records(simulator, level_dbfs, lead=0):
    """Decisions of every copy on one coherent tone at level_dbfs, and the lead decisions before each record."""
    name = "tone_" + f"{level_dbfs:+g}".replace(".", "p").replace("+", "p").replace("-", "m")
    path, _ = simulator.run(name, level_mb=int(round(level_dbfs * 100)), cycles=spectrum.POINTS, warmup=WARMUP,
                            lead=lead)
    decisions = [read_decisions(record, spectrum.POINTS) for record in records(path)]
    if len(decisions) != COPIES:
        raise ModelError(f"the {name} run wrote {len(decisions)} records, not {COPIES}")
    leads = []
    if lead:
        leads = [read_decisions(record, lead) for record in records(path.with_name("lead_" + path.name))]
        if len(leads) != COPIES:
            raise ModelError(f"the {name} run wrote {len(leads)} lead records, not {COPIES}")
    return decisions, leads


def tone(simulator, level_dbfs, lead=0):
    """Spectrum of one coherent tone at level_dbfs, its noise averaged over the model's copies, the decisions
    of every copy and their leads."""
    decisions, leads = tone_records(simulator, level_dbfs, lead)
    results = [spectrum.analyse(record, full_scale=1.0, full_scale_volts=REFERENCE) for record in decisions]
    return spectrum.average(results, full_scale=1.0, full_scale_volts=REFERENCE), decisions, leads


def record_words(decisions, lead, mode):
    """The filter's words written during one record and their sums before rounding, both at full scale 1, and
    the decisions of the same span of time as the words, as +1 and -1.

    The filter starts on the lead decisions. The words are those written at the record's edges, and each
    stands for the input one group delay earlier, so the decisions that match them start that much before
    the record.
    """
    per_word = decimator.FIR_DECIMATION * decimator.ratio(mode)
    first = lead.size // per_word - 1
    start = decimator.word_centre(first, mode)
    if lead.size % per_word or first < decimator.SETTLING_WORDS or start < 0:
        raise ModelError(f"a lead of {lead.size} decisions does not settle the filter at OSR {decimator.MODES[mode]}")
    stream = np.concatenate([lead, decisions])
    sums = decimator.accumulate((stream > 0).astype(np.int64), mode)
    count = decisions.size // per_word
    if sums.size < first + count:
        raise ModelError(f"the filter wrote {sums.size} words, {first + count} are needed")
    sums = sums[first:first + count]
    words = decimator.rounded(sums)
    exact_scale = 2.0 ** (decimator.SAMPLE_BITS + decimator.COEFFICIENT_BITS)
    matched = stream[start:start + decisions.size]
    return words / 2.0**decimator.WORD_BITS, sums / exact_scale, matched


def word_figures(decisions, leads):
    """SNR of the words of each mode against the decisions' over the same span and band, the cost of the
    words' rounding, and the first copy's words of each mode."""
    figures, first_words = {}, {}
    for mode, osr in decimator.MODES.items():
        band = spectrum.POINTS // (2 * osr)
        bits, rounded, exact = [], [], []
        for record, lead in zip(decisions, leads):
            words, sums, matched = record_words(record, lead, mode)
            first_words.setdefault(mode, words)
            bits.append(spectrum.analyse(matched, band_bins=band, full_scale_volts=REFERENCE))
            rounded.append(spectrum.analyse(words, points=words.size, band_bins=band, full_scale_volts=REFERENCE))
            exact.append(spectrum.analyse(sums, points=sums.size, band_bins=band, full_scale_volts=REFERENCE))
        bits, rounded, exact = (spectrum.average(items, full_scale_volts=REFERENCE) for items in (bits, rounded, exact))
        figures[f"snr_bits_osr{osr}_db"] = bits.snr_db
        figures[f"snr_words_osr{osr}_db"] = rounded.snr_db
        figures[f"word_loss_osr{osr}_db"] = bits.snr_db - rounded.snr_db
        figures[f"word_rounding_osr{osr}_db"] = exact.snr_db - rounded.snr_db
    worst = decimator.worst(figures, {"word_loss": max, "word_rounding": max})
    figures["word_snr_loss_db"] = worst["word_loss_db"]
    figures["word_rounding_db"] = worst["word_rounding_db"]
    return figures, first_words


def spectra(simulator):
    """SNR at the row levels, the SNR sweep and the dynamic range fitted to it."""
    figures = {}
    records = {}
    for name, level in LEVELS.items():
        result, decisions, leads = tone(simulator, level, WARMUP if name == WORD_LEVEL else 0)
        records[name] = decisions[0]
        figures[name] = result.snr_db
        figures[name.replace("snr", "sndr")] = result.sndr_db
        if name == WORD_LEVEL:
            figures["noise_m5_uvrms"] = result.noise_vrms * 1e6
            words, records["words"] = word_figures(decisions, leads)
            figures.update(words)
    levels, snrs = [], []
    for level in SWEEP_DBFS:
        result, _, _ = tone(simulator, level)
        levels.append(result.signal_dbfs)
        snrs.append(result.snr_db)
        figures[f"snr_sweep_m{abs(level):g}_db"] = result.snr_db
    figures["dr_db"] = spectrum.dynamic_range(levels, snrs)
    return figures, records


def settled_peak(simulator, level=SWING_LEVEL, cycles=SWING_CYCLES):
    """Largest |x1| and |x2| (Vref) over the states after reset at a DC input, and the ones counted."""
    path, ones = simulator.run("swing", dc_uv=int(round(level * REFERENCE * 1e6)), cycles=cycles)
    try:
        states = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if states.shape != (cycles + 1, 2) or not np.all(np.isfinite(states)):
        raise ModelError(f"{path} holds {states.shape[0]} states, {cycles + 1} are needed")
    peaks = np.max(np.abs(states), axis=0) / REFERENCE
    return float(peaks[0]), float(peaks[1]), ones


def plot(decisions, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(decisions)
    frequency = np.arange(power.size) * SAMPLE_RATE / spectrum.POINTS
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / 0.5), linewidth=0.5)
    axes.axvline(SAMPLE_RATE / (2 * OSR), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_ylim(-180, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_words(words, path, title):
    """Spectra of the words of every mode at -5 dBFS, each against its band edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    for mode, record in words.items():
        osr = decimator.MODES[mode]
        power = spectrum.power_spectrum(record, points=record.size)
        rate = SAMPLE_RATE / (decimator.FIR_DECIMATION * decimator.ratio(mode))
        frequency = np.arange(power.size) * rate / record.size
        line, = axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / 0.5), linewidth=0.6,
                              label=f"OSR {osr}, {rate / 1e3:g} kS/s")
        axes.axvline(SAMPLE_RATE / (2 * osr), color=line.get_color(), linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_ylim(-180, 5)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def bench(simulator_kind):
    """The command bench: block benches at the corner, then the spectra."""
    header, netlist, folder = spicerun.signoff_paths()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    figures = block_figures(header, netlist, folder, kelvin)
    values = parameters(figures)
    simulator = Simulator(folder / "model", values, simulator=simulator_kind)
    results, records = spectra(simulator)
    return figures, values, results, records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.model")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    parser.add_argument("--defaults", action="store_true",
                        help="run the model on its own typical defaults, without block benches")
    parser.add_argument("--out", default="build/sim", help="work folder with --defaults")
    parser.add_argument("--png", help="spectrum plot at -5 dBFS")
    parser.add_argument("--words-png", help="spectrum plot of the decimation filter's words at -5 dBFS")
    args = parser.parse_args(argv)
    try:
        if args.defaults:
            print("model parameters: the typical defaults in rtl/model/eucans_model.sv, no block benches run")
            simulator = Simulator(Path(args.out).resolve(), simulator=args.simulator)
            results, records = spectra(simulator)
            title = "EUCANS model at -5 dBFS, typical defaults"
        else:
            figures, values, results, records = bench(args.simulator)
            printed_parameters = parameter_figures(values)
            print_figures({name: value for name, value in figures.items() if name not in printed_parameters})
            print_figures(printed_parameters)
            title = f"EUCANS model at -5 dBFS, {os.environ.get('SIGNOFF_CORNER', 'corner')} block benches"
    except (spicerun.SimulationError, measure.MeasureError, loops.NetlistError, spectrum.SpectrumError,
            decimator.DecimatorError, ModelError, KeyError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    if args.png and records:
        plot(records["snr_m5_db"], args.png, title)
        print(f"spectrum: {args.png}")
    if args.words_png and records:
        plot_words(records["words"], args.words_png, title.replace("model", "model through the decimation filter"))
        print(f"word spectrum: {args.words_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
