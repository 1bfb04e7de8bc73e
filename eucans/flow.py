"""Flow bench: a design through the stock OpenROAD flow on ihp-sg13g2, routed, with slack at slow and fast."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "flow" / "report.tcl"
POWER_REPORT = ROOT / "flow" / "power.tcl"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
POWER_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Each design's flow configuration and, for a design whose power is reported, its input activity. Activity is
# in transitions per clock period and duty is the share of time high, as set_power_activity takes them. DOUT
# toggles on about half the cycles, and the decimator runs at OSR 128 (MODE 0) out of reset.
DESIGNS = {
    "bist_seq": {"config": ROOT / "flow" / "config.mk", "activity": None},
    "decimator": {"config": ROOT / "flow" / "decimator" / "config.mk",
                  "activity": [("dout", 0.5, 0.5), ("rstn", 0.0, 1.0), ("mode[*]", 0.0, 0.0)]},
}

# Violation counts that the flow writes in its metrics, by stage file
METRICS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "4_1_cts.json": ["cts__design__violations"],
    "5_1_grt.json": ["globalroute__design__violations", "globalroute__antenna__violating__nets"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
}
CORNER_VIOLATIONS = ["setup", "hold", "max_slew", "max_capacitance", "max_fanout"]

CHECKS = ["setup", "hold", "recovery", "removal"]
SLACK = re.compile(r"^slack (\w+) (setup|hold|recovery|removal) (\S+)$")
VIOLATION = re.compile(r"^violations (\w+) (\w+) (\S+)$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
POWER_GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad"]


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


def number(text, what):
    """A finite float, or a FlowError naming what it should have been."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{what} '{text}' is not a number")
    return value


def corner_report(text, corner):
    """Worst slack (ns) of each check and the violation counts of one corner's report from flow/report.tcl."""
    slack, violations = {}, {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        match = SLACK.match(line)
        if match:
            if match[1] != corner:
                raise FlowError(f"{corner} report: a line for corner {match[1]}")
            value = number(match[3], f"{corner} report: {match[2]} slack")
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
    for kind in CHECKS:
        if kind not in slack:
            raise FlowError(f"{corner} report has no {kind} slack")
        if abs(slack[kind]) > 1e6:
            raise FlowError(f"{corner} report: {kind} slack {slack[kind]} means the paths are unconstrained")
    for kind in CORNER_VIOLATIONS:
        if kind not in violations:
            raise FlowError(f"{corner} report has no {kind} violation count")
    return slack, violations


def figures(drc_text, metric_texts, corner_texts, asynchronous=False):
    """All figures of the flow bench from the route DRC report, the stage metrics and both corner reports.

    The worst slack of a corner covers every check. Recovery and removal get figures of their own only when
    asked, so that bist_seq keeps the figures it has always printed.
    """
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
        values[f"slack_{corner}_ns"] = min(slack.values())
        for kind in CHECKS if asynchronous else CHECKS[:2]:
            values[f"{kind}_{corner}_ns"] = slack[kind]
        total += sum(violations.values())
    values["violations"] = total
    return values


def power_report(text, activity):
    """Cell count, cell area (um2), clock period (ns) and total power (uW) from flow/power.tcl's report.

    The report must show the activity that was asked for, and its power table must add up: each group's total
    is its internal, switching and leakage power, and the groups sum to the total row.
    """
    values, rows, applied = {}, {}, []
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("cells", "cell_area", "clock") and len(words) == 2:
            if words[0] in values:
                raise FlowError(f"power report: {words[0]} printed twice")
            if words[0] == "cells" and not words[1].isdigit():
                raise FlowError(f"power report: cell count '{words[1]}' is not a count")
            values[words[0]] = number(words[1], f"power report: {words[0]}")
        elif words[0] == "activity" and len(words) == 4:
            applied.append((words[1], number(words[2], "power report: activity"),
                            number(words[3], "power report: duty")))
        elif words[0] in POWER_GROUPS or words[0] == "Total":
            if len(words) != 6 or not words[5].endswith("%"):
                raise FlowError(f"power report: unexpected row '{line.strip()}'")
            if words[0] in rows:
                raise FlowError(f"power report: row {words[0]} printed twice")
            row = [number(word, f"power report: {words[0]} power") for word in words[1:5]]
            if min(row) < 0:
                raise FlowError(f"power report: negative power in row {words[0]}")
            rows[words[0]] = row
        elif line.strip() == "end of power report":
            ended = True
    if not ended:
        raise FlowError("power report has no end line")
    for name in ("cells", "cell_area", "clock"):
        if name not in values:
            raise FlowError(f"power report has no {name} line")
    if values["cells"] <= 0 or values["cell_area"] <= 0 or values["clock"] <= 0:
        raise FlowError("power report: no cells, no cell area or no clock period")
    if applied != [tuple(entry) for entry in activity]:
        raise FlowError(f"power report: activity {applied} is not the one asked for, {list(activity)}")
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.M):
        raise FlowError("power report: no power table in watts")
    for name in POWER_GROUPS + ["Total"]:
        if name not in rows:
            raise FlowError(f"power report has no {name} row")
    # report_power rounds to three digits, so sums may be off by about 1%
    for name, (internal, switching, leakage, total) in rows.items():
        if not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-12):
            raise FlowError(f"power report: row {name} does not add up to its total")
    group_total = sum(rows[name][3] for name in POWER_GROUPS)
    if not math.isclose(group_total, rows["Total"][3], rel_tol=0.02, abs_tol=1e-12):
        raise FlowError("power report: the groups do not add up to the total")
    if rows["Total"][3] <= 0:
        raise FlowError("power report: the total power is zero")
    return {"cells": int(values["cells"]), "cell_area_um2": values["cell_area"], "clock_ns": values["clock"],
            "power_uw": rows["Total"][3] * 1e6}


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = read_text(log).splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {done.returncode} (log {log}):\n" + "\n".join(tail))


def activity_text(activity):
    """The input activity as flow/power.tcl takes it: port, activity and duty, repeated."""
    return " ".join(f"{port} {rate:g} {duty:g}" for port, rate, duty in activity)


def assumption(activity, clock_ns):
    """The conditions of the power figure, printed with it."""
    inputs = ", ".join(f"{port} {rate:g} (duty {duty:g})" for port, rate, duty in activity)
    return (f"power at {1e3 / clock_ns:.4g} MHz on {POWER_LIB} with the routed parasitics, "
            f"input transitions per clock: {inputs}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eucans.flow", description=__doc__)
    parser.add_argument("--design", choices=sorted(DESIGNS), default="bist_seq", help="design (default: bist_seq)")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        print("flow failed: no run folder (set SIGNOFF_DIR or give --out)", file=sys.stderr)
        return 1
    design = DESIGNS[args.design]
    folder = args.out.resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        platform = flow_home / "platforms" / PLATFORM
        env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={design['config']}", f"WORK_HOME={work}",
             f"FLOW_HOME={flow_home}", "NUM_CORES=1", "finish"], folder / "flow.log", env=env, cwd=work)

        results = work / "results" / PLATFORM / args.design / "base"
        corner_texts = {}
        for corner, lib in CORNER_LIBS.items():
            log = folder / f"report_{corner}.log"
            run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)], log, cwd=folder,
                env=dict(env, CORNER=corner, CORNER_LIBS=str(platform / "lib" / lib), RESULTS_DIR=str(results)))
            corner_texts[corner] = read_text(log)
        logs = work / "logs" / PLATFORM / args.design / "base"
        metric_texts = {name: read_text(logs / name) for name in METRICS if (logs / name).is_file()}
        drc_text = read_text(work / "reports" / PLATFORM / args.design / "base" / "5_route_drc.rpt")
        activity = design["activity"]
        values = figures(drc_text, metric_texts, corner_texts, asynchronous=activity is not None)

        if activity is not None:
            log = folder / "power.log"
            run(["openroad", "-exit", "-no_init", "-threads", "1", str(POWER_REPORT)], log, cwd=folder,
                env=dict(env, LIBERTY=str(platform / "lib" / POWER_LIB), RESULTS_DIR=str(results),
                         ACTIVITY=activity_text(activity)))
            power = power_report(read_text(log), activity)
            clock_ns = power.pop("clock_ns")
            values.update(power)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if activity is not None:
        print(assumption(activity, clock_ns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
