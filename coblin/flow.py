"""Controller layout figures from the stock OpenROAD flow."""

import json
import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from coblin.post import say

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STEP = os.path.join("ihp-sg13g2", "coblin_ctrl", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
SLACK_TOLERANCE_NS = 0.01
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None


def metric(metrics, name, source):
    if name not in metrics:
        raise FlowError(f"{source}: no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {name} is {value!r}, not a number")
    return value


def corner_slack(text, corners=CORNERS):
    """{(check, corner): ns} from the head of the corner report, one line for each pair."""
    wanted = [(check, corner) for corner in corners for check in CHECKS]
    lines = text.splitlines()
    if len(lines) < len(wanted):
        raise FlowError(f"corner report has {len(lines)} lines, {len(wanted)} expected")
    slacks = {}
    for line, key in zip(lines, wanted):
        match = re.fullmatch(r"(\w+) (\w+) (\S+)", line.strip())
        if not match or (match.group(1), match.group(2)) != key:
            raise FlowError(f"corner report: '{line}' is not the {key[0]} slack at {key[1]}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise FlowError(f"corner report: '{line}' has no number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"corner report: {key[0]} at {key[1]} has no timed path ({value})")
        slacks[key] = value
    return slacks


def worst_slack(slacks, check):
    """The lowest slack of one check over the corners, and its corner."""
    found = [(value, corner) for (name, corner), value in slacks.items() if name == check]
    if not found:
        raise FlowError(f"no {check} slack in the corner report")
    return min(found)


def agree(own, flow, name):
    if abs(own - flow) > SLACK_TOLERANCE_NS:
        raise FlowError(f"{name}: corner report gives {own} ns, the flow's metrics {flow} ns")


def router_violations(text, count):
    """Violations of the detailed router's final report, which must match its own count."""
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"detailed router reports {count} violations but lists {listed}")
    return listed


def drc_items(path):
    """{rule: count} of a KLayout report database."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}") from None
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"{path}: no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError(f"{path}: an item names no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def check_derates(text):
    missing = [line for line in DERATES if line not in text]
    if missing:
        raise FlowError(f"final SDC lacks {', '.join(missing)}")


def figures(work):
    """Every printed figure of a finished run under `work`, in print order."""
    reports = os.path.join(work, "reports", STEP)
    logs = os.path.join(work, "logs", STEP)
    results = os.path.join(work, "results", STEP)

    # timing at each corner
    slacks = corner_slack(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    check_derates(read_text(os.path.join(results, "6_final.sdc")))
    final_path = os.path.join(logs, "6_report.json")
    final = read_metrics(final_path)
    values = {}
    for check in CHECKS:
        value, _ = worst_slack(slacks, check)
        agree(value, metric(final, f"finish__timing__{check}__ws", final_path), f"{check} slack")
        values[f"{check}_slack_ns"] = value
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]

    # router and DRC
    route_path = os.path.join(logs, "5_2_route.json")
    route_count = metric(read_metrics(route_path), "detailedroute__route__drc_errors", route_path)
    router = router_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), route_count)
    checked = drc_items(os.path.join(reports, "6_drc_no_density.lyrdb"))
    every = drc_items(os.path.join(reports, "6_drc.lyrdb"))
    values["router_violations"] = router
    values["drc_violations"] = sum(checked.values())
    density = sum(every.values()) - sum(checked.values())
    if density < 0:
        raise FlowError("the DRC without density rules finds more than the DRC with them")
    values["density_violations"] = density
    values["route_violations"] = router + sum(checked.values())

    # size
    values["cells"] = metric(final, "finish__design__instance__count__stdcell", final_path)
    values["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_path)
    values["core_area_um2"] = metric(final, "finish__design__core__area", final_path)
    return values


def main():
    start = time.monotonic()
    print("flow: running flow/run.sh", flush=True)
    status = subprocess.call([os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT)
    if status != 0:
        raise SystemExit(f"flow: flow/run.sh stopped with exit status {status}")
    run_time = time.monotonic() - start

    print("flow: reading the reports", flush=True)
    try:
        values = figures(WORK)
    except FlowError as error:
        raise SystemExit(f"flow: {error}")
    for name, value in values.items():
        say(name, value)
    say("run_time_s", run_time)


if __name__ == "__main__":
    sys.exit(main())
