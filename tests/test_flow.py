import json
from pathlib import Path

import pytest

from eucans import flow

CASES = Path(__file__).parent / "cases"


def inputs():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    metrics = {name: json.dumps(values) for name, values in json.loads((CASES / "flow_metrics.json").read_text()).items()}
    corners = {corner: (CASES / f"flow_{corner}.rpt").read_text() for corner in ("slow", "fast")}
    return drc, metrics, corners


def test_known_answer():
    values = flow.figures(*inputs())
    assert values["route_drc"] == 3
    assert values["antenna_nets"] == 5
    # 3 routing, 8 in the other metrics, 3 at slow and 4 at fast
    assert values["violations"] == 18
    assert values["slack_slow_ns"] == pytest.approx(0.2697)
    assert values["slack_fast_ns"] == pytest.approx(-0.045)
    assert values["setup_fast_ns"] == pytest.approx(386.8653)


def test_recovery_and_removal_figures():
    values = flow.figures(*inputs(), asynchronous=True)
    assert values["removal_slow_ns"] == pytest.approx(0.7002)
    assert values["recovery_fast_ns"] == pytest.approx(973.8444)
    assert values["slack_slow_ns"] == pytest.approx(0.2697)
    assert "removal_slow_ns" not in flow.figures(*inputs())


@pytest.mark.parametrize("first, second", [("removal", "hold"), ("hold", "removal")])
def test_removal_worst_in_both_orders(first, second):
    # removal at 0.1 ns beneath hold at 0.2697 ns, printed in either order
    lines = {"hold": "slack slow hold 0.2697", "removal": "slack slow removal 0.1000"}
    text = (CASES / "flow_slow.rpt").read_text().replace("slack slow removal 0.7002\n", "")
    text = text.replace("slack slow hold 0.2697", f"{lines[first]}\n{lines[second]}")
    drc, metrics, corners = inputs()
    corners["slow"] = text
    assert flow.figures(drc, metrics, corners)["slack_slow_ns"] == pytest.approx(0.1)


def test_worst_slack_in_both_orders():
    # the slow report lists setup first, the fast one hold first
    text = (CASES / "flow_slow.rpt").read_text()
    swapped = text.replace("setup 386.2930", "TEMP").replace("hold 0.2697", "setup 0.2697").replace("TEMP", "hold 386.2930")
    assert flow.corner_report(text, "slow")[0] == {"setup": 386.293, "hold": 0.2697, "recovery": 971.4497,
                                                   "removal": 0.7002}
    assert min(flow.corner_report(swapped, "slow")[0].values()) == pytest.approx(0.2697)


def test_clean_route_report_is_zero():
    assert flow.route_drc_count("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_drc_count("  violation type: Short\n  total 3 violations somewhere\n")


def test_route_metrics_disagreeing_with_report_fails():
    drc, metrics, corners = inputs()
    with pytest.raises(flow.FlowError, match="DRC errors"):
        flow.figures(drc.split("  violation type: Cut Short")[0], metrics, corners)


def test_corner_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.corner_report((CASES / "flow_fast.rpt").read_text(), "slow")


@pytest.mark.parametrize("old, new, message", [
    ("end of report slow", "", "no end line"),
    ("slack slow hold 0.2697", "slack slow hold nan-ish", "not a number"),
    ("slack slow hold 0.2697", "slack slow hold nan", "not a number"),
    ("slack slow setup 386.2930", "slack slow setup INF", "not a number"),
    ("slack slow hold 0.2697", "", "no hold slack"),
    ("slack slow removal 0.7002", "", "no removal slack"),
    ("slack slow recovery 971.4497", "slack slow recovery none", "not a number"),
    ("slack slow removal 0.7002", "slack slow removal 0.7002\nslack slow removal 0.9", "printed twice"),
    ("violations slow max_fanout 1", "violations slow max_fanout many", "not a count"),
    ("violations slow max_fanout 1", "", "no max_fanout"),
    ("slack slow setup 386.2930", "slack slow setup 1e+30", "unconstrained"),
])
def test_garbled_corner_report_fails(old, new, message):
    text = (CASES / "flow_slow.rpt").read_text().replace(old, new)
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_report(text, "slow")


def test_missing_metrics_file_fails():
    drc, metrics, corners = inputs()
    del metrics["5_2_route.json"]
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.figures(drc, metrics, corners)


def test_garbled_metrics_fail():
    drc, metrics, corners = inputs()
    metrics["4_1_cts.json"] = "{cts__design__violations: 1"
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(drc, metrics, corners)
    metrics["4_1_cts.json"] = json.dumps({"cts__design__violations": "none"})
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(drc, metrics, corners)


def test_missing_corner_report_fails():
    drc, metrics, corners = inputs()
    del corners["fast"]
    with pytest.raises(flow.FlowError, match="no fast corner report"):
        flow.figures(drc, metrics, corners)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# power report of the decimator

ACTIVITY = [("dout", 0.5, 0.5), ("rstn", 0.0, 1.0), ("mode[*]", 0.0, 0.0)]


def power_text():
    return (CASES / "flow_power.rpt").read_text()


def test_power_known_answer():
    values = flow.power_report(power_text(), ACTIVITY)
    assert values["cells"] == 7457
    assert values["cell_area_um2"] == pytest.approx(102720.4)
    assert values["clock_ns"] == pytest.approx(976.5623)
    # 1.20e-04 W in the total row
    assert values["power_uw"] == pytest.approx(120.0)


def test_power_assumption_is_printed():
    text = flow.assumption(ACTIVITY, 976.5625)
    assert "1.024 MHz" in text and "sg13g2_stdcell_typ_1p20V_25C" in text
    assert "dout 0.5 (duty 0.5)" in text and "rstn 0 (duty 1)" in text
    assert flow.activity_text(ACTIVITY) == "dout 0.5 0.5 rstn 0 1 mode[*] 0 0"


def test_power_other_activity_fails():
    with pytest.raises(flow.FlowError, match="not the one asked for"):
        flow.power_report(power_text(), [("dout", 0.25, 0.5)] + ACTIVITY[1:])


@pytest.mark.parametrize("old, new, message", [
    ("end of power report", "", "no end line"),
    ("cells 7457", "", "no cells line"),
    ("cells 7457", "cells many", "not a count"),
    ("cells 7457", "cells 7457\ncells 7458", "printed twice"),
    ("cell_area 102720.4", "cell_area -nan", "not a number"),
    ("clock 976.562317", "", "no clock line"),
    ("activity rstn 0 1\n", "", "not the one asked for"),
    ("Power (Watts)", "Power (mW)", "in watts"),
    ("Total                  8.52e-05   3.34e-05   1.36e-06   1.20e-04 100.0%", "", "no Total row"),
    ("1.36e-06   1.20e-04 100.0%", "1.36e-06   1.20e-03 100.0%", "does not add up"),
    ("1.36e-06   1.20e-04 100.0%", "1.36e-06   nan 100.0%", "not a number"),
    ("1.36e-06   1.20e-04 100.0%", "1.36e-06   1.20e-04", "unexpected row"),
    ("Clock                  3.09e-05   1.50e-05   3.16e-07   4.62e-05  38.5%", "", "no Clock row"),
    ("3.16e-07   4.62e-05  38.5%", "3.16e-07   4.62e-05  38.5%\nClock 0 0 0 0 0.0%", "printed twice"),
    ("1.68e-05   7.17e-07   2.93e-05", "1.68e-05   7.17e-07   2.93e-06", "does not add up"),
])
def test_garbled_power_report_fails(old, new, message):
    text = power_text()
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.power_report(text.replace(old, new), ACTIVITY)


def test_groups_not_adding_up_fail():
    # each row adds up, but the groups no longer make the total
    text = power_text().replace("Combinational          1.18e-05   1.68e-05   7.17e-07   2.93e-05",
                                "Combinational          2.36e-05   3.36e-05   1.43e-06   5.86e-05")
    with pytest.raises(flow.FlowError, match="groups do not add up"):
        flow.power_report(text, ACTIVITY)


def test_designs_name_their_configurations():
    for name, design in flow.DESIGNS.items():
        assert f"export DESIGN_NAME = {name}\n" in design["config"].read_text()
    assert flow.DESIGNS["decimator"]["activity"] == ACTIVITY
    assert flow.DESIGNS["bist_seq"]["activity"] is None
