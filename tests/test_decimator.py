import math

import numpy as np
import pytest

from eucans import decimator

FULL_SCALE = 2**22


def pattern(ones_of_four, count):
    """A stream repeating ones_of_four ones in every four decisions."""
    period = [1] * ones_of_four + [0] * (4 - ones_of_four)
    return np.array((period * (count // 4 + 1))[:count])


def settled(words):
    return words[decimator.SETTLING_WORDS:]


# coefficients

def test_table_is_the_generator_output():
    coefficients = decimator.design()
    assert decimator.COEFFICIENT_FILE.read_text() == decimator.coefficient_text(coefficients)
    assert decimator.read_coefficients() == coefficients
    assert sum(coefficients) == 2**decimator.COEFFICIENT_BITS
    assert coefficients == coefficients[::-1]
    assert max(abs(value) for value in coefficients) < 2 ** (decimator.COEFFICIENT_WIDTH - 1)


def test_garbled_table_fails(tmp_path):
    text = decimator.COEFFICIENT_FILE.read_text()
    cases = {
        "garbled": text.replace("6'd5: coefficient = ", "6'd5: coefficient = 0x"),
        "missing": "\n".join(line for line in text.splitlines() if "6'd7:" not in line),
        "sum": text.replace("6'd0: coefficient = 17'sd24;", "6'd0: coefficient = 17'sd25;"),
        "width": text.replace("6'd1: coefficient = 17'sd76;", "6'd1: coefficient = 16'sd76;"),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name}.svh"
        path.write_text(body)
        with pytest.raises(decimator.DecimatorError):
            decimator.read_coefficients(path)
    with pytest.raises(decimator.DecimatorError):
        decimator.read_coefficients(tmp_path / "none.svh")


# reference

def test_dc_levels_of_both_signs():
    for mode in decimator.MODES:
        count = 60 * 4 * decimator.ratio(mode)
        assert np.all(settled(decimator.words(pattern(3, count), mode)) == FULL_SCALE // 2)
        assert np.all(settled(decimator.words(pattern(1, count), mode)) == -FULL_SCALE // 2)
        assert np.all(settled(decimator.words(pattern(2, count), mode)) == 0)


def test_settling_words_reach_back_before_the_start():
    for mode in decimator.MODES:
        words = decimator.words(pattern(3, 40 * 4 * decimator.ratio(mode)), mode)
        assert words[decimator.SETTLING_WORDS - 1] != FULL_SCALE // 2
        assert words[decimator.SETTLING_WORDS] == FULL_SCALE // 2
    assert decimator.settling(13).tolist() == [True] * 11 + [False] * 2


def test_impulse_response():
    # mode 0 keeps every bit of the CIC, so one decision flipped at p moves word m by exactly twice the
    # response at its newest decision less p
    for position in (1000, 1003):
        base = np.zeros(4000, dtype=int)
        flipped = base.copy()
        flipped[position] = 1
        step = decimator.accumulate(flipped, 0) - decimator.accumulate(base, 0)
        response = decimator.impulse_response(0)
        newest = 4 * (np.arange(step.size) + 1) * 16 - 5
        lag = newest - position
        expected = np.where((lag >= 0) & (lag < response.size), response[np.clip(lag, 0, response.size - 1)], 0.0)
        assert np.array_equal(step, np.round(2.0**37 * expected).astype(np.int64))
        assert abs(decimator.word_centre(int(np.argmax(step)), 0) - position) <= 32


def test_word_centre():
    # newest decision 59, group delay 21 * 16 + 30
    assert decimator.word_centre(0, 0) == 59 - 366
    assert decimator.word_centre(1, 0) == 123 - 366
    assert decimator.word_centre(0, 2) == 251 - 1470


def test_full_scale_overflows_a_register_one_bit_narrow():
    ones = np.ones(40 * 256, dtype=int)
    for mode in decimator.MODES:
        assert np.all(settled(decimator.words(ones, mode)) == FULL_SCALE)
        assert np.all(settled(decimator.words(1 - ones, mode)) == -FULL_SCALE)
    narrow = decimator.words(ones, 2, width=decimator.CIC_WIDTH - 1)
    assert np.all(settled(narrow) == -FULL_SCALE)


def test_word_count():
    # a word every 4R edges, the first written at edge 4R
    assert decimator.words(np.zeros(65, dtype=int), 0).size == 1
    assert decimator.words(np.zeros(64 * 10 + 1, dtype=int), 0).size == 10
    assert decimator.words(np.zeros(256 * 3 + 1, dtype=int), 2).size == 3


def test_garbled_or_short_stream_fails():
    for stream in ("0110x1", "", "  ", [0, 1, 2], [[0, 1], [1, 0]], np.array([0.5, 1.0]), None):
        with pytest.raises(decimator.DecimatorError):
            decimator.words(stream, 0)
    with pytest.raises(decimator.DecimatorError):
        decimator.words(np.zeros(64, dtype=int), 0)
    with pytest.raises(decimator.DecimatorError):
        decimator.words(np.zeros(1000, dtype=int), 3)
    assert decimator.words("0" * 65, 0).tolist() == decimator.words(np.zeros(65, dtype=int), 0).tolist()


# response

def test_response_of_the_cic_alone():
    # one tap: the CIC's droop at 4 kHz, its gain at the first fold band's lower edge (12 kHz) and its delay
    ripple, attenuation, delay = decimator.response(0, coefficients=[2**18])
    droop = (math.sin(math.pi / 16) / (16 * math.sin(math.pi / 256))) ** 4
    edge = (math.sin(math.pi * 12e3 * 16 / 1.024e6) / (16 * math.sin(math.pi * 12e3 / 1.024e6))) ** 4
    assert ripple == pytest.approx(-20 * math.log10(droop), rel=1e-6)
    assert attenuation == pytest.approx(-20 * math.log10(edge), rel=1e-6)
    assert delay == pytest.approx(30 / 1.024e6, rel=1e-9)


def test_fold_bands():
    bands = decimator.fold_bands(0)
    assert bands[0] == (12e3, 20e3)
    assert bands[1] == (28e3, 36e3)
    assert bands[-1][1] == 512e3
    assert decimator.fold_bands(2)[0] == (3e3, 5e3)


def test_worst_in_both_orders():
    for ripples in ((0.01, 0.03, 0.02), (0.03, 0.01, 0.02)):
        values = {f"ripple_osr{osr}_db": ripple for osr, ripple in zip((128, 256, 512), ripples)}
        values.update({f"attenuation_osr{osr}_db": 100 - 10 * ripple for osr, ripple in zip((128, 256, 512), ripples)})
        found = decimator.worst(values, {"ripple": max, "attenuation": min})
        assert found == {"ripple_db": 0.03, "attenuation_db": pytest.approx(99.7)}
    with pytest.raises(decimator.DecimatorError):
        decimator.worst({"ripple_osr128_db": 0.01}, {"ripple": max})


def test_undefined_mode_fails():
    with pytest.raises(decimator.DecimatorError):
        decimator.ratio(3)
