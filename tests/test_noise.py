import math

import numpy as np
import pytest

from eucans import measure, noise

FREQUENCY = np.geomspace(1, 1e9, 2001)
WHITE = 20e-9
CORNER = 2e3


def flicker_and_white():
    return WHITE * np.sqrt(1 + CORNER / FREQUENCY)


def test_in_band_integral_matches_closed_form():
    low, high = noise.BAND_LOW, noise.BAND_HIGH
    exact = WHITE ** 2 * ((high - low) + CORNER * math.log(high / low))
    assert noise.integrate(FREQUENCY, flicker_and_white(), low, high) == pytest.approx(exact, rel=1e-3)


def test_noise_bandwidth_of_one_pole_is_pi_over_two_times_pole():
    pole = 5e6
    output = 1e-6 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    assert noise.noise_bandwidth(FREQUENCY, output) == pytest.approx(math.pi / 2 * pole, rel=0.01)


def test_ktc_of_two_picofarads_at_seventy_celsius():
    assert noise.ktc_uvrms(2e-12, 343.15) == pytest.approx(8.604, abs=0.01)
    assert noise.ktc_uvrms(1e-12, 343.15) == pytest.approx(8.604 * math.sqrt(2), abs=0.01)


def test_estimate_adds_folded_white_noise_over_osr():
    pole = 5e6
    output = 1e-6 / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    values = noise.estimate(FREQUENCY, flicker_and_white(), output, 2e-12, 343.15)
    folded = WHITE ** 2 * math.pi / 2 * pole / noise.OSR
    assert values["ota_folded_uvrms"] == pytest.approx(1e6 * math.sqrt(folded), rel=0.01)
    assert values["vn_uvrms"] == pytest.approx(math.hypot(values["ota_uvrms"], values["ktc_uvrms"]), rel=1e-9)


def test_spectrum_that_misses_the_band_fails():
    with pytest.raises(measure.MeasureError, match="covers"):
        noise.integrate(FREQUENCY[FREQUENCY > 100], flicker_and_white()[FREQUENCY > 100], noise.BAND_LOW, noise.BAND_HIGH)


def test_missing_value_in_log_fails():
    with pytest.raises(measure.MeasureError, match="no cs1_farad"):
        noise.measure_value("cs1_other = 2e-12\n", "cs1_farad")
    assert noise.measure_value("cs1_farad           =  2.0e-12\n", "cs1_farad") == 2e-12
