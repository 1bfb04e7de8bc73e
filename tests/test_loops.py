import math

import numpy as np
import pytest

from eucans import loops

FREQUENCY = np.geomspace(1, 1e9, 1201)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # |T| = 1 solved on a fine grid, then 180 minus both pole phases
    grid = np.geomspace(first, 1e10, 200001)
    magnitude = gain / np.sqrt((1 + (grid / first) ** 2) * (1 + (grid / second) ** 2))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


@pytest.mark.parametrize("second", [2e6, 10e6, 50e6])
def test_margin_of_two_pole_loop(second):
    margin, crossing = loops.phase_margin(FREQUENCY, two_pole(3000, 1e3, second))
    expected, expected_crossing = exact_margin(3000, 1e3, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_margin_past_minus_180_is_negative():
    s = 1j * FREQUENCY
    gain = 1e4 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    margin, _ = loops.phase_margin(FREQUENCY, gain)
    assert margin < 0


def test_margin_starts_at_the_peak_not_at_the_first_point():
    gain = two_pole(3000, 1e3, 10e6) * (1j * FREQUENCY / 10) / (1 + 1j * FREQUENCY / 10)
    margin, _ = loops.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(exact_margin(3000, 1e3, 10e6)[0], abs=0.5)


def test_loop_below_one_fails():
    with pytest.raises(ValueError, match="never exceeds one"):
        loops.phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))


def test_combine_recovers_loop_gain_with_loading():
    rng = np.random.default_rng(3)
    for _ in range(5):
        amplifier, feedback, source, load = (complex(*rng.normal(size=2)) * scale for scale in (100, 0.5, 1e3, 1e4))
        # voltage injection: v_y - v_x = 1, the driver's current equals the load's
        v_y = (-1 / source) / ((-amplifier * feedback - 1) / source - 1 / load)
        v_x = v_y - 1
        voltage_ratio = -v_x / v_y
        # current injection of 1 into x
        v = 1 / (1 / load + (amplifier * feedback + 1) / source)
        into_load = v / load
        current_ratio = -(into_load - 1) / into_load
        expected = amplifier * feedback * load / (load + source)
        assert loops.combine(voltage_ratio, current_ratio) == pytest.approx(expected, rel=1e-9)


NETLIST = """.subckt amp inp inn outp outn vdd vss
XM1 outp cmc vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 outn cmc vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XC1 outp cmc cap_cmim w=5u l=5u m=1
XM3 cmc inp vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_open_cmfb_moves_only_gates():
    text = loops.open_cmfb(NETLIST, "amp")
    assert text.startswith(".subckt amp_open inp inn outp outn vdd vss cmc cmc_gate\n")
    assert "XM1 outp cmc_gate vss vss" in text and "XM2 outn cmc_gate vss vss" in text
    assert "XC1 outp cmc cap_cmim" in text and "XM3 cmc inp vss" in text


def test_open_cmfb_without_the_node_fails():
    with pytest.raises(loops.NetlistError, match="no transistor gate"):
        loops.open_cmfb(NETLIST.replace("cmc", "ctl"), "amp")
    with pytest.raises(loops.NetlistError, match="no .subckt"):
        loops.open_cmfb(NETLIST, "other")
