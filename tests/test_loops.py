import math
import subprocess

import numpy as np
import pytest

from eucans import loops, spicerun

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


CELLS = """.subckt top a b vdd vss
xamp sum b out vdd vss amp
xsw a sum vdd vss switch
C1 sum out 1p
.ends top
.subckt amp inp inn out vdd vss
XM1 d1 inp tail vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XM2 out inn tail vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends amp
.subckt switch x y vdd vss
XMS x vdd y vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends switch
"""


def test_open_gate_follows_the_hierarchy_to_the_gate():
    text = loops.open_gate(CELLS, "top", "sum")
    assert ".subckt top_open a b vdd vss sum sum_gate\n" in text
    assert "xamp sum b out vdd vss sum_gate top_amp_inp_open" in text
    assert ".subckt top_amp_inp_open inp inn out vdd vss inp_gate\n" in text
    assert "XM1 d1 inp_gate tail vdd" in text and "XM2 out inn tail vdd" in text
    # a subcircuit that only passes the net through a channel is left alone
    assert "xsw a sum vdd vss switch" in text and "switch_" not in text


def test_open_gate_in_a_flat_netlist():
    flat = ".subckt top a b vdd vss\nXM1 d1 sum tail vdd sg13_lv_pmos w=1u l=1u\n+ ng=1 m=1\nXM2 sum b tail vdd sg13_lv_pmos w=1u l=1u\n.ends\n"
    text = loops.open_gate(flat, "top", "sum")
    assert "XM1 d1 sum_gate tail vdd sg13_lv_pmos w=1u l=1u ng=1 m=1" in text
    assert "XM2 sum b tail vdd" in text


def test_open_gate_without_a_gate_fails():
    with pytest.raises(loops.NetlistError, match="no transistor gate in top"):
        loops.open_gate(CELLS, "top", "out")
    with pytest.raises(loops.NetlistError, match="no .subckt"):
        loops.open_gate(CELLS, "other", "sum")
    with pytest.raises(loops.NetlistError, match="more than one port"):
        loops.open_gate(CELLS.replace("xamp sum b out", "xamp sum sum out"), "top", "sum")


# an OTA inside an integrator, as a hierarchy and as the same circuit flat

HIERARCHY = """.subckt integ in out vdd vss
xamp sum out vdd vss amp
xrst out mid rst rstb vdd vss switch
C1 sum out 1p
.ends integ
.subckt amp inn out vdd vss
XM1 out bias vdd vdd sg13_lv_pmos w=1u l=1u
XM2 out inn ctl vss sg13_lv_nmos w=1u l=1u
XM3 ctl ctl vss vss sg13_lv_nmos w=1u l=1u
XC2 out ctl cap_cmim w=5u l=5u
.ends amp
.subckt switch x y en enb vdd vss
XMS x en y vss sg13_lv_nmos w=1u l=1u
.ends switch
"""

FLAT = """.subckt integ in out vdd vss
X1 out xamp_bias vdd vdd sg13_lv_pmos w=1u l=1u
X2 out sum xamp_ctl vss sg13_lv_nmos w=1u l=1u
X3 xamp_ctl xamp_ctl vss vss sg13_lv_nmos w=1u l=1u
X4 out xamp_ctl cap_cmim w=5u l=5u
X5 out rst mid vss sg13_lv_nmos w=1u l=1u
C1 sum out 1p
Cw1 out xamp_ctl 2f
.ends integ
"""


def test_open_nets_splits_an_output_and_an_inner_gate_in_a_hierarchy():
    text, ports = loops.open_nets(HIERARCHY, "integ", [("out", "channel"), ("xamp.ctl", "gate")])
    assert ports == ["out_drive", "xamp_ctl", "xamp_ctl_gate"]
    assert ".subckt integ_open in out vdd vss out_drive xamp_ctl xamp_ctl_gate\n" in text
    assert "xamp sum out vdd vss out_drive xamp_ctl xamp_ctl_gate integ_amp_out_ctl_open" in text
    assert ".subckt integ_amp_out_ctl_open inn out vdd vss out_drive ctl ctl_gate\n" in text
    # drains and sources move, the capacitor stays, and a gate moves only where it is cut by gate
    assert "XM1 out_drive bias vdd vdd" in text and "XM2 out_drive inn ctl vss" in text
    assert "XM3 ctl ctl_gate vss vss" in text and "XC2 out ctl cap_cmim" in text
    assert "xrst out mid rst rstb vdd vss out_drive integ_switch_x_open" in text
    assert "XMS x_drive en y vss" in text and "C1 sum out 1p" in text


def test_open_nets_finds_the_same_terminals_flat():
    text, ports = loops.open_nets(FLAT, "integ", [("out", "channel"), ("xamp_ctl", "gate")])
    assert ports == ["out_drive", "xamp_ctl", "xamp_ctl_gate"]
    assert ".subckt integ_open in out vdd vss out_drive xamp_ctl xamp_ctl_gate\n" in text
    assert "X1 out_drive xamp_bias vdd vdd" in text and "X2 out_drive sum xamp_ctl vss" in text
    assert "X5 out_drive rst mid vss" in text and "X3 xamp_ctl xamp_ctl_gate vss vss" in text
    assert "X4 out xamp_ctl cap_cmim" in text and "Cw1 out xamp_ctl 2f" in text and "C1 sum out 1p" in text


def test_open_nets_of_a_net_that_reaches_no_terminal_fails():
    with pytest.raises(loops.NetlistError, match="no transistor drain or source in integ or under it is on sum"):
        loops.open_nets(HIERARCHY, "integ", [("sum", "channel")])
    with pytest.raises(loops.NetlistError, match="no transistor gate"):
        loops.open_nets(FLAT, "integ", [("out", "gate")])
    with pytest.raises(loops.NetlistError, match="not 'drain'"):
        loops.open_nets(FLAT, "integ", [("out", "drain")])
    with pytest.raises(loops.NetlistError, match="no .subckt"):
        loops.open_nets(FLAT, "other", [("out", "channel")])


# the ota1 bench's measurement, on a stand-in whose gain falls as o/A0 + k o^3 on each side

OTA1_DECK = (spicerun.ROOT / "benches" / "ota1.sp").read_text()


def ota1_figures(tmp_path, k_high, k_low):
    control = OTA1_DECK[OTA1_DECK.index(".control"):OTA1_DECK.index(".endc") + len(".endc")]
    deck = f"""* stand-in for integrator 1
vdm dm 0 0
vsign sign 0 1
bop outp 0 v=0.6-0.5*v(dm)*v(sign)
bon outn 0 v=0.6+0.5*v(dm)*v(sign)
xint1 outp outn int1
.subckt int1 op on
bin in 0 v=(v(on)-v(op))*(1e-4+v(on,op)*v(on,op)*({k_high}*u(v(on,op))+{k_low}*u(-v(on,op))))
bsp sump 0 v=0.3-0.5*v(in)
bsn sumn 0 v=0.3+0.5*v(in)
.ends
{control}
.end
"""
    (tmp_path / "ota1.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "ota1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {words[0]: float(words[2]) for words in (line.split() for line in done.stdout.splitlines())
            if len(words) == 3 and words[1] == "="}


@pytest.mark.parametrize("k_high, k_low", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_ota1_deck_takes_the_weaker_side_in_either_order(tmp_path, k_high, k_low):
    figures = ota1_figures(tmp_path, k_high, k_low)
    # 1/A = 1e-4 + 3 k o^2: the weaker side gives 1/(1e-4 + 8.1e-4) at 0.3 V and reaches 60 dB at sqrt(0.1) V
    assert figures["gain_db"] == pytest.approx(-20 * math.log10(1e-4 + 8.1e-4), abs=0.05)
    assert figures["out_range_v"] == pytest.approx(math.sqrt(0.1), rel=0.01)
    assert figures["gain_zero_db"] == pytest.approx(80, abs=0.1)


def test_ota1_deck_without_a_60_db_edge_prints_no_range(tmp_path):
    figures = ota1_figures(tmp_path, 0, 0)
    assert "out_range_v" not in figures and "gain_db" not in figures
