"""Flow bench: bist_seq through the stock OpenROAD flow on ihp-sg13g2, routed, with slack at slow and fast."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "bist_seq"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# Violation counts that the flow writes in its metrics, by stage file
METRICS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "4_1_cts.json": ["cts__design__violations"],
    "5_1_grt.json": ["globalroute__design__violations", "globalroute__antenna__violating__nets"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
}
CORNER_VIOLATIONS = ["setup", "hold", "max_slew", "max_capacitance", "max_fanout"]

SLACK = re.compile(r"^slack (\w+) (setup|hold) (\S+)$")
VIOLATION = re.compile(r"^violations (\w+) (\w+) (\S+)$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def route_drc_count(text):
    """Violations in the detailed router's DRC report, one 'violation type:' entry each.

    The router writes the file even when clean, so an empty report is zero; any other line that is not part
    of an entry is a garbled report.
    """
    count = len(DRC_ENTRY.findall(text))
    for line in text.splitlines():
        words = line.split()
        if words and not line.strip().startswith(("violation type:", "srcs:", "bbox = ")):
            raise FlowError(f"route DRC report: unexpected line '{line.strip()}'")
    return count


def metric_counts(texts):
    """Violation counts from the flow's stage metrics, given each stage file's text by name."""
    counts = {}
    for name, keys in METRICS.items():
        if name not in texts:
            raise FlowError(f"no metrics file {name}")
        try:
            metrics = json.loads(texts[name])
        except json.JSONDecodeError as error:
            raise FlowError(f"{name}: not JSON ({error.msg})") from None
        for key in keys:
            value = metrics.get(key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise FlowError(f"{name}: {key} is missing or not a count ({value!r})")
            counts[key] = value
    return counts


def corner_report(text, corner):
    """Worst setup and hold slack (ns) and the violation counts of one corner's report from flow/report.tcl."""
    slack, violations = {}, {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        match = SLACK.match(line)
        if match:
            if match[1] != corner:
                raise FlowError(f"{corner} report: a line for corner {match[1]}")
            try:
                value = float(match[3])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FlowError(f"{corner} report: slack '{match[3]}' is not a number")
            if match[2] in slack:
                raise FlowError(f"{corner} report: {match[2]} slack printed twice")
            slack[match[2]] = value
            continue
        match = VIOLATION.match(line)
        if match:
            if match[1] != corner:
                raise FlowError(f"{corner} report: a line for corner {match[1]}")
            if not match[3].isdigit():
                raise FlowError(f"{corner} report: {match[2]} count '{match[3]}' is not a count")
            violations[match[2]] = int(match[3])
            continue
        if line == f"end of report {corner}":
            ended = True
    if not ended:
        raise FlowError(f"{corner} report has no end line")
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FlowError(f"{corner} report has no {kind} slack")
        if abs(slack[kind]) > 1e6:
            raise FlowError(f"{corner} report: {kind} slack {slack[kind]} means the paths are unconstrained")
    for kind in CORNER_VIOLATIONS:
        if kind not in violations:
            raise FlowError(f"{corner} report has no {kind} violation count")
    return slack, violations


def figures(drc_text, metric_texts, corner_texts):
    """All figures of the flow bench from the route DRC report, the stage metrics and both corner reports."""
    values = {"route_drc": route_drc_count(drc_text)}
    metrics = metric_counts(metric_texts)
    routed = metrics.pop("detailedroute__route__drc_errors")
    if routed != values["route_drc"]:
        raise FlowError(f"the router's metrics count {routed} DRC errors and its report {values['route_drc']}")
    values["antenna_nets"] = metrics["detailedroute__antenna__violating__nets"]
    total = values["route_drc"] + sum(metrics.values())
    for corner in CORNER_LIBS:
        if corner not in corner_texts:
            raise FlowError(f"no {corner} corner report")
        slack, violations = corner_report(corner_texts[corner], corner)
        values[f"slack_{corner}_ns"] = min(slack["setup"], slack["hold"])
        values[f"setup_{corner}_ns"] = slack["setup"]
        values[f"hold_{corner}_ns"] = slack["hold"]
        total += sum(violations.values())
    values["violations"] = total
    return values


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {done.returncode} (log {log}):\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.flow", description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        print("flow failed: no run folder (set SIGNOFF_DIR or give --out)", file=sys.stderr)
        return 1
    folder = args.out.resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        platform = flow_home / "platforms" / PLATFORM
        env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"FLOW_HOME={flow_home}", "NUM_CORES=1", "finish"], folder / "flow.log", env=env, cwd=work)

        results = work / "results" / PLATFORM / DESIGN / "base"
        corner_texts = {}
        for corner, lib in CORNER_LIBS.items():
            log = folder / f"report_{corner}.log"
            run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)], log, cwd=folder,
                env=dict(env, CORNER=corner, CORNER_LIBS=str(platform / "lib" / lib), RESULTS_DIR=str(results)))
            corner_texts[corner] = read_text(log)
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        metric_texts = {name: read_text(logs / name) for name in METRICS if (logs / name).is_file()}
        drc_text = read_text(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt")
        values = figures(drc_text, metric_texts, corner_texts)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
