"""Multicriteria dynamic-range scaling of the EUCANS loop in unit cap_cmim cells.

Method after E. Collard-Frechette, "Optimisation of the dynamic range of sigma-delta
analog-to-digital converters" (thesis, 2012), sections 2.2.2.2, 3.3 and 3.6.
"""

import argparse
import functools
import json
import math
import shlex
import sys
import time
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy import integrate, optimize

from eucans import spectrum

BOLTZMANN = 1.380649e-23
VREF = 0.5
OSR = 128
TEMPERATURE_C = 70.0
LEVEL_DBFS = -5.0
SNR_FLOOR_DB = 83.0
SWING_LIMIT = 0.5
SWING_LEVEL = 0.75
SWING_CYCLES = 200
SWING_SPREAD = 0.02
BETA = 0.01
NOISE_SEED = 2012

# comparator, input-referred and differential
COMPARATOR_NOISE_VRMS = 1e-3
COMPARATOR_NOISE_BASIS = "estimate for a StrongARM comparator until it is measured"
COMPARATOR_SEED = 2013
COMPARATOR_DRAWS = 8
COMPARATOR_BATCH = 16
COMPARATOR_GRID = np.concatenate(([0.0], np.geomspace(0.01, 20.0, 34)))

# cap_cmim
CMIM_AREA_FF_PER_UM2 = 1.5
CMIM_PERIMETER_FF_PER_UM = 0.04
SIDE_GRID_UM = 0.01
UNIT1_TARGET_FF = 250.0
UNIT2_TARGET_FF = 50.0

# bounds
K1_RANGE = (0.05, 0.5)
K2_RANGE = (0.05, 1.0)
CI1_RANGE_PF = (1.0, 40.0)
CI2_RANGE_PF = (0.2, 10.0)
GROUP_DIVISOR = 4

# starting point before the conventional scaling
ROUGH_K1 = 1 / 7
ROUGH_K2 = 7 / 18

OPTIMISER_ITERATIONS = 400
COMMAND = "python3 -m eucans.scaling"


class ScalingError(Exception):
    pass


# unit cells

@dataclass(frozen=True)
class UnitCell:
    side_um: float
    capacitance_ff: float


def cmim_capacitance_ff(side_um):
    return CMIM_AREA_FF_PER_UM2 * side_um**2 + CMIM_PERIMETER_FF_PER_UM * 4 * side_um


def unit_cell(target_ff):
    """Square cap_cmim on the side grid whose capacitance is closest to target_ff."""
    a, b = CMIM_AREA_FF_PER_UM2, 4 * CMIM_PERIMETER_FF_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * target_ff)) / (2 * a)
    steps = side / SIDE_GRID_UM
    candidates = [round(s * SIDE_GRID_UM, 6) for s in (math.floor(steps), math.ceil(steps))]
    best = min(candidates, key=lambda s: abs(cmim_capacitance_ff(s) - target_ff))
    return UnitCell(best, round(cmim_capacitance_ff(best), 4))


UNIT1 = unit_cell(UNIT1_TARGET_FF)
UNIT2 = unit_cell(UNIT2_TARGET_FF)


# capacitor sets

@dataclass(frozen=True)
class Capacitors:
    """One half of the differential circuit, in farads."""
    cs1: float
    ci1: float
    cx2: float
    cr2: float
    ci2: float

    @property
    def k1(self):
        return self.cs1 / self.ci1

    @property
    def k2(self):
        return self.cx2 / self.ci2

    @property
    def k3(self):
        return self.cr2 / self.ci2

    @property
    def total_pf(self):
        """Both halves."""
        return 2e12 * (self.cs1 + self.ci1 + self.cx2 + self.cr2 + self.ci2)

    @classmethod
    def from_coefficients(cls, k1, k2, ci1, ci2):
        return cls(k1 * ci1, ci1, k2 * ci2, 2 * k1 * k2 * ci2, ci2)


@dataclass(frozen=True)
class Design:
    """Whole-unit counts of one half."""
    cs1: int
    ci1: int
    cx2: int
    cr2: int
    ci2: int

    @property
    def k1(self):
        return Fraction(self.cs1, self.ci1)

    @property
    def k2(self):
        return Fraction(self.cx2, self.ci2)

    @property
    def k3(self):
        return Fraction(self.cr2, self.ci2)

    @property
    def group_a(self):
        return self.cs1 // GROUP_DIVISOR

    def capacitors(self):
        unit1 = UNIT1.capacitance_ff * 1e-15
        unit2 = UNIT2.capacitance_ff * 1e-15
        return Capacitors(self.cs1 * unit1, self.ci1 * unit1, self.cx2 * unit2,
                          self.cr2 * unit2, self.ci2 * unit2)

    def rules_broken(self):
        rules = []
        if min(self.cs1, self.ci1, self.cx2, self.cr2, self.ci2) < 1:
            rules.append("every capacitor needs at least one unit")
        if self.cs1 % GROUP_DIVISOR:
            rules.append(f"Cs1 of {self.cs1} units is not a multiple of {GROUP_DIVISOR}")
        if self.k3 != 2 * self.k1 * self.k2:
            rules.append(f"k3 = {self.k3} is not 2 k1 k2 = {2 * self.k1 * self.k2}")
        return rules


# loop

def run_loop(u, k1, k2, k3, first_decision, x1_start=0.0, x2_start=0.0, kick1=None, kick2=None,
             comparator=None):
    """States x1, x2 (cycles + 1 rows) and decisions v (cycles rows), in units of Vref.

    Columns broadcast over the first decision, the starting states, the input and the
    comparator noise. The states are what each integrator holds at the end of a phase,
    which is the settled output that the swing rows sample. The comparator noise
    (cycles rows) is added to x2 where the sign is taken, never to the stored state.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim == 0 or u.shape[0] == 0:
        raise ScalingError("the loop needs at least one input sample")
    cycles = u.shape[0]
    first = np.asarray(first_decision, dtype=float)
    if not np.all(np.abs(first) == 1):
        raise ScalingError("the first decision must be +1 or -1")
    shape = np.broadcast_shapes(u.shape[1:], first.shape, np.shape(x1_start), np.shape(x2_start),
                                np.shape(comparator)[1:])

    x1 = np.empty((cycles + 1,) + shape)
    x2 = np.empty((cycles + 1,) + shape)
    v = np.empty((cycles,) + shape)
    x1[0] = x1_start
    x2[0] = x2_start
    decision = np.broadcast_to(first, shape).astype(float)
    for n in range(cycles):
        if n:
            seen = x2[n] if comparator is None else x2[n] + comparator[n]
            decision = np.where(seen >= 0, 1.0, -1.0)
        v[n] = decision
        x1[n + 1] = x1[n] + k1 * (u[n] - decision)
        x2[n + 1] = x2[n] + k2 * x1[n] - k3 * decision
        if kick1 is not None:
            x1[n + 1] += kick1[n]
        if kick2 is not None:
            x2[n + 1] += kick2[n]
    return x1, x2, v


def peak_swing(k1, k2, k3, level=SWING_LEVEL, cycles=SWING_CYCLES, spread=SWING_SPREAD,
               first_decisions=(1, -1)):
    """Worst peak |x1| and |x2| at a DC input over first decisions, residues and offsets."""
    steps = np.array([-spread, 0.0, spread]) if spread else np.array([0.0])
    first, residue1, residue2, offset = np.meshgrid(
        np.asarray(first_decisions, dtype=float), steps, steps, steps, indexing="ij")
    first, residue1, residue2, offset = (a.ravel() for a in (first, residue1, residue2, offset))
    u = np.broadcast_to(level + offset, (cycles, offset.size))
    x1, x2, _ = run_loop(u, k1, k2, k3, first, residue1, residue2)
    return float(np.max(np.abs(x1))), float(np.max(np.abs(x2)))


def tone(level_dbfs=LEVEL_DBFS, points=spectrum.POINTS, tone_bin=spectrum.TONE_BIN, warmup=1024):
    """Coherent test tone in units of Vref (full scale is 1), with warm-up cycles in front."""
    n = np.arange(-warmup, points)
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * tone_bin * n / points)


@functools.lru_cache(maxsize=None)
def ideal_loop():
    """Spectrum of the noiseless loop at the test level.

    With k3 = 2 k1 k2 the states scale as x1 = k1 y1 and x2 = k1 k2 y2 with y free of
    the coefficients (thesis section 2.2.3.2), so one run with k1 = k2 = 1 holds for every design.
    """
    u = tone()
    _, _, v = run_loop(u, 1.0, 1.0, 2.0, 1.0)
    return spectrum.analyse(v[-spectrum.POINTS:], full_scale=1.0, full_scale_volts=VREF)


# comparator noise

def comparator_spread(comparator_vrms, k1, k2):
    """Comparator noise in the units of the coefficient-free loop, where y2 = x2/(k1 k2)."""
    return comparator_vrms / VREF / (k1 * k2)


@functools.lru_cache(maxsize=None)
def _comparator_draws():
    return np.random.default_rng(COMPARATOR_SEED).standard_normal((tone().size, COMPARATOR_DRAWS))


_LOOP_NOISE = {}


def loop_noise(spreads):
    """In-band noise power (Vref^2) of the coefficient-free loop with comparator noise of each spread.

    One draw scatters by about 0.5 dB, because the noise also breaks up the idle
    patterns of the test tone, so we average the noise power over several seeded draws.
    The result is never taken below the noiseless loop, to avoid crediting the
    comparator with a dip that holds for this tone only.
    """
    keys = [round(float(spread), 12) for spread in np.ravel(spreads)]
    missing = sorted({key for key in keys if key > 0 and key not in _LOOP_NOISE})
    u = tone()[:, None]
    for start in range(0, len(missing), COMPARATOR_BATCH):
        chunk = missing[start:start + COMPARATOR_BATCH]
        scale = np.repeat(chunk, COMPARATOR_DRAWS)
        comparator = np.tile(_comparator_draws(), len(chunk)) * scale
        _, _, v = run_loop(u, 1.0, 1.0, 2.0, 1.0, comparator=comparator)
        powers = np.array([spectrum.analyse(v[-spectrum.POINTS:, column], full_scale=1.0,
                                            full_scale_volts=VREF).noise_power
                           for column in range(scale.size)])
        for key, power in zip(chunk, powers.reshape(len(chunk), COMPARATOR_DRAWS).mean(axis=1)):
            _LOOP_NOISE[key] = float(power)

    quiet = ideal_loop().noise_power
    return np.array([quiet if key == 0 else max(_LOOP_NOISE[key], quiet) for key in keys])


@functools.lru_cache(maxsize=None)
def _loop_noise_table():
    return loop_noise(COMPARATOR_GRID)


def loop_noise_estimate(spread):
    """Smooth interpolation of loop_noise for the continuous optimiser, exact at zero."""
    if spread > COMPARATOR_GRID[-1]:
        return float(loop_noise(spread)[0])
    return float(np.interp(spread, COMPARATOR_GRID, _loop_noise_table()))


# thermal noise

def noise_transfers(k1, k2, k3):
    """Transfer from each capacitor's kT/C source to the output, as functions of w = 1/z.

    The quantizer gain is taken as 1/(k1 k2), the value that makes the linear loop's
    NTF equal to (1 - w)^2. All share the NTF's denominator (thesis section 3.3).
    """
    gain = 1.0 / (k1 * k2)

    def denominator(w):
        d = 1 - w
        return d * d + gain * k1 * k2 * w * w + gain * k3 * w * d

    return {
        "cs1": lambda w: gain * k1 * k2 * w * w / denominator(w),
        "cx2": lambda w: gain * k2 * w * (1 - w) / denominator(w),
        "cr2": lambda w: gain * k3 * w * (1 - w) / denominator(w),
    }


def band_fraction(transfer, osr=OSR):
    """Share of a white source's power (spread over 0 to fs/2) that reaches the band."""
    def density(omega):
        return abs(transfer(np.exp(-1j * omega))) ** 2

    value, _ = integrate.quad(density, 0.0, math.pi / osr, epsabs=0.0, epsrel=1e-10, limit=200)
    return value / math.pi


def kt_variance(capacitance, temperature_c=TEMPERATURE_C):
    """kT/C of one capacitor in Vref^2, both halves and both phases (4 kT/C)."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / capacitance / VREF**2


def kt_noise(caps, temperature_c=TEMPERATURE_C, osr=OSR):
    """In-band output power (Vref^2) of each capacitor's kT/C (thesis section 2.2.2.2)."""
    transfers = noise_transfers(caps.k1, caps.k2, caps.k3)
    return {name: kt_variance(getattr(caps, name), temperature_c) * band_fraction(h, osr)
            for name, h in transfers.items()}


def signal_power(level_dbfs=LEVEL_DBFS):
    return 10 ** (level_dbfs / 10) / 2


def simulated_snr(caps, seed=NOISE_SEED, temperature_c=TEMPERATURE_C, comparator_vrms=COMPARATOR_NOISE_VRMS):
    """SNR from one run of the loop with seeded kT/C noise on every capacitor and comparator noise."""
    u = tone()
    rng = np.random.default_rng(seed)
    sources = {name: rng.standard_normal(u.size) * math.sqrt(kt_variance(getattr(caps, name), temperature_c))
               for name in ("cs1", "cx2", "cr2")}
    kick1 = caps.k1 * sources["cs1"]
    kick2 = caps.k2 * sources["cx2"] + caps.k3 * sources["cr2"]
    comparator = rng.standard_normal(u.size) * comparator_vrms / VREF
    _, _, v = run_loop(u, caps.k1, caps.k2, caps.k3, 1.0, kick1=kick1, kick2=kick2, comparator=comparator)
    return spectrum.analyse(v[-spectrum.POINTS:], full_scale=1.0, full_scale_volts=VREF).snr_db


# evaluation

@dataclass(frozen=True)
class Figures:
    x1_peak: float
    x2_peak: float
    mean_swing: float
    snr_db: float
    quantisation_uvrms: float
    comparator_vrms: float
    comparator_uvrms: float
    comparator_cost_db: float
    kt_uvrms: dict
    total_pf: float
    objective: float


def evaluate(caps, beta=BETA, comparator_vrms=COMPARATOR_NOISE_VRMS, smooth=False):
    """Figures of a design. smooth takes the loop noise from the interpolated table."""
    x1_peak, x2_peak = peak_swing(caps.k1, caps.k2, caps.k3)
    quantisation = ideal_loop().noise_power
    spread = comparator_spread(comparator_vrms, caps.k1, caps.k2)
    loop = loop_noise_estimate(spread) if smooth else float(loop_noise(spread)[0])
    thermal = kt_noise(caps)
    noise = loop + sum(thermal.values())
    mean_swing = (x1_peak + x2_peak) / 2
    return Figures(
        x1_peak=x1_peak,
        x2_peak=x2_peak,
        mean_swing=mean_swing,
        snr_db=10 * math.log10(signal_power() / noise),
        quantisation_uvrms=1e6 * VREF * math.sqrt(quantisation),
        comparator_vrms=comparator_vrms,
        comparator_uvrms=1e6 * VREF * math.sqrt(loop - quantisation),
        comparator_cost_db=10 * math.log10(noise / (quantisation + sum(thermal.values()))),
        kt_uvrms={name: 1e6 * VREF * math.sqrt(p) for name, p in thermal.items()},
        total_pf=caps.total_pf,
        objective=mean_swing + beta * caps.total_pf,
    )


def feasible(caps, figures):
    return (figures.snr_db >= SNR_FLOOR_DB
            and figures.x1_peak <= SWING_LIMIT and figures.x2_peak <= SWING_LIMIT
            and K1_RANGE[0] <= caps.k1 <= K1_RANGE[1]
            and K2_RANGE[0] <= caps.k2 <= K2_RANGE[1]
            and CI1_RANGE_PF[0] <= caps.ci1 * 1e12 <= CI1_RANGE_PF[1]
            and CI2_RANGE_PF[0] <= caps.ci2 * 1e12 <= CI2_RANGE_PF[1])


# conventional design (thesis section 3.6.3)

def conventional(comparator_vrms=COMPARATOR_NOISE_VRMS):
    """One scale factor per integrator, putting each worst peak on the swing limit.

    Integrator 1 takes the whole noise budget left over by the quantisation and
    comparator noise, and integrator 2 gets the same integrating capacitor.
    """
    k1, k2 = ROUGH_K1, ROUGH_K2
    for _ in range(12):
        x1_peak, x2_peak = peak_swing(k1, k2, 2 * k1 * k2)
        k1, k2 = k1 * SWING_LIMIT / x1_peak, k2 * (SWING_LIMIT / x2_peak) * (x1_peak / SWING_LIMIT)
    loop = float(loop_noise(comparator_spread(comparator_vrms, k1, k2))[0])
    budget = signal_power() / 10 ** (SNR_FLOOR_DB / 10) - loop
    if budget <= 0:
        raise ScalingError("quantisation and comparator noise alone break the SNR floor")
    fraction = band_fraction(noise_transfers(k1, k2, 2 * k1 * k2)["cs1"])
    cs1 = 4 * BOLTZMANN * (TEMPERATURE_C + 273.15) / VREF**2 * fraction / budget
    ci1 = cs1 / k1
    return Capacitors.from_coefficients(k1, k2, ci1, ci1)


# single factor with integrator 2 sized for noise

def noise_sized(reference, comparator_vrms=COMPARATOR_NOISE_VRMS, temperature_c=TEMPERATURE_C):
    """The single-factor coefficients of reference, with both integrators sized to the SNR floor.

    The conventional design gives integrator 2 the integrating capacitor of integrator 1. Here
    the noise budget is shared instead so that the total capacitance is least. kT/C goes as
    A/Ci1 and B/Ci2 while the capacitance goes as (1 + k1) Ci1 and (1 + k2 + k3) Ci2, so each
    Ci is proportional to the root of its noise over its weight.
    """
    k1, k2, k3 = reference.k1, reference.k2, reference.k3
    loop = float(loop_noise(comparator_spread(comparator_vrms, k1, k2))[0])
    budget = signal_power() / 10 ** (SNR_FLOOR_DB / 10) - loop
    if budget <= 0:
        raise ScalingError("quantisation and comparator noise alone break the SNR floor")

    # noise of each integrator with a 1 F integrating capacitor
    per_farad = kt_noise(Capacitors.from_coefficients(k1, k2, 1.0, 1.0), temperature_c)
    first, second = per_farad["cs1"], per_farad["cx2"] + per_farad["cr2"]
    weight1, weight2 = 1 + k1, 1 + k2 + k3
    scale = (math.sqrt(first * weight1) + math.sqrt(second * weight2)) / budget
    return Capacitors.from_coefficients(k1, k2, math.sqrt(first / weight1) * scale,
                                        math.sqrt(second / weight2) * scale)


# multicriteria minimisation (thesis section 3.6)

UNIT1_F = UNIT1.capacitance_ff * 1e-15
UNIT2_F = UNIT2.capacitance_ff * 1e-15

# optimiser variables of similar size: 10 k1, 5 k2, Ci1 in 10 pF, Ci2 in 2 pF
VECTOR_SCALE = np.array([10.0, 5.0, 1e11, 5e11])


def _caps_from_vector(vector):
    k1, k2, ci1, ci2 = np.asarray(vector, dtype=float) / VECTOR_SCALE
    return Capacitors.from_coefficients(k1, k2, ci1, ci2)


def _vector_from_caps(caps):
    return np.array([caps.k1, caps.k2, caps.ci1, caps.ci2]) * VECTOR_SCALE


def minimise(start, beta=BETA, comparator_vrms=COMPARATOR_NOISE_VRMS, iterations=OPTIMISER_ITERATIONS):
    """Continuous optimum of k1, k2, Ci1 and Ci2 from a starting design."""
    memo = {}

    def figures(vector):
        key = tuple(np.round(vector, 12))
        if key not in memo:
            caps = _caps_from_vector(vector)
            memo[key] = (caps, evaluate(caps, beta, comparator_vrms, smooth=True))
        return memo[key]

    def cost(vector):
        return figures(vector)[1].objective

    def margins(vector):
        caps, fig = figures(vector)
        return np.array([
            fig.snr_db - SNR_FLOOR_DB,
            10 * (SWING_LIMIT - fig.x1_peak),
            10 * (SWING_LIMIT - fig.x2_peak),
            caps.cs1 / (GROUP_DIVISOR * UNIT1_F) - 1,
            caps.cx2 / UNIT2_F - 1,
            caps.cr2 / UNIT2_F - 1,
        ])

    lower, upper = (
        _vector_from_caps(Capacitors.from_coefficients(
            K1_RANGE[end], K2_RANGE[end], CI1_RANGE_PF[end] * 1e-12, CI2_RANGE_PF[end] * 1e-12))
        for end in (0, 1))
    result = optimize.minimize(
        cost, _vector_from_caps(start), method="COBYLA",
        bounds=optimize.Bounds(lower, upper),
        constraints=[{"type": "ineq", "fun": margins}],
        options={"maxiter": iterations, "rhobeg": 0.2, "tol": 1e-5},
    )
    return _caps_from_vector(result.x)


def _nearby(value, below, above, low=1):
    centre = int(round(value))
    return range(max(low, centre - below), centre + above + 1)


def round_to_units(optimum, beta=BETA, comparator_vrms=COMPARATOR_NOISE_VRMS):
    """Best whole-unit design near a continuous optimum, each candidate evaluated again."""
    cs_units = optimum.cs1 / UNIT1_F
    base = GROUP_DIVISOR * math.floor(cs_units / GROUP_DIVISOR)
    cs_choices = [c for c in range(base - GROUP_DIVISOR, base + 3 * GROUP_DIVISOR, GROUP_DIVISOR)
                  if c >= GROUP_DIVISOR]
    cx_units = optimum.cx2 / UNIT2_F
    ci2_limits = (CI2_RANGE_PF[0] * 1e-12 / UNIT2_F, CI2_RANGE_PF[1] * 1e-12 / UNIT2_F)

    swing_memo = {}
    candidates = []
    for cs1 in cs_choices:
        for ci1 in _nearby(cs1 / optimum.k1, 4, 4, low=cs1 + 1):
            # Cr2 = 2 Cs1 Cx2 / Ci1 must be whole, so Cx2 moves in steps
            step = ci1 // math.gcd(2 * cs1, ci1)
            lowest = max(1, math.floor(cx_units / step))
            for cx2 in (step * m for m in range(lowest, lowest + 3)):
                centre = cx2 / optimum.k2
                if centre > 1.2 * ci2_limits[1]:
                    break
                spread = max(2, round(0.1 * centre))
                for ci2 in _nearby(centre, spread, spread):
                    if not ci2_limits[0] <= ci2 <= ci2_limits[1]:
                        continue
                    design = Design(cs1, ci1, cx2, 2 * cs1 * cx2 // ci1, ci2)
                    if design.rules_broken():
                        continue
                    caps = design.capacitors()
                    if not (K1_RANGE[0] <= caps.k1 <= K1_RANGE[1] and K2_RANGE[0] <= caps.k2 <= K2_RANGE[1]):
                        continue
                    key = (design.k1, design.k2)
                    if key not in swing_memo:
                        swing_memo[key] = peak_swing(caps.k1, caps.k2, caps.k3)
                    if max(swing_memo[key]) > SWING_LIMIT:
                        continue
                    # comparator noise only adds to the loop noise
                    quiet = evaluate(caps, beta, 0.0)
                    if not feasible(caps, quiet):
                        continue
                    candidates.append(((round(quiet.objective, 12), _counts(design)), design, caps))

    # The objective does not depend on noise, so we walk the candidates from the best
    # objective down and simulate the loop noise of a batch at a time.
    candidates.sort(key=lambda candidate: candidate[0])
    for start in range(0, len(candidates), COMPARATOR_BATCH):
        batch = candidates[start:start + COMPARATOR_BATCH]
        loop_noise([comparator_spread(comparator_vrms, caps.k1, caps.k2) for _, _, caps in batch])
        for _, design, caps in batch:
            figures = evaluate(caps, beta, comparator_vrms)
            if feasible(caps, figures):
                return design, figures
    raise ScalingError("no whole-unit design near the optimum meets the constraints")


def _counts(design):
    return (design.cs1, design.ci1, design.cx2, design.cr2, design.ci2)


# document

def _fraction(value):
    return f"{value.numerator}/{value.denominator}"


def _figures_record(caps, figures, seed=NOISE_SEED):
    return {
        "x1_peak_vref": round(figures.x1_peak, 6),
        "x2_peak_vref": round(figures.x2_peak, 6),
        "mean_swing_vref": round(figures.mean_swing, 6),
        "snr_m5_db": round(figures.snr_db, 4),
        "snr_m5_simulated_db": round(simulated_snr(caps, seed, comparator_vrms=figures.comparator_vrms), 4),
        "quantisation_noise_uvrms": round(figures.quantisation_uvrms, 4),
        "comparator_noise": {
            "input_vrms": figures.comparator_vrms,
            "basis": COMPARATOR_NOISE_BASIS,
            "in_band_uvrms": round(figures.comparator_uvrms, 4),
            "snr_cost_db": round(figures.comparator_cost_db, 4),
        },
        "kt_noise_uvrms": {name: round(value, 4) for name, value in figures.kt_uvrms.items()},
        "total_capacitance_pf": round(figures.total_pf, 4),
        "total_capacitance_counts": "both halves",
        "objective": round(figures.objective, 6),
    }


def plan(beta=BETA, comparator_vrms=COMPARATOR_NOISE_VRMS, command=None):
    """Run the optimisation and return the capacitor document."""
    reference = conventional(comparator_vrms)
    reference_figures = evaluate(reference, beta, comparator_vrms)
    rough = Design(8, 56, 7, 2, 18).capacitors()

    # thesis starts from the conventional design; the rough point is a second start
    optima = [minimise(start, beta, comparator_vrms) for start in (reference, rough)]
    rounded = []
    for optimum in optima:
        try:
            rounded.append(round_to_units(optimum, beta, comparator_vrms))
        except ScalingError:
            continue
    if not rounded:
        raise ScalingError("no whole-unit design meets the constraints")
    design, figures = min(rounded, key=lambda item: (round(item[1].objective, 12), _counts(item[0])))
    caps = design.capacitors()

    return {
        "generated_by": command or f"{COMMAND} --beta {beta!r} --comparator-noise {comparator_vrms!r}",
        "beta": beta,
        "temperature_c": TEMPERATURE_C,
        "snr_floor_db": SNR_FLOOR_DB,
        "swing_limit_vref": SWING_LIMIT,
        "int1": {
            "unit": {"side_um": UNIT1.side_um, "capacitance_ff": UNIT1.capacitance_ff},
            "cs": design.cs1,
            "ci": design.ci1,
            "group_a": design.group_a,
        },
        "int2": {
            "unit": {"side_um": UNIT2.side_um, "capacitance_ff": UNIT2.capacitance_ff},
            "cx": design.cx2,
            "cr": design.cr2,
            "ci": design.ci2,
        },
        "k1": float(design.k1),
        "k2": float(design.k2),
        "k3": float(design.k3),
        "ratios": {"k1": _fraction(design.k1), "k2": _fraction(design.k2), "k3": _fraction(design.k3)},
        "figures": _figures_record(caps, figures),
        "conventional": _reference_record(reference, reference_figures),
    }


def _reference_record(caps, figures):
    return {
        "whole_units": False,
        "k1": round(caps.k1, 6),
        "k2": round(caps.k2, 6),
        "k3": round(caps.k3, 6),
        "capacitance_pf": {name: round(getattr(caps, name) * 1e12, 4)
                           for name in ("cs1", "ci1", "cx2", "cr2", "ci2")},
        "figures": _figures_record(caps, figures),
    }


def sized_reference(beta=BETA, comparator_vrms=COMPARATOR_NOISE_VRMS):
    """Record of the noise-sized single-factor reference, kept out of the capacitor document."""
    caps = noise_sized(conventional(comparator_vrms), comparator_vrms)
    return _reference_record(caps, evaluate(caps, beta, comparator_vrms))


def differences(expected, found, path=""):
    """Keys whose values differ, with a relative tolerance of 1e-6 on numbers."""
    if isinstance(expected, dict):
        if not isinstance(found, dict):
            return [f"{path or 'document'} is not an object"]
        problems = []
        for key, value in expected.items():
            if key == "generated_by":
                continue
            where = f"{path}.{key}" if path else key
            if key not in found:
                problems.append(f"{where} is missing")
            else:
                problems.extend(differences(value, found[key], where))
        return problems
    if isinstance(expected, float):
        if isinstance(found, (int, float)) and not isinstance(found, bool) and math.isclose(expected, found, rel_tol=1e-6, abs_tol=1e-9):
            return []
        return [f"{path} is {found!r}, expected {expected!r}"]
    if expected == found and type(expected) is type(found):
        return []
    return [f"{path} is {found!r}, expected {expected!r}"]


def _saving(chosen, reference):
    change = 100 * (chosen / reference - 1)
    return f"{abs(change):.0f}% {'less' if change < 0 else 'more'}"


def describe(document, sized=None):
    """Table of the chosen design beside the conventional reference and, if given, the noise-sized one."""
    int1, int2 = document["int1"], document["int2"]
    chosen = document["figures"]
    references = [document["conventional"]] + ([sized] if sized else [])
    unit_pf = {"cs1": (int1["cs"], int1["unit"]), "ci1": (int1["ci"], int1["unit"]), "cx2": (int2["cx"], int2["unit"]),
               "cr2": (int2["cr"], int2["unit"]), "ci2": (int2["ci"], int2["unit"])}

    def row(name, mine, pick, form):
        return (name, mine, [form.format(pick(reference)) for reference in references])

    rows = [row(name, f"{document[name]:.4f} ({document['ratios'][name]})", lambda r, n=name: r[n], "{:.4f}")
            for name in ("k1", "k2", "k3")]
    rows += [row(f"{name.capitalize()} (pF)", f"{count * unit['capacitance_ff'] / 1000:.3f} ({count} units)",
                 lambda r, n=name: r["capacitance_pf"][n], "{:.3f}")
             for name, (count, unit) in unit_pf.items()]
    figure_rows = [
        ("peak x1 (Vref)", lambda f: f["x1_peak_vref"], "{:.4f}"),
        ("peak x2 (Vref)", lambda f: f["x2_peak_vref"], "{:.4f}"),
        ("mean swing (Vref)", lambda f: f["mean_swing_vref"], "{:.4f}"),
        ("SNR at -5 dBFS (dB)", lambda f: f["snr_m5_db"], "{:.2f}"),
        ("SNR, noisy run (dB)", lambda f: f["snr_m5_simulated_db"], "{:.2f}"),
        ("comparator noise in band (uVrms)", lambda f: f["comparator_noise"]["in_band_uvrms"], "{:.2f}"),
        ("SNR lost to comparator noise (dB)", lambda f: f["comparator_noise"]["snr_cost_db"], "{:.2f}"),
        ("total capacitance, both halves (pF)", lambda f: f["total_capacitance_pf"], "{:.3f}"),
        ("objective", lambda f: f["objective"], "{:.4f}"),
    ]
    rows += [row(name, form.format(pick(chosen)), lambda r, p=pick: p(r["figures"]), form)
             for name, pick, form in figure_rows]

    titles = ["conventional", "noise-sized"][:len(references)]
    lines = [
        f"beta {document['beta']}, SNR floor {document['snr_floor_db']} dB at {document['temperature_c']} C, "
        f"swing limit {document['swing_limit_vref']} Vref",
        f"int1 unit {int1['unit']['side_um']} um square, {int1['unit']['capacitance_ff']} fF: "
        f"Cs1 {int1['cs']}, Ci1 {int1['ci']}, group A {int1['group_a']}",
        f"int2 unit {int2['unit']['side_um']} um square, {int2['unit']['capacitance_ff']} fF: "
        f"Cx2 {int2['cx']}, Cr2 {int2['cr']}, Ci2 {int2['ci']}",
        f"quantisation noise {chosen['quantisation_noise_uvrms']:.2f} uVrms, kT/C "
        + ", ".join(f"{name} {value:.2f}" for name, value in chosen["kt_noise_uvrms"].items()) + " uVrms",
        f"comparator noise {1e3 * chosen['comparator_noise']['input_vrms']:g} mVrms differential at x2, "
        f"{chosen['comparator_noise']['basis']}",
        "conventional: one scale factor per integrator, Ci2 equal to Ci1 (thesis section 3.6.3)",
    ]
    if sized:
        lines.append("noise-sized: the same scale factors, both integrators sized to the SNR floor "
                     "with the least total capacitance")
    lines += ["references are not rounded to whole units", "",
              f"{'':36}{'chosen':>24}" + "".join(f"{title:>16}" for title in titles)]
    lines += [f"{name:36}{mine:>24}" + "".join(f"{value:>16}" for value in others) for name, mine, others in rows]

    lines.append("")
    for title, reference in zip(titles, references):
        lines.append(f"chosen against {title}: "
                     f"{_saving(chosen['total_capacitance_pf'], reference['figures']['total_capacitance_pf'])} "
                     f"capacitance, {_saving(chosen['mean_swing_vref'], reference['figures']['mean_swing_vref'])} "
                     "mean swing")
    return "\n".join(lines)


def _beta(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"beta must be a number, not {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"beta must be zero or positive, not {text!r}")
    return value


def _comparator_noise(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"comparator noise must be a number of volts rms (0.001 for 1 mV), not {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"comparator noise must be zero or positive, not {text!r}")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Capacitor scaling of the EUCANS loop.")
    parser.add_argument("--beta", type=_beta, default=BETA, help="weight of the total capacitance in pF")
    parser.add_argument("--comparator-noise", type=_comparator_noise, default=COMPARATOR_NOISE_VRMS,
                        metavar="VRMS", help="input-referred differential noise of the comparator in volts rms")
    parser.add_argument("--write", metavar="JSON", help="write the chosen design to this file")
    parser.add_argument("--check", metavar="JSON", help="compare this file with a fresh run")
    options = parser.parse_args(argv)

    existing = None
    if options.check:
        try:
            with open(options.check) as stream:
                existing = json.load(stream)
        except OSError as error:
            print(f"{COMMAND}: can't read {options.check}: {error.strerror}", file=sys.stderr)
            return 2
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            print(f"{COMMAND}: {options.check} is not valid JSON: {error}", file=sys.stderr)
            return 2

    start = time.process_time()
    try:
        document = plan(options.beta, options.comparator_noise, command=shlex.join([*COMMAND.split(), *argv]))
    except ScalingError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    try:
        sized = sized_reference(options.beta, options.comparator_noise)
    except ScalingError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(describe(document, sized))
    print(f"\nCPU time {time.process_time() - start:.1f} s")

    if options.write:
        try:
            with open(options.write, "w") as stream:
                json.dump(document, stream, indent=2)
                stream.write("\n")
        except OSError as error:
            print(f"{COMMAND}: can't write {options.write}: {error.strerror}", file=sys.stderr)
            return 1
        print(f"wrote {options.write}")

    if existing is not None:
        problems = differences(document, existing)
        if problems:
            print(f"{options.check} differs from a fresh run:", file=sys.stderr)
            for problem in problems:
                print(f"  {problem}", file=sys.stderr)
            return 1
        print(f"{options.check} matches a fresh run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
