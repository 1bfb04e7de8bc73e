"""In-band SNR of a coherent 65536-point modulator record."""

from dataclasses import dataclass

import numpy as np

POINTS = 65536
TONE_BIN = 57
BAND_BINS = 256
DC_BINS = 3
TONE_HALF_WIDTH = 3


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    snr_db: float
    sndr_db: float
    signal_power: float
    noise_power: float
    distortion_power: float
    signal_dbfs: float
    noise_vrms: float


def _as_record(sequence, points):
    try:
        record = np.asarray(sequence, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record is not numeric") from None
    if record.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, not of shape {record.shape}")
    if record.size == 0:
        raise SpectrumError("the record is empty")
    if record.size != points:
        raise SpectrumError(f"the record has {record.size} points, {points} are needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record contains NaN or infinite values")
    return record


def power_spectrum(sequence, points=POINTS):
    """One-sided Hann spectrum scaled so that a bin sum is a power (a sine of peak A sums to A^2/2)."""
    record = _as_record(sequence, points)
    window = np.hanning(points + 1)[:points]
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    spectrum *= 2.0 / (points * np.sum(window**2))
    return spectrum


def analyse(sequence, full_scale=1.0, full_scale_volts=0.5, tone_bin=TONE_BIN,
            band_bins=BAND_BINS, points=POINTS):
    """SNR, SNDR and in-band noise of a record holding one coherent tone at tone_bin."""
    if not full_scale > 0 or not full_scale_volts > 0:
        raise SpectrumError("the full-scale values must be positive")
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= band_bins - TONE_HALF_WIDTH:
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band of bins 1 to {band_bins}")
    power = power_spectrum(sequence, points)

    # Tone where it belongs. The search stays in the band, because a modulator's shaped noise near fs/2
    # rises above a small tone.
    search = power[: band_bins + 1].copy()
    search[:DC_BINS] = 0.0
    peak = int(np.argmax(search))
    if search[peak] == 0.0:
        raise SpectrumError("the record holds no tone")
    if abs(peak - tone_bin) > 1:
        raise SpectrumError(f"the tone is at bin {peak}, not at bin {tone_bin}")

    # bin classes inside the band
    bins = np.arange(band_bins + 1)
    tone = np.abs(bins - tone_bin) <= TONE_HALF_WIDTH
    harmonic = np.zeros_like(tone)
    for order in range(2, band_bins // tone_bin + 1):
        harmonic |= np.abs(bins - order * tone_bin) <= TONE_HALF_WIDTH
    dc = bins < DC_BINS
    noise = ~(tone | harmonic | dc)
    band = power[: band_bins + 1]

    # Excluded bins are filled in from the noise bins around them, so the noise
    # is always summed over the whole band (bins 1 to band_bins), whatever was left out.
    filled = np.interp(bins, bins[noise], band[noise])
    noise_power = float(np.sum(filled[1:]))
    signal_power = float(np.sum(band[tone]))
    distortion_power = float(np.sum(np.clip(band[harmonic] - filled[harmonic], 0.0, None)))

    return _from_powers(signal_power, noise_power, distortion_power, full_scale, full_scale_volts)


def _from_powers(signal, noise, distortion, full_scale, full_scale_volts):
    return Spectrum(
        snr_db=10 * np.log10(signal / noise),
        sndr_db=10 * np.log10(signal / (noise + distortion)),
        signal_power=signal,
        noise_power=noise,
        distortion_power=distortion,
        signal_dbfs=10 * np.log10(signal / (full_scale**2 / 2)),
        noise_vrms=float(np.sqrt(noise) / full_scale * full_scale_volts),
    )


def dynamic_range(levels_dbfs, snr_db):
    """Dynamic range (dB) from an SNR sweep over input level in the region where noise does not depend on level.

    There SNR = level + DR, so we fit a line of unit slope to the points and read the level at which it
    extrapolates to 0 dB SNR. The span from that level up to full scale is the dynamic range.
    """
    try:
        levels = np.asarray(levels_dbfs, dtype=float)
        snr = np.asarray(snr_db, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the sweep is not numeric") from None
    if levels.ndim != 1 or levels.shape != snr.shape:
        raise SpectrumError("the sweep needs one SNR for each level")
    if levels.size < 2:
        raise SpectrumError(f"the sweep has {levels.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(snr))):
        raise SpectrumError("the sweep contains NaN or infinite values")
    if np.any(levels > 0):
        raise SpectrumError("a sweep level lies above full scale")
    return float(np.mean(snr - levels))


def average(spectra, full_scale=1.0, full_scale_volts=0.5):
    """One spectrum from several records of the same tone: signal, noise and distortion power averaged."""
    spectra = list(spectra)
    if not spectra:
        raise SpectrumError("there is no record to average")
    signal = float(np.mean([item.signal_power for item in spectra]))
    noise = float(np.mean([item.noise_power for item in spectra]))
    distortion = float(np.mean([item.distortion_power for item in spectra]))
    return _from_powers(signal, noise, distortion, full_scale, full_scale_volts)
