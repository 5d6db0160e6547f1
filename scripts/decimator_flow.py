#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "decimator", "config.mk")
STAGE = os.path.join("ihp-sg13g2", "decimator", "base")
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# Counted in violations, with the flow's own metric names
VIOLATIONS = {
    "route": {
        "route_drc": "detailedroute__route__drc_errors",
        "antenna_nets": "detailedroute__antenna__violating__nets",
    },
    "final": {
        "max_slew": "finish__timing__drv__max_slew",
        "max_cap": "finish__timing__drv__max_cap",
        "max_fanout": "finish__timing__drv__max_fanout",
    },
}

# Density and fill coverage are rules of the whole chip, and the block carries no fill, so these
# rules fail on it. They are printed apart as density_rules_waived.
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)

# The flow rounds its own worst slack, so the corner report may differ from it by this much.
AGREEMENT_NS = 0.01


class DataError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(metrics, dict):
        raise DataError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path, count=False):
    if key not in metrics:
        raise DataError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DataError(f"{path}: metric {key} is not a number: {value!r}")
    if count and (value < 0 or value != int(value)):
        raise DataError(f"{path}: metric {key} is not a count: {value!r}")
    return int(value) if count else float(value)


def read_corner_slack(path):
    """Return {(corner, figure): slack} from the report written after the final timing."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) (setup_slack_ns|hold_slack_ns) (\S+)\s*", line)
        if not match:
            raise DataError(f"{path}:{number}: not a slack line: {line.strip()}")
        corner, name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {text}")
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise DataError(f"{path}:{number}: no constrained path, slack {text}")
        if (corner, name) in slacks:
            raise DataError(f"{path}:{number}: {name} at {corner} given twice")
        slacks[corner, name] = value
    for corner in CORNERS:
        for name in SLACKS:
            if (corner, name) not in slacks:
                raise DataError(f"{path}: no {name} at the {corner} corner")
    extra = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if extra:
        raise DataError(f"{path}: unexpected corner {', '.join(extra)}")
    return slacks


def read_drc(path):
    """Return the KLayout DRC markers as (counted, density), from the flow's report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise DataError(f"{path}: not a KLayout report database ({error})")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DataError(f"{path}: no categories or items, so the DRC did not run")
    rules = {}
    for category in categories.iter("category"):
        rules[category.findtext("name", "").strip()] = category.findtext("description", "")
    if not rules:
        raise DataError(f"{path}: no rules, so the DRC deck did not load")
    counted = density = 0
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in rules:
            raise DataError(f"{path}: marker of unknown rule {rule!r}")
        if DENSITY_RULE.search(rules[rule]):
            density += 1
        else:
            counted += 1
    return counted, density


def worst(slacks, name):
    """Lowest slack over the corners, with the corner it is at."""
    corner = min(CORNERS, key=lambda corner: slacks[corner, name])
    return slacks[corner, name], corner


def figures(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    paths = {
        "slack": os.path.join(reports, "6_corner_slack.rpt"),
        "route": os.path.join(logs, "5_2_route.json"),
        "final": os.path.join(logs, "6_report.json"),
        "drc": os.path.join(reports, "6_drc.lyrdb"),
    }
    slacks = read_corner_slack(paths["slack"])
    metrics = {stage: read_metrics(paths[stage]) for stage in ("route", "final")}

    parts = {}
    for stage, names in VIOLATIONS.items():
        for name, key in names.items():
            parts[name] = metric(metrics[stage], key, paths[stage], count=True)
    parts["klayout_drc"], density = read_drc(paths["drc"])
    values = {"violations": sum(parts.values())}

    # WORST SLACK OF THE CORNERS
    corners = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        value, _ = worst(slacks, name)
        flow = metric(metrics["final"], key, paths["final"])
        if abs(value - flow) > AGREEMENT_NS:
            raise DataError(
                f"{paths['slack']}: worst {name} {value:.4f} differs from the flow's own {key} {flow:.4f}"
            )
        values[name] = value
        for corner in CORNERS:
            corners[f"{name[:-3]}_{corner}_ns"] = slacks[corner, name]

    # AREAS
    for name, key in (("area_um2", "finish__design__instance__area__stdcell"), ("die_area_um2", "finish__design__die__area")):
        values[name] = metric(metrics["final"], key, paths["final"])
        if not values[name] > 0:
            raise DataError(f"{paths['final']}: {key} is {values[name]}")

    values.update(corners)
    values.update(parts)
    values["density_rules_waived"] = density
    return values


def run_flow(work, flow_home):
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise DataError(f"{makefile}: no such file, so FLOW_HOME does not hold the flow")
    if shutil.which("make") is None:
        raise DataError("make is not on the PATH")

    # Make only compares time stamps, so a changed config.mk would not rerun a finished stage.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    log = os.path.join(work, "flow.log")
    command = ["make", "-f", makefile, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish", "drc"]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DataError(f"the flow stopped with exit code {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the stock OpenROAD flow on the decimator and prints its violations, slacks and areas."
    )
    parser.add_argument("--work", help="flow folder (default: orfs in $SIGNOFF_DIR, else build/decimator-flow/orfs)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run in --work")
    args = parser.parse_args(argv)

    if args.work:
        work = os.path.abspath(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "orfs")
    else:
        work = os.path.join(ROOT, "build", "decimator-flow", "orfs")

    try:
        if not args.reports_only:
            flow_home = os.environ.get("FLOW_HOME")
            if not flow_home:
                raise DataError("FLOW_HOME is not set")
            run_flow(work, flow_home)
        values = figures(work)
    except DataError as error:
        print(f"decimator_flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
