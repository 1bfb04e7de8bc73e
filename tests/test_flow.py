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


def test_worst_slack_in_both_orders():
    # the slow report lists setup first, the fast one hold first
    text = (CASES / "flow_slow.rpt").read_text()
    swapped = text.replace("setup 386.2930", "TEMP").replace("hold 0.2697", "setup 0.2697").replace("TEMP", "hold 386.2930")
    assert flow.corner_report(text, "slow")[0] == {"setup": 386.293, "hold": 0.2697}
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
