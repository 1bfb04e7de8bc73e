import numpy as np
import pytest

from eucans import spectrum
from eucans.spectrum import POINTS, SpectrumError, analyse

AMPLITUDE = 0.5
SAMPLES = np.arange(POINTS)


def sine(bin_number=57, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * SAMPLES / POINTS + phase)


def white_noise(seed, snr_db):
    """Gaussian noise whose share in bins 1 to 256 gives snr_db against the sine."""
    inband = AMPLITUDE**2 / 2 / 10 ** (snr_db / 10)
    sigma = np.sqrt(inband * (POINTS / 2) / 256)
    return np.random.default_rng(seed).normal(0.0, sigma, POINTS)


@pytest.mark.parametrize("snr_db", [60.0, 80.0])
def test_snr_of_sine_in_white_noise(snr_db):
    # One record scatters by about 0.4 dB, so the mean of eight seeds is held to 0.5 dB
    results = [analyse(sine() + white_noise(seed, snr_db)).snr_db for seed in range(8)]
    assert abs(np.mean(results) - snr_db) < 0.5
    assert max(abs(r - snr_db) for r in results) < 1.5


def test_inband_noise_in_volts():
    # full scale 1 is 0.5 V, so noise of 1e-4 rms in band is 50 uV
    inband_rms = 1e-4
    snr_db = 20 * np.log10(AMPLITUDE / np.sqrt(2) / inband_rms)
    volts = [analyse(sine() + white_noise(seed, snr_db), full_scale=1.0, full_scale_volts=0.5).noise_vrms
             for seed in range(8)]
    assert np.mean(volts) == pytest.approx(50e-6, rel=0.06)


def test_signal_level_in_dbfs():
    result = analyse(sine(amplitude=10 ** (-5 / 20)) + white_noise(1, 90.0))
    assert result.signal_dbfs == pytest.approx(-5.0, abs=0.01)


def test_harmonics_count_in_sndr_only():
    base = sine() + white_noise(3, 70.0)
    harmonic = AMPLITUDE * 10 ** (-60 / 20) * np.sin(2 * np.pi * 114 * SAMPLES / POINTS)
    clean = analyse(base)
    distorted = analyse(base + harmonic)
    assert distorted.snr_db == pytest.approx(clean.snr_db, abs=0.05)
    expected_sndr = 10 * np.log10(clean.signal_power / (clean.noise_power + (AMPLITUDE * 1e-3) ** 2 / 2))
    assert distorted.sndr_db == pytest.approx(expected_sndr, abs=0.2)
    assert distorted.sndr_db < distorted.snr_db - 2


def test_tone_at_wrong_bin_fails():
    with pytest.raises(SpectrumError, match="bin 61"):
        analyse(sine(61) + white_noise(0, 60.0))


def test_record_without_tone_fails():
    with pytest.raises(SpectrumError, match="no tone"):
        analyse(np.zeros(POINTS))


@pytest.mark.parametrize("record, message", [
    (np.zeros(POINTS - 1), "65535 points"),
    ([], "empty"),
    (["high"] * POINTS, "not numeric"),
    (np.full(POINTS, np.nan), "NaN"),
    (np.zeros((2, POINTS)), "one-dimensional"),
])
def test_bad_records_fail(record, message):
    with pytest.raises(SpectrumError, match=message):
        analyse(record)


def test_sine_power_sums_to_half_square():
    power = spectrum.power_spectrum(sine())
    assert np.sum(power[54:61]) == pytest.approx(AMPLITUDE**2 / 2, rel=1e-9)


def test_small_tone_is_found_under_shaped_noise_outside_the_band():
    # a tone 60 dB below one near fs/2, as a modulator's shaped noise is at a low input level
    record = 1e-3 * sine() + AMPLITUDE * np.sin(2 * np.pi * 30000 * SAMPLES / POINTS) + white_noise(4, 120.0)
    result = analyse(record)
    assert result.signal_dbfs == pytest.approx(-66.0, abs=0.1)


def test_dynamic_range_of_a_unit_slope_sweep():
    levels = np.array([-70.0, -60.0, -50.0, -40.0])
    assert spectrum.dynamic_range(levels, levels + 85.0) == pytest.approx(85.0)
    scatter = np.array([0.5, -0.5, 0.3, -0.3])
    assert spectrum.dynamic_range(levels, levels + 85.0 + scatter) == pytest.approx(85.0)
    assert spectrum.dynamic_range(levels[::-1], (levels + 80.0)[::-1]) == pytest.approx(80.0)


@pytest.mark.parametrize("levels, snr, message", [
    ([-60.0], [25.0], "at least 2"),
    ([-60.0, -50.0], [25.0], "one SNR for each level"),
    ([-60.0, np.nan], [25.0, 35.0], "NaN"),
    ([-60.0, 3.0], [25.0, 88.0], "above full scale"),
    (["low", "high"], [25.0, 35.0], "not numeric"),
])
def test_bad_sweeps_fail(levels, snr, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.dynamic_range(levels, snr)


def spectrum_of(signal, noise, distortion=0.0):
    return spectrum.Spectrum(snr_db=0.0, sndr_db=0.0, signal_power=signal, noise_power=noise,
                             distortion_power=distortion, signal_dbfs=0.0, noise_vrms=0.0)


def test_average_takes_the_mean_power_not_the_mean_decibels():
    result = spectrum.average([spectrum_of(0.5, 1e-8), spectrum_of(0.5, 3e-8, 1e-8)])
    assert result.snr_db == pytest.approx(10 * np.log10(0.5 / 2e-8))
    assert result.sndr_db == pytest.approx(10 * np.log10(0.5 / 2.5e-8))
    assert result.signal_dbfs == pytest.approx(0.0)
    assert result.noise_vrms == pytest.approx(np.sqrt(2e-8) * 0.5)


def test_average_of_nothing_fails():
    with pytest.raises(SpectrumError, match="no record"):
        spectrum.average([])
