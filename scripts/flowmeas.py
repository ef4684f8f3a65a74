"""Figures of the routed logic from the reports of the OpenROAD flow and of our own timing runs."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(ValueError):
    pass


# Violations that the flow reports on the routed design
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)


def read_counts(path, keys):
    """Whole, non-negative counts under `keys` in a metrics file of the flow."""
    try:
        with open(path) as file:
            metrics = json.load(file)
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    counts = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: no count {key}")
        if value < 0 or value != int(value):
            raise ReportError(f"{path}: {key} = {value} is not a count")
        counts[key] = int(value)
    return counts


def count_drc_items(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


SLACK_LINE = re.compile(r"^worst_(setup|hold)_slack_ns\s+(\S+)\s*$", re.MULTILINE)


def read_slacks(path):
    """Worst setup and hold slack (ns) printed at the end of a timing run."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    slacks = {}
    for check, number in SLACK_LINE.findall(text):
        if check in slacks:
            raise ReportError(f"{path}: {check} slack printed twice")
        try:
            value = float(number)
        except ValueError:
            raise ReportError(f"{path}: {check} slack {number!r} is not a number") from None
        # OpenSTA gives a huge slack when no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}: {check} slack {number} means no path was timed")
        slacks[check] = value
    for check in ("setup", "hold"):
        if check not in slacks:
            raise ReportError(f"{path}: no {check} slack")
    return slacks


def measure(route_json, finish_json, drc_db, slow_report, fast_report):
    counts = read_counts(route_json, ROUTE_COUNTS)
    counts.update(read_counts(finish_json, FINISH_COUNTS))
    counts["klayout_drc"] = count_drc_items(drc_db)
    slow = read_slacks(slow_report)
    fast = read_slacks(fast_report)
    figures = {
        "violations": sum(counts.values()),
        "slack_slow_ns": min(slow.values()),
        "slack_fast_ns": min(fast.values()),
    }
    return figures, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-json", required=True)
    parser.add_argument("--finish-json", required=True)
    parser.add_argument("--drc-db", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)
    try:
        figures, counts = measure(args.route_json, args.finish_json, args.drc_db, args.slow, args.fast)
    except ReportError as error:
        print(f"flowmeas: {error}", file=sys.stderr)
        return 1
    for key, value in counts.items():
        print(f"counted {key}: {value}")
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
