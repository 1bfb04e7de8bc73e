import numpy as np
import pytest

from eucans import loops, stability
from test_loops import FLAT, HIERARCHY, FREQUENCY, exact_margin, two_pole


def probe_runs(gain, tag):
    """Vectors of the four AC runs whose voltage and current ratios are both 2 T + 1, so that combine gives T."""
    x = 2 * gain + 1
    table = {"frequency": FREQUENCY, f"v({tag}_op)": np.ones_like(x), f"v({tag}_on)": np.zeros_like(x),
             f"v({tag}_oap)": -x, f"v({tag}_oan)": np.zeros_like(x), f"i(vdp{tag})": -1 / (1 + x),
             f"i(vdn{tag})": np.zeros_like(x), f"v({tag}_cmcg)": np.ones_like(x), f"v({tag}_cmc)": -x,
             f"i(vcm{tag})": -1 / (1 + x)}
    return {run: table for run in stability.RUNS}


@pytest.mark.parametrize("first, second", [(2e6, 20e6), (20e6, 2e6)])
def test_figures_take_the_lower_phase_in_either_order(first, second):
    tables = {}
    for ota in ("ota1", "ota2"):
        for phase, pole in ((1, first), (2, second)):
            tables[(ota, phase)] = probe_runs(two_pole(3000, 1e3, pole), ota)
    values = stability.figures(tables)
    low = exact_margin(3000, 1e3, 2e6)[0]
    for name in ("pm1_deg", "pm2_deg", "cm_pm1_deg", "cm_pm2_deg"):
        assert values[name] == pytest.approx(low, abs=0.3)
    assert values["pm1_ph1_deg"] == pytest.approx(exact_margin(3000, 1e3, first)[0], abs=0.3)
    assert values["pm1_ph2_ugf_mhz"] == pytest.approx(exact_margin(3000, 1e3, second)[1] / 1e6, rel=0.01)


def test_schematic_figures_carry_the_form_in_their_names():
    tables = {(ota, phase): probe_runs(two_pole(3000, 1e3, 10e6), ota) for ota in ("ota1", "ota2") for phase in (1, 2)}
    values = stability.figures(tables, "_schematic")
    assert {"pm1_schematic_deg", "cm_pm2_schematic_deg", "pm2_ph1_schematic_deg", "cm_pm1_ph2_schematic_ugf_mhz"} <= set(values)
    assert "pm1_deg" not in values


def test_figures_without_a_run_fail():
    tables = {(ota, phase): probe_runs(two_pole(3000, 1e3, 10e6), ota) for ota in ("ota1", "ota2") for phase in (1, 2)}
    del tables[("ota2", 1)]["ci"]
    with pytest.raises(KeyError):
        stability.figures(tables)


def test_control_node_in_a_hierarchy_and_flat():
    hierarchy = HIERARCHY.replace(" amp\n", " ota\n\n").replace(".subckt amp ", ".subckt ota ").replace(".ends amp", ".ends ota")
    assert stability.control_node(hierarchy, "integ") == "xamp.cmc"
    assert stability.control_node(FLAT.replace("xamp_ctl", "xota_cmc").replace("C1 ", "\nC1 "), "integ") == "xota_cmc"


def test_control_node_that_is_not_one_fails():
    with pytest.raises(loops.NetlistError, match="0 nets ending in _cmc"):
        stability.control_node(FLAT, "integ")
    with pytest.raises(loops.NetlistError, match="no .subckt"):
        stability.control_node(FLAT, "other")


def test_renamed_moves_the_definition_alone():
    text = stability.renamed(".subckt int1 a b\nxint1 a b int1_core\n.ends int1\n", "int1", "int1_schematic")
    assert text == ".subckt int1_schematic a b\nxint1 a b int1_core\n.ends int1_schematic\n"
    with pytest.raises(loops.NetlistError, match="0 definitions"):
        stability.renamed(text, "int2", "int2_schematic")


def test_netlists_add_each_schematic_and_an_unlisted_integrator():
    flat = ".subckt int1 a b\nX1 a b c d sg13_lv_nmos w=1u l=1u\n.ends int1\n"
    cells = loops.subcircuits(stability.netlists(flat))
    assert {"int1", "int1_schematic", "int2", "int2_schematic"} <= set(cells)
    assert cells["int1"][1] == ["X1 a b c d sg13_lv_nmos w=1u l=1u"]
    assert stability.kinds(stability.netlists(flat) + ".subckt ota2 a\n.ends\n")["int1"] == "flat"
