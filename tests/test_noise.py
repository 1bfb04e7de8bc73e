import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from eucans import demo, loops, measure, noise, scaling, spicerun

FREQUENCY = np.geomspace(1, 1e9, 2001)
WHITE = 20e-9
CORNER = 2e3
SEVENTY_C = 343.15


def flicker_and_white():
    return WHITE * np.sqrt(1 + CORNER / FREQUENCY)


def one_pole(pole=5e6):
    return 1e-6 / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def plan_capacitors(cs1=2e-12):
    return scaling.Capacitors(cs1, 7 * cs1, 0.35e-12, 0.1e-12, 1.75e-12)


# integrals

def test_in_band_integral_matches_closed_form():
    low, high = noise.BAND_LOW, noise.BAND_HIGH
    exact = WHITE ** 2 * ((high - low) + CORNER * math.log(high / low))
    assert noise.integrate(FREQUENCY, flicker_and_white(), low, high) == pytest.approx(exact, rel=1e-3)


def test_noise_bandwidth_of_one_pole_is_pi_over_two_times_pole():
    pole = 5e6
    assert noise.noise_bandwidth(FREQUENCY, one_pole(pole)) == pytest.approx(math.pi / 2 * pole, rel=0.01)


def test_spectrum_that_misses_the_band_fails():
    with pytest.raises(measure.MeasureError, match="covers"):
        noise.integrate(FREQUENCY[FREQUENCY > 100], flicker_and_white()[FREQUENCY > 100], noise.BAND_LOW, noise.BAND_HIGH)


# kT/C and the comparator

def test_ktc_of_two_picofarads_at_seventy_celsius():
    assert noise.ktc_uvrms(plan_capacitors(2e-12), SEVENTY_C)["cs1"] == pytest.approx(8.604, abs=0.01)
    assert noise.ktc_uvrms(plan_capacitors(1e-12), SEVENTY_C)["cs1"] == pytest.approx(8.604 * math.sqrt(2), abs=0.01)


def test_ktc_of_integrator_2_follows_its_noise_transfer_functions():
    # With k3 = 2 k1 k2 the NTF is (1 - 1/z)^2, so Cx2 reaches the output as (1 - 1/z)/k1 and Cr2 as
    # 2 (1 - 1/z); |1 - 1/z|^2 = 4 sin^2(w/2) integrates to 2 (x - sin x) up to x = pi/OSR.
    caps = plan_capacitors()
    x = math.pi / noise.OSR
    shaped = 2 * (x - math.sin(x)) / math.pi
    four_kt = 4 * scaling.BOLTZMANN * SEVENTY_C
    values = noise.ktc_uvrms(caps, SEVENTY_C)
    assert values["cx2"] == pytest.approx(1e6 * math.sqrt(four_kt / caps.cx2 * shaped / caps.k1 ** 2), rel=1e-4)
    assert values["cr2"] == pytest.approx(1e6 * math.sqrt(four_kt / caps.cr2 * shaped * 4), rel=1e-4)


def test_comparator_share_is_the_scaling_tools():
    assert noise.comparator_uvrms() == loops.capacitors()["figures"]["comparator_noise"]["in_band_uvrms"]


def test_comparator_share_missing_from_the_plan_fails(monkeypatch):
    monkeypatch.setattr(loops, "capacitors", lambda: {"figures": {}})
    with pytest.raises(measure.MeasureError, match="no comparator noise"):
        noise.comparator_uvrms()


# the estimate

def test_estimate_adds_every_term():
    pole = 5e6
    caps = plan_capacitors()
    values = noise.estimate(FREQUENCY, flicker_and_white(), one_pole(pole), caps, SEVENTY_C, 3.0)
    folded = WHITE ** 2 * math.pi / 2 * pole / noise.OSR
    assert values["ota_folded_uvrms"] == pytest.approx(1e6 * math.sqrt(folded), rel=0.01)
    ktc = noise.ktc_uvrms(caps, SEVENTY_C)
    terms = [values["ota_inband_uvrms"], values["ota_folded_uvrms"], *ktc.values(), 3.0]
    assert values["vn_uvrms"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)), rel=1e-9)
    assert values["ktc_cx2_uvrms"] == ktc["cx2"] and values["comparator_uvrms"] == 3.0


def test_contributions_come_largest_first_in_either_order():
    small, large = 0.5 * flicker_and_white(), 2 * flicker_and_white()
    for order in ((("a", small), ("b", large)), (("b", large), ("a", small))):
        shares = noise.contributions(FREQUENCY, dict(order), one_pole(), one_pole() / 1e3)
        assert [share[0] for share in shares] == ["b", "a"]
        assert shares[0][1] == pytest.approx(4 * shares[1][1], rel=1e-6)


def test_device_totals_skip_the_single_sources():
    ones = np.ones(3)
    vectors = {"frequency": ones, "onoise_spectrum": 5 * ones, "inoise_spectrum": ones,
               "onoise_n.x1.xm1.nsg13_lv_pmos": 3 * ones, "onoise_n.x1.xm1.nsg13_lv_pmos_flicker": 2 * ones,
               "onoise_n.x1.xm1.nsg13_lv_pmos_idid": 2 * ones, "onoise_r.x1.rload": 4 * ones, "onoise_rtop": ones}
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["rtop", "x1.rload", "x1.xm1.nsg13_lv_pmos"]
    assert totals["x1.xm1.nsg13_lv_pmos"][0] == 3


def test_fingers_of_a_flat_cell_are_summed():
    netlist = """.subckt int1 a b
X7 tail sump fold tail sg13_lv_pmos w=9u l=2u
X70 fold sump tail tail sg13_lv_pmos w=9u l=2u
X9 out cmc vss vss sg13_lv_nmos w=9u l=2u
.ends
"""
    ones = np.ones(2)
    devices = {"xint1.x7.nsg13_lv_pmos": 3 * ones, "xint1.x70.nsg13_lv_pmos": 4 * ones,
               "xint1.x9.nsg13_lv_nmos": ones, "xbias.xm1.nsg13_lv_nmos": 2 * ones}
    merged = noise.merge_fingers(devices, netlist)
    # drain and source swap between fingers of one device
    assert merged["xint1 g=sump sd=fold,tail (2 fingers)"][0] == 5
    assert merged["xint1 g=cmc sd=out,vss"][0] == 1 and merged["xbias.xm1.nsg13_lv_nmos"][0] == 2
    merged = noise.merge_fingers(devices, netlist.replace("X70 fold sump tail", "X70 fold sump other"))
    assert merged["xint1 g=sump sd=fold,tail"][0] == 3 and merged["xint1 g=sump sd=fold,other"][0] == 4


def test_device_totals_without_devices_fail():
    with pytest.raises(measure.MeasureError, match="no device"):
        noise.device_totals({"frequency": np.ones(3), "onoise_spectrum": np.ones(3)})


# files and netlists

def write_raw(path, names, table, points=None):
    header = ["Title: * noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    table = np.arange(12, dtype=float).reshape(4, 3)
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum", "ONOISE_R.X1.R1"], table)
    vectors = noise.read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_r.x1.r1"]
    assert vectors["onoise_r.x1.r1"].tolist() == [2, 5, 8, 11]


def test_short_or_missing_raw_file_fails(tmp_path):
    table = np.arange(12, dtype=float).reshape(4, 3)
    write_raw(tmp_path / "short.raw", ["frequency", "a", "b"], table, points=5)
    with pytest.raises(measure.MeasureError, match="holds 12 values"):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(measure.MeasureError, match="not a binary raw"):
        noise.read_raw(tmp_path / "text.raw")
    with pytest.raises(measure.MeasureError, match="can't read"):
        noise.read_raw(tmp_path / "none.raw")


def test_missing_value_in_log_fails():
    with pytest.raises(measure.MeasureError, match="no unit1_farad"):
        noise.measure_value("unit1_other = 2e-12\n", "unit1_farad")
    assert noise.measure_value("unit1_farad         =  2.0e-12\n", "unit1_farad") == 2e-12


HIERARCHY = """.subckt int1 a b
xota a sump amp
.ends
.subckt amp p n
XM1 d n s s sg13_lv_pmos w=1u l=1u
.ends
"""


def test_cmfb_node_in_a_hierarchy_and_flat():
    assert noise.inner_node(HIERARCHY, "int1", "xota", "cmc") == "xota.cmc"
    flat = ".subckt int1 a b\nXM1 xota_cmc sump s s sg13_lv_pmos w=1u l=1u\n.ends\n"
    assert noise.inner_node(flat, "int1", "xota", "cmc") == "xota_cmc"
    with pytest.raises(loops.NetlistError, match="neither"):
        noise.inner_node(flat.replace("xota_cmc", "cmc"), "int1", "xota", "cmc")


def test_int1_is_found_only_as_a_subcircuit():
    assert noise.has_int1(HIERARCHY)
    assert not noise.has_int1("* .subckt int1 a b\n.subckt int12 a b\n.ends\n")


# a known source at OTA1's input, through the bench's own deck in ngspice

CELLS = ["ota1", "bias", "tgate", "tgate_x3", "tgate_x4"]
KNOWN_RESISTANCE = 1e6
KNOWN_GAIN = 100
KELVIN = 300.15


def known_density():
    return KNOWN_GAIN * math.sqrt(4 * scaling.BOLTZMANN * KELVIN * KNOWN_RESISTANCE)


def place(deck, pattern, rewrite, where):
    """The deck with each line matching pattern rewritten, and the known source after the first of them.

    The source is a resistor's thermal noise, amplified by a VCVS that stands in series at where.
    """
    source = [f"eknown {where[0]} {where[1]} known 0 {KNOWN_GAIN}", f"rknown known 0 {KNOWN_RESISTANCE}"]
    lines, placed = [], False
    for line in deck.split("\n"):
        if re.match(pattern, line, re.I):
            lines.append(rewrite(line))
            if not placed:
                lines += source
                placed = True
        else:
            lines.append(line)
    assert placed, f"the bench deck has no line like {pattern}"
    return "\n".join(lines)


def at_gate(deck):
    # the input device that the summing node sump drives, wherever the bench connected its gate
    gate = re.search(r"(?im)^XMPI2 \S+ (\S+)", deck)[1]
    return place(deck, r"XMPI2 ", lambda line: re.sub(r"^(XMPI2 \S+) \S+", r"\1 known_gate", line), ("known_gate", gate))


def beside_the_probe(deck):
    # in series with Ci1 of the p side, on the summing node's side of the 0 V source
    return place(deck, r"xcip\d+ sump outp ", lambda line: line.replace(" sump ", " known_plate ", 1), ("known_plate", "sump"))


def through_sampling_capacitor(deck):
    # in series with VREFP, which phase 2 puts on the bottom plates of Cs1
    return place(deck, r"vrpsrc VREFP ", lambda line: line.replace("VREFP", "known_ref", 1), ("VREFP", "known_ref"))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Header and cell netlist at tt and 27 C, with the kit's models and the sign-off solver setting."""
    folder = tmp_path_factory.mktemp("noise_known")
    missing = [cell for cell in CELLS if not (spicerun.ROOT / "build" / "xschem" / f"{cell}.spice").exists()]
    assert not missing, f"no netlist of {missing} in build/xschem: run make netlists"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    assert osdi, "the kit's OSDI models are missing"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi)
                                       + f"setcs sourcepath = ( $sourcepath {models} )\n")
    options = tomllib.loads((spicerun.ROOT / "signoff" / "eucans.toml").read_text())["spice"]["options"]
    (folder / "header.spice").write_text(demo.TYPICAL + f".option {options}\n")
    cells = "\n".join(demo.subcircuit(spicerun.ROOT / "build" / "xschem" / f"{cell}.spice") for cell in CELLS)
    (folder / "cells.spice").write_text(cells)
    return folder, cells


def flatten(netlist, cell):
    """cell with every subcircuit under it expanded, its nets named x1_n as an extracted netlist names them."""
    cells = loops.subcircuits(netlist)
    ports, body = cells[cell]

    def expand(lines, prefix, nets):
        flat = []
        for line in lines:
            words = line.split()
            child, nodes = loops.instance(words, cells)
            if child:
                inner = dict(zip(cells[child][0], [nets(node) for node in nodes]))
                path = f"{prefix}{words[0]}_"
                flat += expand(cells[child][1], path, lambda node, inner=inner, path=path: inner.get(node, path + node))
            elif words and not words[0].startswith("*"):
                count = 3 if words[0][0].lower() in "cr" or "cap_cmim" in words or "rppd" in words else 5
                flat.append(" ".join([f"{prefix}{words[0]}"] + [nets(node) for node in words[1:count]] + words[count:]))
        return flat

    return "\n".join([f".subckt {cell} {' '.join(ports)}"] + expand(body, "", lambda node: node) + [f".ends {cell}", ""])


def run_known(typical, name, move, flat=False):
    folder, cells = typical
    run = folder / name
    run.mkdir()
    shutil.copy(folder / ".spiceinit", run / ".spiceinit")
    netlist = folder / "cells.spice"
    if flat:
        netlist = run / "cells.spice"
        netlist.write_text(cells + "\n" + flatten(cells + "\n" + noise.INT1.read_text(), "int1"))
        body = move(noise.deck(netlist.read_text()))
    else:
        body = move(noise.deck(cells + "\n" + noise.INT1.read_text(), [noise.INT1]))
    values, shares = noise.simulate(body, run, folder / "header.spice", netlist, KELVIN)
    waves = measure.read_waves(run / "noise.txt", scale="frequency")
    band = (waves["frequency"] >= noise.BAND_LOW) & (waves["frequency"] <= noise.BAND_HIGH)
    return values, shares, waves["inoise_spectrum"][band] / known_density()


def test_known_source_at_the_ota_input_reads_its_own_density(typical):
    values, shares, ratio = run_known(typical, "gate", at_gate)
    assert ratio == pytest.approx(np.ones_like(ratio), rel=0.01)
    in_band = known_density() * math.sqrt(noise.BAND_HIGH - noise.BAND_LOW)
    assert values["ota_inband_uvrms"] == pytest.approx(1e6 * in_band, rel=0.01)
    assert shares[0][0].endswith("rknown")
    assert shares[0][1] == pytest.approx(1e6 * in_band, rel=0.01)


@pytest.mark.parametrize("move", [beside_the_probe, through_sampling_capacitor])
def test_known_source_moved_off_the_ota_input_reads_otherwise(typical, move):
    _, _, ratio = run_known(typical, move.__name__, move)
    assert np.all(np.abs(ratio - 1) > 0.05)


def test_flat_integrator_gives_the_hierarchys_estimate(typical):
    hierarchy, _, _ = run_known(typical, "hierarchy", lambda deck: deck)
    flat, _, _ = run_known(typical, "flat", lambda deck: deck, flat=True)
    assert flat["vn_uvrms"] == pytest.approx(hierarchy["vn_uvrms"], rel=0.005)
    assert flat["ota_uvrms"] == pytest.approx(hierarchy["ota_uvrms"], rel=0.005)


def test_known_source_at_the_input_gate_of_a_flat_integrator(typical):
    def at_flat_gate(deck):
        gate = re.search(r"(?im)^xota_XMPI2 \S+ (\S+)", deck)
        assert gate and gate[1] == "sump_gate"
        return place(deck, r"xota_XMPI2 ", lambda line: re.sub(r"^(\S+ \S+) \S+", r"\1 known_gate", line), ("known_gate", gate[1]))
    _, _, ratio = run_known(typical, "flat_gate", at_flat_gate, flat=True)
    assert ratio == pytest.approx(np.ones_like(ratio), rel=0.01)
